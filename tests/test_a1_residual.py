# ============================================================================
# test_a1_residual.py  Clocked residual run of the bias amplifier
# ============================================================================

import os
import re
from pathlib import Path

import pytest

from benches import a1_residual as ar

CASES = Path(__file__).parent / "cases" / "a1_residual"
HEADER = (CASES / "header.spice").resolve()


def fake_ngspice(tmp_path, monkeypatch, log_name):
    """An ngspice on PATH that prints one stored log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{CASES / log_name}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return run_dir


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_holds_the_clock_path_and_the_loop():
    text = ar.deck("/h/header.spice", ["/n/cells.spice", "/n/extra.spice"], -40)
    assert ".include /h/header.spice" in text
    assert ".include /n/cells.spice" in text and ".include /n/extra.spice" in text
    assert re.search(r"^\.temp -40$", text, re.M)
    assert "PULSE(0 {vddd} 0.5u 5n 5n 4.995u 10u)" in text
    assert re.search(r"^RCLK\s+clks\s+clk\s+1k$", text, re.M)
    assert re.search(r"^Xa1\s+vdd 0 vr1 vbeh vg iba1 ch chb\s+escat_biasamp$", text, re.M)
    assert re.search(r"^XCT\s+vdd 0 clki clkib ", text, re.M)
    assert "reltol=1e-4" in text
    assert re.search(r"^tran 10n 20\.5u 0 0\.2u$", text, re.M)


def test_instances_keep_the_order_of_the_offset_bench():
    """Mismatch is drawn instance by instance, so the order decides each sample's draw."""
    names = re.findall(r"^(X\w+)", ar.deck("h", ["n"], 27), re.M)
    bench = Path("benches/bias_amp_offset.sp").read_text()
    assert names == [name for name in re.findall(r"^(X\w+)", bench, re.M)]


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


def test_a_stopped_run_fails(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "stopped.log")
    with pytest.raises(ar.ResidualError, match="stopped"):
        ar.clocked_offset(run_dir, HEADER, [], 27)
    assert (run_dir / "a1_residual.log").read_text() == (CASES / "stopped.log").read_text()


def test_a_run_without_its_second_window_fails(tmp_path, monkeypatch):
    run_dir = fake_ngspice(tmp_path, monkeypatch, "one_window.log")
    with pytest.raises(ar.ResidualError, match="no value for cycle2, cycle3"):
        ar.clocked_offset(run_dir, HEADER, [], 27)


# ----------------------------------------------------------------------------
# Known answer through ngspice
# ----------------------------------------------------------------------------

def test_a_ramp_reads_the_middle_of_the_last_window(tmp_path):
    """0.1 uV/us averaged from 10.5 to 20.5 us is 1.55 uV."""
    offset = ar.clocked_offset(tmp_path, HEADER, [(CASES / "ramp_cells.spice").resolve()], 27)
    assert offset == pytest.approx(1.55e-6, abs=5e-9)


def test_a_fast_ramp_is_not_settled(tmp_path):
    with pytest.raises(ar.ResidualError, match="differ by 2.00 uV"):
        ar.clocked_offset(tmp_path, HEADER, [(CASES / "drift_cells.spice").resolve()], 27)
