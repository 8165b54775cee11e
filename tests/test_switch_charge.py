# ============================================================================
# test_switch_charge.py  Charge into X at the changes of BS, and its clocked currents
# ============================================================================

import os
import re

import numpy as np
import pytest

from benches import clocked_dac as cd
from benches import switch_charge as sc

ON, OFF = 1.6e-6, -1.4e-6


def synthetic(join=0.56e-6, leave=0.58e-6, join_charge=40e-15, leave_charge=-120e-15):
    """CLK, BSH, BSHB and the charge into X for the bench's pattern, with known extra charge at each change."""
    step = 10e-9
    time = np.arange(0.0, sc.LEAD + len(sc.BITS) * sc.PERIOD, step)
    phase = np.mod(time - sc.LEAD, sc.PERIOD)
    clk = np.where((time >= sc.LEAD) & (phase < sc.PERIOD / 2), 1.2, 0.0)
    on_x = np.ones_like(time, dtype=bool)
    bsh = np.zeros_like(time)
    bshb = np.full_like(time, 3.3)
    extra = np.zeros_like(time)
    state = 0
    for k, bit in enumerate(sc.BITS):
        bit = int(bit)
        if bit == state:
            continue
        edge = sc.LEAD + k * sc.PERIOD
        at = edge + (leave if bit else join)
        later = time >= at
        on_x[later] = bit == 0
        bsh[later] = 3.3 * bit
        bshb[later] = 3.3 * (1 - bit)
        extra[later] += leave_charge if bit else join_charge
        state = bit
    current = np.where(on_x, ON, OFF)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * step))) + extra
    return {"time": time, "clk": clk, "bsh": bsh, "bshb": bshb, "charge": charge}


def test_known_charges_and_delays_come_back():
    result = sc.change_charges(synthetic(), ON, OFF)
    assert np.mean(result["join"]) == pytest.approx(40e-15, abs=1e-15)
    assert np.mean(result["leave"]) == pytest.approx(-120e-15, abs=1e-15)
    assert np.mean(result["join_delay"]) == pytest.approx(0.56e-6, abs=10e-9)
    assert np.mean(result["leave_delay"]) == pytest.approx(0.58e-6, abs=10e-9)


def test_swapped_charges_stay_with_their_changes():
    result = sc.change_charges(synthetic(join_charge=-70e-15, leave_charge=25e-15), ON, OFF)
    assert np.mean(result["join"]) == pytest.approx(-70e-15, abs=1e-15)
    assert np.mean(result["leave"]) == pytest.approx(25e-15, abs=1e-15)


def test_a_late_leave_is_found_at_its_bshb_edge():
    data = synthetic(leave=0.88e-6, leave_charge=0.0)
    result = sc.change_charges(data, ON, OFF)
    assert np.mean(result["leave"]) == pytest.approx(0.0, abs=1e-15)
    assert np.mean(result["leave_delay"]) == pytest.approx(0.88e-6, abs=10e-9)


def test_a_missing_dac_move_fails():
    data = synthetic()
    data["bshb"] = np.full_like(data["time"], 3.3)
    with pytest.raises(sc.SwitchError, match="leave"):
        sc.change_charges(data, ON, OFF)


def test_a_short_run_fails():
    data = synthetic()
    keep = data["time"] < sc.LEAD + (len(sc.BITS) - 1) * sc.PERIOD + 1e-6
    with pytest.raises(sc.SwitchError, match="ends before"):
        sc.change_charges({name: values[keep] for name, values in data.items()}, ON, OFF)


def test_wave_file_must_have_its_columns(tmp_path):
    path = tmp_path / sc.WAVE
    path.write_text("time clk bsh bshb\n" + "0 0 0 0\n" * 20)
    with pytest.raises(sc.SwitchError):
        sc.read_wave(path)
    path.write_text("time clk bsh bshb charge\n" + "0 0 0 0 q\n" * 20)
    with pytest.raises(sc.SwitchError):
        sc.read_wave(path)


def test_each_bit_is_set_3_us_before_its_strobe():
    text = sc.pattern_source()
    assert text.startswith("Vbit   inp    inq  PWL(0 -0.02 ")
    assert "17.500u -0.02 17.550u 0.02" in text      # bit 2 is the first 1, strobed at 20.5 us
    assert "27.500u 0.02 27.550u -0.02" in text


# ----------------------------------------------------------------------------
# Clocked currents
# ----------------------------------------------------------------------------

def test_clocked_deck_chops_and_static_decks_hold_clk():
    chopped = cd.deck("h", ["n"], 27, 0, "chop")
    assert "PULSE(0 {vddd} 0.5u 5n 5n 4.995u 10u)" in chopped
    assert "meas tran cycle3 avg inet from=10.5u to=20.5u" in chopped
    assert re.search(r"^VCLK\s+clks\s+0\s+\{vddd\}$", cd.deck("h", ["n"], 27, 0, 1), re.M)
    assert re.search(r"^VCLK\s+clks\s+0\s+0$", cd.deck("h", ["n"], 27, 0, 0), re.M)


@pytest.mark.parametrize("bit, bsh, bshb", [(0, "0", "{vdd}"), (1, "{vdd}", "0")])
def test_the_bit_steers_the_dac_as_the_comparator_does(bit, bsh, bshb):
    text = cd.deck("h", ["n"], 27, bit, 0)
    assert re.search(rf"^VBSH\s+bsh\s+0\s+{re.escape(bsh)}$", text, re.M)
    assert re.search(rf"^VBSHB\s+bshb\s+0\s+{re.escape(bshb)}$", text, re.M)
    assert "let inet_static = -i(vpx)" in text


def test_a_static_run_without_its_value_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'No. of Data Rows : 1'\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(cd.ClockedError, match="0 values"):
        cd.static_inet(tmp_path, "h", [], 27, 0, 0)
