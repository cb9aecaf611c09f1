"""Equation (1) against I_D,M1 of the dc bench, with the terms of (1) from the bench's own operating point.

The dc bench's stage 1 (build/signoff/tis/spec/dc/CORNER_ipdn_0_ipdp_0/stage1.raw) saves every node
voltage of the dark block, so VDD, the drop on R_C1, Q2's and Q0's Vbe and Vcm are read there. R_F is the
one term that no node voltage gives: its rppd segments are run alone at the corner, each held at the node
voltages it has in that operating point.
"""

import csv
import os
import re
import sys

import sympy as sp

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import compare  # noqa: E402
import tis_equations as eq  # noqa: E402
import tis_op  # noqa: E402
import tisrun  # noqa: E402

SIDES = (("inp", "outp"), ("inn", "outn"))

# (1) is the current through R_F, and Q0's base takes its share of it before M1 does: (1) must exceed the
# bench's I_D,M1, by at most this fraction of it (Q0's base current is 0.3 to 6 % of I_D,M1 over the corners)
RELATIVE_BOUND = 0.10


class Eq1Error(RuntimeError):
    pass


def bench_folder(run, corner):
    return os.path.join(run, "spec", "dc", f"{corner}_ipdn_0_ipdp_0")


def bench_currents(run, corner):
    """(idm1_min_ua, idm1_max_ua) of the dark block at the corner, from the run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise Eq1Error(f"no {path}: run `signoff run signoff/tis.toml` first")
    found = {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            if row.get("row") in ("idm1_min", "idm1_max") and row.get("where") == f"{corner} ipdn=0 ipdp=0":
                try:
                    found[row["row"]] = float(row["value"])
                except ValueError:
                    raise Eq1Error(f"{path}: {row['row']} at {corner} is {row['value']!r}")
    if set(found) != {"idm1_min", "idm1_max"}:
        raise Eq1Error(f"{path}: no idm1_min and idm1_max of the dark block at {corner}")
    return found["idm1_min"], found["idm1_max"]


def last_point(folder):
    path = os.path.join(folder, "stage1.raw")
    try:
        return tisrun.last_point(path)
    except tisrun.RunError as err:
        raise Eq1Error(str(err))


def volts(point, net):
    if net == "0":
        return 0.0
    key = f"v({net})"
    if key not in point:
        raise Eq1Error(f"the operating point has no {key}")
    return point[key]


def rf_current(header, segments, point, out, workdir, name):
    """The current that leaves the net `out` into R_F's segments, each segment held at its nets' voltages
    of the operating point."""
    nets, lines = {}, []
    for k, d in enumerate(segments):
        ends = []
        for terminal in ("1", "2", "bn"):
            net = d.terms[terminal]
            if net not in nets:
                nets[net] = f"n{len(nets)}"
                lines.append(f"v{nets[net]} {nets[net]} 0 {volts(point, net)!r}")
            ends.append(nets[net])
        params = " ".join(f"{key}={value}" for key, value in d.params.items())
        lines.append(f"x{k} {' '.join(ends)} rppd {params}")
    if out not in nets:
        raise Eq1Error(f"{name}: R_F's segments do not reach {out}")
    source = f"v{nets[out]}"
    text = "\n".join([f"R_F at the operating point ({name})", f".include {header}"] + lines + [
        ".control", "set num_threads=1", "op", f"print i({source})", ".endc", ".end", ""])
    try:
        printed = compare.run_ngspice(text, workdir, name, spiceinit=True)
    except compare.CompareError as err:
        raise Eq1Error(str(err))
    m = re.search(rf"^i\({source}\) = (\S+)", printed, re.M)
    if not m:
        raise Eq1Error(f"{name}: ngspice printed no current through R_F")
    # ngspice's source current flows into its positive node from the circuit
    return -float(m.group(1))


def from_bench(run, corner, workdir):
    """(1) on each side against the bench's I_D,M1, every term from the dc bench's dark operating point."""
    folder = bench_folder(os.path.abspath(run), corner)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise Eq1Error(f"no {path}: run `signoff run signoff/tis.toml` first")
    point = last_point(folder)
    os.makedirs(workdir, exist_ok=True)
    try:
        temp, vdd = tis_op.header_settings(header)
        setup = tisrun.Setup(header, netlist, workdir, vdd)
    except (tis_op.OpError, tisrun.RunError) as err:
        raise Eq1Error(str(err))
    function = sp.lambdify((eq.V_DD, eq.V_c1, eq.V_be_Q2, eq.V_cm, eq.V_be_Q0, eq.R_F), eq.I_D_M1_by_drop, "math")
    sides = {}
    for side, out in SIDES:
        try:
            parts = tis_op.half_circuit(setup.devices, setup.nets, side, out)
        except tis_op.OpError as err:
            raise Eq1Error(str(err))
        v_in, v_out = volts(point, side), volts(point, out)
        ends = [n for d in parts["rf"][:1] for n in (d.terms["1"], d.terms["2"]) if setup.nets.same(n, out)]
        if not ends:
            raise Eq1Error(f"{corner}: R_F's first segment is not on {out.upper()}")
        current = rf_current(header, parts["rf"], point, ends[0], workdir, f"rf_{corner}_{side}")
        if not current > 0:
            raise Eq1Error(f"{corner} {side.upper()}: no current from {out.upper()} into {side.upper()} through R_F")
        terms = {
            "V_DD": volts(point, "vdd_dut"),
            "V_c1": volts(point, "vdd_dut") - volts(point, parts["x"]),
            "V_be_Q2": volts(point, parts["x"]) - v_out,
            "V_cm": volts(point, parts["vcm"]),
            "V_be_Q0": v_in - volts(point, parts["vcm"]),
            "R_F": (v_out - v_in) / current,
        }
        terms["I_eq1"] = function(*(terms[k] for k in ("V_DD", "V_c1", "V_be_Q2", "V_cm", "V_be_Q0", "R_F")))
        sides[side] = terms
    least, most = bench_currents(run, corner)
    return judge(sides, least * 1e-6, most * 1e-6, corner)


def judge(sides, least, most, corner):
    """Pairs the smaller (1) with the bench's idm1_min and the larger with idm1_max."""
    order = sorted(sides, key=lambda side: sides[side]["I_eq1"])
    for side, bench in zip(order, (least, most)):
        sides[side]["I_D_M1"] = bench
        sides[side]["difference"] = sides[side]["I_eq1"] - bench
        sides[side]["relative"] = sides[side]["difference"] / bench
    worst = max(sides.values(), key=lambda t: abs(t["relative"]))["relative"]
    met = all(0 <= t["relative"] <= RELATIVE_BOUND for t in sides.values())
    return {"corner": corner, "sides": sides, "worst": worst, "met": met, "bound": RELATIVE_BOUND}
