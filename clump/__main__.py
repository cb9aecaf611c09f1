"""`python -m clump ...`: the same command line as the `clump` script (clump/cli.py)."""

import sys

from .cli import main

sys.exit(main())
