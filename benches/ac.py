"""ac bench of the TIS: the transimpedance of the lit PD on INP at the corner and PD currents that signoff
gives.

    command = "python3 benches/ac.py"   (cell = "tis"; see benches/tisrun.py for the environment)

AC from 10 kHz to 300 GHz, 40 points a decade (300 points over the 7.5 decades; "clump: architecture",
section 6 counts 600), from stage 1's operating point. Zt is
(v(outp) - v(outn)) over the lit PD's AC current of 1 A. Prints, as `name = number`:
    zt_1g_dbohm   |Zt| at 1 GHz, dBOhm
    bw_ghz        the highest frequency above 1 GHz at which |Zt| is still within 3 dB of |Zt(1 GHz)|, GHz
    peaking_db    the largest |Zt| above 1 GHz over |Zt(1 GHz)|, dB; 0 where there is no peak
    hpf_mhz       the highest frequency below 1 GHz at which |Zt| is 3 dB under |Zt(1 GHz)|, MHz
Crossings are interpolated linearly in log frequency and dB between the two points around them. A sweep
with no crossing (|Zt| never 3 dB down above 1 GHz, or never below 1 GHz) fails: the figure is not a
number then.
"""

import math
import os
import sys

import tisrun

POINTS_PER_DECADE = 40
F_START = 1e4
F_STOP = 300e9


class FigureError(RuntimeError):
    pass


def read_ac(path):
    """[(f Hz, |Zt| dBOhm)] from the ASCII rawfile that the bench writes (frequency, then v(zt))."""
    try:
        names, rows = tisrun.read_raw(path, complex_values=True)
    except tisrun.RunError as err:
        raise FigureError(str(err))
    if len(names) != 2:
        raise FigureError(f"{path}: {len(names)} variables, expected frequency and v(zt)")
    if len(rows) < 2:
        raise FigureError(f"{path}: {len(rows)} points")
    out = []
    for k, (f, zt) in enumerate(rows):
        f, z = f.real, abs(zt)
        if not (f > 0 and z > 0):
            raise FigureError(f"{path}: point {k} has f = {f}, |Zt| = {z}")
        out.append((f, 20 * math.log10(z)))
    return out


def _cross(a, b, level):
    """Log-frequency where the segment a-b crosses level (linear in log f and dB)."""
    (f1, d1), (f2, d2) = a, b
    t = (level - d1) / (d2 - d1)
    return 10 ** (math.log10(f1) + t * (math.log10(f2) - math.log10(f1)))


def zt_at_1ghz(curve):
    """|Zt| at 1 GHz of a sorted [(f, dB)] curve, interpolated linearly in log frequency and dB."""
    if any(curve[k + 1][0] <= curve[k][0] for k in range(len(curve) - 1)):
        raise FigureError("frequencies do not rise")
    if not curve[0][0] < 1e9 < curve[-1][0]:
        raise FigureError("the sweep does not span 1 GHz")
    k = next(k for k in range(len(curve)) if curve[k][0] >= 1e9)
    if curve[k][0] == 1e9:
        return curve[k][1]
    (f1, d1), (f2, d2) = curve[k - 1], curve[k]
    t = (math.log10(1e9) - math.log10(f1)) / (math.log10(f2) - math.log10(f1))
    return d1 + t * (d2 - d1)


def bandwidth_hz(curve, z1):
    """The last downward crossing above 1 GHz of z1 - 3 dB."""
    level = z1 - 3.0
    above = [p for p in curve if p[0] > 1e9]
    bw = None
    for a, b in zip(above, above[1:]):
        if a[1] >= level > b[1]:
            bw = _cross(a, b, level)
    if bw is None:
        raise FigureError("|Zt| does not fall 3 dB under its 1 GHz value above 1 GHz")
    return bw


def figures(curve):
    """zt_1g_dbohm, bw_ghz, peaking_db, hpf_mhz of a sorted [(f, dB)] curve."""
    z1 = zt_at_1ghz(curve)
    level = z1 - 3.0
    bw = bandwidth_hz(curve, z1)
    above = [p for p in curve if p[0] > 1e9]
    peaking = max(0.0, max(p[1] for p in above) - z1)
    below = [p for p in curve if p[0] < 1e9]
    hpf = None
    for a, b in zip(below, below[1:]):
        if a[1] < level <= b[1]:
            hpf = _cross(a, b, level)
    if hpf is None:
        raise FigureError("|Zt| is not 3 dB under its 1 GHz value anywhere below 1 GHz")
    return {"zt_1g_dbohm": z1, "bw_ghz": bw / 1e9, "peaking_db": peaking, "hpf_mhz": hpf / 1e6}


ORDER = ("zt_1g_dbohm", "bw_ghz", "peaking_db", "hpf_mhz")


def main():
    try:
        setup = tisrun.Setup.from_env()
        last = setup.stage1()
        setup.stage2("ac", last, [
            f"ac dec {POINTS_PER_DECADE} {F_START!r} {F_STOP!r}",
            "let zt = v(outp) - v(outn)",
            "set filetype=ascii",
            "write ac.raw zt",
        ])
        f = figures(read_ac(os.path.join(setup.workdir, "ac.raw")))
    except (tisrun.RunError, FigureError) as err:
        sys.stderr.write(f"ac: {err}\n")
        return 1
    tisrun.print_figures(f, ORDER)
    return 0


if __name__ == "__main__":
    sys.exit(main())
