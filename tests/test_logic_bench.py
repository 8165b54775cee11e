# ============================================================================
# test_logic_bench.py  Log reading of the escat_dig bench runner
# ============================================================================

import pytest

from benches import logic_bench
from benches.logic_bench import LogicBenchError, parse_figures

KNOWN_LOG = """\
word on edge 130:    fast 862a00
FAIL cycle 129: done without a full window
fast_words = 15
precise_words = 5
failures = 3
unknown_outputs = 0
../../benches/logic_bench.sv:351: $finish called at 82787500000 (1ps)
"""


def test_known_log():
    assert parse_figures(KNOWN_LOG) == {"failures": 3, "unknown_outputs": 0}


def test_counts_in_both_places():
    log = KNOWN_LOG.replace("failures = 3", "failures = 0").replace("unknown_outputs = 0", "unknown_outputs = 7")
    assert parse_figures(log) == {"failures": 0, "unknown_outputs": 7}


@pytest.mark.parametrize("name", ["failures", "unknown_outputs"])
def test_missing_line_fails(name):
    log = "\n".join(line for line in KNOWN_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(LogicBenchError, match=name):
        parse_figures(log)


@pytest.mark.parametrize("line", ["failures = x3", "failures = -1", "failures = 3.5", "failures 3",
                                  "unknown_outputs = ", "unknown_outputs = 0 0"])
def test_garbled_line_fails(line):
    name = line.split()[0]
    log = "\n".join(line if text.startswith(name) else text for text in KNOWN_LOG.splitlines())
    with pytest.raises(LogicBenchError, match="garbled"):
        parse_figures(log)


def test_repeated_line_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        parse_figures(KNOWN_LOG + "failures = 0\n")


def test_empty_log_fails():
    with pytest.raises(LogicBenchError):
        parse_figures("")


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    params = tmp_path / "model.params"
    params.write_text("name 1\n")
    assert logic_bench.main(["--model", str(tmp_path / "absent.sv"), "--params", str(params)]) == 1
    assert "error" in capsys.readouterr().err
