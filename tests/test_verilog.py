# ==============================================================================
# test_verilog.py  Verilog models of the pair and bias cells
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from uvtau.characterize import config, liberty, verilog

TT_LIB = "lib/uvtau_tt_3p30V_27C.lib"
NETLIST = "tests/cases/bias_and_stage.v"

BIAS_LIB = """
library (test) {
  cell (ITAIL_PD) {
    pin (PD) { direction : input; }
    pin (IREF) { direction : input; }
    pin (VBP) { direction : %s; }
    pin (VBN) { direction : output; }
  }
}
"""


def compile_models(root, tmp_path, models):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    sources = [os.path.join(root, NETLIST)] + [os.path.join(root, "verilog", f"{m}.v") for m in models]
    return subprocess.run(["iverilog", "-s", "bias_and_stage", "-o", str(tmp_path / "netlist.vvp")]
                          + sources, capture_output=True, text=True)


# ---- bias cell model ---------------------------------------------------------

def test_bias_model_has_the_liberty_pins_and_no_logic(root):
    library = liberty.read(os.path.join(root, TT_LIB))
    text = verilog.text("ITAIL_PD", library, TT_LIB)
    assert "module ITAIL_PD (PD, IREF, VBP, VBN);" in text
    assert "\n  input PD, IREF, VBP;\n  output VBN;\n" in text
    assert "buf" not in text and "specify" not in text
    assert f"Written by python -m uvtau.characterize from {TT_LIB}." in text


def test_committed_bias_model_is_the_one_written_from_the_committed_liberty(root):
    library = liberty.read(os.path.join(root, TT_LIB))
    with open(os.path.join(root, "verilog", "ITAIL_PD.v")) as handle:
        assert handle.read() == verilog.text("ITAIL_PD", library, TT_LIB)


def test_a_pin_of_another_direction_is_refused():
    library = liberty.parse(BIAS_LIB % "inout")
    with pytest.raises(liberty.LibertyError, match="VBP: direction inout"):
        verilog.text("ITAIL_PD", library, "test.lib")


def test_a_cell_missing_from_the_liberty_is_refused():
    library = liberty.parse((BIAS_LIB % "input").replace("ITAIL_PD", "OTHER"))
    with pytest.raises(liberty.LibertyError, match=r"0 groups cell \(ITAIL_PD\)"):
        verilog.text("ITAIL_PD", library, "test.lib")


# ---- cells that get a model --------------------------------------------------

def test_the_configuration_picks_the_modelled_cells(root):
    data = config.load(root)
    assert verilog.modelled(data, "DLYE_X1")
    assert verilog.modelled(data, "ITAIL_PD")
    assert not verilog.modelled(data, "DLYP4")


@pytest.mark.parametrize("library, cell, expected", [
    ({"verilog": "verilog/{cell}.v"}, {}, True),
    ({"verilog": "verilog/{cell}.v"}, {"verilog": ""}, False),
    ({}, {"verilog": "verilog/{cell}.v"}, True),
    ({}, {}, False),
])
def test_a_cell_setting_overrides_the_library(library, cell, expected):
    data = {"library": library, "cell": [dict(cell, name="ITAIL_PD"), {"name": "OTHER"}]}
    assert verilog.modelled(data, "ITAIL_PD") is expected


# ---- a netlist with the bias cell --------------------------------------------

def test_a_netlist_with_the_bias_cell_and_a_stage_compiles(root, tmp_path):
    run = compile_models(root, tmp_path, ["ITAIL_PD", "DLYE_X1"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "netlist.vvp").is_file()


def test_the_netlist_does_not_compile_without_the_bias_model(root, tmp_path):
    run = compile_models(root, tmp_path, ["DLYE_X1"])
    assert run.returncode != 0
    assert re.search(r"Unknown module type: ITAIL_PD", run.stdout + run.stderr)
