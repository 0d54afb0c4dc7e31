# ==============================================================================
# test_swing_dlyp4.py  DLYP4 swing post script and the run log checks
# ==============================================================================

import os
import shutil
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
CASE = "swing_dlyp4_dc_tt"
EXTRACTED = "swing_dlyp4_tt"
QF = "i(@q.xrbias.xqf.qnpn13g2[ic])"
OHMS = 260 * 7.36 / 2.012 + 35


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
@pytest.mark.parametrize("case", [CASE, EXTRACTED])
def test_reference_resistance_by_hand(case, section, temperature, ohms):
    listing = benchdata.read_listing(os.path.join(cases.CASES, case, "listing.txt"))
    _, resistor = swing_dlyp4.reference(listing)
    model = swing_dlyp4.swing.rppd_model(MODELS, section)
    found = swing_dlyp4.reference_ohms(listing[resistor], resistor, model, temperature)
    assert found == pytest.approx(ohms, rel=1e-9)
    assert ohms == pytest.approx({"res_typ": 986.09, "res_wcs": 1099.39}[section], abs=0.01)


@pytest.mark.parametrize("case, device, resistor, follower", [
    # extracted names: the reference resistor is listed from RF to VDD
    (EXTRACTED, "q.xrbias.x$83.qnpn13g2", "n.xrbias.x$84.nr1", "q.x1.x$194.qnpn13g2"),
    (CASE, "q.xrbias.xqf.qnpn13g2", "n.xrbias.xrref.nr1", "q.x1.xqf2.qnpn13g2"),
])
def test_reference_devices_are_found_by_their_nodes(case, device, resistor, follower):
    listing = benchdata.read_listing(os.path.join(cases.CASES, case, "listing.txt"))
    assert swing_dlyp4.reference(listing) == (device, resistor)
    pair = swing_dlyp4.switch_pair(listing)
    assert (pair["collector"], pair["collector_bar"]) == ("x1.cn", "x1.cp")
    assert pair["follower"] == follower


# ---- tt run ------------------------------------------------------------------

def walk_file(folder, code):
    return os.path.join(folder, f"walk_c{code}.raw")


def state_index(vectors, value):
    return int(numpy.flatnonzero(numpy.abs(vectors["v(walk)"] - value) < 1e-6)[0])


def test_case_by_hand(tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))
    errors = []
    for code in swing_dlyp4.CODES:
        vectors = benchdata.read_raw(walk_file(folder, code))
        for state, value in swing_dlyp4.STATES:
            index = state_index(vectors, value)
            swing = vectors["v(x1.cp)"][index] - vectors["v(x1.cn)"][index]
            swing = swing if state == "a_high" else -swing
            errors.append(abs(swing / (vectors[QF][index] * OHMS) - 1) * 100)
    figures = measure(folder)
    assert figures["error_pct"] == pytest.approx(max(errors), rel=1e-9)
    assert figures["error_pct"] == pytest.approx(1.341, abs=1e-3)
    assert figures["swing_c0_a_high_v"] == pytest.approx(0.40417, abs=1e-5)
    assert figures["swing_c15_a_low_v"] == pytest.approx(0.40304, abs=1e-5)
    assert figures["rref_ohm"] == pytest.approx(OHMS, rel=1e-9)


def set_swings(folder, swings, drop=0.40):
    """Give each code its swing in both states and every point the same drop."""
    for code in swing_dlyp4.CODES:
        def change(vectors):
            vectors[QF][:] = drop / OHMS
            for state, value in swing_dlyp4.STATES:
                index = state_index(vectors, value)
                high = vectors["v(x1.cp)"] if state == "a_high" else vectors["v(x1.cn)"]
                low = vectors["v(x1.cn)"] if state == "a_high" else vectors["v(x1.cp)"]
                high[index] = 3.2995
                low[index] = 3.2995 - swings.get(code, drop)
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


# ---- continuation ------------------------------------------------------------

def test_sweep_that_skips_points_fails(tmp_path):
    # A point solved from one far from it is no continuation.
    folder = cases.copy_case(CASE, str(tmp_path))

    def skip(vectors):
        keep = numpy.ones(vectors["v(walk)"].size, dtype=bool)
        keep[50:99] = False
        for name in vectors:
            vectors[name] = vectors[name][keep]
    cases.rewrite(walk_file(folder, 4), skip)
    with pytest.raises(BenchDataError, match="steps of at most 0.01"):
        measure(folder)


@pytest.mark.parametrize("vector, value", [("v(vdd)", 0.5), ("v(walk)", 0.2)])
def test_sweep_not_from_a_dead_supply_fails(tmp_path, vector, value):
    folder = cases.copy_case(CASE, str(tmp_path))

    def start(vectors):
        vectors[vector][0] = value
    cases.rewrite(walk_file(folder, 0), start)
    with pytest.raises(BenchDataError, match="not from 0 V"):
        measure(folder)


def test_walk_value_held_twice_fails(tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))

    def twice(vectors):
        index = state_index(vectors, 2.0)
        for name in vectors:
            vectors[name] = numpy.append(vectors[name], vectors[name][index])
        vectors["v(walk)"][-2] = 2.0 - 0.5e-6
    cases.rewrite(walk_file(folder, 15), twice)
    with pytest.raises(BenchDataError, match="2 points at walk 2"):
        measure(folder)


def test_transient_op_in_the_log_fails(tmp_path):
    # The run of the case swing_dlyp4_tt reached code 0 by a transient op.
    folder = cases.copy_case(CASE, str(tmp_path))
    shutil.copy(os.path.join(cases.CASES, EXTRACTED, "run.log"), folder)
    with pytest.raises(BenchDataError, match="source stepping failed"):
        measure(folder)


# ---- run that cannot be judged -----------------------------------------------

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
    ("walk_c15.raw", "\tv(walk)\t", "\tv(walks)\t"),
    ("listing.txt", "xrbias.rf xrbias.rb xrbias.ef", "xrbias.rg xrbias.rb xrbias.ef"),
    ("listing.txt", "n.xrbias.xrref.nr1 vdd vss xrbias.rf", "n.xrbias.xrref.nr1 vdd vss xrbias.rg"),
    ("listing.txt", "x1.cp an x1.ep", "x1.cp a x1.ep"),
    ("run.sp", "cornerRES.lib res_typ", "cornerRES.lib res_none"),
    ("run.log", "Note: Dynamic gmin stepping completed", "Error: gmin stepping failed"),
    ("run.log", "Note: Dynamic gmin stepping completed", "Warning: source stepping failed"),
    ("run.log", "Note: Dynamic gmin stepping completed", "Note: Transient op started"),
    ("run.log", "No. of Data Rows : 201", "doAnalyses: DC:  Timestep too small"),
])
def test_garbled_run_fails(tmp_path, name, old, new):
    folder = cases.copy_case(CASE, str(tmp_path))
    cases.edit(os.path.join(folder, name), old, new)
    with pytest.raises(BenchDataError):
        measure(folder)


def test_truncated_walk_fails(tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))
    with open(walk_file(folder, 4)) as handle:
        text = handle.read()
    with open(walk_file(folder, 4), "w") as handle:
        handle.write(text[:len(text) // 2])
    with pytest.raises(BenchDataError, match="walk_c4.raw"):
        measure(folder)


@pytest.mark.parametrize("vector, value, message", [
    ("v(vdd)", 0.0, "supply"),
    ("v(d3)", 1.65, "d3"),
    ("v(d2)", 0.0, "d2"),
    ("v(a)", 2.05, "A - AN"),
    ("v(walk)", 1.995, "0 points at walk 2"),
])
def test_wrong_point_fails(tmp_path, vector, value, message):
    folder = cases.copy_case(CASE, str(tmp_path))

    def change(vectors):
        if vector == "v(walk)":
            vectors[vector][state_index(vectors, 2.0)] = value
        elif vector == "v(a)":
            vectors[vector][state_index(vectors, 1.0)] = value
        else:
            vectors[vector][state_index(vectors, 2.0)] = value
    cases.rewrite(walk_file(folder, 15), change)
    with pytest.raises(BenchDataError, match=message):
        measure(folder)


def test_post_script_exit_status(root, tmp_path):
    script = os.path.join(root, "benches", "swing_dlyp4.py")
    base = dict(os.environ, SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3", PDK_ROOT=PDK_ROOT)
    folder = cases.copy_case(CASE, str(tmp_path / "good"))
    good = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env=dict(base, SIGNOFF_DIR=folder))
    assert good.returncode == 0 and "error_pct = 1.34" in good.stdout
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


def test_converged_log_refuses_a_rescued_op(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RESCUED)
    with pytest.raises(BenchDataError, match="source stepping failed"):
        benchdata.check_log_converged(str(path))
    path.write_text(RESCUED.replace("Warning: source stepping failed\n", ""))
    with pytest.raises(BenchDataError, match="transient op"):
        benchdata.check_log_converged(str(path))


def test_converged_log_passes_gmin_stepping(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "Note: Starting dynamic gmin stepping\n"
                    "Warning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\n"
                    "Note: True gmin stepping completed\n"
                    "No. of Data Rows : 201\n")
    benchdata.check_log_converged(str(path))
