# ============================================================================
# a1_residual.py  Bias amplifier residual offset from a short clocked run
# ============================================================================

import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import model_params
from benches.command_env import command_environment

CELLS = ("escat_bias", "escat_frontend", "escat_biasamp", "escat_int1", "escat_lshift_up", "escat_ctrl")
PERIOD_US = 10.0
LEAD_US = 0.5             # first rising CLK edge after the operating point
HALVES = 4                # half cycles run after LEAD_US
SETTLED_V = 1e-6          # largest change between the last two windows, half a cycle apart
TMAX_US = 0.2
TIMEOUT_S = 60
STOPPED = re.compile(r"^\s*error|aborted|timestep too small|singular matrix|no convergence|transient op started",
                     re.I | re.M)
CYCLE = re.compile(r"^\s*(cycle\d+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I | re.M)
# front-end nodes given a .nodeset from the opened loop's crossing in swap 0, chopper 0
NODESET_NODES = (("vg", "vg"), ("vbeh", "node_vbeh"), ("vr1", "node_vr1"), ("xfe.ta", "node_ta"),
                 ("xfe.ba", "node_ba"), ("xfe.tb", "node_tb"), ("xfe.bb", "node_bb"))


class ResidualError(RuntimeError):
    pass


@dataclass(frozen=True)
class Attempt:
    """One way to the operating point and one time grid.

    With hold, VG is held at the opened loop's crossing through the
    operating point (.ic) and let go at the start of the transient, which
    leaves an open-loop problem to the gmin stepping. Otherwise the
    front-end nodes get a .nodeset there.
    """
    hold: bool
    gmin_factor: float
    step_ns: float


@dataclass(frozen=True)
class Residual:
    offset: float
    attempts: int
    tried: int


# Whether gmin stepping reaches the closed loop's operating point is luck of
# rounding: over 12 tt samples at 3.3 V it failed 3 times with a factor of
# 2 and twice with 10, never in the same sample. With VG held every run
# tried passed. A stop in the transient repeats on the same grid, so each
# attempt also starts the transient with another first step.
ATTEMPTS = (Attempt(True, 2, 10), Attempt(True, 10, 17), Attempt(True, 4, 7), Attempt(False, 10, 13))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def windows(halves=HALVES):
    """Whole-cycle windows, in us, each half a cycle after the one before.

    The first window holds the start from the static offset of one chopper
    state, which moved it by up to 2.2 uV in the slow_cold samples.
    """
    half = PERIOD_US / 2
    return [(LEAD_US + k * half, LEAD_US + k * half + PERIOD_US) for k in range(halves - 1)]


def nodesets(gate):
    """Node voltages at the opened loop's crossing in swap 0, chopper 0, from ModelParams.gate."""
    try:
        values = {node: gate["s0_c0" if key == "vg" else key] for node, key in NODESET_NODES}
    except KeyError as error:
        raise ResidualError(f"the block runs give no {error.args[0]} to start the operating point from") from None
    return values


def deck(header, includes, temp, halves=HALVES, start=None, attempt=ATTEMPTS[0]):
    """A1 chopping in the front end, clocked through the up shifter and escat_ctrl, from its operating point.

    The loop starts from the DC operating point with CLK low instead of a
    supply ramp. RST_N and SWAP stay low, int1 is held in reset and both DAC
    switches of every unit are closed, as the comparator holds them in reset.
    start maps nodes to voltages for a .nodeset.
    """
    stop = LEAD_US + halves * PERIOD_US / 2
    lines = [
        "* a1_residual: A1 chopping in the front end from its operating point",
        f".include {header}",
        *(f".include {path}" for path in includes),
        f".temp {temp:g}",
        "",
        "* supplies and clock",
        "VDD    vdd    0  {vdd}",
        "VDDD   vddd   0  {vddd}",
        f"VCLK   clks   0  PULSE(0 {{vddd}} {LEAD_US:g}u 5n 5n 4.995u {PERIOD_US:g}u)",
        "RCLK   clks   clk  1k",
        "",
        "* reset and swap low, both DAC switches closed",
        "RRST   0      rst_n  1k",
        "RSWP   0      swap   1k",
        "VBSH   bsh    0  {vdd}",
        "VBSHB  bshb   0  {vdd}",
        "",
        "* Bias, front end and A1 come first, in the order of the block runs,",
        "* because every instance draws its mismatch from the seed in turn.",
        "Xbias  vdd 0 iba1 iba2 ibi2 vref  escat_bias",
        "Xfe    vdd 0 vg swh swhb bsh bshb vbeh vr1 x  escat_frontend",
        "Xa1    vdd 0 vr1 vbeh vg iba1 ch chb  escat_biasamp",
        "",
        "* clock path and int1 in reset",
        "XLC    vdd vddd 0 clk clki clkib  escat_lshift_up",
        "XLR    vdd vddd 0 rst_n rstni rstnib  escat_lshift_up",
        "XLS    vdd vddd 0 swap swi swib  escat_lshift_up",
        "XCT    vdd 0 clki clkib swi swib rstni rstnib ch chb clkh swh swhb rsth rsthb  escat_ctrl",
        "Xint1  vdd 0 vbeh x out1 vref iba2 rsth rsthb  escat_int1",
        "XMLI   ibi2 ibi2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        "CCLKH  clkh   0  20f",
        "",
        "* The mean is a few microvolts on nodes near 0.7 V. At tt it moved by",
        "* 2.4 to 3.7 uV at reltol 1e-3 or trtol 50, and by 4.5 uV with a 1 us",
        "* step limit between the edges; trtol 15 read within 0.2 uV of the",
        "* default 7 with a fifth fewer iterations.",
        f".option method=gear reltol=1e-4 trtol=15 rshunt=1e12 gminfactor={attempt.gmin_factor:g}",
        ".save v(vr1) v(vbeh)",
    ]
    if start and attempt.hold:
        lines += ["", "* VG held at the opened loop's crossing through the operating point",
                  f".ic v(vg)={start['vg']:.7f}"]
    elif start:
        lines += ["", "* opened loop's crossing", ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in start.items())]
    lines += [
        ".control",
        "* The operating point always needs gmin stepping. Source stepping and",
        "* the transient operating point are left out: a failed try then costs",
        "* about 5 s instead of 60, and the next attempt takes over.",
        "optran 0 1 0 0 10u 0",
        f"tran {attempt.step_ns:g}n {stop:g}u 0 {TMAX_US:g}u",
        "let diff = v(vr1) - v(vbeh)",
    ]
    for k, (begin, end) in enumerate(windows(halves), start=1):
        lines.append(f"meas tran cycle{k} avg diff from={begin:g}u to={end:g}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_cycles(log, count):
    """Window means in order; each of cycle1 to cycleN must be printed once."""
    values = {}
    for match in CYCLE.finditer(log):
        name = match.group(1).lower()
        if name in values:
            raise ResidualError(f"{name} is printed twice")
        values[name] = float(match.group(2))
    names = [f"cycle{k + 1}" for k in range(count)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ResidualError(f"ngspice printed no value for {', '.join(missing)}")
    return [values[name] for name in names]


def settled_mean(means, limit=SETTLED_V):
    """The last window's mean, once it agrees with the window before within limit."""
    if len(means) < 2:
        raise ResidualError("two window means at least are needed to judge the settling")
    change = means[-1] - means[-2]
    if not abs(change) <= limit:
        raise ResidualError(f"the loop has not settled: the last two windows differ by {1e6 * change:.2f} uV")
    return means[-1]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_deck(run_dir, name, text, timeout=TIMEOUT_S):
    run_dir = Path(run_dir)
    (run_dir / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                                text=True, timeout=timeout)
        log = result.stdout + result.stderr
    except subprocess.TimeoutExpired:
        log = f"error: ngspice ran past {timeout} s\n"
    (run_dir / f"{name}.log").write_text(log)
    if STOPPED.search(log):
        raise ResidualError(f"ngspice stopped on {name}.sp, see {name}.log")
    return log


def clocked_offset(run_dir, header, includes, temp, name="a1_residual", start=None, attempts=ATTEMPTS):
    """Mean of VR1 - VBEH over whole CLK cycles once A1's loop has settled, in V, and the attempts it took.

    An attempt that ngspice stops, or whose loop has not settled, is
    followed by the next, and each keeps its own deck and log (name_1,
    name_2, ...). Attempts that hold VG are left out without start.
    """
    chosen = [attempt for attempt in attempts if not attempt.hold or start]
    if not chosen:
        raise ResidualError("no attempt is left to run")
    failures = []
    for number, attempt in enumerate(chosen, start=1):
        try:
            log = run_deck(run_dir, f"{name}_{number}", deck(header, includes, temp, start=start, attempt=attempt))
            offset = settled_mean(read_cycles(log, len(windows())))
        except ResidualError as error:
            failures.append(f"attempt {number}: {error}")
            continue
        return Residual(offset, number, len(chosen))
    raise ResidualError(f"every one of {len(chosen)} attempts failed: " + "; ".join(failures))


def includes_for(netlist):
    return model_params.netlist_includes(netlist, CELLS)


def main():
    try:
        run_dir, header, netlist, temp = command_environment()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        any_temp = model_params.header_without_temperature(header, run_dir)
        result = clocked_offset(run_dir, any_temp, includes_for(netlist), temp)
    except (OSError, ResidualError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"attempts = {result.attempts}")
    print(f"offset_uv = {1e6 * result.offset:.3f}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
