# ============================================================================
# headroom.py  Least saturation margin of the front-end current sources
# ============================================================================

import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

UNITS = 14
FRONTEND = "escat_frontend"
SUPPORT_CELLS = ("escat_bias", "escat_biasamp", "escat_int1")
PMOS_MODELS = ("sg13_hv_pmos",)


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


@dataclass(frozen=True)
class Source:
    device: Device
    role: str       # unit or cascode
    index: int


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """Ports and body lines of one subcircuit, by name, case-insensitive."""
    ports, body, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise HeadroomError(f"{name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise HeadroomError(f"no subcircuit {name} in the netlist")
    return ports, body


def pmos_devices(body):
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        models = [word for word in words[5:] if word.lower() in PMOS_MODELS]
        if len(words) < 6 or not models:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        devices.append(Device(words[0].lower(), drain, gate, source, models[0].lower()))
    return devices


# ----------------------------------------------------------------------------
# Current sources by their labelled nets
# ----------------------------------------------------------------------------

def current_sources(devices, units=UNITS):
    """Every PMOS fed from VG (units) or VCASP (cascodes), each checked for orientation.

    Units 1 to `units` (drain PCk) and their cascodes (PCk to PDk) must all be
    there. Other sources from VG, such as the cascode bias and the dumper
    keep-alive, are judged too. The VCASP diode is not a current source.
    """
    sources = []
    for device in devices:
        unit = re.fullmatch(r"pc(\d+)", device.drain)
        if device.gate == "vg":
            if device.source != "vdd":
                raise HeadroomError(f"mirror unit {device.name} has drain {device.drain} and source {device.source}")
            sources.append(Source(device, "unit", int(unit.group(1)) if unit else 0))
        elif device.gate == "vcasp" and device.drain != "vcasp":
            cascode = re.fullmatch(r"pd(\d+)", device.drain)
            source_net = re.fullmatch(r"pc(\d+)", device.source)
            if not (cascode and source_net and source_net.group(1) == cascode.group(1)):
                raise HeadroomError(f"cascode {device.name} has drain {device.drain} and source {device.source}")
            sources.append(Source(device, "cascode", int(cascode.group(1))))
    for role, index in itertools.product(("unit", "cascode"), range(1, units + 1)):
        if not any(s.role == role and s.index == index for s in sources):
            raise HeadroomError(f"no {role} {index} found among the front end's PMOS devices")
    return sources


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

STATES = list(itertools.product((0, 1), repeat=3))    # swap, bs, chopper


def node(net, ports, top_nets):
    return top_nets[ports.index(net)] if net in ports else f"xfe.{net}"


def probe(device):
    # the kit's MOS is a subcircuit around one PSP instance named after the model
    return f"@n.xfe.{device.name}.n{device.model}[vdss]"


def deck(header, includes, ports, sources):
    """One transient a state from a supply ramp, judged at its last point.

    A transient is used in place of an operating point because the OP of the
    self-biased loops does not converge in every mismatch sample.
    """
    top_nets = ["vdd", "0", "vg", "swh", "swhb", "bsh", "bshb", "vbeh", "vr1", "x"]
    saves = set()
    lets = []
    for number, s in enumerate(sources):
        d = s.device
        high, low = node(d.source, ports, top_nets), node(d.drain, ports, top_nets)
        saves.update({f"v({high})", f"v({low})", probe(d)})
        lets.append((number, d.name, f"v({high})-v({low})-{probe(d)}"))
    lines = [
        "* headroom of the front-end current sources",
        f".include {header}",
        *(f".include {path}" for path in includes),
        ".param sw=0 bs=0 ch=1",
        "Vdd   vdd  0 PWL(0 0 10u {vdd})",
        "Vswh  swh  0 {sw*vdd}",
        "Vswhb swhb 0 {(1-sw)*vdd}",
        "Vbsh  bsh  0 {bs*vdd}",
        "Vbshb bshb 0 {(1-bs)*vdd}",
        "Vch   ch   0 {ch*vdd}",
        "Vchb  chb  0 {(1-ch)*vdd}",
        "Vrst  rsth  0 {vdd}",
        "Vrstb rsthb 0 0",
        "xbias vdd 0 ib_a1 ib_a2 ib_int2 vref escat_bias",
        f"xfe {' '.join(top_nets)} {FRONTEND}",
        "xa1 vdd 0 vr1 vbeh vg ib_a1 ch chb escat_biasamp",
        "xint1 vdd 0 vbeh x out1 vref ib_a2 rsth rsthb escat_int1",
        "xmload ib_int2 ib_int2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u",
        "* the npn stops the run near zero current early in the ramp without these",
        ".option method=gear reltol=1e-4 itl4=100 gmin=1e-10",
        ".save " + " ".join(sorted(saves)),
        ".control",
    ]
    for sw, bs, ch in STATES:
        lines += [f"alterparam sw={sw}", f"alterparam bs={bs}", f"alterparam ch={ch}", "reset", "tran 1u 200u 0 2u"]
        lines.append("let last = length(time) - 1")
        for number, name, expression in lets:
            lines.append(f"let margin{number} = ({expression})[last]")
            lines.append(f'echo "margin {sw}{bs}{ch} {name} $&margin{number}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_margins(log, sources):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "margin":
            try:
                found[(words[1], words[2])] = float(words[3])
            except ValueError:
                raise HeadroomError(f"unreadable margin line: {line}") from None
    expected = {(f"{sw}{bs}{ch}", s.device.name) for sw, bs, ch in STATES for s in sources}
    missing = expected - set(found)
    if missing:
        raise HeadroomError(f"{len(missing)} margins were not printed, for example {sorted(missing)[0]}")
    return found


def worst(margins):
    """The least margin and where it was found."""
    if not margins:
        raise HeadroomError("no margins to judge")
    key = min(margins, key=lambda k: (margins[k], k))
    return margins[key], key


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        netlist = netlist_path.read_text()
        ports, body = subckt_body(netlist, FRONTEND)
        ports = [port.lower() for port in ports]
        sources = current_sources(pmos_devices(body))
        includes = [str(netlist_path)]
        for cell in SUPPORT_CELLS:
            if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.IGNORECASE | re.MULTILINE):
                includes.append(str(Path.cwd() / "spice" / f"{cell}.spice"))
        (run_dir / "headroom.sp").write_text(deck(header, includes, ports, sources))
        result = subprocess.run(
            ["ngspice", "-b", "headroom.sp"], cwd=run_dir, capture_output=True, text=True, timeout=600
        )
        (run_dir / "headroom.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"error|aborted|no convergence", result.stdout + result.stderr, re.I):
            raise HeadroomError("ngspice reported a failure, see headroom.log")
        margins = parse_margins(result.stdout, sources)
        value, (state, device) = worst(margins)
    except (OSError, HeadroomError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"least margin at swap, bs, chopper {state[0]} {state[1]} {state[2]}, device {device}")
    print(f"margin_mv = {1000 * value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
