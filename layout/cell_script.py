"""The command line that every cell script of layout/ shares: `python3 layout/CELL.py OUT.gds`."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from clump import gds  # noqa: E402


def run(draw, argv):
    """Draw the cell into a new layout and write it to argv[1]; exit status 2 for a bad command line."""
    name = os.path.basename(argv[0])
    if len(argv) != 2 or not argv[1].endswith(".gds"):
        sys.stderr.write(f"usage: {name} OUT.gds\n")
        return 2
    layout = db.Layout()
    draw(layout)
    gds.write_gds(layout, argv[1])
    return 0
