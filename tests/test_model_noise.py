# ============================================================================
# test_model_noise.py  Noise spectra, half-cycle sequences and the model's input
# ============================================================================

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import model_noise as mn
from benches.model_run import ModelRunError, compile_model, run_model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
PARAMS = ROOT / "tests" / "cases" / "model" / "tt_27c.params"
R2 = 5e5
SPECTRA = ["noise_a1.txt", "noise_a2.txt", "noise_x_b0.txt", "noise_x_b1.txt", "transfer_b0.txt", "transfer_b1.txt"]
RAWS = ["devices_b0.raw", "devices_b1.raw"]


def case_dir(tmp_path):
    for name in SPECTRA:
        shutil.copy(CASES / name, tmp_path / name)
    for name in RAWS:
        shutil.copy(CASES / name.replace(".raw", "_raw.txt"), tmp_path / name)
    return tmp_path


# ----------------------------------------------------------------------------
# Pooled rms and points
# ----------------------------------------------------------------------------

def test_pooled_rms_removes_each_group_mean():
    groups = [[1.0, 3.0], [10.0, 12.0, 14.0]]
    assert mn.pooled_rms(groups) == pytest.approx(math.sqrt((2 + 8) / 3))
    assert mn.pooled_rms(groups[::-1]) == pytest.approx(math.sqrt((2 + 8) / 3))


def test_pooled_rms_needs_two_outputs_a_group():
    with pytest.raises(mn.NoiseError):
        mn.pooled_rms([[1.0, 2.0], [3.0]])


def test_points_stay_inside_the_range():
    assert mn.points(27) == [7.0, 12.0, 17.0, 22.0, 27.0]
    assert mn.points(-40) == [-40.0, -35.0, -30.0, -25.0, -20.0]
    assert mn.points(125) == [105.0, 110.0, 115.0, 120.0, 125.0]


# ----------------------------------------------------------------------------
# Half-cycle sequences
# ----------------------------------------------------------------------------

def test_white_density_gives_the_half_cycle_variance():
    frequency = np.array([1.0, 1e3, 1e5])
    density = np.full(3, 2e-12)
    samples = mn.half_cycle_noise(frequency, density, 1 << 16, seed=1)
    expected = 2e-12 / math.sqrt(2 * 5e-6)
    assert np.std(samples) == pytest.approx(expected, rel=0.02)


def test_half_cycle_sequence_follows_a_sloped_density():
    frequency = np.array([1.0, 1e5])
    density = np.array([1e-9, 1e-12])
    samples = mn.half_cycle_noise(frequency, density, 1 << 16, seed=2)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.fft.rfftfreq(len(samples), mn.HALF)
    low = spectrum[(bins > 50) & (bins < 100)].mean()
    high = spectrum[(bins > 50e3) & (bins < 100e3)].mean()
    assert low / high > 100


def test_noise_sequence_repeats_with_its_seed():
    frequency = np.array([1.0, 1e5])
    density = np.array([1e-12, 1e-12])
    first = mn.half_cycle_noise(frequency, density, 1000, seed=7)
    assert np.array_equal(first, mn.half_cycle_noise(frequency, density, 1000, seed=7))
    assert not np.array_equal(first, mn.half_cycle_noise(frequency, density, 1000, seed=8))


# ----------------------------------------------------------------------------
# Spectra and the split
# ----------------------------------------------------------------------------

def test_resistor_check_against_4ktr():
    resistance = 51e3
    density = math.sqrt(4 * mn.BOLTZMANN * (27 + mn.KELVIN) * resistance)
    log = f"r_dc = {resistance:g}\ndensity = {density:.6e}\n"
    assert mn.check_resistor(log, 27) == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(mn.NoiseError):
        mn.check_resistor(log.replace(f"{density:.6e}", f"{density / 2:.6e}"), 27)
    with pytest.raises(mn.NoiseError):
        mn.check_resistor(f"r_dc = {resistance:g}\n", 27)


def test_split_of_the_known_spectra(tmp_path):
    spectra = mn.read_spectra(case_dir(tmp_path))
    assert spectra.gain(0) == pytest.approx(-5e-5)
    assert spectra.gain(1) == pytest.approx(1e-6)
    assert spectra.a1_share(0) == pytest.approx(5e-12)
    assert spectra.a1_share(1) == pytest.approx(1e-13)
    assert spectra.rest(0, R2) == pytest.approx(math.sqrt(12e-12 ** 2 + 2e-13 ** 2))
    assert spectra.rest(1, R2) == pytest.approx(math.sqrt(2.4e-13 ** 2 + 2e-13 ** 2))
    assert spectra.dac_part(R2) == pytest.approx(math.sqrt(12e-12 ** 2 - 2.4e-13 ** 2))


def test_columns_carry_the_bs_split_and_a1_sign(tmp_path):
    spectra = mn.read_spectra(case_dir(tmp_path))
    columns = mn.noise_columns(spectra, R2, 1 << 16, seed=3)
    a1_b1, a1_b0, rest_b1, rest_b0 = columns.T
    scale = 1 / math.sqrt(2 * mn.HALF)

    # one A1 sequence through both transfers, signs kept
    assert np.allclose(a1_b0, -50.0 * a1_b1)
    assert np.std(a1_b0) == pytest.approx(5e-12 * scale, rel=0.03)

    # BS = 1 part on both levels, the difference only on BS = 0
    dac = rest_b0 - rest_b1
    assert np.std(rest_b1) == pytest.approx(math.sqrt(2.4e-13 ** 2 + 2e-13 ** 2) * scale, rel=0.03)
    assert np.std(dac) == pytest.approx(math.sqrt(12e-12 ** 2 - 2.4e-13 ** 2) * scale, rel=0.03)
    assert abs(np.corrcoef(dac, rest_b1)[0, 1]) < 0.03
    assert abs(np.corrcoef(a1_b1, rest_b1)[0, 1]) < 0.03


def test_a1_share_above_the_total_fails(tmp_path):
    directory = case_dir(tmp_path)
    (directory / "transfer_b1.txt").write_text((CASES / "transfer_b1.txt").read_text().replace("1.00000000e-06", "3.00000000e-06"))
    spectra = mn.read_spectra(directory)
    with pytest.raises(mn.NoiseError, match="BS = 1"):
        spectra.rest(1, R2)


def test_less_noise_at_bs0_than_at_bs1_fails(tmp_path):
    directory = case_dir(tmp_path)
    (directory / "noise_x_b1.txt").write_text((CASES / "noise_x_b0.txt").read_text().replace("1.30000000e-11", "2.00000000e-11"))
    spectra = mn.read_spectra(directory)
    with pytest.raises(mn.NoiseError, match="not larger at BS = 0"):
        spectra.dac_part(R2)


@pytest.mark.parametrize("name", SPECTRA)
def test_missing_spectrum_fails(tmp_path, name):
    directory = case_dir(tmp_path)
    (directory / name).unlink()
    with pytest.raises(mn.NoiseError):
        mn.read_spectra(directory)


@pytest.mark.parametrize("name, text", [
    ("noise_x_b0.txt", ""),
    ("noise_x_b0.txt", " frequency current\n 1 1e-12\n"),
    ("noise_x_b0.txt", " frequency current\n 1 1e-12\n 1e3 -1e-12\n 1e5 1e-12\n"),
    ("noise_x_b0.txt", " frequency current\n 1 1e-12\n 1e3 nan\n 1e5 1e-12\n"),
    ("noise_x_b0.txt", " frequency current\n 1 1e-12\n 1e3 1e-12 1e-12\n 1e5 1e-12\n"),
    ("noise_x_b0.txt", " frequency voltage\n 1 1e-12\n 1e3 1e-12\n 1e5 1e-12\n"),
    ("noise_x_b1.txt", " frequency current\n 1 1e-12\n 1e3 1e-12\n 2e5 1e-12\n"),
    ("noise_a1.txt", " frequency voltage\n 1 1e-7\n 1e3 x\n 1e5 1e-7\n"),
    ("noise_a2.txt", " frequency voltage\n 1e3 1e-7\n 1 1e-7\n 1e5 1e-7\n"),
    ("transfer_b0.txt", " frequency real_part\n 1 1e-5\n 1e3 1e-5\n 1e5 1e-5\n"),
    ("transfer_b1.txt", " frequency real_part imag_part\n 1 1e-6 0\n 1e3 inf 0\n 1e5 1e-6 0\n"),
])
def test_garbled_spectra_fail(tmp_path, name, text):
    directory = case_dir(tmp_path)
    (directory / name).write_text(text)
    with pytest.raises(mn.NoiseError):
        mn.read_spectra(directory)


def test_device_split_of_the_known_raw_file():
    names, table = mn.read_raw(CASES / "devices_b0_raw.txt")
    share, every = mn.device_share(names, table, "xa1.")
    assert share == pytest.approx(np.full(3, 5e-12))
    assert every == pytest.approx(np.full(3, 13e-12))


def test_split_agrees_with_the_devices(tmp_path):
    directory = case_dir(tmp_path)
    assert mn.check_split(directory, mn.read_spectra(directory)) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bit, factor", [(0, 1.2), (0, 0.8), (1, 1.2)])
def test_split_that_departs_from_the_devices_fails(tmp_path, bit, factor):
    directory = case_dir(tmp_path)
    spectra = mn.read_spectra(directory)
    spectra.amplifier = spectra.amplifier * factor if bit == 0 else spectra.amplifier
    if bit == 1:
        spectra.transfer[1] = spectra.transfer[1] * factor
    with pytest.raises(mn.NoiseError, match=f"BS = {bit}"):
        mn.check_split(directory, spectra)


def test_devices_that_miss_the_total_fail(tmp_path):
    directory = case_dir(tmp_path)
    text = (CASES / "devices_b1_raw.txt").read_text().replace("1.60000000e-13", "1.20000000e-13")
    (directory / "devices_b1.raw").write_text(text)
    with pytest.raises(mn.NoiseError, match="add up"):
        mn.check_split(directory, mn.read_spectra(directory))


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace("8.00000000e-12", "8.0e-12x", 1),
    lambda text: text.replace("4.00000000e-12", "nan", 1),
    lambda text: text.rsplit("\n", 3)[0] + "\n",
])
def test_garbled_raw_files_fail(tmp_path, edit):
    path = tmp_path / "devices_b0.raw"
    path.write_text(edit((CASES / "devices_b0_raw.txt").read_text()))
    with pytest.raises(mn.NoiseError):
        mn.read_raw(path)


def test_raw_without_a1_fails():
    names, table = mn.read_raw(CASES / "devices_b0_raw.txt")
    with pytest.raises(mn.NoiseError, match="no device"):
        mn.device_share(names, table, "xa9.")


# ----------------------------------------------------------------------------
# Quantization check
# ----------------------------------------------------------------------------

def test_quantization_below_the_ideal_loop_fails():
    mn.check_quantization(7e-5, 6e-5, 4e-6, "fast")
    mn.check_quantization(5.5e-5, 6e-5, 4e-6, "fast")
    with pytest.raises(mn.NoiseError, match="the model or the windows are wrong"):
        mn.check_quantization(5e-5, 6e-5, 4e-6, "fast")


# ----------------------------------------------------------------------------
# The model's noise input
# ----------------------------------------------------------------------------

CURRENT = 1e-7
LINES = 400


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model")
    shutil.copy(PARAMS, directory / "base.params")
    cwd = Path.cwd()
    try:
        os.chdir(ROOT)
        program = compile_model(directory, "count")
    finally:
        os.chdir(cwd)
    return directory, program


def count_run(counter, rows=None, params="base.params", name="run"):
    """count and OUT1's step over 128 cycles, with the noise table `rows` (or none)."""
    directory, program = counter
    plusargs = ["+cycles=128"]
    if rows is not None:
        path = directory / f"{name}.txt"
        mn.write_noise(path, np.asarray(rows, dtype=float), "all")
        plusargs.append(f"+noise={path.name}")
    log = run_model(directory, program, params, plusargs, f"{name}.log")
    values = dict(line.split() for line in log.splitlines() if line.startswith(("count", "out1_step")))
    return int(values["count"]), float(values["out1_step"])


def shifted_params(counter, bit, current, name):
    """The test parameters with the current into X raised by `current` on one BS level.

    The DAC coefficient of that level grows by `current` over the unit
    current k*drop/r1, which every state of the test parameters shares.
    """
    directory, _ = counter
    values = {fields[0]: fields[1] for fields in (line.split() for line in PARAMS.read_text().splitlines())
              if fields and not fields[0].startswith("#")}
    unit = float(values["k_s0_c0"]) * float(values["drop_s0_c0"]) / float(values["r1_s0_c0"])
    name_of_level = "dac_a" if bit else "dac_b"
    lines = []
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name_of_level:
            line = f"{fields[0]} {float(fields[1]) + current / unit:.12g}"
        lines.append(line)
    (directory / name).write_text("\n".join(lines) + "\n")
    return name


def alternating(value):
    """+value on every high half cycle (even lines) and -value on every low one."""
    return [value if k % 2 == 0 else -value for k in range(LINES)]


def test_chopper_sign_of_a1_share(counter):
    rest = count_run(counter, [[0, 0, CURRENT, CURRENT]] * LINES, name="rest")
    chopped = count_run(counter, [[a, a, 0, 0] for a in alternating(CURRENT)], name="chopped")
    inverted = count_run(counter, [[a, a, 0, 0] for a in alternating(-CURRENT)], name="inverted")
    lowered = count_run(counter, [[0, 0, -CURRENT, -CURRENT]] * LINES, name="lowered")
    assert chopped == rest
    assert inverted == lowered
    assert rest[0] != lowered[0]


def test_steady_a1_share_cancels_over_each_cycle(counter):
    quiet = count_run(counter)
    steady = count_run(counter, [[CURRENT, CURRENT, 0, 0]] * LINES, name="steady")
    assert steady[0] == quiet[0]
    assert steady[1] == pytest.approx(quiet[1], abs=1e-4)


@pytest.mark.parametrize("bit", [0, 1])
def test_rest_and_a1_act_on_their_bs_level(counter, bit):
    rest = count_run(counter, [[0, 0, CURRENT, 0] if bit else [0, 0, 0, CURRENT]] * LINES, name=f"rest_b{bit}")
    other = count_run(counter, [[0, 0, 0, CURRENT] if bit else [0, 0, CURRENT, 0]] * LINES, name=f"other_b{bit}")
    a1 = count_run(counter, [[a, 0, 0, 0] if bit else [0, a, 0, 0] for a in alternating(CURRENT)], name=f"a1_b{bit}")
    assert a1[0] == rest[0]
    assert a1[1] == pytest.approx(rest[1], abs=1e-9)
    assert rest != other
    assert rest != count_run(counter)


def test_bs1_share_matches_a_larger_dac_current(counter):
    # Only BS = 1 compares exactly: after the release the loop holds BS = 0
    # until the first decision, before the noise file starts.
    shifted = count_run(counter, params=shifted_params(counter, 1, CURRENT, "shift_b1.params"), name="shifted")
    rest = count_run(counter, [[0, 0, CURRENT, 0]] * LINES, name="rest_only_b1")
    assert rest[0] == shifted[0]
    assert rest[1] == pytest.approx(shifted[1], abs=1e-6)


@pytest.mark.parametrize("text", [
    "1e-9 1e-9 1e-9\n",
    "1e-9 1e-9 1e-9 1e-9 1e-9\n",
    "1e-9 1e-9 x 1e-9\n",
])
def test_bad_noise_lines_stop_the_model(counter, text):
    directory, program = counter
    (directory / "bad.txt").write_text("# a comment\n1e-9 1e-9 1e-9 1e-9\n" + text)
    with pytest.raises(ModelRunError):
        run_model(directory, program, "base.params", ["+cycles=128", "+noise=bad.txt"], "bad.log")


def test_missing_noise_file_stops_the_model(counter):
    directory, program = counter
    with pytest.raises(ModelRunError):
        run_model(directory, program, "base.params", ["+cycles=128", "+noise=absent.txt"], "absent.log")


@pytest.mark.parametrize("name", RAWS)
def test_missing_raw_file_fails(tmp_path, name):
    directory = case_dir(tmp_path)
    spectra = mn.read_spectra(directory)
    (directory / name).unlink()
    with pytest.raises(mn.NoiseError, match="raw"):
        mn.check_split(directory, spectra)
