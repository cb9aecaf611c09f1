"""startup bench of the TIS: VDD ramped from 0 with the PD currents on from the start (design review F2).

    command = "python3 benches/startup.py"   (cell = "tis"; the row's `at` gives ramp = "10n" or "10u")

VDD rises linearly from 0 to the corner's value in SIGNOFF_RAMP (10 ns or 10 us); ipdp = ipdn = 2 mA flow
from t = 0, through the fixture's clamp diodes while the block is off. The transient runs to the ramp's
end plus 20 us (the IDCC settles in a few of its 0.2 to 0.8 us time constants), in 2,000 steps, with
ngspice's Gear integration: the trapezoidal rule stops on the kit's VBIC model while the PTAT core turns
on ("clump: TIS design", section "Operating points in ngspice"). Gear runs at ngspice's default tolerances first and,
where that stops short, with reltol 1e-4 (INTEGRATION); a comment line names the setting that ran. Prints, as `name = number`:
    ptat_ua          collector current of the PTAT core's unit transistor at the end, uA
    offset_mv        v(outp) - v(outn) at the end, mV
    vin_max_v        the highest V(INP) or V(INN) of the run, V
    vin_over_vdd_v   the highest V(INP) - V(VDD) or V(INN) - V(VDD) of the run, V
    inmos_margin_mv  the least margin, over the run, of any terminal pair of a MOS with a terminal on INP
                     or INN to its model card's limit, mV
"""

import os
import sys

import dc
import tisnet
import tisrun

PD = 2e-3
TAIL = 20e-6
POINTS = 2000


class FigureError(RuntimeError):
    pass


def ramp_time():
    value = os.environ.get("SIGNOFF_RAMP")
    if value is None:
        raise FigureError("SIGNOFF_RAMP is not set: the row's `at` gives ramp = \"10n\" or \"10u\"")
    t = {"10n": 10e-9, "10u": 10e-6}.get(value.strip())
    if t is None:
        raise FigureError(f"SIGNOFF_RAMP = {value!r}: the bench knows the ramps 10n and 10u")
    return t


def input_mos(devices, nets):
    """MOS devices with a terminal on INP or INN (M1 and the R_F trim switches)."""
    out = [d for d in devices if d.kind in ("nmos", "pmos")
           and any(nets.same(n, side) for n in d.terms.values() for side in ("inp", "inn"))]
    if not out:
        raise FigureError("no MOS on INP or INN")
    return out


def figures(names, rows, core_vector, mos):
    """Figures from the transient's vectors (names, rows as read by tisrun.read_raw)."""
    col = {n: k for k, n in enumerate(names)}

    def series(net):
        if net == "0":
            return [0.0] * len(rows)
        key = f"v({net})"
        if key not in col:
            raise FigureError(f"no vector {key}")
        return [r[col[key]] for r in rows]

    if len(rows) < 2:
        raise FigureError(f"{len(rows)} time points")
    inp, inn, vdd = series("inp"), series("inn"), series("vdd")
    f = {}
    key = f"i({core_vector.lower()})"
    if key not in col:
        raise FigureError(f"no vector {key}")
    f["ptat_ua"] = 1e6 * rows[-1][col[key]]
    f["offset_mv"] = 1e3 * (series("outp")[-1] - series("outn")[-1])
    f["vin_max_v"] = max(max(inp), max(inn))
    f["vin_over_vdd_v"] = max(max(a - v for a, v in zip(inp, vdd)), max(a - v for a, v in zip(inn, vdd)))
    least = None
    for d in mos:
        limits = tisnet.SOA[d.model]
        t = {k: series(n) for k, n in d.terms.items()}
        for pair, limit in limits.items():
            worst = max(abs(a - b) for a, b in zip(t[pair[0]], t[pair[1]]))
            m = limit - worst
            if least is None or m < least[0]:
                least = (m, d.path, pair)
    f["inmos_margin_mv"] = 1e3 * least[0]
    return f, [f"* inmos_margin_mv from {least[1]} V{least[2].upper()}"]


ORDER = ("ptat_ua", "offset_mv", "vin_max_v", "vin_over_vdd_v", "inmos_margin_mv")

# The transient's integration settings, tried in order until one reaches the end: Gear at ngspice's default
# tolerances, then Gear with reltol 1e-4. At slow_hot with the 10 ns ramp the first stopped at 6.4 ns
# ("timestep too small" in the PTAT core's VBIC unit, with Q0 of Nx=3 and C_F; issue-11 sign-off run), and
# the second reached the end in 4 s; a 0.1 ns step limit also did, in 5 minutes.
INTEGRATION = (["option method=gear"], ["option method=gear reltol=1e-4"])


def transient(setup, ramp, core_vector, nets):
    """(names, rows, settings) of the start-up transient, from the first of INTEGRATION's settings that
    reaches the end; fails when none does."""
    stop = ramp + TAIL
    step = stop / POINTS
    raw = os.path.join(setup.workdir, "startup.raw")
    failures = []
    for k, settings in enumerate(INTEGRATION):
        deck = "\n".join([
            setup.circuit("TIS start-up: VDD ramped from 0 with 2 mA on each input",
                          f"vsupply vdd 0 dc 0 pwl(0 0 {ramp!r} {setup.vdd!r})"),
            f".save {core_vector} " + " ".join(f"v({n})" for n in sorted(nets)),
            ".control", "set num_threads=1"] + settings + [
            f"tran {step!r} {stop!r} 0 {step!r}",
            "set filetype=ascii", "write startup.raw", ".endc", ".end", ""])
        if os.path.exists(raw):
            os.remove(raw)
        try:
            setup.run(f"startup_{k}", deck)
            names, rows = tisrun.read_raw(raw)
            end = rows[-1][names.index("time")] if "time" in names else None
            if end is None or abs(end - stop) > step:
                raise FigureError(f"the transient stopped at {end} s of {stop} s")
            return names, rows, " ".join(settings)
        except (tisrun.RunError, FigureError) as err:
            failures.append(f"{' '.join(settings)}: {err}")
    raise FigureError("the start-up transient failed with every integration setting:\n" + "\n".join(failures))


def main():
    try:
        ramp = ramp_time()
        for name in ("SIGNOFF_IPDP", "SIGNOFF_IPDN"):
            if name in os.environ and tisrun.current(os.environ[name], name) != PD:
                raise FigureError(f"{name} = {os.environ[name]}: the start-up bench runs at 2 mA on both inputs")
        setup = tisrun.Setup.from_env()
        setup.ipdp = setup.ipdn = PD
        core = dc.ptat_unit(setup.devices, setup.nets)
        if len(core) != 1:
            raise FigureError(f"the PTAT core's unit transistor is in {len(core)} pieces; the bench reads one")
        core_vector = dc.current_vector(core[0])
        mos = input_mos(setup.devices, setup.nets)
        nets = {"inp", "inn", "outp", "outn", "vdd"}
        for d in mos:
            nets.update(n for n in d.terms.values() if n != "0")
        names, rows, used = transient(setup, ramp, core_vector, nets)
        f, notes = figures(names, rows, core_vector, mos)
        notes.append(f"* integration: {used}")
    except (tisrun.RunError, dc.FigureError, FigureError, ValueError) as err:
        sys.stderr.write(f"startup: {err}\n")
        return 1
    tisrun.print_figures(f, ORDER, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
