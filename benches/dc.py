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

Devices are found by their nets, never by name (design review R1): M1 is every NMOS with its drain on INP
(or INN) and its source on VSS, or the other way round (a MOS is symmetric, and an extractor may name its
ends either way), summed over the pieces that extraction splits it into; the PTAT core's unit
transistor is the npn13G2 with its collector on its base and its emitter on VSS whose base also drives an
npn13G2 with its emitter off VSS; the tail is every NMOS with its drain on the emitters of the npn13G2 whose
bases are on INP and INN, and its source on VSS. A netlist without M1 on either input, without that core or
without that tail fails.
"""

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


def saves(setup):
    m1 = m1_pieces(setup.devices, setup.nets)
    core = ptat_unit(setup.devices, setup.nets)
    tail = tail_pieces(setup.devices, setup.nets)
    return [current_vector(d) for d in m1["inp"] + m1["inn"] + core] + [f"@n.{d.path}.n{d.model}[vdss]" for d in tail]


ORDER = ("offset_mv", "offset_abs_mv", "idd_ma", "vce_max_v", "idm1_min_ua", "idm1_max_ua", "mos_margin_mv",
         "ptat_ua", "tail_sat_mv")


def main():
    try:
        setup = tisrun.Setup.from_env()
        last = setup.stage1(saves(setup))
        f, notes = figures(setup, last)
    except (tisrun.RunError, FigureError) as err:
        sys.stderr.write(f"dc: {err}\n")
        return 1
    tisrun.print_figures(f, ORDER, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
