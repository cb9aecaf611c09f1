"""The command line as users type it: bad input exits 2 with one line naming the parameter and leaves no
file; the same command twice writes byte-identical GDS."""

import os
import subprocess
import sys

import pytest

PAIR = ["pair", "--dev", "npn13G2", "--units", "4", "--pattern", "ABBA", "--dummies", "1", "--ring", "ptap"]
RES = ["res", "--dev", "rppd", "--segments", "6", "--pattern", "ABBAAB", "--dummies", "2"]
MIRROR = ["mirror", "--dev", "sg13_lv_nmos", "--ratio", "1:4", "--centroid"]
CAP = ["cap", "--dev", "cap_cmim", "--array", "3x3", "--ratio", "1:8", "--dummies", "1", "--shield", "metal2"]


def clump(args, cwd):
    return subprocess.run([sys.executable, "-m", "clump.cli", *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))


def files_under(folder):
    return sorted(os.path.relpath(os.path.join(d, f), folder) for d, _, fs in os.walk(folder) for f in fs)


@pytest.mark.parametrize("base", [PAIR, RES])
@pytest.mark.parametrize("change, param", [
    (["--dev", "nokit"], "--dev"),
    (["--pattern", "AB?A"], "--pattern"),
    (["--dummies", "-1"], "--dummies"),
])
def test_bad_input_exits_2_with_one_line(tmp_path, base, change, param):
    out = tmp_path / "out" / "x.gds"
    r = clump(base + change + ["-o", str(out)], tmp_path)
    assert r.returncode == 2, r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and param in lines[0], r.stderr
    assert files_under(tmp_path) == []


def test_units_that_do_not_fill_the_pattern(tmp_path):
    r = clump(PAIR[:3] + ["--units", "3", "--pattern", "ABBA", "-o", str(tmp_path / "q.gds")], tmp_path)
    assert r.returncode == 2
    assert len(r.stderr.strip().splitlines()) == 1 and "--units" in r.stderr
    assert files_under(tmp_path) == []


def test_segments_that_do_not_fill_the_pattern(tmp_path):
    r = clump(["res", "--segments", "5", "--pattern", "ABBAAB", "-o", str(tmp_path / "r.gds")], tmp_path)
    assert r.returncode == 2 and "--segments" in r.stderr
    assert files_under(tmp_path) == []


def test_unwritable_output(tmp_path):
    blocker = tmp_path / "afile"
    blocker.write_text("a file, not a folder\n")
    r = clump(PAIR + ["-o", str(blocker / "q0.gds")], tmp_path)
    assert r.returncode == 2
    assert len(r.stderr.strip().splitlines()) == 1 and "-o" in r.stderr
    assert files_under(tmp_path) == ["afile"]


def test_missing_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    env["PYTHONPATH"] = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    env.pop("KLAYOUT_PATH", None)
    r = subprocess.run([sys.executable, "-m", "clump.cli", *PAIR, "-o", str(tmp_path / "q.gds")], cwd=tmp_path,
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2 and "PDK_ROOT" in r.stderr
    assert not (tmp_path / "q.gds").exists()


@pytest.mark.parametrize("cmd", [PAIR, RES, MIRROR, CAP])
def test_same_command_twice_is_byte_identical(tmp_path, cmd):
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    for out in (a, b):
        r = clump(cmd + ["-o", str(out)], tmp_path)
        assert r.returncode == 0, r.stderr
    assert a.read_bytes() == b.read_bytes()
    assert (tmp_path / "a.spice").read_text().replace("a.gds", "") == (tmp_path / "b.spice").read_text().replace("b.gds", "")


def test_default_output_under_build(tmp_path):
    r = clump(RES, tmp_path)
    assert r.returncode == 0, r.stderr
    made = files_under(tmp_path)
    assert made and all(f.startswith("build/") for f in made)
    assert any(f.endswith(".gds") for f in made) and any(f.endswith(".spice") for f in made)


def test_dummies_without_a_ring(tmp_path):
    r = clump(["pair", "--dummies", "1", "--ring", "none", "-o", str(tmp_path / "q.gds")], tmp_path)
    assert r.returncode == 2 and "--ring" in r.stderr and len(r.stderr.strip().splitlines()) == 1
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("args, prog", [
    (PAIR + ["--bogus", "1"], "clump pair"),
    (RES + ["--bogus"], "clump res"),
    (["check", "x.gds", "--bogus"], "clump check"),
])
def test_unknown_option_is_named_under_the_command(tmp_path, args, prog):
    bogus = " ".join(args[args.index("--bogus"):])
    r = subprocess.run([sys.executable, "-m", "clump", *args], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
    assert r.returncode == 2
    assert r.stderr == f"{prog}: unrecognized arguments: {bogus}\n"
    assert r.stdout == ""
    assert files_under(tmp_path) == []


def test_stdout_carries_only_clump_s_line(tmp_path):
    """The kit's PCell library prints "Python package 'psutil' not found!" when it loads without psutil; that
    line may go to stderr, never to stdout. A psutil that fails to import stands in for a machine without it."""
    hide = tmp_path / "nopsutil"
    hide.mkdir()
    (hide / "psutil.py").write_text('raise ImportError("psutil hidden by the test")\n')
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = tmp_path / "work"
    work.mkdir()
    r = subprocess.run([sys.executable, "-m", "clump", *PAIR], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=os.pathsep.join([str(hide), root])))
    assert r.returncode == 0, r.stderr
    cell = "pair_npn13G2_ABBA_u4_d1_ptap_nx1_shvss_ends_ic1"
    assert r.stdout == f"clump pair: wrote build/{cell}.gds and build/{cell}.spice\n"
    # the kit did print its line, on stderr (if a later kit stops printing it, the test still holds stdout)
    assert "psutil" not in r.stdout
