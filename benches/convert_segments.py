#!/usr/bin/env python3
# ============================================================================
# convert_segments.py  Conversion bench run in restartable segments
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

DECK = Path("benches/convert.sp")
CELLS = ("escat_bias", "escat_frontend", "escat_biasamp", "escat_int1", "escat_int2",
         "escat_comp", "escat_lshift_up", "escat_lshift_dn", "escat_ctrl")
SEGMENT_CYCLES = 20
BOUNDARY_PHASE = 3e-6
STEP_SCALES = (1.0, 0.9, 1.13, 0.71)
TIMEOUT_S = 900
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SegmentError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading the conversion deck
# ----------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SegmentError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def evaluate(expression, params):
    def replace(match):
        token = match.group(0)
        if token in params:
            return repr(params[token])
        return repr(number(token))
    python = re.sub(r"[0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[fpnumkg])?|[a-z_][a-z0-9_]*", replace, expression.lower())
    return float(eval(python, {"__builtins__": {}}, {}))


def read_deck(path):
    lines = path.read_text().splitlines()
    params = {}
    for line in lines:
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.I)
        if match:
            params[match.group(1).lower()] = evaluate(match.group(2).strip("{}"), params)
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".control"))
    stop = next(i for i, line in enumerate(lines) if line.lower().startswith(".endc"))
    control = lines[start + 1:stop]
    tran = next(i for i, line in enumerate(control) if line.split()[:1] == ["tran"])
    fields = control[tran].split()
    timing = {"tstep": number(fields[1]), "tstop": number(fields[2]), "tmax": number(fields[4])}
    sources = ("vdd", "vddd", "vclk", "vrst", "vswap", "vtick")
    body = [line for line in lines[1:start]
            if line.split()[:1] and line.split()[0].lower() not in sources
            and not line.lower().startswith((".save", ".param", ".include", ".end"))]
    return params, timing, body, control[:tran], control[tran + 1:]


# ----------------------------------------------------------------------------
# Sources moved to the start of a segment
# ----------------------------------------------------------------------------

def clock_source(p, start):
    high = "{vddd}"
    if start <= p["tstart"]:
        return f"Vclk clk_s 0 PULSE(0 {high} {p['tstart'] - start:.9g} {p['tedge']:g} {p['tedge']:g} {p['tclk'] / 2 - p['tedge']:.9g} {p['tclk']:g})"
    phase = math.fmod(start - p["tstart"], p["tclk"])
    if p["tedge"] < phase < p["tclk"] / 2:
        return f"Vclk clk_s 0 PULSE({high} 0 {p['tclk'] / 2 - phase:.9g} {p['tedge']:g} {p['tedge']:g} {p['tclk'] / 2 - p['tedge']:.9g} {p['tclk']:g})"
    if p["tclk"] / 2 + p["tedge"] < phase:
        return f"Vclk clk_s 0 PULSE(0 {high} {p['tclk'] - phase:.9g} {p['tedge']:g} {p['tedge']:g} {p['tclk'] / 2 - p['tedge']:.9g} {p['tclk']:g})"
    raise SegmentError(f"segment boundary at {start:g} s falls on a CLK edge")


def step_source(name, node, level, at, edge, start):
    if start >= at + edge:
        return f"{name} {node} 0 {level}"
    if start > at:
        raise SegmentError(f"segment boundary at {start:g} s falls on the {name} edge")
    return f"{name} {node} 0 PWL(0 0 {at - start:.9g} 0 {at + edge - start:.9g} {level})"


def sources(p, start):
    if start == 0:
        supply = [f"Vdd vdd 0 PWL(0 0 {p['tramp']:.9g} {{vdd}})", f"Vddd vddd 0 PWL(0 0 {p['tramp']:.9g} {{vddd}})",
                  "Vtick tick 0 PWL(0 0 1u 0)"]
    elif start >= p["tramp"]:
        supply = ["Vdd vdd 0 {vdd}", "Vddd vddd 0 {vddd}"]
    else:
        raise SegmentError("segment boundary falls in the supply ramp")
    return supply + [clock_source(p, start),
                     step_source("Vrst", "rst_s", "{vddd}", p["trel"], p["tedge"], start),
                     step_source("Vswap", "swap_s", "{vddd}", p["tswap"], p["tedge"], start)]


# ----------------------------------------------------------------------------
# Segment decks and results
# ----------------------------------------------------------------------------

def boundaries(p, tstop):
    points = [0.0]
    edge = p["tfirst"] + BOUNDARY_PHASE
    while edge < tstop - p["tclk"]:
        points.append(edge)
        edge += SEGMENT_CYCLES * p["tclk"]
    return points + [tstop]


def includes(netlist):
    text = netlist.read_text() if netlist else ""
    files = [str(netlist)] if netlist else []
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.I | re.M):
            files.append(str(Path.cwd() / "spice" / f"{cell}.spice"))
    return files + [str(Path.cwd() / "spice" / "escat_afe.spice")]


def segment_deck(name, header, files, params, body, before, after, start, stop, tstep, tmax, state):
    lines = [f"* {name}: conversion segment from {start * 1e6:.3f} us", f".include {header}"]
    lines += [f".include {path}" for path in files]
    lines += body + sources(params, start)
    lines += [f".ic v({node})={value:.9g}" for node, value in state.items()]
    lines += [".control"]
    if start == 0:
        lines += before
    lines += [f"tran {tstep:g} {stop - start:.9g} 0 {tmax:.6g}"]
    lines += [line.replace("convert_wave.txt", f"{name}.txt") for line in after]
    lines += ["set filetype=binary", f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_state(path):
    data = path.read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    text = head.decode(errors="replace").splitlines()
    count = int(next(line for line in text if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in text if line.startswith("No. Points")).split(":")[1])
    first = text.index("Variables:") + 1
    names = [text[first + k].split()[1] for k in range(count)]
    values = np.frombuffer(body[:8 * count * points], dtype=np.float64).reshape(points, count)[-1]
    state = {}
    for name, value in zip(names[1:], values[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1):
            state[match.group(1)] = float(value)
    return state


def read_table(path, offset, skip_first):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SegmentError(f"{path.name} holds no rows")
    table = np.array(rows, dtype=float)
    table[:, 0] += offset
    return lines[0], table[1:] if skip_first else table


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else None

    attempts = 0
    try:
        params, timing, body, before, after = read_deck(Path(sys.argv[1]) if len(sys.argv) > 1 else DECK)
        files = includes(netlist)
        edges = boundaries(params, timing["tstop"])
        state, header_line, tables = {}, None, []
        for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
            for retry, scale in enumerate(STEP_SCALES, start=1):
                attempts += 1
                name = f"segment_{index}_{retry}"
                deck = segment_deck(name, header, files, params, body, before, after, start, stop,
                                    timing["tstep"], timing["tmax"] * scale, state)
                (run_dir / f"{name}.sp").write_text(deck)
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                        capture_output=True, text=True, timeout=TIMEOUT_S)
                output = result.stdout + result.stderr
                (run_dir / f"{name}.log").write_text(output)
                raw = run_dir / f"{name}.raw"
                if not STOPPED.search(output) and raw.is_file() and (run_dir / f"{name}.txt").is_file():
                    break
                raw.unlink(missing_ok=True)
                print(f"segment {index} from {start * 1e6:.3f} us stopped with tmax {timing['tmax'] * scale:.3g} s, see {name}.log")
            else:
                raise SegmentError(f"segment {index} from {start * 1e6:.3f} us stopped on every attempt")
            state = last_state(raw)
            raw.unlink()
            header_line, table = read_table(run_dir / f"{name}.txt", start, index > 0)
            tables.append(table)
        wave = np.vstack(tables)
        with open(run_dir / "convert_wave.txt", "w") as out:
            out.write(header_line + "\n")
            np.savetxt(out, wave, fmt="%.10e")
    except (OSError, SegmentError, StopIteration, subprocess.TimeoutExpired) as error:
        print(f"attempts = {attempts}")
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"segments = {len(edges) - 1}")
    print(f"attempts = {attempts}")
    post = subprocess.run([sys.executable, "-m", "benches.convert_post"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(run_dir)})
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main())
