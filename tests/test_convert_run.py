# ============================================================================
# test_convert_run.py  Conversion deck assembly and reruns
# ============================================================================

import os
import stat
from pathlib import Path

import pytest

from benches import convert_run

DECK = """* convert: test deck
.include spice/escat_afe.spice
.control
shell iverilog -o escat_dig.vvp $ROOT/rtl/escat_dig.sv
tran 20n 1341u 0 0.25u
.endc
.end
"""


def fake_ngspice(folder, outcomes):
    """An ngspice stand-in that prints one outcome a call, in order."""
    script = folder / "ngspice"
    calls = folder / "calls"
    lines = ["#!/bin/sh", f'n=$(cat {calls} 2>/dev/null || echo 0)', "n=$((n + 1))", f"echo $n > {calls}"]
    for index, outcome in enumerate(outcomes, start=1):
        lines.append(f'[ "$n" = {index} ] && echo "{outcome}" && exit 0')
    lines.append("exit 1")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return calls


def test_deck_takes_header_netlist_and_grid():
    text = convert_run.attempt_deck(DECK, "run/header.spice", "run/cells.spice", Path("project"), ("17n", "0.24u"))
    lines = text.splitlines()
    assert lines[0] == "* convert: test deck"
    assert lines[1:3] == [".include run/header.spice", ".include run/cells.spice"]
    assert ".include project/spice/escat_afe.spice" in lines
    assert "tran 17n 1341u 0 0.24u" in lines
    assert "tran 20n" not in text
    assert "shell iverilog -o escat_dig.vvp project/rtl/escat_dig.sv" in lines


def test_first_grid_is_the_deck_own():
    assert convert_run.GRIDS[0] == ("20n", "0.25u")
    assert len(set(convert_run.GRIDS)) == len(convert_run.GRIDS)


@pytest.mark.parametrize("deck", [
    DECK.replace("* convert: test deck\n", ""),
    DECK.replace("tran 20n 1341u 0 0.25u\n", ""),
    DECK.replace("tran 20n 1341u 0 0.25u\n", "tran 20n 1341u 0 0.25u\ntran 20n 1341u 0 0.25u\n"),
    DECK.replace(".include spice/escat_afe.spice\n", ""),
])
def test_bad_decks_fail(deck):
    with pytest.raises(convert_run.ConvertRunError):
        convert_run.attempt_deck(deck, "h", "n", Path("project"), ("20n", "0.25u"))


def test_stop_messages():
    assert convert_run.stopped("doAnalyses: TRAN:  Timestep too small; time = 1.015e-03")
    assert convert_run.stopped("simulation(s) aborted")
    assert not convert_run.stopped("No. of Data Rows : 18056")


def test_second_grid_after_a_stop(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, ["Error: timestep too small", "No. of Data Rows : 10"])
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert convert_run.run_attempts(DECK, "h", "n", Path("project"), tmp_path) == 2
    assert calls.read_text().strip() == "2"
    assert "tran 17n 1341u 0 0.24u" in (tmp_path / "convert_2.sp").read_text()
    assert "timestep too small" in (tmp_path / "convert_1.log").read_text()


def test_every_grid_stopped_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, ["timestep too small"] * 3)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(convert_run.ConvertRunError, match="every one of 3"):
        convert_run.run_attempts(DECK, "h", "n", Path("project"), tmp_path)


def test_crash_counts_as_a_stop(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, [])
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(convert_run.ConvertRunError):
        convert_run.run_attempts(DECK, "h", "n", Path("project"), tmp_path, grids=(("20n", "0.25u"),))


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert convert_run.main() == 1
    assert "is not set" in capsys.readouterr().err
