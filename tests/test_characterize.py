# ==============================================================================
# test_characterize.py  characteriser, Liberty and Verilog writers
# ==============================================================================

import os
import re
import shutil
import subprocess

import numpy
import pytest

from uvtau.characterize import bench, config, liberty, measure, models, verilog
from uvtau.characterize.cells import CELLS, LOADS_PF, SLEWS_NS, SPECIFY_POINT, THRESHOLDS

TT_LIB = "lib/uvtau_tt_3p30V_27C.lib"
SS_LIB = "lib/uvtau_ss_3p00V_125C.lib"


def ramp(time, start, duration, first, last):
    return numpy.interp(time, [start, start + duration], [first, last])


# ---- waveform measurements ---------------------------------------------------

def test_crossing_is_interpolated_in_both_senses():
    time = numpy.linspace(0, 10e-12, 11)
    rising = ramp(time, 0, 10e-12, 0.0, 1.0)
    assert measure.crossing(time, rising, 0.25, True) == pytest.approx(2.5e-12)
    assert measure.crossing(time, 1 - rising, 0.25, False) == pytest.approx(7.5e-12)


def test_crossing_in_the_wrong_sense_fails():
    time = numpy.linspace(0, 10e-12, 11)
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing(time, ramp(time, 0, 10e-12, 0.0, 1.0), 0.5, False)


def edge_case(delay, out_first, out_last):
    time = numpy.linspace(0, 200e-12, 2001)
    signal = ramp(time, 20e-12, 10e-12, 2.05, 2.45)
    output = ramp(time, 20e-12 + delay, 10e-12, out_first, out_last)
    return measure.edge(time, signal, output, (2.05, 2.45), 10e-12, 190e-12, THRESHOLDS)


@pytest.mark.parametrize("out_first, out_last, rising", [(2.0, 2.4, True), (2.4, 2.0, False)])
def test_edge_delay_and_slew_of_known_ramps(out_first, out_last, rising):
    result = edge_case(7e-12, out_first, out_last)
    assert result["rising"] is rising
    assert result["delay"] == pytest.approx(7e-12, abs=1e-15)
    assert result["slew"] == pytest.approx(6e-12, abs=1e-15)


def test_edge_of_an_output_that_never_moves_fails():
    with pytest.raises(measure.MeasureError, match="moved"):
        edge_case(7e-12, 2.2, 2.2)


def test_step_charge_of_a_known_pulse_above_two_levels():
    time = numpy.linspace(0, 100e-12, 10001)
    base = numpy.where(time < 50e-12, 1e-6, 3e-6)
    pulse = numpy.where((time > 40e-12) & (time < 60e-12), 1e-3, 0.0)
    charge = measure.step_charge(time, base + pulse, 50e-12, 0.0, 100e-12)
    assert charge == pytest.approx(20e-15, rel=2e-3)


@pytest.mark.parametrize("text", ["", "time v(a)\n1 2\n", "time v(a) v(b)\n0 1 2\n1 x 3\n2 1 2\n",
                                  "time v(b) v(a)\n0 1 2\n1 1 2\n2 1 2\n"])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(a)", "v(b)"])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wrdata(str(tmp_path / "none.txt"), ["v(a)"])


# ---- configuration and model list --------------------------------------------

def test_levels_are_read_from_the_signoff_configuration(root):
    settings = config.cell_settings(config.load(root), "DLYE_X1")
    low, high = (config.voltage(v, 3.3) for v in settings["levels"]["A"])
    assert (low, high) == pytest.approx((2.05, 2.45))
    assert high - low == pytest.approx(0.40)


@pytest.mark.parametrize("expression", ["vdd - temp", "vdd -", "__import__('os')", "vdd ** 2"])
def test_garbled_level_fails(expression):
    with pytest.raises(config.ConfigError):
        config.voltage(expression, 3.3)


def test_corners_follow_the_locked_specification(root):
    corners = {c["name"]: c for c in config.corners(config.load(root))}
    assert corners["tt"]["vdd"] == 3.3 and corners["tt"]["temp"] == 27
    assert corners["ss"]["vdd"] == 3.0 and corners["ss"]["temp"] == 125
    assert corners["ss"]["hbt"] == "wcs" and corners["ss"]["res"] == "wcs"


def test_model_list_holds_each_device_library_once():
    corner = {"name": "tt", "process": "tt"}
    lines = models.library_lines(corner, ["XQ1 c b e s npn13G2\n"])
    assert [line.split()[1].rsplit("/", 1)[1] for line in lines] == \
        ["cornerMOShv.lib", "cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib"]
    assert lines[1].endswith("hbt_typ")


def test_model_list_without_the_hbt_library_names_it(monkeypatch):
    monkeypatch.setattr(models, "LIBRARIES",
                        [entry for entry in models.LIBRARIES if entry[0] != "cornerHBT.lib"])
    with pytest.raises(models.ModelError, match="cornerHBT.lib"):
        models.library_lines({"name": "tt", "process": "tt"}, ["X$31 VDD CN YN VSS npn13G2 le=9e-07\n"])


def test_model_library_missing_from_the_kit_names_it(monkeypatch, tmp_path):
    folder = tmp_path / models.MODEL_DIR
    folder.mkdir(parents=True)
    for name, _, _ in models.LIBRARIES:
        if name != "cornerHBT.lib":
            (folder / name).write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="cornerHBT.lib"):
        models.library_lines({"name": "tt", "process": "tt"})


def test_unknown_corner_section_fails():
    with pytest.raises(models.ModelError, match="no section"):
        models.library_lines({"name": "odd", "process": "xx"})


# ---- Liberty -----------------------------------------------------------------

def test_committed_liberty_reads_back(root):
    library = liberty.read(os.path.join(root, TT_LIB))
    index_1, index_2, rows = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_fall")
    assert index_1 == list(SLEWS_NS) and index_2 == list(LOADS_PF)
    assert len(rows) == 5 and all(len(row) == 5 for row in rows)
    assert {c.name for c in library.find("cell")} == {"DLYE_X1", "ITAIL_PD"}


def test_liberty_cut_short_fails(root, tmp_path):
    with open(os.path.join(root, TT_LIB)) as handle:
        text = handle.read()
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text[: len(text) // 2])


def test_liberty_table_that_does_not_fit_its_template_fails(root):
    with open(os.path.join(root, TT_LIB)) as handle:
        text = handle.read()
    broken = re.sub(r'"([-0-9.]+), ([-0-9.]+), ([-0-9.]+), ([-0-9.]+), ([-0-9.]+)"',
                    r'"\1, \2, \3, \4"', text, count=1)
    library = liberty.parse(broken)
    with pytest.raises(liberty.LibertyError, match="does not fit"):
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            liberty.arc_table(library, "DLYE_X1", "Y", "A", kind)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such"):
        liberty.read(str(tmp_path / "none.lib"))


def test_liberty_file_names_carry_corner_supply_and_temperature():
    assert liberty.file_name({"name": "tt", "vdd": 3.3, "temp": 27}) == "uvtau_tt_3p30V_27C.lib"
    assert liberty.file_name({"name": "cold", "vdd": 3.0, "temp": -40}) == "uvtau_cold_3p00V_m40C.lib"


def test_slower_corner_is_slower_at_the_specify_point(root):
    i, j = SPECIFY_POINT
    delays = {}
    for corner, path in (("tt", TT_LIB), ("ss", SS_LIB)):
        library = liberty.read(os.path.join(root, path))
        delays[corner] = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_fall")[2][i][j]
    assert delays["ss"] > delays["tt"] > 0


# ---- Verilog -----------------------------------------------------------------

def test_verilog_delays_are_the_tables_at_the_stated_point(root):
    library = liberty.read(os.path.join(root, TT_LIB))
    text = verilog.text("DLYE_X1", library, TT_LIB)
    i, j = SPECIFY_POINT
    rise = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_rise")[2][i][j]
    fall = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_fall")[2][i][j]
    assert f"(A => Y) = ({rise:.5f}, {fall:.5f});" in text
    assert f"input slew {SLEWS_NS[i]:g} ns and load {LOADS_PF[j]:g} pF" in text
    assert "Written by python -m uvtau.characterize" in text


def test_committed_verilog_is_the_one_written_from_the_committed_liberty(root):
    library = liberty.read(os.path.join(root, TT_LIB))
    with open(os.path.join(root, "verilog", "DLYE_X1.v")) as handle:
        assert handle.read() == verilog.text("DLYE_X1", library, TT_LIB)


# ---- figures against a hand calculation and a second simulation --------------

def test_vbp_capacitance_is_the_extracted_wiring(root):
    # VBP reaches no device in DLYE_X1, so its capacitance is the sum of the
    # extracted capacitors on the track; VBN is held by the bias cell.
    total = 0.0
    with open(os.path.join(root, "build/pex/DLYE_X1.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("Cext") and "VBP" in words[1:3]:
                total += float(words[3].rstrip("f")) * 1e-15
    library = liberty.read(os.path.join(root, TT_LIB))
    pin = library.one("cell", "DLYE_X1").one("pin", "VBP")
    assert float(pin.value("capacitance")) * 1e-12 == pytest.approx(total, rel=0.01)


def test_leakage_is_the_three_tails_times_the_supply(root):
    # three tails of ten times the 100 uA reference, and the follower base
    # currents, at 3.3 V: within 5 % of 3 mA x 3.3 V
    library = liberty.read(os.path.join(root, TT_LIB))
    watts = float(library.one("cell", "DLYE_X1").value("cell_leakage_power")) * 1e-9
    assert watts == pytest.approx(3e-3 * 3.3, rel=0.05)


SECOND = """\
DLYE_X1 delay by .meas, load {load} F, slew {slew} s
{libraries}
.temp 27
.include {pex}/DLYE_X1.spice
.include {pex}/ITAIL_PD.spice
vdd vdd 0 3.3
vss vss 0 0
{fixture}
xdut a an y yn vbn vbp vdd vss DLYE_X1
va a 0 pwl(0 2.45 100p 2.45 {end} 2.05)
van an 0 pwl(0 2.05 100p 2.05 {end} 2.45)
cy y 0 {load}
cyn yn 0 {load}
.control
tran 0.5p 1.5n 0 0.5p
meas tran yhigh find v(y) at=90p
meas tran ylow find v(y) at=1.4n
let middle = (yhigh + ylow) / 2
meas tran tin when v(a)=2.25 fall=1
meas tran tout when v(y)=$&middle fall=1
let delay = tout - tin
print delay
.endc
.end
"""


def test_liberty_fall_delay_agrees_with_a_separate_transient(root, tmp_path):
    i, j = SPECIFY_POINT
    slew, load = SLEWS_NS[i] * 1e-9, LOADS_PF[j] * 1e-12
    data = config.load(root)
    fixture = config.cell_settings(data, "DLYE_X1")["fixture"]
    corner = {"name": "tt", "process": "tt"}
    deck = SECOND.format(load=load, slew=slew, end=100e-12 + slew / 0.6,
                         libraries="\n".join(models.library_lines(corner)),
                         pex=os.path.join(root, "build/pex"), fixture=fixture)
    (tmp_path / "second.sp").write_text(deck)
    shutil.copy(os.path.join(models.pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), tmp_path)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    match = re.search(r"^delay\s*=\s*([-0-9.eE+]+)", result.stdout, re.M)
    assert match, result.stdout[-2000:]
    library = liberty.read(os.path.join(root, TT_LIB))
    table = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_fall")[2][i][j] * 1e-9
    assert float(match.group(1)) == pytest.approx(table, rel=0.05, abs=1e-12)


# ---- bench decks -------------------------------------------------------------

def test_every_grid_point_runs_once_in_one_deck(root):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    text, _ = bench.pair_deck(root, "DLYE_X1", corner,
                              [os.path.join(root, "build/pex", f"{c}.spice")
                               for c in ("DLYE_X1", "ITAIL_PD")])
    assert text.count("\ntran ") == 2 * len(SLEWS_NS) * len(LOADS_PF)
    assert "set num_threads=1" in text


def test_deck_without_its_netlist_fails(root, tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    with pytest.raises(bench.BenchError, match="no such netlist"):
        bench.pair_deck(root, "DLYE_X1", corner, [str(tmp_path / "DLYE_X1.spice")])


def test_ngspice_error_fails_the_run(root, tmp_path, monkeypatch):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    broken = tmp_path / "DLYE_X1.spice"
    broken.write_text(".SUBCKT DLYE_X1 A AN Y YN VBN VBP VDD VSS\nXQ1 CN A EP VSS npn99\n.ENDS\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run(root, "DLYE_X1", corner,
                  [str(broken), os.path.join(root, "build/pex/ITAIL_PD.spice")],
                  str(tmp_path / "run"))


def test_run_that_writes_no_waveform_fails(root, tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    _, plan = bench.pair_deck(root, "DLYE_X1", corner,
                              [os.path.join(root, "build/pex", f"{c}.spice")
                               for c in ("DLYE_X1", "ITAIL_PD")])
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        bench.collect_pair("DLYE_X1", corner, str(tmp_path), plan)


# ---- in-ring operating point -------------------------------------------------

# A generous Metal2 figure for the row wiring of one stage to the next.
WIRE_FF_PER_UM = 0.2


def pin_x(lef_text, name):
    match = re.search(rf"PIN {name}\b.*?RECT (\S+) \S+ (\S+) ", lef_text, re.S)
    return (float(match.group(1)) + float(match.group(2))) / 2


@pytest.mark.parametrize("path", [TT_LIB, SS_LIB])
def test_in_ring_operating_point_lies_inside_the_grid(root, path):
    with open(os.path.join(root, "lef", "DLYE_X1.lef")) as handle:
        lef_text = handle.read()
    width = float(re.search(r"SIZE (\S+) BY", lef_text).group(1))
    library = liberty.read(os.path.join(root, path))
    cell = library.one("cell", "DLYE_X1")
    input_pf = float(cell.one("pin", "A").value("capacitance"))
    wire_um = max(width - pin_x(lef_text, "Y") + pin_x(lef_text, "A"),
                  width - pin_x(lef_text, "YN") + pin_x(lef_text, "AN"))
    load = input_pf + wire_um * WIRE_FF_PER_UM * 1e-3
    slew = SLEWS_NS[0]
    for _ in range(20):
        found = liberty.cell_delay(library, "DLYE_X1", "Y", "A", slew, load)
        slew = max(found["rise_transition"], found["fall_transition"])
    assert LOADS_PF[0] < load < LOADS_PF[-1]
    assert SLEWS_NS[0] < slew < SLEWS_NS[-1]
