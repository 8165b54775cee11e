# ============================================================================
# test_model_params.py  Opened-loop block runs to model parameters
# ============================================================================

import math
import re

import pytest

from benches import model_params as mp

SCALARS = {"c1": 50e-12, "int2_re": -0.5, "int2_im": 5.0}
PROBES = {"a2_base_out1": 1.65, "a2_base_error": 2e-5, "a2_lift_out1": 1.95, "a2_lift_error": 2.3e-5,
          "v1_max": 3.25, "v1_min": 0.05, "v2_max": 2.45, "v2_min": 0.85}


# ----------------------------------------------------------------------------
# Synthetic front end
# ----------------------------------------------------------------------------

# A front end with a linear mirror: the low-branch current grows by GM per
# volt of VG below VG0, R1 is R1_OHM, the DAC unit is K times the low
# unit, R2 is R2_OHM and A1's offset is OFFSET[chop].
VG0, GM, R1_OHM, K, R2_OHM, DVBE = 2.2, -2.5e-6, 1.0e5, 1.002, 4.7e5, 0.0515
OFFSET = {0: 0.8e-3, 1: -0.6e-3}
VBEH = {0: 0.6615, 1: 0.6625}


def current(vg):
    return 0.5e-6 + GM * (vg - VG0)


def segment_rows(swap, chop, bs, centre):
    rows = []
    steps = [index - (mp.POINTS - 1) / 2 for index in range(mp.POINTS)]
    for step in steps:
        vg = centre + mp.STEP * step
        low = current(vg)
        drop = low * R1_OHM
        vbeh = VBEH[swap] + 0.01 * (vg - VG0)
        dac = 0.0 if bs else mp.DAC_B * K * low
        top, bottom = (("ta", "ba"), ("tb", "bb"))[swap]
        row = {"vg": vg, "vr1": vbeh + drop - DVBE, "nulled": vbeh + OFFSET[chop], "vbeh": vbeh,
               "ta": 0.0, "ba": 0.0, "tb": 0.0, "bb": 0.0, "ipx": -(dac - vbeh / R2_OHM),
               "ir1a": 0.0, "ir1b": 0.0, "vref": 1.65}
        row[top], row[bottom] = vbeh - DVBE + drop + 0.1, vbeh - DVBE + 0.1
        row["ir1a" if swap == 0 else "ir1b"] = low
        rows.append(row)
    return rows


def synthetic_sweep(centre=2.2):
    rows = []
    for number, (swap, chop, bs) in enumerate(mp.SEGMENTS):
        segment = segment_rows(swap, chop, bs, centre)
        rows += segment if number % 2 == 0 else segment[::-1]
    return {name: [row[name] for row in rows] for name, _ in mp.QUANTITIES}


def expected_gate(chop):
    """VG where the R1 drop less dV_BE meets A1's offset."""
    return VG0 + ((DVBE + OFFSET[chop]) / R1_OHM - 0.5e-6) / GM


def test_operating_points_sit_at_each_chopper_state_crossing():
    points = mp.operating_points(synthetic_sweep())
    for swap in (0, 1):
        for chop in (0, 1):
            point = points[(swap, chop)]
            vg = expected_gate(chop)
            assert point["vg"] == pytest.approx(vg, abs=1e-9)
            assert point["drop"] == pytest.approx(DVBE + OFFSET[chop], abs=1e-9)
            assert point["ilow"] == pytest.approx(current(vg), rel=1e-9)
            assert point["offset"] == pytest.approx(OFFSET[chop], abs=1e-12)
            assert point["ix_b0"] == pytest.approx(mp.DAC_B * K * current(vg) - point["vbeh"] / R2_OHM, rel=1e-9)
            assert point["ix_b1"] == pytest.approx(-point["vbeh"] / R2_OHM, rel=1e-9)
    assert points[(1, 0)]["vbeh"] - points[(0, 0)]["vbeh"] == pytest.approx(VBEH[1] - VBEH[0], abs=1e-9)


def test_parameters_carry_the_loop_quantities():
    params = mp.combine(mp.operating_points(synthetic_sweep()), PROBES, SCALARS, 25)
    values = params.values
    assert list(values) == list(mp.PARAM_NAMES)
    for swap in (0, 1):
        for chop in (0, 1):
            name = mp.state_name(swap, chop)
            assert values[f"r1_{name}"] == pytest.approx(R1_OHM, rel=1e-9)
            assert values[f"k_{name}"] == pytest.approx(K, rel=1e-9)
            assert values[f"drop_{name}"] == pytest.approx(DVBE + OFFSET[chop], abs=1e-9)
    assert values["r2"] == pytest.approx(R2_OHM, rel=1e-9)
    assert values["a2_gain"] == pytest.approx(1e5)
    assert values["a2_offset"] == pytest.approx(2e-5)
    assert values["int2_tau"] == pytest.approx(1 / (2 * math.pi * mp.AC_HZ * 5.0))
    assert values["int2_zero"] == pytest.approx(0.5)
    assert (values["dac_a"], values["dac_b"]) == (mp.DAC_A, mp.DAC_B)
    assert (values["v1_min"], values["v1_max"]) == pytest.approx((0.05, 3.25))
    assert params.gate["centre_s0"] == pytest.approx((expected_gate(0) + expected_gate(1)) / 2, abs=1e-9)


def test_state_currents_follow_the_equations():
    params = mp.combine(mp.operating_points(synthetic_sweep()), PROBES, SCALARS, 25)
    vg = expected_gate(1)
    vbeh = VBEH[0] + 0.01 * (vg - VG0)
    assert params.state_current(0, 1, 0) == pytest.approx(mp.DAC_B * K * current(vg) - vbeh / R2_OHM, rel=1e-9)
    assert params.state_current(0, 1, 1) == pytest.approx(-vbeh / R2_OHM, rel=1e-9)


def test_residual_moves_every_drop_and_nothing_else():
    points = mp.operating_points(synthetic_sweep())
    plain = mp.combine(points, PROBES, SCALARS, 25).values
    moved = mp.combine(points, PROBES, SCALARS, 25, residual=50e-6).values
    for name in mp.PARAM_NAMES:
        shift = 50e-6 if name.startswith("drop_") else 0.0
        assert moved[name] - plain[name] == pytest.approx(shift, abs=1e-15)


def test_a_dac_step_of_the_wrong_sign_fails():
    sweep = synthetic_sweep()
    sweep["ipx"] = [-value for value in sweep["ipx"]]
    with pytest.raises(mp.ParamsError):
        mp.combine(mp.operating_points(sweep), PROBES, SCALARS, 25)


def test_limits_that_miss_vref_fail():
    with pytest.raises(mp.ParamsError, match="limits"):
        mp.combine(mp.operating_points(synthetic_sweep()), {**PROBES, "v2_max": 1.2}, SCALARS, 25)


def test_a_grid_that_misses_the_crossing_fails():
    with pytest.raises(mp.ParamsError, match="meets"):
        mp.operating_points(synthetic_sweep(centre=2.2 + 10 * mp.STEP * mp.POINTS))


# ----------------------------------------------------------------------------
# Crossing and interpolation
# ----------------------------------------------------------------------------

def test_crossing_of_a_cubic_in_both_orders():
    def gap(vg):
        return -0.3 * (vg - 2.21) - 0.4 * (vg - 2.21) ** 2 + 2.0 * (vg - 2.21) ** 3

    grid = [2.2 + 0.008 * (n - 3) for n in range(7)]
    ys = [gap(x) for x in grid]
    assert mp.crossing(grid, ys) == pytest.approx(2.21, abs=1e-12)
    assert mp.crossing(grid[::-1], ys[::-1]) == pytest.approx(2.21, abs=1e-12)


def test_crossing_in_the_outer_step_fails():
    grid = [2.2 + 0.008 * n for n in range(7)]
    with pytest.raises(mp.ParamsError, match="outer step"):
        mp.crossing(grid, [0.04 - (x - 2.2) * 10 for x in grid])


def test_at_gate_is_exact_for_a_cubic_and_refuses_the_outer_step():
    segment = {"vg": [2.2 + 0.008 * n for n in range(7)]}
    segment["q"] = [1 + 2 * x - x ** 3 for x in segment["vg"]]
    assert mp.at_gate(segment, 2.2171, "q") == pytest.approx(1 + 2 * 2.2171 - 2.2171 ** 3, abs=1e-12)
    with pytest.raises(mp.ParamsError):
        mp.at_gate(segment, 2.2 + 0.008 * 5.5, "q")


def test_interpolation_is_exact_for_a_cubic_in_both_orders():
    params = {t: mp.ModelParams(t, {"vbeh": cubic(t), "c1": 5e-11}, {"s0_c0": cubic(t)}) for t in (-40.0, 10.0, 60.0, 125.0)}
    reversed_params = dict(reversed(list(params.items())))
    for temp in (-15.0, 25.0, 100.0):
        assert mp.interpolate(params, temp).values["vbeh"] == pytest.approx(cubic(temp), abs=1e-12)
        assert mp.interpolate(reversed_params, temp).values["vbeh"] == pytest.approx(cubic(temp), abs=1e-12)
        assert mp.interpolate(params, temp).gate["s0_c0"] == pytest.approx(cubic(temp), abs=1e-12)
        assert mp.interpolate(params, temp).values["c1"] == pytest.approx(5e-11)


def test_interpolation_outside_the_runs_fails():
    params = {t: mp.ModelParams(t, {"c1": 5e-11}) for t in (-40.0, 125.0)}
    with pytest.raises(mp.ParamsError):
        mp.interpolate(params, 130.0)


def cubic(t):
    return 0.7 - 2e-3 * t + 1e-6 * t * t - 3e-9 * t ** 3


def offsets_gate(mean, spread=0.0):
    gate = {f"offset_{name}": mean + (spread if name.endswith("c0") else -spread) for name in mp.STATE_NAMES}
    return {**gate, "residual_shift": 0.0}


def test_residual_replaces_the_static_mean_at_the_corner():
    params = {t: mp.ModelParams(t, {"drop_s0_c0": 0.05 + 1e-4 * t, "vbeh_s0_c0": cubic(t)},
                                offsets_gate(2e-6 + 1e-7 * t, 8e-4)) for t in (-40.0, 125.0)}
    moved = mp.with_residual(params, 30e-6, 25.0)
    for temp in params:
        assert moved[temp].values["drop_s0_c0"] - params[temp].values["drop_s0_c0"] == pytest.approx(25.5e-6, abs=1e-12)
        assert moved[temp].values["vbeh_s0_c0"] == params[temp].values["vbeh_s0_c0"]
        assert moved[temp].gate["residual_shift"] == pytest.approx(25.5e-6, abs=1e-12)
        assert params[temp].gate["residual_shift"] == 0.0


def test_a_residual_function_gets_the_corner_and_none_leaves_the_drops():
    params = {t: mp.ModelParams(t, {"drop_s0_c0": 0.05}, {**offsets_gate(-3e-6), "s0_c0": 2.2 - 4e-4 * t})
              for t in (-40.0, 125.0)}
    seen = []

    def run(at_corner):
        seen.append((at_corner.temp, at_corner.gate["s0_c0"]))
        return 7e-6

    moved = mp.with_residual(params, run, 27.0)
    assert seen == [(27.0, pytest.approx(2.2 - 4e-4 * 27))]
    assert moved[125.0].values["drop_s0_c0"] == pytest.approx(0.05 + 10e-6, abs=1e-12)
    assert mp.with_residual(params, lambda at_corner: None, 27.0) is params


def test_two_runs_bent_like_a_reference_are_exact_for_a_linear_difference():
    temps = (-40.0, -15.0, 10.0, 25.0, 50.0, 75.0, 100.0, 125.0)
    reference = {t: mp.ModelParams(t, {"vbeh": cubic(t), "k": 1.002 + 1e-6 * t}, {"s0_c0": 2.2 - 4e-4 * t})
                 for t in (-40.0, 10.0, 60.0, 125.0)}

    def own(t):
        return mp.ModelParams(t, {"vbeh": cubic(t) + 3e-3 - 2e-5 * t, "k": 1.002 + 1e-6 * t + 4e-4},
                              {"s0_c0": 1.4 - 4e-4 * t - 1e-6 * t})

    for ends in ({-40.0: own(-40.0), 125.0: own(125.0)}, {125.0: own(125.0), -40.0: own(-40.0)}):
        bent = mp.bent_like(ends, reference, temps)
        assert sorted(bent) == list(temps)
        for temp in temps:
            assert bent[temp].values["vbeh"] == pytest.approx(own(temp).values["vbeh"], abs=1e-12)
            assert bent[temp].values["k"] == pytest.approx(own(temp).values["k"], rel=1e-12)
            assert bent[temp].gate["s0_c0"] == pytest.approx(own(temp).gate["s0_c0"], abs=1e-12)


def test_a_curved_difference_shows_in_the_middle():
    reference = {t: mp.ModelParams(t, {"vbeh": cubic(t)}, {}) for t in (-40.0, 10.0, 60.0, 125.0)}
    ends = {t: mp.ModelParams(t, {"vbeh": cubic(t) + 1e-8 * (t + 40) * (t - 125)}, {}) for t in (-40.0, 125.0)}
    bent = mp.bent_like(ends, reference, (42.5,))
    assert bent[42.5].values["vbeh"] == pytest.approx(cubic(42.5), abs=1e-12)


def test_bending_needs_exactly_two_runs():
    reference = {t: mp.ModelParams(t, {"vbeh": cubic(t)}, {}) for t in (-40.0, 10.0, 60.0, 125.0)}
    with pytest.raises(mp.ParamsError):
        mp.bent_like({t: reference[t] for t in (-40.0, 10.0, 125.0)}, reference, (25.0,))


def test_centres_are_linear_between_temperatures():
    centres = {-40.0: 2.3, 125.0: 2.135}
    assert mp.centre_at(centres, 25.0) == pytest.approx(2.3 - 0.165 * 65 / 165)
    assert mp.centre_at({27.0: 2.2}, 125.0) == 2.2


# ----------------------------------------------------------------------------
# Decks, netlist and header
# ----------------------------------------------------------------------------

def pwl_values(expression):
    numbers = [float(text) for text in re.search(r"pwl\(v\(u\), ([^)]*)\)", expression).group(1).split(",")]
    return dict(zip(numbers[0::2], numbers[1::2]))


def test_sweep_controls_hold_each_segment_state():
    lines = {line.split()[0]: line for line in mp.sweep_sources(3.3)}
    levels = {name: pwl_values(lines[name]) for name in ("Bswh", "Bch", "Bbsh", "Bswhb")}
    for number, (swap, chop, bs) in enumerate(mp.SEGMENTS):
        for u in range(number * mp.POINTS, (number + 1) * mp.POINTS):
            assert levels["Bswh"][u] == swap and levels["Bswhb"][u] == 1 - swap
            assert levels["Bch"][u] == chop and levels["Bbsh"][u] == bs
    offsets = pwl_values(lines["Bvg"].split("v(scale) *")[1])
    half = (mp.POINTS - 1) / 2
    assert offsets[0] == -half and offsets[mp.POINTS - 1] == half
    assert offsets[mp.POINTS] == half and offsets[2 * mp.POINTS - 1] == -half


def test_frontend_deck_widens_the_first_grid_and_steps_every_temperature():
    deck = mp.frontend_deck("h.spice", ["n.spice"], 2.5, [-40.0, 10.0, 60.0], first=1.41)
    assert deck.count("dc vu 0") == 3 and "dc vc0" not in deck
    assert "option temp=-40" in deck and "option temp=60" in deck
    assert mp.SOLVER in deck
    assert "Ea     ap vbeh vg ao 1" in deck
    assert "alter vc1 dc = 1.410000" in deck
    assert deck.index(f"alter vscale dc = {mp.WIDE}") < deck.index("alter vscale dc = 1") < deck.index("option temp=10")
    assert "(-0.0004) * (50)" in deck and "($mid1_0 - $mid0_0) / (50) * (50)" in deck
    given = mp.frontend_deck("h.spice", ["n.spice"], 3.6, [125.0], centres=[[2.41, 2.42]])
    assert "alter vc1 dc = 2.420000" in given and "vscale" not in given.split(".control")[1]


def test_search_deck_sweeps_each_swap_state_down_from_vdd():
    deck = mp.search_deck("h.spice", ["n.spice"], 2.5, -40.0)
    start, stop, step = mp.COARSE
    assert f"dc vc0 {2.5 - start:g} {2.5 - stop:g} {-step:g}" in deck
    assert f"dc vc1 {2.5 - start:g} {2.5 - stop:g} {-step:g}" in deck
    assert "option temp=-40" in deck
    assert "meas dc coarse0 find v(vg) when g=0" in deck and "meas dc coarse1 find v(vg) when g=0" in deck
    # each sweep sits at the first point of a segment of its own swap state
    control = deck.split(".control")[1]
    assert control.index("alter vu dc = 0") < control.index("dc vc0")
    swapped = f"alter vu dc = {2 * mp.POINTS}"
    assert mp.SEGMENTS[2][0] == 1 and control.index(swapped) < control.index("dc vc1")


def test_first_grid_takes_a_centre_for_each_swap_state():
    deck = mp.frontend_deck("h.spice", ["n.spice"], 3.6, [125.0], first=(2.48, 2.54))
    assert "alter vc0 dc = 2.480000" in deck and "alter vc1 dc = 2.540000" in deck


def test_retry_deck_leads_the_gate_in_from_where_the_search_began():
    start = 3.6 - mp.COARSE[0]
    deck = mp.frontend_deck("h.spice", ["n.spice"], 3.6, [-40.0], first=(2.594747, 2.574973), lead_from=start)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("B")}
    offsets = pwl_values(lines["Bvg"].split("v(scale) *")[1])
    lead = sorted(u for u in offsets if u < 0)
    assert f"dc vu {lead[0]:g} {len(mp.SEGMENTS) * mp.POINTS - 1} 1" in deck and "meas" not in deck
    gate = [2.594747 + mp.WIDE * mp.STEP * offsets[u] for u in lead + [0]]
    assert gate[0] == pytest.approx(start, abs=1e-6)
    assert gate[-1] == pytest.approx(2.594747 - mp.WIDE * mp.STEP * (mp.POINTS - 1) / 2, abs=1e-9)
    assert all(0 < a - b <= mp.LEAD_STEP + 1e-9 for a, b in zip(gate, gate[1:]))
    # a lead-in holds the first segment's state, as the search's first point does
    for name, level in zip(("Bswh", "Bch", "Bbsh", "Bswhb"), (*mp.SEGMENTS[0], 1 - mp.SEGMENTS[0][0])):
        values = pwl_values(lines[name])
        assert all(values[u] == level for u in lead)
    with pytest.raises(ValueError):
        mp.frontend_deck("h.spice", ["n.spice"], 3.6, [-40.0, 10.0], first=2.5, lead_from=start)


def test_lift_ends_a_margin_past_either_rail_in_whole_steps():
    assert mp.limit_lift(2.5, 0.5) == pytest.approx(1.75)
    assert mp.limit_lift(3.6, 0.5) == pytest.approx(2.5)
    assert mp.limit_lift(3.3, 0.25) == pytest.approx(2.0)
    assert mp.limit_lift(3.6, 0.5) > mp.limit_lift(2.5, 0.5)


def test_segments_that_disagree_on_the_front_end_fail():
    sweep = synthetic_sweep()
    second = range(mp.POINTS, 2 * mp.POINTS)
    sweep["vr1"] = [value + (86e-6 if n in second else 0.0) for n, value in enumerate(sweep["vr1"])]
    with pytest.raises(mp.ParamsError, match="another DC solution"):
        mp.operating_points(sweep)


def test_lift_points_start_at_the_gain_pair_and_pass_both_limits():
    points = mp.lift_points(1.75)
    assert points[:2] == [(0.0, 0.0), (mp.LIFT, 0.0)]
    assert (1.75, 1.75) in points
    assert points[-1] == pytest.approx((-1.75, -1.75))


def test_probe_deck_reads_the_limits_at_the_ends_of_its_lift():
    deck = mp.probe_deck("h.spice", ["n.spice"], 0.68, 27.0, 1.75, ac=False)
    points = mp.lift_points(1.75)
    assert f"dc vu 0 {len(points) - 1} 1" in deck
    assert f"meas dc v1_max find v(out1) at={points.index((1.75, 1.75))}" in deck
    assert f"meas dc v1_min find v(out1) at={len(points) - 1}" in deck
    assert "-1.75" in deck and "-2" not in deck.split("Blift2")[0].split("Blift ")[1]


SCHEMATIC = """.subckt escat_frontend VDD VSS VG SWH SWHB BSH BSHB VBEH VR1 X
XR1A1  TA    MA    VSS rppd w=0.5u l=102.5u
XR1A2  MA    BA    VSS rppd w=0.5u l=102.5u
XR1B1  TB    MB    VSS rppd w=0.5u l=102.5u
.ends escat_frontend
"""
EXTRACTED = """.subckt escat_frontend VDD VSS VG SWH SWHB BSH BSHB VBEH VR1 X
X62 mb tb VSS rppd l=0.1025m w=0.5u b=0
X87 ma ba VSS rppd l=0.1025m w=0.5u b=0
X120 ma ta VSS rppd l=0.1025m w=0.5u b=0
.ends
"""


@pytest.mark.parametrize("text, line_a, line_b", [
    (SCHEMATIC, "XR1A1 ta_r1 MA VSS rppd w=0.5u l=102.5u", "XR1B1 tb_r1 MB VSS rppd w=0.5u l=102.5u"),
    (EXTRACTED, "X120 ma ta_r1 VSS rppd l=0.1025m w=0.5u b=0", "X62 mb tb_r1 VSS rppd l=0.1025m w=0.5u b=0"),
])
def test_r1_probes_go_between_the_branch_node_and_its_unit(text, line_a, line_b):
    probed = mp.probe_resistors(text).splitlines()
    assert line_a in probed and line_b in probed
    assert "Vr1a ta ta_r1 0" in probed and "Vr1b tb tb_r1 0" in probed
    assert len(probed) == len(text.splitlines()) + 2
    assert sum(line.split()[4:5] == ["rppd"] for line in probed) == 3


def test_a_front_end_without_r1b_fails():
    with pytest.raises(mp.ParamsError, match="R1b"):
        mp.probe_resistors(SCHEMATIC.replace("XR1B1  TB", "XR1B1  TC"))


def test_supply_header_replaces_vdd_and_drops_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=3\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    text = mp.supply_header(header, tmp_path, 2.5).read_text()
    assert ".param vdd=2.5\n" in text and ".param vddd=1.2\n" in text
    assert ".temp" not in text and ".option seed=3" in text
    assert mp.header_vdd(header) == 3.3
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(mp.ParamsError):
        mp.supply_header(header, tmp_path, 2.5)


# ----------------------------------------------------------------------------
# Printed values and tables
# ----------------------------------------------------------------------------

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


def sweep_table(rows):
    names = " ".join(probe for _, probe in mp.QUANTITIES)
    return f"v-sweep {names}\n" + "\n".join(rows) + "\n"


def test_sweep_table_is_read_by_column(tmp_path):
    count = len(mp.SEGMENTS) * mp.POINTS
    rows = [" ".join([str(u)] + [str(u + 0.01 * n) for n in range(len(mp.QUANTITIES))]) for u in range(count)]
    path = tmp_path / "frontend_0.txt"
    path.write_text(sweep_table(rows))
    table = mp.read_sweep(path)
    assert table["vg"][3] == pytest.approx(3.0) and table["vref"][2] == pytest.approx(2.0 + 0.01 * 11)


def test_lead_in_rows_are_left_out_of_the_sweep(tmp_path):
    count = len(mp.SEGMENTS) * mp.POINTS
    rows = [" ".join([str(u)] + [str(u + 0.01 * n) for n in range(len(mp.QUANTITIES))]) for u in range(-3, count)]
    path = tmp_path / "frontend_0.txt"
    path.write_text(sweep_table(rows))
    table = mp.read_sweep(path)
    assert len(table["vg"]) == count and table["vg"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("damage", ["short", "garbled", "ragged", "nan"])
def test_a_damaged_sweep_table_fails(tmp_path, damage):
    count = len(mp.SEGMENTS) * mp.POINTS
    rows = [" ".join([str(u)] + ["1.0"] * len(mp.QUANTITIES)) for u in range(count)]
    if damage == "short":
        rows = rows[:-1]
    elif damage == "garbled":
        rows[4] = rows[4].replace("1.0", "1.O", 1)
    elif damage == "ragged":
        rows[4] = rows[4] + " 2.0"
    else:
        rows[4] = rows[4].replace("1.0", "nan", 1)
    path = tmp_path / "frontend_0.txt"
    path.write_text(sweep_table(rows))
    with pytest.raises(mp.ParamsError):
        mp.read_sweep(path)


def test_a_missing_sweep_table_fails(tmp_path):
    with pytest.raises(mp.ParamsError):
        mp.read_sweep(tmp_path / "frontend_0.txt")


def test_parameter_file_round_trip(tmp_path):
    params = mp.combine(mp.operating_points(synthetic_sweep()), PROBES, SCALARS, 25)
    params.write(tmp_path / "p.params", "test")
    lines = (tmp_path / "p.params").read_text().splitlines()
    assert lines[0] == "# test"
    read = dict(line.split() for line in lines if not line.startswith("#"))
    assert list(read) == list(mp.PARAM_NAMES)
    assert float(read["k_s1_c0"]) == pytest.approx(K)
