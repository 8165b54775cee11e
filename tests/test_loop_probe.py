# ============================================================================
# test_loop_probe.py  I_P loop probe of the loops bench on a known loop
# ============================================================================

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loops.sp"

PROBE = ("Vinjv", "Vinji", "Iinji")
FORMULA = ("tv", "iy", "ti", "tl", "tmag", "tph")
MEASURES = ("fc", "phc")

# Two transconductors in a ring, each loading an RC, the driver side of the
# break unequal to the load side. The loop gain is exactly
# gm1*Zn * gm2*(Za || Zb), whatever the impedance on either side of the break.
GM1, RN, CN = 100e-6, 1e6, 30e-12
GM2, RA, CA = 50e-6, 200e3, 1e-12
RB, CB = 50e3, 2.5e-12


def bench_lines(bench=BENCH):
    """The probe elements, the loop-gain lets and the crossover measures of the I_P loop in benches/loops.sp."""
    text = bench.read_text().splitlines()
    found = {}
    for line in text:
        stripped = line.strip()
        word = stripped.split()[0] if stripped else ""
        if word in PROBE and word not in found:
            found[word] = stripped
        let = re.match(r"let\s+(\w+)\s*=", stripped)
        if let and let.group(1) in FORMULA and let.group(1) not in found:
            found[let.group(1)] = stripped
        meas = re.match(r"meas\s+ac\s+(\w+)\s", stripped)
        if meas and meas.group(1) in MEASURES and meas.group(1) not in found:
            found[meas.group(1)] = stripped
    missing = [name for name in PROBE + FORMULA + MEASURES if name not in found]
    assert not missing, f"benches/loops.sp lacks {missing}"
    return found


def loop_copy(suffix):
    """One copy of the known loop between A-side node ao<suffix> and load-side node vg<suffix>."""
    return [
        f"G1{suffix} 0 n{suffix} vg{suffix} 0 {-GM1}",
        f"RN{suffix} n{suffix} 0 {RN}",
        f"CN{suffix} n{suffix} 0 {CN}",
        f"G2{suffix} 0 ao{suffix} n{suffix} 0 {GM2}",
        f"RA{suffix} ao{suffix} 0 {RA}",
        f"CA{suffix} ao{suffix} 0 {CA}",
        f"RB{suffix} vg{suffix} 0 {RB}",
        f"CB{suffix} vg{suffix} 0 {CB}",
    ]


def exact_gain(frequency):
    s = 2j * math.pi * frequency
    zn = RN / (1 + s * RN * CN)
    za = RA / (1 + s * RA * CA)
    zb = RB / (1 + s * RB * CB)
    return GM1 * zn * GM2 * za * zb / (za + zb)


def exact_margin():
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(exact_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return crossover, 180 + math.degrees(cmath.phase(exact_gain(crossover)))


def run_probe(tmp_path, lines):
    deck = ["* known loop through the I_P loop probe of benches/loops.sp"]
    deck += loop_copy("v") + loop_copy("i")
    deck += [lines[name] for name in PROBE]
    deck += [".control", "ac dec 50 1k 100Meg"]
    deck += [lines[name] for name in FORMULA + MEASURES]
    deck += [
        "let pm = 180 + phc",
        "print fc pm",
        "let tre = real(tl)",
        "let tim = imag(tl)",
        "wrdata gain.txt tre tim",
        ".endc",
        ".end",
    ]
    (tmp_path / "known.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(fc|pm)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(figures) == {"fc", "pm"}, result.stdout
    points = []
    for row in (tmp_path / "gain.txt").read_text().split("\n"):
        if row.strip():
            values = [float(field) for field in row.split()]
            points.append((values[0], complex(values[1], values[3])))
    assert len(points) > 200
    return float(figures["fc"]), float(figures["pm"]), points


def test_known_loop_gain_comes_back(tmp_path):
    crossover, margin, points = run_probe(tmp_path, bench_lines())
    worst = max(abs(gain / exact_gain(frequency) - 1) for frequency, gain in points)
    assert worst < 1e-3
    exact_crossover, exact_pm = exact_margin()
    assert crossover == pytest.approx(exact_crossover, rel=0.01)
    assert margin == pytest.approx(exact_pm, abs=0.5)
    assert 30 < exact_pm < 70


@pytest.mark.parametrize("slip", ["ti   = -iy/(1 - iy)", "ti   = 2*iy/(1 - iy)", "ti   = iy/(1 - 2*iy)"])
def test_slipped_current_return_ratio_is_caught(tmp_path, slip):
    lines = bench_lines()
    lines["ti"] = "let " + slip
    crossover, margin, points = run_probe(tmp_path, lines)
    worst = max(abs(gain / exact_gain(frequency) - 1) for frequency, gain in points)
    assert worst > 0.05


def test_bench_without_probe_fails(tmp_path):
    stripped = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("Iinji"))
    copy = tmp_path / "loops.sp"
    copy.write_text(stripped)
    with pytest.raises(AssertionError, match="Iinji"):
        bench_lines(copy)
