"""The noise bench's figures against a second simulation and a hand calculation ("clump: architecture",
section 6; clump issue 11, item 6). They read what `signoff run signoff/tis.toml` made at tt in
build/signoff/tis/spec/noise/tt/ (its header.spice, cells.spice, noise_*.sp and command.log with the
printed figures), or the run folder that TIS_NOISE_RUN names (for instance one of `signoff sim
signoff/tis.toml noise --corner tt --schematic`, which writes build/signoff/tis.sim.noise/spec/noise/tt/).
A missing run folder fails, never skips.

They run one second simulation, in a temporary folder, from the same header and netlist: stage 1's
operating point again, then in one stage 2 deck M1's operating-point values, a second .noise of
v(outp, outn) and an ac run over the same band (a few seconds a corner on one core, about 70 s at tt while
stage 2's first start fails there: see benches/tisrun.py).

- in_rms_ua against sqrt(integral over 10 MHz to 25 GHz of (onoise(f) / |Zt(f)|)^2 df), with onoise from the
  second .noise and Zt = v(outp) - v(outn) per amp of the lit PD from the ac run. ngspice's `ac dec 88`
  spreads its 300 points from 10 MHz to exactly 25 GHz, 0.05 % wider apart than the noise sweep's
  10^(1/88), so |Zt| is carried to the noise sweep's points linearly in log f and log |Zt|. The integral
  is taken by power-law segments (exact for a density f^a on each segment; the bench uses trapezoids), the
  last segment's power carried on to 25 GHz. Within 1 %: both routes use the same deck and points and
  differ by the integration rule and the interpolation only (0.0005 % at each of the five corners,
  schematic runs of `signoff sim`). Amplitude densities taken for powers (V against V^2) are off by
  orders of magnitude; a band that ends at 12.5 GHz gives 1.84 instead of 3.31 uArms at tt; Hz taken for
  rad/s moves the figure by 150 %.
- m1_share_pct at one point, the sweep point nearest 200 MHz (197 MHz: above M1's flicker corner of a few
  MHz, where the IDCC loop is open and the PD's 38 fF is 21 kOhm beside its 30 Ohm Rs and the low input
  impedance of the TIS, so that a current at INP sees Zt): the share of M1 from the bench's own mapping (noise.m1_vectors on the second
  .noise) against a hand calculation. Each M1 piece's drain current noise is taken from its operating
  point: sid (PSP's channel thermal noise, A^2/Hz; its gamma = sid / (4 k T gm) is 0.75 to 0.83 over
  the corners), plus 4 k T rg gm^2 (its gate resistance), plus sfl / f (its flicker noise), times
  |Zt(f)|^2, for both sides, over the total output density there. On a lone sg13_hv_nmos of M1's size
  at 200 MHz (measured once on a lone-device deck; that deck is not among the tests) ngspice's idid and igig sources together equal
  sid |Z|^2 within 0.1 % (the channel noise is split between the two, flat in frequency; that the split
  is PSP's correlated gate noise is read from these numbers, not from the model's code), its rgate source
  4 k T rg gm^2 |Z|^2 and its flicker source sfl / f |Z|^2. The hand number leaves out the bulk network's
  noise (rwell, rbulk: 9 % of M1's density at tt) and the junctions', so the simulated share is the
  larger: 1.05 to 1.10 times the hand one over the five corners. It must lie between 0.9 and 1.3 times
  it. One side left out (0.55) or counted twice (2.2) falls outside.
- the printed m1_share_pct equals the band share of the second .noise within 1 % (the same deck run again).
"""

import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dc  # noqa: E402
import noise  # noqa: E402
import tisrun  # noqa: E402
import tis_cases  # noqa: E402

pytestmark = pytest.mark.signoff

RUN = os.environ.get("TIS_NOISE_RUN", os.path.join(ROOT, "build", "signoff", "tis", "spec", "noise", "tt"))
BOLTZMANN = 1.380649e-23    # J/K
F_HAND = 200e6              # Hz: the hand calculation's point is the sweep point nearest to it
RMS_TOL = 0.01
SHARE_TOL = 0.01
HAND_RATIO = (0.9, 1.3)     # simulated M1 share over the hand one, at F_HAND


def require_run():
    """Fail, never skip, where the run is missing: its header, netlist and log are the inputs."""
    tis_cases.require_files(RUN, ("header.spice", "cells.spice", "command.log"), " (or set TIS_NOISE_RUN)")


def printed(text):
    """The figures that the bench printed, {name: value}; both must be there."""
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}
    for name in noise.ORDER:
        if name not in values:
            pytest.fail(f"{RUN}/command.log prints no {name}")
    return values


def run_circuit():
    """(vdd V, ipdp A, ipdn A, temperature C) of the run, from its stage 2 deck and header."""
    decks = sorted(n for n in os.listdir(RUN) if re.fullmatch(r"noise_\d+\.sp", n))
    if not decks:
        pytest.fail(f"no noise_N.sp deck in {RUN}")
    with open(os.path.join(RUN, decks[0])) as f:
        deck = f.read()
    with open(os.path.join(RUN, "header.spice")) as f:
        header = f.read()
    vdd = re.search(r"^vsupply vdd 0 (\S+)$", deck, re.M)
    ipd = re.search(r"^\.param ipdp=(\S+) ipdn=(\S+)$", deck, re.M)
    temp = re.search(r"^\.temp (\S+)$", header, re.M)
    if not (vdd and ipd and temp):
        pytest.fail(f"{RUN}: no supply, PD currents or temperature in {decks[0]} and header.spice")
    return float(vdd[1]), float(ipd[1]), float(ipd[2]), float(temp[1])


OPVARS = ("sid", "sfl", "rg", "gm")


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return second_run(tmp_path_factory.mktemp("noise_second"))


def second_run(work):
    """The second simulation in folder work, and what the tests compare."""
    require_run()
    with open(os.path.join(RUN, "command.log")) as f:
        figures = printed(f.read())
    vdd, ipdp, ipdn, temp = run_circuit()
    setup = tisrun.Setup(os.path.join(RUN, "header.spice"), os.path.join(RUN, "cells.spice"), str(work), vdd,
                         ipdp, ipdn)
    m1 = dc.m1_pieces(setup.devices, setup.nets)
    control = []
    for side in ("inp", "inn"):
        for k, d in enumerate(m1[side]):
            for var in OPVARS:
                control += [f"let m1_{var} = @n.{d.path}.n{d.model}[{var}]",
                            f'echo "m1 {side} {k} {var} = $&m1_{var}"']
    control += noise.control("second.raw") + [
        f"ac dec {noise.POINTS_PER_DECADE} {noise.F_START!r} {noise.F_STOP!r}",
        "let zt = v(outp) - v(outn)",
        "write zt.raw zt",
    ]
    last = setup.stage1()
    out = setup.stage2("noise_second", last, control)
    ops = {}
    for m in re.finditer(r"^m1 (inp|inn) (\d+) (\w+) = (\S+)$", out, re.M):
        ops.setdefault((m[1], int(m[2])), {})[m[3]] = float(m[4])
    if len(ops) != len(m1["inp"]) + len(m1["inn"]) or any(len(v) != len(OPVARS) for v in ops.values()):
        pytest.fail(f"ngspice printed the operating point of {len(ops)} M1 pieces, not all of theirs")
    names, rows = tisrun.read_raw(os.path.join(str(work), "second.raw"))
    col = {n: k for k, n in reversed(list(enumerate(names)))}
    _, zrows = tisrun.read_raw(os.path.join(str(work), "zt.raw"), complex_values=True)
    f = [r[0] for r in rows]
    fz = [r[0].real for r in zrows]
    assert len(f) == len(fz) == noise.POINTS
    assert fz[0] == pytest.approx(noise.F_START, rel=1e-9) and fz[-1] == pytest.approx(noise.F_STOP, rel=1e-9)
    return {"figures": figures, "f": f, "onoise": [r[col["onoise_spectrum"]] for r in rows],
            "zt": at(f, fz, [abs(r[1]) for r in zrows]), "ops": ops, "temp": temp, "m1": m1,
            "noise": noise.split(names, rows), "vectors": noise.m1_vectors(setup.devices, setup.nets)}


def at(f, fz, z):
    """z (given at the rising frequencies fz) at each of f, linear in log f and log z between the two points
    of fz around it."""
    out = []
    j = 0
    for x in f:
        if not fz[0] <= x <= fz[-1]:
            pytest.fail(f"{x} Hz lies outside the ac run's {fz[0]} to {fz[-1]} Hz")
        while fz[j + 1] < x:
            j += 1
        t = math.log(x / fz[j]) / math.log(fz[j + 1] / fz[j])
        out.append(math.exp(math.log(z[j]) + t * (math.log(z[j + 1]) - math.log(z[j]))))
    return out


def power_law_integral(f, s, f_stop):
    """Integral of s over f from f[0] to f_stop, s a power of f on each segment (the last segment's power
    carried on to f_stop)."""
    total = 0.0
    a = math.log(s[-1] / s[-2]) / math.log(f[-1] / f[-2]) if s[-1] > 0 and s[-2] > 0 else 0.0
    segs = list(zip(f, f[1:], s, s[1:])) + [(f[-1], f_stop, s[-1], s[-1] * (f_stop / f[-1]) ** a)]
    for f1, f2, s1, s2 in segs:
        if f2 == f1:
            continue
        if not (s1 > 0 and s2 > 0):
            total += (f2 - f1) * (s1 + s2) / 2
            continue
        a = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(a + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)
    return total


def test_in_rms_equals_the_output_noise_over_zt_of_a_second_run(second):
    f, onoise, zt = second["f"], second["onoise"], second["zt"]
    referred = [o / z ** 2 for o, z in zip(onoise, zt)]
    rms_ua = 1e6 * math.sqrt(power_law_integral(f, referred, noise.F_STOP))
    assert rms_ua == pytest.approx(second["figures"]["in_rms_ua"], rel=RMS_TOL)


def test_m1_share_at_one_point_against_the_hand_calculation(second):
    f, onoise, zt, n = second["f"], second["onoise"], second["zt"], second["noise"]
    k = min(range(len(f)), key=lambda i: abs(math.log(f[i] / F_HAND)))
    kt4 = 4 * BOLTZMANN * (second["temp"] + 273.15)
    sid = sum(op["sid"] + kt4 * op["rg"] * op["gm"] ** 2 + op["sfl"] / f[k] for op in second["ops"].values())
    hand = sid * zt[k] ** 2 / onoise[k]
    simulated = sum(n.devices[v][k] for side in ("inp", "inn") for v in second["vectors"][side]) / n.onoise[k]
    assert HAND_RATIO[0] <= simulated / hand <= HAND_RATIO[1], (f[k], simulated, hand)


def test_printed_m1_share_equals_the_band_share_of_the_second_run(second):
    n = second["noise"]
    m1 = [f"onoise_n.{d.path}.n{d.model}" for side in ("inp", "inn") for d in second["m1"][side]]
    share = 100 * sum(power_law_integral(n.f, n.devices[v], noise.F_STOP) for v in m1) / power_law_integral(
        n.f, n.onoise, noise.F_STOP)
    assert share == pytest.approx(second["figures"]["m1_share_pct"], rel=SHARE_TOL)
