# ==============================================================================
# test_datasheet.py  datasheets from Liberty and a signoff run
# ==============================================================================

import os
import shutil

import pytest

from uvtau.characterize import datasheet

CASE = "tests/cases/datasheet_run"


def test_pages_carry_the_run_figures_and_name_their_generator(root, tmp_path):
    out = tmp_path / "datasheet"
    assert datasheet.main(["--root", root, "--run", CASE, "--out", str(out)]) == 0
    page = (out / "DLYE_X1.md").read_text()
    assert "Written by python -m uvtau.characterize.datasheet" in page
    assert "| single-ended swing (V) | 0.401 | 0.383 |" in page
    assert "| load resistance (ohm) | 400.1 | 441.5 |" in page
    assert "sg13g2_dlygate4sd1_1" in page
    assert "| tt | 0.0219 |" in (out / "ITAIL_PD.md").read_text()


def test_static_power_is_the_liberty_leakage(root, tmp_path):
    from uvtau.characterize import liberty
    out = tmp_path / "datasheet"
    datasheet.main(["--root", root, "--run", CASE, "--out", str(out)])
    library = liberty.read(os.path.join(root, "lib", "uvtau_tt_3p30V_27C.lib"))
    watts = float(library.one("cell", "DLYE_X1").value("cell_leakage_power")) * 1e-9
    assert f"| static power (mW) | {watts * 1e3:.2f} |" in (out / "DLYE_X1.md").read_text()


def test_missing_bench_log_fails(root, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(root, CASE), run)
    os.remove(run / "spec" / "swing_dlye_x1" / "ss" / "post.log")
    assert datasheet.main(["--root", root, "--run", str(run), "--out", str(tmp_path / "out")]) == 1


def test_missing_row_fails(root, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(root, CASE), run)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nswing_dlye_x1,tt,1.3,%,layout\n")
    assert datasheet.main(["--root", root, "--run", str(run), "--out", str(tmp_path / "out")]) == 1


def test_figure_printed_twice_fails(root, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(root, CASE), run)
    log = run / "spec" / "swing_dlye_x1" / "tt" / "post.log"
    log.write_text(log.read_text() + "swing_v = 0.5\n")
    with pytest.raises(datasheet.DatasheetError, match="2 values of swing_v"):
        datasheet.Run(str(run)).printed("swing_dlye_x1", "tt", "swing_v")


def test_run_without_its_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run signoff first"):
        datasheet.Run(str(tmp_path))


def headroom_log(run, folder):
    return run / "spec" / "headroom_dlye_x1" / folder / "post.log"


def test_worst_transient_vce_names_its_point(root, tmp_path):
    out = tmp_path / "datasheet"
    assert datasheet.main(["--root", root, "--run", CASE, "--out", str(out)]) == 0
    page = (out / "DLYE_X1.md").read_text()
    assert "in a transient is 1.8763 V (tt temp=27 vdd=3.3), against the plan's 2.0 V" in page


@pytest.mark.parametrize("first, second, where", [(1.9, 2.1, "ss temp=125 vdd=3.0"),
                                                  (2.1, 1.9, "tt temp=27 vdd=3.3")])
def test_worst_transient_vce_is_taken_in_either_order(root, tmp_path, first, second, where):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(root, CASE), run)
    headroom_log(run, "tt_temp_27_vdd_3.3").write_text(f"vce_transient_max = {first}\n")
    headroom_log(run, "ss_temp_125_vdd_3.0").write_text(f"vce_transient_max = {second}\n")
    loaded = datasheet.Run(str(run))
    value, found = datasheet.worst_printed(loaded, "headroom_dlye_x1", loaded.row("headroom_dlye_x1"),
                                           "vce_transient_max")
    assert value == pytest.approx(2.1)
    assert found == where


@pytest.mark.parametrize("text", [None, "violations = 0\n", "vce_transient_max = high\n"])
def test_missing_or_garbled_headroom_log_fails(root, tmp_path, text):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(root, CASE), run)
    log = headroom_log(run, "ss_temp_125_vdd_3.0")
    if text is None:
        os.remove(log)
    else:
        log.write_text(text)
    assert datasheet.main(["--root", root, "--run", str(run), "--out", str(tmp_path / "out")]) == 1
