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
    return {"time": time, "clk": clk, "rst_n": rst_n, "swap": np.zeros_like(time), "bs": bs, "out1": out1,
            "x": np.full_like(time, 0.66)}


def test_count_delay_and_out1_step():
    bits = ([1, 0, 1, 1] * 32)[:ma.CYCLES]
    reading = ma.transistor_count(wave(bits))
    assert reading.count == 96
    assert reading.out1_step == pytest.approx(0.25, abs=2e-3)
    assert reading.delay == pytest.approx(DELAY, abs=60e-9)


def test_a_count_of_ones_in_the_first_half_only():
    bits = [1] * 40 + [0] * 88
    assert ma.transistor_count(wave(bits)).count == 40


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
    path.write_text("time clk rst_n swap bs out1\n" + "0 0 0 0 0 0\n" * 20)
    with pytest.raises(ma.AgreementError):
        ma.read_wave(path)
    path.write_text("time clk rst_n swap bs out1 x\n" + "0 0 0 0 0 0 x\n" * 20)
    with pytest.raises(ma.AgreementError):
        ma.read_wave(path)


def test_model_count_is_read_and_a_missing_value_fails():
    assert ma.read_model_count("count 68\nout1_step 4.97e-01\n") == {"count": 68, "out1_step": 0.497}
    with pytest.raises(ma.AgreementError):
        ma.read_model_count("count 68\n")
    with pytest.raises(ma.AgreementError):
        ma.read_model_count("count 6x8\nout1_step 0.1\n")


# ----------------------------------------------------------------------------
# Transistor run with the kick of each BS change on OUT1
# ----------------------------------------------------------------------------

INET = {0: 1.6e-6, 1: -1.4e-6}
# a DAC unit of 0.5 uA (k dV/R1) and 1.4 uA in R2 give these currents into X
LOOP = ModelParams(27.0, {"c1": 50e-12, "dac_a": 0.0, "dac_b": 6.0, "r2": 0.5e6, **UNIT,
                          **{f"vbeh_s{s}_c{c}": 0.7 for s in (0, 1) for c in (0, 1)}})


def loop_wave(bits, rise=0.55e-6, fall=0.64e-6, kick=0.055, first=55e-6, release=52e-6):
    """OUT1 from C1 integrating the current into X, with the DAC switched at each BS change.

    bits holds one bit a cycle from the first edge after reset, the last one
    decided at the closing edge. Each BS change kicks OUT1 by `kick` against
    its coming ramp for about 100 ns. Returns the wave and the charge into X
    from the DAC switching at the first edge to that at the closing edge.
    """
    step = 20e-9
    time = np.arange(0.0, first + (len(bits) + 1) * ma.PERIOD, step)
    phase = np.mod(time - 45e-6, ma.PERIOD)
    clk = np.where((time >= 45e-6) & (phase < 0.5 * ma.PERIOD), 1.2, 0.0)
    rst_n = np.where(time > release, 1.2, 0.0)
    state = np.where(time > release, 0, 1)
    switches = []
    previous = 0
    for k, bit in enumerate(bits):
        edge = first + k * ma.PERIOD
        at = edge + (0.0 if bit == previous else (rise if bit else fall))
        state[time >= at] = bit
        if bit != previous:
            switches.append((at, bit))
        previous = bit
    current = np.where(state == 1, INET[1], INET[0])
    current[time <= release] = 0.0
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * step)))
    out1 = 1.65 - charge / 50e-12
    for at, bit in switches:
        later = time > at
        out1[later] += (-kick if bit else kick) * np.exp(-(time[later] - at) / 100e-9)
    # an end edge where BS holds counts from the median delay, as the bench does
    median = np.median([at - first - round((at - first) / ma.PERIOD) * ma.PERIOD for at, _ in switches])
    ends = []
    for k in (0, len(bits) - 1):
        edge = first + k * ma.PERIOD
        moved = [at for at, _ in switches if edge <= at < edge + ma.PERIOD / 2]
        ends.append(moved[0] if moved else edge + median)
    total = np.interp(ends[1], time, charge) - np.interp(ends[0], time, charge)
    # X runs 3.5 mV off V_BEH while the DAC is on X and -3.2 mV while it is off
    x = 0.66 + np.where(state == 0, 3.5e-3, -3.2e-3)
    x[time <= release] = 0.66
    out1 = out1 + x - 0.66
    data = {"time": time, "clk": clk, "rst_n": rst_n, "swap": np.zeros_like(time),
            "bs": 1.2 * state.astype(float), "out1": out1, "x": x}
    return data, total


def expected(bits, total):
    return sum(bits[:ma.CYCLES]) + total / (6 * 0.5e-6 * ma.PERIOD)


@pytest.mark.parametrize("bits", [
    [1, 0, 0, 1, 1, 0] * 21 + [1, 1, 0],        # rises at the first edge, falls at the last
    [0, 0, 1, 1, 0, 1] * 21 + [0, 1, 1],        # holds at both
    [0, 1, 1, 0, 1, 0] * 21 + [1, 1, 0],        # holds at the first edge, falls at the last
    [1, 1, 0, 1, 0, 0] * 21 + [1, 0, 1],        # rises at both
])
def test_corrected_count_is_the_charge_between_the_end_switchings(bits):
    data, total = loop_wave(bits)
    reading = ma.transistor_count(data)
    assert reading.count == sum(bits[:ma.CYCLES])
    assert reading.first_bit == bits[0] and reading.last_bit == bits[-1]
    assert ma.corrected_transistors(reading, LOOP) == pytest.approx(expected(bits, total), abs=2e-3)


def test_the_kick_spoils_a_read_at_the_bs_change():
    bits = [1, 0, 0, 1, 1, 0] * 21 + [1, 1, 0]
    data, total = loop_wave(bits)
    reading = ma.transistor_count(data)
    assert reading.first_delay == pytest.approx(0.55e-6, abs=25e-9)
    assert reading.last_delay == pytest.approx(0.64e-6, abs=25e-9)
    time = data["time"]
    edges = 55e-6 + ma.PERIOD * np.array([0, ma.CYCLES])
    at_change = np.interp(edges + reading.delay, time, data["out1"] - data["x"])
    early = ma.corrected(reading.count, at_change[1] - at_change[0], LOOP)
    assert abs(early - expected(bits, total)) > 0.05


def test_unequal_rise_and_fall_delays_stay_in_the_charge():
    """A rise keeps the DAC on X for its delay, a fall holds it off X for its own."""
    bits = [1, 0, 0, 1, 1, 0] * 21 + [1, 1, 0]
    data, total = loop_wave(bits, rise=0.45e-6, fall=0.75e-6, kick=0.0)
    answer = ma.corrected_transistors(ma.transistor_count(data), LOOP)
    assert answer == pytest.approx(expected(bits, total), abs=2e-3)
    ideal = sum(bits[:ma.CYCLES]) + sum(INET[b] for b in bits[:ma.CYCLES]) / (6 * 0.5e-6)
    rises = sum(1 for k in range(1, ma.CYCLES) if bits[k - 1] == 0 and bits[k] == 1)
    falls = sum(1 for k in range(1, ma.CYCLES) if bits[k - 1] == 1 and bits[k] == 0)
    ends = (INET[bits[ma.CYCLES - 1]] * 0.75e-6 - INET[bits[0]] * 0.45e-6) / (6 * 0.5e-6)
    shift = (rises * 0.45e-6 - falls * 0.75e-6) / ma.PERIOD + ends / ma.PERIOD
    assert rises == 42 and falls == 42
    assert answer - ideal == pytest.approx(shift, abs=2e-3)


def test_a_late_change_at_an_end_edge_fails():
    bits = [1, 0, 0, 1, 1, 0] * 21 + [1, 1, 0]
    data, _ = loop_wave(bits, rise=2.5e-6)
    with pytest.raises(ma.AgreementError, match="too late"):
        ma.transistor_count(data)


def test_a_run_that_ends_before_the_last_read_fails():
    bits = [1, 0, 0, 1, 1, 0] * 21 + [1, 1, 0]
    data, _ = loop_wave(bits)
    keep = data["time"] < 55e-6 + ma.CYCLES * ma.PERIOD + 2e-6
    with pytest.raises(ma.AgreementError, match="settles"):
        ma.transistor_count({name: values[keep] for name, values in data.items()})
