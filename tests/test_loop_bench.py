"""benches/loop.py and benches/netcut.py: Tian's loop gain against hand calculations on circuits of ideal
elements run in ngspice (about 0.1 s each), the crossing and phase-margin arithmetic on curves whose answers
are known by hand, the netlist cut on a hierarchical and on a flat netlist, the failures on a netlist
without the cut devices and on garbled or short AC output, and the bench end to end on the frozen design
netlist and on a flat renumbered copy of it (two runs of about 7 s each, 7 ngspice runs each)."""

import cmath
import math
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import netcut  # noqa: E402
import tisnet  # noqa: E402
from test_dc_bench import flat_copy, header, variant  # noqa: E402
from tis_cases import CASES, read, run_bench, setup  # noqa: E402


def grid():
    """The bench's sweep as ngspice makes it (`ac dec 10 10k 300g`): floor(10 x 7.48 decades) + 1 = 75
    points, evenly in log f from F_START to F_STOP."""
    n = int(loop.POINTS_PER_DECADE * math.log10(loop.F_STOP / loop.F_START)) + 1
    return [loop.F_START * (loop.F_STOP / loop.F_START) ** (k / (n - 1)) for k in range(n)]


def test_sweep_is_75_points_from_10_khz_to_300_ghz():
    f = grid()
    assert len(f) == 75 and f[0] == 1e4 and f[-1] == pytest.approx(300e9)
    assert len(f) * 2 * len(loop.MODES) * len(loop.CUTS) == 600


# --- Tian's probe on ideal circuits, against the hand calculation -----------------------------------------

def probe(label, fwd, ret):
    return loop.Probe(netcut.Group(label, 0, None, None), fwd, ret)


def run_ideal(tmp_path, case, params, found, modes, fstart=1e6, fstop=1e10):
    """Runs the circuit of tests/cases/CASE with the bench's probes and control lines; returns
    {(cut, mode): (frequencies, [T])}."""
    deck = [f"Tian's probe on {case}, a circuit of ideal elements",
            ".param " + " ".join(f"{k}={v!r}" for k, v in params.items()),
            f".include {os.path.join(CASES, case)}"]
    deck += [line for ps in found.values() for p in ps for line in p.lines()]
    control = loop.control(found, modes, quiet=())
    control = [line.replace(f"{loop.F_START!r} {loop.F_STOP!r}", f"{fstart!r} {fstop!r}") for line in control]
    deck += [".control"] + control + [".endc", ".end", ""]
    (tmp_path / "ideal.sp").write_text("\n".join(deck))
    r = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0 and "rror" not in r.stdout + r.stderr, r.stdout + r.stderr
    return {(cut, mode): loop.sweep_gain(str(tmp_path), found[cut], cut, mode, signs)
            for cut in found for mode, signs in modes.items()}


VCCS = {"gm": 20e-3, "rin": 1e3, "cin": 1e-12, "rout": 2e3, "cout": 0.5e-12}


def y_vccs(f, p):
    """The two-port of loop_vccs.sp cut at its probe, by hand: Y11 (the return side a), Y12, Y21, Y22
    (the forward side b)."""
    s = 2j * math.pi * f
    return 1 / p["rout"] + s * p["cout"], p["gm"], p["gr"], 1 / p["rin"] + s * p["cin"]


SE = {"se": {"p": 1}}


def test_unilateral_loop_gives_gm_times_rin_parallel_rout(tmp_path):
    p = dict(VCCS, gr=0.0)
    found = {"amp": [probe("amp_p", "b", "a")]}
    f, t = run_ideal(tmp_path, "loop_vccs.sp", p, found, SE)[("amp", "se")]
    for fk, tk in zip(f, t):
        s = 2j * math.pi * fk
        zin = 1 / (1 / p["rin"] + s * p["cin"])
        zout = 1 / (1 / p["rout"] + s * p["cout"])
        hand = p["gm"] * zin * zout / (zin + zout)  # the return ratio of gamp
        assert tk == pytest.approx(hand, rel=1e-6)
    assert abs(t[0]) == pytest.approx(20e-3 * 2e3 / 3, rel=1e-3) and t[0].real > 0  # 13.3 at 1 MHz


def test_single_pole_loop_margin_is_180_minus_atan_of_the_crossing(tmp_path):
    # T = T0 / (1 + f/fp): |T| = 1 at fp sqrt(T0^2 - 1), where PM = 180 - atan(sqrt(T0^2 - 1))
    p = dict(VCCS, gr=0.0)
    f, t = run_ideal(tmp_path, "loop_vccs.sp", p, {"amp": [probe("amp_p", "b", "a")]}, SE,
                     fstart=1e4, fstop=3.2e11)[("amp", "se")]
    t0 = p["gm"] * 2e3 / 3
    fp = 1 / (2 * math.pi * 2e3 / 3 * 1.5e-12)
    [(fc, pm)] = loop.crossings(f, t)
    assert fc == pytest.approx(fp * math.sqrt(t0 ** 2 - 1), rel=5e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(math.sqrt(t0 ** 2 - 1))), abs=0.05)


def test_non_unilateral_loop_gives_tians_loop_gain_not_the_voltage_ratio(tmp_path):
    # Tian: T = (Y12 - Y21) / (Y11 + Y22 + 2 Y21), so that 1 + T = (Y11 + Y12 + Y21 + Y22) / (Y11 + Y22 +
    # 2 Y21), whose numerator is the joined node's admittance: zero exactly at the closed loop's poles
    p = dict(VCCS, gr=4e-3)
    f, t = run_ideal(tmp_path, "loop_vccs.sp", p, {"amp": [probe("amp_p", "b", "a")]}, SE)[("amp", "se")]
    for fk, tk in zip(f, t):
        y11, y12, y21, y22 = y_vccs(fk, p)
        assert tk == pytest.approx((y12 - y21) / (y11 + y22 + 2 * y21), rel=1e-6)
        assert 1 + tk == pytest.approx((y11 + y12 + y21 + y22) / (y11 + y22 + 2 * y21), rel=1e-6)
        tv = (y12 + y22) / (y11 + y21)  # voltage injection alone: 24 % high at 1 MHz here
        assert abs(tv / tk - 1) > 0.1


PAIR = {"gm": 20e-3, "gx": 8e-3, "rin": 1e3, "rc": 2e3, "cin": 1e-12, "rout": 2e3, "cout": 0.5e-12}


def test_differential_and_common_mode_loops_of_a_pair_give_their_own_gains(tmp_path):
    found = {"pair": [probe("pair_p", "bp", "ap"), probe("pair_n", "bn", "an")]}
    out = run_ideal(tmp_path, "loop_pair.sp", PAIR, found, loop.MODES)
    p = PAIR
    for mode, g, rin in (("dm", p["gm"] - p["gx"], p["rin"]), ("cm", p["gm"] + p["gx"], p["rin"] + 2 * p["rc"])):
        f, t = out[("pair", mode)]
        for fk, tk in zip(f, t):
            s = 2j * math.pi * fk
            hand = g / (1 / p["rout"] + s * p["cout"] + 1 / rin + s * p["cin"])
            assert tk == pytest.approx(hand, rel=1e-6), mode
    # 12 mS / 1.5 mS = 8 at 1 MHz in differential mode, 28 mS / 0.7 mS = 40 in common mode
    assert abs(out[("pair", "dm")][1][0]) == pytest.approx(8.0, rel=1e-3)
    assert abs(out[("pair", "cm")][1][0]) == pytest.approx(40.0, rel=1e-3)


# --- loop gain from rawfiles --------------------------------------------------------------------------------

TIS_PROBES = [probe("tis_p", "loopcut_tis_p_0", "inp"), probe("tis_n", "loopcut_tis_n_0", "inn")]


def raw_gain(vname="raw_loop_v.ascii", iname="raw_loop_i.ascii"):
    fv, vrun = loop.read_sweep(os.path.join(CASES, vname), TIS_PROBES)
    fi, irun = loop.read_sweep(os.path.join(CASES, iname), TIS_PROBES)
    if fv != fi:
        raise loop.LoopError("frequencies differ")
    return fv, loop.loop_gain(TIS_PROBES, loop.MODES["dm"], vrun, irun)


def test_loop_gain_of_known_rawfiles():
    # by hand: Tv = 9, Ti = 9 give T = 80 / 20 = 4; Tv = 1 - j, Ti = 2j give T = (1 + 2j) / (3 + j) = 0.5 + 0.5j
    f, t = raw_gain()
    assert f == [1e9, 1e10]
    assert t[0] == pytest.approx(4.0) and t[1] == pytest.approx(0.5 + 0.5j)


@pytest.mark.parametrize("case", ["raw_loop_i_garbled.ascii", "raw_loop_i_short.ascii", "raw_loop_i_one_point.ascii",
                                  "raw_loop_i_no_vector.ascii", "raw_ac.ascii", "no_such.ascii",
                                  "raw_loop_i_shifted.ascii", "tis_small.spice"])
def test_garbled_short_or_mismatched_ac_output_fails(case):
    with pytest.raises(loop.LoopError):
        raw_gain(iname=case)


def test_sweep_gain_fails_on_frequencies_that_differ(tmp_path):
    for name, src in (("v", "raw_loop_v.ascii"), ("i", "raw_loop_i_shifted.ascii")):
        (tmp_path / loop.raw_name("tis", "dm", name)).write_text(read(src))
    with pytest.raises(loop.LoopError, match="differ"):
        loop.sweep_gain(str(tmp_path), TIS_PROBES, "tis", "dm", loop.MODES["dm"])


# --- crossings and phase margin -----------------------------------------------------------------------------

def two_pole(pm):
    """T = fu / (j f (1 + j f / fp)) on the bench's grid, whose margin is pm by hand: |T| = 1 at fc =
    fp tan(90 - pm), where the phase is -90 - atan(fc / fp)."""
    fp = 1e9
    r = math.tan(math.radians(90 - pm))
    fu = fp * r * math.sqrt(1 + r * r)
    f = grid()
    return f, [fu / (1j * x) / (1 + 1j * x / fp) for x in f], fp * r


@pytest.mark.parametrize("pm", [44.9, 45.1, 30.0, 75.0])
def test_two_pole_loop_margin_within_0_15_deg_and_just_past_45(pm):
    f, t, fc = two_pole(pm)
    [(fx, got)] = loop.crossings(f, t)
    assert fx == pytest.approx(fc, rel=5e-3)
    assert got == pytest.approx(pm, abs=0.15)  # linear interpolation on 10 points a decade
    assert (got < 45) == (pm < 45)


def curve(db, phase):
    """T on the bench's grid from |T| in dB and its phase in degrees, both functions of x = log10 f."""
    f = grid()
    return f, [10 ** (db(math.log10(x)) / 20) * cmath.exp(1j * math.radians(phase(math.log10(x)))) for x in f]


def test_three_crossings_each_with_its_margin():
    # |T| = 1 at 1, 10 and 100 MHz (down, up, down), the phase -130, -150 and -170 deg there; |T| in dB and
    # the phase linear in log f between points around each crossing, so the interpolation is exact
    def db(x):
        return -10 * (x - 6) if x < 6.5 else (-5 + 10 * (x - 6.5) if x < 7.5 else 5 - 10 * (x - 7.5))

    f, t = curve(db, lambda x: -90 - 20 * (x - 4))
    cs = loop.crossings(f, t)
    assert [round(math.log10(fx), 6) for fx, _ in cs] == [6, 7, 8]
    assert [pm for _, pm in cs] == pytest.approx([50, 30, 10], abs=1e-6)


@pytest.mark.parametrize("start", [-173.5, 173.5])
def test_loop_that_starts_near_minus_20_gets_its_margin_from_either_half_plane(start):
    # like the TIS loop cut at Q0's bases: T near -20 at 10 kHz, +real at 10 MHz, |T| = 1 at 10 GHz at
    # -113 deg; the phase leaves -180 upward or +180 downward
    def phase(x):
        return start * (7 - x) / 3 if x < 7 else -113 * (x - 7) / 3

    f, t = curve(lambda x: 26 - 8 * max(0.0, x - 7.5) if x < 9 else 14 - 14 * (x - 9), phase)
    [(fc, pm)] = loop.crossings(f, t)
    assert fc == pytest.approx(1e10, rel=1e-6) and pm == pytest.approx(67.0, abs=1e-6)


def test_phase_lead_past_zero_counts_as_distance_to_plus_180():
    f, t = curve(lambda x: 20 - 10 * (x - 4), lambda x: 30.0)
    [(_, pm)] = loop.crossings(f, t)
    assert pm == pytest.approx(150.0)


def test_phase_past_minus_180_at_the_crossing_gives_a_negative_margin():
    f, t = curve(lambda x: 20 - 10 * (x - 4), lambda x: -100 - 50 * (x - 4))  # -200 deg at 1 MHz
    [(_, pm)] = loop.crossings(f, t)
    assert pm == pytest.approx(-20.0)


def test_loop_under_1_everywhere_has_no_crossing():
    f, t = curve(lambda x: -1 - (x - 4), lambda x: -90.0)
    assert loop.crossings(f, t) == []


def test_loop_still_above_1_at_the_sweep_top_fails():
    f, t = curve(lambda x: 1.0, lambda x: -90.0)
    with pytest.raises(loop.LoopError, match="top"):
        loop.crossings(f, t)


def test_phase_step_over_90_deg_below_a_crossing_fails():
    f, t = curve(lambda x: 20 - 10 * (x - 4), lambda x: -10.0 if x < 5 else -130.0)
    with pytest.raises(loop.LoopError, match="coarse"):
        loop.crossings(f, t)


@pytest.mark.parametrize("bad", [0.0, float("nan"), float("inf")])
def test_loop_gain_of_0_or_not_finite_fails(bad):
    f, t = curve(lambda x: 20 - 10 * (x - 4), lambda x: -90.0)
    t[10] = complex(bad)
    with pytest.raises(loop.LoopError):
        loop.crossings(f, t)


def test_frequencies_that_do_not_rise_fail():
    f, t = curve(lambda x: 20 - 10 * (x - 4), lambda x: -90.0)
    f[10], f[11] = f[11], f[10]
    with pytest.raises(loop.LoopError, match="rise"):
        loop.crossings(f, t)


def result(cs, t0=1 + 0j):
    return (cs, 2.0, 1e6, t0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_is_the_least_over_modes_points_and_crossings_either_order(flip):
    items = [(("0", "dm"), [(1e10, 62.0)]), (("2m", "cm"), [(1e6, 57.5), (1e9, 80.0)]),
             (("1m", "dm"), [(1e10, 63.0)])]
    items = list(reversed(items)) if flip else items
    assert loop.worst(dict(items)) == (57.5, "2m", "cm", 1e6)


@pytest.mark.parametrize("flip", [False, True])
def test_figures_take_each_cuts_least_and_note_a_mode_without_crossing(flip):
    tis = [(("0", "dm"), result([(1.5e10, 67.2)])), (("0", "cm"), result([]))]
    idcc = [(("0", "dm"), result([(3.5e5, 86.3)])), (("0", "cm"), result([(2.9e5, 77.1)]))]
    if flip:
        tis, idcc = list(reversed(tis)), list(reversed(idcc))
    notes, fig = loop.notes_and_figures({"tis": dict(tis), "idcc": dict(idcc)})
    assert fig == {"pm_tis_deg": 67.2, "pm_idcc_deg": 77.1}
    assert any(re.fullmatch(r"\* pm cut=tis ipd=0 mode=cm none: .*", n) for n in notes)
    assert "* worst pm_idcc_deg: ipd=0 mode=cm f_hz=2.9e+05 pm_deg=77.1000" in notes


def test_cut_without_a_crossing_in_any_mode_or_point_fails():
    with pytest.raises(loop.LoopError, match="cut idcc"):
        loop.notes_and_figures({"tis": {("0", "dm"): result([(1.5e10, 67.2)])},
                                "idcc": {("0", "dm"): result([]), ("0", "cm"): result([])}})


# --- the netlist cut ----------------------------------------------------------------------------------------

def cut_of(tmp_path, text=None, name="tis_small.spice"):
    s = setup(tmp_path, text, name)
    with open(s.netlist) as f:
        original = f.read()
    return s, original, netcut.cut(original, "tis", loop.moves(s.devices, s.nets))


def devices_after(original, cut):
    """The cut copy's kit devices and wires by tisnet (another parser than netcut's own check): its new
    forward ports on nets fwd:GROUP, its new return ports on the nets they bring out."""
    ports = [p for p in tisnet.parse(original)["tis"][0]]
    names = ports + [f"fwd:{g.name}" if role == "fwd" else g.old_full for _, role, g in cut.ports]
    _, devices, nets = tisnet.load(cut.text, "tis", "xdut", names)
    return {d.path: d for d in devices}, nets


def moved_terminals(original, cut):
    """{(path, terminal): (net before, net after)} of every terminal whose net changed."""
    before = {d.path: d for d in tisnet.load(original)[1]}
    after, _ = devices_after(original, cut)
    assert set(before) == set(after)
    out = {}
    for path, d in before.items():
        a = after[path]
        assert (a.model, a.params) == (d.model, d.params), path
        for t, n in d.terms.items():
            if a.terms[t] != n:
                out[(path, t)] = (n, a.terms[t])
    return out


def test_hierarchical_cut_moves_q0_bases_and_m1_gates_only(tmp_path):
    _, original, cut = cut_of(tmp_path)
    assert moved_terminals(original, cut) == {
        ("xdut.xq0.xqa", "b"): ("inp", "fwd:tis_p_0"), ("xdut.xq0.xqb", "b"): ("inn", "fwd:tis_n_0"),
        ("xdut.xm1.xmp", "g"): ("xdut.gp", "fwd:idcc_p_0"), ("xdut.xm1.xmn", "g"): ("xdut.gn", "fwd:idcc_n_0")}
    assert [(g.name, g.ret_top, g.ret_port) for g in cut.groups] == [
        ("tis_p_0", "inp", None), ("tis_n_0", "inn", None),
        ("idcc_p_0", None, "loopcut_idcc_p_0_ret"), ("idcc_n_0", None, "loopcut_idcc_n_0_ret")]
    # the original subcircuits stay, unchanged, beside the copies for the instances on the cut's path
    for line in ("xqa CP INP VCM VSS npn13G2 Nx=2", "xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8"):
        assert line in cut.text
    lines = cut.text.splitlines()
    assert "xq0 xp xn INP INN vcm VSS loopcut_tis_p_0 loopcut_tis_n_0 loopcut_1_tis_q0" in lines
    assert ".subckt loopcut_1_tis_q0 CP CN INP INN VCM VSS loopcut_tis_p_0 loopcut_tis_n_0" in lines
    assert "xqa CP loopcut_tis_p_0 VCM VSS npn13G2 Nx=2" in lines


def test_hierarchical_cut_keeps_every_element_value_and_parameter(tmp_path):
    _, original, cut = cut_of(tmp_path)
    before = netcut.flat(original, "tis")
    names = [p.lower() for p in netcut.Netlist(original).subckt("tis").ports]
    after = netcut.flat(cut.text, "tis", port_nets=names + [
        f"fwd:{g.name}" if role == "fwd" else g.old_full for _, role, g in cut.ports])
    assert set(before) == set(after) and len(before) == 26
    changed = {p for p in before if before[p] != after[p]}
    assert changed == {"xdut.xq0.xqa", "xdut.xq0.xqb", "xdut.xm1.xmp", "xdut.xm1.xmn"}
    # the continued line of xmn keeps its parameters
    assert after["xdut.xm1.xmn"][2] == ["w=40u", "l=0.45u", "ng=8"]


def test_flat_cut_moves_the_terminals_and_keeps_wires_and_capacitors(tmp_path):
    _, original, cut = cut_of(tmp_path, name="tis_small_flat.spice")
    assert moved_terminals(original, cut) == {
        ("xdut.x9", "b"): ("inp", "fwd:tis_p_0"), ("xdut.x10", "b"): ("inn", "fwd:tis_n_0"),
        ("xdut.x17", "g"): ("xdut.net__10", "fwd:idcc_p_0"), ("xdut.x23", "g"): ("xdut.net__11", "fwd:idcc_n_0")}
    # M1's gate nets are local nets of the flat block: brought out under their own names, as return ports
    assert [(p, role) for p, role, _ in cut.ports] == [
        ("loopcut_tis_p_0", "fwd"), ("loopcut_tis_n_0", "fwd"), ("loopcut_idcc_p_0", "fwd"),
        ("loopcut_idcc_n_0", "fwd"), ("net__10", "ret"), ("net__11", "ret")]
    for line in ("Rw1 INP INP__label1xt0 1.98", "Rw2 VSS VSS__label2xt0 0.52", "C0 INP VSS 1.2f",
                 "C1 NET__8 VSS 3.4f", "X24 NET__10 VDD cap_cmim w=26u l=26u"):
        assert line in cut.text.splitlines()
    after, nets = devices_after(original, cut)
    assert nets.same("inp", "xdut.inp__label1xt0")  # the wiring still joins INP's pieces


def test_cut_of_a_net_inside_a_subcircuit_brings_both_nets_out_through_it():
    # the PTAT core's xq8 base is on NB, a net of tis_ptat only: forward and return nets both pass
    # through a copy of tis_ptat to ports of the block
    original = read("tis_small.spice")
    cut = netcut.cut(original, "tis", [("xdut.xptat.xq8", "b", "core_p")])
    [g] = cut.groups
    assert (g.old_full, g.ret_top, g.ret_port) == ("xdut.xptat.nb", None, "loopcut_core_p_0_ret")
    lines = cut.text.splitlines()
    assert ".subckt loopcut_1_tis_ptat VDD VSS PB loopcut_core_p_0 nb" in lines
    assert "xptat VDD VSS pb loopcut_core_p_0 loopcut_core_p_0_ret loopcut_1_tis_ptat" in lines
    assert moved_terminals(original, cut) == {("xdut.xptat.xq8", "b"): ("xdut.xptat.nb", "fwd:core_p_0")}


def test_flat_q0_on_two_pieces_of_inp_gets_a_probe_on_each(tmp_path):
    text = variant(read("tis_small_flat.spice"), "X10 NET__9 INN NET__8 VSS npn13G2 Nx=2\n",
                   "X10 NET__9 INN NET__8 VSS npn13G2 Nx=2\nX26 NET__7 INP__label1xt0 NET__8 VSS npn13G2 Nx=2\n")
    s, original, cut = cut_of(tmp_path, text, "tis_small_flat.spice")
    tis = [g for g in cut.groups if g.label == "tis_p"]
    assert [(g.name, g.old_full, g.devices) for g in tis] == [
        ("tis_p_0", "inp", [("xdut.x9", "b")]), ("tis_p_1", "xdut.inp__label1xt0", [("xdut.x26", "b")])]
    found = loop.probes(cut, s.pins)
    assert [(p.side, p.fwd, p.ret) for p in found["tis"]] == [
        ("p", "loopcut_tis_p_0", "inp"), ("p", "loopcut_tis_p_1", "loopcut_tis_p_1_ret"), ("n", "loopcut_tis_n_0", "inn")]
    control = "\n".join(loop.control(found))
    assert "alter @vloop_tis_p_1[acmag] = 1" in control and "alter @vloop_tis_n_0[acmag] = -1" in control


@pytest.mark.parametrize("old, new, what", [
    ("xqb CN INN VCM VSS npn13G2 Nx=2\n", "", "INN"),                    # no Q0 on INN
    ("xqa CP INP VCM VSS npn13G2 Nx=2\n", "", "INP"),                    # no Q0 on INP
    ("xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n", "", "M1"),  # no M1 on INP
])
def test_netlist_without_the_cut_devices_fails(tmp_path, old, new, what):
    s = setup(tmp_path, variant(read("tis_small.spice"), old, new))
    with pytest.raises(loop.LoopError, match=what):
        loop.moves(s.devices, s.nets)


def test_cut_of_a_device_or_terminal_that_is_not_there_fails():
    text = read("tis_small.spice")
    for moves, what in (([("xdut.xq0.xqc", "b", "tis_p")], "xqc"), ([("xdut.xq0.xqa", "g", "tis_p")], "terminal"),
                        ([("xdut.xq9.xqa", "b", "tis_p")], "xq9"), ([("xdut.xrcp", "b", "tis_p")], "terminal"),
                        ([], "nothing")):
        with pytest.raises(netcut.CutError, match=what):
            netcut.cut(text, "tis", moves)
    with pytest.raises(netcut.CutError, match="tis_top"):
        netcut.cut(text, "tis_top", [("xdut.xq0.xqa", "b", "tis_p")])


def test_netlist_that_uses_the_cuts_names_already_fails():
    text = read("tis_small.spice").replace("xq0 xp xn INP INN vcm", "xq0 xp xn INP INN loopcut_vcm")
    with pytest.raises(netcut.CutError, match="loopcut_"):
        netcut.cut(text, "tis", [("xdut.xq0.xqa", "b", "tis_p")])


@pytest.mark.parametrize("old, new", [
    ("X6 NET__4 VSS__label2xt0 VSS rppd w=2u l=10.64u b=0", "X6 NET__4 VSS__label2xt0 VSS rppd w=2u l=10.65u b=0"),
    ("C1 NET__8 VSS 3.4f\n", ""),
    ("X22 OUTN RFT0 INN VSS", "X22 OUTN RFT0 loopcut_tis_n_0 VSS"),
    ("X9 NET__7 loopcut_tis_p_0 NET__8", "X9 NET__7 INP NET__8"),
])
def test_self_check_fails_on_a_copy_that_changed_more_than_the_cut(old, new):
    original = read("tis_small_flat.spice")
    cut = netcut.cut(original, "tis", [("xdut.x9", "b", "tis_p"), ("xdut.x10", "b", "tis_n")])
    cut.text = variant(cut.text, old, new)
    with pytest.raises(netcut.CutError):
        netcut.check(original, cut, "tis")


def test_bench_exits_1_on_a_netlist_without_q0_before_any_simulation(tmp_path):
    text = variant(read("tis_small.spice"), "xqb CN INN VCM VSS npn13G2 Nx=2\n")
    (tmp_path / "tis.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* not simulated\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "tis.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="2.5")
    for name in ("SIGNOFF_IPDP", "SIGNOFF_IPDN"):
        env.pop(name, None)
    r = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 1 and "INN" in r.stderr and r.stdout == ""
    assert not list(tmp_path.glob("*.raw")) and not list(tmp_path.glob("ipd_*"))


def test_bench_refuses_a_rows_pd_current(tmp_path):
    env = dict(os.environ, SIGNOFF_IPDP="2m", SIGNOFF_VDD="2.5")
    r = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 1 and "SIGNOFF_IPDP" in r.stderr


# --- tisrun's nodesets on nets ------------------------------------------------------------------------------

def test_nodesets_on_nets_leave_out_the_nodes_inside_kit_devices(tmp_path):
    s = setup(tmp_path)
    last = {"v(xdut.vcm)": 0.38, "v(xdut.xq0.xqa.t)": 0.35, "v(xdut.xq0.xqa.s1)": 1e-10, "v(inp)": 1.2,
            "i(vsupply)": 1e-3, "v(xdut.xq0.xqab)": 0.1}
    # xdut.xq0.xqab is a net whose name starts with a device's path: only "PATH." marks an inner node
    assert s.nodesets(last) == [".nodeset v(xdut.vcm)=0.38", ".nodeset v(inp)=1.2",
                                ".nodeset v(xdut.xq0.xqab)=0.1"]


# --- the bench end to end on the frozen design netlist ------------------------------------------------------

def run_loop(tmp, netlist_text):
    r = run_bench("loop.py", tmp, netlist_text, header, timeout=300)
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    margins = {(m[1], m[2], m[3]): float(m[4]) for m in
               re.finditer(r"^\* pm cut=(\w+) ipd=(\w+) mode=(\w+) f_hz=\S+ pm_deg=(\S+)$", r.stdout, re.M)}
    return r, values, margins


@pytest.fixture(scope="module")
def design_run(tmp_path_factory):
    return run_loop(tmp_path_factory.mktemp("loop") / "design", read("tis_design.spice"))


def test_loop_bench_on_the_design_prints_both_margins_and_every_point(design_run):
    r, values, margins = design_run
    assert r.returncode == 0, r.stderr
    assert set(values) == {"pm_tis_deg", "pm_idcc_deg"}
    # every PD point and mode of both cuts crosses once at tt, but the TIS cut's common mode, which may not
    for cut in ("tis", "idcc"):
        for ipd in ("0", "1m", "2m"):
            assert (cut, ipd, "dm") in margins
        assert values[f"pm_{cut}_deg"] == min(v for k, v in margins.items() if k[0] == cut)


def test_loop_bench_on_a_flat_renumbered_copy_gives_the_same_margins(design_run, tmp_path):
    text = flat_copy(read("tis_design.spice"))
    r, values, margins = run_loop(tmp_path / "flat", text)
    assert r.returncode == 0, r.stderr
    _, hier_values, hier = design_run
    # the same circuit but for a 1 mOhm wire on INP: 0.01 deg
    assert margins.keys() == hier.keys()
    for k in hier:
        assert margins[k] == pytest.approx(hier[k], abs=0.01), k
