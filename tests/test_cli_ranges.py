"""The numeric flags of `clump pair`, `clump res`, `clump mirror` and `clump cap` at the ends of their ranges
(issue 17, item 4)."""

import os
import subprocess
import sys

import pytest

from clump import tech
from clump.devices import cmim, mos, npn, rppd
from clump.pattern import ParamError
from clump.primitives import base, cap, mirror, pair, res

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# command without the flag, flag, least, most, one step, a value just inside that still draws quickly
FLAGS = [
    (["pair", "--pattern", "AB"], "--units", pair.MIN_UNITS, pair.MAX_UNITS, 1, pair.MIN_UNITS),
    (["pair"], "--dummies", 0, base.MAX_DUMMIES, 1, 0),
    (["pair"], "--nx", npn.MIN_NX, npn.MAX_NX, 1, npn.MAX_NX),
    (["res", "--pattern", "A", "--dummies", "0"], "--segments", 1, res.MAX_SEGMENTS, 1, 1),
    (["res"], "--dummies", 0, base.MAX_DUMMIES, 1, 0),
    (["res", "--segments", "2", "--pattern", "AB", "--dummies", "0"], "--w",
     tech.um(tech.RPPD_W), tech.um(rppd.MAX_W), tech.um(tech.GRID), tech.um(rppd.MAX_W)),
    (["res", "--segments", "2", "--pattern", "AB", "--dummies", "0"], "--l",
     tech.um(tech.RPPD_L), tech.um(rppd.MAX_L), tech.um(tech.GRID), tech.um(rppd.MAX_L)),
    (["res"], "--room", 0, res.MAX_ROOM_UM, tech.um(tech.GRID), 6),
    (["mirror", "--ng", "1"], "--w", tech.um(tech.ACT_W), tech.um(mos.MAX_FINGER_W), tech.um(tech.GRID),
     tech.um(mos.MAX_FINGER_W)),
    (["mirror"], "--l", tech.um(tech.GAT_W), tech.um(mos.MAX_L), tech.um(tech.GRID), tech.um(mos.MAX_L)),
    (["mirror", "--w", "15"], "--ng", 1, mos.MAX_NG, 1, mos.MAX_NG),
    (["mirror"], "--dummies", 0, base.MAX_DUMMIES, 1, 0),
    (["cap", "--shield", "metal1"], "--dummies", 0, base.MAX_DUMMIES, 1, 0),
    (["cap"], "--w", tech.um(tech.MIM_W), tech.um(cmim.MAX_SIDE), tech.um(tech.GRID), tech.um(cmim.MAX_SIDE)),
    (["cap"], "--l", tech.um(tech.MIM_W), tech.um(cmim.MAX_SIDE), tech.um(tech.GRID), tech.um(cmim.MAX_SIDE)),
]
IDS = [f"{f[0][0]} {f[1]}" for f in FLAGS]


def clump(args, cwd):
    return subprocess.run([sys.executable, "-m", "clump", *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def text(value):
    return f"{value:.12g}"


def assert_refused(r, flag, least, most, folder):
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 2, r.stderr
    assert len(lines) == 1 and flag in lines[0] and f"{least:g} to {most:g}" in lines[0], r.stderr
    assert os.listdir(folder) == []


@pytest.mark.parametrize("end", ["below", "above"])
@pytest.mark.parametrize("command, flag, least, most, step, inside", FLAGS, ids=IDS)
def test_just_outside(tmp_path, command, flag, least, most, step, inside, end):
    value = least - step if end == "below" else most + step
    r = clump(command + [flag, text(value), "-o", str(tmp_path / "x.gds")], tmp_path)
    assert_refused(r, flag, least, most, tmp_path)


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-inf"])
@pytest.mark.parametrize("command, flag, least, most, step, inside", FLAGS, ids=IDS)
def test_not_a_number(tmp_path, command, flag, least, most, step, inside, value):
    r = clump(command + [flag, value, "-o", str(tmp_path / "x.gds")], tmp_path)
    assert_refused(r, flag, least, most, tmp_path)


@pytest.mark.parametrize("command, flag, least, most, step, inside", FLAGS, ids=IDS)
def test_just_inside(tmp_path, command, flag, least, most, step, inside):
    r = clump(command + [flag, text(inside), "-o", str(tmp_path / "x.gds")], tmp_path)
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(tmp_path)) == ["x.gds", "x.spice"]


@pytest.mark.parametrize("value", ["4.0", "1e2"])
@pytest.mark.parametrize("command, flag, least, most, step, inside", [f for f in FLAGS if isinstance(f[2], int)
                                                                      and f[1] != "--room"])
def test_count_written_as_a_decimal(tmp_path, command, flag, least, most, step, inside, value):
    r = clump(command + [flag, value, "-o", str(tmp_path / "x.gds")], tmp_path)
    assert_refused(r, flag, least, most, tmp_path)


@pytest.mark.parametrize("flag", ["--w", "--l"])
def test_off_grid_length(tmp_path, flag):
    r = clump(["res", flag, "0.502", "-o", str(tmp_path / "x.gds")], tmp_path)
    assert_refused(r, flag, tech.um(tech.RPPD_W), tech.um(rppd.MAX_W), tmp_path)
    assert "grid" in r.stderr


@pytest.mark.parametrize("make, flag", [
    (lambda: pair.Pair(units=1, pattern="AB"), "--units"),
    (lambda: pair.Pair(nx=11), "--nx"),
    (lambda: res.Res(w=1000.005), "--w"),
    (lambda: res.Res(l=float("nan")), "--l"),
    (lambda: res.Res(room=6.002), "--room"),
    (lambda: mirror.Mirror(ng=0), "--ng"),
    (lambda: mirror.Mirror(ratio="1:0"), "--ratio"),
    (lambda: cap.Cap(array="0x2"), "--array"),
    (lambda: cap.Cap(array=(2, 2), ratio="1:0"), "--ratio"),
    (lambda: cap.Cap(l=30.0, shield="metal1"), "--l"),
    (lambda: cap.Cap(dummies=1.0, shield="metal1"), "--dummies"),
])
def test_python_api_names_the_flag(make, flag):
    with pytest.raises(ParamError) as e:
        make()
    assert e.value.param == flag
