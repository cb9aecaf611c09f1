"""A, tau, C_pi and the terms of equation (1) from the TIS's operating point in ngspice.

We reach the point as the ac bench does (benches/tisrun.py: stage 1 by continuation in PD current, then
ngspice's own op from it) and print the small-signal parameters of the devices of one half circuit, the
INP side, found by their nets. The half circuit is the paper's Fig. 3: Q0 with its emitters on Vcm (a
virtual ground in differential mode), the cascode Q1 into R_C1, the follower Q2 driving R_F back to INP.
"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import dc  # noqa: E402
import tisrun  # noqa: E402

FIXTURE = os.path.join(os.path.dirname(HERE), "benches", "fixture.sp")

# the kit's model card inside each device subcircuit
NPN_MODEL = "npn13g2_nx_vbic"


class OpError(RuntimeError):
    pass


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not m:
        raise OpError(f"{text!r} is no SPICE number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def fixture(path=FIXTURE):
    """The lit PD's C_pd, R_s and L_bw, the ESD stand-in on INP and the load on OUTP, from the fixture."""
    wanted = {"cpdp": "C_pd", "rsp": "R_s", "lbwp": "L_bw", "cesdp": "C_esd", "clp": "C_load"}
    out = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if parts and parts[0].lower() in wanted:
                out[wanted[parts[0].lower()]] = spice_number(parts[3])
    missing = [v for v in wanted.values() if v not in out]
    if missing:
        raise OpError(f"{path}: no {', '.join(missing)}")
    return out


def header_settings(path):
    """(temperature C, VDD V) of a corner's header."""
    if not os.path.isfile(path):
        raise OpError(f"no {path}: run `signoff run signoff/tis.toml` first")
    with open(path) as f:
        text = f.read()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not temp or not vdd:
        raise OpError(f"{path}: no .temp or no .param vdd")
    return float(temp.group(1)), float(vdd.group(1))


def half_circuit(devices, nets, side="inp", out="outp"):
    """The devices of one side's half circuit, each list found by its nets."""
    def one_net(pieces, terminal, what):
        found = {nets.find(d.terms[terminal]) for d in pieces}
        if len(found) != 1:
            raise OpError(f"{what} is not one net")
        return found.pop()

    def between(d, a, b):
        ends = [nets.find(d.terms[k]) for k in (("d", "s") if d.kind in ("nmos", "pmos") else ("1", "2"))]
        return sorted(ends) == sorted([nets.find(a), nets.find(b)])

    try:
        q0 = dc.q0_pieces(devices, nets)[side]
    except dc.FigureError as err:
        raise OpError(str(err))
    cp = one_net(q0, "c", "Q0's collector")
    q1 = [d for d in devices if d.kind == "npn" and nets.find(d.terms["e"]) == cp]
    if not q1:
        raise OpError(f"no npn13G2 with its emitter on Q0's collector ({side.upper()} side): no cascode Q1")
    x = one_net(q1, "c", "Q1's collector")
    rc1 = [d for d in devices if d.kind == "res" and between(d, x, "vdd_dut")]
    q2 = [d for d in devices if d.kind == "npn" and nets.find(d.terms["b"]) == x
          and nets.same(d.terms["e"], out)]
    sink = [d for d in devices if d.kind == "nmos" and between(d, out, "0")]
    trim = [d for d in devices if d.kind == "nmos" and between(d, out, side)]
    m1 = [d for d in devices if d.kind == "nmos" and between(d, side, "0")]
    cf = [d for d in devices if d.kind == "cap" and sorted(nets.find(n) for n in d.terms.values())
          == sorted([nets.find(side), nets.find(out)])]
    for name, found in (("R_C1 from VDD to Q1's collector", rc1), ("npn13G2 follower Q2 onto " + out.upper(), q2),
                        ("Q2's NMOS sink", sink), ("M1", m1)):
        if not found:
            raise OpError(f"no {name} ({side.upper()} side)")
    return {"q0": q0, "q1": q1, "q2": q2, "rc1": rc1, "sink": sink, "trim": trim, "m1": m1, "cf": cf,
            "rf": feedback_chain(devices, nets, out, side), "x": x, "vcm": one_net(q0, "e", "Q0's emitter")}


def feedback_chain(devices, nets, start, end):
    """The rppd segments of R_F in series from start to end, through nets that join exactly two of them."""
    resistors = [d for d in devices if d.model == "rppd"]
    chain, net, used = [], nets.find(start), set()
    while net != nets.find(end):
        step = [d for d in resistors if id(d) not in used
                and net in (nets.find(d.terms["1"]), nets.find(d.terms["2"]))
                and nets.find(d.terms["1"]) != nets.find(d.terms["2"])]
        if len(step) != 1:
            raise OpError(f"R_F: {len(step)} rppd segments continue the chain from {start.upper()} at {net}")
        d = step[0]
        used.add(id(d))
        chain.append(d)
        net = nets.find(d.terms["2"] if nets.find(d.terms["1"]) == net else d.terms["1"])
        if len(chain) > 64:
            raise OpError("R_F: no end to the chain")
    if not chain:
        raise OpError("R_F: no segment")
    return chain


NPN = ("gm", "gpi", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "ic", "ib")
NPN_MODEL_PARAMETERS = ("re", "xre", "tnom")
NMOS = ("ids", "gds", "cjd", "cgdol", "cdd", "cjs", "cgsol")


def vectors(parts):
    """The ngspice vectors that the op prints: {key: vector}."""
    out = {}
    for d in parts["q0"] + parts["q1"] + parts["q2"]:
        for p in NPN:
            out[(d.path, p)] = f"@q.{d.path}.q{d.model}[{p}]"
        for p in NPN_MODEL_PARAMETERS:
            out[(d.path, p)] = f"@{d.path}:{NPN_MODEL}[{p}]"
        out[(d.path, "dtemp")] = f"v({d.path}.t)"
    for d in parts["sink"] + parts["trim"] + parts["m1"]:
        for p in NMOS:
            out[(d.path, p)] = f"@n.{d.path}.n{d.model}[{p}]"
    for d in parts["rc1"] + parts["rf"]:
        out[(d.path, "r_dc")] = f"@n.{d.path}.nr1[r_dc]"
    for d in parts["cf"]:
        out[(d.path, "c")] = f"@c.{d.path}.c1[capacitance]"
    for net in ("vdd_dut", "inp", "outp", parts["x"], parts["vcm"]):
        out[(net, "v")] = f"v({net})"
    return out


def parse_printed(text, wanted):
    """{key: value} from ngspice's `print` lines `vector = value`; every wanted vector must be there."""
    printed = {m.group(1).lower(): m.group(2) for m in re.finditer(r"^(\S+) = (\S+)\s*$", text, re.M)}
    out = {}
    for key, vector in wanted.items():
        if vector.lower() not in printed:
            raise OpError(f"ngspice printed no {vector}")
        try:
            value = float(printed[vector.lower()])
        except ValueError:
            raise OpError(f"{vector} = {printed[vector.lower()]!r} is not a number")
        if not math.isfinite(value):
            raise OpError(f"{vector} is {value}")
        out[key] = value
    return out


def run(header, netlist, workdir):
    """Our own op run on one corner's header and netlist: (parts, printed values, temperature)."""
    temp, vdd = header_settings(header)
    os.makedirs(workdir, exist_ok=True)
    try:
        setup = tisrun.Setup(header, netlist, workdir, vdd)
        parts = half_circuit(setup.devices, setup.nets)
        parts["tail"] = dc.tail_pieces(setup.devices, setup.nets)
        wanted = vectors(parts)
        for d in parts["tail"]:
            wanted[(d.path, "ids")] = f"@n.{d.path}.n{d.model}[ids]"
        last = setup.stage1()
        out = setup.stage2("op", last, ["print " + v for v in wanted.values()])
    except (tisrun.RunError, dc.FigureError) as err:
        raise OpError(str(err))
    return parts, parse_printed(out, wanted), temp


def emitter_resistance(values, d, temp):
    """The card's re at the device's own temperature (ambient plus its self-heating), VBIC's (T/Tnom)^xre."""
    t = temp + values[(d.path, "dtemp")] + 273.15
    tnom = values[(d.path, "tnom")] + 273.15
    return values[(d.path, "re")] * (t / tnom) ** values[(d.path, "xre")]


def external_gm(values, d, temp):
    """gm at the device's terminals: the intrinsic gm degenerated by re, which carries gm + gpi."""
    gm, gpi = values[(d.path, "gm")], values[(d.path, "gpi")]
    return gm / (1 + emitter_resistance(values, d, temp) * (gm + gpi))


def total(values, pieces, names):
    return sum(values[(d.path, n)] for d in pieces for n in names)


def small_signal(parts, values, temp, fix):
    """A, tau and C_pi of the half circuit, with the parts of each, in SI units."""
    q0, q1, q2 = parts["q0"], parts["q1"], parts["q2"]
    gm0 = sum(external_gm(values, d, temp) for d in q0)
    gm1 = sum(values[(d.path, "gm")] for d in q1)
    gpi1 = sum(values[(d.path, "gpi")] for d in q1)
    alpha1 = gm1 / (gm1 + gpi1)
    r_c1 = sum(values[(d.path, "r_dc")] for d in parts["rc1"])
    r_f = sum(values[(d.path, "r_dc")] for d in parts["rf"])

    # Q2 drives R_F into the input node, a virtual ground in the closed loop, and its own sink
    gm2 = sum(external_gm(values, d, temp) for d in q2)
    beta2 = total(values, q2, ("ic",)) / total(values, q2, ("ib",))
    r_out2 = 1 / gm2 + r_c1 / (beta2 + 1)
    r_load = 1 / (1 / r_f + total(values, parts["sink"], ("gds",)))
    follower = r_load / (r_load + r_out2)
    gain = gm0 * alpha1 * r_c1 * follower

    # Q1's collector: both junctions of Q1 to its grounded base and the substrate, Q2's base-collector
    # to VDD and its base-emitter bootstrapped by the follower
    c_q1 = total(values, q1, ("cbc", "cbcx", "cbep", "cbcp"))
    c_q2_bc = total(values, q2, ("cbc", "cbcx", "cbep"))
    c_q2_be = total(values, q2, ("cbe", "cbex")) * (1 - follower)
    c_x = c_q1 + c_q2_bc + c_q2_be
    tau = r_c1 * c_x

    # Q1's emitter, where Q0's collector sits: Q0's base-collector capacitance sees a Miller gain to it
    z_cp = 1 / sum(1 / (1 / (values[(d.path, "gm")] + values[(d.path, "gpi")]) + emitter_resistance(values, d, temp)
                         + 1 / values[(d.path, "gx")] / (1 + values[(d.path, "gm")] / values[(d.path, "gpi")]))
                   for d in q1)
    miller = 1 + gm0 * z_cp
    c_q0_be = total(values, q0, ("cbe", "cbex"))
    c_q0_bc = total(values, q0, ("cbc", "cbcx", "cbep")) * miller
    c_m1 = total(values, parts["m1"], ("cjd", "cgdol", "cdd"))
    c_trim = total(values, parts["trim"], ("cjs", "cgsol"))
    c_pi = fix["C_esd"] + c_q0_be + c_q0_bc + c_m1 + c_trim

    # the follower's own output node, which the paper's one-pole A(s) leaves out
    c_out = (fix["C_load"] + total(values, parts["sink"], ("cjd", "cgdol", "cdd"))
             + total(values, parts["trim"], ("cjd", "cgdol")))
    c_f = sum(values[(d.path, "c")] for d in parts["cf"])
    return {
        "A": gain, "tau": tau, "R_F": r_f, "C_pi": c_pi, "C_T": fix["C_pd"] + c_pi,
        "gm_Q0": gm0, "alpha_Q1": alpha1, "R_c1": r_c1, "follower": follower, "r_out_Q2": r_out2,
        "C_x": c_x, "C_x_Q1": c_q1, "C_x_Q2": c_q2_bc + c_q2_be,
        "C_esd": fix["C_esd"], "C_be_Q0": c_q0_be, "C_bc_Q0_miller": c_q0_bc, "miller_Q0": miller,
        "C_M1": c_m1, "C_trim": c_trim, "C_out": c_out, "tau_out": r_out2 * c_out, "C_F": c_f,
    }


def eq1_terms(parts, values):
    """The terms of (1) from the op's node voltages and the same op's R_c1, I_b1 and R_F."""
    v = {net: values[(net, "v")] for net in ("vdd_dut", "inp", "outp", parts["x"], parts["vcm"])}
    return {
        "V_DD": v["vdd_dut"],
        "V_Rc1": v["vdd_dut"] - v[parts["x"]],
        "V_be_Q2": v[parts["x"]] - v["outp"],
        "V_cm": v[parts["vcm"]],
        "V_be_Q0": v["inp"] - v[parts["vcm"]],
        "R_F": sum(values[(d.path, "r_dc")] for d in parts["rf"]),
        "R_c1": sum(values[(d.path, "r_dc")] for d in parts["rc1"]),
        "I_b1": sum(values[(d.path, "ids")] for d in parts["tail"]),
        "I_B_Q0": total(values, parts["q0"], ("ib",)),
        "I_trim": sum(values[(d.path, "ids")] * (1 if values[("outp", "v")] >= values[("inp", "v")] else -1)
                      for d in parts["trim"]),
        "I_D_M1": total(values, parts["m1"], ("ids",)),
    }
