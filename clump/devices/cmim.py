"""The cap_cmim unit of IHP SG13G2, drawn by us: a MIM plate on Metal5 under a TopMetal1 top plate."""

import math
import numbers

import klayout.db as db

from clump import tech
from clump.devices import unit_cell
from clump.pattern import ParamError

# The kit stops w and l at 1 mm (cmim_maxLW). MIM.g limits the area long before a square gets there.
MAX_SIDE = 1000000

# Vmim stand 0.84 um apart, twice TV1.b, as in the kit's PCell. The deck checks no Vmim space, so this
# keeps the via density of the kit's own device.
VIA_SPACE = 2 * tech.TV1_S
_VIA_PITCH = tech.TV1_W + VIA_SPACE


def _side(value, param):
    """A plate side in um as whole nm, from MIM.a to MAX_SIDE and on the 5 nm grid, or ParamError naming param."""
    span = f"{tech.um(tech.MIM_W):g} to {tech.um(MAX_SIDE):g} um"
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParamError(param, f"{value!r} is not a length in um; give {span}")
    nm = value * 1000.0
    if abs(nm - round(nm / tech.GRID) * tech.GRID) > 1e-6:
        raise ParamError(param, f"{value:.12g} um is off the {tech.GRID} nm grid; give {span} in {tech.GRID} nm steps")
    if not tech.MIM_W <= nm <= MAX_SIDE:
        raise ParamError(param, f"{value:.12g} um is outside {span}")
    return tech.snap(nm)


def _um(nm):
    """36000 -> '36', 1145 -> '1.145': nm as um the way a SPICE line writes it."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def _row(lo, hi):
    """Lower edges of the most Vmim that fit from lo to hi (the plate's edges) with MIM.d, centred on the grid."""
    room = hi - lo - 2 * tech.MIM_ENC_VIA
    count = (room + VIA_SPACE) // _VIA_PITCH
    used = count * _VIA_PITCH - VIA_SPACE
    start = lo + tech.MIM_ENC_VIA + (room - used) // 2 // tech.GRID * tech.GRID
    return [start + k * _VIA_PITCH for k in range(count)]


def _widened(lo, hi, least):
    """lo to hi grown about its middle to at least least, on the grid."""
    short = max(0, least - (hi - lo))
    left = short // 2 // tech.GRID * tech.GRID
    return lo - left, hi + short - left


class Cmim:
    """One MIM capacitor with a plate of w_um by l_um (um), w along x."""

    def __init__(self, w_um, l_um):
        w = _side(w_um, "--w")
        l = _side(l_um, "--l")
        # plate area: MIM.f and MIM.g give l a range of its own for this w
        least = -(-tech.MIM_AREA // w)
        least = max(tech.MIM_W, -(-least // tech.GRID) * tech.GRID)
        most = min(MAX_SIDE, tech.MIM_MAX_AREA // w // tech.GRID * tech.GRID)
        if not least <= l <= most:
            raise ParamError("--l", f"a plate of {_um(w)} um x {_um(l)} um is outside the {tech.MIM_AREA * 1e-6:g} to "
                                    f"{tech.MIM_MAX_AREA * 1e-6:g} um² of MIM.f and MIM.g; with w = {_um(w)} um "
                                    f"give l from {_um(least)} to {_um(most)} um")
        self.w_nm, self.l_nm = w, l
        self.name = f"cap_cmim_w{_um(w).replace('.', 'p')}_l{_um(l).replace('.', 'p')}"
        self.cell = None
        self._plan()

    def __repr__(self):
        return f"Cmim(w_um={_um(self.w_nm)}, l_um={_um(self.l_nm)})"

    def spice_params(self):
        return f"w={_um(self.w_nm)}u l={_um(self.l_nm)}u"

    def _plan(self):
        edge = tech.MIM_ENC_M5
        self.plate = db.Box(edge, edge, edge + self.w_nm, edge + self.l_nm)
        self.footprint = self.plate.enlarged(edge, edge)

        # Vmim array
        xs = _row(self.plate.left, self.plate.right)
        ys = _row(self.plate.bottom, self.plate.top)
        self._vias = [db.Box(x, y, x + tech.TV1_W, y + tech.TV1_W) for y in ys for x in xs]

        # TopMetal1 over the array. Over a single Vmim column or row (a side under 2.4 um) it would be narrower
        # than TM1.a, so we widen it about the array. It then overhangs the MIM by up to 0.25 um, which MIM.e
        # allows, and stays inside the Metal5.
        array = db.Box(xs[0], ys[0], xs[-1] + tech.TV1_W, ys[-1] + tech.TV1_W).enlarged(tech.TV1_ENC_TM1,
                                                                                        tech.TV1_ENC_TM1)
        left, right = _widened(array.left, array.right, tech.TM1_W)
        bottom, top = _widened(array.bottom, array.top, tech.TM1_W)
        self._top = db.Box(left, bottom, right, top)
        assert self.footprint.contains(self._top.p1) and self.footprint.contains(self._top.p2)

        self.terminals = {"top": self._top.dup(), "bottom": self.footprint.dup()}

    @property
    def vias(self):
        """Every Vmim, row by row from the bottom, in the cell's nm."""
        return [b.dup() for b in self._vias]

    def draw(self, layout):
        """Make (or reuse) this size's cell in layout and return it."""
        self.cell = unit_cell(layout, self.name, {tech.MIM: [self.plate], tech.METAL5: [self.footprint],
                                                  tech.TOPMETAL1: [self._top], tech.VMIM: self._vias})
        return self.cell
