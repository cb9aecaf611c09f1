"""tis_m1: the IDCC sinks M1 of the TIS, drawn for the input node.

MP (drain INP, gate GP) and MN (drain INN, gate GN) are sg13_hv_nmos of W 24 um, L 0.45 um in 4 fingers,
side by side in one row with a dummy finger device at each end and a ptap ring. Each device's two drain
strips are the inner diffusions of its fingers; a Metal2 strap over each joins them on a Metal2 bar just
below the Activ, which is the pin. The sources reach the ring's bottom strap on Metal1, so the two drains
face each other only across the sources of both devices.

    python3 layout/tis_m1.py build/gds/tis_m1.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import cell_script  # noqa: E402

from clump import route, tech  # noqa: E402
from clump.devices.mos import Mos  # noqa: E402
from clump.ring import Ring  # noqa: E402

DEV, W, L, NG = "sg13_hv_nmos", 24.0, 0.45, 4
DUMMY_W = W / NG                # a dummy is one finger of the same width
GAP = 600                       # footprint to footprint, nm
DRAIN_W = 1300                  # Metal2 over each drain strip, nm: a side's whole 2.4 mA at 2 mA/um
BAR_H = 2400                    # the drain bar, nm: a side's whole 2.4 mA
BAR_GAP = 600                   # Activ bottom to the drain bar, nm
RING_GAP = 600                  # drain bar to the ring's inner edge, nm


def draw(layout):
    layout.dbu = tech.DBU
    top = layout.create_cell("tis_m1")
    main, dummy = Mos(DEV, W, L, NG), Mos(DEV, DUMMY_W, L, 1)
    main_cell, dummy_cell = main.draw(layout), dummy.draw(layout)

    # row: dummy, MP, MN, dummy
    row, x = [], 0
    for mos, cell, name in ((dummy, dummy_cell, "DL"), (main, main_cell, "P"), (main, main_cell, "N"),
                            (dummy, dummy_cell, "DR")):
        row.append((name, mos, x))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += mos.footprint.width() + GAP

    # one thick-oxide marker over the row, so the devices' own markers leave no gaps between them
    extent = db.Box()
    for _, mos, x0 in row:
        extent += mos.footprint.moved(x0, 0)
    route.box(layout, top, tech.THICKGATEOX, extent)

    act_bottom = min(b.bottom for _, mos, x0 in row for b in mos.strips)
    bar = (act_bottom - BAR_GAP - BAR_H, act_bottom - BAR_GAP)
    ring = Ring("ptap", db.Box(extent.left, bar[0] - RING_GAP, extent.right, extent.top))
    strap = ring.strap_box()
    pins = dict(ring.draw(layout, top))

    for name, mos, x0 in row:
        strips = [b.moved(x0, 0) for b in mos.strips]
        gate = mos.terminals["G"][0].moved(x0, 0)
        sources, drains = strips[0::2], strips[1::2]
        if name.startswith("D"):
            # dummy: every terminal to the ring
            for s in strips:
                route.box(layout, top, tech.METAL1, db.Box(s.left, strap.bottom, s.right, s.top))
            route.box(layout, top, tech.METAL1, db.Box(gate.left, gate.bottom, gate.right, strap.top))
            continue

        # sources down to the ring's bottom strap
        for s in sources:
            route.box(layout, top, tech.METAL1, db.Box(s.left, strap.bottom, s.right, s.top))

        # drains: Metal2 over each strip, down to the bar
        for d in drains:
            cx = d.center().x
            m2 = db.Box(cx - DRAIN_W // 2, bar[0], cx + DRAIN_W // 2, d.top)
            route.box(layout, top, tech.METAL2, m2)
            route.via_array(layout, top, tech.VIA1, d, enc_x=tech.VIA_ENC)
        lo = drains[0].center().x - DRAIN_W // 2
        hi = drains[-1].center().x + DRAIN_W // 2
        bar_box = db.Box(lo, bar[0], hi, bar[1])
        route.box(layout, top, tech.METAL2, bar_box)
        pins["INP" if name == "P" else "INN"] = ("metal2", bar_box)
        pins["GP" if name == "P" else "GN"] = ("metal1", gate)

    for net, (metal, box) in pins.items():
        route.pin(layout, top, metal, box, net)
    return top


if __name__ == "__main__":
    sys.exit(cell_script.run(draw, sys.argv))
