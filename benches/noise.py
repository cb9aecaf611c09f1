"""noise bench of the TIS: the input-referred noise current at the lit PD, and the share of M1 in the
output noise, at the corner and PD currents that signoff gives.

    command = "python3 benches/noise.py"   (cell = "tis"; see benches/tisrun.py for the environment)

ngspice's .noise of v(outp, outn) with the lit PD's current source (the fixture's ipd in instance xfix,
ngspice name i.xfix.ipd) as the input, from stage 1's operating point ("clump: architecture", section 6).
The sweep is 88 points a decade from 10 MHz: 300 points, f_k = 10 MHz * 10^(k/88) for k = 0..299, the
last at 24.988 GHz. ngspice writes power densities (set sqrnoise): V^2/Hz at the output, A^2/Hz at the
input, and, with a summary at every point, each device's output density and that of each of its noise
sources (for the kit's PSP MOS: idid, igig, rgate, rwell, rbulk, two sources both named flicker, ...;
for its VBIC npn13G2: ic, ib, rb, rbi, ...). The band 10 MHz to 25 GHz is
integrated by the trapezoidal rule in linear frequency over the 300 points; its last 12.2 MHz, above the
last point, takes the density of the last point. Prints, as `name = number`:
    in_rms_ua      sqrt of the integrated input-referred density at the lit PD, uArms
    m1_share_pct   both M1 sinks' integrated output noise power over the integrated total output noise
                   power, %
and, as comments, the three largest contributors with their share and each piece of M1 with its share.

M1 is found by its nets, never by name (design review R1): every NMOS with its drain on INP or INN and its
source on VSS (dc.m1_pieces), summed over the pieces that extraction splits it into. ngspice names a kit
MOS's contribution onoise_n.PATH.nMODEL (the PSP instance inside the kit's subcircuit, as dc.py names its
currents), and each of its sources onoise_n.PATH.nMODEL_SOURCE. A device's vector is the sum of its
sources' (held within 1 % at every point), and the devices' vectors sum to the total output noise (held
within 1 % at every point and over the band): a contribution that the parse misses fails the bench. So
does a netlist without M1, an M1 piece without a contribution, a negative contribution, and a noise output
that is missing, garbled or short.

Run time, schematic netlist, dark block: 8 to 11 s of wall time at each corner in the issue-11 closing
`signoff run` (8 runs at once on 8 cores), where stage 2's first start lands at every corner. Before
stage 2's nodesets left out the kit devices' inner nodes, that start failed at tt after 59 s (`signoff sim
signoff/tis.toml noise --corner tt --schematic`, one core). The noise rawfile holds 1,723 vectors of 300
points (12 MB).
"""

import math
import os
import sys

import dc
import tisrun

POINTS_PER_DECADE = 88
F_START = 10e6
F_STOP = 25e9
POINTS = 300
SUM_TOL = 0.01      # the devices' vectors against the total, and each device's sources against its vector
INPUT = "i.xfix.ipd"
PREFIX = "onoise_"


class FigureError(RuntimeError):
    pass


def sweep():
    """The bench's frequencies: what ngspice's `dec 88 10e6 25e9` gives."""
    return [F_START * 10 ** (k / POINTS_PER_DECADE) for k in range(POINTS)]


def integrate(f, s, f_stop=F_STOP):
    """The integral of the density s over f from f[0] to f_stop: trapezoids between the points, and the
    last point's density from f[-1] to f_stop."""
    if len(f) != len(s) or len(f) < 2:
        raise FigureError(f"{len(f)} frequencies for {len(s)} densities")
    if f_stop < f[-1]:
        raise FigureError(f"the band ends at {f_stop} Hz, below the last point {f[-1]} Hz")
    total = sum((f[k + 1] - f[k]) * (s[k] + s[k + 1]) / 2 for k in range(len(f) - 1))
    return total + (f_stop - f[-1]) * s[-1]


class Noise:
    """A noise sweep: frequencies (Hz), total output density onoise (V^2/Hz), input-referred density
    inoise (A^2/Hz), and for each device its output density and those of its sources."""

    def __init__(self, f, onoise, inoise, devices, sources):
        self.f = f
        self.onoise = onoise
        self.inoise = inoise
        self.devices = devices      # {device vector name: [V^2/Hz]}
        self.sources = sources      # {device vector name: [(source vector name, [V^2/Hz])]}


def split(names, rows):
    """Noise of ngspice's noise1 vectors (names, rows as read by tisrun.read_raw). A device's vector is
    every onoise_ name with no other onoise_ name as its prefix followed by '_'; every other onoise_ name is
    a source of the device whose name is its longest such prefix. ngspice may give two sources one name
    (the PSP model's two flicker sources): each counts."""
    if not names or names[0] != "frequency":
        raise FigureError("the noise output does not start with its frequency")
    col = {}
    for k, n in enumerate(names):
        col.setdefault(n, k)
    for need in ("onoise_spectrum", "inoise_spectrum"):
        if need not in col:
            raise FigureError(f"the noise output has no {need}")
    if len(rows) < 2:
        raise FigureError(f"the noise output has {len(rows)} points")
    for r in rows:
        for v in r:
            if not math.isfinite(v):
                raise FigureError("the noise output holds a value that is not a number")
    f = [r[0] for r in rows]
    if any(f[k + 1] <= f[k] for k in range(len(f) - 1)) or f[0] <= 0:
        raise FigureError("the noise output's frequencies do not rise from above 0")
    series = lambda k: [r[k] for r in rows]  # noqa: E731
    parts = [(k, n) for k, n in enumerate(names) if n.startswith(PREFIX) and n != "onoise_spectrum"]
    unique = {n for _, n in parts}
    prefixes = {n: [n[:i] for i in range(len(n)) if n[i] == "_" and n[:i] in unique] for n in unique}
    totals = {n for n in unique if not prefixes[n]}
    devices, sources = {}, {}
    for k, n in parts:
        if n in totals:
            if n in devices:
                raise FigureError(f"two device vectors named {n}")
            devices[n] = series(k)
            sources.setdefault(n, [])
        else:
            owner = max((p for p in prefixes[n] if p in totals), key=len)
            sources.setdefault(owner, []).append((n, series(k)))
    if not devices:
        raise FigureError("the noise output has no device contribution")
    for n, src in sources.items():
        if not src:
            raise FigureError(f"{n} has no noise source of its own")
    return Noise(f, series(col["onoise_spectrum"]), series(col["inoise_spectrum"]), devices, sources)


def read_noise(path):
    """Noise from the ASCII rawfile that the bench writes (ngspice's noise1 plot)."""
    try:
        names, rows = tisrun.read_raw(path)
    except tisrun.RunError as err:
        raise FigureError(str(err))
    return split(names, rows)


def check_sweep(f):
    """The sweep must be the bench's: POINTS points from F_START at POINTS_PER_DECADE a decade."""
    want = sweep()
    if len(f) != len(want):
        raise FigureError(f"the noise sweep has {len(f)} points, not {len(want)}")
    bad = [k for k, (a, b) in enumerate(zip(f, want)) if abs(a - b) > 1e-6 * b]
    if bad:
        raise FigureError(f"point {bad[0]} of the noise sweep is at {f[bad[0]]} Hz, not {want[bad[0]]} Hz")


def check_sums(noise):
    """Each device's sources sum to its vector (within SUM_TOL of it, or of 1e-9 of the total where the
    device gives less) and the devices' vectors to the total, within SUM_TOL at every point; no device's
    density is negative. Returns the largest relative deviation of the devices' sum from the total."""
    for n, src in noise.sources.items():
        for k, v in enumerate(noise.devices[n]):
            s = sum(x[k] for _, x in src)
            if abs(s - v) > SUM_TOL * max(abs(v), 1e-9 * abs(noise.onoise[k])):
                raise FigureError(f"the sources of {n[len(PREFIX):]} sum to {s:.4g} V^2/Hz at "
                                  f"{noise.f[k]:.4g} Hz, its vector is {v:.4g} V^2/Hz")
    worst = 0.0
    for k, total in enumerate(noise.onoise):
        if not total > 0:
            raise FigureError(f"the total output noise is {total} V^2/Hz at {noise.f[k]:.4g} Hz")
        s = 0.0
        for n, v in noise.devices.items():
            if v[k] < 0:
                raise FigureError(f"{n[len(PREFIX):]} gives a negative noise density {v[k]:.4g} V^2/Hz at "
                                  f"{noise.f[k]:.4g} Hz")
            s += v[k]
        worst = max(worst, abs(s - total) / total)
    if worst > SUM_TOL:
        raise FigureError(f"the devices' contributions miss the total output noise by {100 * worst:.3g} % "
                          "at some point: a contribution is not counted")
    return worst


def m1_vectors(devices, nets):
    """{'inp': [vector names], 'inn': [...]} of M1's pieces (dc.m1_pieces: the NMOS sinks on the inputs)."""
    try:
        m1 = dc.m1_pieces(devices, nets)
    except dc.FigureError as err:
        raise FigureError(str(err))
    return {side: [f"{PREFIX}n.{d.path}.n{d.model}" for d in ds] for side, ds in m1.items()}


def ranked(power):
    """[(power, name)] of {name: power}, largest first; equal powers by name."""
    return sorted(((p, n) for n, p in power.items()), key=lambda t: (-t[0], t[1]))


def figures(noise, m1):
    """(figures, notes) of a Noise and M1's vector names by side."""
    check_sweep(noise.f)
    worst = check_sums(noise)
    total = integrate(noise.f, noise.onoise)
    power = {n: integrate(noise.f, v) for n, v in noise.devices.items()}
    summed = sum(power.values())
    if abs(summed - total) > SUM_TOL * total:
        raise FigureError(f"the devices' contributions sum to {summed:.4g} V^2 over the band, the total "
                          f"output noise is {total:.4g} V^2")
    pieces = [n for side in ("inp", "inn") for n in m1[side]]
    missing = [n for n in pieces if n not in power]
    if missing:
        raise FigureError(f"no noise contribution {missing[0]} of an M1 piece in the noise output")
    m1_power = sum(power[n] for n in pieces)
    f = {"in_rms_ua": 1e6 * math.sqrt(integrate(noise.f, noise.inoise)),
         "m1_share_pct": 100 * m1_power / total}
    notes = [f"* output noise {1e3 * math.sqrt(total):.4g} mVrms over 10 MHz to 25 GHz; the devices' "
             f"contributions meet it within {100 * worst:.2g} % at every point"]
    for k, (p, n) in enumerate(ranked(power)[:3]):
        notes.append(f"* contributor {k + 1}: {n[len(PREFIX):]} {100 * p / total:.3g} %")
    for side in ("inp", "inn"):
        for n in m1[side]:
            notes.append(f"* M1 piece on {side.upper()}: {n[len(PREFIX):]} {100 * power[n] / total:.3g} %")
    return f, notes


ORDER = ("in_rms_ua", "m1_share_pct")


def control(raw="noise.raw"):
    """Stage 2's analysis: the noise sweep, every device's and source's density written to raw."""
    return [
        "set sqrnoise",
        f"noise v(outp,outn) {INPUT} dec {POINTS_PER_DECADE} {F_START!r} {F_STOP!r} 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write {raw}",
    ]


def main():
    try:
        setup = tisrun.Setup.from_env()
        m1 = m1_vectors(setup.devices, setup.nets)
        last = setup.stage1()
        raw = os.path.join(setup.workdir, "noise.raw")
        if os.path.exists(raw):
            os.remove(raw)
        setup.stage2("noise", last, control())
        f, notes = figures(read_noise(raw), m1)
    except (tisrun.RunError, FigureError) as err:
        sys.stderr.write(f"noise: {err}\n")
        return 1
    tisrun.print_figures(f, ORDER, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
