"""The loop bench's margins against a second simulation: the loop broken at the same node by a large
inductor (the DC path) and a large capacitor (the AC drive), at tt, ipdp = ipdn = 0, differential mode, for
the cut at the Q0 bases (pm_tis_deg) and at the M1 gates (pm_idcc_deg).

These tests read what `signoff run signoff/tis.toml` made at tt in build/signoff/tis/spec/loop/tt/: the
corner's header.spice, the netlist cells.spice and the bench's command.log, whose comment lines give each
PD point's and mode's crossing frequency and margin. They run only the LC break, in a temporary folder (two
stage 1 and two stage 2 ngspice runs, a few seconds at tt). A missing run folder fails, never skips.

The LC break. The cut is made as the bench makes it (benches/netcut.py, the same devices); a 1 MH inductor
joins each forward net to its return net and a 1 F capacitor joins it to an AC source (+1 on the INP side,
-1 on the INN side). Below 300 GHz and above 10 kHz the inductor is open and the capacitor a short to AC
(60 GOhm and 16 uOhm at 10 kHz), so the return net carries no AC current into the forward side:
    T_LC = -V(return) / V(forward).
That leaves out the loading of the return net by the forward side. With the two-port of the block at the
cut (I = Y V, a the return side, b the forward side) Tian's loop gain is T = (Y12 - Y21) / (Y11 + Y22 +
2 Y21), and T_LC = Y12 / Y11; where Y21 (the block's transfer from the return net back into the forward
side) is small, T = T_LC / L with the loading L = 1 + Y22 / Y11. A second run of the same circuit, with the
sources at 0 and a current of +1 A and -1 A driven into the return nets, gives Y11 and Y21; the first gives
Y12 and Y22 (the inductor's and the capacitor's AC currents taken into account). At the bench's crossing
frequency fc, where |T| = 1 and T = exp(j (PM - 180 deg)) (a phase lag, PM = 180 deg + phi):
  - uncorrected: the phase of T_LC is within |angle L| + 3 deg of T's and |T_LC| within 10 % of |L|: the
    loading sets the tolerance, 3 deg more for the interpolation between the bench's points 0.1 decade
    apart (at most 0.15 deg on a two-pole loop) and Y21. A swapped sense (180 deg) fails while |angle L| +
    3 deg stays under 90 deg (checked); a loop gain off by a factor 2 fails the 10 % on the magnitude.
  - corrected: T_LC / L equals T within 2 % (complex, so within about 1 deg).
  - exact: T from the four Y's equals T within 1 %.
Measured on the schematic (`signoff sim signoff/tis.toml loop --corner tt --schematic`): at the Q0 bases
fc = 15.6 GHz, L = 1.321 at 3.2 deg, T_LC / T = 1.323 at 3.3 deg, corrected and exact within 0.14 %; at the
M1 gates fc = 0.352 MHz, L = 1.064 at 0.01 deg, corrected and exact within 0.01 %; |Y21 / Y11| under 1e-4
at both. The LC break's own crossing at the Q0 bases lies at 20.1 GHz with 57.8 deg: read alone it would
understate the margin by 9.4 deg.
"""

import cmath
import math
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RUN = os.path.join(ROOT, "build", "signoff", "tis", "spec", "loop", "tt")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import netcut  # noqa: E402
import tisrun  # noqa: E402
import tis_cases  # noqa: E402

pytestmark = pytest.mark.signoff

L_HENRY = 1e6
C_FARAD = 1.0
PHASE_SLACK_DEG = 3.0      # interpolation between points 0.1 decade apart, and Y21
MAG_TOL = 0.10
CORRECTED_TOL = 0.02
EXACT_TOL = 0.01


def require_run():
    """Fail, never skip, where signoff has not run the loop bench at tt: its files are these tests' inputs."""
    tis_cases.require_files(RUN, ("header.spice", "cells.spice", "command.log"))


def printed(cut):
    """(fc Hz, PM deg) that the bench printed for the cut at ipd = 0 in differential mode."""
    with open(os.path.join(RUN, "command.log")) as f:
        text = f.read()
    found = re.findall(rf"^\* pm cut={cut} ipd=0 mode=dm f_hz=(\S+) pm_deg=(\S+)$", text, re.M)
    if len(found) != 1:
        pytest.fail(f"command.log holds {len(found)} crossings of cut {cut} at ipd=0, dm; one expected")
    return float(found[0][0]), float(found[0][1])


def corner_vdd():
    with open(os.path.join(RUN, "header.spice")) as f:
        m = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", f.read(), re.M | re.I)
    if not m:
        pytest.fail("the run's header.spice sets no vdd")
    return float(m.group(1))


def lc_break(tmp, cut):
    """{f: (T_LC, Y11, Y12, Y21, Y22)} of the differential half at the cut, from the LC break at tt,
    ipdp = ipdn = 0."""
    os.makedirs(tmp, exist_ok=True)
    setup = loop.LoopSetup(os.path.join(RUN, "header.spice"), os.path.join(RUN, "cells.spice"), str(tmp), corner_vdd())
    with open(setup.netlist) as f:
        text = f.read()
    moves = [m for m in loop.moves(setup.devices, setup.nets) if m[2].startswith(cut + "_")]
    c = netcut.cut(text, "tis", moves)
    path = os.path.join(tmp, "lc_cut.spice")
    with open(path, "w") as f:
        f.write(c.text)
    setup.netlist = path
    setup.extra_nets = [g.fwd_port if role == "fwd" else g.ret_port for _, role, g in c.ports]
    probes = loop.probes(c, setup.pins, cuts=(cut,))[cut]
    assert [p.side for p in probes] == ["p", "n"], "one group a side expected"
    lines = []
    for p in probes:
        n = p.group.name
        lines += [f"* LC break at {n}: the inductor holds DC, the capacitor drives AC",
                  f"llc_{n} {p.fwd} {p.ret} {L_HENRY!r}", f"clc_{n} {p.fwd} src_{n} {C_FARAD!r}",
                  f"vlc_{n} src_{n} 0 dc 0 ac 0", f"ilc_{n} 0 {p.ret} dc 0 ac 0"]
    setup.extra_lines = lines
    sign = {"p": 1, "n": -1}
    vectors = " ".join(f"v({p.fwd}) v({p.ret}) i(vlc_{p.group.name}) i(llc_{p.group.name})" for p in probes)
    control = ["set filetype=ascii", "alter @i.xfix.ipd[acmag] = 0"]
    for run, src in (("a", "vlc"), ("b", "ilc")):
        control += [f"alter @{src}_{p.group.name}[acmag] = {sign[p.side]}" for p in probes]
        control += [f"ac dec {loop.POINTS_PER_DECADE} {loop.F_START!r} {loop.F_STOP!r}", f"write lc_{run}.raw {vectors}"]
        control += [f"alter @{src}_{p.group.name}[acmag] = 0" for p in probes]
    last = setup.stage1()
    setup.stage2("lc", last, control)
    runs = {}
    for run in "ab":
        names, rows = tisrun.read_raw(os.path.join(tmp, f"lc_{run}.raw"), complex_values=True)
        col = {n: k for k, n in enumerate(names)}
        runs[run] = [(r[0].real, {n: r[k] for n, k in col.items()}) for r in rows]

    def half(row, what):
        """The differential half's value: (P side - N side) / 2."""
        p, n = probes
        if what == "va":
            return (row[f"v({p.ret})"] - row[f"v({n.ret})"]) / 2
        if what == "vb":
            return (row[f"v({p.fwd})"] - row[f"v({n.fwd})"]) / 2
        il = (row[f"i(llc_{p.group.name})"] - row[f"i(llc_{n.group.name})"]) / 2
        ic = -(row[f"i(vlc_{p.group.name})"] - row[f"i(vlc_{n.group.name})"]) / 2
        return il if what == "ia" else ic - il  # into the return side: the inductor's; forward side: the rest

    out = {}
    for (f, ra), (fb, rb) in zip(runs["a"], runs["b"]):
        assert f == fb
        va, vb, ia, ib = (half(ra, w) for w in ("va", "vb", "ia", "ib"))
        va2, vb2, ia2, ib2 = (half(rb, w) for w in ("va", "vb", "ia", "ib"))
        ia2 += 1.0  # the 1 A driven into the return net
        det = va * vb2 - vb * va2
        y11, y12 = (ia * vb2 - vb * ia2) / det, (va * ia2 - ia * va2) / det
        y21, y22 = (ib * vb2 - vb * ib2) / det, (va * ib2 - ib * va2) / det
        out[f] = (-va / vb, y11, y12, y21, y22)
    return out


def at(curve, fc, k):
    """Item k of curve {f: tuple} at fc, interpolated linearly in log f on log |x| and the phase."""
    fs = sorted(curve)
    j = next(i for i in range(len(fs) - 1) if fs[i] <= fc <= fs[i + 1])
    x = (math.log10(fc) - math.log10(fs[j])) / (math.log10(fs[j + 1]) - math.log10(fs[j]))
    a, b = curve[fs[j]][k], curve[fs[j + 1]][k]
    dphi = cmath.phase(b / a)
    return cmath.exp(math.log(abs(a)) + x * (math.log(abs(b)) - math.log(abs(a))) + 1j * (cmath.phase(a) + x * dphi))


@pytest.fixture(scope="module")
def breaks(tmp_path_factory):
    require_run()
    tmp = tmp_path_factory.mktemp("lc")
    return {cut: lc_break(str(tmp / cut), cut) for cut in loop.CUTS}


@pytest.mark.parametrize("cut", loop.CUTS)
def test_lc_break_phase_within_the_loading_of_the_bench_margin(breaks, cut):
    fc, pm = printed(cut)
    t = cmath.exp(1j * math.radians(pm - 180))
    curve = breaks[cut]
    t_lc = at(curve, fc, 0)
    y11, y22 = at(curve, fc, 1), at(curve, fc, 4)
    load = 1 + y22 / y11
    tol = abs(math.degrees(cmath.phase(load))) + PHASE_SLACK_DEG
    assert tol < 90, f"the loading turns T by {tol:.1f} deg: too loose to catch a swapped sense"
    assert abs(math.degrees(cmath.phase(t_lc / t))) <= tol, (t_lc, t, load)
    assert abs(abs(t_lc) / abs(load) - 1) <= MAG_TOL, (abs(t_lc), abs(load))


@pytest.mark.parametrize("cut", loop.CUTS)
def test_lc_break_corrected_for_its_loading_equals_the_bench_loop_gain(breaks, cut):
    fc, pm = printed(cut)
    t = cmath.exp(1j * math.radians(pm - 180))
    curve = breaks[cut]
    load = 1 + at(curve, fc, 4) / at(curve, fc, 1)
    assert abs(at(curve, fc, 0) / load / t - 1) <= CORRECTED_TOL


@pytest.mark.parametrize("cut", loop.CUTS)
def test_two_port_from_the_lc_break_gives_the_bench_loop_gain(breaks, cut):
    fc, pm = printed(cut)
    t = cmath.exp(1j * math.radians(pm - 180))
    exact = {f: ((y12 - y21) / (y11 + y22 + 2 * y21),) for f, (_, y11, y12, y21, y22) in breaks[cut].items()}
    assert abs(at(exact, fc, 0) / t - 1) <= EXACT_TOL
