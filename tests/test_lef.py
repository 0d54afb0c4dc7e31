# ==============================================================================
# test_lef.py  LEF writer against small drawn layouts
# ==============================================================================

import klayout.db as kdb
import pytest

from uvtau import layers as L
from uvtau import lef
from uvtau import template as T

PINS = [("A", "INPUT", "SIGNAL"), ("VSS", "INOUT", "GROUND")]
WIDTH = 4.8


def make_cell(path, pin_box=(1.92, 10.0, 2.16, 11.0), rail_reach=T.RAIL_WIDTH / 2,
              obstruction=(1.0, 14.0, 3.0, 14.5), boundary=True, label_at=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CASE")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    def text(layer, name, x, y):
        cell.shapes(layout.layer(*layer)).insert(kdb.DText(name, x, y))

    if boundary:
        box(L.PR_BOUNDARY, 0, 0, WIDTH, T.HEIGHT)
    box(L.METAL1, 0, -rail_reach, WIDTH, rail_reach)
    box(L.METAL1_PIN, 0, -rail_reach, WIDTH, rail_reach)
    text(L.METAL1_TEXT, "VSS", 2.4, 0)
    box(L.METAL2, *pin_box)
    box(L.METAL2_PIN, *pin_box)
    x, y = label_at or ((pin_box[0] + pin_box[2]) / 2, (pin_box[1] + pin_box[3]) / 2)
    text(L.METAL2_TEXT, "A", x, y)
    if obstruction:
        box(L.METAL1, *obstruction)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return str(path)


def test_clean_cell_gives_pins_and_obstructions(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    out = tmp_path / "case.lef"
    lef.write_cell_lef(gds, PINS, str(out))
    text = out.read_text()
    assert "SIZE 4.8 BY 26.46 ;" in text
    assert f"SITE {T.SITE_NAME} ;" in text
    assert "RECT 1.92 10 2.16 11 ;" in text
    assert "RECT 0 -1 4.8 1 ;" in text
    assert "OBS" in text and "RECT 1 14 3 14.5 ;" in text
    assert lef.uncovered_metal(gds, str(out)) == {}


def test_pin_just_inside_the_edge_passes(tmp_path):
    gds = make_cell(tmp_path / "case.gds", pin_box=(4.5, 10.0, 4.8, 11.0))
    lef.write_cell_lef(gds, PINS, str(tmp_path / "case.lef"))


def test_pin_just_outside_the_edge_fails(tmp_path):
    gds = make_cell(tmp_path / "case.gds", pin_box=(4.5, 10.0, 4.805, 11.0))
    with pytest.raises(lef.LefError, match="outside the cell edge"):
        lef.write_cell_lef(gds, PINS, str(tmp_path / "case.lef"))


def test_rail_past_its_half_width_fails(tmp_path):
    gds = make_cell(tmp_path / "case.gds", rail_reach=T.RAIL_WIDTH / 2 + 0.005)
    with pytest.raises(lef.LefError, match="VSS reaches outside"):
        lef.write_cell_lef(gds, PINS, str(tmp_path / "case.lef"))


def test_label_off_its_pin_fails(tmp_path):
    gds = make_cell(tmp_path / "case.gds", label_at=(3.0, 12.0))
    with pytest.raises(lef.LefError, match="lies on no Metal2 pin shape"):
        lef.write_cell_lef(gds, PINS, str(tmp_path / "case.lef"))


def test_missing_boundary_fails(tmp_path):
    gds = make_cell(tmp_path / "case.gds", boundary=False)
    with pytest.raises(lef.LefError, match="no prBoundary"):
        lef.write_cell_lef(gds, PINS, str(tmp_path / "case.lef"))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_cell_lef(str(tmp_path / "none.gds"), PINS, str(tmp_path / "case.lef"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(lef.LefError, match="not a readable GDS"):
        lef.write_cell_lef(str(path), PINS, str(tmp_path / "case.lef"))


def test_metal_under_no_pin_or_obs_is_found(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    out = tmp_path / "case.lef"
    lef.write_cell_lef(gds, PINS, str(out))
    cut = out.read_text().replace("      RECT 1 14 3 14.5 ;\n", "")
    out.write_text(cut)
    missing = lef.uncovered_metal(gds, str(out))
    assert missing == {"Metal1": pytest.approx(1.0)}


def test_garbled_rect_line_fails(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    out = tmp_path / "case.lef"
    lef.write_cell_lef(gds, PINS, str(out))
    out.write_text(out.read_text().replace("RECT 1 14 3 14.5 ;", "RECT 1 14 three 14.5 ;"))
    with pytest.raises(lef.LefError, match="unreadable RECT"):
        lef.uncovered_metal(gds, str(out))


def make_block(path, wire=(2.30, 10.0, 2.50, 11.0)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BLOCK")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    box(L.PR_BOUNDARY, 0, 0, WIDTH, 31.0)
    for layer in (L.METAL1, L.METAL1_PIN):
        box(layer, 0, 0, WIDTH, 2.0)
    cell.shapes(layout.layer(*L.METAL1_TEXT)).insert(kdb.DText("VSS", 2.4, 1.0))
    for layer in (L.METAL2, L.METAL2_PIN):
        box(layer, 1.92, 10.0, 2.16, 11.0)
    cell.shapes(layout.layer(*L.METAL2_TEXT)).insert(kdb.DText("A", 2.04, 10.5))
    box(L.METAL2, *wire)
    layout.write(str(path))
    return str(path)


def region_of(rects):
    region = kdb.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return region.merged()


def test_block_is_obstructed_but_around_its_pins(tmp_path):
    gds = make_block(tmp_path / "block.gds")
    out = tmp_path / "block.lef"
    lef.write_cell_lef(gds, PINS, str(out), block=True)
    text = out.read_text()
    assert "CLASS BLOCK ;" in text and "SIZE 4.8 BY 31 ;" in text
    assert "SITE" not in text and "SHAPE ABUTMENT" not in text

    obstruction_text = tmp_path / "obs.lef"
    obstruction_text.write_text(text[text.index("  OBS"):])
    obstruction = region_of(lef.parse_rects(str(obstruction_text))["Metal2"])
    pin = kdb.Region(kdb.Box(1920, 10000, 2160, 11000))
    wire = kdb.Region(kdb.Box(2300, 10000, 2500, 11000))
    ring = pin.sized(210) - pin
    assert (pin & obstruction).is_empty()
    assert (ring & obstruction).area() == (ring & wire).area() > 0
    assert (wire - obstruction).is_empty()
    assert (kdb.Region(kdb.Box(200, 20000, 4600, 30800)) - obstruction).is_empty()
    assert lef.uncovered_metal(gds, str(out)) == {}


def test_block_pin_outside_its_boundary_fails(tmp_path):
    gds = make_block(tmp_path / "block.gds")
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    for layer in (L.METAL1, L.METAL1_PIN):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(0, -0.01, WIDTH, 1.0))
    layout.write(gds)
    with pytest.raises(lef.LefError, match="pin VSS reaches outside the cell edge"):
        lef.write_cell_lef(gds, PINS, str(tmp_path / "block.lef"), block=True)


def test_committed_lef_matches_its_layout(root):
    import os
    for name in ("DLYE_X1", "ITAIL_PD", "RING24"):
        gds = os.path.join(root, "build", "gds", f"{name}.gds")
        committed = os.path.join(root, "lef", f"{name}.lef")
        assert lef.uncovered_metal(gds, committed) == {}


def test_inner_net_label_is_left_out(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    cell.shapes(layout.layer(*L.METAL1_TEXT)).insert(kdb.DText("EP", 2.0, 14.25))
    layout.write(gds)
    out = tmp_path / "case.lef"
    lef.write_cell_lef(gds, PINS, str(out))
    assert "EP" not in out.read_text()


def test_pin_shape_of_no_port_fails(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="pin shape labelled 'A' on Metal2 is no port"):
        lef.write_cell_lef(gds, [("VSS", "INOUT", "GROUND")], str(tmp_path / "case.lef"))


def test_upper_metals_of_a_mim_are_obstructed(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    cell.shapes(layout.layer(*L.METAL5)).insert(kdb.DBox(0.5, 15.0, 4.0, 18.0))
    cell.shapes(layout.layer(*L.TOPMETAL1)).insert(kdb.DBox(0.6, 15.5, 3.9, 17.5))
    layout.write(gds)
    out = tmp_path / "case.lef"
    lef.write_cell_lef(gds, PINS, str(out))
    text = out.read_text()
    assert "LAYER Metal5 ;" in text and "RECT 0.5 15 4 18 ;" in text
    assert "LAYER TopMetal1 ;" in text and "RECT 0.6 15.5 3.9 17.5 ;" in text
    assert lef.uncovered_metal(gds, str(out)) == {}


def test_upper_metal_left_out_of_the_lef_is_found(tmp_path):
    gds = make_cell(tmp_path / "case.gds")
    out = tmp_path / "case.lef"
    lef.write_cell_lef(gds, PINS, str(out))
    layout = kdb.Layout()
    layout.read(gds)
    layout.top_cell().shapes(layout.layer(*L.TOPMETAL1)).insert(kdb.DBox(0.6, 15.5, 3.9, 17.5))
    layout.write(gds)
    assert set(lef.uncovered_metal(gds, str(out))) == {"TopMetal1"}
