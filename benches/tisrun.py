"""Runs ngspice on the TIS for the command benches (dc, ac, noise, loop, tran_settle, startup), in the form
`signoff run` takes.

signoff starts a command bench in the project's root with SIGNOFF_HEADER (models, temperature, seed and
vdd of the corner), SIGNOFF_NETLIST (the block and its cells, schematic or extracted), SIGNOFF_DIR (this
run's folder), SIGNOFF_VDD and, from a row's `at`, SIGNOFF_IPDP and SIGNOFF_IPDN. A PD current that no row
sets is 0 (the dark block).

The operating point of the whole block is reached by continuation: from the dark block (PD currents 0,
which ngspice's operating point finds directly) the PD DC currents are swept to their values in 20 steps,
each point starting from the last (stage 1). ngspice's own operating point from zero fails at some PD
points and corners with the kit's VBIC (self-heating) and PSP models ("clump: TIS design", section "Operating points
in ngspice"). An analysis that needs ngspice's operating point (ac, noise) then runs in stage 2, whose
operating point must equal stage 1's on every port within 1 mV. Newton's path there depends on its start,
so stage 2 tries a fixed list of starts in order (every net of stage 1's point as `.nodeset`; no
nodeset; each again with the KLU solver) and keeps the first whose operating point equals stage 1's; the
run fails when none does. Each start runs its operating point alone first, and the analysis only from a
start that landed. Stage 1 likewise tries its sweep with the default solver and then with KLU.

Every ngspice run uses one thread. A failed or incomplete simulation raises RunError; the bench exits 1.
"""

import os
import re
import shutil
import subprocess

import tisnet

HERE = os.path.dirname(os.path.abspath(__file__))
FIXTURE = os.path.join(HERE, "fixture.sp")

# The block's pins (clump: architecture, section 5) and the nets of the bench that each is tied to. RFT0-4
# are the R_F trim code: its nominal value 00000 (every switch off) at every corner, unless a row's `at`
# gives another (rft = "31": every switch on, VDD on its gate), which the dc bench takes.
PINS = {"vdd": "vdd_dut", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
        "rft0": "0", "rft1": "0", "rft2": "0", "rft3": "0", "rft4": "0"}


STEPS = 20          # stage 1: PD currents from 0 to their values in this many steps
MATCH_V = 1e-3      # stage 2's operating point against stage 1's, on every port net (V)


class RunError(RuntimeError):
    pass


def trim_code(value):
    """The R_F trim code 0..31 from a row's `at` (SIGNOFF_RFT); 0 when no row gives one."""
    if value is None:
        return 0
    try:
        code = int(value)
    except ValueError:
        code = -1
    if not 0 <= code <= 31:
        raise RunError(f"SIGNOFF_RFT = {value!r} is no trim code (an integer 0 to 31)")
    return code


def _float(name, text):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{name} = {text!r} is not a number")


def current(value, name):
    """A PD current from a row's `at` ("0", "1m", "2m", "1e-3"), in A."""
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munp]?)\s*", value or "")
    if not m:
        raise RunError(f"{name} = {value!r} is no current (a number with an optional m, u, n or p)")
    return _float(name, m.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[m.group(2)]


class Setup:
    """One run: the corner's header, the netlist, the run folder, VDD and the PD currents."""

    def __init__(self, header, netlist, workdir, vdd, ipdp=0.0, ipdn=0.0, trim=0):
        for what, path in (("header", header), ("netlist", netlist)):
            if not path or not os.path.isfile(path):
                raise RunError(f"no {what} file {path!r}")
        if not workdir or not os.path.isdir(workdir):
            raise RunError(f"no run folder {workdir!r}")
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = workdir
        self.vdd = vdd
        self.ipdp = ipdp
        self.ipdn = ipdn
        # the fixture that circuit() includes; a bench may point it at its own copy with more sources
        self.fixture = FIXTURE
        self.pins = dict(PINS)
        for k in range(5):
            self.pins[f"rft{k}"] = "vdd_dut" if trim >> k & 1 else "0"
        with open(self.netlist) as f:
            text = f.read()
        try:
            self.ports, self.devices, self.nets = tisnet.load(text, "tis", "xdut", None)
        except tisnet.NetlistError as err:
            raise RunError(f"{netlist}: {err}")
        missing = [p for p in PINS if p not in self.ports]
        if missing:
            raise RunError(f".subckt tis lacks the pins {', '.join(missing).upper()}")
        extra = [p for p in self.ports if p not in PINS]
        if extra:
            raise RunError(f".subckt tis has pins the bench does not know: {', '.join(extra).upper()}")
        # the devices again, with the block's ports on the bench's nets
        self.ports, self.devices, self.nets = tisnet.load(text, "tis", "xdut", [self.pins[p] for p in self.ports])

    @classmethod
    def from_env(cls):
        env = os.environ
        vdd = env.get("SIGNOFF_VDD")
        if vdd is None:
            raise RunError("SIGNOFF_VDD is not set: run this bench from `signoff run` or `signoff sim`")
        return cls(env.get("SIGNOFF_HEADER"), env.get("SIGNOFF_NETLIST"), env.get("SIGNOFF_DIR"),
                   _float("SIGNOFF_VDD", vdd),
                   current(env.get("SIGNOFF_IPDP", "0"), "SIGNOFF_IPDP"),
                   current(env.get("SIGNOFF_IPDN", "0"), "SIGNOFF_IPDN"),
                   trim_code(env.get("SIGNOFF_RFT")))

    def dut(self):
        return "xdut " + " ".join(self.pins[p] for p in self.ports) + " tis"

    def circuit(self, title, vdd_source=None):
        """The deck's circuit part: title, corner header, netlist, fixture (self.fixture), supply and
        block."""
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.fixture}",
            f".param ipdp={self.ipdp!r} ipdn={self.ipdn!r}",
            vdd_source or f"vsupply vdd 0 {self.vdd!r}",
            "* the block's supply current is read in vddmeter, apart from the fixture's clamps",
            "vddmeter vdd vdd_dut 0",
            self.dut(),
            "xfix inp inn outp outn vdd fixture",
        ])

    def run(self, name, deck):
        """Writes deck as NAME.sp in the run folder and runs ngspice there; returns its output."""
        root = os.environ.get("PDK_ROOT", "")
        spiceinit = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(spiceinit):
            raise RunError(f"no kit .spiceinit at {spiceinit} (PDK_ROOT={root!r})")
        shutil.copy(spiceinit, os.path.join(self.workdir, ".spiceinit"))
        with open(os.path.join(self.workdir, name + ".sp"), "w") as f:
            f.write(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.workdir, capture_output=True, text=True,
                           env=env)
        out = r.stdout + r.stderr
        with open(os.path.join(self.workdir, name + ".out"), "w") as f:
            f.write(out)
        if r.returncode != 0:
            raise RunError(f"ngspice exited {r.returncode} on {name}.sp:\n{out[-3000:]}")
        bad = re.findall(r"^.*(?:\berror\b|could not find|no such|simulation\(s\) aborted|"
                         r"timestep too small|failed -).*$", out, re.I | re.M)
        if bad:
            raise RunError(f"ngspice reported on {name}.sp:\n" + "\n".join(bad[:10]))
        return out

    def stage1(self, saves=()):
        """The operating point by continuation in PD current; returns the node voltages and saved vectors
        of the last point, which must be the PD currents' full values."""
        failures = []
        for k, solver in enumerate(STAGE1_SOLVERS):
            lines = [self.circuit("Operating point of the TIS by continuation in PD current (stage 1)"),
                     ".control", "set num_threads=1"] + solver + [
                     "set filetype=ascii", "save all " + " ".join(saves),
                     f"dc i.xfix.iscale 0 1 {1.0 / STEPS!r}", "write stage1.raw", ".endc", ".end", ""]
            try:
                if os.path.exists(os.path.join(self.workdir, "stage1.raw")):
                    os.remove(os.path.join(self.workdir, "stage1.raw"))
                self.run(f"stage1_{k}", "\n".join(lines))
                return last_point(os.path.join(self.workdir, "stage1.raw"))
            except RunError as err:
                failures.append(f"start {k} ({' '.join(solver) or 'default solver'}): {err}")
        raise RunError("stage 1 failed on every start:\n" + "\n".join(failures))

    def nodesets(self, last):
        """A .nodeset for every net of stage 1's point, none for a kit device's own inner nodes (VBIC's
        thermal node t, rppd's dt, ...): with those set too, ngspice's operating point ended in NaN ("DC
        solution failed") at tt, dark, in the ac bench of the issue-10 closing commit, and the next start
        cost a minute."""
        inner = tuple(d.path + "." for d in self.devices)
        out = []
        for k, v in last.items():
            m = re.fullmatch(r"v\((.+)\)", k)
            if m and "#" not in m.group(1) and m.group(1) not in ("v-sweep",) and not m.group(1).startswith(inner):
                out.append(f".nodeset v({m.group(1)})={v:.10g}")
        return out

    def stage2(self, name, last, control):
        """An analysis from stage 1's point: its op must land on it; returns ngspice's output. The starts are
        STAGE2_STARTS, (nodesets, solver) tried in order; nodesets is True (every net of stage 1's point, see
        nodesets) or False (none)."""
        check = []
        for net in CHECKED:
            key = f"v({net})"
            if key not in last:
                raise RunError(f"stage 1 has no {key}")
            check.append(f"let dv_{net} = abs(v({net}) - {last[key]!r})")
            check.append(f'echo "stage2_dv_{net} = $&dv_{net}"')
        failures = []
        for k, (use_nodesets, solver) in enumerate(STAGE2_STARTS):
            head = [self.circuit(f"TIS {name} from stage 1's operating point (stage 2)")]
            head += self.nodesets(last) if use_nodesets else []
            head += [".control", "set num_threads=1"] + solver + ["op"] + check
            try:
                # the operating point alone first: an analysis after a failed op solves it again and fails
                # again, once for each sweep (eight in the loop bench, minutes at fast_hot)
                check_match(name, self.run(f"{name}_{k}_op", "\n".join(head + [".endc", ".end", ""])))
                out = self.run(f"{name}_{k}", "\n".join(head + control + [".endc", ".end", ""]))
                check_match(name, out)
                return out
            except RunError as err:
                what = ("nodesets" if use_nodesets else "no nodeset") + (", " + " ".join(solver) if solver else "")
                failures.append(f"start {k} ({what}): {err}")
        raise RunError(f"{name}: stage 2 failed on every start:\n" + "\n".join(failures))


# the fixed lists of starts: stage 1's solvers, stage 2's (nodesets, solver) pairs, tried in order
STAGE1_SOLVERS = ([], ["option klu"])
STAGE2_STARTS = ((True, []), (False, []), (True, ["option klu"]), (False, ["option klu"]))


def last_point(path):
    """Node voltages and saved vectors of stage 1's last point, which must be the sweep's end."""
    names, rows = read_raw(path)
    if len(rows) != STEPS + 1:
        raise RunError(f"stage 1 stopped after {len(rows)} of {STEPS + 1} points")
    last = dict(zip(names, rows[-1]))
    scale = last.get("i(i-sweep)")
    if scale is None or abs(scale - 1.0) > 1e-9:
        raise RunError(f"stage 1 ended at scale {scale}, not 1")
    return last


# the nets on which stage 2's operating point must equal stage 1's
CHECKED = ("outp", "outn", "inp", "inn", "vdd_dut")


def check_match(name, out):
    """Raises RunError unless ngspice's output prints stage2_dv_NET for every checked net, each at most
    MATCH_V."""
    for net in CHECKED:
        m = re.search(rf"^stage2_dv_{net} = (\S+)", out, re.M)
        if not m:
            raise RunError(f"{name}: ngspice printed no operating point for {net}")
        dv = _float(f"stage2_dv_{net}", m.group(1))
        if not dv <= MATCH_V:
            raise RunError(f"{name}: the operating point moved {dv:.4g} V on {net} from stage 1's")


def read_raw(path, complex_values=False):
    """(names, rows) of an ASCII ngspice rawfile: real values, or with complex_values every value "re,im"
    as a complex number (an ac sweep's; its frequency too)."""
    if not os.path.isfile(path):
        raise RunError(f"no rawfile {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        i = lines.index("Variables:") + 1
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    except (ValueError, StopIteration):
        raise RunError(f"{path} is no ASCII rawfile")
    names = []
    while i < len(lines) and not lines[i].startswith("Values:"):
        parts = lines[i].split()
        if len(parts) < 2:
            raise RunError(f"{path}: garbled variable line {lines[i]!r}")
        names.append(parts[1])
        i += 1
    if len(names) != nvar or i >= len(lines):
        raise RunError(f"{path}: {len(names)} variables listed of {nvar}, or no values")
    values = []
    for line in lines[i + 1:]:
        parts = line.split()
        if not parts:
            continue
        try:
            if complex_values:
                re_, im = parts[-1].split(",")
                values.append(complex(float(re_), float(im)))
            else:
                values.append(float(parts[-1]))
        except ValueError:
            raise RunError(f"{path}: garbled value line {line!r}")
    if not values or len(values) != nvar * npts:
        raise RunError(f"{path}: {len(values)} values for {npts} points of {nvar} variables")
    rows = [values[k:k + nvar] for k in range(0, len(values), nvar)]
    return names, rows


def print_figures(figures, order, notes=()):
    """The bench's output: comment lines, then each figure as `name = number` in the given order."""
    for n in notes:
        print(n)
    for k in order:
        print(f"{k} = {figures[k]:.6g}")
