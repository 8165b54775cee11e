# ============================================================================
# test_latchup_ties.py  Every part of the core's N+Activ near a substrate tie
# ============================================================================
# Latch-up rule LU.b of the kit's layout rules: no part of N+Activ outside
# NWell may lie more than 20 um from a pSD-Activ substrate tie. The kit's
# deck that signoff runs passes a transistor as soon as any part of it lies
# within reach of a tie, so it does not catch the far end of a long device;
# this test measures each part. The ties are grown as octagons, as in that
# deck, in 100 nm steps until they cover all N+Activ.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LU_B = 20000          # nm
STEP = 100            # nm
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0)}


def farthest_from_tie(layout, top):
    """Distance in nm within which ties cover all N+Activ outside NWell, or None past 2 x LU.b."""
    shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*number)))
              for name, number in LAYERS.items()}
    ties = (shapes["activ"] & shapes["psd"]) - shapes["nwell"]
    nplus = shapes["activ"] - shapes["psd"] - shapes["nwell"]
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return None
    for distance in range(STEP, 2 * LU_B + STEP, STEP):
        if (nplus - ties.sized(distance, distance, 2)).is_empty():
            return distance
    return None


def case(nplus_boxes, tie_boxes):
    """A layout of bare N+Activ and tie boxes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    activ = layout.layer(*LAYERS["activ"])
    psd = layout.layer(*LAYERS["psd"])
    for x1, y1, x2, y2 in nplus_boxes + tie_boxes:
        top.shapes(activ).insert(db.DBox(x1, y1, x2, y2))
    for x1, y1, x2, y2 in tie_boxes:
        top.shapes(psd).insert(db.DBox(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))
    return layout, top


def test_a_long_active_with_one_tie_is_measured_at_its_far_end():
    layout, top = case([(0, 0, 30, 2)], [(-2, 0, -1, 1)])
    distance = farthest_from_tie(layout, top)
    assert distance is not None and 30000 <= distance <= 31000


def test_ties_at_both_ends_halve_the_distance():
    layout, top = case([(0, 0, 30, 2)], [(-2, 0, -1, 1), (31, 0, 32, 1)])
    distance = farthest_from_tie(layout, top)
    assert distance is not None and 15000 <= distance <= 16100


def test_drawn_core_keeps_every_part_of_nplus_within_lu_b(tmp_path):
    gds = tmp_path / "escat_frontend.gds"
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, str(ROOT / "layout" / "escat_frontend.py"), "--out", str(gds)],
                   cwd=ROOT, env={**os.environ, "TMPDIR": str(scratch)}, check=True, timeout=600)
    layout = db.Layout()
    layout.read(str(gds))
    distance = farthest_from_tie(layout, layout.cell("escat_frontend"))
    assert distance is not None and distance <= LU_B, f"farthest N+Activ from a tie: {distance} nm"
