# ============================================================================
# convert_post.py  Decimator word and errors of one conversion
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from escat.bitstream import FAST_CYCLES
from escat.linearizer import load_coefficients, mu_to_celsius
from escat.words import FULL_SCALE, WordError, mu_from_word

WAVE_FILE = "convert_wave.txt"
COLUMNS = ("clk", "rst_n", "swap", "bs", "ta", "ba", "tb", "bb", "x", "out1", "vref", "done", "word")

# ----------------------------------------------------------------------------
# Fast window of escat_dig
# ----------------------------------------------------------------------------
# sinc2 of ratio 32, its outputs averaged over 64 cycles: 126 weights that
# total 2^16, centred on a SWAP edge, and the sum shifted left by 8.
SINC_RATIO = 32
AVERAGED = 64
WORD_SHIFT = 8
SWAP_CYCLES = 64

# DONE and DOUT are read once they have settled after DONE rises.
WORD_SETTLE = 100e-9


class WaveError(ValueError):
    pass


def fast_window():
    box = np.ones(SINC_RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), np.ones(AVERAGED, dtype=np.int64))


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_wave(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if header[0] != "time" or missing:
        raise WaveError(f"{path} lacks the columns {['time'] if header[0] != 'time' else []}{missing}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
        raise WaveError(f"{path} has too few rows or ragged columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, signal, threshold, rising=True):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, signal, threshold):
    return crossings(time, signal, threshold, rising=True)


def logic_threshold(wave):
    return 0.5 * float(np.max(wave["clk"]))


def reset_release(wave):
    releases = rising_edges(wave["time"], wave["rst_n"], logic_threshold(wave))
    if len(releases) != 1:
        raise WaveError(f"RST_N rises {len(releases)} times, once is expected")
    return releases[0]


def conversion_edges(wave, cycles=FAST_CYCLES):
    """The strobe edges of one conversion: the first rising CLK edge after RST_N rises, and on."""
    release = reset_release(wave)
    edges = rising_edges(wave["time"], wave["clk"], logic_threshold(wave))
    edges = edges[edges > release]
    if len(edges) < cycles + 1:
        raise WaveError(f"{len(edges)} CLK edges after reset, {cycles + 1} are needed")
    return edges[: cycles + 1]


def sample_bits(wave, edges):
    """BS in the middle of each cycle, which holds the decision of the edge that opened it."""
    middles = 0.5 * (edges[:-1] + edges[1:])
    levels = np.interp(middles, wave["time"], wave["bs"])
    return [int(level > logic_threshold(wave)) for level in levels]


# ----------------------------------------------------------------------------
# Decimator output
# ----------------------------------------------------------------------------

def swap_edge(wave, edges):
    """Index of the CLK edge on which the sequencer first toggles SWAP after reset."""
    time = wave["time"]
    threshold = logic_threshold(wave)
    if np.interp(edges[0], time, wave["swap"]) > threshold:
        raise WaveError("SWAP is high at the first CLK edge after reset")
    rises = rising_edges(time, wave["swap"], threshold)
    rises = rises[(rises > edges[0]) & (rises < edges[-1])]
    if len(rises) == 0:
        raise WaveError("SWAP never rises during the conversion")
    index = int(np.searchsorted(edges, rises[0])) - 1
    period = edges[1] - edges[0]
    if rises[0] - edges[index] > 0.1 * period:
        raise WaveError(f"SWAP rises {rises[0] - edges[index]:.3g} s after a CLK edge, not with it")
    return index


def cycle_weights(cycles, swap_index):
    """The fast window over the cycles of a conversion, half of it on each side of the SWAP edge."""
    window = fast_window()
    first = swap_index - len(window) // 2
    if first < 0 or first + len(window) > cycles:
        raise WaveError(f"a window centred on the SWAP edge at cycle {swap_index} does not fit in {cycles} cycles")
    weights = np.zeros(cycles, dtype=np.int64)
    weights[first:first + len(window)] = window
    return weights


def window_word(bits, weights):
    """The word that the fast window makes of these bits, saturated to 24 bits."""
    total = int(np.dot(np.asarray(bits, dtype=np.int64), weights)) << WORD_SHIFT
    return min(total, FULL_SCALE - 1)


def first_word(wave, release):
    """DOUT while DONE is high for the first time after reset, and the time DONE rose."""
    time = wave["time"]
    threshold = logic_threshold(wave)
    rises = rising_edges(time, wave["done"], threshold)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise WaveError("DONE never rises after reset, so the run holds no word")
    falls = crossings(time, wave["done"], threshold, rising=False)
    falls = falls[falls > rises[0]]
    stop = falls[0] if len(falls) else time[-1] + 1.0
    held = (time > rises[0] + WORD_SETTLE) & (time < stop)
    values = np.unique(wave["word"][held])
    if len(values) == 0:
        raise WaveError("DONE rises too close to the end of the run to read DOUT")
    if len(values) > 1:
        raise WaveError(f"DOUT changes while DONE is high: {values[:4]}")
    value = float(values[0])
    if value != round(value):
        raise WaveError(f"DOUT reads {value}, which is not a whole word")
    return int(round(value)), float(rises[0])


# ----------------------------------------------------------------------------
# Reference from the front end
# ----------------------------------------------------------------------------

def window_average(time, values, edges, weights):
    """Time average of a waveform under the per-cycle weights, trapezoidal within each cycle."""
    total = 0.0
    norm = 0.0
    for start, stop, weight in zip(edges[:-1], edges[1:], weights):
        if weight == 0:
            continue
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.interp(t, time, values)
        total += weight * np.trapezoid(v, t)
        norm += weight * (stop - start)
    return total / norm


def operating_point_mu(wave, edges, coefficients, weights):
    """The bitstream average that the same run's front end calls for.

    X is taken from V_BEH of the high group (BB, or BA once swapped) over the
    R1 drop of the low branch, which A1 holds at dV_BE, both weighted as the
    decimator weights the bits. Neither moves with A2's offset or with the
    kicks on X that the loop itself makes.
    """
    time = wave["time"]
    swapped = wave["swap"] > logic_threshold(wave)
    vbeh = np.where(swapped, wave["ba"], wave["bb"])
    drop = np.where(swapped, wave["tb"] - wave["bb"], wave["ta"] - wave["ba"])
    x_ratio = window_average(time, vbeh, edges, weights) / window_average(time, drop, edges, weights)
    return coefficients.mu_from_x(x_ratio)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        print("error: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    temp = float(os.environ["SIGNOFF_TEMP"])

    try:
        wave = read_wave(run_dir / WAVE_FILE)
        edges = conversion_edges(wave)
        bits = sample_bits(wave, edges)
        weights = cycle_weights(len(edges) - 1, swap_edge(wave, edges))
        word, done_time = first_word(wave, reset_release(wave))
        mu = mu_from_word(word)
    except (FileNotFoundError, WaveError, WordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The reference is weighted by the window that the bench assumes, so a
    # word that other bits or another alignment made voids the comparison.
    expected_word = window_word(bits, weights)
    if word != expected_word:
        print(f"error: DOUT is {word}, but the fast window over the sampled bits gives {expected_word}",
              file=sys.stderr)
        return 1

    coefficients = load_coefficients()
    mu_op = operating_point_mu(wave, edges, coefficients, weights)
    reading = mu_to_celsius(mu, coefficients)
    expected = mu_to_celsius(mu_op, coefficients)

    inside = (wave["time"] > edges[0]) & (wave["time"] < edges[-1])
    swing = float(np.max(np.abs(wave["out1"][inside] - wave["vref"][inside])))
    done_cycle = int(np.searchsorted(edges, done_time)) - 1

    (run_dir / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    print(f"count = {sum(bits)}")
    print(f"word = {word}")
    print(f"done_cycle = {done_cycle}")
    print(f"mu = {mu:.6f}")
    print(f"mu_op = {mu_op:.6f}")
    print(f"reading_c = {reading:.3f}")
    print(f"error_c = {reading - temp:.3f}")
    print(f"readout_error_c = {reading - expected:.3f}")
    print(f"int1_swing_v = {swing:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
