"""MOS transistors of IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos), drawn by us.

The fingers run along y over one Activ, with source and drain strips alternating S, D, S, ... from the
left, each fully contacted and covered by Metal1. A GatPoly bar above the Activ joins every finger, and a
row of contacts on it under one Metal1 pad is the gate terminal. W is the total width, as the kit's PCell
and the model take it, so each finger is W/ng wide. Like the kit's PCells, the device draws no substrate
or NWell tie: whatever places it ties the bulk (the substrate for NMOS, the device's own NWell for PMOS).

Strip widths follow the kit's PCell (0.34 um outer, 0.38 um inner), which the model's z1 and z2 assume
for the junction areas. A finger narrower than a contacted Activ (0.3 um) gets an Activ head of 0.3 um
under each strip's contact, and the gates then stand 0.14 um off the contacts to keep Gat.d to the heads.

The cell's origin is the lower-left corner of its footprint; all coordinates are in nm, on the 5 nm grid.
"""

import math
import numbers

import klayout.db as db

from clump import tech
from clump.devices import unit_cell
from clump.pattern import ParamError, check_count

# Kind: (hv, pmos, least L, least finger width). The least widths are the kit's PCell parameters
# (nmos_minW, nmosHV_minW, ...); the hv one has no layout rule of its own.
KINDS = {
    "sg13_lv_nmos": (False, False, tech.GAT_W, tech.ACT_W),
    "sg13_lv_pmos": (False, True, tech.GAT_W, tech.ACT_W),
    "sg13_hv_nmos": (True, False, tech.GAT_L_HV_N, 300),
    "sg13_hv_pmos": (True, True, tech.GAT_L_HV_P, 300),
}

# The kit stops L and each finger's width at 10 um (nmos_maxL and nmos_maxW in its technology parameters,
# and xschem's fet_drc), but its PCell does not enforce that and the TIS has longer devices (L 16 um and
# 20 um, 22 um fingers). We allow ten times that and leave the model's fitted range to the design.
MAX_L = 100000
MAX_FINGER_W = 100000
MAX_NG = 100          # the kit's nmos_maxNG

_CONTACTED = tech.CNT_W + 2 * tech.CNT_ENC_ACT           # 300 nm: Activ under one contact
_CNT_PITCH = tech.CNT_W + tech.CNT_S
# Metal1 over a strip and the gate pad: wide enough for one Via1 (V1.c), long enough for its endcaps
# (V1.c1) and for M1.d
_SD_M1_W = max(tech.CNT_W, tech.VIA_W + 2 * tech.VIA_ENC)
_SD_M1_MIN_L = max(tech.VIA_W + 2 * tech.VIA_ENC_END, -(-tech.M1_AREA // (_SD_M1_W * tech.GRID)) * tech.GRID)
_GATE_M1_H = tech.CNT_W + 2 * tech.CNT_ENC_M1
_GATE_M1_MIN_L = max(tech.VIA_W + 2 * tech.VIA_ENC_END, -(-tech.M1_AREA // (_GATE_M1_H * tech.GRID)) * tech.GRID)
_GATE_BAR_H = tech.CNT_W + 2 * tech.CNT_ENC_GAT

assert _SD_M1_W * _SD_M1_MIN_L >= tech.M1_AREA and _GATE_M1_H * _GATE_M1_MIN_L >= tech.M1_AREA
assert _GATE_BAR_H * _CONTACTED >= tech.GAT_AREA
assert tech.CNT_ENC_ACT + tech.CNT_W + tech.CNT_ACT_S_GAT >= tech.ACT_SD_EXT


def _length(value, param, least, most, what="length"):
    """A length in um as whole nm, from least to most and on the 5 nm grid, or ParamError naming param."""
    span = f"{tech.um(least):g} to {tech.um(most):g} um"
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParamError(param, f"{value!r} is not a {what} in um; give {span}")
    nm = value * 1000.0
    if abs(nm - round(nm / tech.GRID) * tech.GRID) > 1e-6:
        raise ParamError(param, f"{value:.12g} um is off the {tech.GRID} nm grid; give {span} in {tech.GRID} nm steps")
    if not least <= nm <= most:
        raise ParamError(param, f"{value:.12g} um is outside {span}")
    return tech.snap(nm)


def _um(nm):
    """24000 -> '24', 450 -> '0.45': nm as um the way a SPICE line writes it."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def _row(lo, hi):
    """Lower edges of the most contacts that fit from lo to hi (their outer edges), centred on the grid."""
    n = max(1, (hi - lo + tech.CNT_S) // _CNT_PITCH)
    used = n * _CNT_PITCH - tech.CNT_S
    start = lo + (hi - lo - used) // 2 // tech.GRID * tech.GRID
    return [start + k * _CNT_PITCH for k in range(n)]


class Mos:
    """One MOS device of kind dev, total width w_um and length l_um (um), in ng fingers."""

    def __init__(self, dev, w_um, l_um, ng=1):
        if dev not in KINDS:
            raise ParamError("--dev", f"{dev!r} is not one of {', '.join(KINDS)}")
        check_count("--ng", ng, 1, MAX_NG)
        hv, pmos, least_l, least_w = KINDS[dev]
        w = _length(w_um, "--w", least_w * ng, MAX_FINGER_W * ng, "width")
        finger = w // ng
        if finger * ng != w or finger % tech.GRID:
            raise ParamError("--w", f"{w_um:.12g} um in {ng} fingers gives fingers off the {tech.GRID} nm grid; "
                                    f"give a width that is {ng} x {tech.GRID} nm steps")
        if finger < least_w:
            raise ParamError("--w", f"{w_um:.12g} um in {ng} fingers gives {tech.um(finger):g} um fingers, under the "
                                    f"least {tech.um(least_w):g} um of {dev}")
        self.dev, self.hv, self.pmos = dev, hv, pmos
        self.w_nm, self.l_nm, self.ng = w, _length(l_um, "--l", least_l, MAX_L), ng
        self.finger_nm = finger
        self.name = f"{dev}_w{_um(w).replace('.', 'p')}_l{_um(self.l_nm).replace('.', 'p')}_ng{ng}"
        self.cell = None
        self._plan()

    def __repr__(self):
        return f"Mos({self.dev!r}, w_um={_um(self.w_nm)}, l_um={_um(self.l_nm)}, ng={self.ng})"

    def spice_params(self):
        return f"w={_um(self.w_nm)}u l={_um(self.l_nm)}u ng={self.ng}"

    def _plan(self):
        """Every shape of the device in its own frame, then moved so the footprint starts at (0, 0)."""
        wf, l, ng = self.finger_nm, self.l_nm, self.ng
        shapes = {key: [] for key in (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.PSD, tech.NWELL,
                                      tech.THICKGATEOX)}

        # strips and fingers along x, the channel from y = 0 to wf
        head = wf < _CONTACTED
        gap = tech.CNT_ENC_ACT + tech.GAT_S_ACT if head else tech.CNT_ACT_S_GAT
        strips, gates = [tech.CNT_ENC_ACT], []
        for _ in range(ng):
            left = strips[-1] + tech.CNT_W + gap
            gates.append((left, left + l))
            strips.append(left + l + gap)
        act_right = strips[-1] + tech.CNT_W + tech.CNT_ENC_ACT
        shapes[tech.ACTIV].append(db.Box(0, 0, act_right, wf))

        # source and drain strips, with an Activ head under each where the finger is too narrow for a contact
        if head:
            lo = -((_CONTACTED - wf) // 2 // tech.GRID * tech.GRID)
            hi = lo + _CONTACTED
        else:
            lo, hi = 0, wf
        self._sd = []
        for x in strips:
            if head:
                shapes[tech.ACTIV].append(db.Box(x - tech.CNT_ENC_ACT, lo, x + tech.CNT_W + tech.CNT_ENC_ACT, hi))
            for y in _row(lo + tech.CNT_ENC_ACT, hi - tech.CNT_ENC_ACT):
                shapes[tech.CONT].append(db.Box(x, y, x + tech.CNT_W, y + tech.CNT_W))
            cx = x + tech.CNT_W // 2
            strip = db.Box(cx - _SD_M1_W // 2, min(lo, hi - _SD_M1_MIN_L), cx + _SD_M1_W - _SD_M1_W // 2, hi)
            shapes[tech.METAL1].append(strip)
            self._sd.append(strip)

        # gate bar and its contact row above the Activ: Gat.c, Cnt.e and M1.b to the strips' Metal1
        cnt_y = max(wf + tech.GAT_ENDCAP + tech.CNT_ENC_GAT, hi + tech.CNT_GAT_S_ACT,
                    hi + tech.M1_S + tech.CNT_ENC_M1)
        bar_lo, bar_hi = gates[0][0], gates[-1][1]
        if bar_hi - bar_lo < _CONTACTED:
            bar_lo -= (_CONTACTED - (bar_hi - bar_lo)) // 2 // tech.GRID * tech.GRID
            bar_hi = bar_lo + _CONTACTED
        bar_y = cnt_y - tech.CNT_ENC_GAT
        shapes[tech.GATPOLY].append(db.Box(bar_lo, bar_y, bar_hi, bar_y + _GATE_BAR_H))
        for left, right in gates:
            shapes[tech.GATPOLY].append(db.Box(left, -tech.GAT_ENDCAP, right, bar_y))
        row = _row(bar_lo + tech.CNT_ENC_GAT, bar_hi - tech.CNT_ENC_GAT)
        for x in row:
            shapes[tech.CONT].append(db.Box(x, cnt_y, x + tech.CNT_W, cnt_y + tech.CNT_W))
        pad_lo, pad_hi = row[0] - tech.CNT_ENC_M1, row[-1] + tech.CNT_W + tech.CNT_ENC_M1
        if pad_hi - pad_lo < _GATE_M1_MIN_L:
            pad_lo -= (_GATE_M1_MIN_L - (pad_hi - pad_lo)) // 2 // tech.GRID * tech.GRID
            pad_hi = pad_lo + _GATE_M1_MIN_L
        self._gate = db.Box(pad_lo, cnt_y - tech.CNT_ENC_M1, pad_hi, cnt_y + tech.CNT_W + tech.CNT_ENC_M1)
        shapes[tech.METAL1].append(self._gate)

        # implant, well and thick oxide around the Activ (heads included) and the gates
        act = db.Box(0, min(0, lo), act_right, max(wf, hi))
        if self.pmos:
            gate_enc = tech.PSD_ENC_PGATE_HV if self.hv else tech.PSD_ENC_PGATE
            # pSD also covers the gate bar, so no implant edge crosses its contacts
            shapes[tech.PSD].append(db.Box(act.left - tech.PSD_ENC_PACT_NW,
                                           min(act.bottom - tech.PSD_ENC_PACT_NW, -gate_enc),
                                           act.right + tech.PSD_ENC_PACT_NW,
                                           max(act.top + tech.PSD_ENC_PACT_NW, wf + gate_enc, bar_y + _GATE_BAR_H)))
            well = tech.NW_ENC_PACT_HV if self.hv else tech.NW_ENC_PACT
            shapes[tech.NWELL].append(act.enlarged(well, well))
        if self.hv:
            tgo = db.Box(act.left - tech.TGO_ENC_ACT, min(act.bottom - tech.TGO_ENC_ACT, -tech.TGO_ENC_GATE),
                         act.right + tech.TGO_ENC_ACT, max(act.top + tech.TGO_ENC_ACT, wf + tech.TGO_ENC_GATE))
            # hv PMOS: the marker takes the NWell's extent too, as the kit's PCell draws it
            for well in shapes[tech.NWELL]:
                tgo = tgo + well
            shapes[tech.THICKGATEOX].append(tgo)

        # origin at the footprint's lower-left corner
        extent = db.Box()
        for boxes in shapes.values():
            for b in boxes:
                extent = extent + b
        move = db.Trans(-extent.left, -extent.bottom)
        self._shapes = {key: [b.transformed(move) for b in boxes] for key, boxes in shapes.items() if boxes}
        self._sd = [b.transformed(move) for b in self._sd]
        self._gate = self._gate.transformed(move)
        self._gates = [db.Box(left, 0, right, wf).transformed(move) for left, right in gates]
        self.footprint = extent.transformed(move)
        self.terminals = {"G": [self._gate.dup()],
                          "S": [b.dup() for b in self._sd[0::2]],
                          "D": [b.dup() for b in self._sd[1::2]]}

    @property
    def gates(self):
        """The channel of every finger (GatPoly over Activ), left to right, in the cell's nm."""
        return [b.dup() for b in self._gates]

    @property
    def strips(self):
        """The Metal1 over every source and drain strip, left to right (S, D, S, ...), in the cell's nm."""
        return [b.dup() for b in self._sd]

    def draw(self, layout):
        """Make (or reuse) this size's cell in layout and return it."""
        self.cell = unit_cell(layout, self.name, self._shapes)
        return self.cell
