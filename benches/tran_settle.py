"""tran_settle bench of the TIS: the IDCC's answer to PD current pulses and steps in the time domain.

    command = "python3 benches/tran_settle.py"   (cell = "tis"; see benches/tisrun.py for the environment)

From the dark block's operating point (stage 1 at ipdp = ipdn = 0, then stage 2 running `tran`), PD
currents enter through the fixture's PD models (Cpd, Rs, the bondwire): the bench writes a copy of
benches/fixture.sp into its run folder with two PWL current sources beside the DC ones, into the same PD
nodes. The schedule, 80 us in five phases, every edge 100 ps long:

    phase            from (us)  ipdp (mA)  ipdn (mA)
    dark_start          0          0          0      the operating point itself
    pulse               2          1          0.5    the paper's test (section III-A, Fig. 6), both at once
    dark_after_pulse   22          0          0
    step_2m            32          2          0      2 mA on INP alone, where M1's gm is highest
    dark_after_step    62          0          0      (second review, case 1)

The paper gives no timing for its pulses; the phases are long enough for the slowest recovery that this
bench has shown on the schematic (the issue-11 closing run): a step on one input larger than the Q2
follower's emitter current cuts Q2 off and switches the Q0 pair over, and the outputs settle 5.1 us (tt)
to 9.1 us (slow_cold) after the 2 mA step's edge, and up to 6.1 us (slow_cold) after the pulse's. The
dark phases after an edge, 10 and 18 us, are 16 and 29 of the IDCC's slowest time constant (the ac
bench's hpf 0.261 MHz, slow_hot, dark: 0.61 us, in the issue-11 closing run). Current into INP lowers v(outp) - v(outn).

The transient runs with Gear integration, as the startup bench (whose trapezoidal runs stopped in the
kit's VBIC model; the trapezoidal rule was not tried here), ngspice's step at most 10 ns (STOP / POINTS)
and its output interpolated onto the 10 ns grid (`option interp`): 8,001 points of v(outp) and v(outn),
the only vectors saved. Prints, as
`name = number`:
    residual_mv  v(outp) - v(outn) at the end of each phase (the last point at or before the next edge,
                 or at 80 us), the one of largest magnitude, signed; mV
    settle_us    over every edge, the longest time from the edge's start until v(outp) - v(outn) stays
                 within BAND of its value at the end of that phase; us. The crossing into the band is
                 interpolated linearly between the two points around it; 0 where no point after the edge
                 is outside the band.
and, as comments, each phase's residual and drift (its largest departure from its end value in its last
quarter) and each edge's settling time and excursion (the signed largest departure from the phase's end
value after the edge), in the form `* phase NAME: key = value ...` and `* edge NAME: key = value ...`.

BAND is 5 mV, the offset row's limit: a departure under it is one that the specification already allows
at DC. A phase whose drift exceeds a tenth of BAND (0.5 mV) fails: its end value is then not a settled
value. A missing, garbled or short rawfile (a gap over 1.5 output steps, or an end before 80 us), a first
point more than 1 mV from stage 1's operating point on either output, or a PD current set by a row's `at`
fails (exit 1).
"""

import math
import os
import re
import sys

import tisrun

STOP = 80e-6
POINTS = 8000
STEP = STOP / POINTS
EDGE = 100e-12
BAND = 5e-3
DRIFT = 0.1         # a phase's last quarter stays within DRIFT * BAND of its end value

# (name, start s, ipdp A, ipdn A); each phase ends where the next starts, the last at STOP
PHASES = (("dark_start", 0.0, 0.0, 0.0),
          ("pulse", 2e-6, 1e-3, 0.5e-3),
          ("dark_after_pulse", 22e-6, 0.0, 0.0),
          ("step_2m", 32e-6, 2e-3, 0.0),
          ("dark_after_step", 62e-6, 0.0, 0.0))

# the fixture's PD nodes: the DC source of each PD drives it (fixture.sp: fpd 0 pdp ..., fpdn 0 pdn ...)
PD_NODES = {"ipdp": "pdp", "ipdn": "pdn"}


class FigureError(RuntimeError):
    pass


def pwl(phases, column):
    """A PWL list for one PD current: its level in each phase, 100 ps ramps at each phase's start."""
    points = [(0.0, phases[0][column])]
    for prev, now in zip(phases, phases[1:]):
        points += [(now[1], prev[column]), (now[1] + EDGE, now[column])]
    return "pwl(" + " ".join(f"{t:.10g} {i:.10g}" for t, i in points) + ")"


def fixture_text(base, phases=PHASES):
    """The fixture's text with a PWL current source into each PD node, beside its DC source."""
    lines = base.splitlines()
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", "fixture"]]
    if len(ends) != 1:
        raise FigureError(f"the fixture has {len(ends)} '.ends fixture' lines, expected 1")
    added = []
    for column, (param, node) in enumerate(PD_NODES.items(), start=2):
        if not any(re.match(rf"f\w*\s+0\s+{node}\s+vscale\s+\{{{param}\}}", line, re.I) for line in lines):
            raise FigureError(f"the fixture has no DC source of {{{param}}} into node {node}")
        added.append(f"itran_{node} 0 {node} dc 0 {pwl(phases, column)}")
    head = ["* benches/fixture.sp with the PD current pulses of benches/tran_settle.py, into the same PD",
            "* models (Cpd, Rs, bondwire) as the DC currents"]
    return "\n".join(head + lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def read_tran(path):
    """(times s, v(outp) - v(outn) V) from the bench's ASCII rawfile (time, v(outp), v(outn))."""
    try:
        names, rows = tisrun.read_raw(path)
    except tisrun.RunError as err:
        raise FigureError(str(err))
    if names != ["time", "v(outp)", "v(outn)"]:
        raise FigureError(f"{path}: vectors {names}, expected time, v(outp), v(outn)")
    for k, row in enumerate(rows):
        if not all(math.isfinite(x) for x in row):
            raise FigureError(f"{path}: point {k} is not finite: {row}")
    return [r[0] for r in rows], [r[1] - r[2] for r in rows], rows


def _end_index(times, t_end, step):
    """Index of the last point at or before t_end, which must lie within 1.5 steps of it."""
    tol = 1e-6 * step
    k = max((k for k, t in enumerate(times) if t <= t_end + tol), default=None)
    if k is None or t_end - times[k] > 1.5 * step + tol:
        raise FigureError(f"no point within {1.5 * step:.3g} s before {t_end:.6g} s: the phase's end is "
                          f"not reached")
    return k


def settling(times, vd, k0, k1, band):
    """(settle time s after times[k0], excursion V) of the points k0+1..k1 against the value at k1.

    The settle time ends where |v - v_end| last falls through band, interpolated linearly; 0 when no
    point after the edge is outside the band. The excursion is the signed departure of largest
    magnitude (the first of equal ones)."""
    final = vd[k1]
    err = [vd[k] - final for k in range(k0 + 1, k1 + 1)]
    excursion = 0.0
    for e in err:
        if abs(e) > abs(excursion):
            excursion = e
    outside = [j for j, e in enumerate(err) if abs(e) > band]
    if not outside:
        return 0.0, excursion
    j = outside[-1]
    # err[j] is outside the band, err[j + 1] inside (the last point's error is 0): the crossing of
    # sign(err[j]) * band lies between them
    ka, kb = k0 + 1 + j, k0 + 2 + j
    target = math.copysign(band, err[j])
    t = times[ka] + (target - err[j]) / (err[j + 1] - err[j]) * (times[kb] - times[ka])
    return t - times[k0], excursion


def figures(times, vd, phases=PHASES, stop=STOP, step=STEP, band=BAND):
    """residual_mv, settle_us and the comment lines, from v(outp) - v(outn) over time."""
    if len(times) != len(vd) or len(times) < 2:
        raise FigureError(f"{len(times)} time points")
    if abs(times[0]) > 1e-6 * step:
        raise FigureError(f"the transient starts at {times[0]} s, not 0")
    gaps = [b - a for a, b in zip(times, times[1:])]
    if min(gaps) <= 0:
        raise FigureError("time does not rise")
    if max(gaps) > 1.5 * step * (1 + 1e-6):
        k = gaps.index(max(gaps))
        raise FigureError(f"a gap of {max(gaps):.4g} s after {times[k]:.6g} s: more than 1.5 output steps")
    if times[-1] < stop - 1e-6 * step:
        raise FigureError(f"the transient stopped at {times[-1]:.6g} s of {stop:.6g} s")
    starts = [p[1] for p in phases]
    if starts[0] != 0.0 or any(b <= a for a, b in zip(starts, starts[1:])) or starts[-1] >= stop:
        raise FigureError("the phases do not start at 0 and rise within the run")
    ends = starts[1:] + [stop]
    notes = []
    residual = None
    settle = None
    for k, ((name, start, ipdp, ipdn), end) in enumerate(zip(phases, ends)):
        k1 = _end_index(times, end, step)
        r = vd[k1]
        quarter = [abs(vd[j] - r) for j in range(k1 + 1) if times[j] >= end - (end - start) / 4]
        drift = max(quarter)
        notes.append(f"* phase {name}: start_us = {1e6 * start:.6g} end_us = {1e6 * end:.6g} "
                     f"ipdp_ma = {1e3 * ipdp:.6g} ipdn_ma = {1e3 * ipdn:.6g} residual_mv = {1e3 * r:.6g} "
                     f"drift_mv = {1e3 * drift:.6g}")
        if drift > band * DRIFT:
            raise FigureError(f"phase {name} moves {1e3 * drift:.4g} mV in its last quarter, more than "
                              f"{1e3 * band * DRIFT:.4g} mV: its end value is not a settled value")
        if residual is None or abs(r) > abs(residual[0]):
            residual = (r, name)
        if k == 0:
            continue
        k0 = _end_index(times, start, step)
        s, excursion = settling(times, vd, k0, k1, band)
        s += times[k0] - start
        notes.append(f"* edge {name}: at_us = {1e6 * start:.6g} settle_us = {1e6 * s:.6g} "
                     f"excursion_mv = {1e3 * excursion:.6g} band_mv = {1e3 * band:.6g}")
        if settle is None or s > settle[0]:
            settle = (s, name)
    if settle is None:
        raise FigureError("no edge in the schedule")
    notes.append(f"* residual_mv from phase {residual[1]}, settle_us from the edge into {settle[1]}")
    return {"residual_mv": 1e3 * residual[0], "settle_us": 1e6 * settle[0]}, notes


ORDER = ("residual_mv", "settle_us")


def read_notes(text, phases=PHASES):
    """{(kind, name): {key: value}} of the bench's `* phase NAME: ...` and `* edge NAME: ...` lines in its
    output (a run's command.log), and its figures under ("figure", NAME); a garbled such line, a repeated
    one or an output without them fails."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\* (phase|edge) (\w+): (.*)", line.strip())
        f = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            key = (m.group(1), m.group(2))
            pairs = re.findall(r"(\w+) = (\S+)", m.group(3))
            if not pairs or " ".join(f"{k} = {v}" for k, v in pairs) != m.group(3).strip():
                raise FigureError(f"garbled line {line!r}")
            values = {}
            for k, v in pairs:
                try:
                    values[k] = float(v)
                except ValueError:
                    raise FigureError(f"garbled line {line!r}")
        elif f and f.group(1) in ORDER:
            key = ("figure", f.group(1))
            try:
                values = float(f.group(2))
            except ValueError:
                raise FigureError(f"garbled line {line!r}")
        elif line.startswith("* phase") or line.startswith("* edge"):
            raise FigureError(f"garbled line {line!r}")
        else:
            continue
        if key in out:
            raise FigureError(f"{key[0]} {key[1]} is printed twice")
        out[key] = values
    missing = [p[0] for p in phases if ("phase", p[0]) not in out] + \
              [p[0] for p in phases[1:] if ("edge", p[0]) not in out] + \
              [k for k in ORDER if ("figure", k) not in out]
    if missing:
        raise FigureError(f"no line for {', '.join(missing)}")
    return out


def main():
    try:
        for name in ("SIGNOFF_IPDP", "SIGNOFF_IPDN"):
            if name in os.environ and tisrun.current(os.environ[name], name) != 0.0:
                raise FigureError(f"{name} = {os.environ[name]}: the bench starts from the dark block and "
                                  "sets its own PD currents")
        setup = tisrun.Setup.from_env()
        with open(tisrun.FIXTURE) as f:
            text = fixture_text(f.read())
        setup.fixture = os.path.join(setup.workdir, "fixture_tran.sp")
        with open(setup.fixture, "w") as f:
            f.write(text)
        raw = os.path.join(setup.workdir, "tran.raw")
        if os.path.exists(raw):
            os.remove(raw)
        last = setup.stage1()
        setup.stage2("tran", last, [
            "save v(outp) v(outn)",
            "option method=gear",
            "option interp",
            f"tran {STEP!r} {STOP!r} 0 {STEP!r}",
            "set filetype=ascii",
            "write tran.raw v(outp) v(outn)",
        ])
        times, vd, rows = read_tran(raw)
        for col, net in ((1, "outp"), (2, "outn")):
            dv = abs(rows[0][col] - last[f"v({net})"])
            if not dv <= tisrun.MATCH_V:
                raise FigureError(f"the transient starts {dv:.4g} V off stage 1's v({net})")
        f, notes = figures(times, vd)
    except (tisrun.RunError, FigureError) as err:
        sys.stderr.write(f"tran_settle: {err}\n")
        return 1
    tisrun.print_figures(f, ORDER, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
