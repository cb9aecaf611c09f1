"""loop bench of the TIS: the phase margins of its two loops by Tian's probe ("clump: architecture", section 6).

    command = "python3 benches/loop.py"   (cell = "tis"; see benches/tisrun.py for the environment)

Prints, as `name = number`:
    pm_tis_deg    the least phase margin of the loop cut at the Q0 bases, deg
    pm_idcc_deg   the least phase margin of the loop cut at the M1 gates, deg
each the least over every crossing of |T| = 1, over differential and common mode, and over the PD points
ipdp = ipdn = 0, 1 and 2 mA, which the bench runs itself (a row's `at` of ipdp or ipdn is refused).

The cut (design review R2). The bench copies the netlist that signoff gives (benches/netcut.py) and moves
terminals onto new nets: the base of every npn13G2 whose base is on INP or INN (Q0), and the gate of every
NMOS with its drain on INP or INN and its source on VSS (M1, found as benches/dc.py finds it), each found
by its nets, never by its name (design review R1). A netlist without them fails. The new nets and the nets
that the terminals left become ports of the block's copy, and the bench joins each pair through a probe.

The probe (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability", IEEE
Circuits and Devices Magazine, 2001). At each cut side a voltage source in series, from the return net
(the one the terminals left) to the forward net (the terminals' new one), and a current source into the
forward net, both 0 at DC, so that the operating point is the block's own. Two AC analyses a mode:
voltage injection (the series sources at AC s, the current sources 0) and current injection (the reverse),
with s = +1 on the INP side, and -1 (differential mode) or +1 (common mode) on the INN side. With the
s-weighted sums over the sides,
    Tv = -sum s V(return) / sum s V(forward)                      (voltage injection)
    Ti = sum s I(probe) / sum s (s - I(probe))                    (current injection; I(probe) the series
                                                                   source's current into the return net)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)
which is Tian's loop gain: 1 + T is zero exactly where the closed loop has a pole, unilateral or not. The
mode split is exact for a symmetric block (the bench holds ipdp = ipdn, and the fixture's two PDs are equal
but for the lit one's AC source, which the bench sets to 0). Four AC analyses per cut and PD point.

The sweep: AC from 10 kHz to 300 GHz, POINTS_PER_DECADE a decade (the count below), for each of the eight
analyses of a PD point, all in one ngspice run from stage 1's operating point (benches/tisrun.py; each AC
analysis solves that operating point again from the same nodesets, so all eight stand on one point).

Phase margin. At every frequency where |T| crosses 1 (interpolated linearly in log f and dB between the two
points around it, the phase likewise), PM = 180 deg + phi, where phi is the phase of T unwrapped from the
lowest frequency, starting from its value in (-180, 180] there. Where phi > 0 the margin is the distance
to +180 deg instead: PM = 180 - |phi| in every case, never more than 180 deg. This matters for the loop
cut at the Q0 bases in differential mode: there T is near -20 at 10 kHz, not near +real (with Q0's
bases held, the IDCC sinks through R_F what Q2's emitter gives, a loop of positive sense whose pole lies
in the right half plane; the closed block is stable, Nyquist's count being one turn about -1, and the
startup bench settles). T then runs through the lower (or upper) half plane to +4.5 at a few MHz, where
R_F's loop takes over, and crosses 1 near 17 GHz (tt); 180 - |phi| gives the same margin whichever half plane
T leaves from. Unwrapping counts a turn about the origin even where |T| < 1, so a loop that turns so and
then crosses 1 again gets a low or negative margin: the rule errs toward a miss, never toward a pass. A
phase step of more than MAX_STEP_DEG between two points below the last crossing fails: the sweep is then
too coarse to unwrap. The margin alone proves no stability where T has a pole in the right half plane;
the bench counts no turns about -1.

A loop's margin is its least over all its crossings. A mode whose |T| stays under 1 over the whole sweep
has no crossing; the bench says so in a comment line and it takes no part in the least. A cut that has no
crossing in any mode at any PD point fails (exit 1): each of the two loops holds the block's gain (TIS)
or its DC cancellation (IDCC) and must have a gain above 1 somewhere, so no crossing means a broken loop or
a bench fault, not an infinite margin. A sweep whose |T| is still at or above 1 at 300 GHz fails too: a
crossing above the sweep cannot be ruled out. A crossing below 10 kHz is not looked for.

Comment lines give every PD point's and mode's T at 10 kHz and crossings (frequency and margin):
    * t0 cut=tis ipd=0 mode=dm f_hz=1e+04 abs=20.15 phase_deg=-173.51
    * pm cut=tis ipd=0 mode=dm f_hz=1.562e+10 pm_deg=67.1997
or `* pm ... mode=cm none: ...` where a mode has none, then the worst of each cut, so that tests read them
from the run's log.

Not measured: the tail-current regulation loop inside tis_bias (MP1/MP2 against DR, MTRIM on VG) is cut
by neither probe; both common-mode loops hold it closed inside them.
"""

import cmath
import math
import os
import sys

import dc
import netcut
import tisrun

# 10 a decade: ngspice spreads 75 points evenly in log f from 10 kHz to 300 GHz (74 steps of 0.101
# decade); 8 sweeps make 600 points a PD point ("clump: architecture", section 6, budgets about 600). At tt
# on the issue-10 schematic (Q0 of Nx=2) the margins from 10 a decade were within 0.07 deg of those from
# 80 a decade, and the phase moves at most
# 56 deg between two points; on a two-pole loop the interpolation is within 0.15 deg
# (tests/test_loop_bench.py).
POINTS_PER_DECADE = 10
F_START = 1e4
F_STOP = 300e9
MAX_STEP_DEG = 90.0         # a larger phase step up to the last crossing cannot be unwrapped safely
PD_POINTS = (("0", 0.0), ("1m", 1e-3), ("2m", 2e-3))
CUTS = ("tis", "idcc")
FIGURE = {"tis": "pm_tis_deg", "idcc": "pm_idcc_deg"}
MODES = {"dm": {"p": 1, "n": -1}, "cm": {"p": 1, "n": 1}}
INJECTIONS = ("v", "i")
QUIET = ("i.xfix.ipd",)     # AC sources of the fixture set to 0: the lit PD's is no part of a loop


class LoopError(RuntimeError):
    pass


# --- the cut ------------------------------------------------------------------------------------------------

def moves(devices, nets):
    """(device path, terminal, label) of every terminal the bench moves: Q0's bases and M1's gates."""
    try:
        q0 = dc.q0_pieces(devices, nets)
        m1 = dc.m1_pieces(devices, nets)
    except dc.FigureError as err:
        raise LoopError(str(err))
    out = [(d.path, "b", "tis_" + side) for side, pin in (("p", "inp"), ("n", "inn")) for d in q0[pin]]
    out += [(d.path, "g", "idcc_" + side) for side, pin in (("p", "inp"), ("n", "inn")) for d in m1[pin]]
    return out


def terminals(group):
    n = len(group.devices)
    return f"{n} terminal{'' if n == 1 else 's'}"


class Probe:
    """Tian's probe at one group of a cut: the series source v<name> from the return net to the forward
    net and the shunt source i<name> into the forward net."""

    def __init__(self, group, fwd, ret):
        self.group = group
        self.cut, self.side = group.label.rsplit("_", 1)
        self.fwd = fwd
        self.ret = ret
        self.v = f"vloop_{group.name}"
        self.i = f"iloop_{group.name}"

    def lines(self):
        return [f"* Tian's probe at {self.group.name}: {terminals(self.group)} moved off {self.ret}",
                f"{self.v} {self.fwd} {self.ret} dc 0 ac 0",
                f"{self.i} 0 {self.fwd} dc 0 ac 0"]

    def vectors(self):
        return [f"v({self.fwd})", f"v({self.ret})", f"i({self.v})"]


def probes(cut, pins, cuts=CUTS):
    """{cut name: [Probe]} from a netcut.Cut; pins maps the block's ports to the bench's nets. Each cut
    must have a probe on its INP side (p) and on its INN side (n)."""
    out = {name: [] for name in cuts}
    for g in cut.groups:
        p = Probe(g, g.fwd_port, g.ret_port if g.ret_port else pins[g.ret_top])
        out[p.cut].append(p)
    for name in cuts:
        sides = {p.side for p in out[name]}
        if sides != {"p", "n"}:
            raise LoopError(f"cut {name} has no probe on the {'INP' if 'p' not in sides else 'INN'} side")
    return out


class LoopSetup(tisrun.Setup):
    """tisrun's Setup with the cut copy of the block: its extra ports on the probes' nets, and the probes."""

    extra_nets = ()
    extra_lines = ()

    def dut(self):
        return "xdut " + " ".join([self.pins[p] for p in self.ports] + list(self.extra_nets)) + " tis"

    def circuit(self, title, vdd_source=None):
        return "\n".join([super().circuit(title, vdd_source)] + list(self.extra_lines))


def make_cut(setup, path):
    """Writes the cut copy of setup's netlist to path and points setup at it; returns {cut: [Probe]}."""
    with open(setup.netlist) as f:
        text = f.read()
    try:
        cut = netcut.cut(text, "tis", moves(setup.devices, setup.nets))
    except netcut.CutError as err:
        raise LoopError(f"the cut: {err}")
    with open(path, "w") as f:
        f.write(cut.text)
    setup.netlist = os.path.abspath(path)
    setup.extra_nets = [g.fwd_port if role == "fwd" else g.ret_port for _, role, g in cut.ports]
    found = probes(cut, setup.pins)
    setup.extra_lines = [line for name in found for p in found[name] for line in p.lines()]
    return found


# --- the analyses -------------------------------------------------------------------------------------------

def raw_name(cut, mode, inj):
    return f"loop_{cut}_{mode}_{inj}.raw"


def control(found, modes=MODES, quiet=QUIET):
    """The control lines of one PD point: per cut, mode and injection one AC analysis, written to its
    rawfile (eight for the bench's two cuts and two modes). The sources in quiet get AC 0 first."""
    lines = ["set filetype=ascii"] + [f"alter @{q}[acmag] = 0" for q in quiet]
    for cut in found:
        for mode, signs in modes.items():
            for inj in INJECTIONS:
                lines.append(f"* cut {cut}, {mode}, {'voltage' if inj == 'v' else 'current'} injection")
                for p in found[cut]:
                    lines.append(f"alter @{p.v if inj == 'v' else p.i}[acmag] = {signs[p.side]}")
                lines.append(f"ac dec {POINTS_PER_DECADE} {F_START!r} {F_STOP!r}")
                lines.append(f"write {raw_name(cut, mode, inj)} " + " ".join(v for p in found[cut] for v in p.vectors()))
                for p in found[cut]:
                    lines.append(f"alter @{p.v if inj == 'v' else p.i}[acmag] = 0")
    return lines


def read_sweep(path, found_cut):
    """(frequencies, {vector: [complex]}) of one rawfile, with every probe vector present."""
    try:
        names, rows = tisrun.read_raw(path, complex_values=True)
    except tisrun.RunError as err:
        raise LoopError(str(err))
    want = [v for p in found_cut for v in p.vectors()]
    missing = [v for v in want if v.lower() not in names]
    if names[:1] != ["frequency"] or missing:
        raise LoopError(f"{path}: the vectors {missing} or the frequency are missing")
    if len(rows) < 2:
        raise LoopError(f"{path}: {len(rows)} points")
    col = {n: k for k, n in enumerate(names)}
    freqs = [r[0].real for r in rows]
    return freqs, {v: [r[col[v.lower()]] for r in rows] for v in want}


def loop_gain(found_cut, signs, vrun, irun):
    """[T] at each frequency from the voltage-injection and current-injection vectors of one mode."""
    out = []
    for k in range(len(next(iter(vrun.values())))):
        vf = sum(signs[p.side] * vrun[f"v({p.fwd})"][k] for p in found_cut)
        vr = sum(signs[p.side] * vrun[f"v({p.ret})"][k] for p in found_cut)
        ia = sum(signs[p.side] * irun[f"i({p.v})"][k] for p in found_cut)
        ib = sum(signs[p.side] * (signs[p.side] - irun[f"i({p.v})"][k]) for p in found_cut)
        if vf == 0 or ib == 0:
            raise LoopError("a probe's forward voltage or current is 0: the probe is not in the loop")
        out.append(tian(-vr / vf, ia / ib))
    return out


def tian(tv, ti):
    """Tian's loop gain from the voltage-injection and current-injection return ratios."""
    if tv + ti + 2 == 0:
        raise LoopError("Tv + Ti = -2: no loop gain")
    return (tv * ti - 1) / (tv + ti + 2)


# --- phase margin -------------------------------------------------------------------------------------------

def unwrapped_phase(t):
    """Phase of T in degrees, unwrapped from the first point (whose phase is in (-180, 180])."""
    out = [math.degrees(cmath.phase(t[0]))]
    for a, b in zip(t, t[1:]):
        d = math.degrees(cmath.phase(b) - cmath.phase(a))
        d = (d + 180.0) % 360.0 - 180.0
        out.append(out[-1] + d)
    return out


def crossings(freqs, t):
    """[(f Hz, PM deg)] at every crossing of |T| = 1, in frequency order. Fails on a sweep that does not
    rise, a value that is 0 or not finite, or |T| at or above 1 at the sweep's top."""
    if len(freqs) != len(t) or len(freqs) < 2:
        raise LoopError(f"{len(freqs)} frequencies and {len(t)} values of T")
    if any(not (f > 0 and math.isfinite(f)) for f in freqs) or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise LoopError("the frequencies do not rise")
    if any(not (abs(x) > 0 and math.isfinite(abs(x))) for x in t):
        raise LoopError("T is 0 or not finite at some frequency")
    db = [20 * math.log10(abs(x)) for x in t]
    if db[-1] >= 0:
        raise LoopError(f"|T| = {abs(t[-1]):.3g} at {freqs[-1]:.3g} Hz, the sweep's top: a crossing may lie above it")
    ph = unwrapped_phase(t)
    out = []
    for k in range(len(t) - 1):
        if (db[k] >= 0) != (db[k + 1] >= 0):
            x = db[k] / (db[k] - db[k + 1])
            lf = math.log10(freqs[k]) + x * (math.log10(freqs[k + 1]) - math.log10(freqs[k]))
            phi = ph[k] + x * (ph[k + 1] - ph[k])
            out.append((10 ** lf, 180.0 - abs(phi)))
            last = k
    if out:
        steps = [abs(ph[k + 1] - ph[k]) for k in range(last + 1)]
        k = max(range(len(steps)), key=lambda j: steps[j])
        if steps[k] > MAX_STEP_DEG:
            raise LoopError(f"the phase of T moves {steps[k]:.0f} deg between {freqs[k]:.3g} and {freqs[k + 1]:.3g} "
                            f"Hz, below a crossing: too coarse a sweep to unwrap it")
    return out


def worst(results):
    """The least margin over results {(ipd, mode): [(f, pm)]}: (pm, ipd, mode, f), or None where no mode
    crosses."""
    best = None
    for (ipd, mode), cs in results.items():
        for f, pm in cs:
            if best is None or pm < best[0]:
                best = (pm, ipd, mode, f)
    return best


def notes_and_figures(results):
    """Comment lines and figures from {cut: {(ipd, mode): (crossings, largest |T|, its frequency, T at the
    lowest frequency)}}."""
    notes, figures = [], {}
    for cut, per in results.items():
        for (ipd, mode), (cs, tmax, fmax, t0) in per.items():
            notes.append(f"* t0 cut={cut} ipd={ipd} mode={mode} f_hz={F_START:.3g} abs={abs(t0):.4g} "
                         f"phase_deg={math.degrees(cmath.phase(t0)):.2f}")
            if not cs:
                notes.append(f"* pm cut={cut} ipd={ipd} mode={mode} none: |T| < 1 from {F_START:.3g} to "
                             f"{F_STOP:.3g} Hz (largest {tmax:.3g} at {fmax:.3g} Hz)")
            for f, pm in cs:
                notes.append(f"* pm cut={cut} ipd={ipd} mode={mode} f_hz={f:.5g} pm_deg={pm:.4f}")
        w = worst({k: v[0] for k, v in per.items()})
        if w is None:
            raise LoopError(f"cut {cut}: |T| stays under 1 in every mode at every PD point: the loop is broken "
                            "or the cut misses it")
        notes.append(f"* worst {FIGURE[cut]}: ipd={w[1]} mode={w[2]} f_hz={w[3]:.5g} pm_deg={w[0]:.4f}")
        figures[FIGURE[cut]] = w[0]
    return notes, figures


def sweep_gain(workdir, found_cut, cut, mode, signs):
    """(frequencies, [T]) of one cut and mode from its two rawfiles in workdir."""
    fv, vrun = read_sweep(os.path.join(workdir, raw_name(cut, mode, "v")), found_cut)
    fi, irun = read_sweep(os.path.join(workdir, raw_name(cut, mode, "i")), found_cut)
    if fv != fi:
        raise LoopError(f"cut {cut} {mode}: the two injections' frequencies differ")
    return fv, loop_gain(found_cut, signs, vrun, irun)


def analyse(workdir, found, modes=MODES):
    """{cut: {mode: (crossings, largest |T|, its frequency, T at the lowest frequency)}} from one PD
    point's rawfiles."""
    out = {}
    for cut in found:
        out[cut] = {}
        for mode, signs in modes.items():
            f, t = sweep_gain(workdir, found[cut], cut, mode, signs)
            k = max(range(len(t)), key=lambda j: abs(t[j]))
            try:
                out[cut][mode] = (crossings(f, t), abs(t[k]), f[k], t[0])
            except LoopError as err:
                raise LoopError(f"cut {cut} {mode}: {err}")
    return out


def main():
    try:
        for var in ("SIGNOFF_IPDP", "SIGNOFF_IPDN"):
            if var in os.environ:
                raise LoopError(f"{var} is set: the loop bench runs its own PD points (0, 1 and 2 mA a side)")
        setup = LoopSetup.from_env()
        found = make_cut(setup, os.path.join(setup.workdir, "loop_cut.spice"))
        top = setup.workdir
        results = {cut: {} for cut in CUTS}
        for label, amps in PD_POINTS:
            setup.workdir = os.path.join(top, f"ipd_{label}")
            os.makedirs(setup.workdir, exist_ok=True)
            setup.ipdp = setup.ipdn = amps
            last = setup.stage1()
            setup.stage2("loop", last, control(found))
            for cut, per in analyse(setup.workdir, found).items():
                for mode, r in per.items():
                    results[cut][(label, mode)] = r
        notes, figures = notes_and_figures(results)
        notes = [f"* cut {cut}: " + "; ".join(f"{p.group.name}, {terminals(p.group)} off {p.ret}"
                                              for p in found[cut]) for cut in CUTS] + notes
    except (tisrun.RunError, LoopError) as err:
        sys.stderr.write(f"loop: {err}\n")
        return 1
    tisrun.print_figures(figures, [FIGURE[c] for c in CUTS], notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
