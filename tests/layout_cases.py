"""Helpers that the primitives' tests share: the command line, merged layer regions, the units' groups."""

import os
import subprocess
import sys

import klayout.db as db

from clump.primitives.base import PROP_GROUP

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def clump(args, cwd):
    return subprocess.run([sys.executable, "-m", "clump", *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def units(cell):
    """(letter, instance) of every unit, from the instances' PROP_GROUP."""
    return [(inst.property(PROP_GROUP), inst) for inst in cell.each_inst()]
