# ============================================================================
# test_model_agreement.py  Counts and corrected counts of the agreement bench
# ============================================================================

import numpy as np
import pytest

from benches import model_agreement as ma
from benches.model_params import ModelParams

UNIT = {f"{quantity}_s{s}_c{c}": value for s in (0, 1) for c in (0, 1)
        for quantity, value in (("k", 1.0), ("drop", 0.05), ("r1", 1e5))}
PARAMS = ModelParams(27.0, {"c1": 50e-12, "dac_a": 0.0, "dac_b": 6.0, **UNIT})
DELAY = 0.6e-6


def wave(bits, out1_start=1.65, out1_end=1.90, release=52e-6, first=55e-6):
    """CLK from 45 us, RST_N up at `release`, BS after each edge as given, OUT1 a ramp."""
    time = np.arange(0.0, first + (len(bits) + 2) * ma.PERIOD, 50e-9)
    phase = np.mod(time - 45e-6, ma.PERIOD)
    clk = np.where((time >= 45e-6) & (phase < 0.5 * ma.PERIOD), 1.2, 0.0)
    rst_n = np.where(time > release, 1.2, 0.0)
    bs = np.full_like(time, 1.2)
    bs[time > release] = 0.0
    for k, bit in enumerate(bits):
        start = first + k * ma.PERIOD + DELAY
        bs[(time > start) & (time <= start + ma.PERIOD)] = 1.2 * bit
    span = len(bits) * ma.PERIOD
    out1 = np.interp(time, [first + DELAY, first + DELAY + span], [out1_start, out1_end])
    return {"time": time, "clk": clk, "rst_n": rst_n, "swap": np.zeros_like(time), "bs": bs, "out1": out1}


def test_count_delay_and_out1_step():
    bits = ([1, 0, 1, 1] * 32)[:ma.CYCLES]
    count, step, delay = ma.transistor_count(wave(bits))
    assert count == 96
    assert step == pytest.approx(0.25, abs=2e-3)
    assert delay == pytest.approx(DELAY, abs=60e-9)


def test_a_count_of_ones_in_the_first_half_only():
    bits = [1] * 40 + [0] * 88
    assert ma.transistor_count(wave(bits))[0] == 40


def test_correction_sign_and_size():
    # one DAC step of charge on C1 is (b - a) I_P T / C1 = 0.6 V
    assert ma.corrected(68, 0.6, PARAMS) == pytest.approx(67.0)
    assert ma.corrected(68, -0.3, PARAMS) == pytest.approx(68.5)


def test_two_resets_or_too_few_edges_fail():
    bits = [0, 1] * 64
    data = wave(bits)
    data["rst_n"] = np.where((data["time"] > 10e-6) & (data["time"] < 20e-6), 1.2, data["rst_n"])
    with pytest.raises(ma.AgreementError):
        ma.transistor_count(data)
    with pytest.raises(ma.AgreementError):
        ma.transistor_count(wave([0, 1] * 30))


def test_wave_file_must_have_its_columns(tmp_path):
    path = tmp_path / "agreement_wave.txt"
    path.write_text("time clk rst_n swap bs\n" + "0 0 0 0 0\n" * 20)
    with pytest.raises(ma.AgreementError):
        ma.read_wave(path)
    path.write_text("time clk rst_n swap bs out1\n" + "0 0 0 0 0 x\n" * 20)
    with pytest.raises(ma.AgreementError):
        ma.read_wave(path)


def test_model_count_is_read_and_a_missing_value_fails():
    assert ma.read_model_count("count 68\nout1_step 4.97e-01\n") == {"count": 68, "out1_step": 0.497}
    with pytest.raises(ma.AgreementError):
        ma.read_model_count("count 68\n")
    with pytest.raises(ma.AgreementError):
        ma.read_model_count("count 6x8\nout1_step 0.1\n")
