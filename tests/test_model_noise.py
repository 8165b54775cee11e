# ============================================================================
# test_model_noise.py  Noise spectra, noise sequences and pooled rms
# ============================================================================

import math

import numpy as np
import pytest

from benches import model_noise as mn


def test_pooled_rms_removes_each_group_mean():
    groups = [[1.0, 3.0], [10.0, 12.0, 14.0]]
    assert mn.pooled_rms(groups) == pytest.approx(math.sqrt((2 + 8) / 3))
    assert mn.pooled_rms(groups[::-1]) == pytest.approx(math.sqrt((2 + 8) / 3))


def test_pooled_rms_needs_two_outputs_a_group():
    with pytest.raises(mn.NoiseError):
        mn.pooled_rms([[1.0, 2.0], [3.0]])


def test_white_density_gives_its_cycle_variance():
    frequency = np.array([1.0, 1e3, 1e5])
    density = np.full(3, 2e-12)
    samples = mn.cycle_noise(frequency, density, 1 << 16, seed=1)
    expected = 2e-12 * math.sqrt(0.5 / mn.PERIOD)
    assert np.std(samples) == pytest.approx(expected, rel=0.02)


def test_noise_sequence_repeats_with_its_seed():
    frequency = np.array([1.0, 1e5])
    density = np.array([1e-12, 1e-12])
    first = mn.cycle_noise(frequency, density, 1000, seed=7)
    assert np.array_equal(first, mn.cycle_noise(frequency, density, 1000, seed=7))
    assert not np.array_equal(first, mn.cycle_noise(frequency, density, 1000, seed=8))


def test_resistor_check_against_4ktr():
    resistance = 51e3
    density = math.sqrt(4 * mn.BOLTZMANN * (27 + mn.KELVIN) * resistance)
    log = f"r_dc = {resistance:g}\ndensity = {density:.6e}\n"
    assert mn.check_resistor(log, 27) == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(mn.NoiseError):
        mn.check_resistor(log.replace(f"{density:.6e}", f"{density / 2:.6e}"), 27)
    with pytest.raises(mn.NoiseError):
        mn.check_resistor(f"r_dc = {resistance:g}\n", 27)


@pytest.mark.parametrize("text", [
    "",
    "frequency current\n1 1e-12\n",
    "frequency current\n1 1e-12\n10 -1e-12\n100 1e-12\n",
    "frequency current\n1 1e-12\n10 nan\n100 1e-12\n",
    "frequency voltage\n1 1e-12\n10 1e-12\n100 1e-12\n",
])
def test_bad_spectra_fail(tmp_path, text):
    path = tmp_path / "noise_x.txt"
    path.write_text(text)
    with pytest.raises(mn.NoiseError):
        mn.read_spectrum(path, "current")


def test_points_stay_inside_the_range():
    assert mn.points(27) == [7.0, 12.0, 17.0, 22.0, 27.0]
    assert mn.points(-40) == [-40.0, -35.0, -30.0, -25.0, -20.0]
    assert mn.points(125) == [105.0, 110.0, 115.0, 120.0, 125.0]
