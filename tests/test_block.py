# ==============================================================================
# test_block.py  UVBLK cell merge on small layouts
# ==============================================================================

import klayout.db as kdb
import pytest

from block import uvblk_gds

METAL1 = (8, 0)
METAL1_OBS = (8, 4)
METAL2 = (10, 0)


def abstract_block():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    cell = layout.create_cell("CASE")
    cell.shapes(layout.layer(*METAL1_OBS)).insert(kdb.DBox(0, 0, 4.8, 26.46))
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(0.48, 1.0)))
    return layout, top


def drawn_cell(path, name="CASE"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*METAL1)).insert(kdb.DBox(0, -1, 4.8, 1))
    cell.shapes(layout.layer(*METAL2)).insert(kdb.DBox(1.92, 10, 2.16, 11))
    layout.write(str(path))
    return str(path)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return [] if index is None else [shape.dbox for shape in cell.shapes(index).each()]


def test_drawn_cell_replaces_the_abstract(tmp_path):
    layout, top = abstract_block()
    names = uvblk_gds.merge_cells(layout, [drawn_cell(tmp_path / "case.gds")])
    cell = layout.cell("CASE")
    assert names == ["CASE"]
    assert shapes(layout, cell, METAL1_OBS) == []
    assert shapes(layout, cell, METAL1) == [kdb.DBox(0, -1, 4.8, 1)]
    assert shapes(layout, cell, METAL2) == [kdb.DBox(1.92, 10, 2.16, 11)]
    uvblk_gds.check_cells(layout, top, names)


def test_cell_the_block_does_not_place_is_refused(tmp_path):
    layout, _ = abstract_block()
    with pytest.raises(uvblk_gds.BlockError, match="places no OTHER"):
        uvblk_gds.merge_cells(layout, [drawn_cell(tmp_path / "other.gds", "OTHER")])


def test_unmerged_abstract_is_refused():
    layout, top = abstract_block()
    layout.cell("CASE").clear()
    with pytest.raises(uvblk_gds.BlockError, match="no layout was merged for CASE"):
        uvblk_gds.check_cells(layout, top, ["CASE"])
