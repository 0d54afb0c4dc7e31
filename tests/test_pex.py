# ==============================================================================
# test_pex.py  port order and flat copies for extraction
# ==============================================================================

import klayout.db as kdb
import pytest

from uvtau import pex

KPEX_TEXT = """* made by klayout-pex
.SUBCKT CELL VSS B E
+ C sub!
X$1 C B E sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$2 VSS sub! ptap1
.ENDS CELL
"""


def test_ports_follow_the_schematic_and_sub_becomes_internal():
    text = pex.reorder_ports(KPEX_TEXT, "CELL", ["C", "B", "E", "VSS"])
    assert ".SUBCKT CELL C B E VSS" in text
    assert "+ C sub!" not in text
    assert "X$2 VSS sub! ptap1" in text


def test_a_missing_port_fails():
    with pytest.raises(pex.PexError, match="lacks ports Y"):
        pex.reorder_ports(KPEX_TEXT, "CELL", ["C", "B", "E", "VSS", "Y"])


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(pex.PexError, match="no .SUBCKT CELL"):
        pex.reorder_ports("* empty\n", "CELL", ["C"])


def test_schematic_ports_read_across_continuations(tmp_path):
    path = tmp_path / "CELL.cdl"
    path.write_text(".subckt CELL A AN\n+ Y YN VDD VSS\nQ1 Y A VSS VSS npn13G2 m=1\n.ends\n")
    assert pex.subckt_ports(str(path), "CELL") == ["A", "AN", "Y", "YN", "VDD", "VSS"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(pex.PexError, match="no such netlist"):
        pex.subckt_ports(str(tmp_path / "none.cdl"), "CELL")


# ---- flat copy of a block ----------------------------------------------------

def hierarchical_layout(path, tops=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("STAGE")
    child.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    child.shapes(layout.layer(8, 25)).insert(kdb.Text("CN", 500, 500))
    for index in range(tops):
        top = layout.create_cell(f"BLOCK{index}")
        for x in (0, 2000):
            top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, 0)))
        top.shapes(layout.layer(10, 25)).insert(kdb.Text("S1", 100, 100))
    layout.write(str(path))
    return str(path)


def test_block_is_flattened_with_its_own_labels_only(tmp_path):
    flat = pex.flat_copy(hierarchical_layout(tmp_path / "block.gds"), str(tmp_path / "flat.gds"))
    layout = kdb.Layout()
    layout.read(flat)
    top, = layout.top_cells()
    assert top.name == "BLOCK0" and top.child_cells() == 0
    texts = [shape.text.string for layer in layout.layer_indexes()
             for shape in top.each_shape(layer) if shape.is_text()]
    assert texts == ["S1"]
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(8, 0)))
    assert metal.count() == 2


def test_flat_cell_is_extracted_as_it_is(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("STAGE").shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "stage.gds"))
    assert pex.flat_copy(str(tmp_path / "stage.gds"), str(tmp_path / "flat.gds")) == str(tmp_path / "stage.gds")
    assert not (tmp_path / "flat.gds").exists()


def test_layout_with_two_top_cells_fails(tmp_path):
    with pytest.raises(pex.PexError, match="expected one top cell, found 2"):
        pex.flat_copy(hierarchical_layout(tmp_path / "two.gds", tops=2), str(tmp_path / "flat.gds"))
