# ============================================================================
# test_ideal_loop.py  Ideal second-order loop and decimator windows
# ============================================================================

import numpy as np
import pytest

from benches import ideal_loop as il


def reference_bits(mu, start, cycles):
    """The same loop written out one cycle at a time."""
    x1, x2 = 2 * start[0], 2 * start[1]
    bits = []
    for _ in range(cycles):
        v = 1.0 if x2 >= 0 else -1.0
        bits.append(v > 0)
        x1, x2 = x1 + (2 * mu - 1) - v, x2 + x1 - 2 * v
    return np.array(bits)


@pytest.mark.parametrize("ratio, total", [(il.FAST_RATIO, 1 << 16), (il.PRECISE_RATIO, 1 << 25)])
def test_window_length_weight_and_shape(ratio, total):
    weights = il.window(ratio)
    assert len(weights) == 4 * ratio - 2
    assert weights.sum() == total
    assert np.array_equal(weights, weights[::-1])
    assert weights.max() == ratio * ratio
    k = np.arange(ratio)
    assert np.array_equal(weights[:ratio], (k + 1) * (k + 2) // 2)


def rtl_weights(cycles):
    """Weights that escat_dig gives the bit of each cycle in fast mode, from its counter rules."""
    cycle, slope, weight, used = 0x3FF, -1, 0, []
    for _ in range(cycles):
        used.append(weight)
        rising = ((cycle >> 6) & 1) == ((cycle >> 5) & 1)
        slope = slope + 1 if rising else slope - 1
        weight += slope
        cycle = (cycle + 1) & 0x3FF
    return np.array(used)


def test_fast_window_is_the_decimator_rule():
    used = rtl_weights(3 * 128)
    period = used[128:256]
    start = int(np.flatnonzero(period)[0])
    assert np.array_equal(period[start:start + 126], il.window(il.FAST_RATIO))
    assert np.count_nonzero(period) == 126


def test_one_bit_gives_its_weight_as_a_word():
    bits = np.zeros((1, 128), dtype=bool)
    bits[0, 40] = True
    word = il.words(bits, il.FAST_RATIO, 1)[0, 0]
    assert word == pytest.approx(il.window(il.FAST_RATIO)[40] * 256 / (1 << 24))
    bits[0, 126] = True
    assert il.words(bits, il.FAST_RATIO, 1)[0, 0] == word


def test_loop_matches_its_cycle_by_cycle_form():
    starts = np.array([[0.1, -0.3], [-0.2, 0.25], [0.0, 0.0]])
    mu = np.array([0.3, 0.61, 0.77])
    bits = il.bitstreams(mu, starts, 700)
    for row in range(3):
        assert np.array_equal(bits[row], reference_bits(mu[row], starts[row], 700))


def test_half_scale_repeats_every_four_cycles_with_no_spread():
    bits = il.bitstreams([0.5], [[0.0, 0.0]], 1024)
    assert np.array_equal(bits[0, 4:], bits[0, :-4])
    assert bits[0, :4].sum() == 2
    values = il.words(bits, il.FAST_RATIO, 8)
    assert np.all(values == 0.5)
    assert il.pooled(values)[()] == 0.0


@pytest.mark.parametrize("mu", [0.22, 0.4, 0.63, 0.82])
def test_words_average_to_the_input(mu):
    starts = np.random.default_rng(4).uniform(-0.3, 0.3, (16, 2))
    values = il.words(il.bitstreams(np.full(16, mu), starts, 16 * 128), il.FAST_RATIO, 16)
    assert abs(values.mean() - mu) < 2e-5
    assert values.std() < 5e-4


def test_quantization_rms_is_the_pooled_spread_of_its_words():
    values = il.replica_words([0.3, 0.45], il.FAST_RATIO, 12, 0.3, 16, seed=5)
    mean, spread = il.quantization_rms(values)
    rng = np.random.default_rng(5)
    runs = np.tile([0.3, 0.45], 16)
    starts = rng.uniform(-0.3, 0.3, (32, 2))
    again = il.words(il.bitstreams(runs, starts, 12 * 128), il.FAST_RATIO, 12).reshape(16, 2, 12)
    assert np.array_equal(values, again)
    each = [np.sqrt(np.mean([np.var(group, ddof=1) for group in replica])) for replica in values]
    assert mean == pytest.approx(np.mean(each))
    assert spread == pytest.approx(np.std(each, ddof=1))
    assert 1e-6 < mean < 1e-3


def test_slopes_scale_each_mu_on_its_own():
    values = il.replica_words([0.3, 0.45], il.FAST_RATIO, 12, 0.3, 8, seed=6)
    plain, _ = il.quantization_rms(values)
    assert il.quantization_rms(values, [500.0, 500.0])[0] == pytest.approx(500 * plain)
    low, _ = il.quantization_rms(values[:, :1])
    high, _ = il.quantization_rms(values[:, 1:])
    assert il.quantization_rms(values, [0.0, 1.0])[0] < high
    assert il.quantization_rms(values, [1.0, 0.0])[0] < low


def test_too_few_cycles_fail():
    with pytest.raises(ValueError):
        il.words(np.zeros((1, 200), dtype=bool), il.FAST_RATIO, 2)
    with pytest.raises(ValueError):
        il.bitstreams([0.3, 0.4], [[0.0, 0.0]], 10)
