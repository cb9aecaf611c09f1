"""R_F of each side of tis_rf from a netlist (signoff's extraction, or a case written here), by an ngspice
operating point at tt, 27 C.

    python3 benches/rf_dc.py NETLIST                    1 mA forced into OUTP (OUTN), INP (INN) at 0 V
    python3 benches/rf_dc.py NETLIST CODE VIN VOUT SCHEMATIC
                                trim code CODE (0 to 31, the gates of the bits set at VDD), INP at VIN and
                                OUTP at VOUT (volts), the switches' sizes from SCHEMATIC (tis_rf's)

Prints rf_p_ohm, rf_n_ohm and rf_mismatch_pct; with a code, also each switch's on-resistance at that point
from an op of the switch alone (rsw_BIT_ohm) and rf_hand_ohm, NETLIST's R_F at code 0 at the same point with
those switches in parallel by hand. Exit 0 with the figures, 1 when the netlist or ngspice fails or
prints no figure, 2 for a bad command line.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import tisnet  # noqa: E402

PORTS = ("OUTP", "INP", "OUTN", "INN", "VSS")
TRIM = tuple(f"RFT{k}" for k in range(5))
VDD = 2.5                 # the tt corner's supply, which a set bit puts on its gates
SWITCH_MODELS = ("sg13_hv_nmos", "sg13_lv_nmos")

HEADER = """R_F of each side of tis_rf at tt, 27 C
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.include {include}
"""


class MeasureError(RuntimeError):
    pass


def subckt_ports(text):
    """The ports of .subckt tis_rf: the five of R_F, then RFT0..RFT4 where the switches are drawn in."""
    m = re.search(r"^\s*\.subckt\s+tis_rf\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise MeasureError("the netlist has no .subckt tis_rf")
    ports = [p.upper() for p in m.group(1).split() if "=" not in p]
    if tuple(ports) not in (PORTS, PORTS + TRIM):
        raise MeasureError(f".subckt tis_rf has ports {' '.join(ports)}, not {' '.join(PORTS)} [RFT0..RFT4]")
    return ports


def instance(name, ports, nets, code=0):
    """An X line of tis_rf in its port order; nets gives R_F's five, and each RFTk goes to the gate
    supply when bit k of code is set, else to ground."""
    if code and len(ports) == len(PORTS):
        raise MeasureError(f"trim code {code} on a tis_rf without RFT ports")
    gates = {f"RFT{k}": "vgate" if code >> k & 1 else "0" for k in range(5)}
    return f"{name} {' '.join(nets.get(p) or gates[p] for p in ports)} tis_rf"


def run_ngspice(deck, netlist, collect, netlist_text=None):
    """Run a deck on a tis_rf netlist in a folder of its own and return collect(folder, printed text).
    deck(ports, include) gives the deck's text, include being the file to include: netlist itself, or a
    copy in the folder holding netlist_text where that is given (a netlist edited by the caller). Raises
    MeasureError when the netlist is missing or has no tis_rf, PDK_ROOT holds no kit, or ngspice fails;
    collect raises it too when the run gave no figure."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"no netlist {netlist}")
    if netlist_text is None:
        with open(netlist) as f:
            ports = subckt_ports(f.read())
    else:
        ports = subckt_ports(netlist_text)
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        raise MeasureError("PDK_ROOT does not hold ihp-sg13g2")
    work = tempfile.mkdtemp(prefix="rf_measure_")
    try:
        shutil.copy(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), work)
        include = os.path.abspath(netlist)
        if netlist_text is not None:
            include = os.path.join(work, "tis_rf.spice")
            with open(include, "w") as f:
                f.write(netlist_text)
        with open(os.path.join(work, "rf.sp"), "w") as f:
            f.write(deck(ports, include))
        return collect(work, spice(work, "rf.sp", netlist))
    finally:
        shutil.rmtree(work, ignore_errors=True)


def spice(work, deck, what):
    """ngspice in batch on deck in folder work; its printed text, or MeasureError naming what."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    # no time limit: ngspice's operating point ends by its own iteration counts
    r = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True, env=env)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"^\s*error|could not find|no such", out, re.I | re.M):
        raise MeasureError(f"ngspice failed on {what}:\n{out[-2000:]}")
    return out


def dc_deck(code=0, at=None, vdd=VDD):
    """The deck maker for measure: 1 mA into each output with its input at 0 V, or, with at = (v_in,
    v_out), each input and output held at those voltages and R_F = (v_out - v_in) / I."""
    def deck(ports, include):
        # Each side in a copy of its own, the other side's pins left open (1 GOhm to ground), so that a
        # chain that ends on the other side's input reads open, not as R_F.
        lines = [HEADER.format(include=include), f"vgate vgate 0 {vdd!r}"]
        p_nets = {"OUTP": "outp", "INP": "inp", "OUTN": "p_outn", "INN": "p_inn", "VSS": "0"}
        n_nets = {"OUTP": "n_outp", "INP": "n_inp", "OUTN": "outn", "INN": "inn", "VSS": "0"}
        lines += [instance("xp", ports, p_nets, code), instance("xn", ports, n_nets, code),
                  "rpo p_outn 0 1g", "rpi p_inn 0 1g", "rno n_outp 0 1g", "rni n_inp 0 1g"]
        if at is None:
            lines += ["vinp inp 0 0", "ip 0 outp 1m", "vinn inn 0 0", "in 0 outn 1m"]
            figures = ["let rf_p_ohm = v(outp)/1m", "let rf_n_ohm = v(outn)/1m"]
        else:
            v_in, v_out = at
            lines += [f"vinp inp 0 {v_in!r}", f"voutp outp 0 {v_out!r}",
                      f"vinn inn 0 {v_in!r}", f"voutn outn 0 {v_out!r}"]
            figures = [f"let rf_p_ohm = {v_out - v_in!r}/(-i(voutp))", f"let rf_n_ohm = {v_out - v_in!r}/(-i(voutn))"]
        lines += [".control", "set num_threads=1", "op", *figures, "print rf_p_ohm rf_n_ohm", ".endc", ".end", ""]
        return "\n".join(lines)
    return deck


def measure(netlist, code=0, at=None, vdd=VDD, netlist_text=None):
    """{'P': ohm, 'N': ohm} at trim code code (0 to 31), by dc_deck(code, at, vdd); raises MeasureError
    when the netlist is missing, ngspice fails or prints no figure."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise MeasureError(f"trim code {code!r} is not 0 to 31")

    def collect(work, out):
        vals = dict(re.findall(r"^rf_([pn])_ohm\s*=\s*([-+0-9.eE]+)", out, re.M))
        if set(vals) != {"p", "n"}:
            raise MeasureError(f"ngspice printed no R_F for {netlist}:\n{out[-2000:]}")
        return {"P": float(vals["p"]), "N": float(vals["n"])}
    return run_ngspice(dc_deck(code, at, vdd), netlist, collect, netlist_text)


def schematic_devices(netlist):
    """tis_rf's kit devices in a schematic netlist, read by tisnet; MeasureError when it can't be read."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"no netlist {netlist}")
    with open(netlist) as f:
        text = f.read()
    try:
        _, devices, _ = tisnet.load(text, top="tis_rf", path="x")
    except tisnet.NetlistError as err:
        raise MeasureError(f"{netlist}: {err}")
    return devices


def switches(netlist):
    """{bit: (model, params)} of side P's trim switches in a schematic netlist of tis_rf: the NMOS with
    their gate on RFTk and their ends on OUTP and INP, read by tisnet; MeasureError where a bit has none
    or more than one."""
    devices = schematic_devices(netlist)
    out = {}
    for k in range(5):
        found = [d for d in devices if d.model in SWITCH_MODELS and d.terms["g"] == f"rft{k}"
                 and {d.terms["d"], d.terms["s"]} == {"outp", "inp"}]
        if len(found) != 1:
            raise MeasureError(f"{netlist}: {len(found)} switches of bit {k} on side P, not one")
        out[k] = (found[0].model, found[0].params)
    return out


SWITCH_DECK = """One trim switch at an operating point of R_F, tt, 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 {v_out!r}
vs s 0 {v_in!r}
vg g 0 {vdd!r}
xsw d g s 0 {model} {params}
.control
set num_threads=1
op
let rsw_ohm = {v!r}/(-i(vd))
print rsw_ohm
.endc
.end
"""


def switch_ohm(model, params, v_in, v_out, vdd=VDD):
    """On-resistance (v_out - v_in) / I of one switch, drain at v_out, source at v_in, gate at vdd, body at
    0 V, from an ngspice op of that switch alone."""
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        raise MeasureError("PDK_ROOT does not hold ihp-sg13g2")
    text = " ".join(f"{k}={v}" for k, v in params.items())
    work = tempfile.mkdtemp(prefix="rf_switch_")
    try:
        shutil.copy(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), work)
        with open(os.path.join(work, "sw.sp"), "w") as f:
            f.write(SWITCH_DECK.format(v_in=v_in, v_out=v_out, vdd=vdd, model=model, params=text,
                                       v=v_out - v_in))
        out = spice(work, "sw.sp", f"{model} {text}")
    finally:
        shutil.rmtree(work, ignore_errors=True)
    m = re.search(r"^rsw_ohm\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise MeasureError(f"ngspice printed no on-resistance for {model} {text}:\n{out[-2000:]}")
    return float(m.group(1))


def trim_faults(values, hand_ohm, tol_pct):
    """Sides whose R_F at a trim code is more than tol_pct from the hand figure, the worst first. Returns a
    list of lines; empty when clean."""
    dev = {k: 100.0 * (v - hand_ohm) / hand_ohm for k, v in values.items()}
    return [f"side {k}: {values[k]:.3f} Ohm is {dev[k]:+.3f}% from the hand figure {hand_ohm:.3f} Ohm "
            f"(limit {tol_pct}%)" for k in sorted(dev, key=lambda k: -abs(dev[k])) if abs(dev[k]) > tol_pct]


def parallel(rf_ohm, switch_ohms):
    """R_F with the switches that are on in parallel, by hand."""
    return 1.0 / (1.0 / rf_ohm + sum(1.0 / r for r in switch_ohms))


def judge(values, target, tol_pct, match_pct):
    """Faults of measured sides against a target: each side within tol_pct of target (the worst side is
    named), and the sides within match_pct of each other. Returns a list of lines; empty when clean."""
    faults = []
    worst = max(values, key=lambda k: abs(values[k] - target))
    dev = 100.0 * (values[worst] - target) / target
    if abs(dev) > tol_pct:
        faults.append(f"side {worst}: {values[worst]:.2f} Ohm is {dev:+.2f}% from {target:.2f} Ohm (limit {tol_pct}%)")
    mism = mismatch_pct(values)
    if mism > match_pct:
        faults.append(f"sides differ by {mism:.3f}% (limit {match_pct}%)")
    return faults


def mismatch_pct(values):
    hi, lo = max(values.values()), min(values.values())
    return 100.0 * (hi - lo) / ((hi + lo) / 2)


def hand(segments, w_um, l_um, rsh=260.0, rz_ohm_um=35.0):
    """The kit's rppd figures (the PCell's Rspec 260 Ohm/sq and Rzspec 35 Ohm um a head): segments in
    series, each rsh l/w + 2 rz/w."""
    return segments * (rsh * l_um / w_um + 2 * rz_ohm_um / w_um)


def main(argv):
    if len(argv) not in (2, 6):
        sys.stderr.write("usage: rf_dc.py NETLIST [CODE VIN VOUT SCHEMATIC]\n")
        return 2
    netlist = argv[1]
    try:
        code, at = (int(argv[2]), (float(argv[3]), float(argv[4]))) if len(argv) == 6 else (0, None)
    except ValueError:
        sys.stderr.write(f"rf_dc: {' '.join(argv[2:5])} is not CODE VIN VOUT\n")
        return 2
    try:
        v = measure(netlist, code, at)
        if code:
            r0 = measure(netlist, 0, at)
            ohms = {k: switch_ohm(model, params, *at) for k, (model, params) in switches(argv[5]).items()
                    if code >> k & 1}
    except MeasureError as err:
        sys.stderr.write(f"rf_dc: {err}\n")
        return 1
    print(f"rf_p_ohm = {v['P']:.4f}")
    print(f"rf_n_ohm = {v['N']:.4f}")
    print(f"rf_mismatch_pct = {mismatch_pct(v):.4f}")
    if code:
        for k, r in ohms.items():
            print(f"rsw_{k}_ohm = {r:.4f}")
        print(f"rf_hand_ohm = {parallel(r0['P'], ohms.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
