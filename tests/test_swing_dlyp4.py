# ==============================================================================
# test_swing_dlyp4.py  DLYP4 swing post script and the rescued-op log check
# ==============================================================================

import os
import subprocess
import sys

import numpy
import pytest

import bench_cases as cases
from uvtau import benchdata
from uvtau.benchdata import BenchDataError

sys.path.insert(0, os.path.join(cases.ROOT, "benches"))
import swing_dlyp4  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
CASE = "swing_dlyp4_tt"
QF = "i(@q.xrbias.x$83.qnpn13g2[ic])"


def measure(folder):
    return swing_dlyp4.measure(folder, MODELS, 27.0, 3.3)


# ---- reference resistor ------------------------------------------------------

@pytest.mark.parametrize("section, temperature, ohms", [
    # RREF, 2 um x 7.36 um rppd listed as w = 2.006 um: sheet x l / (w + xw)
    # plus 35 ohm um at each end of the drawn 2 um, with the model's
    # temperature terms about 27 C
    ("res_typ", 27.0, 260 * 7.36 / 2.012 + 2 * 35 / 2),
    ("res_wcs", 125.0, 286 * 7.36 / 2.012 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
     + 2 * 35 / 2 * (1 - 950e-6 * 98)),
])
def test_reference_resistance_by_hand(section, temperature, ohms):
    listing = benchdata.read_listing(os.path.join(cases.CASES, CASE, "listing.txt"))
    _, resistor = swing_dlyp4.reference(listing)
    model = swing_dlyp4.swing.rppd_model(MODELS, section)
    found = swing_dlyp4.reference_ohms(listing[resistor], resistor, model, temperature)
    assert found == pytest.approx(ohms, rel=1e-9)
    assert ohms == pytest.approx({"res_typ": 986.09, "res_wcs": 1099.39}[section], abs=0.01)


def test_reference_devices_are_found_by_their_nodes():
    listing = benchdata.read_listing(os.path.join(cases.CASES, CASE, "listing.txt"))
    # extracted names: the reference resistor is listed from RF to VDD
    assert swing_dlyp4.reference(listing) == ("q.xrbias.x$83.qnpn13g2", "n.xrbias.x$84.nr1")
    pair = swing_dlyp4.switch_pair(listing)
    assert (pair["collector"], pair["collector_bar"]) == ("x1.cn", "x1.cp")
    assert pair["follower"] == "q.x1.x$194.qnpn13g2"


# ---- tt run ------------------------------------------------------------------

def walk_file(folder, code):
    return os.path.join(folder, f"walk_c{code}.raw")


def plateau_end(vectors, value):
    return numpy.flatnonzero(numpy.abs(vectors["v(walk)"] - value) < 1e-9)[-1]


def test_case_by_hand(tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))
    ohms = 260 * 7.36 / 2.012 + 35
    errors = []
    for code in swing_dlyp4.CODES:
        vectors = benchdata.read_raw(walk_file(folder, code))
        for state, value in swing_dlyp4.STATES:
            index = plateau_end(vectors, value)
            swing = vectors["v(x1.cp)"][index] - vectors["v(x1.cn)"][index]
            swing = swing if state == "a_high" else -swing
            errors.append(abs(swing / (vectors[QF][index] * ohms) - 1) * 100)
    figures = measure(folder)
    assert figures["error_pct"] == pytest.approx(max(errors), rel=1e-9)
    assert figures["error_pct"] == pytest.approx(2.051, abs=1e-3)
    assert figures["swing_c15_a_high_v"] == pytest.approx(0.40014, abs=1e-5)
    assert figures["rref_ohm"] == pytest.approx(ohms, rel=1e-9)


def set_swings(folder, swings, drop=0.40):
    """Give each code its swing in both states and every point the same drop."""
    ohms = 260 * 7.36 / 2.012 + 35
    for code in swing_dlyp4.CODES:
        def change(vectors):
            vectors[QF][:] = drop / ohms
            for state, value in swing_dlyp4.STATES:
                held = numpy.abs(vectors["v(walk)"] - value) < 1e-9
                high = vectors["v(x1.cp)"] if state == "a_high" else vectors["v(x1.cn)"]
                low = vectors["v(x1.cn)"] if state == "a_high" else vectors["v(x1.cp)"]
                high[held] = 3.2995
                low[held] = 3.2995 - swings.get(code, drop)
        cases.rewrite(walk_file(folder, code), change)


@pytest.mark.parametrize("error", [4.99, 5.01, -4.99, -5.01])
def test_error_just_past_the_limit(tmp_path, error):
    folder = cases.copy_case(CASE, str(tmp_path))
    set_swings(folder, {4: 0.40 * (1 + error / 100), 0: 0.401, 15: 0.399})
    figures = measure(folder)
    assert figures["error_pct"] == pytest.approx(abs(error), abs=1e-6)
    assert figures["swing_c4_a_low_v"] == pytest.approx(0.40 * (1 + error / 100), abs=1e-9)


@pytest.mark.parametrize("swings", [{0: 0.412, 15: 0.396}, {0: 0.396, 15: 0.412}])
def test_worst_code_in_either_order(tmp_path, swings):
    folder = cases.copy_case(CASE, str(tmp_path))
    set_swings(folder, swings)
    assert measure(folder)["error_pct"] == pytest.approx(3.0, abs=1e-6)


def test_unsettled_point_fails(tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))

    def late(vectors):
        vectors["v(x1.cp)"][plateau_end(vectors, 1.0)] -= 1e-3
    cases.rewrite(walk_file(folder, 15), late)
    with pytest.raises(BenchDataError, match="not settled"):
        measure(folder)


@pytest.mark.parametrize("name", ["listing.txt", "walk_c0.raw", "walk_c4.raw", "walk_c15.raw",
                                  "run.sp", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = cases.copy_case(CASE, str(tmp_path))
    os.remove(os.path.join(folder, name))
    with pytest.raises(BenchDataError):
        measure(folder)


@pytest.mark.parametrize("name, old, new", [
    ("walk_c0.raw", "No. Points: ", "No. Points: 1"),
    ("walk_c4.raw", "\tv(x1.cn)\t", "\tv(x1.cnx)\t"),
    ("walk_c15.raw", "\tv(d2)\t", "\tv(d2x)\t"),
    ("listing.txt", "xrbias.rf xrbias.rb xrbias.ef", "xrbias.rg xrbias.rb xrbias.ef"),
    ("listing.txt", "n.xrbias.x$84.nr1 xrbias.rf vss vdd", "n.xrbias.x$84.nr1 xrbias.rg vss vdd"),
    ("listing.txt", "x1.cp an x1.ep", "x1.cp a x1.ep"),
    ("run.sp", "cornerRES.lib res_typ", "cornerRES.lib res_none"),
    ("run.log", "Note: Dynamic gmin stepping completed", "Error: gmin stepping failed"),
    ("run.log", "Note: Dynamic gmin stepping completed", "Warning: source stepping failed"),
])
def test_garbled_run_fails(tmp_path, name, old, new):
    folder = cases.copy_case(CASE, str(tmp_path))
    cases.edit(os.path.join(folder, name), old, new)
    with pytest.raises(BenchDataError):
        measure(folder)


@pytest.mark.parametrize("vector, value, message", [
    ("v(vdd)", 0.0, "supply"),
    ("v(d3)", 1.65, "d3"),
    ("v(d2)", 0.0, "d2"),
    ("v(a)", 2.05, "A - AN"),
    ("v(walk)", 9.0, "never holds"),
])
def test_wrong_point_fails(tmp_path, vector, value, message):
    folder = cases.copy_case(CASE, str(tmp_path))

    def change(vectors):
        if vector == "v(walk)":
            vectors[vector][vectors[vector] == 1.0] = value
        else:
            vectors[vector][plateau_end(vectors, 0.0)] = value
    cases.rewrite(walk_file(folder, 15), change)
    with pytest.raises(BenchDataError, match=message):
        measure(folder)


def test_post_script_exit_status(root, tmp_path):
    script = os.path.join(root, "benches", "swing_dlyp4.py")
    base = dict(os.environ, SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3", PDK_ROOT=PDK_ROOT)
    folder = cases.copy_case(CASE, str(tmp_path / "good"))
    good = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env=dict(base, SIGNOFF_DIR=folder))
    assert good.returncode == 0 and "error_pct = 2.05" in good.stdout
    bad = subprocess.run([sys.executable, script], capture_output=True, text=True,
                         env=dict(base, SIGNOFF_DIR=str(tmp_path)))
    assert bad.returncode == 1 and "error_pct" not in bad.stdout and "missing" in bad.stderr
    unset = subprocess.run([sys.executable, script], capture_output=True, text=True,
                           env={"PATH": os.environ["PATH"]})
    assert unset.returncode == 2


# ---- rescued operating points in the run log ---------------------------------

RESCUED = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Ramptime enabled
Note: Transient op finished successfully
No. of Data Rows : 1402
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1398
"""


def test_rescued_op_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RESCUED)
    benchdata.check_log_rescued(str(path))
    with pytest.raises(BenchDataError, match="source stepping failed"):
        benchdata.check_log(str(path))


@pytest.mark.parametrize("old, new", [
    ("Note: Transient op finished successfully\n", ""),
    ("Note: Transient op finished successfully", "Error: Transient op failed, timestep too small"),
    ("No. of Data Rows : 1398", "doAnalyses: TRAN:  Timestep too small"),
    ("Note: Transient op finished successfully\nNo. of Data Rows : 1402\n"
     "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
     "No. of Data Rows : 1402\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
     "Note: Transient op finished successfully\n"),
])
def test_unrescued_op_fails(tmp_path, old, new):
    path = tmp_path / "run.log"
    assert old in RESCUED
    path.write_text(RESCUED.replace(old, new))
    with pytest.raises(BenchDataError):
        benchdata.check_log_rescued(str(path))
