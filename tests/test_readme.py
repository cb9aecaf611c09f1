"""The README's primitive commands ("Using the library") are the ones that `make cells` runs and that
signoff/tis.toml signs off (issue 9, item 4): each `clump ...` line of that section equals one README_*
variable of the Makefile, and its cell (the CLI's default name) is a cell of tis.toml with build/CELL.gds as
layout and the subcircuit the CLI writes, build/CELL.spice, as schematic."""

import os
import re
import shlex
import tomllib

import pytest

from clump import cli

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def readme_commands(text):
    """The indented `clump ...` lines of the README's section "Using the library" that draw a primitive, as
    argument lists (`clump check` draws nothing)."""
    m = re.search(r"^## Using the library\n(.*?)(?=^## )", text, re.S | re.M)
    if not m:
        raise ValueError("the README has no section 'Using the library'")
    out = [shlex.split(line.strip())[1:] for line in m.group(1).splitlines()
           if line.startswith("    clump ") and not line.startswith("    clump check ")]
    if not out:
        raise ValueError("the section 'Using the library' shows no clump command")
    return out


def makefile_commands(text):
    """{variable: argument list} of the Makefile's README_PAIR, README_RES, ... (README_GDS aside)."""
    out = {k: shlex.split(v) for k, v in re.findall(r"^(README_\w+)\s*:=\s*(.*)$", text, re.M) if k != "README_GDS"}
    if not out:
        raise ValueError("the Makefile has no README_* commands")
    return out


def cell_of(args):
    return cli._make(cli.build_parser().parse_args(args)).cell_name


def test_readme_commands_are_built_and_signed_off():
    readme = readme_commands(open(os.path.join(ROOT, "README.md")).read())
    makefile = open(os.path.join(ROOT, "Makefile")).read()
    made = makefile_commands(makefile)
    assert sorted(map(tuple, readme)) == sorted(map(tuple, made.values()))
    cfg = tomllib.load(open(os.path.join(ROOT, "signoff", "tis.toml"), "rb"))
    cells = {c["name"]: c for c in cfg.get("cell", [])}
    gds = re.search(r"^README_GDS\s*:=\s*(.*)$", makefile, re.M).group(1).split()
    for args in readme:
        name = cell_of(args)
        assert f"build/{name}.gds" in gds, name
        assert name in cfg["library"]["cells"] and name in cells, name
        assert cells[name]["layout"].replace("{cell}", name) == f"build/{name}.gds"
        assert cells[name]["schematic"].replace("{cell}", name) == f"build/{name}.spice"


def test_readme_shows_the_default_names():
    """Every file the section "Using the library" names under build/ is the default file of one of its
    commands, and every command's default file is named there (issue: names that hold every parameter)."""
    text = open(os.path.join(ROOT, "README.md")).read()
    section = re.search(r"^## Using the library\n(.*?)(?=^## )", text, re.S | re.M).group(1)
    shown = set(re.findall(r"build/([A-Za-z0-9_]+)\.gds", section))
    made = {cell_of(args) for args in readme_commands(text)}
    assert shown == made
    makefile = open(os.path.join(ROOT, "Makefile")).read()
    gds = re.search(r"^README_GDS\s*:=\s*(.*)$", makefile, re.M).group(1).split()
    assert sorted(gds) == sorted(f"build/{name}.gds" for name in made)


def test_reading_fails_on_missing_sections():
    with pytest.raises(ValueError):
        readme_commands("# clump\n## Set-up\n    clump pair\n## Other\n")
    with pytest.raises(ValueError):
        readme_commands("## Using the library\nno command here\n## Next\n")
    with pytest.raises(ValueError):
        makefile_commands("CELLS := tis_q0\n")
