# ============================================================================
# logic_bench.py  Icarus run of the escat_dig bench
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/escat_dig.sv", "model/escat_modulator.sv", "benches/logic_bench.sv")
PARAMS = "tests/cases/model/tt_27c.params"
FIGURES = ("failures", "unknown_outputs")
SHOWN_FAILURES = 20

# The bench takes about 3 s of CPU time; compilation about 1 s.
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 120


class LogicBenchError(ValueError):
    pass


def parse_figures(log):
    """Each figure exactly once, as "name = count" on a line of its own."""
    found = {}
    for line in log.splitlines():
        for name in FIGURES:
            if not re.match(rf"\s*{name}\b", line):
                continue
            match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
            if not match:
                raise LogicBenchError(f"garbled line {line.strip()!r}")
            if name in found:
                raise LogicBenchError(f"{name} is printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicBenchError(f"no {', '.join(missing)} in the bench's log")
    return found


def run(command, work, log_name, timeout):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (work / log_name).write_text(output)
    if result.returncode != 0:
        raise LogicBenchError(f"{command[0]} exited with {result.returncode}, see {work / log_name}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run the escat_dig bench in Icarus.")
    parser.add_argument("--model", default=SOURCES[1], help="modulator model source")
    parser.add_argument("--params", default=PARAMS, help="model parameter file")
    parser.add_argument("--rtl", default=SOURCES[0], help="escat_dig source")
    args = parser.parse_args(argv)

    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(root / path) for path in (args.rtl, args.model, SOURCES[2])]
    params = root / args.params

    try:
        if not params.is_file():
            raise LogicBenchError(f"no parameter file {args.params}")
        run(["iverilog", "-g2012", "-o", "logic_bench.vvp", *sources], work, "compile.log",
            COMPILE_TIMEOUT_S)
        log = run(["vvp", "-n", "logic_bench.vvp", f"+params={params}"], work, "logic_bench.log",
                  RUN_TIMEOUT_S)
        figures = parse_figures(log)
    except (OSError, LogicBenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
