# ==============================================================================
# test_pex.py  port order of the extracted netlists
# ==============================================================================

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
