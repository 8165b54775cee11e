# ============================================================================
# model_noise.py  Resolution of the model with thermal noise from .noise
# ============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import model_params
from benches.model_run import ModelRunError, compile_model, read_words, run_model
from escat.linearizer import load_coefficients, mu_to_celsius
from escat.words import WordError, mu_from_word

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD = 10e-6
SEED = 20261219
OFFSETS = (-20, -15, -10, -5, 0)          # C from the corner's temperature, moved inside -40 to 125
FAST_WORDS = 24
PRECISE_WORDS = 6
START_SPAN = 0.2                          # V, integrator start offsets from VREF
RPPD_TOLERANCE = 0.2
TIMEOUT_S = 300


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def resistor_deck(header):
    """One rppd unit alone, to show that the kit's resistor is noisy in .noise."""
    return "\n".join([
        "* rppd noise against 4kTR",
        f".include {header}",
        "Ib  0 a dc 1u ac 0",
        "Xr  a 0 0 rppd w=0.5u l=102.5u",
        ".control",
        "op",
        "let r_dc = v(a)/1u",
        'echo "r_dc = $&r_dc"',
        "noise v(a) Ib lin 1 1k 1k",
        "setplot noise1",
        "let density = onoise_spectrum",
        'echo "density = $&density"',
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, includes):
    """Current noise into X with X held at V_BEH, and A2's input noise as a follower, BS = 0."""
    return "\n".join([
        "* model_noise: noise into X and of A2",
        f".include {header}",
        *(f".include {path}" for path in includes),
        "Vdd   vdd   0 dc {vdd} ac 0",
        "Vswh  swh   0 0",
        "Vswhb swhb  0 {vdd}",
        "Vch   ch    0 {vdd}",
        "Vchb  chb   0 0",
        "Vbsh  bsh   0 0",
        "Vbshb bshb  0 {vdd}",
        "Vrst  rsth  0 0",
        "Vrstb rsthb 0 {vdd}",
        "Xbias vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Xfe   vdd 0 vg swh swhb bsh bshb vbeh vr1 x escat_frontend",
        "Xa1   vdd 0 vr1 vbeh vg iba1 ch chb escat_biasamp",
        "Ex    xd 0 vbeh 0 1",
        "Vpx   xd x 0",
        "Hx    nx 0 Vpx 1",
        "Xint1 vdd 0 vbeh x2 out1 vref iba2 rsth rsthb escat_int1",
        "El    out1 x2 vref vbeh 1",
        "Xint2 vdd 0 in2 vref out2 ibi2 rsth rsthb escat_int2",
        "L2    out2 in2 1e6",
        "* noopiter failed the operating point at fast_hot, this found it",
        ".options reltol=1e-4 gmin=1e-10",
        ".nodeset v(vg)={vdd-1.15} v(xfe.vcasp)={vdd-1.6} v(xfe.nb)=0.8 v(xfe.su)=0",
        ".nodeset v(xfe.ta)=0.72 v(xfe.ba)=0.68 v(xfe.tb)=1.0 v(xfe.bb)=0.72 v(x)=0.72",
        ".nodeset v(out1)={vdd/2} v(out2)={vdd/2}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(nx) Vdd dec 5 1 100k",
        "setplot noise1",
        "let current = onoise_spectrum",
        "wrdata noise_x.txt current",
        "noise v(out1, vbeh) Vdd dec 5 1 100k",
        "setplot noise3",
        "let voltage = onoise_spectrum",
        "wrdata noise_a2.txt voltage",
        ".endc",
        ".end",
        "",
    ])


def run_deck(run_dir, name, text):
    (run_dir / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"ngspice ran past {TIMEOUT_S} s on {name}.sp") from None
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|aborted", log, re.I | re.M):
        raise NoiseError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def echoed(log, name):
    values = [line.split("=", 1)[1] for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(values) != 1:
        raise NoiseError(f"ngspice printed {name} {len(values)} times, once is expected")
    try:
        return float(values[0])
    except ValueError:
        raise NoiseError(f"unreadable {name}: {values[0].strip()}") from None


def check_resistor(log, temp):
    """The rppd unit's noise density must lie within RPPD_TOLERANCE of 4kTR."""
    resistance, density = echoed(log, "r_dc"), echoed(log, "density")
    expected = math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * resistance)
    if not (resistance > 0 and abs(density / expected - 1) <= RPPD_TOLERANCE):
        raise NoiseError(f"rppd noise {density:.3e} V/rtHz against 4kTR {expected:.3e} V/rtHz")
    return density / expected


def read_spectrum(path, column):
    """Frequency and density columns of a wrdata table; every density finite and positive."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] \
        if Path(path).is_file() else []
    if len(lines) < 3 or lines[0] != ["frequency", column]:
        raise NoiseError(f"{path} lacks its frequency and {column} columns")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path} has a row that is not numbers") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise NoiseError(f"{path} holds a density that is not finite and positive")
    return data[:, 0], data[:, 1]


def cycle_noise(frequency, density, cycles, seed):
    """Per-cycle mean currents whose spectrum follows the one-sided density (A/rtHz).

    White Gaussian samples are shaped in the frequency domain. A one-sided
    density S on samples at f_s has a variance of S f_s / 2 a sample.
    """
    rng = np.random.default_rng(seed)
    count = 1 << max(1, math.ceil(math.log2(cycles)))
    bins = np.fft.rfftfreq(count, PERIOD)
    shape = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density)
    white = np.fft.rfft(rng.standard_normal(count))
    samples = np.fft.irfft(white * shape * math.sqrt(0.5 / PERIOD), count)
    return samples[:cycles]


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def pooled_rms(groups):
    """rms about each group's own mean, over every group."""
    squares, degrees = 0.0, 0
    for values in groups:
        values = np.asarray(values, dtype=float)
        if len(values) < 2:
            raise NoiseError("a group has fewer than two outputs")
        squares += float(np.sum((values - values.mean()) ** 2))
        degrees += len(values) - 1
    return math.sqrt(squares / degrees)


def points(corner_temp):
    """Five temperatures 5 C apart that end at the corner's, inside -40 to 125 C."""
    sign = 1 if corner_temp + min(OFFSETS) < -40 else -1
    return sorted(float(corner_temp + sign * abs(offset)) for offset in OFFSETS)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set ({error})", file=sys.stderr)
        return 1

    temps = points(corner_temp)
    rng = np.random.default_rng(SEED)
    try:
        ratio = check_resistor(run_deck(run_dir, "rppd_noise", resistor_deck(header)), corner_temp)
        run_deck(run_dir, "noise", noise_deck(header, model_params.netlist_includes(netlist)))
        frequency, current = read_spectrum(run_dir / "noise_x.txt", "current")
        frequency_a2, voltage = read_spectrum(run_dir / "noise_a2.txt", "voltage")
        if not np.allclose(frequency, frequency_a2):
            raise NoiseError("the two noise runs have different frequencies")

        params = model_params.extract(run_dir, temps)
        coefficients = load_coefficients()
        program = compile_model(run_dir, "words")
        groups = {"fast": [], "precise": []}
        for number, temp in enumerate(temps):
            values = params[temp]
            density = np.sqrt(current ** 2 + (voltage / values.values["r2"]) ** 2)
            params_file = run_dir / f"noise_{temp:g}c.params"
            values.write(params_file, f"benches/model_params.py at {temp:g} C")
            for mode, words, cycles in (("fast", FAST_WORDS, 128), ("precise", PRECISE_WORDS, 1024)):
                noise_file = run_dir / f"noise_{mode}_{temp:g}c.txt"
                sequence = cycle_noise(frequency, density, (words + 2) * cycles, SEED + 2 * number + (mode == "precise"))
                noise_file.write_text("\n".join(f"{value:.6e}" for value in sequence) + "\n")
                start = rng.uniform(-START_SPAN, START_SPAN, 2)
                plusargs = [f"+range={int(mode == 'precise')}", f"+words={words}", f"+noise={noise_file.name}",
                            f"+start_v1={start[0]:.4f}", f"+start_v2={start[1]:.4f}"]
                log = run_model(run_dir, program, params_file.name, plusargs, f"model_{mode}_{temp:g}c.log")
                readings = [mu_to_celsius(mu_from_word(word), coefficients) for word in read_words(log, words)]
                groups[mode].append(readings)
                print(f"{mode:8s} {temp:6g} C  mean {np.mean(readings):8.3f} C  rms {np.std(readings, ddof=1):.4f} C")
    except (OSError, ValueError, subprocess.TimeoutExpired, model_params.ParamsError, ModelRunError,
            WordError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rms = {mode: pooled_rms(values) for mode, values in groups.items()}
    white = float(np.interp(1e3, frequency, np.sqrt(current ** 2 + (voltage / params[temps[-1]].values["r2"]) ** 2)))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"points: {', '.join(f'{t:g}' for t in temps)} C, {FAST_WORDS} fast and {PRECISE_WORDS} precise words each")
    print(f"rppd unit noise over 4kTR: {ratio:.3f}; noise into X at 1 kHz: {white:.3e} A/rtHz")
    print("note: the thermal part is an estimate from .noise with the chopper held in one state "
          "(ngspice has no periodic noise analysis)")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"fast_rms_c = {rms['fast']:.4f}")
    print(f"precise_rms_c = {rms['precise']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
