"""tis_cf: the feedback capacitors C_F of the TIS, one cap_cmim of 1.2 um x 1.2 um a side.

Each side's top plate (TopMetal1) is its input, INP or INN, and its bottom plate (Metal5) its output, OUTP
or OUTN, so that the plate with the larger capacitance to the substrate hangs on the low-impedance output
and the input node sees only the small top plate. The two capacitors stand SIDE_GAP apart, P on the left
as R_F's INP end is, and each plate is its own pin.

    python3 layout/tis_cf.py build/gds/tis_cf.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import cell_script  # noqa: E402

from clump import tech  # noqa: E402
from clump.devices.cmim import Cmim  # noqa: E402

W = L = 1.2
SIDE_GAP = 5000           # between the two capacitors' Metal5 plates, nm

TOPMETAL1_PIN = (126, 2)


def pin(layout, cell, layers, box, name):
    drawn, label = layers
    cell.shapes(layout.layer(*drawn)).insert(box)
    for ld in (drawn, label):
        cell.shapes(layout.layer(*ld)).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def draw(layout):
    layout.dbu = tech.DBU
    top = layout.create_cell("tis_cf")
    cap = Cmim(W, L)
    unit = cap.draw(layout)
    step = cap.footprint.width() + SIDE_GAP
    for k, (inp, out) in enumerate((("INP", "OUTP"), ("INN", "OUTN"))):
        x = k * step
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
        pin(layout, top, (TOPMETAL1_PIN, tech.TOPMETAL1_TEXT), cap.terminals["top"].moved(x, 0), inp)
        # the bottom plate's pin on its margin below the top plate
        plate = cap.terminals["bottom"].moved(x, 0)
        margin = db.Box(plate.left, plate.bottom, plate.right, cap.terminals["top"].bottom - 0)
        pin(layout, top, (tech.METAL5_PIN, tech.METAL5_TEXT),
            db.Box(margin.left, margin.bottom, margin.right, min(margin.top, margin.bottom + 500)), out)
    return top


if __name__ == "__main__":
    sys.exit(cell_script.run(draw, sys.argv))
