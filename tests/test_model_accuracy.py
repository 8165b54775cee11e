# ============================================================================
# test_model_accuracy.py  Trim, worst error, supply shift and model words
# ============================================================================

from pathlib import Path

import pytest

from benches import a1_residual, model_accuracy
from benches.model_accuracy import (AccuracyError, signed_worst, supplies_read, supply_shift,
                                    trimmed_errors)
from benches.model_params import ModelParams
from benches.model_run import ModelRunError, read_words
from escat.linearizer import KELVIN

TEMPS = (-40, 0, 25, 85, 125)


def ptat_readings(gain, vdd=3.3, shifts=None):
    shifts = shifts or {}
    return {(vdd, t): gain * (t + KELVIN) - KELVIN + shifts.get(t, 0.0) for t in TEMPS}


def test_trim_removes_a_ptat_gain_error():
    readings = ptat_readings(1.02)
    errors = trimmed_errors(readings, readings[(3.3, 25)])
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_trim_keeps_a_known_error_with_its_sign_and_size():
    readings = ptat_readings(0.97, shifts={125: 0.97 * 0.8, -40: -0.97 * 0.3})
    errors = trimmed_errors(readings, readings[(3.3, 25)])
    assert errors[(3.3, 125)] == pytest.approx(0.8, abs=1e-9)
    assert errors[(3.3, -40)] == pytest.approx(-0.3, abs=1e-9)
    assert errors[(3.3, 25)] == pytest.approx(0.0, abs=1e-12)


def test_trim_from_3v3_applies_to_another_supply():
    # the part reads 0.5 C high at 25 C on 2.5 V, trimmed on 3.3 V
    trim = 25.0 + 0.2
    readings = {(2.5, 25): 25.5, (2.5, 125): 125.0}
    errors = trimmed_errors(readings, trim)
    gain = (25 + KELVIN) / (trim + KELVIN)
    assert errors[(2.5, 25)] == pytest.approx(gain * (25.5 + KELVIN) - KELVIN - 25, abs=1e-9)
    assert errors[(2.5, 25)] == pytest.approx(0.3 * gain, abs=1e-3)
    assert errors[(2.5, 125)] < 0


def test_trim_needs_its_reading():
    with pytest.raises(AccuracyError):
        trimmed_errors({(2.5, -40): -40.0, (2.5, 125): 125.0}, None)


@pytest.mark.parametrize("errors, expected", [
    ({(2.5, -40): -1.5, (3.3, 25): 0.0, (3.6, 125): 1.2}, (-1.5, (2.5, -40))),
    ({(2.5, -40): -1.2, (3.3, 25): 0.0, (3.6, 125): 1.5}, (1.5, (3.6, 125))),
    ({(3.6, 125): 1.2, (3.3, 25): 0.0, (2.5, -40): -1.5}, (-1.5, (2.5, -40))),
    ({(3.6, 125): 1.5, (3.3, 25): 0.0, (2.5, -40): -1.2}, (1.5, (3.6, 125))),
    ({(2.5, 125): 0.4, (3.6, 125): -0.7}, (-0.7, (3.6, 125))),
    ({(3.6, 125): 0.4, (2.5, 125): -0.7}, (-0.7, (2.5, 125))),
])
def test_signed_worst_keeps_the_sign_in_both_orders(errors, expected):
    assert signed_worst(errors) == expected


def test_signed_worst_of_nothing_fails():
    with pytest.raises(AccuracyError):
        signed_worst({})


def test_supply_shift_takes_the_lowest_supply_read():
    readings = {(2.5, 25): 25.30, (3.3, 25): 25.10, (3.6, 25): 25.05, (2.5, 125): 125.0}
    assert supply_shift(readings, 25.10) == pytest.approx(0.20)
    assert supply_shift({(3.6, 25): 25.05, (3.6, -40): -40.0}, 25.10) == pytest.approx(-0.05)


def test_supply_shift_needs_a_reading_at_25c():
    with pytest.raises(AccuracyError):
        supply_shift({(2.5, -40): -40.0}, 25.1)
    with pytest.raises(AccuracyError):
        supply_shift({(2.5, 25): 25.0}, None)


def test_tt_reads_the_whole_supply_range():
    assert supplies_read("tt", 3.3) == [2.5, 3.3, 3.6]
    assert supplies_read("slow_cold", 2.5) == [2.5]
    assert supplies_read("fast_hot", 3.6) == [3.6]


def test_words_are_read_in_order():
    log = "VCD info\nword 0 8714090\nword 1 8714091\nmodel_top.sv:46: $finish called\n"
    assert read_words(log, 2) == [8714090, 8714091]


@pytest.mark.parametrize("log", [
    "",
    "word 0 8714090\n",
    "word 0 87x4090\nword 1 1\n",
    "word 1 8714090\nword 0 1\n",
    "word 0\nword 1 1\n",
])
def test_missing_or_garbled_words_fail(log):
    with pytest.raises(ModelRunError):
        read_words(log, 2)


# ----------------------------------------------------------------------------
# Residual run
# ----------------------------------------------------------------------------

GATE = {"s0_c0": 2.2167606, "node_vbeh": 0.6614857, "node_vr1": 0.6614918, "node_ta": 0.6614918,
        "node_ba": 0.6099496, "node_tb": 1.0222837, "node_bb": 0.6614857}


@pytest.fixture
def clocked(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.delenv(model_accuracy.RESIDUAL_SWITCH, raising=False)
    calls = []

    def fake(run_dir, header, includes, temp, name, start):
        calls.append({"header": Path(header).read_text(), "temp": temp, "name": name, "start": start})
        return a1_residual.Residual(12e-6, 1, 4)

    monkeypatch.setattr(a1_residual, "clocked_offset", fake)
    return tmp_path, calls


def test_the_residual_run_starts_from_its_own_crossing(clocked):
    run_dir, calls = clocked
    results = {}
    value = model_accuracy.residual_run(run_dir, 2.5, -40.0, results)(ModelParams(-40.0, {}, GATE))
    assert value == 12e-6
    result, cpu = results[2.5]
    assert result.offset == 12e-6 and cpu >= 0
    (call,) = calls
    assert ".param vdd=2.5" in call["header"] and ".temp" not in call["header"]
    assert call["temp"] == -40.0 and call["name"] == "a1_residual_2.5v"
    assert call["start"] == a1_residual.nodesets(GATE)


def test_a_residual_switched_off_runs_nothing(clocked, monkeypatch):
    run_dir, calls = clocked
    monkeypatch.setenv(model_accuracy.RESIDUAL_SWITCH, "zero")
    results = {}
    assert model_accuracy.residual_run(run_dir, 3.3, 27.0, results)(ModelParams(27.0, {}, GATE)) is None
    assert results == {3.3: None} and calls == []


def test_a_residual_run_that_fails_names_its_supply(clocked, monkeypatch):
    run_dir, _ = clocked

    def stopped(*args, **kwargs):
        raise a1_residual.ResidualError("every one of 4 attempts failed")

    monkeypatch.setattr(a1_residual, "clocked_offset", stopped)
    with pytest.raises(AccuracyError, match="at 3.6 V failed: every one of 4 attempts failed"):
        model_accuracy.residual_run(run_dir, 3.6, 27.0, {})(ModelParams(27.0, {}, GATE))
