"""benches/cap_value.py: a MIM capacitor by hand from its drawn plates against its extracted netlist."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import cap_value  # noqa: E402
import tis_cf  # noqa: E402

from clump import gds  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "cap_cf_small.spice")
HAND = 1.5e-15 * 1.2 * 1.2 + 40e-18 * 2 * 2.4      # 2.352 fF, the kit's formula by hand


@pytest.fixture(scope="module")
def layout_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("cf") / "tis_cf.gds"
    layout = db.Layout()
    tis_cf.draw(layout)
    gds.write_gds(layout, str(path))
    return str(path)


def netlist(tmp_path, wiring, text=None):
    text = text or open(CASE).read()
    path = tmp_path / "cf.spice"
    path.write_text(text.replace("WIRING", repr(wiring)))
    return str(path)


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cap_value.py"), *args],
                          capture_output=True, text=True)


def test_hand_formula():
    assert cap_value.hand(1.2, 1.2) == pytest.approx(HAND)
    assert cap_value.hand(36, 36) == pytest.approx(1.9498e-12, rel=1e-4)


@pytest.mark.parametrize("wiring, rc", [(0.1397e-15, 0), (0.999 * 0.1 * HAND, 0), (1.001 * 0.1 * HAND, 1)])
def test_wiring_just_inside_and_past_the_tolerance(tmp_path, layout_file, wiring, rc):
    r = run(layout_file, "tis_cf", netlist(tmp_path, wiring), "INP", "OUTP")
    assert r.returncode == rc, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figures["INP-OUTP_hand_ff"]) == pytest.approx(HAND * 1e15, rel=1e-4)
    assert float(figures["INP-OUTP_wiring_ff"]) == pytest.approx(wiring * 1e15, rel=1e-3)


def test_an_extracted_plate_twice_the_drawn_one_fails(tmp_path, layout_file):
    text = open(CASE).read().replace("X1 INP OUTP__label4xt0 cap_cmim l=1.2u w=1.2u",
                                     "X1 INP OUTP__label4xt0 cap_cmim l=1.2u w=2.4u")
    r = run(layout_file, "tis_cf", netlist(tmp_path, 0.14e-15, text), "INP", "OUTP")
    assert r.returncode == 1


@pytest.mark.parametrize("change, words", [
    (("X1 INP OUTP__label4xt0 cap_cmim l=1.2u w=1.2u\n", ""), "no cap_cmim between"),
    (("l=1.2u w=1.2u\nRw0", "l=1.2u w=1.2q\nRw0"), "unreadable"),
    (("Rw1 OUTP OUTP__label4xt0 0.0375", "Rw1 OUTP"), "unreadable element"),
])
def test_garbled_netlists_fail(tmp_path, layout_file, change, words):
    text = open(CASE).read().replace(*change)
    r = run(layout_file, "tis_cf", netlist(tmp_path, 0.14e-15, text), "INP", "OUTP")
    assert r.returncode == 2 and words in r.stderr, r.stderr


def test_missing_files_fail(tmp_path, layout_file):
    assert run(str(tmp_path / "none.gds"), "tis_cf", netlist(tmp_path, 0.14e-15), "INP", "OUTP").returncode == 2
    assert run(layout_file, "tis_cf", str(tmp_path / "none.spice"), "INP", "OUTP").returncode == 2
    assert run(layout_file, "tis_nocell", netlist(tmp_path, 0.14e-15), "INP", "OUTP").returncode == 2
