# ============================================================================
# model_params.py  Block runs that feed the modulator model
# ============================================================================

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

CELLS = ("escat_bias", "escat_frontend", "escat_biasamp", "escat_int1", "escat_int2")
LOOP_CELLS = ("escat_bias", "escat_int1", "escat_int2")
AC_HZ = 1e3                # C1, and int2 below the C_F bypass
SLOPE_DX = 0.01            # V taken off X for R2's conductance
LIFT = 0.3                 # V on A2's output for its gain
LIMIT_LIFT = 3.0           # V past both output limits
LIMIT_STEP = 0.25
TIMEOUT_S = 300
DAC_A, DAC_B = 0, 6
SCALARS = ("c1", "int2_re", "int2_im")
PROBES = ("a2_base_out1", "a2_base_error", "a2_lift_out1", "a2_lift_error", "v1_max", "v1_min", "v2_max", "v2_min")
FAILED = re.compile(r"^\s*error|aborted|timestep too small", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I | re.M)

# ----------------------------------------------------------------------------
# States of the front-end run
# ----------------------------------------------------------------------------

# One control changes a step. The last state repeats the one before with X
# 10 mV lower, for R2's conductance at X, which the model needs only for
# A2's small excursions. The swap step gets the longest dwell, because the
# I_P loop then settles onto the other npn group.
STATES = [(0, 1, 0), (0, 1, 1), (0, 0, 1), (0, 0, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 1, 0)]
TICKS_US = ((12, 0.1), (35, 0.25))    # breakpoints through the start-up, until and apart
LOWERED = len(STATES) - 1
# A run that stops is tried again with another supply ramp, control edge
# and step limit, because a stop can come in the ramp or at a state's edge
# and depends on the time grid.
ATTEMPTS = ((10, 1.0, 1.0), (13, 2.0, 0.5), (17, 0.5, 0.7), (10, 1.5, 0.4))    # ramp, edge, step in us
FIRST_US = 35
DWELL_US = 10
SWAP_DWELL_US = 25
READ_BEFORE_US = 0.5


class ParamsError(RuntimeError):
    pass


def state_name(swap, chop, bs):
    return f"s{swap}_c{chop}_b{bs}"


def state_ends_us():
    ends, time = [], FIRST_US
    for index, state in enumerate(STATES):
        if index:
            time += SWAP_DWELL_US if state[0] != STATES[index - 1][0] else DWELL_US
        ends.append(time)
    return ends


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def step_source(name, net, levels, scale, ramp_us, edge_us):
    """A PWL source that ramps with the supply, then holds each state's level until its end.

    A falling line waits for the rising one to finish. With both steering
    switches of a unit off, its drain floated and ngspice stopped at the edge.
    """
    ends = state_ends_us()
    points = [(0.0, 0.0), (ramp_us, levels[0])]
    for index in range(1, len(levels)):
        switch = ends[index - 1] + (edge_us if levels[index] < levels[index - 1] else 0.0)
        points += [(switch, levels[index - 1]), (switch + edge_us, levels[index])]
    text = " ".join(f"{time:g}u {{{scale}*{level:g}}}" for time, level in points)
    return f"{name:<6} {net:<5} 0 PWL({text})"


def tick_source():
    times, time = [], 0.0
    for until, apart in TICKS_US:
        while time < until - 1e-9:
            times.append(time)
            time += apart
    points = " ".join(f"{time:.2f}u {1e-3 * (k % 2):g}" for k, time in enumerate(times))
    return f"Vtick  tick 0 PWL({points})"


def state_deck(header, includes, temp, ramp_us=ATTEMPTS[0][0], edge_us=ATTEMPTS[0][1], step_us=ATTEMPTS[0][2]):
    """Front end, A1 and bias from a supply ramp, X held at V_BEH, through every state at one temperature."""
    swap = [state[0] for state in STATES]
    chop = [state[1] for state in STATES]
    bs = [state[2] for state in STATES]
    lowered = [SLOPE_DX * (index == LOWERED) for index in range(len(STATES))]
    ends = state_ends_us()
    lines = [
        "* model parameters: front end and A1 at one temperature",
        f".include {header}",
        *(f".include {path}" for path in includes),
        f".temp {temp:g}",
        "",
        "* supply and switch lines",
        f"Vdd    vdd   0 PWL(0 0 {ramp_us}u {{vdd}})",
        step_source("Vswh", "swh", swap, "vdd", ramp_us, edge_us),
        step_source("Vswhb", "swhb", [1 - level for level in swap], "vdd", ramp_us, edge_us),
        step_source("Vch", "ch", chop, "vdd", ramp_us, edge_us),
        step_source("Vchb", "chb", [1 - level for level in chop], "vdd", ramp_us, edge_us),
        step_source("Vbsh", "bsh", bs, "vdd", ramp_us, edge_us),
        step_source("Vbshb", "bshb", [1 - level for level in bs], "vdd", ramp_us, edge_us),
        "",
        "* front end and A1, X held at V_BEH",
        "Xbias  vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Xfe    vdd 0 vg swh swhb bsh bshb vbeh vr1 x escat_frontend",
        "Xa1    vdd 0 vr1 vbeh vg iba1 ch chb escat_biasamp",
        "XMLA   iba2 iba2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        "XMLI   ibi2 ibi2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        "Ex     xf 0 vbeh 0 1",
        step_source("Vlow", "xf xl", lowered, "1", ramp_us, edge_us).replace(" xf xl 0 ", " xf xl "),
        "Vpx    xl x 0",
        "",
        "* The npn stopped runs with \"timestep too small\" near zero current",
        "* in the ramp when the steps there were left to the solver.",
        tick_source(),
        "Rtick  tick 0 1k",
        "",
        "* From a ramp every sample starts without a search for the operating",
        "* point, which failed in mismatch samples. reltol 1e-3 read within 0.2 uV",
        "* and 6 ppm of the currents at 1e-4.",
        ".option method=gear reltol=1e-3 itl4=100 gmin=1e-10",
        ".save v(vbeh) v(xfe.ta) v(xfe.ba) v(xfe.tb) v(xfe.bb) i(vpx) v(vref)",
        ".control",
        f"tran 1u {ends[-1]:g}u 0 {step_us:g}u",
    ]
    for index, end in enumerate(ends):
        at = f"at={end - READ_BEFORE_US:g}u"
        lines += [f"meas tran vbeh{index} find v(vbeh) {at}",
                  f"meas tran ta{index} find v(xfe.ta) {at}",
                  f"meas tran ba{index} find v(xfe.ba) {at}",
                  f"meas tran tb{index} find v(xfe.tb) {at}",
                  f"meas tran bb{index} find v(xfe.bb) {at}",
                  f"meas tran ipx{index} find i(vpx) {at}",
                  f"meas tran vref{index} find v(vref) {at}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(header, includes, vbeh):
    """A2 as a follower at VREF and int2 with its DC loop through L2, their outputs lifted."""
    return "\n".join([
        "* model parameters: A2 and int2 at their limits",
        f".include {header}",
        *(f".include {path}" for path in includes),
        "Vdd    vdd   0 {vdd}",
        "Vrst   rsth  0 0",
        "Vrstb  rsthb 0 {vdd}",
        f"Vbeh   vbeh  0 {vbeh:.9g}",
        "Xbias  vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Rla1   vdd iba1 1meg",
        "Xint1  vdd 0 vbeh x2 out1 vref iba2 rsth rsthb escat_int1",
        "El     out1 xl vref vbeh 1",
        "Vlift  xl x2 0",
        "Xint2  vdd 0 in2 vref out2 ibi2 rsth rsthb escat_int2",
        "Vlift2 out2 l2a 0",
        "L2     l2a in2 1e6",
        ".option method=gear reltol=1e-4",
        ".control",
        f"dc vlift 0 {LIFT:g} {LIFT:g}",
        "let error = v(vbeh) - v(x2)",
        "meas dc a2_base_out1 find v(out1) at=0",
        "meas dc a2_base_error find error at=0",
        f"meas dc a2_lift_out1 find v(out1) at={LIFT:g}",
        f"meas dc a2_lift_error find error at={LIFT:g}",
        f"dc vlift 0 {LIMIT_LIFT:g} {LIMIT_STEP:g}",
        f"meas dc v1_max find v(out1) at={LIMIT_LIFT:g}",
        f"dc vlift 0 {-LIMIT_LIFT:g} {-LIMIT_STEP:g}",
        f"meas dc v1_min find v(out1) at={-LIMIT_LIFT:g}",
        f"dc vlift2 0 {LIMIT_LIFT:g} {LIMIT_STEP:g}",
        f"meas dc v2_max find v(out2) at={LIMIT_LIFT:g}",
        f"dc vlift2 0 {-LIMIT_LIFT:g} {-LIMIT_STEP:g}",
        f"meas dc v2_min find v(out2) at={-LIMIT_LIFT:g}",
        ".endc",
        ".end",
        "",
    ])


def loop_deck(header, includes):
    """C1 and int2 at AC_HZ, from A2 as a follower and int2 with its DC loop through L2."""
    return "\n".join([
        "* model parameters: C1 and int2",
        f".include {header}",
        *(f".include {path}" for path in includes),
        "Vdd   vdd   0 {vdd}",
        "Vrst  rsth  0 0",
        "Vrstb rsthb 0 {vdd}",
        "Vbeh  vbeh  0 0.7",
        "Xbias vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Rla1  vdd iba1 1meg",
        "Xint1 vdd 0 vbeh x2 out1 vref iba2 rsth rsthb escat_int1",
        "El    out1 xl vref vbeh 1",
        "Vl    xl xp dc 0 ac 1",
        "Vpc   xp x2 0",
        "Xint2 vdd 0 in2 vref out2 ibi2 rsth rsthb escat_int2",
        "L2    out2 in2 1e6",
        "Vs2   s2 0 dc 0 ac 1",
        "Cb2   s2 in2 1",
        ".control",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let c1 = abs(imag(i(vpc)/(v(out1) - v(x2))))/(2*pi*{AC_HZ:g})",
        "let int2_re = real(v(out2)/v(in2))",
        "let int2_im = imag(v(out2)/v(in2))",
        'echo "c1 = $&c1"',
        'echo "int2_re = $&int2_re"',
        'echo "int2_im = $&int2_im"',
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_values(log, names):
    """Values that a deck prints as name = value; each named one must be there once."""
    values = {}
    for match in VALUE.finditer(log):
        name = match.group(1).lower()
        if name in names:
            if name in values:
                raise ParamsError(f"{name} is printed twice")
            values[name] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamsError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def state_names():
    return [f"{quantity}{index}" for index in range(len(STATES))
            for quantity in ("vbeh", "ta", "ba", "tb", "bb", "ipx", "vref")]


def read_scalars(log):
    """The small-signal values that the loop deck echoes as name = value."""
    return read_values(log, SCALARS)


@dataclass
class ModelParams:
    """Everything that the model reads at one temperature."""
    temp: float
    values: dict = field(default_factory=dict)

    def text(self, source):
        lines = [f"# {source}", f"# temperature {self.temp:g} C"]
        width = max(len(name) for name in self.values)
        lines += [f"{name:<{width}}  {value:.12g}" for name, value in self.values.items()]
        return "\n".join(lines) + "\n"

    def write(self, path, source):
        Path(path).write_text(self.text(source))

    @property
    def x_ratio(self):
        """V_BEH over the R1 drop, averaged over both swap and chopper states with BS = 0."""
        ratios = [self.values[f"vbeh_{state_name(s, c, 0)}"] / self.values[f"drop_{state_name(s, c, 0)}"]
                  for s in (0, 1) for c in (0, 1)]
        return sum(ratios) / len(ratios)


def combine(states, probes, scalars, temp):
    """Model parameters at one temperature from its state run and the corner's probes.

    The current into X is -i(Vpx). Group A is low while SWAP is low, so the
    low-branch R1 drop is TA - BA then, and TB - BB once swapped.
    """
    conductance = (states[f"ipx{LOWERED - 1}"] - states[f"ipx{LOWERED}"]) / SLOPE_DX
    if not conductance > 0:
        raise ParamsError(f"the conductance at X, {conductance} S, is not positive")

    values = {}
    for index, (swap, chop, bs) in enumerate(STATES[:LOWERED]):
        name = state_name(swap, chop, bs)
        drop_a = states[f"ta{index}"] - states[f"ba{index}"]
        drop_b = states[f"tb{index}"] - states[f"bb{index}"]
        values[f"vbeh_{name}"] = states[f"vbeh{index}"]
        values[f"drop_{name}"] = drop_a if swap == 0 else drop_b
        values[f"inet_{name}"] = -states[f"ipx{index}"]

    steps = [values[f"inet_{state_name(s, c, 0)}"] - values[f"inet_{state_name(s, c, 1)}"]
             for s in (0, 1) for c in (0, 1)]
    if not all(step > 0 for step in steps):
        raise ParamsError(f"the DAC step {steps} at {temp} C is not positive in every state")

    error_step = probes["a2_lift_error"] - probes["a2_base_error"]
    gain = (probes["a2_lift_out1"] - probes["a2_base_out1"]) / error_step if error_step else 0.0
    if not gain > 1:
        raise ParamsError(f"A2's gain {gain} is not an amplifier's")
    if not (scalars["int2_im"] > 0 and scalars["int2_re"] < 0):
        raise ParamsError(f"int2's response {scalars['int2_re']} + j{scalars['int2_im']} is not an inverting integrator's")

    omega = 2 * math.pi * AC_HZ
    values.update({
        "r2": 1.0 / conductance,
        "a2_gain": gain,
        "a2_offset": probes["a2_base_error"],
        "vref": states["vref0"],
        "ip": sum(steps) / len(steps) / (DAC_B - DAC_A),
        "c1": scalars["c1"],
        "int2_tau": 1.0 / (omega * scalars["int2_im"]),
        "int2_zero": -scalars["int2_re"],
        "v1_min": probes["v1_min"],
        "v1_max": probes["v1_max"],
        "v2_min": probes["v2_min"],
        "v2_max": probes["v2_max"],
    })
    if not (values["v1_min"] < values["vref"] < values["v1_max"] and values["v2_min"] < values["vref"] < values["v2_max"]):
        raise ParamsError(f"output limits at {temp} C do not hold VREF between them")
    return ModelParams(float(temp), values)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def netlist_includes(netlist, cells=CELLS):
    """The netlist that signoff wrote, and the schematic of any listed cell that it lacks."""
    netlist = Path(netlist)
    text = netlist.read_text()
    files = [str(netlist)]
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.I | re.M):
            files.append(str(Path.cwd() / "spice" / f"{cell}.spice"))
    return files


def header_without_temperature(header, run_dir):
    """signoff's header less its .temp line, so that each deck sets its own temperature."""
    text = Path(header).read_text()
    path = Path(run_dir) / "header_any_temp.spice"
    path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.lower().startswith(".temp")))
    return path


def run_ngspice(run_dir, name, text):
    (run_dir / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
        log = result.stdout + result.stderr
    except subprocess.TimeoutExpired:
        log = f"error: ngspice ran past {TIMEOUT_S} s\n"
    (run_dir / f"{name}.log").write_text(log)
    if FAILED.search(log):
        raise ParamsError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def state_run(run_dir, name, header, includes, temp):
    """The state run at one temperature, tried again when ngspice stops."""
    for attempt, (ramp, edge, step) in enumerate(ATTEMPTS, start=1):
        try:
            log = run_ngspice(run_dir, f"{name}_{attempt}", state_deck(header, includes, temp, ramp, edge, step))
        except ParamsError:
            continue
        return read_values(log, state_names())
    raise ParamsError(f"ngspice stopped in every attempt at {temp:g} C, see {name}_*.log")


def interpolate(params, temp):
    """Parameters at temp, by the polynomial through every block-run temperature."""
    temps = sorted(params)
    if not temps[0] <= temp <= temps[-1]:
        raise ParamsError(f"{temp} C lies outside the block runs from {temps[0]} to {temps[-1]} C")
    values = {}
    for name in params[temps[0]].values:
        total = 0.0
        for i, ti in enumerate(temps):
            weight = 1.0
            for j, tj in enumerate(temps):
                if j != i:
                    weight *= (temp - tj) / (ti - tj)
            total += weight * params[ti].values[name]
        values[name] = total
    return ModelParams(float(temp), values)


def extract(run_dir, temps, name="model_params", block_temps=None):
    """Model parameters at each temperature from the block runs of one corner and sample.

    Every deck holds the same netlist, so each draws the same mismatch. The
    front end runs once a block temperature (each of temps unless
    block_temps is given, and then the values at temps follow the cubic or
    lower polynomial through them). A2, int2 and C1 run once, at the
    corner's temperature, with V_BEH from the run nearest to it.
    """
    run_dir = Path(run_dir)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    except (KeyError, ValueError) as error:
        raise ParamsError(f"{error.args[0]} is not set or not a number") from None
    if not temps:
        raise ParamsError("no temperature requested")
    any_temp = header_without_temperature(header, run_dir)
    includes = netlist_includes(netlist)

    runs = block_temps if block_temps is not None else temps
    states = {}
    for temp in runs:
        states[float(temp)] = state_run(run_dir, f"{name}_{float(temp):g}c", any_temp, includes, temp)

    nearest = min(states, key=lambda temp: abs(temp - corner_temp))
    loop_includes = netlist_includes(netlist, LOOP_CELLS)
    probes = read_values(run_ngspice(run_dir, f"{name}_probes", probe_deck(header, loop_includes, states[nearest]["vbeh0"])),
                         PROBES)
    scalars = read_scalars(run_ngspice(run_dir, f"{name}_loop", loop_deck(header, loop_includes)))
    params = {temp: combine(values, probes, scalars, temp) for temp, values in states.items()}
    if block_temps is None:
        return params
    return {float(temp): interpolate(params, float(temp)) for temp in temps}
