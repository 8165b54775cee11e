# ============================================================================
# model_agreement.py  Model count against the transistor count
# ============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.command_env import command_environment
from benches import model_params
from benches.convert_post import crossings
from benches.model_run import ModelRunError, compile_model, run_model

CELLS = ("escat_bias", "escat_frontend", "escat_biasamp", "escat_int1", "escat_int2",
         "escat_comp", "escat_lshift_up", "escat_lshift_dn", "escat_ctrl")
CYCLES = 128
PERIOD = 10e-6
SETTLED_S = 3e-6          # OUT1 read this long after the end edges, before the falling CLK edge
KICK_S = 1e-6             # the BS change's kick on OUT1 dies out within this
GRIDS = [(20e-9, 0.25e-6), (17e-9, 0.23e-6), (23e-9, 0.27e-6)]    # tstep, tmax a try
TIMEOUT_S = 1500
WAVE_COLUMNS = ("clk", "rst_n", "swap", "bs", "out1", "x")
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|tran simulation\(s\) aborted", re.I)


class AgreementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------

def transistor_deck(header, includes, tstep, tmax):
    """escat_afe from a supply ramp with reset held, 128 cycles from reset, SWAP at cycle 64."""
    lines = [
        "* model_agreement: escat_afe for 128 fast-mode cycles from reset",
        f".include {header}",
        *(f".include {path}" for path in includes),
        "",
        ".param tramp  = 5u",
        ".param tclk   = 10u",
        ".param tedge  = 10n",
        ".param tstart = 45u",
        ".param tfirst = {tstart + tclk}",
        ".param trel   = {tfirst - 3u}",
        ".param tswap  = {tfirst + 64*tclk}",
        "",
        "* supplies ramped with reset held",
        "Vdd    vdd   0  PWL(0 0 {tramp} {vdd})",
        "Vddd   vddd  0  PWL(0 0 {tramp} {vddd})",
        "",
        "* logic inputs through 1 kOhm",
        "Vclk   clk_s   0  PULSE(0 {vddd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})",
        "Vrst   rst_s   0  PWL(0 0 {trel} 0 {trel+tedge} {vddd})",
        "Vswap  swap_s  0  PWL(0 0 {tswap} 0 {tswap+tedge} {vddd})",
        "Rclk   clk_s   clk    1k",
        "Rrst   rst_s   rst_n  1k",
        "Rswap  swap_s  swap   1k",
        "",
        "* macro and its load",
        "xafe   vdd vddd 0 clk rst_n swap bs  escat_afe",
        "Cbs    bs 0 10f",
        "",
        "* step limit through the start-up, as in the conversion bench",
        "Vtick  tick 0  PWL(0 0 1u 0)",
        "Rtick  tick 0  1k",
        "",
        ".option method=gear reltol=1e-3 trtol=50 minbreak=1n rshunt=1e12 klu",
        ".save v(clk) v(rst_n) v(swap) v(bs) v(xafe.out1) v(xafe.x)",
        "",
        ".control",
        "let fine    = 120",
        "let corners = 252",
        "let index   = vector(2*corners)",
        "let point   = floor(index/2)",
        "let odd     = index - 2*point",
        "let level   = 1m*(point - 2*floor(point/2))",
        "let stamp   = point*100n + (point gt fine)*(point - fine)*150n",
        "let ticks   = (1 - odd)*stamp + odd*level",
        "alter @vtick[pwl] = ticks",
        f"tran {tstep * 1e9:g}n 1341u 0 {tmax * 1e6:g}u",
        "set wr_singlescale",
        "set wr_vecnames",
        "let clk   = v(clk)",
        "let rst_n = v(rst_n)",
        "let swap  = v(swap)",
        "let bs    = v(bs)",
        "let out1  = v(xafe.out1)",
        "let x     = v(xafe.x)",
        f"wrdata agreement_wave.txt {' '.join(WAVE_COLUMNS)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transistor_includes(netlist):
    return model_params.netlist_includes(netlist, CELLS) + [str(Path.cwd() / "spice" / "escat_afe.spice")]


def run_transistors(run_dir, header, netlist):
    """The transient on each time grid in turn until one reaches its end; every log is kept."""
    includes = transistor_includes(netlist)
    for attempt, (tstep, tmax) in enumerate(GRIDS, start=1):
        name = f"agreement_{attempt}"
        (run_dir / f"{name}.sp").write_text(transistor_deck(header, includes, tstep, tmax))
        (run_dir / "agreement_wave.txt").unlink(missing_ok=True)
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
            log = result.stdout + result.stderr
        except subprocess.TimeoutExpired:
            log = f"ngspice ran past {TIMEOUT_S} s\n"
        (run_dir / f"{name}.log").write_text(log)
        if not STOPPED.search(log) and (run_dir / "agreement_wave.txt").is_file():
            wave = read_wave(run_dir / "agreement_wave.txt")
            if wave["time"][-1] >= 1341e-6 * (1 - 1e-6):
                return attempt, wave
    return len(GRIDS), None


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_wave(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 10 or lines[0] != ["time", *WAVE_COLUMNS]:
        raise AgreementError(f"{path} lacks the columns time {' '.join(WAVE_COLUMNS)} or its rows")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise AgreementError(f"{path} has a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(WAVE_COLUMNS) + 1:
        raise AgreementError(f"{path} has ragged rows")
    return {name: data[:, k] for k, name in enumerate(("time", *WAVE_COLUMNS))}


@dataclass
class Reading:
    """What the transistor run gives for the count and its correction."""
    count: int
    out1_step: float      # OUT1 - X, from SETTLED_S after the first counted edge to SETTLED_S after the last
    first_bit: int
    first_delay: float    # CLK edge to BS change, the median delay where BS holds at that edge
    last_bit: int
    last_delay: float
    delay: float          # median CLK to BS delay over the run


def change_delay(time, bs, threshold, edge):
    """Delay from a CLK edge to the BS change it makes, or None when BS holds through SETTLED_S."""
    window = (time >= edge) & (time <= edge + SETTLED_S)
    levels = bs[window] > threshold
    if not levels.size or levels.all() or not levels.any():
        return None
    changes = np.concatenate((crossings(time, bs, threshold), crossings(time, bs, threshold, False)))
    changes = np.sort(changes[(changes > edge) & (changes < edge + SETTLED_S)])
    return float(changes[-1] - edge)


def transistor_count(wave, cycles=CYCLES):
    """Count of BS = 1 over the cycles from the first CLK edge after reset, and OUT1 at both ends.

    BS is read in the middle of each cycle. Each BS change kicks OUT1 by
    about 55 mV for some 400 ns, so OUT1 is read SETTLED_S after the first
    and the last edge, and the bits and delays there are kept for the part
    cycles between the DAC switching and those reads. At an end edge where
    BS holds, the median delay stands in, so that a run whose DAC always
    moves the same time after the edge gives exactly 128 mu. C1 holds
    OUT1 - X, and X sits some millivolts off V_BEH while C1 charges, by an
    amount that follows the bit, so X is taken off OUT1 at both reads.
    """
    time = wave["time"]
    threshold = 0.5 * float(np.max(wave["clk"]))
    releases = crossings(time, wave["rst_n"], threshold)
    if len(releases) != 1:
        raise AgreementError(f"RST_N rises {len(releases)} times, once is expected")
    edges = crossings(time, wave["clk"], threshold)
    edges = edges[edges > releases[0]]
    if len(edges) < cycles + 1:
        raise AgreementError(f"{len(edges)} CLK edges after reset, {cycles + 1} are needed")
    edges = edges[:cycles + 1]
    if edges[-1] + SETTLED_S > time[-1]:
        raise AgreementError("the run ends before OUT1 settles after the last edge")
    middles = 0.5 * (edges[:-1] + edges[1:])
    bits = (np.interp(middles, time, wave["bs"]) > threshold).astype(int)

    changes = np.concatenate((crossings(time, wave["bs"], threshold), crossings(time, wave["bs"], threshold, False)))
    delays = []
    for change in changes:
        before = edges[edges <= change]
        if len(before) and change - before[-1] < 0.5 * PERIOD:
            delays.append(change - before[-1])
    if not delays:
        raise AgreementError("BS never changed after a CLK edge")

    median = float(np.median(delays))
    ends = []
    for edge in (edges[0], edges[-1]):
        delay = change_delay(time, wave["bs"], threshold, edge)
        if delay is None:
            delay = median
        if delay > SETTLED_S - KICK_S:
            raise AgreementError(f"BS changed {1e9 * delay:.0f} ns after a CLK edge, too late for OUT1 to settle")
        ends += [int(np.interp(edge + SETTLED_S, time, wave["bs"]) > threshold), delay]
    across = np.interp([edges[0] + SETTLED_S, edges[-1] + SETTLED_S], time, wave["out1"] - wave["x"])
    return Reading(int(bits.sum()), float(across[1] - across[0]), *ends, median)


def corrected(count, out1_step, params):
    """Count less int1's residual charge in DAC steps, which is 128 mu.

    BS = 1 takes the DAC off X, so C1 charges from OUT1 into X and OUT1
    rises: a count one too high leaves OUT1 one DAC step higher.
    """
    values = params.values
    step = (values["dac_b"] - values["dac_a"]) * params.dac_unit * PERIOD
    return count - values["c1"] * out1_step / step


def corrected_transistors(reading, params):
    """The transistors' corrected count, from DAC switching at the first edge to DAC switching at the last.

    OUT1 is read SETTLED_S after each end edge, so the charge that the part
    cycle between the DAC switching and the read puts into X is added at the
    start and taken off at the end. CLK is high there, and the swap state is
    the one of each end.
    """
    values = params.values
    step = (values["dac_b"] - values["dac_a"]) * params.dac_unit * PERIOD
    first = params.state_current(0, 1, reading.first_bit)
    last = params.state_current(1, 1, reading.last_bit)
    charge = (first * (SETTLED_S - reading.first_delay) - last * (SETTLED_S - reading.last_delay))
    return corrected(reading.count, reading.out1_step, params) + charge / step


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        run_dir, header, netlist, temp = command_environment()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        params = model_params.extract(run_dir, [temp])[temp]
        params_file = run_dir / "model.params"
        params.write(params_file, f"benches/model_params.py at {os.environ.get('SIGNOFF_CORNER', '?')}, {temp:g} C")
        program = compile_model(run_dir, "count")
        log = run_model(run_dir, program, params_file, ["+cycles=128"], "model_count.log")
        model = read_model_count(log)

        attempts, wave = run_transistors(run_dir, header, netlist)
        print(f"attempts = {attempts}")
        if wave is None:
            raise AgreementError("the transistor run stopped in ngspice on every time grid, see agreement_*.log")
        reading = transistor_count(wave)
    except (OSError, subprocess.TimeoutExpired, model_params.ParamsError, ModelRunError, AgreementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model_corrected = corrected(model["count"], model["out1_step"], params)
    transistor_corrected = corrected_transistors(reading, params)
    print(f"CLK to BS delay {1e9 * reading.delay:.0f} ns; 128 mu from the block run {128 * mu_from_params(params):.3f}")
    print(f"count_model = {model['count']}")
    print(f"count_transistors = {reading.count}")
    print(f"count_diff = {model['count'] - reading.count}")
    print(f"corrected_model = {model_corrected:.3f}")
    print(f"corrected_transistors = {transistor_corrected:.3f}")
    print(f"corrected_diff = {model_corrected - transistor_corrected:.3f}")
    return 0


def mu_from_params(params):
    """Bitstream average that the block run calls for, both swap and chopper states averaged."""
    ones = [params.state_current(s, c, 1) for s in (0, 1) for c in (0, 1)]
    zeros = [params.state_current(s, c, 0) for s in (0, 1) for c in (0, 1)]
    return sum(zeros) / (sum(zeros) - sum(ones))


def read_model_count(log):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("count", "out1_step"):
            try:
                values[words[0]] = int(words[1]) if words[0] == "count" else float(words[1])
            except ValueError:
                raise AgreementError(f"unreadable model line: {line}") from None
    if set(values) != {"count", "out1_step"}:
        raise AgreementError("the model printed no count or no OUT1 step")
    return values


if __name__ == "__main__":
    sys.exit(main())
