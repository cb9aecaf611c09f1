"""clump.proof without the deck: the size table, and the comparison on netlists written here in the deck's form."""

import os
import subprocess
import sys

import pytest

from clump import proof

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sizes that the TIS draws: (kind, w, l, ng or b; 1 for a capacitor)
TIS_SIZES = [
    ("rppd", 4, 0.96, 0), ("rppd", 4, 0.85, 0),
    ("sg13_hv_nmos", 24, 0.45, 4), ("sg13_hv_nmos", 0.3, 0.45, 1), ("sg13_hv_nmos", 4.8, 0.45, 4),
    ("sg13_lv_pmos", 8, 10, 1), ("sg13_lv_pmos", 19.2, 16, 1), ("sg13_lv_pmos", 16.5, 16, 1),
    ("sg13_lv_nmos", 1.4, 10, 1), ("sg13_lv_nmos", 10, 0.5, 2), ("sg13_lv_nmos", 8, 0.5, 1),
    ("cap_cmim", 1.2, 1.2, 1), ("cap_cmim", 36, 36, 1),
]


def proof_cli(args, env=None):
    return subprocess.run([sys.executable, "-m", "clump.proof", *args], cwd=ROOT, capture_output=True, text=True,
                          env=dict(env or os.environ, PYTHONPATH=ROOT))


def write_table(tmp_path, rows):
    path = tmp_path / "sizes.csv"
    text = "kind,w_um,l_um,ng,b,size,miss\n" + "".join(f"rppd,{w},{l},,0,case,{miss}\n" for w, l, miss in rows)
    path.write_text(text)
    return str(path)


def write_netlist(tmp_path, pairs, name="proof_rppd.cir"):
    """A netlist in the deck's form: pairs is [(row, side, w, l)], one rppd each, with its own subcircuit."""
    top = [f"X${k} r{row}_{side}_0 r{row}_{side}_1 \\$1 cell{k}" for k, (row, side, _, _) in enumerate(pairs, 1)]
    subs = [f".SUBCKT cell{k} \\$1 \\$2 \\$3\nR$1 \\$1 \\$2 \\$3 rppd w={w}u l={l}u ps=0u b=0\n+ m=1\n"
            f".ENDS cell{k}\n" for k, (_, _, w, l) in enumerate(pairs, 1)]
    path = tmp_path / name
    path.write_text("* written by hand\n\n.SUBCKT proof_rppd\n" + "\n".join(top) + "\n.ENDS proof_rppd\n\n"
                    + "\n".join(subs))
    return str(path)


def compare(tmp_path, rows, pairs):
    return proof_cli(["rppd", "--table", write_table(tmp_path, rows), "--extracted", write_netlist(tmp_path, pairs)])


def compare_caps(tmp_path, rows, pairs):
    """As compare, for cap_cmim: rows is [(w, l)], pairs [(row, side, w, l)], written as the deck writes them."""
    table = tmp_path / "caps.csv"
    table.write_text("kind,w_um,l_um,ng,b,size,miss\n" + "".join(f"cap_cmim,{w},{l},,,case,\n" for w, l in rows))
    top = [f"X${k} r{row}_{side}_0 r{row}_{side}_1 cell{k}" for k, (row, side, _, _) in enumerate(pairs, 1)]
    subs = [f".SUBCKT cell{k} \\$2 \\$3\nC$1 \\$3 \\$2 cap_cmim w={w}u l={l}u A={w * l:g}p P={2 * (w + l):g}u m=1\n"
            f".ENDS cell{k}\n" for k, (_, _, w, l) in enumerate(pairs, 1)]
    netlist = tmp_path / "proof_cap_cmim.cir"
    netlist.write_text(".SUBCKT proof_cap_cmim\n" + "\n".join(top) + "\n.ENDS proof_cap_cmim\n\n" + "\n".join(subs))
    return proof_cli(["cap_cmim", "--table", str(table), "--extracted", str(netlist)])


# Table

def test_table_has_six_sizes_a_kind_and_the_tis_sizes():
    rows = proof.read_table(proof.TABLE)
    for kind in proof.KINDS:
        assert len([r for r in rows if r.kind == kind]) >= 6, kind
    drawn = {(r.kind, r.w, r.l, r.b if proof.KINDS[r.kind].family == "res" else r.ng) for r in rows}
    for size in TIS_SIZES:
        if size[0] in proof.KINDS:
            assert size in drawn, size


def test_table_of_mim_plates():
    plates = {(r.w, r.l) for r in proof.read_table(proof.TABLE, "cap_cmim")}
    # the least plate (MIM.a and MIM.f), CD1 at 26 um as the issue first had it, and two or more not square
    assert (1.14, 1.145) in plates and (26, 26) in plates
    assert len([p for p in plates if p[0] != p[1]]) >= 2


def test_table_with_a_made_up_kind(tmp_path):
    path = tmp_path / "sizes.csv"
    path.write_text("kind,w_um,l_um,ng,b,size,miss\nnokit,1,1,1,,case,\n")
    with pytest.raises(proof.CannotRun, match="nokit"):
        proof.read_table(str(path))


# Comparison

def test_equal_pairs_pass(tmp_path):
    r = compare(tmp_path, [(4, 0.96, ""), (0.5, 0.5, "")],
                [(1, "own", 4, 0.96), (1, "kit", 4, 0.96), (2, "kit", 0.5, 0.5), (2, "own", 0.5, 0.5)])
    assert r.returncode == 0, r.stderr
    assert "2 pairs, 2 agree" in r.stdout


@pytest.mark.parametrize("own, kit", [(3.995, 4), (4, 3.995)])
def test_unequal_w_fails_whichever_is_larger(tmp_path, own, kit):
    r = compare(tmp_path, [(4, 0.96, ""), (0.5, 0.5, "")],
                [(1, "own", own, 0.96), (1, "kit", kit, 0.96), (2, "own", 0.5, 0.5), (2, "kit", 0.5, 0.5)])
    assert r.returncode == 1
    assert r.stderr.strip().splitlines() == [f"proof rppd: rppd row 1 (w=4 l=0.96 b=0, case): w own {own:g}, kit {kit:g}"]


@pytest.mark.parametrize("own, kit", [(0.96, 0.965), (0.965, 0.96)])
def test_unequal_l_fails_whichever_is_larger(tmp_path, own, kit):
    r = compare(tmp_path, [(4, 0.96, "")], [(1, "own", 4, own), (1, "kit", 4, kit)])
    assert r.returncode == 1 and "l own" in r.stderr


def test_equal_plates_pass(tmp_path):
    r = compare_caps(tmp_path, [(1.2, 1.2), (36, 36)],
                     [(1, "own", 1.2, 1.2), (1, "kit", 1.2, 1.2), (2, "own", 36, 36), (2, "kit", 36, 36)])
    assert r.returncode == 0, r.stderr
    assert "2 pairs, 2 agree" in r.stdout and "own class=cap_cmim devices=1 w=36 l=36" in r.stdout


@pytest.mark.parametrize("own, difference", [((1.195, 1.2), "w own 1.195, kit 1.2"),
                                             ((1.2, 1.205), "l own 1.205, kit 1.2")])
def test_unequal_plates_fail(tmp_path, own, difference):
    r = compare_caps(tmp_path, [(1.2, 1.2)], [(1, "own", *own), (1, "kit", 1.2, 1.2)])
    assert r.returncode == 1
    assert r.stderr.strip().splitlines() == [f"proof cap_cmim: cap_cmim row 1 (w=1.2 l=1.2, case): {difference}"]


def test_listed_miss_passes_and_is_reported(tmp_path):
    r = compare(tmp_path, [(4, 0.96, "kit rounds w")], [(1, "own", 4, 0.96), (1, "kit", 3.995, 0.96)])
    assert r.returncode == 0, r.stderr
    assert "listed miss: kit rounds w" in r.stdout and "w own 4, kit 3.995" in r.stdout


def test_missing_device_cannot_pass(tmp_path):
    r = compare(tmp_path, [(4, 0.96, ""), (0.5, 0.5, "")], [(1, "own", 4, 0.96), (1, "kit", 4, 0.96),
                                                             (2, "kit", 0.5, 0.5)])
    assert r.returncode == 2 and "no own device" in r.stderr


def test_device_across_two_rows_cannot_pass(tmp_path):
    netlist = write_netlist(tmp_path, [(1, "own", 4, 0.96), (1, "kit", 4, 0.96)])
    text = open(netlist).read().replace("X$2 r1_kit_0", "X$2 r1_own_1")
    open(netlist, "w").write(text)
    r = proof_cli(["rppd", "--table", write_table(tmp_path, [(4, 0.96, "")]), "--extracted", netlist])
    assert r.returncode == 2 and "joins" in r.stderr


def test_missing_netlist_cannot_pass(tmp_path):
    r = proof_cli(["rppd", "--table", write_table(tmp_path, [(4, 0.96, "")]), "--extracted",
                   str(tmp_path / "none.cir")])
    assert r.returncode == 2 and "none.cir" in r.stderr


@pytest.mark.parametrize("change", [
    ("rppd w=4u", "rppd w=four"),            # a value that is not a number
    ("R$1", "Z$1"),                          # an element the reader does not know
    (".ENDS cell1", ""),                     # a subcircuit left open
    ("X$2 r1_kit_0 r1_kit_1 \\$1 cell2", "X$2 r1_kit_0 r1_kit_1 \\$1 cell9"),   # a call of nothing
])
def test_garbled_netlist_cannot_pass(tmp_path, change):
    netlist = write_netlist(tmp_path, [(1, "own", 4, 0.96), (1, "kit", 4, 0.96)])
    text = open(netlist).read()
    assert change[0] in text
    open(netlist, "w").write(text.replace(change[0], change[1], 1))
    r = proof_cli(["rppd", "--table", write_table(tmp_path, [(4, 0.96, "")]), "--extracted", netlist])
    assert r.returncode == 2, r.stdout + r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


# Tools

def test_without_klayout_on_path(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    r = proof_cli(["rppd", "--table", write_table(tmp_path, [(4, 0.96, "")]), "--run-dir", str(tmp_path / "run")],
                  env)
    assert r.returncode == 2 and "klayout is not on PATH" in r.stderr


def test_failing_deck(tmp_path):
    # A klayout that prints nothing makes the kit's run_lvs.py stop at its version check.
    fake = tmp_path / "bin" / "klayout"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}")
    r = proof_cli(["rppd", "--table", write_table(tmp_path, [(4, 0.96, "")]), "--run-dir", str(tmp_path / "run")],
                  env)
    assert r.returncode == 2 and "deck failed" in r.stderr
