# ============================================================================
# test_convert_post.py  Conversion post-processing on synthetic waveforms
# ============================================================================

import numpy as np
import pytest

from benches import convert_post
from escat.bitstream import decode_mu
from escat.linearizer import Coefficients

PERIOD = 10e-6
VDDD = 1.2
LINEAR = Coefficients(a=0, b=6, m=4.5, alpha=16.0, poly=(-50.0, 100.0))


def synthetic_wave(bits, release=22e-6, first_edge=5e-6, drop=(0.05, 0.05), vbeh=(0.7, 0.7), x=(0.72, 0.72), steps=20):
    """CLK from first_edge, RST_N rising at release, BS settling 40 ns after each strobe edge."""
    edges_before = int(np.ceil((release - first_edge) / PERIOD))
    stop = first_edge + (edges_before + len(bits) + 1) * PERIOD
    time = np.linspace(0, stop, int(stop / PERIOD * steps) * 4 + 1)
    phase = ((time - first_edge) % PERIOD) / PERIOD
    clk = np.where((time >= first_edge) & (phase < 0.5), VDDD, 0.0)
    rst_n = np.where(time >= release, VDDD, 0.0)
    strobe0 = first_edge + edges_before * PERIOD
    cycle = np.floor((time - strobe0 - 40e-9) / PERIOD).astype(int)
    bs = np.array([VDDD * bits[c] if 0 <= c < len(bits) else 0.0 for c in cycle])
    swap = np.where(time >= strobe0 + 64 * PERIOD, VDDD, 0.0)
    half = np.where(swap > 0, 1, 0)
    wave = {
        "time": time, "clk": clk, "rst_n": rst_n, "swap": swap, "bs": bs,
        # group A is low while SWAP is low, so V_BEH is BB then, and BA once swapped
        "ba": np.where(half, vbeh[1], vbeh[1] - 0.05), "bb": np.where(half, vbeh[0] - 0.05, vbeh[0]),
        "x": np.where(half, x[1], x[0]), "out1": 1.65 + 0.3 * np.sin(time * 1e5), "vref": np.full_like(time, 1.65),
    }
    wave["ta"] = wave["ba"] + drop[0] * (1 - half)
    wave["tb"] = wave["bb"] + drop[1] * half
    return wave


def write_wave(path, wave):
    names = ["time", *convert_post.COLUMNS]
    rows = np.column_stack([wave[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    path.write_text(text)


def test_bits_are_read_from_the_right_cycles():
    bits = [1, 0, 0, 1, 1, 1, 0, 1] * 16
    wave = synthetic_wave(bits)
    edges = convert_post.conversion_edges(wave)
    assert len(edges) == 129
    assert edges[0] == pytest.approx(25e-6, abs=PERIOD / 50)
    assert convert_post.sample_bits(wave, edges) == bits


def test_bits_in_reverse_order():
    bits = ([1] * 40 + [0] * 88)[::-1]
    wave = synthetic_wave(bits)
    sampled = convert_post.sample_bits(wave, convert_post.conversion_edges(wave))
    assert sampled == bits
    assert decode_mu(sampled) == pytest.approx(decode_mu(bits[::-1]))


def test_operating_point_ratio():
    # X = 0.7/0.05 = 14 in both halves gives mu = 1 - 14/27
    wave = synthetic_wave([0, 1] * 64)
    edges = convert_post.conversion_edges(wave)
    assert convert_post.operating_point_mu(wave, edges, LINEAR) == pytest.approx(1 - 14 / 27, abs=1e-6)


def test_operating_point_ignores_x():
    # a kick or an offset on X must not move the reference
    wave = synthetic_wave([0, 1] * 64, x=(0.5, 0.9))
    edges = convert_post.conversion_edges(wave)
    assert convert_post.operating_point_mu(wave, edges, LINEAR) == pytest.approx(1 - 14 / 27, abs=1e-6)


def test_operating_point_takes_each_half_from_its_own_group():
    # group A low in the first half (drop 0.05), group B in the second (drop 0.1)
    wave = synthetic_wave([0, 1] * 64, drop=(0.05, 0.1))
    edges = convert_post.conversion_edges(wave)
    expected = LINEAR.mu_from_x(0.7 / 0.075)
    assert convert_post.operating_point_mu(wave, edges, LINEAR) == pytest.approx(expected, abs=1e-3)
    swapped = synthetic_wave([0, 1] * 64, drop=(0.1, 0.05))
    assert convert_post.operating_point_mu(swapped, edges, LINEAR) == pytest.approx(expected, abs=1e-3)


def test_operating_point_takes_v_beh_from_the_high_group():
    # V_BEH 0.68 before the swap and 0.72 after; the low group sits 50 mV lower in each half
    wave = synthetic_wave([0, 1] * 64, vbeh=(0.68, 0.72))
    edges = convert_post.conversion_edges(wave)
    expected = LINEAR.mu_from_x(0.70 / 0.05)
    assert convert_post.operating_point_mu(wave, edges, LINEAR) == pytest.approx(expected, abs=1e-3)
    reversed_wave = synthetic_wave([0, 1] * 64, vbeh=(0.72, 0.68))
    assert convert_post.operating_point_mu(reversed_wave, edges, LINEAR) == pytest.approx(expected, abs=1e-3)
    low_side = synthetic_wave([0, 1] * 64, vbeh=(0.65, 0.65))
    assert convert_post.operating_point_mu(low_side, edges, LINEAR) == pytest.approx(LINEAR.mu_from_x(13.0), abs=1e-6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / convert_post.WAVE_FILE, synthetic_wave([1, 0] * 64))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert convert_post.main() == 0
    out = capsys.readouterr().out
    assert "count = 64" in out
    assert "mu = 0.500000" in out
    assert "error_c = " in out and "readout_error_c = " in out
    assert (tmp_path / "bits.txt").read_text().strip() == "10" * 64


def test_main_fails_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert convert_post.main() == 1
    assert "no waveform" in capsys.readouterr().err


def test_main_fails_without_a_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert convert_post.main() == 1


def test_missing_column_is_an_error(tmp_path):
    wave = synthetic_wave([1, 0] * 64)
    del wave["x"]
    path = tmp_path / "w.txt"
    names = ["time", *[n for n in convert_post.COLUMNS if n != "x"]]
    path.write_text(" ".join(names) + "\n" + "0 " * len(names) + "\n")
    with pytest.raises(convert_post.WaveError, match="x"):
        convert_post.read_wave(path)


def test_garbled_number_is_an_error(tmp_path):
    path = tmp_path / "w.txt"
    names = ["time", *convert_post.COLUMNS]
    rows = ["0 " * len(names)] * 20 + ["1 nan? " + "0 " * (len(names) - 2)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(convert_post.WaveError):
        convert_post.read_wave(path)


def test_short_run_is_an_error():
    wave = synthetic_wave([1, 0] * 32)
    with pytest.raises(convert_post.WaveError, match="edges"):
        convert_post.conversion_edges(wave)


def test_second_reset_is_an_error():
    wave = synthetic_wave([1, 0] * 64)
    wave["rst_n"] = np.where((wave["time"] > 400e-6) & (wave["time"] < 410e-6), 0.0, wave["rst_n"])
    with pytest.raises(convert_post.WaveError, match="RST_N"):
        convert_post.conversion_edges(wave)
