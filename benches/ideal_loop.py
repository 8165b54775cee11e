# ============================================================================
# ideal_loop.py  Ideal second-order loop through the decimator windows
# ============================================================================

import numpy as np

FAST_RATIO = 32
PRECISE_RATIO = 256
WORD_BITS = 24


def window(ratio):
    """Cycle weights of a sinc2 of `ratio` averaged over 2*ratio outputs, as escat_dig sums them."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), np.ones(2 * ratio, dtype=np.int64))


def bitstreams(mu, starts, cycles):
    """Bits of the loop with NTF (1 - 1/z)^2 and one-bit feedback, one row a run.

    mu is each run's input as a bit density, starts each run's two integrator
    states in units of a DAC step.
    """
    mu = np.asarray(mu, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.shape != (len(mu), 2):
        raise ValueError("one pair of start states a run is needed")
    drive = 2.0 * mu - 1.0
    first, second = 2.0 * starts[:, 0], 2.0 * starts[:, 1]
    bits = np.empty((len(mu), cycles), dtype=bool)
    for n in range(cycles):
        bit = second >= 0.0
        feedback = np.where(bit, 1.0, -1.0)
        bits[:, n] = bit
        second = second + first - 2.0 * feedback
        first = first + drive - feedback
    return bits


def words(bits, ratio, count):
    """mu of each of `count` windows, with the word's rounding and full-scale clamp."""
    weights = window(ratio)
    period = 4 * ratio
    if bits.shape[1] < count * period:
        raise ValueError(f"{bits.shape[1]} cycles hold fewer than {count} windows")
    total = int(weights.sum())
    shift = total.bit_length() - 1 - WORD_BITS
    out = np.empty((bits.shape[0], count))
    for k in range(count):
        sums = bits[:, k * period:k * period + len(weights)].astype(np.int64) @ weights
        scaled = sums >> shift if shift >= 0 else sums << -shift
        out[:, k] = np.minimum(scaled, (1 << WORD_BITS) - 1) / (1 << WORD_BITS)
    return out


def pooled(groups):
    """rms about each row's own mean, pooled over the rows."""
    groups = np.asarray(groups, dtype=float)
    squares = np.sum((groups - groups.mean(axis=-1, keepdims=True)) ** 2, axis=-1)
    return np.sqrt(squares.sum(axis=-1) / (groups.shape[-1] - 1) / groups.shape[-2])


def replica_words(mu, ratio, count, spread, replicas, seed):
    """`count` words at each mu, once a replica, each run from random start states.

    A replica holds one run at every mu, as the model's bench does, so the
    spread over the replicas is the spread of one such measurement.
    Returns words indexed by replica, mu and window.
    """
    mu = np.asarray(mu, dtype=float)
    rng = np.random.default_rng(seed)
    runs = np.tile(mu, replicas)
    starts = rng.uniform(-spread, spread, (len(runs), 2))
    bits = bitstreams(runs, starts, count * 4 * ratio)
    return words(bits, ratio, count).reshape(replicas, len(mu), count)


def quantization_rms(values, slopes=None):
    """Mean and standard deviation over the replicas of the pooled rms, in C with slopes (C per mu)."""
    if slopes is not None:
        values = values * np.asarray(slopes, dtype=float)[None, :, None]
    each = pooled(values)
    return float(each.mean()), float(each.std(ddof=1))
