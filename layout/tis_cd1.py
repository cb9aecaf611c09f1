"""tis_cd1: the IDCC's capacitors CD1, from GP and from GN to VDD, as one clump cap array.

Each side is two own cap_cmim units of 25.455 um x 25.455 um (1296 um^2 of plate, as one 36 um square),
placed BA/AB so that the sides share one centroid. The top plates are GP and GN; the bottom plates of both
sides go to VDD, so Cap's two bottom-plate nets are joined on Metal5 beside their pins and only VDD is
labelled. No shield: the bottom plates on VDD already stand between the top plates and the substrate.

    python3 layout/tis_cd1.py build/gds/tis_cd1.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import cell_script  # noqa: E402

from clump import tech  # noqa: E402
from clump.primitives.cap import Cap  # noqa: E402

UNIT = 25.455             # um; two units a side hold 1295.9 um^2
JOINED = "VDD_B"          # B's bottom plates until they are joined to A's


def draw(layout):
    cap = Cap(dev="cap_cmim", array="2x2", ratio="1:1", w=UNIT, l=UNIT, shield="none", cell_name="tis_cd1",
              nets=f"AT=GP,BT=GN,AB=VDD,BB={JOINED}")
    placed = cap.place(layout)
    cell = placed.cell
    a, b = placed.pins["VDD"][1], placed.pins[JOINED][1]
    cell.shapes(layout.layer(*tech.METAL5)).insert(a + b)

    # B's bottom-plate pin is now part of VDD: its pin shape and labels go
    for ld in (tech.METAL5_PIN, tech.METAL5_TEXT):
        shapes = cell.shapes(layout.layer(*ld))
        for s in list(shapes.each()):
            if (s.is_text() and s.text.string == JOINED) or (s.is_box() and s.box == b):
                shapes.erase(s)
    return cell


if __name__ == "__main__":
    sys.exit(cell_script.run(draw, sys.argv))
