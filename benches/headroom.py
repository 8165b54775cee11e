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
BENCH_NETS = {"vdd": "vdd", "vss": "0", "vg": "vg", "swh": "swh", "swhb": "swhb", "bsh": "bsh",
              "bshb": "bshb", "vbeh": "vbeh", "vr1": "vr1", "x": "x"}


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    diffusion: frozenset    # the two diffusion nets, in no order
    gate: str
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
        devices.append(Device(words[0].lower(), frozenset((drain, source)), gate, models[0].lower()))
    return devices


def instance_nets(ports):
    """The bench's net on each port of the front end, by port name."""
    ports = [port.lower() for port in ports]
    unknown = [port for port in ports if port not in BENCH_NETS]
    missing = [port for port in BENCH_NETS if port not in ports]
    if unknown or missing or len(set(ports)) != len(ports):
        raise HeadroomError(f"front-end ports do not match: unknown {unknown}, missing {missing}")
    return [BENCH_NETS[port] for port in ports]


# ----------------------------------------------------------------------------
# Current sources by their labelled nets
# ----------------------------------------------------------------------------

def current_sources(devices, units=UNITS):
    """Every PMOS fed from VG (units) or VCASP (cascodes), matched by its pair of diffusion nets.

    An extractor may name either diffusion the source, so the pair is taken in
    no order and the device is oriented later by its solved voltages. Units 1
    to `units` ({VDD, PCk}) and their cascodes ({PCk, PDk}) must all be there.
    Other sources from VG, such as the cascode bias and the dumper keep-alive,
    are judged too. The VCASP diode is not a current source.
    """
    sources = []
    for device in devices:
        nets = device.diffusion
        if device.gate == "vg":
            if "vdd" not in nets or len(nets) != 2:
                raise HeadroomError(f"mirror unit {device.name} has diffusion nets {sorted(nets)}")
            (other,) = nets - {"vdd"}
            unit = re.fullmatch(r"pc(\d+)", other)
            sources.append(Source(device, "unit", int(unit.group(1)) if unit else 0))
        elif device.gate == "vcasp" and "vcasp" not in nets:
            indices = {re.fullmatch(r"p([cd])(\d+)", net) for net in nets}
            kinds = {(match.group(1), match.group(2)) for match in indices if match}
            numbers = {number for _, number in kinds}
            if {kind for kind, _ in kinds} != {"c", "d"} or len(numbers) != 1:
                raise HeadroomError(f"cascode {device.name} has diffusion nets {sorted(nets)}")
            sources.append(Source(device, "cascode", int(numbers.pop())))
    for role, index in itertools.product(("unit", "cascode"), range(1, units + 1)):
        if not any(s.role == role and s.index == index for s in sources):
            raise HeadroomError(f"no {role} {index} found among the front end's PMOS devices")
    return sources


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

STATES = [(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0),
          (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0)]    # swap, bs, chopper in Gray order
LOOP_LIMIT = 0.02                                      # V, well above A1's raw offset
SETTLE_LIMIT = 0.002                                   # V of VG over the last 10 us of a state
RAMPS_US = (10, 13, 17)                                # one supply ramp an attempt
FIRST_US = 50                                          # ramp and start-up in the first state
HOLD_US = 25                                           # each later state


def node(net, ports):
    net = net.lower()
    return BENCH_NETS[net] if net in [port.lower() for port in ports] else f"xfe.{net}"


def probe(device):
    # the kit's MOS is a subcircuit around one PSP instance named after the model
    return f"@n.xfe.{device.name}.n{device.model}[vdss]"


def state_ends_us():
    return [FIRST_US + HOLD_US * k for k in range(len(STATES))]


def control_source(name, net, bit, inverted=False):
    """A PWL control that steps through the states, with 100 ns edges."""
    level = lambda state: (1 - state[bit]) if inverted else state[bit]
    points = [f"0 {{{level(STATES[0])}*vdd}}"]
    for previous, state, start in zip(STATES, STATES[1:], state_ends_us()):
        if level(state) != level(previous):
            points.append(f"{start}u {{{level(previous)}*vdd}} {start + 0.1:g}u {{{level(state)}*vdd}}")
    return f"{name} {net} 0 PWL({' '.join(points)})"


def deck(header, includes, ports, sources, ramp_us=RAMPS_US[0]):
    """One transient from a supply ramp through every swap, BS and chopper state.

    A transient is used in place of an operating point because the OP of the
    self-biased loops does not converge in every mismatch sample. int1 is held
    in reset, where it does not hold X, so BS = 0 is taken with both DAC
    switches closed as the comparator holds them in reset: the DAC units then
    run into X resting on the dumper, within a few mV of V_BEH. Each state is
    judged at its last point, where the deck prints each diffusion net's
    voltage, each source's V_DSAT, the A1 input difference, VG 10 us earlier,
    and the time that the run reached.
    """
    nets = sorted({net for s in sources for net in s.device.diffusion})
    probes = sorted({probe(s.device) for s in sources})
    saves = [f"v({node(net, ports)})" for net in nets] + ["v(vr1)", "v(vbeh)", "v(vg)"] + probes
    stop = state_ends_us()[-1]
    lines = [
        "* headroom of the front-end current sources",
        f".include {header}",
        *(f".include {path}" for path in includes),
        f"Vdd   vdd  0 PWL(0 0 {ramp_us}u {{vdd}})",
        control_source("Vswh ", "swh ", 0),
        control_source("Vswhb", "swhb", 0, inverted=True),
        "Vbsh  bsh  0 {vdd}",
        control_source("Vbshb", "bshb", 1, inverted=True),
        control_source("Vch  ", "ch  ", 2),
        control_source("Vchb ", "chb ", 2, inverted=True),
        "Vrst  rsth  0 {vdd}",
        "Vrstb rsthb 0 0",
        "xbias vdd 0 ib_a1 ib_a2 ib_int2 vref escat_bias",
        f"xfe {' '.join(instance_nets(ports))} {FRONTEND}",
        "xa1 vdd 0 vr1 vbeh vg ib_a1 ch chb escat_biasamp",
        "xint1 vdd 0 vbeh x out1 vref ib_a2 rsth rsthb escat_int1",
        "xmload ib_int2 ib_int2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u",
        "* the npn stops the run near zero current early in the ramp without these",
        ".option method=gear reltol=1e-4 itl4=100 gmin=1e-10",
        ".save " + " ".join(saves),
        ".control",
        f"tran 1u {stop}u 0 2u",
        "let stop_us = time[length(time) - 1]*1e6",
        'echo "done $&stop_us"',
    ]
    for state, end in zip(STATES, state_ends_us()):
        name = "".join(str(bit) for bit in state)
        at = f"at={end - 0.5:g}u"
        # names carry the state, because a failed measure keeps its old value
        lines += [f"meas tran ge{name} find v(vg) at={end - 10.5:g}u", f"meas tran gl{name} find v(vg) {at}",
                  f"meas tran r{name} find v(vr1) {at}", f"meas tran b{name} find v(vbeh) {at}",
                  f'echo "loop {name} input $&r{name} $&b{name}"',
                  f'echo "settle {name} vg $&ge{name} $&gl{name}"']
        for number, net in enumerate(nets):
            lines += [f"meas tran v{number}s{name} find v({node(net, ports)}) {at}",
                      f'echo "node {name} {net} $&v{number}s{name}"']
        for number, s in enumerate(sources):
            lines += [f"meas tran d{number}s{name} find {probe(s.device)} {at}",
                      f'echo "vdsat {name} {s.device.name} $&d{number}s{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def finished(log):
    """Whether the transient reached its stop time; a run that stopped is tried again on another ramp."""
    stop = state_ends_us()[-1]
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "done":
            try:
                return float(words[1]) >= stop * (1 - 1e-6)
            except ValueError:
                return False
    return False


def parse_margins(log, sources):
    """V_SD - V_DSAT of every source in every state, each oriented by its solved voltages.

    A state whose A1 input difference is larger than LOOP_LIMIT has no
    regulating I_P loop, and its margins would judge a front end that is off.
    One whose VG still moves by more than SETTLE_LIMIT has not settled.
    """
    voltages, saturation, loop, settle = {}, {}, {}, {}
    for line in log.splitlines():
        words = line.split()
        try:
            if len(words) == 4 and words[0] in ("node", "vdsat"):
                (voltages if words[0] == "node" else saturation)[(words[1], words[2])] = float(words[3])
            elif len(words) == 5 and words[0] in ("loop", "settle"):
                (loop if words[0] == "loop" else settle)[words[1]] = float(words[3]) - float(words[4])
        except ValueError:
            raise HeadroomError(f"unreadable line: {line}") from None
    margins = {}
    for sw, bs, ch in STATES:
        state = f"{sw}{bs}{ch}"
        if state not in loop or state not in settle:
            raise HeadroomError(f"the A1 input or VG was not printed in state {state}")
        if abs(loop[state]) > LOOP_LIMIT:
            raise HeadroomError(f"the I_P loop does not regulate in state {state}: VR1 - VBEH is {1000 * loop[state]:.1f} mV")
        if abs(settle[state]) > SETTLE_LIMIT:
            raise HeadroomError(f"VG has not settled in state {state}: it moved {1000 * settle[state]:.1f} mV")
        for s in sources:
            keys = [(state, net) for net in sorted(s.device.diffusion)]
            if any(key not in voltages for key in keys) or (state, s.device.name) not in saturation:
                raise HeadroomError(f"values were not printed for {s.device.name} in state {state}")
            high, low = sorted((voltages[key] for key in keys), reverse=True)
            margins[(state, s.device.name)] = high - low - saturation[(state, s.device.name)]
    return margins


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
        sources = current_sources(pmos_devices(body))
        includes = [str(netlist_path)]
        for cell in SUPPORT_CELLS:
            if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.IGNORECASE | re.MULTILINE):
                includes.append(str(Path.cwd() / "spice" / f"{cell}.spice"))
        for attempt, ramp in enumerate(RAMPS_US, start=1):
            name = f"headroom_{attempt}"
            (run_dir / f"{name}.sp").write_text(deck(header, includes, ports, sources, ramp))
            result = subprocess.run(
                ["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True, timeout=600
            )
            output = result.stdout + result.stderr
            (run_dir / f"{name}.log").write_text(output)
            if finished(output):
                break
        print(f"attempts = {attempt}")
        if not finished(output):
            raise HeadroomError("the transient stopped in ngspice on every ramp, see headroom_*.log")
        margins = parse_margins(output, sources)
        value, (state, device) = worst(margins)
    except (OSError, HeadroomError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"least margin at swap, bs, chopper {state[0]} {state[1]} {state[2]}, device {device}")
    print(f"margin_mv = {1000 * value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
