"""Default names: two different drawings never share a name, since cells of one name read from two files
merge into one. For each primitive, two cells that differ in exactly one parameter get different names (one
case per parameter that enters the name), equal parameters give equal names, every name is a valid GDS cell
and SPICE subcircuit name, and the command line writes its files under that name."""

import os
import re
import subprocess
import sys

import pytest

from clump.primitives.base import default_name, name_value, nets_digest
from clump.primitives.cap import Cap
from clump.primitives.mirror import Mirror
from clump.primitives.pair import Pair
from clump.primitives.res import Res

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALID = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# Each primitive's base parameters, and for every parameter that enters its name one change of that
# parameter alone (with whatever else that change needs held equal on both sides). The primitive's NAME list
# and these cases must name the same parameters, so a parameter added to NAME needs its case here.
PAIR = dict(units=4, pattern="ABBA", dummies=1, ring="ptap", nx=1, shield="vss")
PAIR_CASES = {
    "pattern": (dict(PAIR, pattern="ABBA"), dict(PAIR, pattern="BAAB")),
    "units": (dict(PAIR), dict(PAIR, units=8)),
    "dummies": (dict(PAIR), dict(PAIR, dummies=2)),
    "ring": (dict(PAIR, dummies=0, shield="none"), dict(PAIR, dummies=0, shield="none", ring="none")),
    "nx": (dict(PAIR), dict(PAIR, nx=2)),
    "shield": (dict(PAIR), dict(PAIR, shield="none")),
    "pins": (dict(PAIR), dict(PAIR, pins="left")),
    "ic": (dict(PAIR), dict(PAIR, ic=5.5)),
    "nets": (dict(PAIR), dict(PAIR, nets="CA=CP")),
}
RES = dict(segments=4, pattern="ABBA", dummies=1, ring="ptap", w=1.0, l=1.0, room=0.0)
RES_CASES = {
    "pattern": (dict(RES), dict(RES, pattern="AABB")),
    "segments": (dict(RES), dict(RES, segments=8)),
    "dummies": (dict(RES), dict(RES, dummies=2)),
    "ring": (dict(RES, dummies=0), dict(RES, dummies=0, ring="none")),
    "w": (dict(RES), dict(RES, w=2.0)),
    "l": (dict(RES), dict(RES, l=1.5)),
    "room": (dict(RES), dict(RES, room=6.0)),
    "nets": (dict(RES), dict(RES, nets="A1=INP")),
}
MIRROR = dict(dev="sg13_lv_nmos", ratio="1:4", centroid=True, w=2.0, l=0.5, ng=2, dummies=1)
MIRROR_CASES = {
    # the ring follows the device (ptap for NMOS, ntap for PMOS), so the two change together
    "dev": (dict(MIRROR), dict(MIRROR, dev="sg13_hv_nmos", l=0.5)),
    "ratio": (dict(MIRROR), dict(MIRROR, ratio="1:2")),
    "centroid": (dict(MIRROR), dict(MIRROR, centroid=False)),
    "w": (dict(MIRROR), dict(MIRROR, w=4.0)),
    "l": (dict(MIRROR), dict(MIRROR, l=1.0)),
    "ng": (dict(MIRROR), dict(MIRROR, ng=1)),
    "dummies": (dict(MIRROR), dict(MIRROR, dummies=2)),
    "ring": (dict(MIRROR, dev="sg13_lv_nmos"), dict(MIRROR, dev="sg13_lv_pmos", ring="ntap")),
    "nets": (dict(MIRROR), dict(MIRROR, nets="DA=OUT")),
}
CAP = dict(array="2x2", ratio="1:1", w=5.0, l=5.0, dummies=0, shield="metal1", shield_net="VSS")
CAP_CASES = {
    "array": (dict(CAP), dict(CAP, array="2x4")),
    "ratio": (dict(CAP, array="2x4"), dict(CAP, array="2x4", ratio="1:3")),
    "w": (dict(CAP), dict(CAP, w=6.0)),
    "l": (dict(CAP), dict(CAP, l=6.0)),
    "dummies": (dict(CAP), dict(CAP, dummies=1)),
    "shield": (dict(CAP), dict(CAP, shield="metal2")),
    "shield_net": (dict(CAP), dict(CAP, shield_net="GND")),
    "shield_net_case": (dict(CAP), dict(CAP, shield_net="vss")),
    "nets": (dict(CAP), dict(CAP, nets="AT=REF")),
}
CASES = [(Pair, PAIR_CASES), (Res, RES_CASES), (Mirror, MIRROR_CASES), (Cap, CAP_CASES)]


def name(cls, params):
    return cls(**params).cell_name


@pytest.mark.parametrize("cls, param, pair", [(cls, p, v) for cls, cases in CASES for p, v in cases.items()],
                         ids=lambda x: x.__name__ if isinstance(x, type) else x if isinstance(x, str) else "")
def test_one_parameter_apart_gives_two_names(cls, param, pair):
    a, b = (name(cls, p) for p in pair)
    assert a != b, (param, a)
    # SPICE reads subcircuit names without case: the two must differ there too
    assert a.casefold() != b.casefold(), (param, a, b)
    for n in (a, b):
        assert VALID.match(n), n


@pytest.mark.parametrize("cls, cases", CASES, ids=lambda x: x.__name__ if isinstance(x, type) else "")
def test_every_parameter_of_the_name_has_its_case(cls, cases):
    """Each entry of the primitive's NAME list is held by a case above (dev by the name itself where the
    primitive draws one device only)."""
    names = {attr.split(".")[0] for _, attr in cls.NAME}
    covered = set(cases) | {"dev"}
    aliases = {"unit": "nx", "counts": "ratio", "form": "centroid"}
    assert {aliases.get(n, n) for n in names} <= covered


@pytest.mark.parametrize("cls, params, dev", [(Pair, PAIR, "npn13G2"), (Res, RES, "rppd"), (Cap, CAP, "cap_cmim")])
def test_the_one_device_is_in_the_name(cls, params, dev):
    """Pair, Res and Cap draw one device each today; its name is in theirs, so that a second device added
    later gets names of its own."""
    assert name(cls, params).split("_")[1:1 + len(dev.split("_"))] == dev.split("_")


@pytest.mark.parametrize("cls, params, same", [
    (Pair, PAIR, dict(PAIR)),
    (Pair, dict(PAIR, shield=None), dict(PAIR, shield="vss")),         # the default shield with a ring is vss
    (Res, RES, dict(RES, w=1, l=1, room=0)),                             # 1 and 1.0 draw the same
    (Res, RES, dict(RES, nets="A1=A1")),                                 # renaming a net to itself renames nothing
    (Mirror, MIRROR, dict(MIRROR, ring="ptap")),                         # the default ring of an NMOS
    (Cap, CAP, dict(CAP)),
    (Cap, dict(CAP, nets="AT=REF,BT=OUT"), dict(CAP, nets="BT=OUT,AT=REF")),   # the renaming's order
])
def test_equal_parameters_give_equal_names(cls, params, same):
    assert name(cls, params) == name(cls, same)


def test_the_issue_s_two_resistors_and_two_pairs():
    """The review's cases: --w 1 and --w 2 of one res command, and a pair at Nx 1 and 2."""
    r = dict(segments=4, pattern="ABBA", dummies=1)
    assert name(Res, dict(r, w=1)) == "res_rppd_ABBA_s4_d1_ptap_w1_l1_room0"
    assert name(Res, dict(r, w=2)) == "res_rppd_ABBA_s4_d1_ptap_w2_l1_room0"
    p = dict(units=4, pattern="ABBA", dummies=1)
    assert name(Pair, dict(p, nx=1)) == "pair_npn13G2_ABBA_u4_d1_ptap_nx1_shvss_ends_ic1"
    assert name(Pair, dict(p, nx=2)) == "pair_npn13G2_ABBA_u4_d1_ptap_nx2_shvss_ends_ic1"


def test_a_given_cell_name_is_kept():
    assert name(Pair, dict(PAIR, nx=4, cell_name="tis_q0")) == "tis_q0"
    assert name(Res, dict(RES, nets="A1=INP", cell_name="tis_rf")) == "tis_rf"


def test_values_as_written():
    assert name_value(1.5) == "1p5"
    assert name_value(2.0) == "2" and name_value(2) == "2"
    assert name_value(0.96) == "0p96"
    assert name_value(0.30000000000000004) == "0p3"
    assert name_value(123.455) == "123p455"
    assert name_value(960 * 0.001) == "0p96"
    assert name_value(2.25e-3) == "0p00225" and name_value(2.5e-7) == "2p5em07" and name_value(1e15) == "1e15"
    assert name_value((1, 160, 8)) == "1x160x8"
    assert name_value("sg13_lv_nmos") == "sg13_lv_nmos"
    for bad in ("a.b", "a-b", "a=b", "a/b", "", -1.5, -1, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            name_value(bad)


def test_the_digest_of_a_renaming():
    assert nets_digest({}) == "" and nets_digest({"CA": "CA"}) == ""
    d = nets_digest({"CA": "CP"})
    assert re.match(r"^[0-9a-f]{8}$", d)
    assert d == nets_digest({"CA": "CP", "CB": "CB"})
    assert d != nets_digest({"CA": "cp"}) != nets_digest({"CB": "CP"})


def test_default_name_reads_the_list():
    class P:
        dev = "x"

        class unit:
            nx = 3

    assert default_name("k", P, [("", "dev"), ("nx", "unit.nx")]) == "k_x_nx3"
    assert default_name("k", P, [("", "dev")], {"A": "B"}) == "k_x_n" + nets_digest({"A": "B"})


def clump(args, cwd):
    return subprocess.run([sys.executable, "-m", "clump", *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


@pytest.mark.parametrize("args, cell", [
    (["res", "--dev", "rppd", "--segments", "4", "--pattern", "ABBA", "--dummies", "1", "--w", "1.5"],
     "res_rppd_ABBA_s4_d1_ptap_w1p5_l1_room0"),
    (["pair", "--units", "4", "--pattern", "ABBA", "--dummies", "1", "--nx", "2"],
     "pair_npn13G2_ABBA_u4_d1_ptap_nx2_shvss_ends_ic1"),
    (["mirror", "--ratio", "1:4", "--l", "0.96"], "mirror_sg13_lv_nmos_1x4_row_w2_l0p96_ng2_d1_ptap"),
    (["cap", "--array", "2x2", "--shield", "metal1", "--shield-net", "GND"],
     "cap_cap_cmim_2x2_1x1_w5_l5_d0_metal1_GND_n" + nets_digest({"VSS": "GND"})),
])
def test_the_cli_writes_under_the_default_name(tmp_path, args, cell):
    r = clump(args, tmp_path)
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(tmp_path / "build")) == [f"{cell}.gds", f"{cell}.spice"]
    assert r.stdout == f"clump {args[0]}: wrote build/{cell}.gds and build/{cell}.spice\n"
    assert f".subckt {cell} " in (tmp_path / "build" / f"{cell}.spice").read_text()
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / f"{cell}.gds"))
    assert [c.name for c in layout.top_cells()] == [cell]


def test_the_cli_names_a_renaming(tmp_path):
    base = ["res", "--segments", "4", "--pattern", "ABBA", "--dummies", "1"]
    r = clump(base + ["--nets", "A1=INP,B1=INN"], tmp_path)
    assert r.returncode == 0, r.stderr
    cell = "res_rppd_ABBA_s4_d1_ptap_w2_l1_room0_n" + nets_digest({"A1": "INP", "B1": "INN"})
    assert sorted(os.listdir(tmp_path / "build")) == [f"{cell}.gds", f"{cell}.spice"]


def test_two_files_read_into_one_layout_keep_their_cells(tmp_path):
    """The review's case end to end: the files of two pairs that differ only in Nx, and of two resistors that
    differ only in w, read into one layout, hold cells of different names all the way down, so nothing merges:
    each top cell keeps the bounding box it had in its own file."""
    import klayout.db as db
    runs = [["pair", "--units", "4", "--pattern", "ABBA", "--dummies", "1", "--nx", nx] for nx in ("1", "2")]
    runs += [["res", "--segments", "4", "--pattern", "ABBA", "--dummies", "1", "--w", w] for w in ("1", "2")]
    alone = {}
    for args in runs:
        r = clump(args, tmp_path)
        assert r.returncode == 0, r.stderr
    files = sorted((tmp_path / "build").glob("*.gds"))
    assert len(files) == 4
    for f in files:
        layout = db.Layout()
        layout.read(str(f))
        alone.update({c.name: c.bbox() for c in layout.each_cell()})
    together = db.Layout()
    for f in files:
        together.read(str(f))
    assert {c.name: c.bbox() for c in together.each_cell()} == alone
    assert len([c for c in together.each_cell() if c.name.startswith("npn13G2")]) == 2
