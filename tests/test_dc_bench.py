"""benches/dc.py: M1 and the PTAT core found by their nets (design review R1), the worst figures over
devices in either order, the limits of the model cards, and the bench run end to end on the frozen design
netlist (two ngspice runs of about 1 s each)."""

import os
import re
import sys
from types import SimpleNamespace

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dc  # noqa: E402
import tisnet  # noqa: E402
import tisrun  # noqa: E402
from tis_cases import read, run_bench, setup  # noqa: E402

CASES = os.path.join(HERE, "cases")
FIGURES = ("offset_mv", "offset_abs_mv", "idd_ma", "vce_max_v", "idm1_min_ua", "idm1_max_ua", "mos_margin_mv",
           "ptat_ua")



def variant(text, old, new=""):
    """text with old replaced; old must be there, so that a variant never equals its source."""
    assert old in text
    return text.replace(old, new)




def point(s, volts=(), amps=()):
    """A stage 1 point of setup s: every net at 0.6 V, every device at 1 uA, each NMOS's VDSAT 0.1 V, then
    volts {net: V} and amps {device path: A}."""
    last = {"i(i-sweep)": 1.0, "i(vddmeter)": 9e-3}
    for d in s.devices:
        last.update({f"v({n})": 0.6 for n in d.terms.values() if n != "0"})
        if d.kind in ("nmos", "pmos", "npn"):
            last[f"i({dc.current_vector(d).lower()})"] = 1e-6
        if d.kind == "nmos":
            last[f"v(@n.{d.path}.n{d.model}[vdss])"] = 0.1
    by_path = {d.path: d for d in s.devices}
    last.update({f"v({n})": v for n, v in dict(volts).items()})
    last.update({f"i({dc.current_vector(by_path[p]).lower()})": a for p, a in dict(amps).items()})
    return last


def reordered(s):
    return SimpleNamespace(devices=list(reversed(s.devices)), nets=s.nets)


def pieces(s):
    m1 = dc.m1_pieces(s.devices, s.nets)
    return {side: sorted((d.model, tuple(sorted(d.params.items()))) for d in ds) for side, ds in m1.items()}


# --- M1 and the PTAT core by their nets (design review R1) --------------------------------------------------

def test_m1_is_the_nmos_sink_on_each_input(tmp_path):
    s = setup(tmp_path)
    m1 = dc.m1_pieces(s.devices, s.nets)
    assert {side: [d.path for d in ds] for side, ds in m1.items()} == {"inp": ["xdut.xm1.xmp"],
                                                                        "inn": ["xdut.xm1.xmn"]}


def test_flat_renumbered_m1_on_an_inp_piece_equals_the_hierarchical_one(tmp_path):
    flat = setup(tmp_path, name="tis_small_flat.spice")
    assert [d.path for d in dc.m1_pieces(flat.devices, flat.nets)["inp"]] == ["xdut.x17"]
    assert pieces(flat) == pieces(setup(tmp_path))


def test_netlist_without_an_nmos_on_inp_fails(tmp_path):
    s = setup(tmp_path, variant(read("tis_small.spice"), "xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n"))
    with pytest.raises(dc.FigureError, match="INP"):
        dc.m1_pieces(s.devices, s.nets)


def test_ptat_unit_is_the_diode_that_drives_a_degenerated_npn(tmp_path):
    for name, path in (("tis_small.spice", "xdut.xptat.xq1"), ("tis_small_flat.spice", "xdut.x3")):
        s = setup(tmp_path, name=name)
        assert [d.path for d in dc.ptat_unit(s.devices, s.nets)] == [path]


@pytest.mark.parametrize("old, new", [
    ("xq8 nc8 NB ne8 VSS npn13G2 Nx=8\n", ""),                           # the diode drives nothing
    ("xq8 nc8 NB ne8 VSS", "xq8 nc8 NB VSS VSS"),                       # its partner is not degenerated
    ("xq1 NB NB VSS VSS", "xq1 NB NB nx VSS"),                          # the diode's emitter is off VSS
    ("xq1 NB NB VSS VSS", "xq1 NB nb1 VSS VSS"),                        # no diode
])
def test_netlist_without_the_ptat_core_fails(tmp_path, old, new):
    s = setup(tmp_path, variant(read("tis_small.spice"), old, new))
    with pytest.raises(dc.FigureError, match="PTAT"):
        dc.ptat_unit(s.devices, s.nets)


# --- model card limits: VDS, VDB ----------------------------------------------------------------------------

def mos(path, model, d, g="g", s="0", b="0"):
    return tisnet.Device(path, model, {"d": d, "g": g, "s": s, "b": b}, {})


@pytest.mark.parametrize("model, vd, pairs", [("sg13_lv_nmos", 1.6001, {"ds", "db"}),
                                              ("sg13_hv_nmos", 1.6001, {"db"})])
def test_mos_pair_just_past_its_card_limit_gives_a_negative_margin(model, vd, pairs):
    m = dc.mos_margins([mos("xdut.xa", model, "d")], {"v(d)": vd, "v(g)": 0.5})
    assert m[0][0] == pytest.approx(-0.1e-3, abs=1e-9)
    assert {p for margin, _, p, _ in m if margin < 0} == pairs


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_hv_nmos"])
def test_mos_pair_just_inside_its_card_limit_gives_a_positive_margin(model):
    m = dc.mos_margins([mos("xdut.xa", model, "d")], {"v(d)": 1.5999, "v(g)": 0.5})
    assert m[0][0] == pytest.approx(0.1e-3, abs=1e-9)


def test_hv_mos_vds_up_to_3_v_is_inside_its_card():
    # bulk half-way, so that VDB and VSB stay 0.1 V inside their 1.6 V
    m = dc.mos_margins([mos("xdut.xa", "sg13_hv_nmos", "d", s="s", b="b")],
                       {"v(d)": 2.9999, "v(s)": 0.0, "v(b)": 1.5, "v(g)": 1.5})
    assert [(round(x, 6), p) for x, _, p, _ in m[:1]] == [(0.0001, "ds")]


# --- the worst over devices and pairs, in either order ------------------------------------------------------

@pytest.mark.parametrize("flip", [False, True])
def test_mos_margin_is_the_least_over_devices_and_pairs_either_order(flip):
    a = mos("xdut.xa", "sg13_lv_nmos", "da", g="ga")                  # VGS 1.5 V: 100 mV
    b = mos("xdut.xb", "sg13_lv_pmos", "db", g="gb", s="sb", b="sb")  # VDS -1.55 V: 50 mV
    v = {"v(da)": 1.0, "v(ga)": 1.5, "v(db)": 0.0, "v(gb)": 0.5, "v(sb)": 1.55}
    m = dc.mos_margins([b, a] if flip else [a, b], v)
    assert m[0][0] == pytest.approx(0.05) and m[0][1] == "xdut.xb"


@pytest.mark.parametrize("vg, vd", [(1.5, 1.0), (1.0, 1.5)])
def test_mos_margin_takes_the_worse_pair_whichever_it_is(vg, vd):
    m = dc.mos_margins([mos("xdut.xa", "sg13_lv_nmos", "d")], {"v(d)": vd, "v(g)": vg})
    assert m[0][0] == pytest.approx(0.1)


@pytest.mark.parametrize("flip", [False, True])
def test_vce_max_is_the_greatest_either_order(flip):
    a = tisnet.Device("xdut.qa", "npn13g2", {"c": "ca", "b": "ba", "e": "ea", "bn": "0"}, {})
    b = tisnet.Device("xdut.qb", "npn13g2", {"c": "cb", "b": "bb", "e": "0", "bn": "0"}, {})
    v = {"v(ca)": 2.0, "v(ea)": 0.5, "v(cb)": 1.2, "v(ba)": 1.3, "v(bb)": 0.8}
    assert dc.vce([b, a] if flip else [a, b], v)[0] == (pytest.approx(1.5), "xdut.qa")


@pytest.mark.parametrize("inp, inn", [(100e-6, 200e-6), (200e-6, 100e-6)])
@pytest.mark.parametrize("flip", [False, True])
def test_idm1_min_and_max_over_the_two_sinks_either_order(tmp_path, inp, inn, flip):
    s = setup(tmp_path)
    last = point(s, amps={"xdut.xm1.xmp": inp, "xdut.xm1.xmn": inn})
    f, _ = dc.figures(reordered(s) if flip else s, last)
    assert (f["idm1_min_ua"], f["idm1_max_ua"]) == (pytest.approx(100.0), pytest.approx(200.0))


def test_idm1_sums_the_pieces_that_extraction_splits_m1_into(tmp_path):
    text = variant(read("tis_small_flat.spice"), "X23 INN NET__11 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n",
                   "X23 INN NET__11 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4\n"
                   "X26 INN__label3xt0 NET__11 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4\n"
                   "Rw3 INN INN__label3xt0 2.1\n")
    s = setup(tmp_path, text, "tis_small_flat.spice")
    f, notes = dc.figures(s, point(s, amps={"xdut.x17": 150e-6, "xdut.x23": 120e-6, "xdut.x26": 80e-6}))
    assert (f["idm1_min_ua"], f["idm1_max_ua"]) == (pytest.approx(150.0), pytest.approx(200.0))
    assert "(2 pieces)" in notes[1]


@pytest.mark.parametrize("inp_volts, want", [(0.6, 200.0), (-0.05, -200.0)])
def test_idm1_of_a_piece_written_reversed(tmp_path, inp_volts, want):
    # Magic writes some fingers with drain and source swapped; PSP's [ids] keeps its sign (from the higher
    # terminal to the lower), so a reversed piece adds to the side's current while INP is above VSS
    text = variant(read("tis_small_flat.spice"), "X23 INN NET__11 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n",
                   "X23 INN NET__11 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4\n"
                   "X26 VSS NET__11 INN__label3xt0 VSS sg13_hv_nmos w=20u l=0.45u ng=4\n"
                   "Rw3 INN INN__label3xt0 2.1\n")
    s = setup(tmp_path, text, "tis_small_flat.spice")
    last = point(s, volts={"inn": inp_volts, "xdut.inn__label3xt0": inp_volts},
                 amps={"xdut.x17": 500e-6, "xdut.x23": 120e-6, "xdut.x26": 80e-6})
    f, notes = dc.figures(s, last)
    assert (f["idm1_min_ua"], f["idm1_max_ua"]) == tuple(pytest.approx(x) for x in sorted((500.0, want)))
    assert "(2 pieces)" in notes[1]


def test_ptat_sums_the_parallel_pieces_of_the_unit_transistor(tmp_path):
    text = variant(read("tis_small_flat.spice"), "X3 NET__2 NET__2 VSS__label2xt0 VSS npn13G2 Nx=1\n",
                   "X3 NET__2 NET__2 VSS__label2xt0 VSS npn13G2 Nx=1\nX26 NET__2 NET__2 VSS VSS npn13G2 Nx=1\n")
    s = setup(tmp_path, text, "tis_small_flat.spice")
    f, _ = dc.figures(s, point(s, amps={"xdut.x3": 25e-6, "xdut.x26": 15e-6}))
    assert f["ptat_ua"] == pytest.approx(40.0)


def test_figures_of_a_known_point(tmp_path):
    s = setup(tmp_path)
    last = point(s, volts={"outp": 1.25, "outn": 1.2497, "vdd_dut": 2.5, "xdut.xvref.n1": 1.7},
                 amps={"xdut.xptat.xq1": 40e-6, "xdut.xm1.xmp": 180e-6, "xdut.xm1.xmn": 181e-6})
    f, _ = dc.figures(s, last)
    assert f["offset_mv"] == pytest.approx(0.3) and f["offset_abs_mv"] == pytest.approx(0.3)
    assert f["idd_ma"] == pytest.approx(9.0) and f["ptat_ua"] == pytest.approx(40.0)
    # xq2p and xq2n: collector on VDD (2.5 V), emitter on OUTP (1.25 V) and OUTN
    assert f["vce_max_v"] == pytest.approx(1.2503)


@pytest.mark.parametrize("drop", ["i(vddmeter)", "v(outn)", "i(@q.xdut.xptat.xq1.qnpn13g2[ic])",
                                  "i(@n.xdut.xm1.xmn.nsg13_hv_nmos[ids])"])
def test_figures_of_a_point_without_a_vector_fail(tmp_path, drop):
    s = setup(tmp_path)
    last = point(s)
    del last[drop]
    with pytest.raises(dc.FigureError):
        dc.figures(s, last)


@pytest.mark.parametrize("flip", [False, True])
def test_tail_saturation_is_the_least_over_its_pieces_either_order(tmp_path, flip):
    # two tail pieces on the Q0 emitters; VDS 0.40 V on both, VDSAT 0.15 V and 0.20 V: least 200 mV
    text = variant(read("tis_small.spice"), "xmt VCM VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=160\n",
                   "xmt VCM VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=80\n"
                   "xmu VCM VG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1 m=80\n")
    s = setup(tmp_path, text)
    last = point(s, volts={"xdut.vcm": 0.40})
    last["v(@n.xdut.xtail.xmt.nsg13_lv_nmos[vdss])"] = 0.15
    last["v(@n.xdut.xtail.xmu.nsg13_lv_nmos[vdss])"] = 0.20
    f, _ = dc.figures(reordered(s) if flip else s, last)
    assert f["tail_sat_mv"] == pytest.approx(200.0)


# --- the bench end to end on the frozen design netlist ------------------------------------------------------

def header(tmp):
    # the kit's paths written out, as signoff writes them: ngspice 45 reads only the first `.lib
    # $PDK_ROOT/...` line of an included file
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    path = tmp / "header.spice"
    path.write_text("* tt, 27 C, 2.5 V: the corner of the dc bench's end-to-end tests\n" + "".join(
        f".lib {models}/{lib} {section}\n" for lib, section in (
            ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"))) + ".temp 27\n.param vdd=2.5\n")
    return path


def run_dc(tmp, netlist_text):
    r = run_bench("dc.py", tmp, netlist_text, header, timeout=60)
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    return r, values


def flat_copy(text):
    """The netlist flattened, devices renumbered X0, X1, ... in reverse order, inner nets NET_0, NET_1, ...,
    the tis ports kept, and M1's drain moved to an INP piece joined to INP by a 1 mOhm wiring resistor."""
    ports, devices, _ = tisnet.load(text)
    inner = {}

    def name(net, path):
        if net in ports:
            net = net.upper()
            return "INP__label1xt0" if net == "INP" and path.startswith("xdut.xm1.") else net
        return inner.setdefault(net, f"NET_{len(inner)}")

    lines = ["* the frozen design netlist flattened and renumbered (a copy written by tests/test_dc_bench.py)",
             ".subckt tis " + " ".join(p.upper() for p in ports)]
    for k, d in enumerate(reversed(devices)):
        nodes = " ".join(name(d.terms[t], d.path) for t in tisnet.KIT[d.model][1])
        params = " ".join(f"{p}={v}" for p, v in d.params.items())
        lines.append(f"X{k} {nodes} {d.model} {params}")
    return "\n".join(lines + ["Rw1 INP INP__label1xt0 1m", ".ends", ""])


@pytest.fixture(scope="module")
def design_run(tmp_path_factory):
    return run_dc(tmp_path_factory.mktemp("dc") / "design", read("tis_design.spice"))


def test_dc_bench_on_the_design_prints_all_eight_figures(design_run):
    r, values = design_run
    assert r.returncode == 0, r.stderr
    assert set(FIGURES) <= set(values)


def test_dc_bench_on_a_flat_renumbered_copy_gives_the_same_figures(design_run, tmp_path):
    text = flat_copy(read("tis_design.spice"))
    assert "xm1" not in text.lower() and "INP__label1xt0 " in text
    r, flat = run_dc(tmp_path / "flat", text)
    assert r.returncode == 0, r.stderr
    _, hier = design_run
    # 0.1 %; the offsets also within 1 uV, as the dark block's offset is itself below 1 nV
    for k in FIGURES:
        assert flat[k] == pytest.approx(hier[k], rel=1e-3, abs=1e-3 if k.startswith("offset") else 0), k


def test_dc_bench_with_m1_split_and_half_of_it_reversed_gives_the_same_currents(design_run, tmp_path):
    text = variant(read("tis_design.spice"), "xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n",
                   "xmp INP GP VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4\n"
                   "xmq VSS GP INP VSS sg13_hv_nmos w=20u l=0.45u ng=4\n")
    r, split = run_dc(tmp_path / "split", text)
    assert r.returncode == 0, r.stderr
    _, whole = design_run
    for k in ("idm1_min_ua", "idm1_max_ua"):
        assert split[k] == pytest.approx(whole[k], rel=1e-3), k


def test_dc_bench_on_the_design_without_m1_exits_1(tmp_path):
    text = read("tis_design.spice")
    for line in ("xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n",
                 "xmn INN GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n"):
        text = variant(text, line)
    r, values = run_dc(tmp_path / "no_m1", text)
    assert r.returncode == 1 and "M1" in r.stderr and values == {}
