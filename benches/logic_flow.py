# ============================================================================
# logic_flow.py  Stock flow on escat_dig and its routed timing
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

FLOW_SCRIPT = "flow/escat_dig/run.sh"
SLACK_SCRIPT = "flow/escat_dig/report_slack.tcl"
RESULTS = "results/ihp-sg13g2/escat_dig/base"
LOGS = "logs/ihp-sg13g2/escat_dig/base"
LIBERTY = {
    "slow": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}

PERIOD_NS = 10000.0

# One flow took 5 minutes of wall time on 2 cores, and one slack run 2 s.
FLOW_TIMEOUT_S = 20 * 60
SLACK_TIMEOUT_S = 60


class FlowError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def parse_worst_slack(log):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for line in log.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
        if not match:
            raise FlowError(f"garbled line {line.strip()!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"garbled slack {match.group(2)!r}") from None
        if not math.isfinite(value) or value > PERIOD_NS:
            raise FlowError(f"{kind} slack is {match.group(2)}, so nothing was timed")
        if kind in slacks:
            raise FlowError(f"{kind} slack is reported twice")
        slacks[kind] = value
    missing = [kind for kind in ("setup", "hold") if kind not in slacks]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} slack in the report")
    return slacks


def worst_over_corners(by_corner):
    """The least setup and the least hold slack over the corners, with their corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(by_corner, key=lambda name: (by_corner[name][kind], name))
        worst[kind] = (by_corner[corner][kind], corner)
    return worst


def route_violations(metrics):
    """Violation count that detailed routing left, from its metrics file."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in the routing metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} is {value!r}")
    return value


def design_size(metrics):
    """Placed cells without fill, their area and the core area."""
    keys = ("finish__design__instance__count", "finish__design__instance__area",
            "finish__design__core__area")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the final metrics")
    return tuple(metrics[key] for key in keys)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run_flow(root, flow_dir, cores):
    environment = dict(os.environ, NUM_CORES=str(cores))
    with open(flow_dir / "flow.log", "w") as log:
        # The flow runs in a session of its own, so that a time-out also
        # stops the make, Yosys and OpenROAD processes below the script.
        flow = subprocess.Popen(["sh", str(root / FLOW_SCRIPT), str(flow_dir)], cwd=root, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = flow.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.wait()
            raise
    if returncode != 0:
        raise FlowError(f"the flow exited with {returncode}, see {flow_dir / 'flow.log'}")


def corner_slack(root, flow_dir, corner):
    results = flow_dir / RESULTS
    environment = dict(os.environ,
                       ESCAT_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / LIBERTY[corner]),
                       ESCAT_ODB=str(results / "6_final.odb"),
                       ESCAT_FINAL_SDC=str(results / "6_final.sdc"),
                       ESCAT_SPEF=str(results / "6_final.spef"))
    for name in ("ESCAT_ODB", "ESCAT_FINAL_SDC", "ESCAT_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / SLACK_SCRIPT)],
                            cwd=flow_dir, env=environment, capture_output=True, text=True,
                            timeout=SLACK_TIMEOUT_S)
    output = result.stdout + result.stderr
    (flow_dir / f"slack_{corner}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\[ERROR", output, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {flow_dir / f'slack_{corner}.log'}")
    return parse_worst_slack(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock flow on escat_dig and print its figures.")
    parser.add_argument("--read", metavar="DIR", help="read a finished flow in DIR instead of running one")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow")
    args = parser.parse_args(argv)

    root = Path.cwd()
    if args.read:
        flow_dir = Path(args.read).resolve()
    else:
        flow_dir = Path(os.environ.get("SIGNOFF_DIR", "build/logic_flow")).resolve() / "flow"
        flow_dir.mkdir(parents=True, exist_ok=True)

    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        if not args.read:
            start = time.monotonic()
            run_flow(root, flow_dir, args.cores)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"flow took {time.monotonic() - start:.0f} s of wall time and "
                  f"{usage.ru_utime + usage.ru_stime:.0f} CPU-s")
        by_corner = {corner: corner_slack(root, flow_dir, corner) for corner in LIBERTY}
        worst = worst_over_corners(by_corner)
        violations = route_violations(read_json(flow_dir / LOGS / "5_2_route.json"))
        cells, cell_area, core_area = design_size(read_json(flow_dir / LOGS / "6_report.json"))
    except (OSError, FlowError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, slacks in by_corner.items():
        print(f"{corner}: setup slack {slacks['setup']:.4f} ns, hold slack {slacks['hold']:.4f} ns")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
