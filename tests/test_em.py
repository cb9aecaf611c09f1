"""clump em, the electromigration check (clump/em.py), on small cells that each test draws itself: a wire, a
via cluster, a contact cluster, a resistor body and an npn13G2 unit one step either side of their limits; the
greatest current over the corners; the inputs that must stop it with exit 2; the pending rows. And the
currents that benches/dc.py writes for it, found by nets on a schematic and an extracted case."""

import io
import json
import os
import sys

import klayout.db as db
import pytest

from clump import em, tech

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import dc  # noqa: E402
import drawn  # noqa: E402
from tis_cases import read, setup  # noqa: E402

CORNERS = em.CORNERS


# --- drawing ----------------------------------------------------------------------------------------------

def box(cell, layout, ld, x1, y1, x2, y2):
    cell.shapes(layout.layer(*ld)).insert(db.Box(x1, y1, x2, y2))


def label(cell, layout, ld, text, x, y):
    cell.shapes(layout.layer(*ld)).insert(db.Text(text, db.Trans(x, y)))


def resistor_cell(path, strap_w=4000, vias=9, contacts=12, body_w=4000, rhigh=False, name="t"):
    """An rppd body along x (body_w high) whose left head's contacts reach a Metal1 pad, Via1 cuts up to a
    Metal2 strap of strap_w, 10 um long, with the pin A at its far end. The right head is left bare."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    c = layout.create_cell(name)
    # poly: heads 2 um long either side of a 4 um body, body_w high
    box(c, layout, tech.GATPOLY, 0, 0, 8000, body_w)
    box(c, layout, tech.POLYRES, 2000, -200, 6000, body_w + 200)
    box(c, layout, tech.PSD, -200, -200, 8200, body_w + 200)
    if rhigh:
        box(c, layout, tech.NSD, -200, -200, 8200, body_w + 200)
    # contacts in a column on the left head, 0.34 um pitch, then more columns
    for k in range(contacts):
        col, row = divmod(k, 10)
        x, y = 200 + col * 340, 200 + row * 340
        box(c, layout, tech.CONT, x, y, x + 160, y + 160)
    # Metal1 pad over the head and beyond, 5 um x 5 um
    box(c, layout, tech.METAL1, -3000, 0, 2000, 5000)
    for k in range(vias):
        col, row = divmod(k, 10)
        x, y = -2800 + col * 410, 200 + row * 410
        box(c, layout, tech.VIA1, x, y, x + 190, y + 190)
    # Metal2: a pad over the vias, then the strap to the left
    box(c, layout, tech.METAL2, -3000, 0, 2000, 5000)
    box(c, layout, tech.METAL2, -13000, 0, -3000 + 1, strap_w)
    box(c, layout, tech.METAL2_PIN, -13000, 0, -12800, strap_w)
    label(c, layout, tech.METAL2_PIN, "A", -12900, strap_w // 2)
    layout.write(str(path))
    return path


def npn_cell(path, name="t"):
    """One npn13G2 PCell of Nx=1 whose collector pad takes our Metal1, 4 um wider than the pad and 5 um
    above it, with the pin C on it."""
    from clump.devices.npn import Npn
    layout = db.Layout()
    layout.dbu = tech.DBU
    c = layout.create_cell(name)
    npn = Npn(nx=1)
    pcell = npn.draw(layout)
    c.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    _, pad = npn.terminals["C"]
    box(c, layout, tech.METAL1, pad.left - 2000, pad.bottom, pad.right + 2000, pad.top + 5000)
    box(c, layout, tech.METAL1_PIN, pad.left - 2000, pad.top + 4800, pad.left, pad.top + 5000)
    label(c, layout, tech.METAL1_PIN, "C", pad.left - 1000, pad.top + 4900)
    layout.write(str(path))
    return path


def run_folder(tmp_path, values, corners=CORNERS):
    """A signoff run folder with currents.json at each corner: values {role: mA or [mA a corner]}."""
    run = tmp_path / "run"
    for k, corner in enumerate(corners):
        folder = run / "spec" / "dc" / f"{corner}_{em.POINT}"
        folder.mkdir(parents=True)
        cur = {r: (v[k] if isinstance(v, list) else v) for r, v in values.items()}
        (folder / "currents.json").write_text(json.dumps({"unit": "mA", "currents": cur}))
    return run


def decl(tmp_path, text):
    path = tmp_path / "em.toml"
    path.write_text(text)
    return path


RES_DECL = '[t]\nA = { current = "r", terminals = "rppd" }\n'


def check(tmp_path, gds, current, text=RES_DECL, pending=None):
    run = run_folder(tmp_path, {"r": current})
    out, err = io.StringIO(), io.StringIO()
    status = em.run([str(gds)], str(decl(tmp_path, text)), str(run), pending, out=out, err=err)
    return status, out.getvalue(), err.getvalue()


# --- wires, vias, contacts, bodies, units just either side of their limits ---------------------------------

@pytest.mark.parametrize("width, want", [(995, 1), (1000, 0), (1005, 0)])
def test_metal2_strap_one_grid_step_narrower_than_its_current_needs_fails(tmp_path, width, want):
    # 2 mA needs 1.0 um of Metal2 at 2 mA/um
    status, out, _ = check(tmp_path, resistor_cell(tmp_path / "t.gds", strap_w=width), 2.0)
    assert status == want, out
    assert f"A metal2: tightest piece" in out and f"width {width / 1000:.3f} um carries 2 mA" in out
    assert ("FAIL t A metal2 at" in out) == (want == 1)


def test_metal1_up_to_0_36_um_is_allowed_0_36_ma():
    assert em.metal_limit("metal1", 160) == pytest.approx(0.36)
    assert em.metal_limit("metal1", 360) == pytest.approx(0.36)
    assert em.metal_limit("metal1", 365) == pytest.approx(0.365)
    assert em.metal_limit("metal3", 250) == pytest.approx(0.6)
    assert em.metal_limit("topmetal2", 2000) == pytest.approx(32.0)


@pytest.mark.parametrize("vias, want", [(4, 1), (5, 0)])
def test_via1_cluster_one_via_short_fails(tmp_path, vias, want):
    # 2 mA over Via1 of 0.4 mA a cut needs 5
    status, out, _ = check(tmp_path, resistor_cell(tmp_path / "t.gds", vias=vias), 2.0)
    assert status == want, out
    assert f"A via1: tightest cluster at" in out and f"of {vias} cuts carries 2 mA, limit {0.4 * vias:.4g} mA" in out


@pytest.mark.parametrize("contacts, want", [(6, 1), (7, 0)])
def test_contact_cluster_one_contact_short_fails(tmp_path, contacts, want):
    # 2 mA over contacts of 0.3 mA needs 7 (6.67)
    status, out, _ = check(tmp_path, resistor_cell(tmp_path / "t.gds", contacts=contacts), 2.0)
    assert status == want, out
    assert f"of {contacts} cuts carries 2 mA" in out
    assert ("FAIL t A cont at" in out) == (want == 1)


@pytest.mark.parametrize("rhigh, per_um", [(False, 1.2), (True, 0.6)])
@pytest.mark.parametrize("scale, want", [(1.001, 1), (0.999, 0)])
def test_resistor_body_just_past_its_limit_fails(tmp_path, rhigh, per_um, scale, want):
    # a 2 um wide body; every wire and via is sized far above the current
    limit = per_um * 2.0
    status, out, _ = check(tmp_path, resistor_cell(tmp_path / "t.gds", body_w=2000, rhigh=rhigh), limit * scale)
    assert status == want, out
    kind = "rhigh" if rhigh else "rppd"
    assert f"{kind} body at" in out and f"width 2.000 um carries {limit * scale:.4g} mA, limit {limit:.4g} mA" in out


@pytest.mark.parametrize("scale, want", [(1.001, 1), (0.999, 0)])
def test_npn13g2_unit_just_past_icmax_fails(tmp_path, scale, want):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the npn13G2 PCell comes from the kit")
    gds = npn_cell(tmp_path / "t.gds")
    status, out, _ = check(tmp_path, gds, 3.5 * scale, text='[t]\nC = { current = "r", terminals = "npn_c" }\n')
    assert status == want, out
    assert f"npn13G2 Nx=1 at" in out and f"{3.5 * scale:.4g} mA, limit 3.5 mA" in out
    # the PCell's own shapes are not judged as wires: only our Metal1 is listed
    assert "C metal2" not in out and "C via1" not in out


def test_strap_fed_in_its_middle_carries_half_each_way(tmp_path):
    # the pin moved to the middle of a Metal2 strap with a via cluster at each end: two resistors
    layout = db.Layout()
    layout.dbu = tech.DBU
    c = layout.create_cell("t")
    for x0 in (0, 30000):
        box(c, layout, tech.GATPOLY, x0, 0, x0 + 8000, 4000)
        box(c, layout, tech.POLYRES, x0 + 2000, -200, x0 + 6000, 4200)
        hx = x0 if x0 == 0 else x0 + 6000
        for k in range(8):
            box(c, layout, tech.CONT, hx + 200 + (k // 4) * 340, 200 + (k % 4) * 340, hx + 360 + (k // 4) * 340,
                360 + (k % 4) * 340)
        box(c, layout, tech.METAL1, hx, 0, hx + 2000, 4000)
        for k in range(4):
            box(c, layout, tech.VIA1, hx + 200 + k * 410, 200, hx + 390 + k * 410, 390)
    box(c, layout, tech.METAL2, 0, 0, 38000, 1000)
    label(c, layout, tech.METAL2_PIN, "A", 19000, 500)
    gds = tmp_path / "t.gds"
    layout.write(str(gds))
    # 2.4 mA in the middle: 1.2 mA each way on 1.0 um of Metal2 (2 mA allowed)
    status, out, _ = check(tmp_path, gds, 2.4)
    assert status == 0, out
    assert "A metal2: tightest piece at (19.000, 0.500) um width 1.000 um carries 1.2 mA" in out


# --- currents over the corners ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, want, corner", [
    ([1.0, 2.0, 3.0, 4.0, 5.0], 5.0, "fast_hot"),
    ([5.0, 4.0, 3.0, 2.0, 1.0], 5.0, "tt"),
    ([1.0, 7.5, 3.0, 2.0, 1.0], 7.5, "slow_hot"),
])
def test_greatest_current_over_the_corners_either_order(tmp_path, values, want, corner):
    run = run_folder(tmp_path, {"r": values, "s": 1.0})
    got = em.read_currents(str(run), ["r", "s"])
    assert got["r"] == (want, corner)
    assert got["s"][0] == 1.0


def test_report_names_the_corner_of_each_current(tmp_path):
    gds = resistor_cell(tmp_path / "t.gds")
    run = run_folder(tmp_path, {"r": [0.1, 0.5, 0.2, 0.2, 0.3]})
    out = io.StringIO()
    assert em.run([str(gds)], str(decl(tmp_path, RES_DECL)), str(run), out=out, err=io.StringIO()) == 0
    assert "  r = 0.5 mA (slow_hot)" in out.getvalue()
    assert out.getvalue().count("125 C") == 1


# --- bad input: exit 2 ------------------------------------------------------------------------------------

def test_missing_gds_exits_2(tmp_path):
    status, out, err = check(tmp_path, tmp_path / "t.gds", 1.0)
    assert status == 2 and "no such file" in err and "could not run" in out


def test_cell_without_declaration_exits_2(tmp_path):
    gds = resistor_cell(tmp_path / "u.gds", name="u")
    status, _, err = check(tmp_path, gds, 1.0)
    assert status == 2 and "no declaration" in err


def test_net_of_the_declaration_not_in_the_drawing_exits_2(tmp_path):
    gds = resistor_cell(tmp_path / "t.gds")
    status, _, err = check(tmp_path, gds, 1.0, text=RES_DECL + 'B = { current = "r", terminals = "rppd" }\n')
    assert status == 2 and "net B" in err and "not in the drawing" in err


def test_labelled_net_without_a_declaration_line_exits_2(tmp_path):
    gds = resistor_cell(tmp_path / "t.gds")
    status, _, err = check(tmp_path, gds, 1.0, text='[t]\nX = { current = 0 }\n')
    assert status == 2


def test_terminal_kind_absent_from_the_net_exits_2(tmp_path):
    gds = resistor_cell(tmp_path / "t.gds")
    status, _, err = check(tmp_path, gds, 1.0, text='[t]\nA = { current = "r", terminals = "mos" }\n')
    assert status == 2 and "no terminal of kind mos" in err


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_role", "not_a_number", "corner"])
def test_missing_garbled_or_incomplete_currents_exit_2(tmp_path, damage):
    gds = resistor_cell(tmp_path / "t.gds")
    run = run_folder(tmp_path, {"r": 1.0})
    target = run / "spec" / "dc" / f"fast_hot_{em.POINT}"
    if damage == "missing":
        (target / "currents.json").unlink()
    elif damage == "garbled":
        (target / "currents.json").write_text('{"unit": "mA", "currents": {"r": 1.0')
    elif damage == "no_role":
        (target / "currents.json").write_text('{"unit": "mA", "currents": {"s": 1.0}}')
    elif damage == "not_a_number":
        (target / "currents.json").write_text('{"unit": "mA", "currents": {"r": "1 mA"}}')
    else:
        for f in target.iterdir():
            f.unlink()
        target.rmdir()
    err = io.StringIO()
    status = em.run([str(gds)], str(decl(tmp_path, RES_DECL)), str(run), out=io.StringIO(), err=err)
    assert status == 2, err.getvalue()
    assert "fast_hot" in err.getvalue()


def test_garbled_declaration_exits_2(tmp_path):
    gds = resistor_cell(tmp_path / "t.gds")
    status, _, err = check(tmp_path, gds, 1.0, text='[t]\nA = { current = "r", terminals = "wire" }\n')
    assert status == 2 and "terminals" in err


# --- no DC current, and the pending rows ------------------------------------------------------------------

def test_cell_without_dc_current_passes_and_says_so(tmp_path):
    gds = resistor_cell(tmp_path / "t.gds", strap_w=200)
    status, out, _ = check(tmp_path, gds, 5.0, text='[t]\nA = { current = 0 }\n')
    assert status == 0 and "t: no DC current: every net passes with 0 mA" in out


@pytest.mark.parametrize("row, current, want, last", [
    ("em:t   redrawn next\n", 3.0, 0, "EM OPEN"),        # failing, listed
    ("", 3.0, 1, "holds no row em:t"),                     # failing, not listed
    ("em:t   redrawn next\n", 1.0, 1, "remove its met row em:t"),   # passing, still listed
    ("", 1.0, 0, "EM PASS"),
])
def test_pending_rows(tmp_path, row, current, want, last):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + row)
    gds = resistor_cell(tmp_path / "t.gds", strap_w=1000)
    status, out, _ = check(tmp_path, gds, current, pending=str(pending))
    assert status == want, out
    assert last in out


# --- the currents that benches/dc.py writes ---------------------------------------------------------------

def op_point(s, amps=()):
    """A stage 1 point of setup s: every net at 0.6 V, every current of the saved vectors 1 mA (ngspice's signs:
    an npn13G2's ie negative, an rppd's ibody negative from terminal 1 to 2), then amps {vector: A}."""
    last = {}
    for d in s.devices:
        last.update({f"v({n})": 0.6 for n in d.terms.values() if n != "0"})
    for vec in dc.current_saves(s):
        last[f"i({vec.lower()})"] = -1e-3 if vec.endswith("[ie]") or vec.endswith("[ibody]") else 1e-3
    last.update({f"i({k.lower()})": v for k, v in dict(amps).items()})
    return last


def test_currents_of_every_role_by_nets(tmp_path):
    s = setup(tmp_path)
    last = op_point(s, {"@q.xdut.xq0.xqa.qnpn13g2[ic]": 4.5e-3, "@q.xdut.xq0.xqa.qnpn13g2[ib]": 10e-6,
                        "@q.xdut.xq0.xqa.qnpn13g2[ie]": -4.51e-3, "@n.xdut.xrf.xra.nr1[ibody]": 0.4e-3})
    values, devices = dc.currents(s, last)
    assert set(dc.REQUIRED) <= set(values)
    assert values["q0p.ic"] == pytest.approx(4.5) and values["q0p.ib"] == pytest.approx(0.01)
    assert values["q0p.ie"] == pytest.approx(4.51)
    assert values["rfp"] == pytest.approx(0.4) and values["rfn"] == pytest.approx(1.0)
    assert devices["rfp"] == ["xdut.xrf.xra"] and devices["trimp"] == ["xdut.xrf.xtp"]
    assert devices["q2p"] == ["xdut.xq2p"] and devices["rc1n"] == ["xdut.xrcn"]
    assert "q1p" not in devices                     # tis_small has no cascode


def test_currents_on_the_extracted_q0_case(tmp_path):
    text = drawn.drawn(read("tis_small.spice"), [read("tis_q0_extracted.spice")])
    s = setup(tmp_path, text)
    values, devices = dc.currents(s, op_point(s))
    assert devices["q0p"] == ["xdut.xq0.x1"] and devices["q0n"] == ["xdut.xq0.x0"]
    assert values["q0n.ie"] == pytest.approx(1.0) and values["tail"] == pytest.approx(1.0)


def test_currents_file_is_written_whole(tmp_path):
    s = setup(tmp_path)
    path = tmp_path / "currents.json"
    dc.write_currents(s, op_point(s), str(path))
    data = json.loads(path.read_text())
    assert data["unit"] == "mA" and set(dc.REQUIRED) <= set(data["currents"])


@pytest.mark.parametrize("old, role", [
    ("xtp OUTP RFT0 INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1\n", "trim"),
    ("xrb OUTN INN VSS rppd w=4u l=3.4u b=0\n", "R_F"),
])
def test_netlist_without_a_role_fails(tmp_path, old, role):
    text = read("tis_small.spice")
    assert old in text
    s = setup(tmp_path, text.replace(old, ""))
    with pytest.raises(dc.FigureError, match=role):
        dc.currents(s, op_point(s))
    assert not (tmp_path / "currents.json").exists()


def test_point_without_a_saved_current_fails(tmp_path):
    s = setup(tmp_path)
    last = op_point(s)
    del last["i(@n.xdut.xrf.xra.nr1[ibody])"]
    with pytest.raises(dc.FigureError, match="ibody"):
        dc.currents(s, last)


@pytest.mark.parametrize("width, want", [(995, 1), (1000, 0)])
def test_a_cell_placed_inside_the_top_cell_is_judged_as_drawn(tmp_path, width, want):
    # the same strap as above, drawn in a subcell placed twice over in the top cell
    inner = resistor_cell(tmp_path / "inner.gds", strap_w=width, name="inner")
    layout = db.Layout()
    layout.read(str(inner))
    middle = layout.create_cell("middle")
    middle.insert(db.CellInstArray(layout.cell("inner").cell_index(), db.Trans()))
    top = layout.create_cell("t")
    top.insert(db.CellInstArray(middle.cell_index(), db.Trans(7000, 3000)))
    layout.write(str(tmp_path / "t.gds"))
    status, out, _ = check(tmp_path, tmp_path / "t.gds", 2.0)
    assert status == want, out
    assert f"width {width / 1000:.3f} um carries 2 mA" in out


# --- pieces that are not one rectangle ---------------------------------------------------------------------

def head(c, layout, x, y, contacts=4):
    """An rppd resistor whose top head, 2 um wide, ends at (x, y) and takes its contacts in columns of four
    reaching 1.6 um below y; its bottom head is left bare."""
    box(c, layout, tech.GATPOLY, x - 1000, y - 8800, x + 1000, y)
    box(c, layout, tech.POLYRES, x - 1200, y - 6800, x + 1200, y - 2800)
    box(c, layout, tech.PSD, x - 1200, y - 9000, x + 1200, y + 200)
    columns = (contacts + 3) // 4
    for k in range(contacts):
        column, row = divmod(k, 4)
        left = x - 80 + round((column - (columns - 1) / 2) * 340)
        box(c, layout, tech.CONT, left, y - 560 - row * 340, left + 160, y - 400 - row * 340)


def metal1_cell(path, boxes, pin, heads, contacts=4):
    """Metal1 boxes (merged by the check into pieces), the pin A at a point and resistor heads at points."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    c = layout.create_cell("t")
    for b in boxes:
        box(c, layout, tech.METAL1, *b)
    for x, y in heads:
        head(c, layout, x, y, contacts)
    label(c, layout, tech.METAL1_PIN, "A", *pin)
    layout.write(str(path))
    return path


COMB_X = (2500, 7500, 12500, 17500)


def comb(path, widths):
    # a 3 um strap along the top, fed at its left end, and one stub a resistor head
    boxes = [(0, 10000, 20000, 13000)]
    boxes += [(x - 250, -1800, x - 250 + w, 10000) for x, w in zip(COMB_X, widths)]
    return metal1_cell(path, boxes, (200, 11500), [(x, 0) for x in COMB_X])


def fails(out):
    return [line for line in out.splitlines() if line.startswith("FAIL")]


@pytest.mark.parametrize("widths", [(500, 500, 500, 500), (495, 495, 495, 495), (495, 500, 500, 500),
                                    (500, 500, 500, 495)])
def test_comb_each_stub_carries_its_share(tmp_path, widths):
    # 2 mA over four heads: 0.5 mA a stub, which 0.5 um of Metal1 allows
    status, out, _ = check(tmp_path, comb(tmp_path / "t.gds", widths), 2.0)
    narrow = [(x, w) for x, w in zip(COMB_X, widths) if w < 500]
    assert status == (1 if narrow else 0), out
    assert len(fails(out)) == len(narrow), out
    for x, w in narrow:
        place = em.at((x - 250 + w / 2, 4100))
        assert f"FAIL t A metal1 at {place}: width {w / 1000:.3f} um carries 0.5 mA, limit {w / 1000:.4g} mA" in out
    if not narrow:
        assert "A metal1: tightest piece at (2.500, 4.100) um width 0.500 um carries 0.5 mA, limit 0.5 mA" in out
    assert "loop" not in out


@pytest.mark.parametrize("across, down, current", [
    (1000, 600, 0.6), (1000, 600, 0.605), (600, 1000, 0.6), (600, 1000, 0.605)])
def test_l_shaped_piece_holds_each_leg_to_its_own_width(tmp_path, across, down, current):
    # a leg across the top fed at its left end, and a leg down to a resistor head at the right
    x = 10000 - down // 2
    gds = metal1_cell(tmp_path / "t.gds", [(0, 10000, 10000, 10000 + across), (10000 - down, -1800, 10000, 10000)],
                      (200, 10000 + across // 2), [(x, 0)])
    status, out, _ = check(tmp_path, gds, current)
    narrow = min(across, down)
    assert status == (1 if current > 0.6 else 0), out
    if current > 0.6:
        # only the narrow leg fails, at its own place
        (line,) = fails(out)
        leg = f", {10 + across / 2000:.3f}) um" if across < down else f"at ({x / 1000:.3f}, "
        assert leg in line and f"width 0.600 um carries {current:.4g} mA, limit 0.6 mA" in line
    assert f"width {narrow / 1000:.3f} um carries {current:.4g} mA, limit 0.6 mA" in out


def frame(left, bottom, right, top, rail):
    return [(left, bottom, right, bottom + rail), (left, top - rail, right, top),
            (left, bottom + rail, left + rail, top - rail), (right - rail, bottom + rail, right, top - rail)]


@pytest.mark.parametrize("pin", [(5000, 9750), (250, 250)])
@pytest.mark.parametrize("current, want", [(0.5, 0), (0.505, 1)])
def test_loop_that_carries_current_is_held_at_the_whole_current(tmp_path, pin, current, want):
    # a frame of 0.5 um rails with a 1 um stub down to a resistor head below the bottom rail's middle; the
    # pin on the top rail sends current both ways round, the pin at a bottom corner along the rail and round
    boxes = frame(0, 0, 10000, 10000, 500) + [(4500, -3800, 5500, 0)]
    gds = metal1_cell(tmp_path / "t.gds", boxes, pin, [(5000, -2000)])
    status, out, _ = check(tmp_path, gds, current)
    assert status == want, out
    assert f"note: t.A: a loop of its metal1 near (5.000, 5.000) um carries current; each of its rectangles is " \
           f"held at the {current:.4g} mA that enters the loop" in out
    assert f"A metal1: tightest piece at" in out and f"width 0.500 um carries {current:.4g} mA, limit 0.5 mA" in out
    assert len(fails(out)) == (4 if want else 0), out


def test_closed_ring_without_a_terminal_carries_no_current(tmp_path):
    # a strap from the pin to a resistor head, and a ring of 0.2 um rails hanging off it by a 0.2 um neck
    boxes = [(1500, -1800, 2500, 1000), (1500, 1000, 12000, 2000), (6900, 2000, 7100, 3000)]
    boxes += frame(5000, 3000, 9000, 7000, 200)
    gds = metal1_cell(tmp_path / "t.gds", boxes, (11800, 1500), [(2000, 0)])
    status, out, _ = check(tmp_path, gds, 0.8)
    assert status == 0, out
    assert "loop" not in out
    assert "A metal1: tightest piece at" in out and "width 1.000 um carries 0.8 mA, limit 1 mA (80%)" in out


@pytest.mark.parametrize("points, count", [
    ([(0, 0), (0, 1000), (2000, 1000), (2000, 0)], 1),
    ([(0, 0), (0, 3000), (500, 3000), (500, 500), (3000, 500), (3000, 0)], 2),
    ([(0, 0), (0, 1000), (1000, 2000), (2000, 2000), (2000, 0)], None),
])
def test_rectangles_of_a_piece(points, count):
    boxes = em.rectangles(db.Polygon([db.Point(*p) for p in points]))
    assert (None if boxes is None else len(boxes)) == count


@pytest.mark.parametrize("current, want", [(2.0, 0), (2.01, 1)])
def test_current_across_a_thin_bar_flows_over_its_length(tmp_path, current, want):
    # a 0.3 um bar, 6 um long, between a 2 um block below with the pin and one above over a resistor head:
    # the current crosses the bar over 2 um
    boxes = [(2000, -3700, 4000, 0), (0, 0, 6000, 300), (2000, 300, 4000, 4300)]
    gds = metal1_cell(tmp_path / "t.gds", boxes, (3000, -2000), [(3000, 4300)], contacts=8)
    status, out, _ = check(tmp_path, gds, current)
    assert status == want, out
    bar = f"t A metal1 at (3.000, 0.150) um: width 2.000 um carries {current:.4g} mA, limit 2 mA"
    assert (f"FAIL {bar}" in fails(out)) == (want == 1), out
    assert "width 0.300 um" not in out


def test_every_edge_of_a_loop_is_marked_and_a_tail_is_not():
    # a triangle a-b-c with a tail c-d: the edge that closes the triangle is in the loop too
    def node():
        return em.Node("metal", "metal1", None, db.Region())

    def edge(x, y):
        return em.Edge(x, y, "via1", 1, db.Region(db.Box(0, 0, 190, 190)))

    a, b, c, d = node(), node(), node(), node()
    for order in ((a, b, c, d), (d, c, b, a)):
        edges = [edge(a, b), edge(b, c), edge(c, a), edge(c, d)]
        for n in (a, b, c, d):
            n.edges = []
        for e in edges:
            e.a.edges.append(e)
            e.b.edges.append(e)
        em.bridges(list(order), edges)
        assert [e.loop for e in edges] == [True, True, True, False]
