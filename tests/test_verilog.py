# ==============================================================================
# test_verilog.py  Verilog models of the pair and bias cells
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from uvtau.characterize import config, liberty, verilog
from uvtau.characterize.cells import SPECIFY_POINT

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
    assert ("module ITAIL_PD (\n`ifdef USE_POWER_PINS\n  VDD, VSS,\n`endif\n"
            "  PD, IREF, VBP, VBN);\n") in text
    assert ("\n  input PD, IREF, VBP;\n  output VBN;\n"
            "`ifdef USE_POWER_PINS\n  inout VDD, VSS;\n`endif\n") in text
    assert "assign" not in text and "specify" not in text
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


# ---- supply pins -------------------------------------------------------------

POWERED = """\
module powered (A, AN, Y, YN, IREF, PD, VBP, VDD, VSS);
  input A, AN, IREF, PD, VBP;
  output Y, YN;
  inout VDD, VSS;
  wire VBN;
  ITAIL_PD bias (.VDD(VDD), .VSS(VSS), .IREF(IREF), .PD(PD), .VBN(VBN), .VBP(VBP));
  DLYE_X1 stage (.VDD(VDD), .VSS(VSS), .A(A), .AN(AN), .Y(Y), .YN(YN), .VBN(VBN), .VBP(VBP));
endmodule
"""


@pytest.mark.parametrize("defined", [True, False])
def test_a_netlist_that_wires_the_supplies_needs_use_power_pins(root, tmp_path, defined):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    (tmp_path / "powered.v").write_text(POWERED)
    flags = ["-DUSE_POWER_PINS"] if defined else []
    run = subprocess.run(["iverilog", "-s", "powered", "-o", str(tmp_path / "powered.vvp")] + flags
                         + [str(tmp_path / "powered.v")]
                         + [os.path.join(root, "verilog", f"{m}.v") for m in ("ITAIL_PD", "DLYE_X1")],
                         capture_output=True, text=True)
    if defined:
        assert run.returncode == 0, run.stdout + run.stderr
    else:
        assert run.returncode != 0
        assert re.search(r"port ``VDD'' is not a port of stage", run.stdout + run.stderr)


# ---- logic and delays --------------------------------------------------------

BENCH = """\
`timescale 1ns/1fs
module bench;
  reg a, an;
  wire y, yn;
  DLYE_X1 stage (.A(a), .AN(an), .VBN(1'b0), .VBP(1'b0), .Y(y), .YN(yn));
  initial begin
    a = 0; an = 1;
    #1 $display("state %b%b %b%b", a, an, y, yn);
    a = 1; an = 0;
    #1 $display("state %b%b %b%b", a, an, y, yn);
    a = 0; an = 1;
    #1 $display("state %b%b %b%b", a, an, y, yn);
    a = 1; an = 1;
    #1 $display("state %b%b %b%b", a, an, y, yn);
    a = 0; an = 0;
    #1 $display("state %b%b %b%b", a, an, y, yn);
    $finish;
  end
  always @(y) if ($realtime >= 1) $display("edge Y %b %.3f", y, $realtime * 1000);
  always @(yn) if ($realtime >= 1) $display("edge YN %b %.3f", yn, $realtime * 1000);
endmodule
"""


def test_the_stage_model_follows_its_pair_after_the_specify_delays(root, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on PATH"
    (tmp_path / "bench.v").write_text(BENCH)
    build = subprocess.run(["iverilog", "-gspecify", "-s", "bench", "-o", str(tmp_path / "bench.vvp"),
                            str(tmp_path / "bench.v"), os.path.join(root, "verilog", "DLYE_X1.v")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    states = re.findall(r"^state (\S+) (\S+)$", run.stdout, re.M)
    assert states == [("01", "01"), ("10", "10"), ("01", "01"), ("11", "00"), ("00", "00")]

    library = liberty.read(os.path.join(root, TT_LIB))
    i, j = SPECIFY_POINT
    expected = {}
    for output, rise_from, fall_from in (("Y", "AN", "A"), ("YN", "A", "AN")):
        rise = liberty.arc_table(library, "DLYE_X1", output, rise_from, "cell_rise")[2][i][j]
        fall = liberty.arc_table(library, "DLYE_X1", output, fall_from, "cell_fall")[2][i][j]
        expected[(output, "1")], expected[(output, "0")] = rise * 1e3, fall * 1e3
    # the inputs switch at 1, 2 and 3 ns; the model rounds its delays to 1 ps
    edges = [(int(float(time) // 1000), output, value, float(time) % 1000)
             for output, value, time in re.findall(r"^edge (\S+) ([01]) (\S+)$", run.stdout, re.M)]
    assert sorted(edge[:3] for edge in edges) == [(1, "Y", "1"), (1, "YN", "0"), (2, "Y", "0"),
                                                  (2, "YN", "1"), (3, "YN", "0")]
    for _, output, value, delay in edges:
        assert delay == pytest.approx(expected[(output, value)], abs=0.5 + 1e-9), f"{output} {value}"
