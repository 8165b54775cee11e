# ============================================================================
# clocked_dac.py  Current into X with A1 chopping, against static chopper states
# ============================================================================

import re
import sys

from benches.command_env import command_environment
from benches import a1_residual, model_params

CELLS = a1_residual.CELLS
CORE_LINES = (
    "* clock path, bias, front end and A1 in the order of the offset bench",
    "XLC    vdd vddd 0 clk clki clkib  escat_lshift_up",
    "XLR    vdd vddd 0 rst_n rstni rstnib  escat_lshift_up",
    "XLS    vdd vddd 0 swap swi swib  escat_lshift_up",
    "XCT    vdd 0 clki clkib swi swib rstni rstnib ch chb clkh swh swhb rsth rsthb  escat_ctrl",
    "Xbias  vdd 0 iba1 iba2 ibi2 vref  escat_bias",
    "Xfe    vdd 0 vg swh swhb bsh bshb vbeh vr1 x  escat_frontend",
    "Xa1    vdd 0 vr1 vbeh vg iba1 ch chb  escat_biasamp",
    "XMLA   iba2 iba2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
    "XMLI   ibi2 ibi2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
)
VALUE = re.compile(r"^\s*(inet_static)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I | re.M)


class ClockedError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, includes, temp, bit, clock):
    """Front end and A1 with X held at V_BEH, as in the block runs of the model.

    clock is "chop" for CLK running through the up shifter and escat_ctrl,
    or 0 or 1 for CLK held at that level. bit sets the DAC switches as the
    comparator does (1 steers the DAC to the dumper). The current that the
    holding source takes from X is the model's inet. At fast_hot the
    operating point of these decks does not converge.
    """
    if clock == "chop":
        source = (f"VCLK   clks   0  PULSE(0 {{vddd}} {a1_residual.LEAD_US:g}u 5n 5n 4.995u "
                  f"{a1_residual.PERIOD_US:g}u)")
    else:
        source = f"VCLK   clks   0  {'{vddd}' if clock else '0'}"
    lines = [
        f"* clocked_dac: current into X, bit {bit}, clock {clock}",
        f".include {header}",
        *(f".include {path}" for path in includes),
        f".temp {temp:g}",
        "",
        "* supplies, clock and DAC switches",
        "VDD    vdd    0  {vdd}",
        "VDDD   vddd   0  {vddd}",
        source,
        "RCLK   clks   clk  1k",
        "RRST   0      rst_n  1k",
        "RSWP   0      swap   1k",
        f"VBSH   bsh    0  {'{vdd}' if bit else '0'}",
        f"VBSHB  bshb   0  {'0' if bit else '{vdd}'}",
        "",
        *CORE_LINES,
        "",
        "* X held at V_BEH, as A2 holds it",
        "Ex     xf     0  vbeh 0 1",
        "Vpx    xf     x  0",
        "",
        ".option method=gear reltol=1e-4 trtol=15 rshunt=1e12 noopiter",
        ".save i(vpx)",
        ".control",
    ]
    if clock == "chop":
        stop = a1_residual.LEAD_US + a1_residual.HALVES * a1_residual.PERIOD_US / 2
        lines += [f"tran 10n {stop:g}u 0 {a1_residual.TMAX_US:g}u", "let inet = -i(vpx)"]
        for k, (start, end) in enumerate(a1_residual.windows(), start=1):
            lines.append(f"meas tran cycle{k} avg inet from={start:g}u to={end:g}u")
    else:
        lines += ["op", "let inet_static = -i(vpx)", "print inet_static"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def static_inet(run_dir, header, includes, temp, bit, level):
    log = a1_residual.run_deck(run_dir, f"clocked_dac_b{bit}_c{level}", deck(header, includes, temp, bit, level))
    found = VALUE.findall(log)
    if len(found) != 1:
        raise ClockedError(f"the static run at bit {bit}, CLK {level} printed {len(found)} values of inet_static")
    return float(found[0][1])


def clocked_inet(run_dir, header, includes, temp, bit):
    log = a1_residual.run_deck(run_dir, f"clocked_dac_b{bit}_chop", deck(header, includes, temp, bit, "chop"))
    return a1_residual.settled_mean(a1_residual.read_cycles(log, len(a1_residual.windows())), limit=1e-10)


def main():
    try:
        run_dir, header, netlist, temp = command_environment()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        any_temp = model_params.header_without_temperature(header, run_dir)
        includes = model_params.netlist_includes(netlist, CELLS)
        values = {}
        for bit in (0, 1):
            static = [static_inet(run_dir, any_temp, includes, temp, bit, level) for level in (0, 1)]
            values[bit] = (sum(static) / 2, clocked_inet(run_dir, any_temp, includes, temp, bit))
    except (OSError, a1_residual.ResidualError, ClockedError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    dac_static = values[0][0] - values[1][0]
    dac_clocked = values[0][1] - values[1][1]
    for bit in (0, 1):
        print(f"inet_b{bit}_static = {values[bit][0]:.6e}")
        print(f"inet_b{bit}_clocked = {values[bit][1]:.6e}")
    print(f"dac_change_pct = {100 * (dac_clocked / dac_static - 1):.4f}")
    print(f"r2_change_pct = {100 * (values[1][1] / values[1][0] - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
