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
LIFT = 0.3                 # V on A2's output for its gain
LIMIT_MARGINS = (0.5, 0.25) # V past VDD and past ground, at the ends of the lift; the second for a retry
LIMIT_STEP = 0.25
TIMEOUT_S = 300
DAC_A, DAC_B = 0, 6
SCALARS = ("c1", "int2_re", "int2_im")
PROBES = ("a2_base_out1", "a2_base_error", "a2_lift_out1", "a2_lift_error", "v1_max", "v1_min", "v2_max", "v2_min")
FAILED = re.compile(r"^\s*error|aborted|timestep too small", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I | re.M)

# ----------------------------------------------------------------------------
# Opened I_P loop
# ----------------------------------------------------------------------------

# The mirror gate VG is driven on a grid of POINTS steps around a centre of
# each swap state, and A1 is nulled by an ideal source at its input, so
# each point is a plain DC solution. A segment holds a swap state with
# either (chop 0, BS 0) or (chop 1, BS 1): the front end does not see the
# chopper and A1 does not see BS, so the two segments of a swap state give
# all four of its states on one grid, centred between the two chopper
# states' crossings. A1's raw offset parts them by about 8 mV of VG (sigma).
# Odd segments run VG downwards, so VG never jumps within a sweep.
SEGMENTS = ((0, 0, 0), (0, 1, 1), (1, 1, 1), (1, 0, 0))    # swap, chop, BS
POINTS = 7
STEP = 0.008               # V of VG between points
WIDE = 3                   # step multiple for the first temperature of a deck without centres, and for a retry
COARSE = (0.8, 1.4, 0.1)   # VG below VDD for the search at the first temperature: from, to, step
# A retry leads VG in from VDD - COARSE[0], where its search found an
# operating point, down to its grid in steps of at most LEAD_STEP, so that
# its sweep starts from a solution of the same state and not from a cold
# start at the grid, where ngspice's methods do not always find one
# (doc/notes/model-params-retry-lead-in.md).
LEAD_STEP = 0.05           # V of VG
PRIOR_SLOPE = -0.4e-3      # V/K of VG, for the second temperature of a deck without centres
GATE_BELOW_VDD = 1.12      # VG below VDD at 125 C: 1.09 to 1.15 V over the corners, within 7 mV in mismatch
# An operating point reached from a far state (VG at the end of a coarse
# sweep, slow_cold at -40 C) once held the low group's V_BE 12 mV high at
# its own current, and the sensed R1 drop 86 uV off. The two segments of a
# swap state see the same front end, so their sensed R1 drops at the same
# VG must agree: within 1 nV at tt, and within 5 uV with gmin at 1e-10 or
# after a swap step at -40 C.
SAME_STATE_V = 20e-6
# ngspice's own gmin stepping takes about 400 iterations from a cold start
# of this circuit and 140 with a factor of 2, at every temperature tried.
# At reltol 1e-3 a point's solution depended on the path to it by up to
# 10 uV in V_BEH and 0.16 % in the DAC current; at 1e-5 by 50 nV and 0.4 ppm.
SOLVER = ".option noopiter gminfactor=2 reltol=1e-5 vntol=1e-8"
QUANTITIES = (("vg", "v(vg)"), ("vr1", "v(vr1)"), ("nulled", "v(ap)"), ("vbeh", "v(vbeh)"),
              ("ta", "v(xfe.ta)"), ("ba", "v(xfe.ba)"), ("tb", "v(xfe.tb)"), ("bb", "v(xfe.bb)"),
              ("ipx", "i(vpx)"), ("ir1a", "i(v.xfe.vr1a)"), ("ir1b", "i(v.xfe.vr1b)"), ("vref", "v(vref)"))


class ParamsError(RuntimeError):
    pass


def state_name(swap, chop):
    return f"s{swap}_c{chop}"


STATE_NAMES = [state_name(s, c) for s in (0, 1) for c in (0, 1)]
NODES = ("vbeh", "vr1", "ta", "ba", "tb", "bb")   # node voltages kept at the crossing of swap 0, chopper 0
STATE_QUANTITIES = ("vbeh", "drop", "r1", "k")
SCALAR_NAMES = ("r2", "a2_gain", "a2_offset", "vref", "c1", "int2_tau", "int2_zero", "dac_a", "dac_b",
                "v1_min", "v1_max", "v2_min", "v2_max")
PARAM_NAMES = tuple(f"{quantity}_{state}" for state in STATE_NAMES for quantity in STATE_QUANTITIES) + SCALAR_NAMES


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def grid_positions():
    """Offset of each sweep point from its segment's centre, in steps, and its segment."""
    positions = []
    for number in range(len(SEGMENTS)):
        steps = [index - (POINTS - 1) / 2 for index in range(POINTS)]
        positions += [(step, number) for step in (steps if number % 2 == 0 else steps[::-1])]
    return positions


def pwl(values, start=0):
    return "pwl(v(u), " + ", ".join(f"{u}, {value:g}" for u, value in enumerate(values, start)) + ")"


def sweep_sources(vdd, lead=()):
    """Controls of the opened loop as functions of the sweep index u.

    lead holds the grid offsets of a lead-in at u = -len(lead) to -1, in
    the state of the first segment.
    """
    positions = [(offset, 0) for offset in lead] + grid_positions()
    start = -len(lead)
    weights = [pwl([float(SEGMENTS[segment][0] == swap) for _, segment in positions], start) for swap in (0, 1)]
    centre = " + ".join(f"{weight} * v(c{swap})" for swap, weight in enumerate(weights))
    level = {name: [SEGMENTS[segment][column] for _, segment in positions]
             for name, column in (("swh", 0), ("ch", 1), ("bsh", 2))}
    lines = [f"Bvg    vg    0 v = {centre} + v(scale) * {STEP:g} * {pwl([step for step, _ in positions], start)}"]
    for name, levels in level.items():
        lines.append(f"B{name:<5} {name:<5} 0 v = {vdd:g} * {pwl(levels, start)}")
        lines.append(f"B{name + 'b':<5} {name + 'b':<5} 0 v = {vdd:g} * {pwl([1 - value for value in levels], start)}")
    return lines


def deck_head(title, header, includes, vdd, lead=()):
    return [
        f"* model parameters: {title}",
        f".include {header}",
        *(f".include {path}" for path in includes),
        SOLVER,
        "",
        "* supply, sweep index, grid scale and the gate's centre in each swap state",
        "Vdd    vdd   0 {vdd}",
        "Vu     u     0 0",
        "Vscale scale 0 1",
        *(f"Vc{swap}    c{swap}    0 {vdd - GATE_BELOW_VDD:g}" for swap in (0, 1)),
        *sweep_sources(vdd, lead),
        "",
        "* front end and A1, A1 nulled at its input, X held at V_BEH",
        "Xbias  vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Xfe    vdd 0 vg swh swhb bsh bshb vbeh vr1 x escat_frontend",
        "Xa1    vdd 0 ap vbeh ao iba1 ch chb escat_biasamp",
        "Ea     ap vbeh vg ao 1",
        "XMLA   iba2 iba2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        "XMLI   ibi2 ibi2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u",
        "Ex     xf 0 vbeh 0 1",
        "Vpx    xf x 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]


def search_deck(header, includes, vdd, temp):
    """The crossing of each swap state's first segment on a coarse grid of VG, from VG near VDD down.

    A1's raw offset and the npn draw of a mismatch sample can part the two
    swap states' crossings by more than the retry grid spans (56 mV of VG
    at fast_hot, 125 C in one sample), so each is searched on its own.
    """
    start, stop, step = COARSE
    lines = deck_head("search for the crossing of the opened I_P loop", header, includes, vdd)
    lines += [f"option temp={temp:g}", "alter vscale dc = 0"]
    for swap in (0, 1):
        first_point = SEGMENTS.index(next(state for state in SEGMENTS if state[0] == swap)) * POINTS
        lines += [f"alter vu dc = {first_point}",
                  f"dc vc{swap} {vdd - start:g} {vdd - stop:g} {-step:g}",
                  "let g = v(vr1) - v(ap)",
                  f"meas dc coarse{swap} find v(vg) when g=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lead_offsets(start_vg, centre):
    """Grid offsets, at scale WIDE, from VG = start_vg down to the first point of a grid about centre."""
    scale = WIDE * STEP
    first_vg = centre - scale * (POINTS - 1) / 2
    count = max(1, math.ceil((start_vg - first_vg) / LEAD_STEP - 1e-9))
    return [(start_vg - (start_vg - first_vg) * k / count - centre) / scale for k in range(count)]


def frontend_deck(header, includes, vdd, temps, centres=None, first=None, lead_from=None):
    """Front end, A1 and bias with VG driven, X held at V_BEH, over the segments at each temperature.

    centres lists, for each temperature, the gate's centre in each swap
    state. Without them the first temperature is swept on a grid WIDE times
    wider around first, a gate voltage near the crossing (or one for each
    swap state), and each later
    temperature is centred on the crossings before it, moved along the
    slope of the two before.

    With lead_from, a gate voltage above the grid, the one temperature's
    sweep starts there and leads VG in to the wide grid (lead_offsets);
    its points are written at u < 0, and no crossing is measured in the deck.
    """
    starts = first if isinstance(first, (tuple, list)) else (first, first)
    lead = ()
    if lead_from is not None:
        if centres is not None or first is None or len(temps) != 1:
            raise ValueError("a lead-in needs one temperature on the wide grid")
        lead = lead_offsets(lead_from, round(starts[0], 6))
    lines = deck_head("front end and A1 with the I_P loop opened", header, includes, vdd, lead)
    vectors = " ".join(probe for _, probe in QUANTITIES)
    last = len(SEGMENTS) * POINTS - 1
    segments = range(len(SEGMENTS))
    pairs = {swap: [n for n, state in enumerate(SEGMENTS) if state[0] == swap] for swap in (0, 1)}

    def sweep(tag):
        if lead:
            return [f"dc vu {-len(lead)} {last} 1", f"wrdata frontend_{tag}.txt {vectors}"]
        return [f"dc vu 0 {last} 1",
                f"wrdata frontend_{tag}.txt {vectors}",
                "let g = v(vr1) - v(ap)",
                *(f"meas dc found{segment} find v(vg) when g=0 cross={segment + 1}" for segment in segments),
                *(f"let mid{swap} = (found{pairs[swap][0]} + found{pairs[swap][1]}) / 2" for swap in (0, 1)),
                *(f'set mid{tag}_{swap} = "$&mid{swap}"' for swap in (0, 1))]

    for number, temp in enumerate(temps):
        lines += [f"* {temp:g} C", f"option temp={temp:g}"]
        if centres is not None:
            lines += [f"alter vc{swap} dc = {centres[number][swap]:.6f}" for swap in (0, 1)]
        elif number == 0:
            lines += [*(f"alter vc{swap} dc = {starts[swap]:.6f}" for swap in (0, 1)),
                      f"alter vscale dc = {WIDE}"]
            lines += sweep(number)
            lines.append("alter vscale dc = 1")
            continue
        else:
            for swap in (0, 1):
                before = f"$mid{number - 1}_{swap}"
                if number > 1:
                    slope = f"({before} - $mid{number - 2}_{swap}) / ({temps[number - 1] - temps[number - 2]:g})"
                else:
                    slope = f"({PRIOR_SLOPE:g})"
                lines += [f"let centre = {before} + {slope} * ({temp - temps[number - 1]:g})",
                          f"alter vc{swap} dc = $&centre"]
        lines += sweep(number)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def limit_lift(vdd, margin):
    """Lift that takes an output from VREF = VDD/2 past either rail by margin, in whole steps."""
    return LIMIT_STEP * math.ceil((vdd / 2 + margin) / LIMIT_STEP - 1e-9)


def lift_points(top):
    """(lift on A2's output, lift on int2's output) at each point of the probe sweep to +-top."""
    steps = round(top / LIMIT_STEP)
    up = [LIMIT_STEP * k for k in range(1, steps + 1)]
    points = [(0.0, 0.0), (LIFT, 0.0)]
    points += [(max(level, LIFT + LIMIT_STEP), level - LIMIT_STEP) for level in up]
    points += [(top, top)]
    points += [(top - LIMIT_STEP * k, top - LIMIT_STEP * k) for k in range(1, 2 * steps + 1)]
    return points


def probe_deck(header, includes, vbeh, temp, top, ac=True):
    """A2 as a follower at VREF and int2 with its DC loop through L2, lifted past both limits in one sweep.

    With ac, C1 and int2 are taken at AC_HZ as well.
    """
    points = lift_points(top)
    top = points.index((top, top))
    first = [f"{u}, {a:g}" for u, (a, _) in enumerate(points)]
    second = [f"{u}, {b:g}" for u, (_, b) in enumerate(points)]
    lines = [
        "* model parameters: A2, C1 and int2",
        f".include {header}",
        *(f".include {path}" for path in includes),
        f".temp {temp:g}",
        "Vdd    vdd   0 {vdd}",
        "Vrst   rsth  0 0",
        "Vrstb  rsthb 0 {vdd}",
        f"Vbeh   vbeh  0 {vbeh:.9g}",
        "Vu     u     0 0",
        "Xbias  vdd 0 iba1 iba2 ibi2 vref escat_bias",
        "Rla1   vdd iba1 1meg",
        "Xint1  vdd 0 vbeh x2 out1 vref iba2 rsth rsthb escat_int1",
        "El     out1 xl vref vbeh 1",
        f"Blift  xl xp v = pwl(v(u), {', '.join(first)})",
        "Vpc    xp x2 dc 0 ac 1",
        "Xint2  vdd 0 in2 vref out2 ibi2 rsth rsthb escat_int2",
        f"Blift2 out2 l2a v = pwl(v(u), {', '.join(second)})",
        "L2     l2a in2 1e6",
        "Vs2    s2 0 dc 0 ac 1",
        "Cb2    s2 in2 1",
        ".option method=gear reltol=1e-4",
        ".control",
        f"dc vu 0 {len(points) - 1} 1",
        "let error = v(vbeh) - v(x2)",
        "meas dc a2_base_out1 find v(out1) at=0",
        "meas dc a2_base_error find error at=0",
        "meas dc a2_lift_out1 find v(out1) at=1",
        "meas dc a2_lift_error find error at=1",
        f"meas dc v1_max find v(out1) at={top}",
        f"meas dc v2_max find v(out2) at={top}",
        f"meas dc v1_min find v(out1) at={len(points) - 1}",
        f"meas dc v2_min find v(out2) at={len(points) - 1}",
    ]
    if ac:
        lines += [
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"let c1 = abs(imag(i(vpc)/(v(out1) - v(x2))))/(2*pi*{AC_HZ:g})",
            "let int2_re = real(v(out2)/v(in2))",
            "let int2_im = imag(v(out2)/v(in2))",
            'echo "c1 = $&c1"',
            'echo "int2_re = $&int2_re"',
            'echo "int2_im = $&int2_im"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Netlist and header copies
# ----------------------------------------------------------------------------

def probe_resistors(text):
    """The front end's text with a 0 V source in series with R1a and R1b at TA and TB.

    Each source sits between the branch node and the unit of the resistor
    that touches it, so it carries exactly the low-branch current when its
    group is low. Only sources are added, which draw no mismatch.
    """
    lines = text.splitlines()
    inside, found, out = False, {}, []
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "escat_frontend":
            inside = True
        elif words[:1] and words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and len(words) >= 5 and words[0][:1].lower() == "x" and words[4].lower() == "rppd":
            nets = [words[1].lower(), words[2].lower()]
            for top, middle, group in (("ta", "ma", "a"), ("tb", "mb", "b")):
                if sorted(nets) == sorted([top, middle]):
                    if group in found:
                        raise ParamsError(f"two R1{group} units touch {top.upper()} in the front end")
                    side = 1 + nets.index(top)
                    words[side] = f"{top}_r1"
                    found[group] = True
                    line = " ".join(words)
                    out.append(line)
                    line = f"Vr1{group} {top} {top}_r1 0"
        out.append(line)
    missing = [group for group in "ab" if group not in found]
    if missing:
        raise ParamsError(f"no R1{missing[0]} unit at T{missing[0].upper()} in the front end's netlist")
    return "\n".join(out) + "\n"


def probed_includes(includes, run_dir):
    """The include list with the file that holds escat_frontend swapped for a probed copy in run_dir."""
    files = []
    for path in includes:
        text = Path(path).read_text()
        if re.search(r"^\.subckt\s+escat_frontend\s", text, re.I | re.M):
            copy = Path(run_dir) / f"probed_{Path(path).name}"
            copy.write_text(probe_resistors(text))
            path = str(copy)
        files.append(path)
    return files


def netlist_includes(netlist, cells=CELLS):
    """The netlist that signoff wrote, and the schematic of any listed cell that it lacks."""
    netlist = Path(netlist)
    text = netlist.read_text()
    files = [str(netlist)]
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.I | re.M):
            files.append(str(Path.cwd() / "spice" / f"{cell}.spice"))
    return files


def supply_header(header, run_dir, vdd=None):
    """signoff's header less its .temp line, with vdd replaced when given."""
    text = Path(header).read_text()
    lines = [line for line in text.splitlines(keepends=True) if not line.lower().startswith(".temp")]
    if vdd is not None:
        pattern = re.compile(r"^\.param\s+vdd\s*=", re.I)
        if sum(bool(pattern.match(line)) for line in lines) != 1:
            raise ParamsError(f"{header} does not set .param vdd exactly once")
        lines = [f".param vdd={vdd:g}\n" if pattern.match(line) else line for line in lines]
    name = "header_any_temp.spice" if vdd is None else f"header_{vdd:g}v.spice"
    path = Path(run_dir) / name
    path.write_text("".join(lines))
    return path


def header_without_temperature(header, run_dir):
    return supply_header(header, run_dir)


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.I | re.M)
    if not match:
        raise ParamsError(f"{header} sets no .param vdd")
    return float(match.group(1))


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


def read_sweep(path):
    """A wrdata table with one scale column, as {quantity: [values]} in QUANTITIES order.

    Rows of a lead-in, at u < 0, are left out.
    """
    try:
        rows = Path(path).read_text().splitlines()
    except OSError:
        raise ParamsError(f"ngspice wrote no {Path(path).name}") from None
    if len(rows) < 2:
        raise ParamsError(f"{Path(path).name} holds no data")
    names = rows[0].split()
    if len(names) != len(QUANTITIES) + 1:
        raise ParamsError(f"{Path(path).name} has {len(names)} columns, {len(QUANTITIES) + 1} expected")
    columns = [[] for _ in QUANTITIES]
    for row in rows[1:]:
        fields = row.split()
        if len(fields) != len(names):
            raise ParamsError(f"unreadable row in {Path(path).name}: {row}")
        try:
            u = float(fields[0])
            numbers = [float(text) for text in fields[1:]]
        except ValueError:
            raise ParamsError(f"unreadable row in {Path(path).name}: {row}") from None
        if u < 0:
            continue
        if not all(math.isfinite(number) for number in numbers):
            raise ParamsError(f"a value in {Path(path).name} is not finite: {row}")
        for column, number in zip(columns, numbers):
            column.append(number)
    if len(columns[0]) != len(SEGMENTS) * POINTS:
        raise ParamsError(f"{Path(path).name} holds {len(columns[0])} points, {len(SEGMENTS) * POINTS} expected")
    return {name: column for (name, _), column in zip(QUANTITIES, columns)}


def lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def crossing(vg, gap):
    """VG where gap crosses zero, from the cubic through the four points around it, and those points."""
    pairs = sorted(zip(vg, gap))
    xs = [x for x, _ in pairs]
    ys = [y for _, y in pairs]
    brackets = [i for i in range(len(xs) - 1) if (ys[i] <= 0) != (ys[i + 1] <= 0)]
    if len(brackets) != 1:
        raise ParamsError(f"the sensed R1 drop meets A1's offset {len(brackets)} times on the grid "
                          f"from {xs[0]:.4f} to {xs[-1]:.4f} V")
    i = brackets[0]
    if i == 0 or i == len(xs) - 2:
        raise ParamsError(f"the crossing lies in the outer step of the grid from {xs[0]:.4f} to {xs[-1]:.4f} V")
    near = list(range(i - 1, i + 3))
    px, py = [xs[n] for n in near], [ys[n] for n in near]
    x = xs[i] - ys[i] * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i])
    for _ in range(30):
        h = 1e-7
        slope = (lagrange(px, py, x + h) - lagrange(px, py, x - h)) / (2 * h)
        if slope == 0:
            break
        move = lagrange(px, py, x) / slope
        x -= move
        if abs(move) < 1e-13:
            break
    return x


def at_gate(segment, vg, name):
    """A quantity of one segment at gate voltage vg, by the cubic through the four nearest points."""
    pairs = sorted(zip(segment["vg"], segment[name]))
    xs = [x for x, _ in pairs]
    if not xs[1] <= vg <= xs[-2]:
        raise ParamsError(f"VG = {vg:.4f} V lies outside the inner grid from {xs[1]:.4f} to {xs[-2]:.4f} V")
    i = max(1, min(len(xs) - 3, max(n for n in range(len(xs)) if xs[n] <= vg)))
    near = list(range(i - 1, i + 3))
    return lagrange([xs[n] for n in near], [pairs[n][1] for n in near], vg)


def split_segments(sweep):
    """Each segment's points, by (swap, chop, BS)."""
    return {state: {name: values[number * POINTS:(number + 1) * POINTS] for name, values in sweep.items()}
            for number, state in enumerate(SEGMENTS)}


def operating_points(sweep):
    """Every model quantity of the front end at the crossing of each swap and chopper state.

    The current into X is -i(Vpx). Group A is low while SWAP is low, so the
    low-branch R1 drop is TA - BA and its current flows in Vr1a then, and
    TB - BB and Vr1b once swapped.
    """
    segments = split_segments(sweep)
    for segment in segments.values():
        segment["gap"] = [r - n for r, n in zip(segment["vr1"], segment["nulled"])]
        segment["offset"] = [n - v for n, v in zip(segment["nulled"], segment["vbeh"])]
        segment["ix"] = [-i for i in segment["ipx"]]
    for swap in (0, 1):
        first, second = (segments[state] for state in SEGMENTS if state[0] == swap)
        pairs = zip(sorted(zip(first["vg"], first["vr1"], first["vbeh"])), sorted(zip(second["vg"], second["vr1"], second["vbeh"])))
        worst = max(abs((a[1] - a[2]) - (b[1] - b[2])) for a, b in pairs)
        if worst > SAME_STATE_V:
            raise ParamsError(f"the sensed R1 drop of swap state {swap} differs by {worst:.3g} V between two segments "
                              "that differ only in the chopper and BS, so one of them holds another DC solution")
    points = {}
    for swap in (0, 1):
        for chop in (0, 1):
            own = segments[(swap, chop, chop)]
            other = segments[(swap, 1 - chop, 1 - chop)]
            vg = crossing(own["vg"], own["gap"])
            low = ("ta", "ba", "ir1a") if swap == 0 else ("tb", "bb", "ir1b")
            ix = {chop: at_gate(own, vg, "ix"), 1 - chop: at_gate(other, vg, "ix")}
            points[(swap, chop)] = {
                "vg": vg,
                "vbeh": at_gate(own, vg, "vbeh"),
                "drop": at_gate(own, vg, low[0]) - at_gate(own, vg, low[1]),
                "ilow": at_gate(own, vg, low[2]),
                "offset": at_gate(own, vg, "offset"),
                "ix_b0": ix[0],
                "ix_b1": ix[1],
                "vref": at_gate(own, vg, "vref"),
                "nodes": {node: at_gate(own, vg, node) for node in NODES},
            }
    return points


@dataclass
class ModelParams:
    """Everything that the model reads at one temperature, and the gate voltages that found it."""
    temp: float
    values: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)

    def text(self, source):
        lines = [f"# {source}", f"# temperature {self.temp:g} C"]
        width = max(len(name) for name in self.values)
        lines += [f"{name:<{width}}  {value:.12g}" for name, value in self.values.items()]
        return "\n".join(lines) + "\n"

    def write(self, path, source):
        Path(path).write_text(self.text(source))

    def unit_current(self, swap, chop):
        return self.values[f"drop_{state_name(swap, chop)}"] / self.values[f"r1_{state_name(swap, chop)}"]

    def state_current(self, swap, chop, bs):
        """Current into X with X at V_BEH, the model's equation at OUT1 = VREF and no A2 offset."""
        name = state_name(swap, chop)
        units = self.values["dac_a"] if bs else self.values["dac_b"]
        return units * self.values[f"k_{name}"] * self.unit_current(swap, chop) - self.values[f"vbeh_{name}"] / self.values["r2"]

    @property
    def dac_unit(self):
        """The DAC unit current k*dV/R1, averaged over the four states."""
        return sum(self.values[f"k_{state_name(s, c)}"] * self.unit_current(s, c) for s in (0, 1) for c in (0, 1)) / 4

    @property
    def x_ratio(self):
        """V_BEH over the R1 drop, averaged over both swap and chopper states."""
        ratios = [self.values[f"vbeh_{name}"] / self.values[f"drop_{name}"] for name in STATE_NAMES]
        return sum(ratios) / len(ratios)


def combine(points, probes, scalars, temp, residual=0.0):
    """Model parameters at one temperature from its crossings and the supply's probes.

    The DAC takes dac_a units on BS = 1 and dac_b on BS = 0, so the step of
    the current into X between the two is (b - a)*k*I_low. R2 is the
    large-signal V/I at X with the DAC's share of BS = 1 taken out.
    """
    values, r2s = {}, []
    for swap, chop in ((0, 0), (0, 1), (1, 0), (1, 1)):
        point = points[(swap, chop)]
        name = state_name(swap, chop)
        if not point["ilow"] > 0:
            raise ParamsError(f"the low-branch current {point['ilow']} A at {temp:g} C, {name} is not positive")
        if not point["drop"] > 0:
            raise ParamsError(f"the R1 drop {point['drop']} V at {temp:g} C, {name} is not positive")
        k = (point["ix_b0"] - point["ix_b1"]) / ((DAC_B - DAC_A) * point["ilow"])
        if not k > 0:
            raise ParamsError(f"the DAC step at {temp:g} C, {name} is not positive (k = {k})")
        r2_current = DAC_A * k * point["ilow"] - point["ix_b1"]
        if not r2_current > 0:
            raise ParamsError(f"R2's current {r2_current} A at {temp:g} C, {name} is not positive")
        r2s.append(point["vbeh"] / r2_current)
        values.update({
            f"vbeh_{name}": point["vbeh"],
            f"drop_{name}": point["drop"] + residual,
            f"r1_{name}": point["drop"] / point["ilow"],
            f"k_{name}": k,
        })

    error_step = probes["a2_lift_error"] - probes["a2_base_error"]
    gain = (probes["a2_lift_out1"] - probes["a2_base_out1"]) / error_step if error_step else 0.0
    if not gain > 1:
        raise ParamsError(f"A2's gain {gain} is not an amplifier's")
    if not (scalars["int2_im"] > 0 and scalars["int2_re"] < 0):
        raise ParamsError(f"int2's response {scalars['int2_re']} + j{scalars['int2_im']} is not an inverting integrator's")

    omega = 2 * math.pi * AC_HZ
    values.update({
        "r2": sum(r2s) / len(r2s),
        "a2_gain": gain,
        "a2_offset": probes["a2_base_error"],
        "vref": points[(0, 0)]["vref"],
        "c1": scalars["c1"],
        "int2_tau": 1.0 / (omega * scalars["int2_im"]),
        "int2_zero": -scalars["int2_re"],
        "dac_a": float(DAC_A),
        "dac_b": float(DAC_B),
        "v1_min": probes["v1_min"],
        "v1_max": probes["v1_max"],
        "v2_min": probes["v2_min"],
        "v2_max": probes["v2_max"],
    })
    if not (values["v1_min"] < values["vref"] < values["v1_max"] and values["v2_min"] < values["vref"] < values["v2_max"]):
        raise ParamsError(f"output limits at {temp:g} C do not hold VREF between them")
    ordered = {name: values[name] for name in PARAM_NAMES}
    gate = {state_name(s, c): points[(s, c)]["vg"] for s in (0, 1) for c in (0, 1)}
    gate.update({f"offset_{state_name(s, c)}": points[(s, c)]["offset"] for s in (0, 1) for c in (0, 1)})
    gate.update({f"centre_s{s}": (points[(s, 0)]["vg"] + points[(s, 1)]["vg"]) / 2 for s in (0, 1)})
    gate.update({f"node_{node}": value for node, value in points[(0, 0)]["nodes"].items()})
    return ModelParams(float(temp), ordered, gate)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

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


def search_run(run_dir, name, header, includes, vdd, temp):
    """Coarse crossing of each swap state, in V of VG."""
    log = run_ngspice(run_dir, name, search_deck(header, includes, vdd, temp))
    values = read_values(log, ["coarse0", "coarse1"])
    return (values["coarse0"], values["coarse1"])


def frontend_run(run_dir, name, header, includes, vdd, temps, centres=None):
    """Crossings at each temperature.

    Without centres the first temperature's wide grid sits GATE_BELOW_VDD
    below VDD. A temperature whose sweep misses a crossing or holds another
    DC solution is run again in a deck of its own, from its own search and
    on the wide grid, with VG led in from where the search began.
    """
    failures = {}
    try:
        first = None if centres is not None else vdd - GATE_BELOW_VDD
        for number in range(len(temps)):
            (run_dir / f"frontend_{number}.txt").unlink(missing_ok=True)
        run_ngspice(run_dir, f"{name}_1", frontend_deck(header, includes, vdd, temps, centres, first=first))
    except ParamsError as error:
        failures = {temp: error for temp in temps}
    points = {}
    for number, temp in enumerate(temps):
        if temp in failures:
            continue
        try:
            points[temp] = operating_points(read_sweep(run_dir / f"frontend_{number}.txt"))
        except ParamsError as error:
            failures[temp] = error
    for temp, failure in failures.items():
        try:
            first = search_run(run_dir, f"{name}_search_{temp:g}c", header, includes, vdd, temp)
            (run_dir / "frontend_0.txt").unlink(missing_ok=True)
            run_ngspice(run_dir, f"{name}_2_{temp:g}c",
                        frontend_deck(header, includes, vdd, [temp], first=first, lead_from=vdd - COARSE[0]))
            points[temp] = operating_points(read_sweep(run_dir / "frontend_0.txt"))
        except ParamsError as error:
            raise ParamsError(f"the opened front-end runs at {vdd:g} V, {temp:g} C failed twice: {failure}; {error}") from None
    return {temp: points[temp] for temp in temps}


def interpolate(params, temp):
    """Parameters at temp, by the polynomial through every block-run temperature."""
    temps = sorted(params)
    if not temps[0] <= temp <= temps[-1]:
        raise ParamsError(f"{temp} C lies outside the block runs from {temps[0]} to {temps[-1]} C")

    def through(series):
        total = 0.0
        for i, ti in enumerate(temps):
            weight = 1.0
            for j, tj in enumerate(temps):
                if j != i:
                    weight *= (temp - tj) / (ti - tj)
            total += weight * series[ti]
        return total

    first = params[temps[0]]
    values = {name: through({t: params[t].values[name] for t in temps}) for name in first.values}
    gate = {name: through({t: params[t].gate[name] for t in temps}) for name in first.gate}
    return ModelParams(float(temp), values, gate)


def extract(run_dir, temps, name="model_params", block_temps=None, vdd=None, centres=None, residual=None,
            loop=None, probe_vbeh=None):
    """Model parameters at each temperature from the block runs of one corner, sample and supply.

    The front end runs at each block temperature (each of temps unless
    block_temps is given, and then the values at temps follow the cubic or
    lower polynomial through them), at the header's supply unless vdd is
    given. centres maps block temperatures to the gate voltage around which
    to search, from an earlier extract. A2, int2 and C1 run once, at the
    corner's temperature, with V_BEH from the block run nearest to it or
    probe_vbeh;
    loop, the ModelParams of an earlier extract of the same sample, lends
    its C1 and int2 instead of a run at AC_HZ. residual, A1's mean input
    difference from a clocked run at the corner's temperature, replaces the
    mean of the static chopper states there in every R1 drop. It is either
    a value in V or a function that takes the ModelParams at the corner's
    temperature, to start the clocked run from its crossing, and returns
    that value or None.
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
    supply = header_vdd(header) if vdd is None else float(vdd)
    any_temp = supply_header(header, run_dir, supply)
    includes = probed_includes(netlist_includes(netlist), run_dir)

    # Hot first: GATE_BELOW_VDD is set for 125 C, and the wide grid converges faster there than at -40 C.
    runs = sorted((float(temp) for temp in (block_temps if block_temps is not None else temps)), reverse=True)
    guess = None
    if centres is not None:
        guess = [[centre_at({t: value[swap] for t, value in centres.items()}, temp) for swap in (0, 1)]
                 for temp in runs]
    points = frontend_run(run_dir, f"{name}_{supply:g}v", any_temp, includes, supply, runs, guess)

    nearest = min(points, key=lambda temp: abs(temp - corner_temp))
    if probe_vbeh is None:
        probe_vbeh = points[nearest][(0, 0)]["vbeh"]
    loop_includes = netlist_includes(netlist, LOOP_CELLS)
    # Lifts far past the rails stopped the sweep in two tt samples at 2.5 V
    # (xbias.vgn), so each lift ends a margin past the rail, and a sweep
    # that stops is run once more with the smaller margin.
    for attempt, margin in enumerate(LIMIT_MARGINS, start=1):
        try:
            log = run_ngspice(run_dir, f"{name}_{supply:g}v_probes_{attempt}",
                              probe_deck(any_temp, loop_includes, probe_vbeh, corner_temp,
                                         limit_lift(supply, margin), loop is None))
            break
        except ParamsError:
            if attempt == len(LIMIT_MARGINS):
                raise
    probes = read_values(log, PROBES)
    if loop is None:
        scalars = read_values(log, SCALARS)
    else:
        scalars = {name: loop.gate[f"loop_{name}"] for name in SCALARS}

    params = {temp: combine(values, probes, scalars, temp) for temp, values in points.items()}
    for value in params.values():
        value.gate["residual_shift"] = 0.0
        value.gate.update({f"loop_{name}": scalars[name] for name in SCALARS})
    if residual is not None:
        params = with_residual(params, residual, corner_temp)
    if block_temps is None:
        return params
    return {float(temp): interpolate(params, float(temp)) for temp in temps}


def at_temperature(params, temp):
    """ModelParams at temp, from one run or the polynomial through several."""
    return interpolate(params, temp) if len(params) > 1 else next(iter(params.values()))


def with_residual(params, residual, corner_temp, at_corner=None):
    """params with A1's clocked mean in place of the static chopper states' mean at corner_temp.

    residual is a value in V, None, or a function that takes the
    ModelParams at corner_temp (to start the clocked run from its crossing)
    and returns one of those. at_corner replaces the values of params at
    corner_temp where they lie outside params' own temperatures. Every R1
    drop moves by the same amount, so shifting before or after the
    interpolation between temperatures gives the same parameters.
    """
    at_corner = at_corner or at_temperature(params, corner_temp)
    if callable(residual):
        residual = residual(at_corner)
    if residual is None:
        return params
    static = [at_corner.gate[f"offset_{state_name(s, c)}"] for s in (0, 1) for c in (0, 1)]
    shift = residual - sum(static) / len(static)
    moved = {}
    for temp, value in params.items():
        values = {name: number + shift if name.startswith("drop_") else number for name, number in value.values.items()}
        moved[temp] = ModelParams(value.temp, values, {**value.gate, "residual_shift": value.gate["residual_shift"] + shift})
    return moved


def bent_like(own, reference, temps):
    """Parameters at temps from own's runs at two temperatures, with the curvature of reference.

    reference holds parameters at three or more temperatures, of another
    supply of the same sample. Their difference from own is taken as
    linear in temperature between own's two temperatures.
    """
    if len(own) != 2:
        raise ParamsError(f"{len(own)} temperatures given where two are needed")
    low, high = sorted(own)
    ends = {end: at_temperature(reference, end) for end in (low, high)}
    bent = {}
    for temp in temps:
        base = at_temperature(reference, float(temp))
        weight = (temp - low) / (high - low)

        def follow(kind):
            out = {}
            for name, value in getattr(base, kind).items():
                near, far = (getattr(own[end], kind)[name] - getattr(ends[end], kind)[name] for end in (low, high))
                out[name] = value + near + weight * (far - near)
            return out

        bent[float(temp)] = ModelParams(float(temp), follow("values"), follow("gate"))
    return bent


def centre_at(centres, temp):
    """The gate's centre at temp, linear between the temperatures of an earlier extract."""
    temps = sorted(centres)
    if len(temps) == 1:
        return centres[temps[0]]
    below = max([t for t in temps if t <= temp], default=temps[0])
    above = min([t for t in temps if t >= temp], default=temps[-1])
    if below == above:
        return centres[below]
    return centres[below] + (centres[above] - centres[below]) * (temp - below) / (above - below)
