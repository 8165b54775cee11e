# ============================================================================
# model_noise.py  Resolution of the model with thermal noise from .noise
# ============================================================================

import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.command_env import command_environment
from benches import ideal_loop, model_params
from benches.model_run import ModelRunError, compile_model, read_words, run_model
from escat.linearizer import load_coefficients, mu_to_celsius
from escat.words import WordError, mu_from_word

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD = 10e-6
HALF = PERIOD / 2
SEED = 20261219
OFFSETS = (-20, -15, -10, -5, 0)          # C from the corner's temperature, moved inside -40 to 125
FAST_WORDS = 24
PRECISE_WORDS = 6
QUANTIZATION_WORDS = {"fast": 96, "precise": 12}
START_SPAN = 0.2                          # V, integrator start offsets from VREF
RPPD_TOLERANCE = 0.2
SPLIT_TOLERANCE = 0.1                     # A1's devices in the front end against its input noise times transfer
SUM_TOLERANCE = 0.01                      # every device's share against the total
FOLLOWER_TOLERANCE = 0.05                 # V, A1's output against V_G of the front end
REPLICAS = 64                             # ideal-loop repeats of the bench's runs
TIMEOUT_S = 300
SWEEP = "dec 5 1 100k"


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


SOURCES = [
    "Vdd   vdd   0 dc {vdd} ac 0",
    "Vswh  swh   0 0",
    "Vswhb swhb  0 {vdd}",
    "Vch   ch    0 {vdd}",
    "Vchb  chb   0 0",
    "Vrst  rsth  0 0",
    "Vrstb rsthb 0 {vdd}",
]


def frontend_deck(header, includes, bit):
    """Noise into X with X held at V_BEH, and A1's input to X, at one BS level with CLK high."""
    lines = [
        f"* model_noise: noise into X at BS = {bit}",
        f".include {header}",
        *(f".include {path}" for path in includes),
        *SOURCES,
        f"Vbsh  bsh   0 {{{bit}*vdd}}",
        f"Vbshb bshb  0 {{{1 - bit}*vdd}}",
        "Xbias vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Xfe   vdd 0 vg swh swhb bsh bshb vbeh vr1 x escat_frontend",
        "Va1   inp   vr1 dc 0 ac 1",
        "Xa1   vdd 0 inp vbeh vg iba1 ch chb escat_biasamp",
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
        "op",
        "let vbeh_op = v(vbeh)",
        "let vg_op = v(vg)",
        'echo "vbeh_op = $&vbeh_op"',
        'echo "vg_op = $&vg_op"',
        f"noise v(nx) Vdd {SWEEP} 1",
        "setplot noise1",
        "let current = onoise_spectrum",
        f"wrdata noise_x_b{bit}.txt current",
        "set filetype=ascii",
        f"write devices_b{bit}.raw",
        f"ac {SWEEP}",
        "let real_part = -real(i(vpx))",
        "let imag_part = -imag(i(vpx))",
        f"wrdata transfer_b{bit}.txt real_part imag_part",
    ]
    if bit == 0:
        lines += [
            f"noise v(out1, vbeh) Vdd {SWEEP}",
            "setplot noise3",
            "let voltage = onoise_spectrum",
            "wrdata noise_a2.txt voltage",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def amplifier_deck(header, includes, vbeh, vg):
    """A1 alone with CLK high, as a follower shifted to the front end's levels, noise at its input."""
    return "\n".join([
        "* model_noise: input noise of A1",
        f".include {header}",
        *(f".include {path}" for path in includes),
        *SOURCES,
        "Xbias vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "XMLA  iba2 iba2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        "XMLI  ibi2 ibi2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        f"Vin   inp 0 dc {vbeh:.9g} ac 1",
        "* The feedback is noiseless and holds OUT at V_G of the front end",
        "Efb   inn shift out 0 1",
        f"Vsh   shift 0 {vbeh - vg:.9g}",
        "Xa1   vdd 0 inp inn out iba1 ch chb escat_biasamp",
        "Cout  out 0 1p",
        ".options reltol=1e-4 gmin=1e-10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let out_op = v(out)",
        'echo "out_op = $&out_op"',
        f"noise v(out) Vin {SWEEP}",
        "setplot noise1",
        "let voltage = inoise_spectrum",
        "wrdata noise_a1.txt voltage",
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


def read_table(path, columns):
    """Frequency and the named columns of a wrdata table, every value finite."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(lines) < 3 or lines[0] != ["frequency", *columns]:
        raise NoiseError(f"{path.name} lacks its frequency and {' and '.join(columns)} columns")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path.name} has a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} has a short row or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise NoiseError(f"{path.name} has frequencies that do not rise from above zero")
    return data[:, 0], data[:, 1:]


def read_spectrum(path, column):
    """Frequency and density columns of a wrdata table; every density finite and positive."""
    frequency, data = read_table(path, [column])
    if np.any(data[:, 0] <= 0):
        raise NoiseError(f"{Path(path).name} holds a density that is not positive")
    return frequency, data[:, 0]


def read_transfer(path):
    """Frequency and complex transfer from A1's input to the current into X."""
    frequency, data = read_table(path, ["real_part", "imag_part"])
    return frequency, data[:, 0] + 1j * data[:, 1]


@dataclass
class Spectra:
    """One-sided densities at the corner's temperature, all on one frequency grid."""
    frequency: np.ndarray
    amplifier: np.ndarray          # A1 at its input, V/rtHz
    transfer: dict                 # BS level to A1's input-to-X transfer, A/V
    total: dict                    # BS level to the current into X, A/rtHz
    follower: np.ndarray           # A2's input, V/rtHz

    def a1_share(self, bit):
        return self.amplifier * np.abs(self.transfer[bit])

    def rest(self, bit, r2):
        """Noise into X less A1's share, A2 through R2 added; A1's share must leave some."""
        power = self.total[bit] ** 2 - self.a1_share(bit) ** 2
        if np.any(power <= 0):
            worst = self.frequency[np.argmin(power)]
            raise NoiseError(f"A1's share exceeds the noise into X at BS = {bit} near {worst:.3g} Hz")
        return np.sqrt(power + (self.follower / r2) ** 2)

    def dac_part(self, r2):
        """The part that reaches X only on BS = 0 cycles, from S0 - S1."""
        power = self.rest(0, r2) ** 2 - self.rest(1, r2) ** 2
        if np.any(power <= 0):
            worst = self.frequency[np.argmin(power)]
            raise NoiseError(f"the rest of the noise into X is not larger at BS = 0 than at BS = 1 near {worst:.3g} Hz")
        return np.sqrt(power)

    def gain(self, bit):
        """A1's transfer at the lowest frequency, signed, for the sequence."""
        return float(self.transfer[bit][0].real)


def read_raw(path):
    """Names and columns of an ASCII raw file of real vectors."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        if len(words) != points * (count + 1):
            raise ValueError
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path.name} is missing or not an ASCII raw file of real vectors") from None
    if not np.all(np.isfinite(table[:, 1:])):
        raise NoiseError(f"{path.name} holds a value that is not finite")
    return names, table[:, 1:]


def device_share(names, table, prefix):
    """Density of every device whose path starts with prefix, and of all devices together.

    A device's noise sources follow its own entry as name_SOURCE, so only
    entries that extend no other entry are summed.
    """
    entries = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            entries.setdefault(name.split(".", 1)[-1], index)
    tops = [key for key in entries
            if not any(key[:position] in entries for position, letter in enumerate(key) if letter == "_")]
    if not tops:
        raise NoiseError("the raw file holds no device's noise")
    power = lambda keys: np.sum([table[:, entries[key]] ** 2 for key in keys], axis=0)
    chosen = [key for key in tops if key.startswith(prefix)]
    if not chosen:
        raise NoiseError(f"no device under {prefix} in the raw file")
    return np.sqrt(power(chosen)), np.sqrt(power(tops))


def check_split(run_dir, spectra):
    """A1's devices in the front end's own .noise against A1's input noise times its transfer.

    Returns the largest departure over both BS levels.
    """
    worst = 0.0
    for bit in (0, 1):
        names, table = read_raw(run_dir / f"devices_b{bit}.raw")
        if "onoise_spectrum" not in names or len(table) != len(spectra.frequency):
            raise NoiseError(f"devices_b{bit}.raw does not hold the noise run's spectrum")
        share, every = device_share(names, table, "xa1.")
        total = table[:, names.index("onoise_spectrum")]
        if np.max(np.abs(every / total - 1)) > SUM_TOLERANCE:
            raise NoiseError(f"the devices of devices_b{bit}.raw do not add up to the noise into X")
        departure = float(np.max(np.abs(spectra.a1_share(bit) / share - 1)))
        if departure > SPLIT_TOLERANCE:
            raise NoiseError(f"A1's input noise times its transfer departs {departure:.0%} from A1's devices at BS = {bit}")
        worst = max(worst, departure)
    return worst


def read_spectra(run_dir):
    frequency, amplifier = read_spectrum(run_dir / "noise_a1.txt", "voltage")
    transfer, total = {}, {}
    grids = [("noise_a1.txt", frequency)]
    for bit in (0, 1):
        grid, total[bit] = read_spectrum(run_dir / f"noise_x_b{bit}.txt", "current")
        grids.append((f"noise_x_b{bit}.txt", grid))
        grid, transfer[bit] = read_transfer(run_dir / f"transfer_b{bit}.txt")
        grids.append((f"transfer_b{bit}.txt", grid))
    grid, follower = read_spectrum(run_dir / "noise_a2.txt", "voltage")
    grids.append(("noise_a2.txt", grid))
    for name, grid in grids:
        if len(grid) != len(frequency) or not np.allclose(grid, frequency):
            raise NoiseError(f"{name} has other frequencies than noise_a1.txt")
    return Spectra(frequency, amplifier, transfer, total, follower)


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def half_cycle_noise(frequency, density, count, seed):
    """Half-cycle means whose spectrum follows the one-sided density (unit/rtHz).

    White Gaussian samples are shaped in the frequency domain. A one-sided
    density S on samples at 1/HALF has a variance of S/(2 HALF) a sample,
    the variance of a half-cycle mean of white noise.
    """
    rng = np.random.default_rng(seed)
    length = 1 << max(1, math.ceil(math.log2(count)))
    bins = np.fft.rfftfreq(length, HALF)
    shape = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density)
    white = np.fft.rfft(rng.standard_normal(length))
    samples = np.fft.irfft(white * shape * math.sqrt(0.5 / HALF), length)
    return samples[:count]


def noise_columns(spectra, r2, count, seed):
    """The four columns of the model's noise file: a1_b1, a1_b0, rest_b1, rest_b0."""
    amplifier = half_cycle_noise(spectra.frequency, spectra.amplifier, count, seed)
    rest = half_cycle_noise(spectra.frequency, spectra.rest(1, r2), count, seed + 1)
    dac = half_cycle_noise(spectra.frequency, spectra.dac_part(r2), count, seed + 2)
    return np.column_stack([spectra.gain(1) * amplifier, spectra.gain(0) * amplifier, rest, rest + dac])


SHARES = {"all": (1, 1), "a1": (1, 0), "rest": (0, 1)}


def write_noise(path, columns, share):
    """The noise file with A1's columns, the rest's, or both."""
    a1, rest = SHARES[share]
    table = columns * np.array([a1, a1, rest, rest])
    lines = [f"# {share} of the noise into X, A, one half cycle a line", "# a1_b1 a1_b0 rest_b1 rest_b0"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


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


def slope(mu, coefficients, step=1e-4):
    """C per unit of mu through the linearizer."""
    return (mu_to_celsius(mu + step, coefficients) - mu_to_celsius(mu - step, coefficients)) / (2 * step)


def check_quantization(model, ideal, spread, mode):
    """The model's quantization rms may not beat the ideal loop by more than two of its spreads."""
    if model < ideal - 2 * spread:
        raise NoiseError(f"{mode} quantization rms {model:.3e} lies below the ideal loop's {ideal:.3e} "
                         f"by more than twice its spread {spread:.1e}: the model or the windows are wrong")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

MODES = {"fast": (FAST_WORDS, 128, ideal_loop.FAST_RATIO), "precise": (PRECISE_WORDS, 1024, ideal_loop.PRECISE_RATIO)}


def spectra_runs(run_dir, header, netlist):
    includes = model_params.netlist_includes(netlist)
    levels = {}
    for bit in (0, 1):
        log = run_deck(run_dir, f"noise_b{bit}", frontend_deck(header, includes, bit))
        levels[bit] = (echoed(log, "vbeh_op"), echoed(log, "vg_op"))
    log = run_deck(run_dir, "noise_a1", amplifier_deck(header, includes, *levels[0]))
    if abs(echoed(log, "out_op") - levels[0][1]) > FOLLOWER_TOLERANCE:
        raise NoiseError(f"A1 as a follower sits at {echoed(log, 'out_op'):.3f} V, not at V_G {levels[0][1]:.3f} V")
    return read_spectra(run_dir)


def main():
    try:
        run_dir, header, netlist, corner_temp = command_environment()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    temps = points(corner_temp)
    rng = np.random.default_rng(SEED)
    readings = {(mode, share): [] for mode in MODES for share in (*SHARES, "quantization")}
    mus = {mode: [] for mode in MODES}
    try:
        ratio = check_resistor(run_deck(run_dir, "rppd_noise", resistor_deck(header)), corner_temp)
        spectra = spectra_runs(run_dir, header, netlist)
        departure = check_split(run_dir, spectra)

        # The front end runs at the two ends only, and the points between take
        # the line through them, to keep the bench within its CPU budget.
        params = model_params.extract(run_dir, temps, block_temps=[temps[0], temps[-1]])
        coefficients = load_coefficients()
        program = compile_model(run_dir, "words")
        for number, temp in enumerate(temps):
            values = params[temp]
            params_file = run_dir / f"noise_{temp:g}c.params"
            values.write(params_file, f"benches/model_params.py at {temp:g} C")
            for index, (mode, (words, cycles, _)) in enumerate(MODES.items()):
                columns = noise_columns(spectra, values.values["r2"], 2 * (words + 2) * cycles,
                                        SEED + 8 * number + 4 * index)
                start = rng.uniform(-START_SPAN, START_SPAN, 2)
                common = [f"+range={index}", f"+start_v1={start[0]:.4f}", f"+start_v2={start[1]:.4f}"]
                for share in (*SHARES, "quantization"):
                    # Quantization alone gets longer runs, because its
                    # comparison with the ideal loop needs a small spread.
                    count = QUANTIZATION_WORDS[mode] if share == "quantization" else words
                    plusargs = common + [f"+words={count}"]
                    if share in SHARES:
                        noise_file = run_dir / f"noise_{mode}_{share}_{temp:g}c.txt"
                        write_noise(noise_file, columns, share)
                        plusargs.append(f"+noise={noise_file.name}")
                    log = run_model(run_dir, program, params_file.name, plusargs, f"model_{mode}_{share}_{temp:g}c.log")
                    mu = [mu_from_word(word) for word in read_words(log, count)]
                    readings[mode, share].append([mu_to_celsius(value, coefficients) for value in mu])
                    if share == "quantization":
                        mus[mode].append(mu)
                print(f"{mode:8s} {temp:6g} C  mean {np.mean(readings[mode, 'all'][-1]):8.3f} C  rms "
                      + "  ".join(f"{share} {np.std(readings[mode, share][-1], ddof=1):.5f}"
                                  for share in (*SHARES, "quantization")) + " C")

        rms = {key: pooled_rms(groups) for key, groups in readings.items()}
        quantization = {}
        corner = params[temps[-1]]
        step_v = (corner.values["dac_b"] - corner.values["dac_a"]) * corner.dac_unit * PERIOD / corner.values["c1"]
        for mode, (_, _, ratio_n) in MODES.items():
            centres = [float(np.mean(values)) for values in mus[mode]]
            values = ideal_loop.replica_words(centres, ratio_n, QUANTIZATION_WORDS[mode], START_SPAN / step_v, REPLICAS, SEED)
            ideal_mu, ideal_mu_spread = ideal_loop.quantization_rms(values)
            ideal_c, ideal_c_spread = ideal_loop.quantization_rms(values, [slope(mu, coefficients) for mu in centres])
            # one draw against the replicas' mean, which has a spread of its own
            spread = ideal_mu_spread * math.sqrt(1 + 1 / REPLICAS)
            quantization[mode] = (pooled_rms(mus[mode]), ideal_mu, spread, ideal_c, ideal_c_spread)
        failures = []
        for mode, (model_mu, ideal_mu, ideal_mu_spread, _, _) in quantization.items():
            try:
                check_quantization(model_mu, ideal_mu, ideal_mu_spread, mode)
            except NoiseError as error:
                failures.append(str(error))
    except (OSError, ValueError, subprocess.TimeoutExpired, model_params.ParamsError, ModelRunError,
            WordError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    r2 = params[temps[-1]].values["r2"]
    at_1k = lambda density: float(np.interp(1e3, spectra.frequency, density))
    print(f"points: {', '.join(f'{t:g}' for t in temps)} C, {FAST_WORDS} fast and {PRECISE_WORDS} precise words each")
    print(f"rppd unit noise over 4kTR: {ratio:.3f}")
    print(f"A1's share from its devices in the front end's .noise against its input noise times transfer: "
          f"within {departure:.1%}")
    print(f"A1 input noise at 1 kHz: {at_1k(spectra.amplifier):.3e} V/rtHz; transfer to X "
          f"{spectra.gain(0):.4e} A/V at BS = 0, {spectra.gain(1):.4e} A/V at BS = 1")
    for bit in (0, 1):
        print(f"noise into X at 1 kHz, BS = {bit}: total {at_1k(spectra.total[bit]):.3e}, "
              f"A1 {at_1k(spectra.a1_share(bit)):.3e}, rest with A2 {at_1k(spectra.rest(bit, r2)):.3e} A/rtHz")
    print("note: the thermal part is an estimate from .noise with the chopper held in one state, "
          "because ngspice has no periodic noise analysis")
    print("pooled rms of each run, in C; the runs with noise hold the quantization too")
    print(f"{'share':14s} {'fast':>9s} {'precise':>9s}")
    for share in (*SHARES, "quantization"):
        print(f"{share:14s} {rms['fast', share]:9.5f} {rms['precise', share]:9.5f}")
    for mode, (model_mu, ideal_mu, spread, ideal_c, ideal_c_spread) in quantization.items():
        print(f"{mode} quantization over {QUANTIZATION_WORDS[mode]} words: model {model_mu:.3e} mu "
              f"({rms[mode, 'quantization']:.5f} C), ideal loop {ideal_mu:.3e} mu, spread {spread:.1e} "
              f"({ideal_c:.5f} C, spread {ideal_c_spread:.5f}), {REPLICAS} replicas")
    for mode in MODES:
        print(f"{mode}_a1_c = {rms[mode, 'a1']:.5f}")
        print(f"{mode}_rest_c = {rms[mode, 'rest']:.5f}")
        print(f"{mode}_quantization_c = {rms[mode, 'quantization']:.5f}")
        print(f"{mode}_ideal_c = {quantization[mode][3]:.5f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"fast_rms_c = {rms['fast', 'all']:.4f}")
    print(f"precise_rms_c = {rms['precise', 'all']:.4f}")
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
