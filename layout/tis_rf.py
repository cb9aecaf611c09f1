"""tis_rf: R_F of both sides of the TIS, with its five trim switches a side drawn in the band above the pins.

The segments are the Res primitive (AAAADBBBB, two dummies at each end, a ptap ring and an empty band above
the pins) in a cell of their own. Each side's switches stand in one row in that band, the smallest at the
input end. Their input strips drop on Metal1 to a bus just above the pins, and their output strips rise on
Metal2 to a bus above the row that comes down on the output pin. The gates rise on Metal1 to five Metal4
lines, RFT0 to RFT4, that run across the cell, so each line holds both sides' switch of its bit. Side N is the
mirror image of side P about the middle dummy, whose Metal1 tie to the ring keeps a VSS track between the two
sides' switches.

    python3 layout/tis_rf.py build/gds/tis_rf.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import cell_script  # noqa: E402

from clump import route, tech  # noqa: E402
from clump.devices.mos import Mos  # noqa: E402
from clump.primitives.res import Res  # noqa: E402
from clump.ring import M1_W as RING_M1_W  # noqa: E402

# R_F ("clump: TIS design", section "R_F array")
SEGMENTS, PATTERN, DUMMIES = 8, "AAAADBBBB", 2
RF_W, RF_L = 4.0, 0.96
ROOM = 5.4
NETS = "A1=INP,A2=OUTP,B1=OUTN,B2=INN"
SIDES = ("P", "N")

# trim switches, bit 0 first: (W um, fingers) and each side's device kind
SWITCH_L = 0.45
SWITCHES = [(0.3, 1), (0.6, 1), (1.2, 1), (2.4, 2), (4.8, 4)]
KINDS = {
    "P": ["sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos"],
    "N": ["sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos"],
}

BUS_W = 300                 # input bus (Metal1) and output bus (Metal2), nm
BUS_GAP = 220               # pins to the input bus, and the input bus to the strips above it (M1.e)
LEG_W = 300                 # the output bus's leg down to the output pin
THIN_GAP = 300              # footprint to footprint beside a thin-oxide device (TGO.b)
RISER_W = 200               # gate riser, Metal1
STACK = 400                 # via stack from a gate riser to its RFT line
LINE_W = 300                # RFT lines, Metal4
LINE_PITCH = 600            # stack pads are wide metal: Mn.e between a pad and the next line
PIN_LEN = 1000
ROW_TO_BUS = 100            # top of the row's footprints to the output bus


def row(kinds, inp, strip_floor):
    """One side's switches in side P's frame, bit 0 first: [(Mos, x, y)], from the input pin's left edge."""
    devices, x = [], inp.left
    for (w, ng), kind in zip(SWITCHES, kinds):
        mos = Mos(kind, w, SWITCH_L, ng)
        if devices and not (mos.hv and devices[-1][0].hv):
            x += THIN_GAP
        devices.append((mos, x, strip_floor - min(s.bottom for s in mos.strips)))
        x += mos.footprint.width()
    return devices


def wire_side(layout, top, trans, devices, inp, outp, bus, out_bus, line_ys):
    """Draw one side's switches and their wiring, given in side P's frame, moved by trans."""
    def put(ld, box):
        route.box(layout, top, ld, box.transformed(trans))
        return box

    def vias(cut, box, **enclosure):
        route.via_array(layout, top, cut, box.transformed(trans), **enclosure)

    for mos, x0, y0 in devices:
        top.insert(db.CellInstArray(mos.draw(layout).cell_index(), trans * db.Trans(x0, y0)))

    # input strips down to the input bus, which drops onto the input pin
    in_strips = [s.moved(x0, y0) for mos, x0, y0 in devices for s in mos.strips[1::2]]
    for s in in_strips:
        put(tech.METAL1, db.Box(s.left, bus[0], s.right, s.bottom))
    tab = put(tech.METAL1, db.Box(inp.right - BUS_W, inp.top - BUS_W, inp.right, bus[1]))
    put(tech.METAL1, db.Box(min(tab.left, in_strips[0].left), bus[0], max(tab.right, in_strips[-1].right), bus[1]))

    # output strips up to the output bus, which comes down on the output pin
    out_strips = [s.moved(x0, y0) for mos, x0, y0 in devices for s in mos.strips[0::2]]
    for s in out_strips:
        put(tech.METAL2, db.Box(s.left, s.bottom, s.right, out_bus[1]))
        vias(tech.VIA1, s, enc_x=tech.VIA_ENC)
    leg = put(tech.METAL2, db.Box(outp.left, outp.bottom, outp.left + LEG_W, out_bus[1]))
    put(tech.METAL2, db.Box(min(out_strips[0].left, leg.left), out_bus[0], max(out_strips[-1].right, leg.right),
                            out_bus[1]))

    # gates up to their RFT lines
    for (mos, x0, y0), y in zip(devices, line_ys):
        pad = mos.terminals["G"][0].moved(x0, y0)
        cx = pad.center().x
        put(tech.METAL1, db.Box(cx - RISER_W // 2, pad.bottom, cx + RISER_W // 2, y))
        stack = db.Box(cx - STACK // 2, y - STACK // 2, cx + STACK // 2, y + STACK // 2)
        for metal in (tech.METAL1, tech.METAL2, tech.METAL3):
            put(metal, stack)
        for cut in (tech.VIA1, tech.VIA2, tech.VIA3):
            vias(cut, stack)


def draw(layout):
    layout.dbu = tech.DBU
    top = layout.create_cell("tis_rf")
    # The segments keep a cell of their own, so that `clump check` audits their group without the switches.
    res = Res(dev="rppd", segments=SEGMENTS, pattern=PATTERN, dummies=DUMMIES, ring="ptap", w=RF_W, l=RF_L,
              nets=NETS, cell_name="tis_rf_segments", room=ROOM)
    placed = res.place(layout, parent=top)
    pins = {net: box for net, (_, box) in placed.pins.items()}
    extent = placed.cell.bbox()
    ring_inner_top = placed.cell.bbox_per_layer(layout.layer(*tech.METAL1)).top - RING_M1_W

    # side N is side P mirrored about the middle of the row
    inp, outp = pins["INP"], pins["OUTP"]
    axis2 = outp.right + pins["OUTN"].left
    mirror = db.Trans(db.Trans.M90, db.Vector(axis2, 0))
    if pins["INN"] != inp.transformed(mirror) or pins["OUTN"] != outp.transformed(mirror):
        raise ValueError("the pins of side N are not the mirror image of side P's")

    # the rows, the buses and the RFT lines, shared by both sides
    floor = max(inp.top, outp.top) + BUS_GAP
    bus = (floor, floor + BUS_W)
    rows = {side: row(KINDS[side], inp, bus[1] + BUS_GAP) for side in SIDES}
    out_floor = max(y0 + mos.footprint.height() for devices in rows.values() for mos, _, y0 in devices) + ROW_TO_BUS
    out_bus = (out_floor, out_floor + BUS_W)
    first = out_bus[1] + tech.MN_WIDE_S + STACK // 2
    line_ys = [first + k * LINE_PITCH for k in range(len(SWITCHES))]
    if line_ys[-1] + STACK // 2 > ring_inner_top - tech.M1_WIDE_S:
        raise ValueError(f"the RFT lines reach y = {tech.um(line_ys[-1] + STACK // 2):g} um, into the ring; "
                         "give R_F more room")

    for side, trans in (("P", db.Trans()), ("N", mirror)):
        wire_side(layout, top, trans, rows[side], inp, outp, bus, out_bus, line_ys)

    # every port labelled in the top cell too, where signoff reads them
    for net, (metal, box) in placed.pins.items():
        route.pin(layout, top, metal, box, net)
    for k, y in enumerate(line_ys):
        line = db.Box(extent.left, y - LINE_W // 2, extent.right, y + LINE_W // 2)
        route.box(layout, top, tech.METAL4, line)
        route.pin(layout, top, "metal4", db.Box(line.left, line.bottom, line.left + PIN_LEN, line.top), f"RFT{k}")
    return top


if __name__ == "__main__":
    sys.exit(cell_script.run(draw, sys.argv))
