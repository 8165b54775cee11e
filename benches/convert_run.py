# ============================================================================
# convert_run.py  Conversion deck with reruns on a shifted grid
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from benches import convert_post

DECK = Path("benches/convert.sp")
TOP = Path("spice/escat_afe.spice")
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

# Time step and step limit of each attempt. ngspice's stops at clock edges
# follow the time grid, not the circuit, so a stopped run is started again
# from reset on another grid. The first grid is the deck's own.
GRIDS = (("20n", "0.25u"), ("17n", "0.24u"), ("23n", "0.26u"))
ATTEMPT_TIMEOUT_S = 1800
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class ConvertRunError(RuntimeError):
    pass


def attempt_deck(deck, header, netlist, root, grid):
    """The convert deck with signoff's header and cells, on one time grid."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ConvertRunError(f"{DECK} has no title line")
    if len(TRAN.findall(deck)) != 1:
        raise ConvertRunError(f"{DECK} must hold exactly one tran line")
    top = f".include {root / TOP}"
    if ".include spice/escat_afe.spice" not in deck:
        raise ConvertRunError(f"{DECK} does not include {TOP}")

    body = "\n".join(lines[1:])
    body = body.replace(".include spice/escat_afe.spice", top)
    body = body.replace("$ROOT", str(root))
    step, limit = grid
    body = TRAN.sub(lambda match: f"tran {step} {match.group(2)} {match.group(3)} {limit}", body)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, ""])


def stopped(log):
    return bool(STOPPED.search(log))


def run_attempts(deck, header, netlist, root, run_dir, grids=GRIDS, timeout=ATTEMPT_TIMEOUT_S):
    """Run the deck until one attempt ends without a stop, and return its number."""
    for attempt, grid in enumerate(grids, start=1):
        name = f"convert_{attempt}"
        (run_dir / f"{name}.sp").write_text(attempt_deck(deck, header, netlist, root, grid))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                                text=True, timeout=timeout)
        log = result.stdout + result.stderr
        (run_dir / f"{name}.log").write_text(log)
        if result.returncode == 0 and not stopped(log):
            return attempt
        print(f"attempt {attempt} on the grid {grid[0]}, {grid[1]} stopped, see {name}.log")
    raise ConvertRunError(f"ngspice stopped on every one of {len(grids)} grids")


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        deck = DECK.read_text()
        attempt = run_attempts(deck, header, netlist, Path.cwd(), run_dir)
    except (OSError, ConvertRunError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"attempts = {attempt}")
    return convert_post.main()


if __name__ == "__main__":
    sys.exit(main())
