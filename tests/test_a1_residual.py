# ============================================================================
# test_a1_residual.py  Clocked residual run of the bias amplifier
# ============================================================================

import os
import re
from pathlib import Path

import pytest

from benches import a1_residual as ar
from benches import model_params

CASES = Path(__file__).parent / "cases" / "a1_residual"
HEADER = (CASES / "header.spice").resolve()


def fake_ngspice(tmp_path, monkeypatch, *log_names):
    """An ngspice on PATH that prints the stored logs in turn, one a call, the last one again after that."""
    tools = tmp_path / "tools"
    tools.mkdir()
    calls = tmp_path / "calls"
    script = tools / "ngspice"
    lines = ["#!/bin/sh", f"echo \"$2\" >> '{calls}'", f"count=$(wc -l < '{calls}')"]
    for number, name in enumerate(log_names, start=1):
        test = "-ge" if number == len(log_names) else "-eq"
        lines.append(f"if [ \"$count\" {test} {number} ]; then cat '{CASES / name}'; exit 0; fi")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return run_dir


def calls(run_dir):
    path = run_dir.parent / "calls"
    return path.read_text().split() if path.exists() else []


GATE = {"s0_c0": 2.2167606, "s0_c1": 2.2251, "node_vbeh": 0.6614857, "node_vr1": 0.6614918,
        "node_ta": 0.6614918, "node_ba": 0.6099496, "node_tb": 1.0222837, "node_bb": 0.6614857}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_holds_the_clock_path_and_the_loop():
    text = ar.deck("run/header.spice", ["netlist/cells.spice", "netlist/extra.spice"], -40)
    assert ".include run/header.spice" in text
    assert ".include netlist/cells.spice" in text and ".include netlist/extra.spice" in text
    assert re.search(r"^\.temp -40$", text, re.M)
    assert "PULSE(0 {vddd} 0.5u 5n 5n 4.995u 10u)" in text
    assert re.search(r"^RCLK\s+clks\s+clk\s+1k$", text, re.M)
    assert re.search(r"^Xa1\s+vdd 0 vr1 vbeh vg iba1 ch chb\s+escat_biasamp$", text, re.M)
    assert re.search(r"^XCT\s+vdd 0 clki clkib ", text, re.M)
    assert "reltol=1e-4" in text and "gminfactor=2" in text
    assert re.search(r"^optran 0 1 0 0 10u 0$", text, re.M)
    assert re.search(r"^tran 10n 20\.5u 0 0\.2u$", text, re.M)
    assert ".nodeset" not in text


def test_each_attempt_has_its_own_start_and_first_step():
    assert len(ar.ATTEMPTS) >= 2
    assert len({(attempt.hold, attempt.gmin_factor) for attempt in ar.ATTEMPTS}) == len(ar.ATTEMPTS)
    assert len({attempt.step_ns for attempt in ar.ATTEMPTS}) == len(ar.ATTEMPTS)
    assert any(attempt.hold for attempt in ar.ATTEMPTS) and not all(attempt.hold for attempt in ar.ATTEMPTS)
    text = ar.deck("h", ["n"], 27, attempt=ar.Attempt(False, 10, 17))
    assert "gminfactor=10" in text
    assert re.search(r"^tran 17n 20\.5u 0 0\.2u$", text, re.M)


def test_a_held_start_sets_vg_alone_through_the_operating_point():
    text = ar.deck("h", ["n"], 27, start=ar.nodesets(GATE), attempt=ar.Attempt(True, 2, 10))
    assert re.search(r"^\.ic v\(vg\)=2\.2167606$", text, re.M)
    assert ".nodeset" not in text
    assert text.index(".ic") < text.index(".control")


def test_instances_follow_the_order_of_the_block_runs():
    """Mismatch is drawn instance by instance, so bias, front end and A1 must lead in both decks."""
    names = re.findall(r"^(X\w+)", ar.deck("h", ["n"], 27), re.M)
    block = re.findall(r"^(X\w+)", model_params.frontend_deck("h", ["n"], 3.3, [27], first=2.2), re.M)
    assert names[:3] == block[:3] == ["Xbias", "Xfe", "Xa1"]
    assert set(names[3:]) == {"XLC", "XLR", "XLS", "XCT", "Xint1", "XMLI"}


def test_nodesets_come_from_the_crossing_of_swap_0_chopper_0():
    start = ar.nodesets(GATE)
    assert start == {"vg": 2.2167606, "vbeh": 0.6614857, "vr1": 0.6614918, "xfe.ta": 0.6614918,
                     "xfe.ba": 0.6099496, "xfe.tb": 1.0222837, "xfe.bb": 0.6614857}
    text = ar.deck("h", ["n"], 27, start=start, attempt=ar.Attempt(False, 2, 10))
    line = re.search(r"^\.nodeset (.*)$", text, re.M).group(1)
    assert line.split() == ["v(vg)=2.216761", "v(vbeh)=0.661486", "v(vr1)=0.661492", "v(xfe.ta)=0.661492",
                            "v(xfe.ba)=0.609950", "v(xfe.tb)=1.022284", "v(xfe.bb)=0.661486"]
    assert text.index(".nodeset") < text.index(".control")
    assert ".ic " not in text


def test_nodesets_without_a_node_voltage_fail():
    gate = {name: value for name, value in GATE.items() if name != "node_tb"}
    with pytest.raises(ar.ResidualError, match="node_tb"):
        ar.nodesets(gate)


def test_windows_are_whole_cycles_half_a_cycle_apart():
    assert ar.windows() == [(0.5, 10.5), (5.5, 15.5), (10.5, 20.5)]
    text = ar.deck("h", ["n"], 27)
    assert "meas tran cycle1 avg diff from=0.5u to=10.5u" in text
    assert "meas tran cycle2 avg diff from=5.5u to=15.5u" in text
    assert "meas tran cycle3 avg diff from=10.5u to=20.5u" in text
    assert "let diff = v(vr1) - v(vbeh)" in text


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def test_settled_windows_give_the_last_mean():
    assert ar.settled_mean([23.9e-6, 23.6e-6]) == 23.6e-6
    assert ar.settled_mean([-1.2e-6, -2.1e-6]) == -2.1e-6


@pytest.mark.parametrize("means", [[20e-6, 23e-6], [23e-6, 20e-6], [0.0, 1.2e-6], [1.2e-6, 0.0]])
def test_a_drifting_sequence_is_not_settled(means):
    with pytest.raises(ar.ResidualError, match="not settled"):
        ar.settled_mean(means)


def test_one_window_cannot_show_the_settling():
    with pytest.raises(ar.ResidualError):
        ar.settled_mean([23e-6])


def test_a_missing_window_fails():
    log = (CASES / "one_window.log").read_text()
    with pytest.raises(ar.ResidualError, match="cycle2"):
        ar.read_cycles(log, 2)


def test_a_window_printed_twice_fails():
    log = "cycle1 = 1e-6\ncycle2 = 2e-6\ncycle2 = 3e-6\n"
    with pytest.raises(ar.ResidualError, match="twice"):
        ar.read_cycles(log, 2)


def test_a_stopped_attempt_is_followed_by_the_next(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "stopped.log", "three_windows.log")
    result = ar.clocked_offset(run_dir, HEADER, [], 27, start=ar.nodesets(GATE))
    assert result == ar.Residual(23.628e-6, 2, len(ar.ATTEMPTS))
    assert calls(run_dir) == ["a1_residual_1.sp", "a1_residual_2.sp"]
    assert (run_dir / "a1_residual_1.log").read_text() == (CASES / "stopped.log").read_text()
    assert (run_dir / "a1_residual_2.log").read_text() == (CASES / "three_windows.log").read_text()
    first, second = ((run_dir / f"a1_residual_{n}.sp").read_text() for n in (1, 2))
    assert ".ic v(vg)=2.2167606" in first and ".ic v(vg)=2.2167606" in second
    assert "gminfactor=2" in first and "gminfactor=10" in second
    assert "tran 10n 20.5u" in first and "tran 17n 20.5u" in second


def test_a_first_attempt_that_finishes_is_the_only_one(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "three_windows.log")
    assert ar.clocked_offset(run_dir, HEADER, [], 27, start=ar.nodesets(GATE)) == ar.Residual(23.628e-6, 1, 4)
    assert calls(run_dir) == ["a1_residual_1.sp"]


def test_without_a_start_only_the_plain_attempts_run(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "stopped.log")
    plain = [attempt for attempt in ar.ATTEMPTS if not attempt.hold]
    with pytest.raises(ar.ResidualError, match=f"every one of {len(plain)} attempts failed"):
        ar.clocked_offset(run_dir, HEADER, [], 27)
    for number, attempt in enumerate(plain, start=1):
        text = (run_dir / f"a1_residual_{number}.sp").read_text()
        assert ".ic " not in text and ".nodeset" not in text
        assert f"gminfactor={attempt.gmin_factor:g}" in text


def test_every_attempt_stopped_fails(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "stopped.log")
    with pytest.raises(ar.ResidualError, match=f"every one of {len(ar.ATTEMPTS)} attempts failed"):
        ar.clocked_offset(run_dir, HEADER, [], 27, start=ar.nodesets(GATE))
    assert len(calls(run_dir)) == len(ar.ATTEMPTS)
    for number in range(1, len(ar.ATTEMPTS) + 1):
        assert (run_dir / f"a1_residual_{number}.log").read_text() == (CASES / "stopped.log").read_text()


def test_a_failed_transient_operating_point_counts_as_a_stop(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "transient_op.log", "three_windows.log")
    assert ar.clocked_offset(run_dir, HEADER, [], 27, start=ar.nodesets(GATE)).attempts == 2


def test_a_loop_that_has_not_settled_is_tried_again(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "unsettled.log", "three_windows.log")
    assert ar.clocked_offset(run_dir, HEADER, [], 27, start=ar.nodesets(GATE)).attempts == 2


def test_a_run_without_its_second_window_fails(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "one_window.log")
    with pytest.raises(ar.ResidualError, match="no value for cycle2, cycle3"):
        ar.clocked_offset(run_dir, HEADER, [], 27)


# ----------------------------------------------------------------------------
# Known answer through ngspice
# ----------------------------------------------------------------------------

def test_a_ramp_reads_the_middle_of_the_last_window(tmp_path):
    """0.1 uV/us averaged from 10.5 to 20.5 us is 1.55 uV."""
    result = ar.clocked_offset(tmp_path, HEADER, [(CASES / "ramp_cells.spice").resolve()], 27)
    assert result.offset == pytest.approx(1.55e-6, abs=5e-9)
    assert result.attempts == 1


def test_a_fast_ramp_is_not_settled(tmp_path):
    with pytest.raises(ar.ResidualError, match="differ by 2.00 uV"):
        ar.clocked_offset(tmp_path, HEADER, [(CASES / "drift_cells.spice").resolve()], 27)
