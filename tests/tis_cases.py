"""Shared by the TIS bench tests: the netlist cases of tests/cases and a tisrun.Setup on one of them."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import tisrun  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def setup(tmp_path, text=None, name="tis_small.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* a corner header that no test here simulates\n.temp 27\n")
    netlist = tmp_path / name
    netlist.write_text(read(name) if text is None else text)
    return tisrun.Setup(str(header), str(netlist), str(tmp_path), 2.5)


def run_bench(script, tmp, netlist_text, header, timeout):
    """Runs the command bench benches/SCRIPT as signoff would at tt, 2.5 V, with no row's PD current, on
    netlist_text written into the new folder tmp; header(tmp) writes the corner's header. Returns the
    finished process."""
    tmp.mkdir()
    netlist = tmp / "tis.spice"
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(header(tmp)), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp),
               SIGNOFF_VDD="2.5")
    for name in ("SIGNOFF_IPDP", "SIGNOFF_IPDN"):
        env.pop(name, None)
    return subprocess.run([sys.executable, os.path.join("benches", script)], cwd=os.path.dirname(HERE), env=env,
                          capture_output=True, text=True, timeout=timeout)


def require_files(run, names, hint=""):
    """Fail, never skip, where a run folder of `signoff run` lacks one of its files: they are a test's
    inputs."""
    for name in names:
        path = os.path.join(run, name)
        if not os.path.isfile(path):
            pytest.fail(f"no {path}: run `signoff run signoff/tis.toml` first{hint}")


def fake_runs(s, monkeypatch, outcomes, answer):
    """Setup.run of s replaced: the k-th run fails as ngspice would where outcomes[k] is None, and otherwise
    returns answer(outcomes[k]) as ngspice's output (answer may write the run's files). Returns the decks it
    was given."""
    decks = []

    def run(name, deck):
        outcome = outcomes[len(decks)]
        decks.append(deck)
        if outcome is None:
            raise tisrun.RunError(f"ngspice reported on {name}.sp:\ntimestep too small")
        return answer(outcome)
    monkeypatch.setattr(s, "run", run)
    return decks
