#!/usr/bin/env python3
# ============================================================================
# crossings.py  Block benches at the crossed corners, into doc/crossings.rst
# ============================================================================

import argparse
import concurrent.futures
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/escat_crossed.toml"
DOC = ROOT / "doc" / "crossings.rst"
RUNS = ROOT / "build" / "crossings"

# ----------------------------------------------------------------------------
# Benches, their blocks and time-outs in minutes
# ----------------------------------------------------------------------------
# Time-outs are wall-clock minutes, at least three times the CPU time that
# each bench took at the crossings on a machine shared with other runs.

BENCHES = {
    "bias_amp_ac": ("A1",                                   10),
    "frontend_dc": ("front end",                            20),
    "loops":       ("A1, int1 and int2 loops",              20),
    "clock_path":  ("comparator clock, shifters, control",  10),
    "startup":     ("bias and I_P loop",                    10),
    "supply":      ("whole macro",                          30),
}

# figures shown in the table: those with a unit in their name
SHOWN = re.compile(r"(_(ns|us|mv|ua|db|deg)$|^x_|^mu_)")

# what was changed after a miss, by bench and crossing
MENDED = {
    ("bias_amp_ac", "fast_hot_wcs"):   "int1's hold switch on V_BEH removed, X rests on the dumper in reset",
    ("bias_amp_ac", "slow_cold_bcs"):  "int1's hold switch on V_BEH removed, X rests on the dumper in reset",
    ("bias_amp_ac", "slow_cold_high"): "int1's hold switch on V_BEH removed, X rests on the dumper in reset",
    ("startup", "slow_cold_high"):     "front-end start-up pull-down MSK lengthened to 20 um",
    ("supply", "slow_cold_high"):      "operating point failed; the bench now starts from a supply ramp with reset held",
}


# ----------------------------------------------------------------------------
# Configuration and limits
# ----------------------------------------------------------------------------

def crossings():
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle)["corner"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def log_path(bench, corner):
    return RUNS / bench / f"{corner}.log"


def run(bench, corner, minutes):
    out = RUNS / bench / corner
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--out", str(out.relative_to(ROOT))]

    # CPU time of signoff and its ngspice, from the child's own usage
    expired = threading.Event()

    def stop(group):
        expired.set()
        os.killpg(group, signal.SIGTERM)

    with open(log_path(bench, corner), "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        timer = threading.Timer(60*minutes, stop, (process.pid,))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        if expired.is_set():
            handle.write(f"timed out after {minutes} min\n")
        handle.write(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}\n")


def brief(message):
    message = re.sub(r"( and \d+ more)?; see .*$", "", message)
    message = message.replace("ngspice: exit code -15", "ngspice ended by SIGTERM before it finished")
    return message


def outcome(bench, corner):
    """Figures that signoff printed for one run, or why the run gave none."""
    path = log_path(bench, corner)
    text = path.read_text() if path.exists() else ""
    seconds = re.search(r"^cpu_seconds = ([0-9.]+)$", text, re.M)
    if not seconds:
        return {}, "not run", 0.0
    seconds = float(seconds.group(1))
    if "timed out after" in text:
        return {}, "timed out", seconds

    # figures from signoff's summary line
    summary = re.search(rf"^{bench} {corner}[^:]*: (.*)$", text, re.M)
    if not summary:
        return {}, "no summary line from signoff", seconds
    values = {}
    # signoff shortens a long list with "and N more"
    listed = re.sub(r" and \d+ more$", "", summary.group(1))
    for item in listed.split(", "):
        name, _, value = item.partition("=")
        if ".." in value:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            return values, brief(summary.group(1)), seconds
    if not values:
        return values, "no figure printed", seconds
    if bench == "frontend_dc" and "x_m40c" in values and "x_125c" in values:
        values["mu_m40c"] = 1 - values["x_m40c"]/27
        values["mu_125c"] = 1 - values["x_125c"]/27
    return values, "finished", seconds


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def write_doc():
    lines = [
        "ESCAT at the crossed corners",
        "============================",
        "",
        "1 Results",
        "---------",
        "",
        "Each block's shortest bench runs once at four corners that",
        "the locked corners do not pair: the supply crossed against process and",
        "temperature, and the resistors, capacitors and npn at the corner opposite",
        "the transistors, on the schematics with the front end as extracted from",
        "its layout. The table below lists every run of `make crossings`,",
        "failures included, with the figures that signoff printed. The limits are",
        "the specification's, and where it has no row the design holds μ within",
        "0.2 to 0.8 and the chopper duty error within 50 ns. CPU time includes",
        "signoff's own.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Figures",
        "     - Result",
        "     - Mended",
    ]
    for bench, (block, _) in BENCHES.items():
        for corner in crossings():
            values, run_state, seconds = outcome(bench, corner["name"])
            shown = ", ".join(f"{name} = {value:.4g}" for name, value in values.items()
                              if SHOWN.search(name))
            lines += [
                f"   * - {bench} ({block})",
                f"     - {corner['name']}",
                f"     - {shown or '(none)'}",
                f"     - {run_state} ({seconds:.0f} CPU-s)",
                f"     - {MENDED.get((bench, corner['name']), 'none')}",
            ]

    lines += [
        "",
        "2 Crossings",
        "-----------",
        "",
        "The crossings are the corners of the project's own configuration, listed",
        "in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - VDD",
        "     - VDDD",
        "     - Temperature",
        "     - res, cap, hbt",
    ]
    for corner in crossings():
        lines += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']} V",
            f"     - {corner['params']['vddd']} V",
            f"     - {corner['temp']} °C",
            f"     - {corner['res']}",
        ]
    DOC.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", nargs="*", default=list(BENCHES))
    parser.add_argument("--crossing", nargs="*", default=[corner["name"] for corner in crossings()])
    parser.add_argument("--doc-only", action="store_true")
    options = parser.parse_args()

    if not options.doc_only:
        jobs = [(bench, corner) for bench in options.bench for corner in options.crossing]
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for future in [pool.submit(run, bench, corner, BENCHES[bench][1])
                           for bench, corner in jobs]:
                future.result()

    write_doc()
    for bench in BENCHES:
        for corner in crossings():
            values, run_state, _ = outcome(bench, corner["name"])
            print(f"{bench:12s} {corner['name']:15s} {run_state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
