# ==============================================================================
# test_rows.py  wide-metal spacing of cells alone and abutted
# ==============================================================================

import json
import os

import klayout.db as kdb
import pytest

from uvtau import layers as L
from uvtau import rows
from uvtau import template as T

METAL2 = L.METAL2
BOUNDARY = L.PR_BOUNDARY
HEIGHT = T.HEIGHT


def write_cell(path, name, boxes, width=9.60, height=HEIGHT):
    """A GDS of one cell: its prBoundary and Metal2 boxes, in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(kdb.DBox(0, 0, width, height))
    for box in boxes:
        cell.shapes(layout.layer(*METAL2)).insert(kdb.DBox(*box))
    layout.write(str(path / f"{name}.gds"))


def m2e(found):
    return [violation for violation in found if violation.rule == "M2.e"]


# ---- kit rules ---------------------------------------------------------------

def test_rules_come_from_the_kit():
    rules = {rule.name: rule for rule in rows.wide_space_rules()}
    assert len(rules) == 10
    assert (rules["M1.e"].space, rules["M1.e"].width, rules["M1.e"].run) == (0.22, 0.30, 1.0)
    assert (rules["M2.e"].space, rules["M2.e"].width, rules["M2.e"].run) == (0.24, 0.39, 1.0)
    assert (rules["M5.f"].space, rules["M5.f"].width, rules["M5.f"].run) == (0.60, 10.0, 10.0)


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(rows.RowsError, match="no kit rule values"):
        rows.wide_space_rules(str(tmp_path / "none.json"))


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("{drc_rules: ")
    with pytest.raises(rows.RowsError, match="no kit rule values"):
        rows.wide_space_rules(str(path))


def test_rule_file_without_a_rule_fails(tmp_path):
    path = tmp_path / "rules.json"
    values = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10, "M1_f_cr": 10,
              "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0}
    path.write_text(json.dumps({"drc_rules": values}))
    with pytest.raises(rows.RowsError, match="rule Mn_f unreadable"):
        rows.wide_space_rules(str(path))


# ---- a cell alone ------------------------------------------------------------

@pytest.mark.parametrize("gap, count", [(0.24, 0), (0.235, 1)])
def test_space_just_past_the_limit_inside_a_cell(tmp_path, gap, count):
    write_cell(tmp_path, "CASE", [(1, 5, 2.4, 5.8), (1, 5.8 + gap, 2.4, 6.6 + gap)])
    assert len(m2e(rows.library_violations(str(tmp_path), ["CASE"]))) == count


@pytest.mark.parametrize("lower, upper", [(1.4, 2.0), (2.0, 1.4)])
def test_run_is_the_shorter_of_two_facing_lines(tmp_path, lower, upper):
    write_cell(tmp_path, "CASE", [(1, 5, 1 + lower, 5.8), (1, 6.02, 1 + upper, 6.82)])
    found = m2e(rows.library_violations(str(tmp_path), ["CASE"]))
    assert [violation.run for violation in found] == pytest.approx([1.4])


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.005, 1)])
def test_run_just_past_the_limit_inside_a_cell(tmp_path, run, count):
    write_cell(tmp_path, "CASE", [(1, 5, 1 + run, 5.8), (1, 6.02, 1 + run, 6.82)])
    assert len(m2e(rows.library_violations(str(tmp_path), ["CASE"]))) == count


@pytest.mark.parametrize("thickness, count", [(0.39, 0), (0.40, 1)])
def test_width_just_past_the_limit_inside_a_cell(tmp_path, thickness, count):
    write_cell(tmp_path, "CASE", [(1, 5, 4, 5 + thickness), (1, 5.22 + thickness, 4, 5.42 + thickness)])
    assert len(m2e(rows.library_violations(str(tmp_path), ["CASE"]))) == count


# ---- junctions ---------------------------------------------------------------

@pytest.mark.parametrize("depth, count", [(0.12, 0), (0.115, 1)])
def test_pads_facing_across_the_shared_rail(tmp_path, depth, count):
    write_cell(tmp_path, "CASE", [(1.56, HEIGHT - depth - 0.8, 2.96, HEIGHT - depth)])
    found = m2e(rows.library_violations(str(tmp_path), ["CASE"]))
    assert len(found) == 2 * count
    if count:
        assert [violation.place.split(",")[0] for violation in found] == \
            ["CASE top with CASE top in MX", "CASE top with CASE top in R180"]
        assert [violation.gap for violation in found] == pytest.approx([2 * depth] * 2)
        assert [violation.run for violation in found] == pytest.approx([1.40, 1.20])


def test_pads_facing_across_the_ground_rail(tmp_path):
    write_cell(tmp_path, "CASE", [(1.56, 0.11, 2.96, 0.91)])
    found = m2e(rows.library_violations(str(tmp_path), ["CASE"]))
    assert [violation.place.split(",")[0] for violation in found] == \
        ["CASE bottom with CASE bottom in MX", "CASE bottom with CASE bottom in R180"]


@pytest.mark.parametrize("order", [["WIDE", "NARROW"], ["NARROW", "WIDE"]])
def test_wide_pad_meets_a_narrow_line_in_either_order(tmp_path, order):
    write_cell(tmp_path, "WIDE", [(6, HEIGHT - 0.93, 7.4, HEIGHT - 0.13)])
    write_cell(tmp_path, "NARROW", [(1, HEIGHT - 0.4, 3, HEIGHT - 0.1)], width=4.80)
    found = m2e(rows.library_violations(str(tmp_path), order))
    places = {violation.place.split(",")[0] for violation in found}
    assert places == {f"{order[0]} top with {order[1]} top in {flip}" for flip in ("MX", "R180")}
    assert [violation.gap for violation in found] == pytest.approx([0.23] * len(found))


@pytest.mark.parametrize("depth, count", [(0.24, 0), (0.235, 2)])
def test_line_ending_on_the_edge_meets_a_pad(tmp_path, depth, count):
    write_cell(tmp_path, "EDGE", [(1, HEIGHT - 0.3, 3, HEIGHT)])
    write_cell(tmp_path, "PAD", [(6, HEIGHT - depth - 0.8, 7.4, HEIGHT - depth)])
    found = m2e(rows.library_violations(str(tmp_path), ["EDGE", "PAD"]))
    assert sorted(violation.place.split(",")[0] for violation in found) == \
        ["EDGE top with PAD top in MX", "EDGE top with PAD top in R180"][:count]


def test_two_narrow_lines_are_not_judged(tmp_path):
    write_cell(tmp_path, "CASE", [(1, HEIGHT - 0.4, 3, HEIGHT - 0.1)])
    assert m2e(rows.library_violations(str(tmp_path), ["CASE"])) == []


@pytest.mark.parametrize("start, count", [(5.5, 0), (4.5, 1)])
def test_side_by_side_cells_share_their_height(tmp_path, start, count):
    write_cell(tmp_path, "RIGHT", [(9.0, 4, 9.47, 6)])
    write_cell(tmp_path, "LEFT", [(0.1, start, 0.4, start + 2)])
    found = m2e(rows.library_violations(str(tmp_path), ["RIGHT", "LEFT"]))
    assert [violation.place.split(",")[0] for violation in found] == ["RIGHT right with LEFT left"] * count


@pytest.mark.parametrize("first, second, expected", [
    ((0, 1000), (300, 1500), 1000),
    ((300, 1500), (0, 1000), 1000),
    ((0, 1000), (5000, 5400), 400),
    ((5000, 5400), (0, 1000), 400),
    ((0, 700), (300, 1000), 520),
    ((300, 1000), (0, 700), 520),
])
def test_best_shift_takes_the_largest_overlap_on_the_site_grid(first, second, expected):
    assert rows.best_shift(first, second, 480) == expected


# ---- inputs ------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rows.RowsError, match="missing"):
        rows.library_violations(str(tmp_path), ["CASE"])


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "CASE.gds").write_text("not a layout\n")
    with pytest.raises(rows.RowsError, match="unreadable"):
        rows.library_violations(str(tmp_path), ["CASE"])


def test_layout_without_the_cell_fails(tmp_path):
    write_cell(tmp_path, "OTHER", [])
    os.rename(tmp_path / "OTHER.gds", tmp_path / "CASE.gds")
    with pytest.raises(rows.RowsError, match="holds no cell CASE"):
        rows.library_violations(str(tmp_path), ["CASE"])


def test_cell_without_a_boundary_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("CASE").shapes(layout.layer(*METAL2)).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "CASE.gds"))
    with pytest.raises(rows.RowsError, match="no prBoundary"):
        rows.library_violations(str(tmp_path), ["CASE"])


# ---- the library -------------------------------------------------------------

def test_row_cells_are_clean_alone_and_abutted(root):
    found = rows.library_violations(os.path.join(root, "build", "gds"))
    assert found == [], "\n".join(map(str, found))


@pytest.mark.parametrize("path, name", [("build/gds/RING24.gds", "RING24"), ("build/block/uvblk.gds", "UVBLK")])
def test_blocks_are_clean_inside(root, path, name):
    found = rows.layout_violations(os.path.join(root, path), name)
    assert found == [], "\n".join(map(str, found))


def test_block_just_past_the_limit_fails(tmp_path):
    write_cell(tmp_path, "CASE", [(1, 5, 2.4, 5.8), (1, 6.035, 2.4, 6.835)])
    assert [violation.rule for violation in rows.layout_violations(str(tmp_path / "CASE.gds"), "CASE")] == ["M2.e"]


@pytest.mark.parametrize("rise, count", [(0.04, 0), (0.045, 2)])
def test_dlyp4_supply_pads_raised_past_the_limit(root, tmp_path, rise, count):
    layout, cell = rows.read_cell(os.path.join(root, "build", "gds", "DLYP4.gds"), "DLYP4")
    index = layout.find_layer(*METAL2)
    dbu = layout.dbu
    band = kdb.Region(kdb.DBox(0, HEIGHT - 1.0, cell.dbbox().right, HEIGHT).to_itype(dbu))
    pads = (kdb.Region(cell.begin_shapes_rec(index)).merged() & band).merged()
    assert pads.count() == 2
    for pad in pads.each():
        box = pad.bbox().to_dtype(dbu)
        cell.shapes(index).insert(kdb.DBox(box.left, box.top - 0.1, box.right, box.top + rise))
    layout.write(str(tmp_path / "DLYP4.gds"))
    found = m2e(rows.library_violations(str(tmp_path), ["DLYP4"]))
    assert {round(float(violation.place.split(", ")[1].split()[0]), 2) for violation in found} == \
        ({32.26, 63.26} if count else set())
