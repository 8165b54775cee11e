# ============================================================================
# test_model_params.py  Block-run values to model parameters
# ============================================================================

import math

import pytest

from benches import model_params as mp

SCALARS = {"c1": 50e-12, "int2_re": -0.5, "int2_im": 5.0}
PROBES = {"a2_base_out1": 1.65, "a2_base_error": 2e-5, "a2_lift_out1": 1.95, "a2_lift_error": 2.3e-5,
          "v1_max": 3.25, "v1_min": 0.05, "v2_max": 2.45, "v2_min": 0.85}


def state_values(inet_step=3.0e-6, r2=5e5):
    """The state run's printed values, with known differences between the states."""
    values = {}
    for index, (swap, chop, bs) in enumerate(mp.STATES):
        vbeh = 0.66 + 0.001 * swap + 0.0001 * chop
        x = vbeh - mp.SLOPE_DX * (index == mp.LOWERED)
        values.update({
            f"vbeh{index}": vbeh,
            f"ta{index}": 0.72 + 0.051 + 0.0002 * chop, f"ba{index}": 0.72,
            f"tb{index}": 0.70 + 0.052 - 0.0002 * chop, f"bb{index}": 0.70,
            f"ipx{index}": x / r2 - (inet_step if bs == 0 else 0.0),
            f"vref{index}": 1.65,
        })
    return values


def test_parameters_come_from_the_right_states():
    values = mp.combine(state_values(), PROBES, SCALARS, 25).values
    assert values["vbeh_s1_c0_b0"] == pytest.approx(0.661)
    assert values["drop_s0_c1_b1"] == pytest.approx(0.0512)
    assert values["drop_s1_c1_b0"] == pytest.approx(0.0518)
    assert values["inet_s0_c0_b0"] - values["inet_s0_c0_b1"] == pytest.approx(3.0e-6)
    assert values["inet_s0_c1_b1"] == pytest.approx(-0.6601 / 5e5)
    assert values["ip"] == pytest.approx(0.5e-6)
    assert values["r2"] == pytest.approx(5e5)
    assert values["a2_gain"] == pytest.approx(1e5)
    assert values["a2_offset"] == pytest.approx(2e-5)
    assert values["int2_tau"] == pytest.approx(1 / (2 * math.pi * mp.AC_HZ * 5.0))
    assert values["int2_zero"] == pytest.approx(0.5)
    assert (values["v1_min"], values["v1_max"]) == pytest.approx((0.05, 3.25))
    assert (values["v2_min"], values["v2_max"]) == pytest.approx((0.85, 2.45))


def test_a_dac_step_of_the_wrong_sign_fails():
    with pytest.raises(mp.ParamsError, match="DAC step"):
        mp.combine(state_values(inet_step=-1e-6), PROBES, SCALARS, 25)


def test_a_reversed_conductance_fails():
    with pytest.raises(mp.ParamsError, match="conductance"):
        mp.combine(state_values(r2=-5e5), PROBES, SCALARS, 25)


def test_limits_that_miss_vref_fail():
    with pytest.raises(mp.ParamsError, match="limits"):
        mp.combine(state_values(), {**PROBES, "v2_max": 1.2}, SCALARS, 25)


def test_values_are_read_once_each():
    log = "vbeh0               =  7.487785e-01\nnoise = 3\nipx0 = -6.9e-07 at= 3.45e-05\n"
    assert mp.read_values(log, ["vbeh0", "ipx0"]) == {"vbeh0": 0.7487785, "ipx0": -6.9e-07}


@pytest.mark.parametrize("log", [
    "vbeh0 = 0.7\n",
    "vbeh0 = 0.7\nipx0 = \n",
    "vbeh0 = 0.7\nipx0 = nan\n",
    "vbeh0 = 0.7\nipx0 = 1e-6\nipx0 = 2e-6\n",
])
def test_missing_garbled_or_repeated_values_fail(log):
    with pytest.raises(mp.ParamsError):
        mp.read_values(log, ["vbeh0", "ipx0"])


def test_every_state_value_is_asked_for():
    names = mp.state_names()
    assert len(names) == 7 * len(mp.STATES) == len(set(names))


def test_interpolation_is_exact_for_a_cubic_in_both_orders():
    def cubic(t):
        return 0.7 - 2e-3 * t + 1e-6 * t * t - 3e-9 * t ** 3

    params = {t: mp.ModelParams(t, {"vbeh": cubic(t), "ip": 1e-6}) for t in (-40.0, 10.0, 60.0, 125.0)}
    reversed_params = dict(reversed(list(params.items())))
    for temp in (-15.0, 25.0, 100.0):
        assert mp.interpolate(params, temp).values["vbeh"] == pytest.approx(cubic(temp), abs=1e-12)
        assert mp.interpolate(reversed_params, temp).values["vbeh"] == pytest.approx(cubic(temp), abs=1e-12)
        assert mp.interpolate(params, temp).values["ip"] == pytest.approx(1e-6)


def test_interpolation_outside_the_runs_fails():
    params = {t: mp.ModelParams(t, {"ip": 1e-6}) for t in (-40.0, 125.0)}
    with pytest.raises(mp.ParamsError):
        mp.interpolate(params, 130.0)


def test_states_change_one_control_a_step():
    for before, after in zip(mp.STATES[:-2], mp.STATES[1:-1]):
        assert sum(a != b for a, b in zip(before, after)) == 1
    assert mp.STATES[-1] == mp.STATES[-2]
    ends = mp.state_ends_us()
    assert ends == sorted(ends) and ends[0] > max(ramp + edge for ramp, edge, _ in mp.ATTEMPTS)


def test_state_deck_lowers_x_in_the_last_state_only():
    deck = mp.state_deck("h.spice", ["n.spice"], 125.0, ramp_us=13, edge_us=2.0, step_us=0.5)
    assert f"tran 1u {mp.state_ends_us()[-1]:g}u 0 0.5u" in deck
    assert ".temp 125" in deck
    assert "Vdd    vdd   0 PWL(0 0 13u {vdd})" in deck
    lowered = next(line for line in deck.splitlines() if line.startswith("Vlow"))
    assert lowered.startswith("Vlow   xf xl PWL(")
    ends = mp.state_ends_us()
    assert f"{ends[-2]:g}u {{1*0}} {ends[-2] + 2.0:g}u {{1*{mp.SLOPE_DX:g}}}" in lowered


def test_a_falling_line_waits_for_the_rising_one():
    ends = mp.state_ends_us()
    rising = mp.step_source("Va", "a", [0, 1, 1, 1, 1, 1, 1, 1, 1], "vdd", 10, 2.0)
    falling = mp.step_source("Vb", "b", [1, 0, 0, 0, 0, 0, 0, 0, 0], "vdd", 10, 2.0)
    assert f"{ends[0]:g}u {{vdd*0}} {ends[0] + 2:g}u {{vdd*1}}" in rising
    assert f"{ends[0] + 2:g}u {{vdd*1}} {ends[0] + 4:g}u {{vdd*0}}" in falling


def test_parameter_file_round_trip(tmp_path):
    params = mp.combine(state_values(), PROBES, SCALARS, 25)
    params.write(tmp_path / "p.params", "test")
    lines = (tmp_path / "p.params").read_text().splitlines()
    assert lines[0] == "# test"
    read = dict(line.split() for line in lines if not line.startswith("#"))
    assert len(read) == 12 + 3 * 8
    assert float(read["ip"]) == pytest.approx(0.5e-6)
