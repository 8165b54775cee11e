# ============================================================================
# test_headroom.py  Current-source search and margin selection
# ============================================================================

from pathlib import Path

import pytest

from escat import headroom

CASES = Path(__file__).parent / "cases" / "headroom"


def sources_of(name):
    ports, body = headroom.subckt_body((CASES / name).read_text(), headroom.FRONTEND)
    return ports, headroom.current_sources(headroom.pmos_devices(body))


def test_known_front_end_gives_every_unit_and_cascode():
    ports, sources = sources_of("frontend_ok.spice")
    assert ports[:3] == ["VDD", "VSS", "VG"]
    # 14 units and cascodes, the cascode-bias unit and the keep-alive unit with its cascode
    assert len(sources) == 31
    units = sorted(s.index for s in sources if s.role == "unit")
    assert units == [0] + list(range(1, 15)) + [16]
    unit3 = next(s.device for s in sources if s.role == "unit" and s.index == 3)
    assert (unit3.drain, unit3.gate, unit3.source) == ("pc3", "vg", "vdd")
    # the diode that makes VCASP and the NMOS switch are not current sources
    assert not any(s.device.name in ("xmp1", "xmn1") for s in sources)
    assert any(s.device.name == "xmu15" for s in sources)


@pytest.mark.parametrize("name, message", [
    ("frontend_swapped.spice", "mirror unit xmu3"),
    ("frontend_cascode_swapped.spice", "cascode xmc9"),
    ("frontend_missing.spice", "no unit 14"),
])
def test_broken_front_end_fails(name, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        sources_of(name)


def test_missing_subcircuit_fails():
    with pytest.raises(headroom.HeadroomError, match="no subcircuit"):
        headroom.subckt_body("* empty\n", headroom.FRONTEND)


def test_worst_picks_the_least_in_both_orders():
    assert headroom.worst({("000", "xmu1"): 0.30, ("101", "xmc2"): 0.12}) == (0.12, ("101", "xmc2"))
    assert headroom.worst({("101", "xmc2"): 0.12, ("000", "xmu1"): 0.30}) == (0.12, ("101", "xmc2"))
    assert headroom.worst({("000", "xmu1"): -0.05, ("001", "xmu1"): 0.2})[0] == -0.05


def test_worst_of_nothing_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.worst({})


def test_deck_probes_each_source_in_every_state():
    ports, sources = sources_of("frontend_ok.spice")
    text = headroom.deck("header.spice", ["cells.spice"], [p.lower() for p in ports], sources)
    assert text.count("\ntran 1u 200u 0 2u\n") == 8
    assert "(v(vdd)-v(xfe.pc1)-@n.xfe.xmu1.nsg13_hv_pmos[vdss])[last]" in text
    assert "(v(xfe.pc1)-v(xfe.pd1)-@n.xfe.xmc1.nsg13_hv_pmos[vdss])[last]" in text
    assert "@n.xfe.xmc1.nsg13_hv_pmos[vdss]" in text.split(".save")[1].splitlines()[0]


def test_margins_are_parsed_and_checked():
    _, sources = sources_of("frontend_ok.spice")
    lines = [f"margin {sw}{bs}{ch} {s.device.name} 0.25" for sw, bs, ch in headroom.STATES for s in sources]
    margins = headroom.parse_margins("\n".join(lines), sources)
    assert len(margins) == 8 * 31
    with pytest.raises(headroom.HeadroomError, match="not printed"):
        headroom.parse_margins("\n".join(lines[:-1]), sources)
    with pytest.raises(headroom.HeadroomError, match="unreadable"):
        headroom.parse_margins("\n".join(lines[:-1] + [lines[-1].replace("0.25", "$&margin27")]), sources)
