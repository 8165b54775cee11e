# ============================================================================
# convert_post.py  Reading and errors of one whole-circuit conversion
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from escat.bitstream import FAST_CYCLES, decode_mu, triangle_weights
from escat.linearizer import load_coefficients, mu_to_celsius

WAVE_FILE = "convert_wave.txt"
COLUMNS = ("clk", "rst_n", "swap", "bs", "ta", "ba", "tb", "bb", "x", "out1", "vref")


class WaveError(ValueError):
    pass


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in COLUMNS if name not in header]
    if header[0] != "time" or missing:
        raise WaveError(f"{path} lacks the columns {['time'] if header[0] != 'time' else []}{missing}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
        raise WaveError(f"{path} has too few rows or ragged columns")
    return {name: data[:, index] for index, name in enumerate(header)}


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def conversion_edges(wave, cycles=FAST_CYCLES):
    """The strobe edges of one conversion: the first rising CLK edge after RST_N rises, and on."""
    time = wave["time"]
    high = float(np.max(wave["clk"]))
    releases = rising_edges(time, wave["rst_n"], 0.5 * high)
    if len(releases) != 1:
        raise WaveError(f"RST_N rises {len(releases)} times, once is expected")
    edges = rising_edges(time, wave["clk"], 0.5 * high)
    edges = edges[edges > releases[0]]
    if len(edges) < cycles + 1:
        raise WaveError(f"{len(edges)} CLK edges after reset, {cycles + 1} are needed")
    return edges[: cycles + 1]


def sample_bits(wave, edges):
    """BS in the middle of each cycle, which holds the decision of the edge that opened it."""
    time = wave["time"]
    bs = wave["bs"]
    threshold = 0.5 * float(np.max(wave["clk"]))
    middles = 0.5 * (edges[:-1] + edges[1:])
    levels = np.interp(middles, time, bs)
    return [int(level > threshold) for level in levels]


def window_average(time, values, edges, cycle_weights):
    """Time average of a waveform under the per-cycle weights, trapezoidal within each cycle."""
    total = 0.0
    norm = 0.0
    for start, stop, weight in zip(edges[:-1], edges[1:], cycle_weights):
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.interp(t, time, values)
        total += weight * np.trapezoid(v, t)
        norm += weight * (stop - start)
    return total / norm


def operating_point_mu(wave, edges, coefficients):
    """The bitstream average that the same run's front end calls for.

    X is taken from V_BEH of the high group (BB, or BA once swapped) over the
    R1 drop of the low branch, which A1 holds at dV_BE. Neither moves with
    A2's offset or with the kicks on X that the loop itself makes.
    """
    time = wave["time"]
    high = float(np.max(wave["clk"]))
    swapped = wave["swap"] > 0.5 * high
    vbeh = np.where(swapped, wave["ba"], wave["bb"])
    drop = np.where(swapped, wave["tb"] - wave["bb"], wave["ta"] - wave["ba"])
    weights = triangle_weights(len(edges) - 1)
    x_ratio = window_average(time, vbeh, edges, weights) / window_average(time, drop, edges, weights)
    return coefficients.mu_from_x(x_ratio)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        print("error: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    temp = float(os.environ["SIGNOFF_TEMP"])

    try:
        wave = read_wave(run_dir / WAVE_FILE)
        edges = conversion_edges(wave)
    except (FileNotFoundError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    coefficients = load_coefficients()
    bits = sample_bits(wave, edges)
    mu = decode_mu(bits)
    mu_op = operating_point_mu(wave, edges, coefficients)
    reading = mu_to_celsius(mu, coefficients)
    expected = mu_to_celsius(mu_op, coefficients)

    inside = (wave["time"] > edges[0]) & (wave["time"] < edges[-1])
    swing = float(np.max(np.abs(wave["out1"][inside] - wave["vref"][inside])))

    (run_dir / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    print(f"count = {sum(bits)}")
    print(f"mu = {mu:.6f}")
    print(f"mu_op = {mu_op:.6f}")
    print(f"reading_c = {reading:.3f}")
    print(f"error_c = {reading - temp:.3f}")
    print(f"readout_error_c = {reading - expected:.3f}")
    print(f"int1_swing_v = {swing:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
