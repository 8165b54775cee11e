# ============================================================================
# escat_frontend.py  Layout of the front-end core
# ============================================================================

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

PYCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path.insert(0, str(PYCELLS))
sys.path.insert(0, str(PYCELLS / "pycell4klayout-api" / "source" / "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

TOP = "escat_frontend"
PORTS = ["VDD", "VSS", "VG", "SWH", "SWHB", "BSH", "BSHB", "VBEH", "VR1", "X"]

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m1_text": (8, 25), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3_pin": (30, 2), "m3_text": (30, 25), "via3": (49, 0),
    "m4": (50, 0),
}

WIRE        = 300     # M2 riser, M3 track and M4 spine width
VIA         = 190
PAD         = 310     # M1 landing pad under a Via1
TRACK_PITCH = 600
SPINE_PITCH = 600
GATE_PAD_Y  = 450     # gate contact centre above the active edge
TIE_SPAN    = 30000   # longest stretch of NMOS row between two substrate ties

UNIT    = dict(w=3000, l=15000)
CASCODE = dict(w=4000, l=2000)
SWITCH  = dict(w=2000, l=1000)

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    half = size // 2
    box(cell, name, x - half, y - half, x + size - half, y + size - half)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def um(value):
    return f"{value / 1000:g}u"


# ----------------------------------------------------------------------------
# Tiles
# ----------------------------------------------------------------------------
# A tile is a cell drawn with its pins facing up. Each pin is
# (net, x, y, on_metal2, direction), direction +1 for a riser that leaves
# upwards and -1 for one that leaves downwards.

class Tile:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.texts = []       # (net, x, y) labels on Metal1
        self.psd = None

    def pin(self, net, x, y, metal2=False, direction=1):
        if not metal2:
            square(self.cell, "m1", x, y, PAD)
            square(self.cell, "via1", x, y, VIA)
        self.pins.append((net, x, y, metal2, direction))


def mos(tile, kind, w, l, x, y, source, gate, drain):
    """One kit MOS at (x, y) with its gate contacted above the active."""
    device = pcell(kind, w=um(w), l=um(l), ng=1)
    tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
    centre = x + 340 + l // 2
    width = max(300, min(l, 600))
    box(tile.cell, "poly", centre - width // 2, y + w + 100, centre + width // 2, y + w + 600)
    square(tile.cell, "cont", centre, y + w + GATE_PAD_Y, 160)
    tile.pin(gate, centre, y + w + GATE_PAD_Y)
    if source:
        tile.pin(source, x + 150, y + w - PAD // 2)
    if drain:
        tile.pin(drain, x + l + 530, y + w - PAD // 2)
    return x + l + 680


def unit_pair(name, unit_source, unit_gate, unit_drain, cascode_gate, cascode_drain, strap=None, cascode_source=None):
    """Mirror unit with its cascode to the right, joined by a Metal1 strap."""
    tile = Tile(name)
    end = mos(tile, "pmosHV", UNIT["w"], UNIT["l"], 0, 0, unit_source, unit_gate, None if strap else unit_drain)
    start = end + 600
    end = mos(tile, "pmosHV", CASCODE["w"], CASCODE["l"], start, 0, None if strap else cascode_source,
              cascode_gate, cascode_drain)
    if strap:
        middle = UNIT["w"] // 2
        box(tile.cell, "m1", UNIT["l"] + 450, middle - 150, start + 230, middle + 150)
        tile.texts.append((strap, (UNIT["l"] + start) // 2 + 400, middle))
    box(tile.cell, "psd", -180, -400, end + 180, CASCODE["w"] + 900)
    return tile


def long_pmos(name, w, l, source, gate, drain):
    """Long PMOS with its own well-tie strip along the far side."""
    tile = Tile(name)
    end = mos(tile, "pmosHV", w, l, 0, 0, source, gate, drain)
    box(tile.cell, "psd", -180, -400, end + 180, w + 900)
    tap = pcell("ntap1", w=um(end), l="1u")
    tile.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, -2000)))
    tile.pin("VDD", end // 4, -1500)
    return tile


def nmos_tile(name, w, l, source, gate, drain):
    tile = Tile(name)
    mos(tile, "nmosHV", w, l, 0, 0, source, gate, drain)
    return tile


def tap_tile(name, kind, net):
    tile = Tile(name)
    tap = pcell(kind, w="1u", l="1u")
    tile.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)))
    tile.pin(net, 500, 500)
    return tile


def npn_tile(name, collector, emitter="VSS"):
    """Diode-connected npn13G2: collector and base strapped on the left."""
    tile = Tile(name)
    device = pcell("npn13G2", Nx=1, Ny=1)
    tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 0)))
    box(tile.cell, "m1", -925, -1260, -705, 1250)
    box(tile.cell, "m1", -755, 1010, -445, 1460)
    square(tile.cell, "via1", -600, 1310, VIA)
    tile.pins.append((collector, -600, 1310, False, 1))
    tile.pins.append((emitter, 600, 0, True, 1))
    return tile


def rppd_tile(name, bottom, top, length):
    tile = Tile(name)
    device = pcell("rppd", w="0.5u", l=um(length), b=0)
    tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 0)))
    tile.pin(bottom, 250, -280, direction=-1)
    tile.pin(top, 250, length + 280, direction=1)
    return tile


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

class Row:
    """Tiles side by side; flipped rows face their pins downwards."""

    def __init__(self, name, flipped=False):
        self.name = name
        self.flipped = flipped
        self.items = []       # (tile, x)
        self.width = 0

    def add(self, tile, gap=0):
        left = tile.cell.bbox().left
        x = self.width + gap - left
        self.items.append((tile, x))
        self.width = x + tile.cell.bbox().right

    def extent(self):
        low = min(t.cell.bbox().bottom for t, _ in self.items)
        high = max(t.cell.bbox().top for t, _ in self.items)
        return (-high, -low) if self.flipped else (low, high)

    def place(self, top, x0, y0):
        """Puts the row's lower edge at y0 and keeps its pins, labels and boxes in top coordinates."""
        low, _ = self.extent()
        y = y0 - low
        pins, texts, boxes = [], [], []
        for tile, x in self.items:
            trans = db.Trans(db.Trans.M0 if self.flipped else db.Trans.R0, x0 + x, y)
            if top is not None:
                top.insert(db.CellInstArray(tile.cell.cell_index(), trans))
            sign = -1 if self.flipped else 1
            for net, px, py, metal2, direction in tile.pins:
                pins.append((net, x0 + x + px, y + sign * py, metal2, sign * direction))
            for net, px, py in tile.texts:
                texts.append((net, x0 + x + px, y + sign * py))
            boxes.append(tile.cell.bbox().transformed(trans))
        self.placed = (pins, texts, boxes)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Mirror array, two rows of eight units on a common centroid: the pairs
# (A0, B7) ... (A7, B0) mirror through the array centre. The low-branch unit
# and the odd high-branch unit sit next to the centre, since one and seven
# units cannot both be centred.

MIRROR_A = [9, 10, 11, 1, 2, 3, 4, 5]
MIRROR_B = [6, 7, 8, 15, 16, 12, 13, 14]

# npn array, group A, group B, dumper D and dummy d
NPN_ROWS = [
    "A B D d B A",
    "B A D D A B",
]

# rppd units, left to right, with two dummies at each end
RESISTORS = ["d", "d", "R2", "R2", "R1b", "R2", "R1a", "R2", "R2", "R2", "R1a", "R2", "R1b", "R2", "R2", "d", "d"]
RPPD_LENGTH = 102500


def mirror_row(name, units, flipped):
    row = Row(name, flipped)
    row.add(tap_tile(f"{name}_tap0", "ntap1", "VDD"))
    tiles = [dummy_pair()] + [unit_tile(k) for k in units] + [dummy_pair()]
    for index, tile in enumerate(tiles):
        row.add(tile, gap=780)
        row.add(tap_tile(f"{name}_tap{index + 1}", "ntap1", "VDD"), gap=780)
    return row


def dummy_row(name, flipped):
    row = Row(name, flipped)
    row.add(tap_tile(f"{name}_tap0", "ntap1", "VDD"))
    for index in range(10):
        row.add(dummy_pair(), gap=780)
        row.add(tap_tile(f"{name}_tap{index + 1}", "ntap1", "VDD"), gap=780)
    return row


def long_pmos_row():
    row = Row("long_pmos")
    row.add(long_pmos("bias_mpc", 1000, 25000, "VDD", "VCASP", "VCASP"))
    row.add(long_pmos("start_msp1", 300, 60000, "VDD", "NB", "SUP"), gap=2500)
    row.add(long_pmos("start_msp2", 300, 60000, "SUP", "NB", "SU"), gap=2500)
    return row


_cache = {}


def dummy_pair():
    if "dummy" not in _cache:
        _cache["dummy"] = unit_pair("mirror_dummy", "VDD", "VDD", "VDD", "VDD", "VDD", cascode_source="VDD")
    return _cache["dummy"]


def unit_tile(k):
    if k == 15:
        return unit_pair("mirror_unit15", "VDD", "VG", "NB", "VDD", "VDD", cascode_source="VDD")
    return unit_pair(f"mirror_unit{k}", "VDD", "VG", None, "VCASP", f"PD{k}", strap=f"PC{k}")


def npn_row(name, pattern, flipped):
    nets = {"A": "BA", "B": "BB", "D": "DUMP", "d": "VSS"}
    row = Row(name, flipped)
    for letter in ["d", *pattern.split(), "d"]:
        row.add(npn_tile(f"npn_{name}_{len(row.items)}", nets[letter]), gap=500 if row.items else 0)
    return row


def resistor_row():
    row = Row("rppd")
    chain = {
        "R1a": [("TA", "MA"), ("BA", "MA")],
        "R1b": [("TB", "MB"), ("BB", "MB")],
        "R2": [("X", "R2N1"), ("R2N2", "R2N1"), ("R2N2", "R2N3"), ("R2N4", "R2N3"), ("R2N4", "R2N5"),
               ("R2N6", "R2N5"), ("R2N6", "R2N7"), ("R2N8", "R2N7"), ("R2N8", "VSS")],
        "d": [("VSS", "VSS")] * 4,
    }
    used = defaultdict(int)
    for index, kind in enumerate(RESISTORS):
        bottom, top = chain[kind][used[kind]]
        used[kind] += 1
        row.add(rppd_tile(f"rppd_{index}", bottom, top, RPPD_LENGTH), gap=1100 if row.items else 0)
    return row


def switch_row():
    row = Row("switches")
    devices = [("sl1a", "TA", "SWHB", "PD1"), ("sl1b", "TB", "SWH", "PD1")]
    for k in range(2, 9):
        devices += [(f"sh{k}a", "TB", "SWHB", f"PD{k}"), (f"sh{k}b", "TA", "SWH", f"PD{k}")]
    for k in range(9, 15):
        devices += [(f"sd{k}x", "X", "BSHB", f"PD{k}"), (f"sd{k}d", "DUMP", "BSH", f"PD{k}")]
    devices += [("sd16", "DUMP", "VDD", "PD16"),
                ("sra", "TA", "SWHB", "VR1"), ("srb", "TB", "SWH", "VR1"),
                ("sbb", "BB", "SWHB", "VBEH"), ("sba", "BA", "SWH", "VBEH")]
    tiles = [nmos_tile(f"switch_{name}", SWITCH["w"], SWITCH["l"], source, gate, drain)
             for name, source, gate, drain in devices]
    tiles += [nmos_tile("bias_mnb", 2000, 10000, "VSS", "NB", "NB"),
              nmos_tile("bias_mnc", 2000, 10000, "VSS", "NB", "VCASP"),
              nmos_tile("start_msn", 8000, 10000, "VSS", "NB", "SU"),
              nmos_tile("start_msk", 500, 20000, "VSS", "SU", "VG")]
    # A substrate tie before every seventh tile, and before any tile that
    # would leave more than TIE_SPAN between two ties (LU.b: every part of
    # N+Activ within 20 um of a tie; half the span and the tallest active,
    # 8 um, keep each part within 17 um).
    ties = []                 # right edge of each tie placed

    def tie():
        row.add(tap_tile(f"ptap{len(ties)}", "ptap1", "VSS"), gap=900 if row.items else 0)
        ties.append(row.width)

    for index, tile in enumerate(tiles):
        after = row.width + 900 + tile.cell.bbox().width() + 900
        if index % 7 == 0 or after - ties[-1] > TIE_SPAN:
            tie()
        row.add(tile, gap=900)
    tie()
    return row


# ----------------------------------------------------------------------------
# Channels and spines
# ----------------------------------------------------------------------------

class Channel:
    def __init__(self, name, first=None, last=None):
        self.name = name
        self.first = first     # net kept on the lowest track
        self.last = last       # net kept on the highest track
        self.pins = defaultdict(list)
        self.bottom = 0

    def nets(self):
        return sorted(self.pins, key=lambda net: (net == self.last, net != self.first, net))

    def height(self):
        return (len(self.pins) + 1) * TRACK_PITCH

    def track_y(self, net):
        return self.bottom + (self.nets().index(net) + 1) * TRACK_PITCH


def build():
    top = layout.create_cell(TOP)

    npn_d0 = npn_row("npn_d0", "d d d d d d", flipped=False)
    npn_a = npn_row("npn_a", NPN_ROWS[0], flipped=True)
    npn_b = npn_row("npn_b", NPN_ROWS[1], flipped=False)
    npn_d1 = npn_row("npn_d1", "d d d d d d", flipped=True)
    rppd = resistor_row()
    switches = switch_row()
    long_rows = long_pmos_row()
    pmos_d0 = dummy_row("pmos_d0", flipped=False)
    pmos_a = mirror_row("pmos_a", MIRROR_A, flipped=True)
    pmos_b = mirror_row("pmos_b", MIRROR_B, flipped=False)
    pmos_d1 = dummy_row("pmos_d1", flipped=True)

    # A dummy row's supply takes the track nearest that row, so its risers
    # stop short of every riser of the facing row that lands on another net.
    k1 = Channel("k1", first="VSS")
    k2 = Channel("k2", last="VSS")
    k3 = Channel("k3")
    k4 = Channel("k4")
    k5 = Channel("k5")
    k6 = Channel("k6", first="VDD")
    k7 = Channel("k7", last="VDD")
    k8 = Channel("k8")
    channels = [k1, k2, k3, k4, k5, k6, k7, k8]

    # each row with the channels below and above it
    stack = [
        (rppd, k3, k4),
        (npn_d0, None, k1), (npn_a, k1, None), (npn_b, None, k2), (npn_d1, k2, None),
        (switches, None, k5), (long_rows, None, k8),
        (pmos_d0, None, k6), (pmos_a, k6, None), (pmos_b, None, k7), (pmos_d1, k7, None),
    ]

    # the resistor column on the left, the npn array, switches and long PMOS
    # beside it, and the mirror array over both
    right = rppd.width + 4000
    column = [(npn_d0, 0), k1, (npn_a, 0), (npn_b, 400), k2, (npn_d1, 400), (switches, 2000), k5,
              (long_rows, 2500), k8]
    mirror = [(pmos_d0, 2500), k6, (pmos_a, 0), (pmos_b, 1000), k7, (pmos_d1, 0)]

    def collect():
        for channel in channels:
            channel.pins.clear()
        for row, below, above in stack:
            for net, x, y, metal2, direction in row.placed[0]:
                channel = above if direction > 0 else below
                if channel is None:
                    raise RuntimeError(f"row {row.name} has a pin of {net} facing no channel")
                channel.pins[net].append((x, y, metal2))

    def place(items, x, y, cell):
        for item in items:
            if isinstance(item, Channel):
                item.bottom = y
                y += item.height()
            else:
                row, gap = item
                low, high = row.extent()
                row.place(cell, x, y + gap)
                y += gap + high - low
        return y

    for row, _, _ in stack:
        row.place(None, 0, 0)
    collect()

    k3.bottom = 0
    band = k3.height()
    low, high = rppd.extent()
    rppd.place(top, 0, band)
    k4.bottom = band + high - low
    if place(column, right, band, top) > k4.bottom:
        raise RuntimeError("the column beside the resistors is taller than they are")
    place(mirror, 0, k4.bottom + k4.height(), top)
    collect()

    draw_wells(top, [[pmos_d0, pmos_a, pmos_b, pmos_d1], [long_rows]], [switches])
    draw_channels(top, channels)
    draw_labels(top, channels, [r for r, _, _ in stack])
    return top


def draw_wells(top, pmos_groups, nmos_rows):
    for rows in pmos_groups:
        region = db.Box()
        for row in rows:
            for b in row.placed[2]:
                region += b
        box(top, "nwell", region.left - 400, region.bottom - 400, region.right + 400, region.top + 400)
        box(top, "tgo", region.left - 400, region.bottom - 400, region.right + 400, region.top + 400)
    for row in nmos_rows:
        region = db.Box()
        for b in row.placed[2]:
            region += b
        box(top, "tgo", region.left - 300, region.bottom - 300, region.right + 300, region.top + 300)


def draw_channels(top, channels):
    """M2 risers into M3 tracks; nets in more than one channel meet on M4 spines on the left."""
    spanned = defaultdict(list)
    for channel in channels:
        for net in channel.pins:
            spanned[net].append(channel)
    shared = sorted(net for net, where in spanned.items() if len(where) > 1)
    spines = {net: -2000 - SPINE_PITCH * index for index, net in enumerate(shared)}

    for channel in channels:
        for net, pins in channel.pins.items():
            track = channel.track_y(net)
            xs = [x for x, _, _ in pins]
            left = spines.get(net, min(xs))
            box(top, "m3", left - WIRE // 2, track - WIRE // 2, max(xs) + WIRE // 2, track + WIRE // 2)
            for x, y, _ in pins:
                low, high = sorted((y, track))
                box(top, "m2", x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)
                square(top, "via2", x, track, VIA)
            if net in spines:
                square(top, "via3", spines[net], track, VIA)

    for net, x in spines.items():
        ys = [c.track_y(net) for c in spanned[net]]
        box(top, "m4", x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, max(ys) + WIRE // 2)


def draw_labels(top, channels, rows):
    done = set()
    for channel in channels:
        for net, pins in channel.pins.items():
            if net in done:
                continue
            done.add(net)
            track = channel.track_y(net)
            x = min(x for x, _, _ in pins)
            if net in PORTS:
                box(top, "m3_pin", x - WIRE // 2, track - WIRE // 2, x + WIRE // 2, track + WIRE // 2)
                top.shapes(layer["m3_pin"]).insert(db.Text(net, db.Trans(x, track)))
            else:
                top.shapes(layer["m3_text"]).insert(db.Text(net, db.Trans(x, track)))
    for row in rows:
        for net, x, y in row.placed[1]:
            top.shapes(layer["m1_text"]).insert(db.Text(net, db.Trans(x, y)))


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PYCELLS.parent / "tech" / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), 1000, 540, 0, 1, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="Draws the front-end core.")
    parser.add_argument("--out", default="build/layout/escat_frontend.gds")
    parser.add_argument("--png", help="also writes a picture of the layout here")
    args = parser.parse_args()

    build()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    top = layout.cell(TOP)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    print(f"{out}: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
    if args.png:
        picture(out, Path(args.png))


if __name__ == "__main__":
    main()
