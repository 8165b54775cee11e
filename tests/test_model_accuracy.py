# ============================================================================
# test_model_accuracy.py  Trim, worst error and model word parsing
# ============================================================================

import pytest

from benches.model_accuracy import AccuracyError, signed_worst, trimmed_errors
from benches.model_run import ModelRunError, read_words
from escat.linearizer import KELVIN

TEMPS = (-40, 0, 25, 85, 125)


def ptat_readings(gain, shifts=None):
    shifts = shifts or {}
    return {t: gain * (t + KELVIN) - KELVIN + shifts.get(t, 0.0) for t in TEMPS}


def test_trim_removes_a_ptat_gain_error():
    errors = trimmed_errors(ptat_readings(1.02))
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_trim_keeps_a_known_error_with_its_sign_and_size():
    errors = trimmed_errors(ptat_readings(0.97, {125: 0.97 * 0.8, -40: -0.97 * 0.3}))
    assert errors[125] == pytest.approx(0.8, abs=1e-9)
    assert errors[-40] == pytest.approx(-0.3, abs=1e-9)
    assert errors[25] == pytest.approx(0.0, abs=1e-12)


def test_trim_scales_an_offset_at_25c_as_a_gain():
    readings = {25: 26.0, 125: 126.0}
    errors = trimmed_errors(readings)
    gain = (25 + KELVIN) / (26 + KELVIN)
    assert errors[125] == pytest.approx(gain * (126 + KELVIN) - KELVIN - 125, abs=1e-9)
    assert errors[125] < 0


def test_trim_needs_a_reading_at_25c():
    with pytest.raises(AccuracyError):
        trimmed_errors({-40: -40.0, 125: 125.0})


@pytest.mark.parametrize("errors, expected", [
    ({-40: -1.5, 25: 0.0, 125: 1.2}, (-1.5, -40)),
    ({-40: -1.2, 25: 0.0, 125: 1.5}, (1.5, 125)),
    ({125: 1.2, 25: 0.0, -40: -1.5}, (-1.5, -40)),
    ({125: 1.5, 25: 0.0, -40: -1.2}, (1.5, 125)),
])
def test_signed_worst_keeps_the_sign_in_both_orders(errors, expected):
    assert signed_worst(errors) == expected


def test_signed_worst_of_nothing_fails():
    with pytest.raises(AccuracyError):
        signed_worst({})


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
