# ============================================================================
# switch_charge.py  Charge into X at each change of BS, with A1 in its loop
# ============================================================================

import sys

import numpy as np

from benches.command_env import command_environment
from benches import a1_residual, clocked_dac, convert_post, model_params
from benches.convert_post import crossings

CELLS = (*a1_residual.CELLS, "escat_comp", "escat_lshift_dn")
BITS = "00101101110010100111010001101001"
PERIOD = 1e-5
LEAD = 0.5e-6
SETTLED = 3e-6            # reads after the BS change has died out
OVERDRIVE = 0.02
TIMEOUT_S = 900
WAVE = "switch_charge_wave.txt"
COLUMNS = ("clk", "bsh", "bshb", "charge")


class SwitchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pattern_source():
    """Comparator input about VREF: each bit is set 3 us before the edge that strobes it."""
    points = ["0 0"]
    level = 0.0
    for k, bit in enumerate(BITS):
        at = LEAD + k * PERIOD - 3e-6
        new = OVERDRIVE if bit == "1" else -OVERDRIVE
        if at > 0:
            points += [f"{at * 1e6:.3f}u {level:g}", f"{at * 1e6 + 0.05:.3f}u {new:g}"]
        else:
            points = [f"0 {new:g}"]
        level = new
    return f"Vbit   inp    inq  PWL({' '.join(points)})"


def deck(header, includes, temp):
    """The front end and A1 as in clocked_dac, with the comparator steering the DAC by a fixed pattern."""
    stop = LEAD + (len(BITS) - 1) * PERIOD + SETTLED + 0.5e-6
    lines = [
        "* switch_charge: charge into X at each change of BS, X held at V_BEH",
        f".include {header}",
        *(f".include {path}" for path in includes),
        f".temp {temp:g}",
        "",
        "* supplies, clock and reset released",
        "VDD    vdd    0  {vdd}",
        "VDDD   vddd   0  {vddd}",
        f"VCLK   clks   0  PULSE(0 {{vddd}} {LEAD * 1e6:g}u 5n 5n 4.995u {PERIOD * 1e6:g}u)",
        "RCLK   clks   clk  1k",
        "RRST   vddd   rst_n  1k",
        "RSWP   0      swap   1k",
        "",
        *clocked_dac.CORE_LINES,
        "",
        "* comparator on a fixed pattern, and its down shifter",
        "Xcomp  vdd 0 inp vref clkh rsth rsthb bsh bshb  escat_comp",
        "Xlsbs  vdd vddd 0 bsh bs  escat_lshift_dn",
        "Cbs    bs     0  10f",
        "Einq   inq    0  vref 0 1",
        pattern_source(),
        "",
        "* X held at V_BEH, as A2 holds it",
        "Ex     xf     0  vbeh 0 1",
        "Vpx    xf     x  0",
        "",
        ".option method=gear reltol=1e-4 trtol=15 rshunt=1e12 noopiter",
        ".save v(clk) v(bsh) v(bshb) i(vpx)",
        ".control",
        f"tran 10n {stop * 1e6:g}u 0 {a1_residual.TMAX_US:g}u",
        "let charge = integ(-i(vpx))",
        "set wr_singlescale",
        "set wr_vecnames",
        "let clk = v(clk)",
        "let bsh = v(bsh)",
        "let bshb = v(bshb)",
        f"wrdata {WAVE} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_wave(path):
    try:
        return convert_post.read_wave(path, COLUMNS)
    except (OSError, convert_post.WaveError) as error:
        raise SwitchError(str(error)) from None


def change_charges(wave, inet_zero, inet_one):
    """Charge into X beyond the clocked currents of each state, at each join and each leave of the DAC.

    The DAC joins X when BSH falls (the dumper switch opens) and leaves it
    when BSHB falls. Between reads SETTLED after successive edges, the
    charge is compared with the clocked state currents over the times the
    DAC spent on X and off it. Returns the excess charge of every interval
    with a change, sorted into joins and leaves, and the delays.
    """
    time = wave["time"]
    threshold = 0.5 * float(np.max(wave["clk"]))
    supply = float(np.max(wave["bsh"]))
    edges = crossings(time, wave["clk"], threshold)
    if len(edges) < len(BITS):
        raise SwitchError(f"{len(edges)} CLK edges, {len(BITS)} are needed")
    joins = crossings(time, wave["bsh"], 0.5 * supply, False)
    leaves = crossings(time, wave["bshb"], 0.5 * supply, False)
    reads = edges[:len(BITS)] + SETTLED
    if reads[-1] > time[-1]:
        raise SwitchError("the run ends before the last read")
    charge = np.interp(reads, time, wave["charge"])

    result = {"join": [], "leave": [], "join_delay": [], "leave_delay": []}
    for k in range(1, len(BITS)):
        before, after = int(BITS[k - 1]), int(BITS[k])
        if before == after:
            continue
        kind = "join" if after == 0 else "leave"
        moves = (joins if kind == "join" else leaves)
        moves = moves[(moves > edges[k]) & (moves < reads[k])]
        if len(moves) != 1:
            raise SwitchError(f"{len(moves)} DAC {kind}s after edge {k}, one is expected")
        delay = moves[0] - edges[k]
        start, end = reads[k - 1], reads[k]
        expected = (inet_one if before else inet_zero) * (moves[0] - start)
        expected += (inet_one if after else inet_zero) * (end - moves[0])
        result[kind].append(charge[k] - charge[k - 1] - expected)
        result[f"{kind}_delay"].append(delay)
    if not result["join"] or not result["leave"]:
        raise SwitchError("the pattern gave no join or no leave")
    return result


def main():
    try:
        run_dir, header, netlist, temp = command_environment()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        any_temp = model_params.header_without_temperature(header, run_dir)
        includes = model_params.netlist_includes(netlist, CELLS)
        inet = {bit: clocked_dac.clocked_inet(run_dir, any_temp, includes, temp, bit) for bit in (0, 1)}
        (run_dir / WAVE).unlink(missing_ok=True)
        a1_residual.run_deck(run_dir, "switch_charge", deck(any_temp, includes, temp), TIMEOUT_S)
        result = change_charges(read_wave(run_dir / WAVE), inet[0], inet[1])
    except (OSError, a1_residual.ResidualError, SwitchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    dac = inet[0] - inet[1]
    join, leave = np.mean(result["join"]), np.mean(result["leave"])
    print(f"join_fc = {1e15 * join:.2f}")
    print(f"leave_fc = {1e15 * leave:.2f}")
    print(f"join_delay_ns = {1e9 * np.mean(result['join_delay']):.1f}")
    print(f"leave_delay_ns = {1e9 * np.mean(result['leave_delay']):.1f}")
    print(f"pair_counts = {(join + leave) / (dac * PERIOD):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
