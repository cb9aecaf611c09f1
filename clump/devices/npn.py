"""npn13G2: the kit's PCell from the SG13_dev library, loaded from $PDK_ROOT at run time.

The HBT's emitter is fixed by the process (0.07 x 0.9 um), so clump places the kit's PCell rather than
drawing its own. The PCell's terminals: C on Metal1 at its top, B on Metal1 at its bottom, E on Metal2 in
its middle; its own Activ ring in pSD is the npn substrate tie that the kit's rule npnG2.b asks for.
"""

import contextlib
import os
import shutil
import sys
import tempfile

import klayout.db as db

from ..pattern import ParamError, check_count

DEVICES = ("npn13G2",)
_loaded = False

# emitters per unit, the range of the kit's PCell parameter Nx
MIN_NX = 1
MAX_NX = 10


class KitError(RuntimeError):
    """The kit or its PCell library can't be found or loaded."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    path = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(path):
        raise KitError(f"no ihp-sg13g2 under PDK_ROOT ({root})")
    return path


def load_library():
    """Register the kit's SG13_dev PCell library with klayout.db (once) and return it."""
    global _loaded
    if not _loaded:
        klayout = os.path.join(kit_root(), "libs.tech", "klayout")
        os.environ.setdefault("KLAYOUT_PATH", klayout)
        py = os.path.join(klayout, "python")
        for p in (py, os.path.join(py, "pycell4klayout-api", "source", "python")):
            if p not in sys.path:
                sys.path.append(p)
        # The kit writes each preprocessed PCell module to the temp folder under a fixed name and deletes it
        # after loading, so two processes loading at once (signoff's fault builds) race on those files.
        # Each load gets a temp folder of its own.
        private = tempfile.mkdtemp(prefix="clump-kit-")
        saved, tempfile.tempdir = tempfile.tempdir, private
        try:
            with _stdout_to_stderr():
                import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        except Exception as err:  # the kit's import failing is fatal here
            raise KitError(f"the kit's PCell library did not load: {err}") from err
        finally:
            tempfile.tempdir = saved
            shutil.rmtree(private, ignore_errors=True)
        _loaded = True
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the kit's PCell library SG13_dev is not registered")
    return lib


@contextlib.contextmanager
def _stdout_to_stderr():
    """Standard output, Python's and the process's own (file descriptor 1), goes to standard error for the
    time: the kit's PCell library prints its own lines while it loads ("Warning: Python package 'psutil' not
    found!" through KLayout's logger, which writes to descriptor 1), and clump's standard output carries only
    clump's lines."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1)
    try:
        os.dup2(2, 1)
        with contextlib.redirect_stdout(sys.stderr):
            yield
    finally:
        sys.stdout.flush()
        sys.stderr.flush()
        os.dup2(saved, 1)
        os.close(saved)


def _shapes(layout, cell, number, datatype):
    """Every shape of the cell on layer number/datatype, whatever the layer's name. The kit's PCell makes
    its layers with names (Metal1.pin), and a layout in which our own code already made 8/2 without a name
    holds two layers of that number, so layout.layer(8, 2) alone can miss the PCell's shapes."""
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and info.datatype == datatype:
            region.insert(cell.begin_shapes_rec(index))
    return region


class Npn:
    """One npn13G2 unit with `nx` emitters."""

    def __init__(self, dev="npn13G2", nx=1):
        if dev not in DEVICES:
            raise ParamError("--dev", f"{dev!r} is not one of {', '.join(DEVICES)}")
        check_count("--nx", nx, MIN_NX, MAX_NX)
        self.dev = dev
        self.nx = nx

    def draw(self, layout):
        """The PCell variant in `layout`, with its terminals found from its pin shapes."""
        load_library()
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(self.dev, "SG13_dev", {"Nx": self.nx})
        if cell is None:
            raise KitError(f"the kit's PCell {self.dev} could not be made")
        # The variant is written to GDS under the PCell's name whatever its Nx, so the units of two pairs of
        # other Nx, read from two files into one layout, would merge into one cell: each Nx gets a name of its
        # own, as our own devices' cells have (rppd_w2p0_l1p0).
        layout.rename_cell(cell.cell_index(), f"{self.dev}_nx{self.nx}")
        self.cell = cell
        self.terminals = self._terminals(layout, cell)
        act = _shapes(layout, cell, 1, 0).bbox()
        self.footprint = act                 # the substrate tie's outer edge (Activ)
        return cell

    @staticmethod
    def _terminals(layout, cell):
        m1 = _shapes(layout, cell, 8, 2)
        m2 = _shapes(layout, cell, 10, 2)
        pads = sorted((p.bbox() for p in m1.each()), key=lambda b: b.center().y)
        if len(pads) != 2 or m2.count() != 1:
            raise KitError("the kit's npn13G2 PCell no longer has two Metal1 pins and one Metal2 pin")
        # Metal2 pin is the emitter; its Metal1 underneath is not a terminal of its own
        return {"B": ("metal1", pads[0]), "C": ("metal1", pads[1]), "E": ("metal2", m2.bbox())}
