# ============================================================================
# test_headroom.py  Current-source search and margin selection
# ============================================================================

import itertools
from pathlib import Path

import pytest

from benches import headroom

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
    assert (unit3.diffusion, unit3.gate) == (frozenset(("pc3", "vdd")), "vg")
    # the diode that makes VCASP and the NMOS switch are not current sources
    assert not any(s.device.name in ("xmp1", "xmn1") for s in sources)
    assert any(s.device.name == "xmu15" for s in sources)


@pytest.mark.parametrize("name", ["frontend_swapped.spice", "frontend_cascode_swapped.spice"])
def test_reversed_device_is_the_same_source(name):
    _, known = sources_of("frontend_ok.spice")
    _, reversed_sources = sources_of(name)
    assert reversed_sources == known


@pytest.mark.parametrize("name, message", [
    ("frontend_unit_off_vdd.spice", "mirror unit xmu3"),
    ("frontend_cascode_crossed.spice", "cascode xmc9"),
    ("frontend_missing.spice", "no unit 14"),
])
def test_broken_front_end_fails(name, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        sources_of(name)


def test_missing_subcircuit_fails():
    with pytest.raises(headroom.HeadroomError, match="no subcircuit"):
        headroom.subckt_body("* empty\n", headroom.FRONTEND)


def test_ports_are_mapped_by_name():
    ports, sources = sources_of("frontend_ok.spice")
    permuted, permuted_sources = sources_of("frontend_permuted.spice")
    assert permuted_sources == sources

    def instance(port_list):
        line = next(l for l in headroom.deck("h", [], port_list, sources).splitlines() if l.startswith("xfe "))
        return dict(zip((p.lower() for p in port_list), line.split()[1:-1]))

    assert instance(permuted) == instance(ports)
    assert instance(permuted)["vss"] == "0" and instance(permuted)["x"] == "x" and instance(permuted)["vg"] == "vg"
    line = next(l for l in headroom.deck("h", [], permuted, sources).splitlines() if l.startswith("xfe "))
    assert line.split()[1:4] == ["x", "vr1", "vbeh"]


def test_renamed_port_fails():
    ports, sources = sources_of("frontend_port_renamed.spice")
    with pytest.raises(headroom.HeadroomError, match="vbe"):
        headroom.deck("h", [], ports, sources)


def test_worst_picks_the_least_in_both_orders():
    assert headroom.worst({("000", "xmu1"): 0.30, ("101", "xmc2"): 0.12}) == (0.12, ("101", "xmc2"))
    assert headroom.worst({("101", "xmc2"): 0.12, ("000", "xmu1"): 0.30}) == (0.12, ("101", "xmc2"))
    assert headroom.worst({("000", "xmu1"): -0.05, ("001", "xmu1"): 0.2})[0] == -0.05


def test_worst_of_nothing_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.worst({})


def test_deck_probes_each_source_in_every_state():
    ports, sources = sources_of("frontend_ok.spice")
    text = headroom.deck("header.spice", ["cells.spice"], ports, sources, ramp_us=13)
    assert text.count("\ntran ") == 1 and "\ntran 1u 225u 0 2u\n" in text
    assert "PWL(0 0 13u {vdd})" in text
    assert "Vbsh  bsh  0 {vdd}" in text
    assert 'echo "node 000 pc1 $&' in text and 'echo "node 100 pd14 $&' in text
    assert "find @n.xfe.xmc1.nsg13_hv_pmos[vdss] at=49.5u" in text
    assert "find v(vg) at=214.5u" in text
    saved = text.split(".save")[1].splitlines()[0]
    assert "v(xfe.pc1)" in saved and "v(vdd)" in saved and "@n.xfe.xmc1.nsg13_hv_pmos[vdss]" in saved


def test_states_step_one_control_at_a_time():
    assert sorted(headroom.STATES) == sorted(itertools.product((0, 1), repeat=3))
    for before, after in zip(headroom.STATES, headroom.STATES[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1
    swap = headroom.control_source("Vswh", "swh", 0)
    assert swap == "Vswh swh 0 PWL(0 {0*vdd} 125u {0*vdd} 125.1u {1*vdd})"
    chopper_bar = headroom.control_source("Vchb", "chb", 2, inverted=True)
    assert chopper_bar.startswith("Vchb chb 0 PWL(0 {1*vdd} 50u {1*vdd} 50.1u {0*vdd} 100u {0*vdd} 100.1u {1*vdd}")


def test_a_run_is_finished_only_at_its_stop():
    assert headroom.finished("...\ndone 225\n")
    assert not headroom.finished("done 64.6\n")
    assert not headroom.finished("done $&stop_us\n")
    assert not headroom.finished("no such line\n")


def log_of(sources, vdd=2.5, unit_drain=2.0, cascode_drain=1.2, vdsat=0.15, loop=(0.752, 0.7515), vg=(1.4, 1.4)):
    """A log with every unit drain at unit_drain and every cascode drain at cascode_drain."""
    lines = ["done 225"]
    for sw, bs, ch in headroom.STATES:
        state = f"{sw}{bs}{ch}"
        lines += [f"loop {state} input {loop[0]} {loop[1]}", f"settle {state} vg {vg[0]} {vg[1]}"]
        nets = sorted({net for s in sources for net in s.device.diffusion})
        for net in nets:
            value = vdd if net == "vdd" else unit_drain if net.startswith("pc") or net == "nb" else cascode_drain
            lines.append(f"node {state} {net} {value}")
        lines += [f"vdsat {state} {s.device.name} {vdsat}" for s in sources]
    return "\n".join(lines)


def test_margins_have_a_known_value():
    _, sources = sources_of("frontend_ok.spice")
    margins = headroom.parse_margins(log_of(sources), sources)
    assert len(margins) == 8 * 31
    assert margins[("000", "xmu3")] == pytest.approx(2.5 - 2.0 - 0.15)
    assert margins[("111", "xmc3")] == pytest.approx(2.0 - 1.2 - 0.15)
    assert headroom.worst(margins)[0] == pytest.approx(0.35)


@pytest.mark.parametrize("name, device", [("frontend_swapped.spice", "xmu3"), ("frontend_cascode_swapped.spice", "xmc9")])
def test_reversed_device_gives_the_same_margin(name, device):
    _, known = sources_of("frontend_ok.spice")
    _, reversed_sources = sources_of(name)
    log = log_of(known, unit_drain=1.9, cascode_drain=1.4, vdsat=0.2)
    expected = headroom.parse_margins(log, known)
    found = headroom.parse_margins(log, reversed_sources)
    assert found[("010", device)] == pytest.approx(expected[("010", device)])
    assert found[("010", device)] > 0
    assert found == pytest.approx(expected)


def test_margins_are_parsed_and_checked():
    _, sources = sources_of("frontend_ok.spice")
    lines = log_of(sources).splitlines()
    with pytest.raises(headroom.HeadroomError, match="not printed"):
        headroom.parse_margins("\n".join(lines[:-1]), sources)
    with pytest.raises(headroom.HeadroomError, match="not printed"):
        headroom.parse_margins("\n".join(line for line in lines if " pd9 " not in line), sources)
    with pytest.raises(headroom.HeadroomError, match="unreadable"):
        headroom.parse_margins("\n".join(lines[:-1] + [lines[-1].replace("0.15", "$&s30")]), sources)


@pytest.mark.parametrize("loop", [(0.62, 0.55), (0.55, 0.62)])
def test_a_loop_that_does_not_regulate_fails(loop):
    _, sources = sources_of("frontend_ok.spice")
    with pytest.raises(headroom.HeadroomError, match="does not regulate"):
        headroom.parse_margins(log_of(sources, loop=loop), sources)
    assert headroom.parse_margins(log_of(sources, loop=(loop[0], loop[0] + 0.015)), sources)


def test_a_loop_that_has_not_settled_fails():
    _, sources = sources_of("frontend_ok.spice")
    with pytest.raises(headroom.HeadroomError, match="not settled"):
        headroom.parse_margins(log_of(sources, vg=(1.47, 1.93)), sources)
    with pytest.raises(headroom.HeadroomError, match="not settled"):
        headroom.parse_margins(log_of(sources, vg=(1.93, 1.47)), sources)


def test_main_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_main_fails_on_a_netlist_without_the_front_end(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt escat_bias VDD VSS\n.ends escat_bias\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert headroom.main() == 1
    assert "no subcircuit escat_frontend" in capsys.readouterr().err
