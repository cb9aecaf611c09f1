"""benches/drawn.py: the drawn cells' extraction in a copy of the block netlist, and Q0's wiring
resistance held to a second sum from the drawing."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import drawn  # noqa: E402
import tisnet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_extracted_cell_replaces_the_schematic_with_ports_in_order():
    out = drawn.drawn(read("tis_small.spice"), [read("tis_q0_extracted.spice")])
    subckts = tisnet.parse(out)
    ports, elements = subckts["tis_q0"]
    assert ports == ["cp", "cn", "inp", "inn", "vcm", "vss"]
    names = [tok[0] for tok in elements]
    assert "cw0" in names and "xqa" not in names
    assert out.lower().count(".subckt tis_q0") == 1


def test_q0_wiring_goes_in_with_each_side_its_own_value():
    out = drawn.drawn(read("tis_small.spice"), [read("tis_q0_extracted.spice")])
    _, elements = tisnet.parse(out)["tis_q0"]
    r = {tok[0]: (tok[1], tok[2], float(tok[3])) for tok in elements if tok[0].startswith("rdrawn")}
    assert r == {"rdrawn_bp": ("inp", "inp_q", drawn.Q0_BASE_OHM[0]),
                 "rdrawn_bn": ("inn", "inn_q", drawn.Q0_BASE_OHM[1]),
                 "rdrawn_ep": ("vcm_p", "vcm", drawn.Q0_EMITTER_OHM),
                 "rdrawn_en": ("vcm_n", "vcm", drawn.Q0_EMITTER_OHM)}
    bases = {tok[2] for tok in elements if tok[0].startswith("x")}
    assert bases == {"inp_q", "inn_q"}


def test_other_cells_get_no_q0_wiring():
    rf = ".subckt tis_rf OUTP INP OUTN INN VSS RFT0\nRw0 OUTP INP 300\n.ends tis_rf\n"
    out = drawn.drawn(read("tis_small.spice"), [rf])
    assert "rdrawn" not in out and "Rw0 OUTP INP 300" in out


@pytest.mark.parametrize("extracted, words", [
    ("tis_q0_extracted_short.spice", "ports"),
    (".subckt tis_nothing A B\nR1 A B 1\n.ends\n", "no .subckt tis_nothing"),
    ("* no subcircuit at all\n", "exactly one"),
    (".subckt tis_q0 CP CN INP INN VCM VSS\nX0 CN INN VCM VSS npn13g2 nx=2\n", "no .ends"),
])
def test_bad_extraction_fails(extracted, words):
    text = read(extracted) if extracted.endswith(".spice") else extracted
    with pytest.raises(drawn.DrawnError, match=words):
        drawn.drawn(read("tis_small.spice"), [text])


def test_command_line_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drawn.py"), os.path.join(CASES, "tis_small.spice"),
                        str(tmp_path / "out.spice"), str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert r.returncode == 1 and "absent.spice" in r.stderr
    assert not (tmp_path / "out.spice").exists()


# Q0's base and emitter wiring summed again from the drawn shapes, as the Makefile draws tis_q0: Via1 and
# Via2 at 9 Ohm a cut, Metal1 0.110 and Metal2, Metal3 0.088 Ohm/sq (the kit's Magic extraction figures)
VIA_OHM, M1_OHM, MN_OHM = 9.0, 0.110, 0.088


def q0_drawn():
    from clump.primitives.pair import Pair
    pair = Pair(units=4, pattern="ABBA", dummies=1, ring="ptap", nx=4, cell_name="tis_q0",
                nets="CA=CP,CB=CN,BA=INP,BB=INN,E=VCM", ic=5.5)
    layout = db.Layout()
    layout.create_cell("top")
    placed = pair.place(layout)
    return pair, layout, placed


def boxes(layout, cell, ld):
    return [s.bbox() for s in db.Region(cell.shapes(layout.layer(*ld))).each()]


def test_q0_wiring_resistance_against_the_drawing():
    from clump import tech
    from clump.primitives import pair as pair_module
    pair, layout, placed = q0_drawn()
    cell = placed.cell
    metal2 = boxes(layout, cell, tech.METAL2)
    metal3 = boxes(layout, cell, tech.METAL3)
    pad_w = pair_module.PAD_VIA_W
    side_ohm = {}
    for net, dev in (("INP", "A"), ("INN", "B")):
        pin = placed.pins[net][1]
        track = next(b for b in metal3 if b.top == pin.top and b.bottom == pin.bottom)
        ty = track.center().y
        per_unit = {}
        stubs = [b for b in metal2 if b.width() == pair_module.STUB_W and b.bottom == track.bottom]
        for stub in stubs:
            land = next(b for b in metal2 if b.width() == pad_w and b.center().x == stub.center().x
                        and b.bottom <= stub.top <= b.top)
            n1, n2 = pair.vias["B" + dev][0]
            squares = abs(land.center().y - ty) / stub.width()
            pad = pair.unit.terminals["B"][1]
            m1 = (land.center().y - pad.center().y) / pad_w
            per_unit[stub.center().x] = VIA_OHM / n1 + VIA_OHM / n2 + MN_OHM * squares + M1_OHM * abs(m1)
        near, far = sorted(per_unit, key=lambda x: abs(x - pin.center().x))
        track_ohm = MN_OHM / track.height()
        r_near, r_far = per_unit[near], per_unit[far]
        r_link = track_ohm * abs(far - near)
        side_ohm[net] = track_ohm * abs(near - pin.center().x) + r_near * (r_link + r_far) / (r_near + r_link + r_far)
    assert side_ohm["INP"] == pytest.approx(drawn.Q0_BASE_OHM[0], rel=0.03)
    assert side_ohm["INN"] == pytest.approx(drawn.Q0_BASE_OHM[1], rel=0.03)

    # emitters: each A unit's differential current crosses one pitch of the strap to its B neighbour
    strap = next(b for b in metal3 if b.top == placed.pins["VCM"][1].top)
    cuts = pair.vias["EA"][0]
    loop = 2 * VIA_OHM / cuts + MN_OHM * pair.pitch_nm / strap.height()
    assert loop / 4 == pytest.approx(drawn.Q0_EMITTER_OHM, rel=0.03)
