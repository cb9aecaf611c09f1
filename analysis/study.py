"""`make analysis`: the paper's equations (1) and (7) to (12) against ngspice.

    python analysis/study.py [--run build/signoff/tis] [--out build/analysis]

Reads the folders of the last `signoff run` (RUN/spec: values.csv, the dc bench's dark operating points,
the ac bench's Zt curves and the header and netlist of each), runs its own ngspice decks in OUT and writes
OUT/analysis.md and OUT/analysis.json. Exit 0 when every ideal-circuit comparison and every (1) comparison
holds its bound, 1 when one does not, 2 when an input is missing or garbled or ngspice fails.
"""

import argparse
import json
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import sympy as sp

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ac  # noqa: E402
import compare  # noqa: E402
import eq1  # noqa: E402
import tis_equations as eq  # noqa: E402
import tis_op  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "tis.limits.toml")
STUDY_CORNERS = ("tt", "slow_hot")
WORKERS = 3

# the design review's case for R7: its element values, with A and tau of a TIS near the paper's bandwidth
REVIEW_CASE = dict(A=7.0, tau=3e-12, R_F=300.0, C_pi=60e-15)

tau_out = sp.Symbol("tau_out", positive=True)
C_F = sp.Symbol("C_F", positive=True)
Z_F = eq.R_F / (1 + eq.s * eq.R_F * C_F)

# The paper's forms, then two that add what the TIS has and Fig. 3 has not, to explain the difference.
# Both added forms take the input network exactly (T_exact), not through (10).
FORMS = (
    ("(7)", eq.H_zbw0, ()),
    ("(3) with (8) to (12)", eq.H, ()),
    ("the same, with Q2's output pole", eq.asymptotic(eq.H_inf, eq.T / (1 + eq.s * tau_out)), ("tau_out",)),
    ("the same, with Q2's output pole and C_F", eq.asymptotic(
        Z_F / eq.pd_network, eq.A / ((1 + eq.s * eq.tau) * (1 + eq.s * tau_out) * (1 + Z_F * eq.Y_in))),
     ("tau_out", "C_F")),
)


class StudyError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as f:
        return [c["name"] for c in tomllib.load(f)["corner"]]


def op_at(run, corner, out):
    """Our own op run on the dc bench's dark folder of the corner: (parts, values, temperature)."""
    folder = eq1.bench_folder(run, corner)
    return tis_op.run(os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"),
                      os.path.join(out, "op", corner))


def same_inputs(run, corner):
    """The ac bench's run must have the dc bench's header and netlist, so that one op serves both. They
    differ only in comments and in the dc bench's PD currents of 0, which are the ac bench's defaults."""
    for name in ("header.spice", "cells.spice"):
        paths = [os.path.join(eq1.bench_folder(run, corner), name), os.path.join(run, "spec", "ac", corner, name)]
        texts = []
        for path in paths:
            if not os.path.isfile(path):
                raise StudyError(f"no {path}: run `signoff run signoff/tis.toml` first")
            with open(path) as f:
                texts.append([line for line in f.read().splitlines() if not line.startswith("*")
                              and not re.fullmatch(r"\.param ipd[pn]=0", line.strip())])
        if texts[0] != texts[1]:
            raise StudyError(f"{corner}: the dc and ac benches ran on different {name}")


def bench_figures(curve):
    freqs, zt = curve
    try:
        return ac.figures(list(zip(freqs, compare.db(zt))))
    except ac.FigureError as err:
        raise StudyError(f"the ac bench's curve: {err}")


def tis_study(run, corner, op, fixture):
    """(7) to (12) with A, tau and C_pi of our op against the ac bench's Zt at the corner."""
    same_inputs(run, corner)
    parts, values, temp = op
    ss = tis_op.small_signal(parts, values, temp, fixture)
    curve = compare.read_curve(os.path.join(run, "spec", "ac", corner, "ac.raw"))
    bench = bench_figures(curve)
    freqs = curve[0]
    params = compare.Parameters(A=ss["A"], tau=ss["tau"], R_F=ss["R_F"], C_pi=ss["C_pi"], C_pd=fixture["C_pd"],
                                R_s=fixture["R_s"], L_bw=fixture["L_bw"])
    extra = {"tau_out": (tau_out, ss["tau_out"]), "C_F": (C_F, ss["C_F"])}
    rows = []
    for label, expression, needs in FORMS:
        expression = expression.subs({extra[k][0]: extra[k][1] for k in needs})
        model = compare.db(compare.evaluate(expression, params, freqs))
        model_1g = compare.at_1ghz(freqs, model)
        above = [model[k] for k in range(len(freqs)) if freqs[k] > 1e9]
        at_f3 = compare.db(compare.evaluate(expression, params, [bench["bw_ghz"] * 1e9]))[0]
        bw = compare.bandwidth(freqs, model) / 1e9
        rows.append({
            "form": label,
            "zt_1g_dbohm": model_1g,
            "diff_1g_db": model_1g - bench["zt_1g_dbohm"],
            "diff_at_bw_db": at_f3 - (bench["zt_1g_dbohm"] - 3.0),
            "bw_ghz": bw,
            "diff_bw_pct": 100 * (bw / bench["bw_ghz"] - 1),
            "peaking_db": max(0.0, max(above) - model_1g),
        })
    return {"corner": corner, "op": ss, "bench": bench, "forms": rows}


def eq1_study(run, corner, op, out):
    """(1) against the dc bench's I_D,M1, and our op's split of the difference."""
    result = eq1.from_bench(run, corner, os.path.join(out, "eq1", corner))
    parts, values, _ = op
    own = tis_op.eq1_terms(parts, values)
    point = eq1.last_point(eq1.bench_folder(run, corner))
    nets = ("vdd_dut", "inp", "outp", parts["x"], parts["vcm"])
    side = result["sides"]["inp"]
    literal = sp.lambdify((eq.V_DD, eq.R_c1, eq.I_b1, eq.I_b0, eq.V_be_Q2, eq.V_cm, eq.V_be_Q0, eq.R_F), eq.I_D_M1, "math")
    result["own_op"] = {
        "max_dv": max(abs(values[(n, "v")] - eq1.volts(point, n)) for n in nets),
        "R_F": own["R_F"],
        "I_B_Q0": own["I_B_Q0"],
        "I_trim": own["I_trim"],
        "I_D_M1": own["I_D_M1"],
        "rest": side["I_eq1"] - own["I_B_Q0"] - own["I_trim"] - side["I_D_M1"],
        "R_c1": own["R_c1"],
        "I_b1": own["I_b1"],
        "I_eq1_literal": literal(side["V_DD"], own["R_c1"], own["I_b1"], 0.0, side["V_be_Q2"], side["V_cm"],
                                 side["V_be_Q0"], side["R_F"]),
    }
    return result


def ideal_study(out, ops, fixture):
    """The ideal circuit against (7) and (8) to (12): the review's case and each studied corner's op."""
    sets = [("design review R7 case", compare.Parameters(C_pd=fixture["C_pd"], R_s=fixture["R_s"],
                                                         L_bw=fixture["L_bw"], **REVIEW_CASE))]
    for corner in STUDY_CORNERS:
        parts, values, temp = ops[corner]
        ss = tis_op.small_signal(parts, values, temp, fixture)
        sets.append((f"{corner} operating point", compare.Parameters(
            A=ss["A"], tau=ss["tau"], R_F=ss["R_F"], C_pi=ss["C_pi"], C_pd=fixture["C_pd"], R_s=fixture["R_s"],
            L_bw=fixture["L_bw"])))
    results = []
    for k, (label, params) in enumerate(sets):
        result = compare.ideal_comparisons(params, os.path.join(out, "ideal", str(k)))
        result["case"] = label
        results.append(result)
    return results


def fmt(value, digits=3):
    return f"{value:.{digits}f}"


def report(results, run, seconds):
    lines = [f"# Analysis of the paper's equations against ngspice (run {run}, {seconds:.0f} s)", ""]
    lines += ["## Ideal circuit (analysis/ideal_tis.sp)", "",
              "| case | A | tau (ps) | C_pi (fF) | (7): f_3dB (GHz) | max diff (dB) | bound (dB) | "
              "(8)-(12): f_3dB (GHz) | max diff (dB) | bound (dB) | at (GHz) | model's f_3dB (GHz) | held |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results["ideal"]:
        p, a, b = r["parameters"], r["eq7"], r["eq8_12"]
        lines.append(f"| {r['case']} | {fmt(p['A'], 2)} | {fmt(p['tau'] * 1e12, 2)} | {fmt(p['C_pi'] * 1e15, 1)} | "
                     f"{fmt(a['f3db_ghz'], 1)} | {a['max_diff_db']:.1e} | {a['bound_db']} | {fmt(b['f3db_ghz'], 1)} | "
                     f"{fmt(b['max_diff_db'])} | {fmt(b['bound_db'])} | {fmt(b['at_ghz'], 1)} | "
                     f"{fmt(b['model_f3db_ghz'], 1)} | {'yes' if a['met'] and b['met'] else '**no**'} |")
    lines += ["", "## The TIS schematic at its operating point", ""]
    for r in results["tis"]:
        ss, bench = r["op"], r["bench"]
        lines += [f"### {r['corner']}", "",
                  f"A = {fmt(ss['A'])} (gm,Q0 {fmt(ss['gm_Q0'] * 1e3, 2)} mS, alpha,Q1 {fmt(ss['alpha_Q1'], 4)}, "
                  f"R_C1 {fmt(ss['R_c1'], 1)} Ohm, follower {fmt(ss['follower'])}), "
                  f"tau = {fmt(ss['tau'] * 1e12)} ps (C_x {fmt(ss['C_x'] * 1e15, 2)} fF), "
                  f"C_pi = {fmt(ss['C_pi'] * 1e15, 1)} fF (ESD {fmt(ss['C_esd'] * 1e15, 1)}, Q0 B-E "
                  f"{fmt(ss['C_be_Q0'] * 1e15, 1)}, Q0 B-C with Miller {fmt(ss['C_bc_Q0_miller'] * 1e15, 1)}, "
                  f"M1 {fmt(ss['C_M1'] * 1e15, 1)}, trim {fmt(ss['C_trim'] * 1e15, 1)}), "
                  f"C_T = {fmt(ss['C_T'] * 1e15, 1)} fF, R_F = {fmt(ss['R_F'], 1)} Ohm; "
                  f"Q2's output pole tau_out = {fmt(ss['tau_out'] * 1e12)} ps, C_F = {fmt(ss['C_F'] * 1e15, 2)} fF.", "",
                  f"ac bench: {fmt(bench['zt_1g_dbohm'])} dBOhm at 1 GHz, {fmt(bench['bw_ghz'], 2)} GHz, "
                  f"{fmt(bench['peaking_db'], 2)} dB of peaking.", "",
                  "| form | Zt(1 GHz) (dBOhm) | diff at 1 GHz (dB) | diff at the bench's f_3dB (dB) | f_3dB (GHz) | "
                  "diff in bandwidth | peaking (dB) |",
                  "|---|---|---|---|---|---|---|"]
        for row in r["forms"]:
            lines.append(f"| {row['form']} | {fmt(row['zt_1g_dbohm'])} | {row['diff_1g_db']:+.3f} | "
                         f"{row['diff_at_bw_db']:+.3f} | {fmt(row['bw_ghz'], 2)} | {row['diff_bw_pct']:+.1f} % | "
                         f"{fmt(row['peaking_db'], 2)} |")
        lines.append("")
    lines += ["## Equation (1) against I_D,M1 of the dc bench", "",
              "| corner | V_DD | V_c1 | V_be,Q2 | V_cm | V_be,Q0 | R_F (Ohm) | (1) (uA) | I_D,M1 (uA) | "
              "difference (uA) | held | I_B,Q0 (uA) | rest (uA) | (1) with R_c1 I_b1/2 (uA) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results["eq1"]:
        t, own = r["sides"]["inp"], r["own_op"]
        lines.append(f"| {r['corner']} | {fmt(t['V_DD'], 4)} | {fmt(t['V_c1'], 4)} | {fmt(t['V_be_Q2'], 4)} | "
                     f"{fmt(t['V_cm'], 4)} | {fmt(t['V_be_Q0'], 4)} | {fmt(t['R_F'], 2)} | {fmt(t['I_eq1'] * 1e6, 2)} | "
                     f"{fmt(t['I_D_M1'] * 1e6, 2)} | {t['difference'] * 1e6:+.2f} ({100 * t['relative']:+.2f} %) | "
                     f"{'yes' if r['met'] else '**no**'} | {fmt(own['I_B_Q0'] * 1e6, 2)} | {own['rest'] * 1e6:+.3f} | "
                     f"{fmt(own['I_eq1_literal'] * 1e6, 2)} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "tis"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "analysis"))
    args = parser.parse_args(argv)
    args.run, args.out = os.path.abspath(args.run), os.path.abspath(args.out)
    start = time.time()
    try:
        fixture = tis_op.fixture()
        names = corners()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            ops = dict(zip(names, pool.map(lambda c: op_at(args.run, c, args.out), names)))
        results = {
            "ideal": ideal_study(args.out, ops, fixture),
            "tis": [tis_study(args.run, c, ops[c], fixture) for c in STUDY_CORNERS],
            "eq1": [eq1_study(args.run, c, ops[c], args.out) for c in names],
        }
    except (StudyError, compare.CompareError, eq1.Eq1Error, tis_op.OpError, OSError, KeyError) as err:
        sys.stderr.write(f"analysis: {err}\n")
        return 2
    seconds = time.time() - start
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "analysis.json"), "w") as f:
        json.dump(results, f, indent=1, default=str)
    text = report(results, os.path.relpath(args.run, ROOT), seconds)
    with open(os.path.join(args.out, "analysis.md"), "w") as f:
        f.write(text)
    print(text)
    missed = [r["case"] for r in results["ideal"] if not (r["eq7"]["met"] and r["eq8_12"]["met"])]
    missed += [f"(1) at {r['corner']}" for r in results["eq1"] if not r["met"]]
    if missed:
        sys.stderr.write("analysis: outside the bound: " + ", ".join(missed) + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
