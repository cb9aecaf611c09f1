"""R_F of each side of tis_rf from a netlist (signoff's extraction, or a case written here), by an ngspice
operating point at tt: 1 mA forced into OUTP (OUTN) with INP (INN) held at 0 V.

    python3 benches/rf_dc.py NETLIST        prints rf_p_ohm, rf_n_ohm and rf_mismatch_pct

Exit 0 with the figures, 1 when the netlist or ngspice fails or prints no figure.
"""

import os
import re
import shutil
import subprocess
import tempfile

# Each side in a copy of its own, the other side's pins left open (1 GOhm to ground), so that a chain
# that ends on the other side's input reads open, not as R_F.
DECK = """R_F of each side of tis_rf at tt, 27 C: 1 mA into OUTP (OUTN), INP (INN) at 0 V, the other side open
.lib cornerRES.lib res_typ
.temp 27
.include {netlist}
xp outp inp p_outn p_inn 0 tis_rf
vinp inp 0 0
ip 0 outp 1m
rpo p_outn 0 1g
rpi p_inn 0 1g
xn n_outp n_inp outn inn 0 tis_rf
vinn inn 0 0
in 0 outn 1m
rno n_outp 0 1g
rni n_inp 0 1g
.control
set num_threads=1
op
let rf_p_ohm = v(outp)/1m
let rf_n_ohm = v(outn)/1m
print rf_p_ohm rf_n_ohm
.endc
.end
"""


class MeasureError(RuntimeError):
    pass


def run_ngspice(deck, netlist, collect, netlist_text=None):
    """Run a deck on a tis_rf netlist in a folder of its own and return collect(folder, printed text).
    deck is a format string whose {netlist} is the file to include: netlist itself, or a copy in the
    folder holding netlist_text where that is given (a netlist edited by the caller). Raises MeasureError
    when the netlist is missing, PDK_ROOT holds no kit, or ngspice fails; collect raises it too when the
    run gave no figure."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"no netlist {netlist}")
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
            f.write(deck.format(netlist=include))
        env = dict(os.environ, PDK="ihp-sg13g2")
        # no time limit: ngspice's operating point ends by its own iteration counts
        r = subprocess.run(["ngspice", "-b", "rf.sp"], cwd=work, capture_output=True, text=True, env=env)
        out = r.stdout + r.stderr
        if r.returncode != 0 or re.search(r"^\s*error|could not find|no such", out, re.I | re.M):
            raise MeasureError(f"ngspice failed on {netlist}:\n{out[-2000:]}")
        return collect(work, out)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def measure(netlist):
    """{'P': ohm, 'N': ohm}; raises MeasureError when the netlist is missing or ngspice fails or prints
    no figure."""
    def collect(work, out):
        vals = dict(re.findall(r"^rf_([pn])_ohm\s*=\s*([-+0-9.eE]+)", out, re.M))
        if set(vals) != {"p", "n"}:
            raise MeasureError(f"ngspice printed no R_F for {netlist}:\n{out[-2000:]}")
        return {"P": float(vals["p"]), "N": float(vals["n"])}
    return run_ngspice(DECK, netlist, collect)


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


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        sys.stderr.write("usage: rf_dc.py NETLIST\n")
        sys.exit(2)
    try:
        v = measure(sys.argv[1])
    except MeasureError as err:
        sys.stderr.write(f"rf_dc: {err}\n")
        sys.exit(1)
    print(f"rf_p_ohm = {v['P']:.4f}")
    print(f"rf_n_ohm = {v['N']:.4f}")
    print(f"rf_mismatch_pct = {mismatch_pct(v):.4f}")
