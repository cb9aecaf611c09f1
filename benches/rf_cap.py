"""Capacitance of each side of tis_rf to VSS at 10 GHz, tt, 27 C: the kit's rppd model alone against the
extracted netlist, whose rppd lines carry postsim=1 (clump issue 9, item 5).

    python3 benches/rf_cap.py SCHEMATIC EXTRACTED

SCHEMATIC is tis_rf's schematic netlist (build/netlists/tis_rf.spice: rppd at the model's default
postsim=0), EXTRACTED Magic's "rc" netlist of the same cell (build/extracted/tis_rf.spice from `signoff
extract`, or build/signoff/tis/netlists/tis_rf.spice from `signoff run`).

The kit's rppd subcircuit (its ngspice resistor models) puts the whole capacitance of a segment between
its two terminals and its body node bn (VSS in tis_rf), half at each terminal: cax x a + cpx x p a
terminal, with cax = 90 aF/um^2, cpx = 25 aF/um, a = (l + lhead) w / 2 and p = l + lhead + w (lhead =
0.86 um, the two heads). postsim=1 takes w x ax x 1 um off a (ax = 175 aF/cax x (1 - 1/(1.5 l/um + 1)))
and px = 4.6 um off p, floored at 0, and 4.5 Ohm um / w off each head's rz: at w = 4 um, l = 0.85 um, a
goes from 3.42 um^2 to 0 and p from 5.71 um to 1.11 um, so a segment keeps 55.5 aF of its 901.1 aF.
Magic writes each rppd body as a net of its own, tied to nothing (signoff's Rfloat lines), with the body's
capacitance on it.

Each side's two ports (OUTP and INP, or OUTN and INN) are tied to one AC source of 1 V (DC 0); VSS is
ground; C = -Im(I) / (2 pi 10 GHz), I the source's branch current (ngspice's sense: into its + node).
Two figures a side:
  vss   the other side driven in phase by a source of its own: the side's capacitance to VSS alone
        (coupling to the other side sees no voltage)
  held  the other side's ports at AC ground: to VSS plus the coupling to the other side
The ac run is one point at 10 GHz. Im(Y)/omega differs from C by terms of second order in omega R C (a side
is 300 Ohm end to end and driven at both ends): on the schematic the run equals the hand sum within 0.01%.

Where the trim switches are drawn in (ports RFT0..RFT4), every RFT line is held at 0 V, code 00000 with the
gates at AC ground as the block's static trim source holds them, so the switches' capacitance counts to VSS.
A second deck drives each of INP, OUTP, INN and OUTN alone with the other three held, for the capacitance
at that pin (with the far end of R_F held, a pin sees the rppd's capacitance weighted by the square of the
voltage where it sits: 2.70 of the 8 halves of a four-segment side at w = 4 um, l = 0.85 um, since the
model puts each half behind its head's rz). The switches' junctions depend on
the bias, so that deck runs with every pin at 0 V and at the block's operating point.

Runs on the command line: (a) model: SCHEMATIC as written; (b) extracted: EXTRACTED as written; (c)
extracted_postsim0: EXTRACTED with every rppd at postsim=0 (the model's capacitance counted on top of Magic's,
so doubled where both hold it); (d) extracted_nobody: EXTRACTED without the capacitors of its floating nets
(the rppd bodies), to show what those bodies add to a side. Prints each figure in fF, the hand sums for the
side's four segments, extracted / model per side, and the pin figures of EXTRACTED. Exit 0 with the figures, 1
when a netlist or ngspice fails or a side's extracted C to VSS is under LEAST_RATIO times the model's.
"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import rf_dc  # noqa: E402
import tisrun  # noqa: E402

MeasureError = rf_dc.MeasureError

FREQ_HZ = 10e9
LEAST_RATIO = 0.8      # extraction plus model against the model alone, C to VSS (clump issue 9, item 5)

# The raw's vectors: per side, (source of the in-phase run, source with the other side held)
SOURCES = {"P": ("i(vcp)", "i(vpg)"), "N": ("i(vcn)", "i(vng)")}

def deck(ports, include):
    """The three runs of a side's capacitance, the RFT lines (where drawn) on ground: code 00000, every
    switch off, its gate at AC ground as the block's static trim source holds it."""
    def x(name, outp, inp, outn, inn):
        return rf_dc.instance(name, ports, {"OUTP": outp, "INP": inp, "OUTN": outn, "INN": inn, "VSS": "0"})
    return "\n".join([
        "Capacitance of each side of tis_rf to VSS at 10 GHz, tt, 27 C: a side's two ports on one 1 V AC source",
        ".lib cornerRES.lib res_typ", ".lib cornerMOShv.lib mos_tt", ".lib cornerMOSlv.lib mos_tt",
        ".temp 27", f".include {include}",
        "* side P driven, side N's ports held at AC ground: C to VSS plus the coupling to side N",
        x("xpg", "pg", "pg", "pgn", "pgn"), "vpg pg 0 dc 0 ac 1", "vpgn pgn 0 dc 0 ac 0",
        "* side N driven, side P held",
        x("xng", "ngp", "ngp", "ng", "ng"), "vngp ngp 0 dc 0 ac 0", "vng ng 0 dc 0 ac 1",
        "* both sides driven in phase, each by a source of its own: each side's C to VSS alone",
        x("xcm", "cp", "cp", "cn", "cn"), "vcp cp 0 dc 0 ac 1", "vcn cn 0 dc 0 ac 1",
        ".control", "set num_threads=1", "set filetype=ascii", "ac lin 1 10g 10g",
        "write rf_cap.raw i(vcp) i(vpg) i(vcn) i(vng)", ".endc", ".end", ""])


PINS = ("INP", "OUTP", "INN", "OUTN")
# The block's pins at tt, dark, code 00000 (the dc bench's operating point, schematic): the switches'
# junction and overlap capacitance depends on it, where the rppd's does not.
OPERATING_POINT = {"INP": 1.231, "OUTP": 1.324, "INN": 1.231, "OUTN": 1.324}


def pin_deck(bias):
    """The deck maker for measure_pins: one run a pin, that pin driven, the other three and the RFT lines
    at AC ground, each pin at its DC voltage in bias (0 V where bias gives none)."""
    return lambda ports, include: _pin_deck(ports, include, bias)


def _pin_deck(ports, include, bias):
    lines = ["Capacitance at each pin of tis_rf at 10 GHz, tt, 27 C: the pin driven, every other port held",
             ".lib cornerRES.lib res_typ", ".lib cornerMOShv.lib mos_tt", ".lib cornerMOSlv.lib mos_tt",
             ".temp 27", f".include {include}"]
    for pin in PINS:
        nets = {p: f"{pin}_{p}".lower() for p in PINS}
        lines.append(rf_dc.instance(f"x{pin}".lower(), ports, dict(nets, VSS="0")))
        lines += [f"v{pin}_{p} {pin}_{p} 0 dc {bias.get(p, 0.0)!r} ac {1 if p == pin else 0}".lower() for p in PINS]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "ac lin 1 10g 10g",
              "write rf_cap.raw " + " ".join(f"i(v{pin}_{pin})".lower() for pin in PINS), ".endc", ".end", ""]
    return "\n".join(lines)


def _one_point(raw, freq_hz):
    """The one frequency point of an AC rawfile as {vector: value} and its frequency; MeasureError when the
    file is missing or garbled, holds more points or is at another frequency."""
    try:
        names, rows = tisrun.read_raw(raw, complex_values=True)
    except tisrun.RunError as err:
        raise MeasureError(str(err))
    if len(rows) != 1 or names[0] != "frequency":
        raise MeasureError(f"{raw}: {len(rows)} points of {names[0]}, not one frequency")
    row = dict(zip(names, rows[0]))
    f = row["frequency"].real
    if not math.isclose(f, freq_hz, rel_tol=1e-9):
        raise MeasureError(f"{raw}: run at {f:g} Hz, not {freq_hz:g} Hz")
    return row, f


def read_figures(raw, freq_hz=FREQ_HZ):
    """{'P': {'vss': F, 'held': F}, 'N': ...} from the deck's rawfile; MeasureError when it is missing,
    garbled, lacks a vector, is at another frequency or gives a side no positive capacitance."""
    row, f = _one_point(raw, freq_hz)
    out = {}
    for side, pair in SOURCES.items():
        missing = [v for v in pair if v not in row]
        if missing:
            raise MeasureError(f"{raw}: no vector {', '.join(missing)}")
        c = {k: -row[v].imag / (2 * math.pi * f) for k, v in zip(("vss", "held"), pair)}
        if min(c.values()) <= 0:
            raise MeasureError(f"{raw}: side {side} gives no positive capacitance ({c})")
        out[side] = c
    return out


def with_postsim(text, value):
    """The netlist with every rppd instance at postsim=value; MeasureError when it has no rppd."""
    lines, n = [], 0
    for line in text.splitlines():
        if re.match(r"x\S*\s.*\srppd(\s|$)", line, re.I):
            n += 1
            line, k = re.subn(r"\bpostsim\s*=\s*\S+", f"postsim={value}", line, flags=re.I)
            if not k:
                line += f" postsim={value}"
        lines.append(line)
    if not n:
        raise MeasureError("no rppd instance in the netlist")
    return "\n".join(lines) + "\n"


def without_floating(text):
    """The netlist without the capacitors that touch a floating net (one that signoff ties to ground by
    an Rfloat line of 1e15 Ohm: Magic's rppd bodies); MeasureError when it names no such net."""
    floating = {m.group(1).lower() for m in re.finditer(r"^rfloat\S*\s+(\S+)\s+0\s", text, re.I | re.M)}
    if not floating:
        raise MeasureError("no floating net (Rfloat line) in the netlist")
    kept = [line for line in text.splitlines()
            if not (re.match(r"c", line, re.I) and floating & {t.lower() for t in line.split()[1:3]})]
    return "\n".join(kept) + "\n"


def without_switches(text):
    """The netlist without its trim switches (every sg13_hv_nmos or sg13_lv_nmos instance), so that the
    rppd's capacitance stands alone; MeasureError when it has none."""
    kept = [line for line in text.splitlines() if not re.match(r"x\S*\s.*\ssg13_[hl]v_nmos(\s|$)", line, re.I)]
    if len(kept) == len(text.splitlines()):
        raise MeasureError("no trim switch in the netlist")
    return "\n".join(kept) + "\n"


def measure(netlist, postsim=None, drop_floating=False, drop_switches=False):
    """read_figures of one ngspice run on netlist: as written, with every rppd at postsim (0 or 1), and/or
    without its floating nets' capacitors, and/or without its trim switches."""
    text = None
    if postsim is not None or drop_floating or drop_switches:
        if not os.path.isfile(netlist):
            raise MeasureError(f"no netlist {netlist}")
        with open(netlist) as f:
            text = f.read()
        if postsim is not None:
            text = with_postsim(text, postsim)
        if drop_floating:
            text = without_floating(text)
        if drop_switches:
            text = without_switches(text)
    return rf_dc.run_ngspice(deck, netlist, lambda work, out: read_figures(os.path.join(work, "rf_cap.raw")),
                             netlist_text=text)


def read_pins(raw, freq_hz=FREQ_HZ):
    """{pin: F} from pin_deck's rawfile: the capacitance at each pin with every other port held; MeasureError
    when the file is missing or garbled, lacks a pin or is at another frequency."""
    row, f = _one_point(raw, freq_hz)
    out = {}
    for pin in PINS:
        key = f"i(v{pin}_{pin})".lower()
        if key not in row:
            raise MeasureError(f"{raw}: no vector {key}")
        out[pin] = -row[key].imag / (2 * math.pi * f)
    return out


def measure_pins(netlist, bias=None, drop_switches=False):
    """read_pins of one ngspice run on netlist, as written or without its trim switches, its pins at the DC
    voltages of bias."""
    text = None
    if drop_switches:
        if not os.path.isfile(netlist):
            raise MeasureError(f"no netlist {netlist}")
        with open(netlist) as f:
            text = without_switches(f.read())
    def collect(work, out):
        return read_pins(os.path.join(work, "rf_cap.raw"))
    return rf_dc.run_ngspice(pin_deck(bias or {}), netlist, collect, netlist_text=text)


def hand(segments, w_um, l_um, postsim=0):
    """C of a side to the body node, in F, by the kit's rppd expressions for b = 0: each segment
    2 x (cax a + cpx p), a and p as in this module's docstring."""
    cax, cpx, lhead = 90e-18, 25e-18, 0.86
    a = 0.5 * (l_um + lhead) * w_um
    p = l_um + lhead + w_um
    if postsim:
        ax = 175e-18 * (1 - 1 / (1.5 * l_um + 1)) / cax
        a = max(a - w_um * ax, 0.0)
        p = max(p - 115e-18 / cpx, 0.0)
    return segments * 2 * (cax * a + cpx * p)


def segments_of(netlist):
    """(segments a side, w in um, l in um) of a schematic netlist's rppd instances that are no dummy (a
    dummy has all three nodes on VSS), both sides alike, read by tisnet; MeasureError when the netlist can't
    be read or the segments differ in size or number."""
    devices = rf_dc.schematic_devices(netlist)
    sizes = []
    for d in devices:
        if d.model != "rppd" or set(d.terms.values()) == {"vss"}:
            continue
        wl = [re.fullmatch(r"([-+0-9.eE]+)u", d.params.get(k, "")) for k in ("w", "l")]
        if not all(wl):
            raise MeasureError(f"{netlist}: {d.path} has no w or l in um ({d.params})")
        sizes.append(tuple(float(m.group(1)) for m in wl))
    if not sizes or len(set(sizes)) != 1 or len(sizes) % 2:
        raise MeasureError(f"{netlist}: rppd segments {sizes} are not two equal sides")
    return len(sizes) // 2, sizes[0][0], sizes[0][1]


def judge(model, extracted, least=LEAST_RATIO):
    """Faults of the sides whose extracted C to VSS is under least x the model's, the least ratio first.
    Returns a list of lines; empty when clean."""
    ratio = {s: extracted[s]["vss"] / model[s]["vss"] for s in model}
    return [f"side {s}: extracted plus model {extracted[s]['vss'] * 1e15:.4g} fF to VSS is "
            f"{ratio[s]:.3f} x the model alone's {model[s]['vss'] * 1e15:.4g} fF (least {least})"
            for s in sorted(ratio, key=ratio.get) if ratio[s] < least]


RUNS = ("model", "extracted", "extracted_postsim0", "extracted_nobody")


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: rf_cap.py SCHEMATIC EXTRACTED\n")
        return 2
    sch, ext = argv[1], argv[2]
    try:
        n, w, l = segments_of(sch)
        runs = {"model": measure(sch), "extracted": measure(ext),
                "extracted_postsim0": measure(ext, postsim=0), "extracted_nobody": measure(ext, drop_floating=True)}
        pins = {"0v": measure_pins(ext), "op": measure_pins(ext, OPERATING_POINT)}
    except MeasureError as err:
        sys.stderr.write(f"rf_cap: {err}\n")
        return 1
    print(f"# a side: {n} rppd segments of w = {w:g} um, l = {l:g} um")
    print(f"c_hand_ff = {hand(n, w, l) * 1e15:.4f}")
    print(f"c_hand_postsim1_ff = {hand(n, w, l, postsim=1) * 1e15:.4f}")
    for run in RUNS:
        for side in "PN":
            c = runs[run][side]
            print(f"c_{run}_{side.lower()}_vss_ff = {c['vss'] * 1e15:.4f}")
            print(f"c_{run}_{side.lower()}_held_ff = {c['held'] * 1e15:.4f}")
            print(f"c_{run}_{side.lower()}_coupling_ff = {(c['held'] - c['vss']) * 1e15:.4f}")
    for bias, run in pins.items():
        for pin, c in run.items():
            print(f"c_extracted_pin_{pin.lower()}_{bias}_ff = {c * 1e15:.4f}")
    for side in "PN":
        print(f"ratio_{side.lower()} = {runs['extracted'][side]['vss'] / runs['model'][side]['vss']:.4f}")
    faults = judge(runs["model"], runs["extracted"])
    for f in faults:
        sys.stderr.write(f"rf_cap: {f}\n")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
