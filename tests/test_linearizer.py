# ============================================================================
# test_linearizer.py  Temperature from the bitstream average, and the trim
# ============================================================================

import json

import pytest

from escat.__main__ import main
from escat.linearizer import (
    COEFFICIENT_FILE,
    Coefficients,
    load_coefficients,
    mu_to_celsius,
    trim_gain,
    trimmed_celsius,
)

# A linear stand-in: 0 C at a PTAT ratio of 0.5 and 1 C for each 0.01 of ratio
LINEAR = Coefficients(a=1, b=6, m=4, alpha=16.0, poly=(-50.0, 100.0))


def test_mu_and_x_are_inverse_with_the_plan_coefficients():
    # X = 13.57 gives mu = (6 - 13.57/4)/5
    assert LINEAR.mu_from_x(13.57) == pytest.approx(0.5215, abs=1e-9)
    assert LINEAR.x_from_mu(0.5215) == pytest.approx(13.57, abs=1e-9)
    assert LINEAR.x_from_mu(1.0) == pytest.approx(4.0)
    assert LINEAR.x_from_mu(0.0) == pytest.approx(24.0)


def test_known_reading_with_a_linear_polynomial():
    # mu = 0.6 gives X = 12 and a ratio of 16/28
    assert mu_to_celsius(0.6, LINEAR) == pytest.approx(-50 + 100 * 16 / 28, abs=1e-9)
    # mu = 0.2 gives X = 20 and a ratio of 16/36
    assert mu_to_celsius(0.2, LINEAR) == pytest.approx(-50 + 100 * 16 / 36, abs=1e-9)


def test_reading_rises_with_mu():
    readings = [mu_to_celsius(mu, LINEAR) for mu in (0.2, 0.5, 0.8)]
    assert readings == sorted(readings)
    assert readings[0] != readings[2]


def test_fitted_coefficients_reproduce_their_sweep():
    coefficients = load_coefficients()
    sweep = json.loads(COEFFICIENT_FILE.read_text())["x_at"]
    assert set(sweep) == {"-40", "25", "125"}
    for temperature, x in sweep.items():
        reading = mu_to_celsius(coefficients.mu_from_x(x), coefficients)
        assert reading == pytest.approx(float(temperature), abs=0.05)


@pytest.mark.parametrize("mu", [0.0, 1.0, -0.1, 1.2])
def test_mu_outside_the_range_is_refused(mu):
    with pytest.raises(ValueError):
        mu_to_celsius(mu, LINEAR)


def test_trim_is_a_gain_on_kelvin():
    gain = trim_gain(27.0, 25.0)
    assert gain == pytest.approx(298.15 / 300.15)
    assert trimmed_celsius(27.0, gain) == pytest.approx(25.0)
    assert trimmed_celsius(-273.15, gain) == pytest.approx(-273.15)
    # a reading of 127 C scales to 400.15 * gain kelvin
    assert trimmed_celsius(127.0, gain) == pytest.approx(400.15 * 298.15 / 300.15 - 273.15)


def test_trim_in_both_directions():
    assert trimmed_celsius(100.0, trim_gain(24.0)) > 100.0
    assert trimmed_celsius(100.0, trim_gain(26.0)) < 100.0


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_coefficients(tmp_path / "absent.json")


def test_coefficient_file_round_trip(tmp_path):
    path = tmp_path / "c.json"
    path.write_text(json.dumps({"a": 1, "b": 6, "m": 4, "alpha": 16.0, "poly": [-50.0, 100.0]}))
    assert load_coefficients(path) == LINEAR


def test_command_line_reads_a_record(tmp_path, capsys):
    record = tmp_path / "bits.txt"
    record.write_text("10" * 64)
    assert main([str(record)]) == 0
    assert "mu = 0.500000" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "102" * 64, "10" * 10])
def test_command_line_rejects_a_garbled_record(tmp_path, capsys, text):
    record = tmp_path / "bits.txt"
    record.write_text(text)
    assert main([str(record)]) == 1
    assert "error:" in capsys.readouterr().err


def test_command_line_fails_on_a_missing_record(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "no bitstream record" in capsys.readouterr().err
