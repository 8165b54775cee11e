# ============================================================================
# model_run.py  Icarus runs of the modulator model
# ============================================================================

import re
import subprocess
from pathlib import Path

MODEL = Path("model/escat_modulator.sv")
TOPS = {
    "words": (Path("rtl/escat_dig.sv"), Path("benches/model_top.sv")),
    "count": (Path("benches/model_count_top.sv"),),
}
TIMEOUT_S = 300
FAILED = re.compile(r"^(error|fatal|\s*error)\b|\$fatal|FATAL", re.I | re.M)


class ModelRunError(RuntimeError):
    pass


def compile_model(run_dir, top):
    """iverilog of the model with one of the tops; the program lands in run_dir."""
    sources = [MODEL, *TOPS[top]]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ModelRunError(f"missing sources: {', '.join(missing)}")
    program = Path(run_dir) / f"model_{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(Path.cwd() / p) for p in sources)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not program.is_file():
        raise ModelRunError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return program


def run_model(run_dir, program, params_file, plusargs, log_name):
    """One vvp run; its output is kept under log_name and returned."""
    command = ["vvp", "-n", str(program), f"+params={params_file}", *plusargs]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"vvp ran past {TIMEOUT_S} s with {' '.join(plusargs)}") from None
    log = result.stdout + result.stderr
    (Path(run_dir) / log_name).write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise ModelRunError(f"the model run failed, see {log_name}")
    return log


def read_words(log, expected):
    """Words printed as 'word N VALUE', in order, exactly `expected` of them."""
    words = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["word"]:
            continue
        if len(fields) != 3:
            raise ModelRunError(f"unreadable word line: {line}")
        try:
            index, value = int(fields[1]), int(fields[2])
        except ValueError:
            raise ModelRunError(f"unreadable word line: {line}") from None
        if index != len(words):
            raise ModelRunError(f"word {index} arrived as number {len(words)}")
        words.append(value)
    if len(words) != expected:
        raise ModelRunError(f"{len(words)} words, {expected} expected")
    return words
