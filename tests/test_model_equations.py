# ============================================================================
# test_model_equations.py  Model parameters, noise input and counts in Icarus
# ============================================================================

from pathlib import Path

import pytest

from benches.model_run import ModelRunError, compile_model, run_model

PARAMS = Path("tests/cases/model/tt_27c.params")
PERIOD = 10e-6


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), "count")


def read_params(text=None):
    lines = (text or PARAMS.read_text()).splitlines()
    return {line.split()[0]: float(line.split()[1]) for line in lines if line.strip() and not line.startswith("#")}


def write_params(folder, values, extra=""):
    path = Path(folder) / "case.params"
    path.write_text("# test case\n" + "".join(f"{name} {value!r}\n" for name, value in values.items()) + extra)
    return path.name


def count_run(program, folder, params_name, plusargs=()):
    log = run_model(folder, program, params_name, ["+cycles=128", *plusargs], "case.log")
    values = dict(line.split() for line in log.splitlines() if line.split()[:1] in (["count"], ["out1_step"]))
    return int(values["count"]), float(values["out1_step"])


def state_currents(values):
    """Mean current into X on BS = 0 and on BS = 1, with X at V_BEH less A2's offset."""
    zeros, ones = [], []
    for state in ("s0_c0", "s0_c1", "s1_c0", "s1_c1"):
        unit = values[f"k_{state}"] * values[f"drop_{state}"] / values[f"r1_{state}"]
        r2 = (values[f"vbeh_{state}"] - values["a2_offset"]) / values["r2"]
        zeros.append(values["dac_b"] * unit - r2)
        ones.append(values["dac_a"] * unit - r2)
    return sum(zeros) / 4, sum(ones) / 4


def corrected(count, out1_step, values):
    zero, one = state_currents(values)
    cap = values["c1"] * (1 + 1 / values["a2_gain"])
    return count - cap * out1_step / ((zero - one) * PERIOD)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["k_s1_c0", "r2", "v2_min", "dac_b"])
def test_a_missing_parameter_stops_the_run_with_its_name(program, tmp_path, name):
    values = read_params()
    del values[name]
    with pytest.raises(ModelRunError):
        count_run(program, tmp_path, write_params(tmp_path, values))
    assert f"parameter {name} is missing" in (tmp_path / "case.log").read_text()


@pytest.mark.parametrize("name, value", [
    ("r1_s0_c1", -1.0e5),
    ("k_s1_c1", 0.0),
    ("a2_offset", 8e-3),
    ("drop_s1_c0", 51.5),
    ("v1_max", 1.0),
    ("v2_min", 2.0),
    ("c1", 50.0),
])
def test_a_parameter_out_of_range_stops_the_run_with_its_name(program, tmp_path, name, value):
    values = read_params()
    values[name] = value
    with pytest.raises(ModelRunError):
        count_run(program, tmp_path, write_params(tmp_path, values))
    assert f"parameter {name} = " in (tmp_path / "case.log").read_text()


@pytest.mark.parametrize("line, message", [
    ("r2 4.7e5x\n", "parameter r2 is unreadable"),
    ("r2\n", "parameter r2 is unreadable"),
    ("r2 4.7e5 ohm\n", "parameter r2 is unreadable"),
    ("rz 4.7e5\n", "unknown parameter rz"),
    ("r2 nan\n", "parameter r2 is unreadable"),
])
def test_a_garbled_line_stops_the_run(program, tmp_path, line, message):
    values = read_params()
    del values["r2"]
    with pytest.raises(ModelRunError):
        count_run(program, tmp_path, write_params(tmp_path, values, line))
    assert message in (tmp_path / "case.log").read_text()


def test_a_repeated_parameter_stops_the_run(program, tmp_path):
    with pytest.raises(ModelRunError):
        count_run(program, tmp_path, write_params(tmp_path, read_params(), "k_s0_c0 1.0\n"))
    assert "parameter k_s0_c0 is given twice" in (tmp_path / "case.log").read_text()


# ----------------------------------------------------------------------------
# Counts and noise
# ----------------------------------------------------------------------------

def test_corrected_count_is_128_mu(program, tmp_path):
    values = read_params()
    count, step = count_run(program, tmp_path, write_params(tmp_path, values))
    zero, one = state_currents(values)
    assert corrected(count, step, values) == pytest.approx(128 * zero / (zero - one), abs=0.01)


def noise_file(folder, rows, halves=2 * 140):
    path = Path(folder) / "noise.txt"
    path.write_text("# a1_b1 a1_b0 rest_b1 rest_b0\n" + "".join(" ".join(f"{v:.6e}" for v in rows) + "\n"
                                                                  for _ in range(halves)))
    return f"+noise={path.name}"


def test_unchopped_noise_moves_mu_by_its_share(program, tmp_path):
    values = read_params()
    zero, one = state_currents(values)
    name = write_params(tmp_path, values)
    plain = corrected(*count_run(program, tmp_path, name), values)
    extra = 0.02 * (zero - one)
    moved = corrected(*count_run(program, tmp_path, name, [noise_file(tmp_path, [0, 0, extra, extra])]), values)
    assert moved - plain == pytest.approx(128 * 0.02, abs=0.02)


def test_noise_on_bs_zero_alone_scales_with_the_zeros(program, tmp_path):
    values = read_params()
    zero, one = state_currents(values)
    name = write_params(tmp_path, values)
    plain = corrected(*count_run(program, tmp_path, name), values)
    extra = 0.02 * (zero - one)
    moved = corrected(*count_run(program, tmp_path, name, [noise_file(tmp_path, [0, 0, 0, extra])]), values)
    mu = zero / (zero - one)
    assert moved - plain == pytest.approx(128 * 0.02 * (1 - mu), abs=0.05)


def test_a1_noise_is_chopped_each_half_cycle(program, tmp_path):
    values = read_params()
    zero, one = state_currents(values)
    name = write_params(tmp_path, values)
    plain = corrected(*count_run(program, tmp_path, name), values)
    extra = 0.02 * (zero - one)
    moved = corrected(*count_run(program, tmp_path, name, [noise_file(tmp_path, [extra, extra, 0, 0])]), values)
    assert abs(moved - plain) < 0.05


@pytest.mark.parametrize("row", ["1e-9 2e-9 3e-9\n", "1e-9 2e-9 3e-9 4e-9 5e-9\n", "1e-9 2e-9 x 4e-9\n"])
def test_a_noise_line_without_four_numbers_stops_the_run(program, tmp_path, row):
    (tmp_path / "noise.txt").write_text("0 0 0 0\n" + row)
    with pytest.raises(ModelRunError):
        count_run(program, tmp_path, write_params(tmp_path, read_params()), ["+noise=noise.txt"])
    assert "four numbers" in (tmp_path / "case.log").read_text()


def test_a_missing_noise_file_stops_the_run(program, tmp_path):
    with pytest.raises(ModelRunError):
        count_run(program, tmp_path, write_params(tmp_path, read_params()), ["+noise=absent.txt"])
    assert "cannot open noise file" in (tmp_path / "case.log").read_text()
