"""benches/unmet.py: every unmet row of a run's report, stretch rows too, against the pending list."""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import unmet  # noqa: E402

# tests/cases/report_spec.json is cut from the spec check of a `signoff run` of the schematic: two gating
# rows and the five stretch notes; tests/cases/pending_spec.txt is its pending list
REPORT = os.path.join(CASES, "report_spec.json")
PENDING = os.path.join(CASES, "pending_spec.txt")
BW_40 = ("stretch row bw_40, missed on the schematic: 33.278 GHz (at least 40) at slow_hot; 5 values from "
         "33.278 to 67.434, 2 outside")


def run(report, pending):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "unmet.py"), str(report), str(pending)],
                          capture_output=True, text=True)


def planted(tmp_path, change):
    with open(REPORT) as f:
        report = json.load(f)
    change(report["checks"]["spec"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_the_case_passes():
    r = run(REPORT, PENDING)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "unmet: bw_40 missed 33.278 slow_hot" in r.stdout
    assert "unmet: m1_noise missed 23.9345 fast_cold" in r.stdout


def test_one_more_unmet_stretch_row_fails(tmp_path):
    note = "stretch row hpf_3m, missed on the schematic: 2.5 MHz (at most 2) at fast_hot; 5 values from 1 to 2.5"
    path = planted(tmp_path, lambda spec: spec["notes"].append(note))
    r = run(path, PENDING)
    assert r.returncode == 1
    assert "FAIL hpf_3m: unmet (2.5 at fast_hot) and not on the pending list" in r.stdout


def test_one_more_failed_item_fails(tmp_path):
    item = {"name": "idd/schematic", "status": "fail", "text": "14.2 mA (at most 14) at fast_hot"}
    path = planted(tmp_path, lambda spec: spec["items"].append(item))
    r = run(path, PENDING)
    assert r.returncode == 1 and "FAIL idd/schematic" in r.stdout


def test_a_met_stretch_row_left_on_the_list_fails(tmp_path):
    def met(spec):
        spec["notes"] = [BW_40.replace("missed", "met").replace(", 2 outside", "") if n.startswith("stretch row bw_40")
                         else n for n in spec["notes"]]
    r = run(planted(tmp_path, met), PENDING)
    assert r.returncode == 1 and "FAIL bw_40: the stretch row is met" in r.stdout


def test_a_row_that_names_another_corner_fails(tmp_path):
    def moved(spec):
        spec["notes"] = [BW_40.replace("at slow_hot", "at slow_cold") if n.startswith("stretch row bw_40") else n
                         for n in spec["notes"]]
    r = run(planted(tmp_path, moved), PENDING)
    assert r.returncode == 1 and "FAIL bw_40: the pending row does not name slow_cold" in r.stdout


def test_the_project_own_rows_are_not_spec_rows():
    rows = unmet.read_pending(PENDING)
    assert "cell/tis" not in rows and set(rows) >= {"bw_40", "m1_noise", "zt_1g"}


@pytest.mark.parametrize("change, words", [
    (lambda spec: spec["notes"].append("stretch row bw_40, missed: somewhere"), "can't be read"),
    (lambda spec: spec["items"].append({"status": "fail"}), "without name or status"),
    (lambda spec: spec.pop("notes"), "no spec check"),
])
def test_garbled_report_fails(tmp_path, change, words):
    r = run(planted(tmp_path, change), PENDING)
    assert r.returncode == 2 and words in r.stderr


def test_report_that_is_not_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{ not json")
    r = run(path, PENDING)
    assert r.returncode == 2 and "no spec check" in r.stderr


def test_missing_files_fail(tmp_path):
    assert run(tmp_path / "absent.json", PENDING).returncode == 2
    assert run(REPORT, tmp_path / "absent").returncode == 2


def test_report_of_another_block_fails(tmp_path):
    with open(REPORT) as f:
        report = json.load(f)
    report["name"] = "vga1"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    assert run(path, PENDING).returncode == 2
