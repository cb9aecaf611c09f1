"""Every row that a `signoff run` leaves unmet, stretch rows too, against signoff/pending.

    python3 benches/unmet.py build/signoff/tis/report.json signoff/pending

signoff judges a missed stretch row in a note only, so its own pending check never sees one. This script
reads the spec check's items and notes and exits 1 when an unmet row has no `tis:spec:ROW` row on the
pending list, when the row of a missed stretch row does not name the corner of its worst figure, or when a
row stands for a stretch row that the run met. Exit 2 on a report it can't read.
"""

import json
import re
import sys

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot")
STRETCH = re.compile(r"^stretch row (\w+), (met|missed)(?: on the schematic)?: (\S+) .*? at (\w+)")


class ReportError(ValueError):
    pass


def read_report(path, name="tis"):
    """{row: (status, figure, corner)} of the spec check: 'missed' or 'met' for stretch rows, 'fail' for
    gating rows (and their ROW/schematic items) that failed."""
    try:
        with open(path) as f:
            report = json.load(f)
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except OSError as err:
        raise ReportError(f"{path}: {err.strerror}") from err
    except (ValueError, KeyError, TypeError) as err:
        raise ReportError(f"{path}: no spec check with items and notes ({err})") from err
    if report.get("name") != name:
        raise ReportError(f"{path}: a report of {report.get('name')!r}, not of {name!r}")
    rows = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise ReportError(f"{path}: a spec item without name or status: {item!r}")
        if item["status"] != "pass" and item["name"] != "corners":
            rows[item["name"]] = ("fail", item.get("text", ""), "")
    for note in notes:
        if not note.startswith("stretch row"):
            continue
        m = STRETCH.match(note)
        if not m or m.group(4) not in CORNERS:
            raise ReportError(f"{path}: a stretch note that can't be read: {note!r}")
        row, status, figure, corner = m.groups()
        rows[row] = (status, figure, corner)
    return rows


def read_pending(path, name="tis"):
    """{row: reason} of the pending list's spec rows (NAME:spec:ROW), the project's own rows left out."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise ReportError(f"{path}: {err.strerror}") from err
    rows = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":", 2)
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


def judge(report_rows, pending_rows):
    """The lines that fail, one per fault; empty when the pending list holds every unmet row."""
    faults = []
    for row, (status, figure, corner) in sorted(report_rows.items()):
        if status == "met":
            if row in pending_rows:
                faults.append(f"{row}: the stretch row is met ({figure} at {corner}); remove its pending row")
            continue
        reason = pending_rows.get(row)
        if reason is None:
            faults.append(f"{row}: unmet ({figure}{' at ' + corner if corner else ''}) and not on the pending list")
        elif status == "missed" and corner not in reason:
            faults.append(f"{row}: the pending row does not name {corner}, where the run's worst figure is {figure}")
    return faults


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: unmet.py REPORT PENDING\n")
        return 2
    try:
        report_rows = read_report(argv[1])
        pending_rows = read_pending(argv[2])
    except ReportError as err:
        sys.stderr.write(f"unmet: {err}\n")
        return 2
    for row, (status, figure, corner) in sorted(report_rows.items()):
        if status != "met":
            print(f"unmet: {row} {status} {figure} {corner}".rstrip())
    faults = judge(report_rows, pending_rows)
    for line in faults:
        print(f"unmet: FAIL {line}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
