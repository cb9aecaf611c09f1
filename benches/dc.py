"""dc bench of the TIS: its operating point at the corner and PD currents that signoff gives.

    command = "python3 benches/dc.py"   (cell = "tis"; see benches/tisrun.py for the environment)

Prints, as `name = number`:
    offset_mv        v(outp) - v(outn), mV
    offset_abs_mv    its magnitude, mV
    idd_ma           current into the block's VDD pin, mA
    vce_max_v        the largest collector-emitter voltage of any npn13G2, V
    idm1_min_ua      I_D,M1 of the sink on INP and of the sink on INN: the smaller, uA
    idm1_max_ua      the larger, uA
    mos_margin_mv    the least margin of any MOS terminal pair to its model card's limit, mV
    ptat_ua          collector current of the PTAT core's unit transistor, uA
    tail_sat_mv      VDS - VDSAT of the Q0 pair's tail, mV: positive while the tail is saturated
and, as comments, the device behind each worst figure.

It also writes currents.json in the run folder (SIGNOFF_DIR): the branch currents of the operating point by
role, as magnitudes in mA, for the electromigration check (clump.em; clump: architecture, decision 5):
    q0p.ic q0p.ib q0p.ie q0n.ic q0n.ib q0n.ie   Q0 on INP's side and on INN's (npn13G2 with base on INP, INN)
    tail                                          the tail (NMOS from Q0's emitters to VSS)
    m1p m1n                                       M1 on INP and on INN (drain current)
    rfp rfn                                       R_F: the current through the rppd chain from INP to OUTP
                                                  (INN to OUTN), read where it meets INP (INN)
    trimp trimn                                   the R_F trim switches (NMOS between INP and OUTP, INN and
                                                  OUTN), summed
and, where the netlist has them, q1p.*, q1n.* (npn13G2 with emitter on Q0's collector), q2p.*, q2n.* (npn13G2
with emitter on OUTP, OUTN) and rc1p, rc1n (rppd from VDD to Q2's base). A netlist without one of the first
fourteen roles fails.

Devices are found by their nets, never by name (design review R1): M1 is every NMOS with its drain on INP
(or INN) and its source on VSS, or the other way round (a MOS is symmetric, and an extractor may name its
ends either way), summed over the pieces that extraction splits it into; the PTAT core's unit
transistor is the npn13G2 with its collector on its base and its emitter on VSS whose base also drives an
npn13G2 with its emitter off VSS; the tail is every NMOS with its drain on the emitters of the npn13G2 whose
bases are on INP and INN, and its source on VSS. A netlist without M1 on either input, without that core or
without that tail fails.
"""

import json
import os
import sys

import tisnet
import tisrun


class FigureError(RuntimeError):
    pass


def _on_inputs(devices, on, missing):
    """{'inp': [...], 'inn': [...]}: the devices for which on(device, side) holds; each side must have one,
    else FigureError with `missing` (its {side} the side's name)."""
    out = {side: [d for d in devices if on(d, side)] for side in ("inp", "inn")}
    for side, pieces in out.items():
        if not pieces:
            raise FigureError(missing.format(side=side.upper()))
    return out


def m1_pieces(devices, nets):
    """{'inp': [paths], 'inn': [paths]} of the NMOS sinks on the inputs; each side must have one."""
    def on(d, side):
        return d.kind == "nmos" and ((nets.same(d.terms["d"], side) and nets.same(d.terms["s"], "0"))
                                     or (nets.same(d.terms["s"], side) and nets.same(d.terms["d"], "0")))
    return _on_inputs(devices, on, "no NMOS with its drain on {side} and its source on VSS (M1)")


def ptat_unit(devices, nets):
    """The PTAT core's unit npn13G2 (one device or its parallel pieces)."""
    npn = [d for d in devices if d.kind == "npn"]
    diodes = [d for d in npn if nets.same(d.terms["c"], d.terms["b"]) and nets.same(d.terms["e"], "0")]
    core = []
    for d in diodes:
        partners = [q for q in npn if q is not d and nets.same(q.terms["b"], d.terms["b"])
                    and not nets.same(q.terms["e"], "0")]
        if partners:
            core.append(d)
    if not core:
        raise FigureError("no PTAT core: no npn13G2 with collector on base and emitter on VSS whose base "
                          "drives an npn13G2 with a degenerated emitter")
    base = nets.find(core[0].terms["b"])
    if any(nets.find(d.terms["b"]) != base for d in core):
        raise FigureError("more than one candidate PTAT core")
    return core


def q0_pieces(devices, nets):
    """{'inp': [...], 'inn': [...]}: the npn13G2 with their base on INP and on INN (Q0); each side must have
    one."""
    return _on_inputs(devices, lambda d, side: d.kind == "npn" and nets.same(d.terms["b"], side),
                      "no npn13G2 with its base on {side} (Q0)")


def tail_pieces(devices, nets):
    """The NMOS pieces of the Q0 pair's tail."""
    q0 = [d for side in q0_pieces(devices, nets).values() for d in side]
    emitters = {nets.find(d.terms["e"]) for d in q0}
    if len(emitters) != 1:
        raise FigureError("the npn13G2 on INP and INN do not share one emitter net (Vcm)")
    vcm = emitters.pop()
    tail = [d for d in devices if d.kind == "nmos"
            and ((nets.find(d.terms["d"]) == vcm and nets.same(d.terms["s"], "0"))
                 or (nets.find(d.terms["s"]) == vcm and nets.same(d.terms["d"], "0")))]
    if not tail:
        raise FigureError("no NMOS from the Q0 pair's emitters to VSS (the tail)")
    return tail


def drain_sign(d, nets, high, v):
    """The sign that turns ngspice's [ids] of NMOS piece d into the current it draws from net `high`. The
    kit's PSP model reports [ids] in the orientation it takes inside, from the higher of drain and source to
    the lower, whichever terminal the netlist calls the drain (an extractor writes some fingers reversed),
    so the sense comes from the terminal voltages: +1 when the terminal on `high` is the higher one."""
    on, other = ("d", "s") if nets.same(d.terms["d"], high) else ("s", "d")
    return 1.0 if volts(v, d.terms[on]) >= volts(v, d.terms[other]) else -1.0


def current_vector(d):
    if d.kind in ("nmos", "pmos"):
        return f"@n.{d.path}.n{d.model}[ids]"
    if d.kind == "npn":
        return f"@q.{d.path}.q{d.model}[ic]"
    raise FigureError(f"no current vector for {d.kind}")


def amps(v, devices, sign=lambda d: 1.0):
    """The current of parallel pieces summed, each times sign(d), from the saved vectors v."""
    total = 0.0
    for d in devices:
        key = f"i({current_vector(d).lower()})"
        if key not in v:
            raise FigureError(f"no current {key} of {d.path}")
        total += sign(d) * v[key]
    return total


def volts(v, net):
    key = f"v({net})"
    if net == "0":
        return 0.0
    if key not in v:
        raise FigureError(f"no voltage for net {net}")
    return v[key]


def mos_margins(devices, v):
    """[(margin V, device path, pair, voltage)] of every MOS terminal pair, least first."""
    out = []
    for d in devices:
        if d.kind not in ("nmos", "pmos"):
            continue
        limits = tisnet.SOA[d.model]
        t = {k: volts(v, n) for k, n in d.terms.items()}
        for pair, limit in limits.items():
            u = t[pair[0]] - t[pair[1]]
            out.append((limit - abs(u), d.path, pair, u))
    if not out:
        raise FigureError("no MOS in the block")
    return sorted(out)


def vce(devices, v):
    """[(VCE V, device path)] of every npn13G2, greatest first."""
    out = [(volts(v, d.terms["c"]) - volts(v, d.terms["e"]), d.path) for d in devices if d.kind == "npn"]
    if not out:
        raise FigureError("no npn13G2 in the block")
    return sorted(out, reverse=True)


def figures(setup, last):
    """All figures from stage 1's last point."""
    m1 = m1_pieces(setup.devices, setup.nets)
    core = ptat_unit(setup.devices, setup.nets)
    f = {}
    f["offset_mv"] = 1e3 * (volts(last, "outp") - volts(last, "outn"))
    f["offset_abs_mv"] = abs(f["offset_mv"])
    if "i(vddmeter)" not in last:
        raise FigureError("no supply current i(vddmeter)")
    f["idd_ma"] = 1e3 * last["i(vddmeter)"]
    v = vce(setup.devices, last)
    f["vce_max_v"] = v[0][0]
    side = {s: 1e6 * amps(last, pieces, lambda d, s=s: drain_sign(d, setup.nets, s, last))
            for s, pieces in m1.items()}
    f["idm1_min_ua"] = min(side.values())
    f["idm1_max_ua"] = max(side.values())
    margins = mos_margins(setup.devices, last)
    f["mos_margin_mv"] = 1e3 * margins[0][0]
    f["ptat_ua"] = 1e6 * amps(last, core)
    sat = []
    for d in tail_pieces(setup.devices, setup.nets):
        key = f"v(@n.{d.path}.n{d.model}[vdss])"
        if key not in last:
            raise FigureError(f"no saturation voltage {key} of the tail")
        vds = abs(volts(last, d.terms["d"]) - volts(last, d.terms["s"]))
        sat.append(vds - last[key])
    f["tail_sat_mv"] = 1e3 * min(sat)
    notes = [f"* vce_max_v from {v[0][1]}",
             f"* idm1: INP side {side['inp']:.3f} uA ({len(m1['inp'])} pieces), "
             f"INN side {side['inn']:.3f} uA ({len(m1['inn'])} pieces)",
             f"* mos_margin_mv from {margins[0][1]} V{margins[0][2].upper()} = {margins[0][3]:.4f} V"]
    return f, notes


# --- branch currents by role, for the electromigration check (clump.em) --------------------------------------

SIDES = (("p", "inp", "outp"), ("n", "inn", "outn"))
NPN_CURRENTS = ("ic", "ib", "ie")
REQUIRED = tuple(f"q0{s}.{k}" for s, _, _ in SIDES for k in NPN_CURRENTS) + (
    "tail", "m1p", "m1n", "rfp", "rfn", "trimp", "trimn")


def npn_vector(d, which):
    return f"@q.{d.path}.q{d.model}[{which}]"


def body_vector(d):
    """The kit's rppd (and rhigh, rsil) subcircuit holds one r3_cmc element NR1, whose ibody is the current
    from terminal 2 to terminal 1 (negative where it flows from 1 to 2)."""
    return f"@n.{d.path}.nr1[ibody]"


def _vector(v, name):
    key = f"i({name.lower()})"
    if key not in v:
        raise FigureError(f"no current {key}")
    return v[key]


def rf_chain(devices, nets, start, end, stops):
    """The resistors of the chain from net `start` to net `end` that touch `start`: the rppd, rhigh or rsil
    devices on `start` whose other end is `end` or reaches it through resistors without passing a net of
    `stops` (the block's other ports)."""
    res = [d for d in devices if d.kind == "res" and not nets.same(d.terms["1"], d.terms["2"])]
    reach = {nets.find(end)}
    blocked = {nets.find(n) for n in stops} | {nets.find(start)}
    frontier = [nets.find(end)]
    while frontier:
        net = frontier.pop()
        for d in res:
            ends = [nets.find(d.terms["1"]), nets.find(d.terms["2"])]
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in reach and other not in blocked:
                    reach.add(other)
                    frontier.append(other)
    s = nets.find(start)
    return [d for d in res if s in (nets.find(d.terms["1"]), nets.find(d.terms["2"]))
            and ({nets.find(d.terms["1"]), nets.find(d.terms["2"])} - {s}) <= reach]


def into_chain(d, nets, start, v):
    """The current of resistor d that flows into it from net `start`, A."""
    i = _vector(v, body_vector(d))
    return -i if nets.same(d.terms["1"], start) else i


def mos_between(devices, nets, a, b):
    return [d for d in devices if d.kind == "nmos"
            and {nets.find(d.terms["d"]), nets.find(d.terms["s"])} == {nets.find(a), nets.find(b)}]


def branches(devices, nets, vdd="vdd_dut"):
    """{role: [devices]} of every role that the netlist has: Q0, tail, M1, R_F and trims (each side must have
    them, else FigureError), and Q1, Q2 and RC1 where found."""
    q0 = q0_pieces(devices, nets)
    m1 = m1_pieces(devices, nets)
    out = {"tail": tail_pieces(devices, nets)}
    stops = ("inp", "inn", "outp", "outn", vdd, "0")
    for s, inp, outp in SIDES:
        out[f"q0{s}"] = q0[inp]
        out[f"m1{s}"] = m1[inp]
        chain = rf_chain(devices, nets, inp, outp, [n for n in stops if n not in (inp, outp)])
        if not chain:
            raise FigureError(f"no resistor chain from {inp.upper()} to {outp.upper()} (R_F)")
        out[f"rf{s}"] = chain
        trims = mos_between(devices, nets, inp, outp)
        if not trims:
            raise FigureError(f"no NMOS between {inp.upper()} and {outp.upper()} (the R_F trim switches)")
        out[f"trim{s}"] = trims
        collectors = {nets.find(d.terms["c"]) for d in q0[inp]}
        q1 = [d for d in devices if d.kind == "npn" and nets.find(d.terms["e"]) in collectors]
        if q1:
            out[f"q1{s}"] = q1
        q2 = [d for d in devices if d.kind == "npn" and nets.same(d.terms["e"], outp)]
        if q2:
            out[f"q2{s}"] = q2
            bases = {nets.find(d.terms["b"]) for d in q2}
            rc1 = [d for d in devices if d.kind == "res" and any(
                nets.same(d.terms[a], vdd) and nets.find(d.terms[b]) in bases for a, b in (("1", "2"), ("2", "1")))]
            if rc1:
                out[f"rc1{s}"] = rc1
    return out


def currents(setup, last):
    """{role: current magnitude in mA} of stage 1's last point."""
    nets = setup.nets
    vdd = setup.pins["vdd"]
    found = branches(setup.devices, nets, vdd)
    out = {}
    for role, pieces in found.items():
        if role.startswith("q"):
            for which in NPN_CURRENTS:
                out[f"{role}.{which}"] = abs(sum(_vector(last, npn_vector(d, which)) for d in pieces))
        elif role == "tail":
            vcm = pieces[0].terms["d"] if not nets.same(pieces[0].terms["d"], "0") else pieces[0].terms["s"]
            out[role] = abs(amps(last, pieces, lambda d: drain_sign(d, nets, vcm, last)))
        elif role.startswith("m1") or role.startswith("trim"):
            side = "inp" if role.endswith("p") else "inn"
            out[role] = abs(amps(last, pieces, lambda d: drain_sign(d, nets, side, last)))
        elif role.startswith("rf"):
            side = "inp" if role.endswith("p") else "inn"
            out[role] = abs(sum(into_chain(d, nets, side, last) for d in pieces))
        elif role.startswith("rc1"):
            out[role] = abs(sum(into_chain(d, nets, vdd, last) for d in pieces))
    missing = [r for r in REQUIRED if r not in out]
    if missing:
        raise FigureError(f"no current for the roles {', '.join(missing)}")
    return {k: 1e3 * v for k, v in sorted(out.items())}, {k: [d.path for d in v] for k, v in sorted(found.items())}


def current_saves(setup):
    out = []
    for role, pieces in branches(setup.devices, setup.nets, setup.pins["vdd"]).items():
        for d in pieces:
            if d.kind == "npn":
                out += [npn_vector(d, w) for w in NPN_CURRENTS]
            elif d.kind == "res":
                out.append(body_vector(d))
            else:
                out.append(current_vector(d))
    return out


def write_currents(setup, last, path):
    """currents.json: the roles' currents (mA) with the PD currents of the point and the devices behind each
    role; written whole or not at all."""
    values, devices = currents(setup, last)
    text = json.dumps({"unit": "mA", "ipdp_a": setup.ipdp, "ipdn_a": setup.ipdn, "currents": values,
                       "devices": devices}, indent=1, sort_keys=True) + "\n"
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return values


def saves(setup):
    m1 = m1_pieces(setup.devices, setup.nets)
    core = ptat_unit(setup.devices, setup.nets)
    tail = tail_pieces(setup.devices, setup.nets)
    own = [current_vector(d) for d in m1["inp"] + m1["inn"] + core] + [f"@n.{d.path}.n{d.model}[vdss]" for d in tail]
    return list(dict.fromkeys(own + current_saves(setup)))


ORDER = ("offset_mv", "offset_abs_mv", "idd_ma", "vce_max_v", "idm1_min_ua", "idm1_max_ua", "mos_margin_mv",
         "ptat_ua", "tail_sat_mv")


def main():
    try:
        setup = tisrun.Setup.from_env()
        last = setup.stage1(saves(setup))
        f, notes = figures(setup, last)
        write_currents(setup, last, os.path.join(setup.workdir, "currents.json"))
    except (tisrun.RunError, FigureError) as err:
        sys.stderr.write(f"dc: {err}\n")
        return 1
    tisrun.print_figures(f, ORDER, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
