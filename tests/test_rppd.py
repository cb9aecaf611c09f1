"""clump.devices.rppd: drawn size, input checks, the least pitch and one cell per size."""

import klayout.db as db
import pytest

from clump import tech
from clump.devices.rppd import Rppd


def layer(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (2.0, 0.6), (3.0, 2.0)])
def test_body_is_w_by_l(w, l):
    layout = db.Layout()
    seg = Rppd(w_um=w, l_um=l)
    cell = seg.draw(layout)
    assert (seg.body.width(), seg.body.height()) == (round(w * 1000), round(l * 1000))
    # The body is what the kit's recognition sees: GatPoly under SalBlock, pSD and PolyRes.
    body = layer(layout, cell, tech.GATPOLY) & layer(layout, cell, tech.SALBLOCK) & layer(layout, cell, tech.PSD)
    assert (body ^ db.Region(seg.body)).is_empty()
    assert (layer(layout, cell, tech.POLYRES) ^ db.Region(seg.body)).is_empty()
    assert seg.terminals["P"].bottom > seg.body.top and seg.terminals["M"].top < seg.body.bottom
    assert cell.bbox() == db.Box(0, 0, seg.width_nm, seg.height_nm)
    for pad in seg.terminals.values():  # room for one Via1 with its endcaps
        assert pad.height() >= tech.VIA_W + 2 * tech.VIA_ENC_END and pad.width() >= tech.VIA_W + 2 * tech.VIA_ENC


@pytest.mark.parametrize("name, w, l", [
    ("w_um", 0.4, 1.0), ("w_um", 0.502, 1.0), ("w_um", -1.0, 1.0),
    ("l_um", 1.0, 0.4), ("l_um", 1.0, 0.502), ("l_um", 1.0, -1.0),
])
def test_bad_size_names_the_parameter(name, w, l):
    with pytest.raises(ValueError, match=name):
        Rppd(w_um=w, l_um=l)


def test_bad_width_in_min_pitch():
    with pytest.raises(ValueError, match="w_um"):
        Rppd.min_pitch_nm(0.4)


@pytest.mark.parametrize("w", [0.5, 2.0, 3.0])
def test_min_pitch_keeps_metal1_apart(w):
    layout = db.Layout()
    seg = Rppd(w_um=w, l_um=0.6)
    cell = seg.draw(layout)
    top = layout.create_cell("pair")
    pitch = Rppd.min_pitch_nm(w)
    for k in range(2):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(k * pitch, 0)))
    metal1 = layer(layout, top, tech.METAL1)
    assert metal1.merged().count() == 4
    assert metal1.space_check(tech.M1_S).is_empty()
    assert layer(layout, top, tech.GATPOLY).space_check(tech.GAT_S).is_empty()
    # One pitch less would put the GatPoly heads closer than Gat.b.
    assert pitch - w * 1000 == tech.GAT_S


def test_same_size_gives_one_cell():
    layout = db.Layout()
    first = Rppd(w_um=2.0, l_um=0.6).draw(layout)
    second = Rppd(w_um=2, l_um=0.6).draw(layout)
    assert first.cell_index() == second.cell_index() and first.name == "rppd_w2p0_l0p6"
    assert layout.cells() == 1


def test_same_input_same_gds(tmp_path):
    paths = []
    for k in range(2):
        layout = db.Layout()
        Rppd(w_um=3.0, l_um=2.0).draw(layout)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        paths.append(tmp_path / f"{k}.gds")
        layout.write(str(paths[-1]), options)
    data = paths[0].read_bytes()
    assert data == paths[1].read_bytes()
    assert data[6:10] == b"\x00\x1c\x01\x02" and data[10:34] == bytes(24)  # BGNLIB dates are zero
