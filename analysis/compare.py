"""Equations (7) to (12) against ngspice AC of the ideal circuit of analysis/ideal_tis.sp."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, asdict

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import tis_equations as eq  # noqa: E402
import ac  # noqa: E402
import tisrun  # noqa: E402

DECK = os.path.join(HERE, "ideal_tis.sp")

POINTS_PER_DECADE = 100
F_START = 1e7
F_STOP = 1e12

# (7) is exact for its ideal circuit, so only ngspice's arithmetic separates them
BOUND_ZBW0_DB = 0.1
# ngspice's AC of an ideal circuit agrees with the closed form far below this; it keeps the pointwise
# bound of (8) to (12), which is zero at DC, from failing on rounding
ROUNDING_DB = 1e-4


class CompareError(RuntimeError):
    pass


@dataclass
class Parameters:
    """The ideal circuit's elements, SI units."""
    A: float
    tau: float
    R_F: float
    C_pi: float
    C_pd: float
    R_s: float
    L_bw: float

    def values(self):
        return (self.A, self.tau, self.R_F, self.C_pi, self.C_pd, self.R_s, self.L_bw)


def deck(params, zbw0, raw):
    """The top deck: the PD's AC current of 1 A into the chosen subcircuit, AC written to raw as zt."""
    if zbw0:
        instance = (f"xtis pd out ideal_tis_zbw0 a={params.A!r} tau={params.tau!r} rf={params.R_F!r} "
                    f"cpi={params.C_pi!r} cpd={params.C_pd!r}")
    else:
        instance = (f"xtis pd out ideal_tis a={params.A!r} tau={params.tau!r} rf={params.R_F!r} "
                    f"cpi={params.C_pi!r} cpd={params.C_pd!r} rs={params.R_s!r} lbw={params.L_bw!r}")
    return "\n".join([
        "Ideal TIS of Fig. 3 against equations (7) to (12)",
        f".include {DECK}",
        "ipd 0 pd dc 0 ac 1",
        instance,
        ".control",
        "set num_threads=1",
        f"ac dec {POINTS_PER_DECADE} {F_START!r} {F_STOP!r}",
        "let zt = v(out)",
        "set filetype=ascii",
        f"write {raw} zt",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(text, workdir, name="ideal", spiceinit=False):
    """Runs a deck in workdir; returns ngspice's output. An exit code or an error line raises. A deck of
    the kit's devices needs the kit's .spiceinit, which loads its OSDI models."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, name + ".sp"), "w") as f:
        f.write(text)
    env = dict(os.environ)
    if spiceinit:
        root = os.environ.get("PDK_ROOT", "")
        source = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(source):
            raise CompareError(f"no kit .spiceinit at {source} (PDK_ROOT={root!r})")
        shutil.copy(source, os.path.join(workdir, ".spiceinit"))
        env["PDK"] = "ihp-sg13g2"
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True, env=env)
    out = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".out"), "w") as f:
        f.write(out)
    if result.returncode != 0:
        raise CompareError(f"ngspice exited {result.returncode} on {name}.sp:\n{out[-2000:]}")
    bad = re.findall(r"^.*(?:\berror\b|could not find|no such|simulation\(s\) aborted).*$", out, re.I | re.M)
    if bad:
        raise CompareError(f"ngspice reported on {name}.sp:\n" + "\n".join(bad[:10]))
    return out


def read_curve(path):
    """(frequencies, complex Zt) from an ASCII rawfile of frequency and one complex vector."""
    try:
        names, rows = tisrun.read_raw(path, complex_values=True)
    except tisrun.RunError as err:
        raise CompareError(str(err))
    if len(names) != 2:
        raise CompareError(f"{path}: {len(names)} variables, expected frequency and one transimpedance")
    if len(rows) < 2:
        raise CompareError(f"{path}: {len(rows)} points")
    freqs = [row[0].real for row in rows]
    zt = [row[1] for row in rows]
    if not all(math.isfinite(f) and f > 0 for f in freqs) or not all(cmath.isfinite(z) for z in zt):
        raise CompareError(f"{path}: a frequency or a value is not a finite number")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise CompareError(f"{path}: frequencies do not rise")
    if any(z == 0 for z in zt):
        raise CompareError(f"{path}: |Zt| is zero at a point")
    return freqs, zt


def run_ideal(params, zbw0, workdir):
    name = "ideal_zbw0" if zbw0 else "ideal"
    run_ngspice(deck(params, zbw0, name + ".raw"), workdir, name)
    return read_curve(os.path.join(workdir, name + ".raw"))


def db(values):
    return [20 * math.log10(abs(v)) for v in values]


def at_1ghz(freqs, level_db):
    """|Zt| at 1 GHz as the ac bench takes it."""
    try:
        return ac.zt_at_1ghz(list(zip(freqs, level_db)))
    except ac.FigureError as err:
        raise CompareError(str(err)) from err


def bandwidth(freqs, level_db):
    """The ac bench's bw_ghz, in Hz: the last downward crossing above 1 GHz of |Zt(1 GHz)| - 3 dB."""
    curve = list(zip(freqs, level_db))
    try:
        return ac.bandwidth_hz(curve, ac.zt_at_1ghz(curve))
    except ac.FigureError as err:
        raise CompareError(str(err)) from err


def evaluate(expression, params, freqs, derived=True):
    function = eq.evaluator(expression, derived)
    return [complex(function(2j * math.pi * f, *params.values())) for f in freqs]


def bound_db(params, freqs):
    """The largest dB difference that the term dropped by (10) can make at each frequency:
    H(paper) / H(exact) = 1 + x with |x| = |relative_dropped| = r gives |dB| <= -20 log10(1 - r)."""
    out = []
    for x in evaluate(eq.relative_dropped, params, freqs):
        r = abs(x)
        out.append(-20 * math.log10(1 - r) if r < 1 else math.inf)
    return out


def compare(curve, expression, params, bound):
    """The equation against a curve up to the curve's -3 dB frequency. bound is a number of dB or a list
    over the curve's frequencies. Returns the figures and whether every point is within bound."""
    freqs, zt = curve
    measured = db(zt)
    f3 = bandwidth(freqs, measured)
    model = db(evaluate(expression, params, freqs))
    limit = bound if isinstance(bound, list) else [bound] * len(freqs)
    band = [k for k in range(len(freqs)) if freqs[k] <= f3]
    diff = {k: model[k] - measured[k] for k in band}
    worst = max(band, key=lambda k: abs(diff[k]))
    return {
        "f3db_ghz": f3 / 1e9,
        "model_f3db_ghz": bandwidth(freqs, model) / 1e9,
        "max_diff_db": abs(diff[worst]),
        "at_ghz": freqs[worst] / 1e9,
        "bound_db": max(limit[k] for k in band),
        "met": all(abs(diff[k]) <= limit[k] + ROUNDING_DB for k in band),
    }


def ideal_comparisons(params, workdir, zbw0_expression=None, expression=None):
    """Equation (7) against the L_bw = 0, R_s = 0 circuit within 0.1 dB, and (3) with (8) to (12) against
    the full circuit within the bound of the dropped term, each up to the circuit's -3 dB frequency."""
    zbw0_expression = eq.H_zbw0 if zbw0_expression is None else zbw0_expression
    expression = eq.H if expression is None else expression
    curve0 = run_ideal(params, True, workdir)
    curve = run_ideal(params, False, workdir)
    first = compare(curve0, zbw0_expression, params, BOUND_ZBW0_DB)
    second = compare(curve, expression, params, bound_db(params, curve[0]))
    return {"parameters": asdict(params), "eq7": first, "eq8_12": second}
