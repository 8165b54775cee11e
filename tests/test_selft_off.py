# ============================================================================
# test_selft_off.py  selft=0 on the extracted core's npn
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "layout" / "selft_off.py"
SPEC = importlib.util.spec_from_file_location("selft_off", PATH)
selft_off = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(selft_off)

NETLIST = """.subckt escat_frontend VDD VSS
X1 ba ba VSS VSS npn13g2 nx=1
X2 bb bb VSS VSS
+ npn13g2 nx=1
X3 pc1 vg VDD VDD sg13_hv_pmos w=3u l=15u
C1 ba VSS 1.5f
.ends escat_frontend
"""


def test_every_npn_gets_selft_and_nothing_else_changes():
    text, count = selft_off.switch_off(NETLIST)
    assert count == 2
    assert "X1 ba ba VSS VSS npn13g2 nx=1 selft=0\n" in text
    assert "+ npn13g2 nx=1 selft=0\n" in text
    removed = text.replace(" selft=0", "")
    assert removed == NETLIST


def test_an_npn_that_already_sets_selft_fails():
    with pytest.raises(ValueError, match="X1"):
        selft_off.switch_off(NETLIST.replace("npn13g2 nx=1\nX2", "npn13g2 nx=1 selft=1\nX2"))


def test_a_netlist_without_npn_fails(tmp_path, monkeypatch):
    source = tmp_path / "core.spice"
    source.write_text(".subckt a VDD\n.ends a\n")
    monkeypatch.setattr("sys.argv", ["selft_off.py", str(source), str(tmp_path / "out.spice")])
    assert selft_off.main() == 1
    assert not (tmp_path / "out.spice").exists()
