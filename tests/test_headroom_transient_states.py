# ==============================================================================
# test_headroom_transient_states.py  settled states, reference run and report
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys

import numpy
import pytest

import bench_cases
from uvtau import benchdata, headroom
from uvtau.headroom import HeadroomError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
HBT_LIBRARY = os.path.join(MODELS, "cornerHBT.lib")
SWITCH = "q.x1.x$1.qnpn13g2"


@pytest.fixture(scope="module")
def post(root):
    spec = importlib.util.spec_from_file_location("headroom_post",
                                                  os.path.join(root, "benches", "headroom.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def case(root):
    return os.path.join(root, "tests", "cases", "swing_tt")


def deck_header(path, temperature="27.0", hbt="hbt_typ"):
    with open(path, "w") as handle:
        handle.write(f"* run at tt\n.lib {HBT_LIBRARY} {hbt}\n.temp {temperature}\n"
                     ".param vdd=3.3\n.include cells.spice\ntran 1p 200n 0 200p uic\n")


# ---- states held in a transient ----------------------------------------------

def held_raw(vdd=3.3, state=1.0):
    """A supply that comes up and a state control that ends at `state`."""
    time = numpy.array([0.0, 1e-9, 1.79e-7, 2e-9 + 1.79e-7])
    return {"time": time, "v(vdd)": numpy.array([0.0, vdd, vdd, vdd]),
            "v(state)": numpy.array([0.0, 0.0, 0.0, state]), "i(vsup)": numpy.ones(4)}


def test_nodes_are_read_at_the_pause_or_the_end():
    assert headroom.nodes_at(held_raw(), None, "tran.raw") == {"vdd": 3.3, "state": 1.0}
    assert headroom.nodes_at(held_raw(), 1.79e-7 + 0.5e-12, "tran.raw") == {"vdd": 3.3,
                                                                          "state": 0.0}


def test_pause_without_its_point_fails():
    with pytest.raises(HeadroomError, match="no point at 179.0020 ns"):
        headroom.nodes_at(held_raw(), 1.79002e-7, "tran.raw")


def test_raw_without_voltages_fails():
    with pytest.raises(HeadroomError, match="no node voltages"):
        headroom.nodes_at({"time": numpy.zeros(2), "i(vsup)": numpy.zeros(2)}, None, "tran.raw")


@pytest.mark.parametrize("text, message", [
    ("pause_time = 1.790100e-07\n", None),
    ("pause_time = 1.79e-07\nvdd = 3.3\n", "pause_time expected"),
    ("pause_time = nan\n", "not a finite number"),
    ("", "no values"),
])
def test_pause_time_file(tmp_path, text, message):
    path = os.path.join(tmp_path, "pause_a_high.txt")
    with open(path, "w") as handle:
        handle.write(text)
    if message is None:
        assert headroom.pause_time(path) == pytest.approx(1.7901e-7)
    else:
        with pytest.raises((HeadroomError, benchdata.BenchDataError), match=message):
            headroom.pause_time(path)


@pytest.mark.parametrize("vdd, state, message", [
    (3.3, 1.0, None),
    (0.0, 1.0, "vdd is 0.0, not the bench's 3.3 V"),
    (3.3, 0.0, "state is 0.0, not 1"),
])
def test_held_state_at_another_supply_or_control_fails(case, vdd, state, message):
    listing = benchdata.read_listing(os.path.join(case, "listing.txt"))
    arguments = ("a_high", held_raw(vdd, state), None, listing, 3.3)
    if message is None:
        loaded = headroom.load_transient_state(case, *arguments, tables=("q",),
                                               held={"state": 1.0})
        assert loaded["nodes"]["vdd"] == 3.3 and loaded["npn"]
    else:
        with pytest.raises(HeadroomError, match=message):
            headroom.load_transient_state(case, *arguments, tables=("q",), held={"state": 1.0})


def test_held_state_without_its_show_table_fails(case):
    listing = benchdata.read_listing(os.path.join(case, "listing.txt"))
    with pytest.raises(benchdata.BenchDataError, match="show_n_a_high.txt: missing"):
        headroom.load_transient_state(case, "a_high", held_raw(), None, listing, 3.3)


def test_window_keeps_both_ends_and_refuses_a_single_point():
    raw = {"time": numpy.array([0.0, 1.0, 2.0, 3.0]), "v(a)": numpy.array([5.0, 6.0, 7.0, 8.0])}
    part = headroom.window(raw, 1.0, 2.0, "step")
    assert list(part["v(a)"]) == [6.0, 7.0]
    with pytest.raises(HeadroomError, match="fewer than two points"):
        headroom.window(raw, 1.5, 2.5, "step")


# ---- base current table past the Vbc limit -----------------------------------

def saturated_run(vbc):
    """One conducting npn whose base sits vbc above its collector at one point."""
    listing = {SWITCH: {"nodes": ["c", "b", "e", "0", "t"], "model": "npn13g2_nx_vbic"}}
    time = numpy.array([0.0, 1e-9, 2e-9])
    raw = {"time": time, "v(c)": numpy.array([2.9, 2.9 - vbc, 2.9]),
           "v(b)": numpy.full(3, 2.9), "v(e)": numpy.full(3, 2.0),
           f"i(@{SWITCH}[ic])": numpy.full(3, 1e-3)}
    npn, mos = headroom.cell_devices(listing, ("x1",))
    # the table starts at Vcb = -0.3 V, so a Vbc of 0.39 V lies outside it
    table = headroom.base_ratio_table([-0.3, 4.5], [1e-6, 1e-6], [1e-3, 1e-3])
    return npn, raw, table


def test_sample_past_the_vbc_limit_is_left_to_that_rule():
    npn, raw, table = saturated_run(0.41)
    judge = headroom.Judge()
    headroom.judge_transient(judge, npn, {}, raw, {SWITCH: 1e-3}, table)
    assert judge.worst["vbc_max"][0] == pytest.approx(0.41)
    assert list(judge.breaches) == [("vbc_max", SWITCH)]
    assert judge.worst["ib_ratio_min"][0] == pytest.approx(1e-3)


def test_sample_inside_the_vbc_limit_still_needs_the_table():
    npn, raw, table = saturated_run(0.39)
    with pytest.raises(HeadroomError, match="outside the base current table"):
        headroom.judge_transient(headroom.Judge(), npn, {}, raw, {SWITCH: 1e-3}, table)


# ---- reference npn run alone -------------------------------------------------

def test_reference_deck_takes_the_run_corner_and_temperature(tmp_path):
    deck = os.path.join(tmp_path, "run.sp")
    deck_header(deck, temperature="-40", hbt="hbt_wcs")
    text = headroom.reference_deck(deck)
    assert f".lib {HBT_LIBRARY} hbt_wcs\n.temp -40\n" in text
    assert "dc vav_c 1.0 6.0 10m" in text


@pytest.mark.parametrize("header, message", [
    ("* title\n.temp 27\n", "0 cornerHBT.lib lines"),
    (f"* title\n.lib {HBT_LIBRARY} hbt_typ\n", "0 .temp lines"),
    (f"* title\n.lib {HBT_LIBRARY} hbt_typ\n.temp 27\n.temp 125\n", "2 .temp lines"),
])
def test_reference_deck_needs_one_corner_and_one_temperature(tmp_path, header, message):
    deck = os.path.join(tmp_path, "run.sp")
    with open(deck, "w") as handle:
        handle.write(header)
    with pytest.raises(HeadroomError, match=message):
        headroom.reference_deck(deck)


def test_reference_run_gives_the_static_table(tmp_path):
    deck_header(os.path.join(tmp_path, "run.sp"))
    vcb, ratio = headroom.reference_table(str(tmp_path))
    assert vcb[0] == pytest.approx(-0.5) and vcb[-1] == pytest.approx(4.5)
    # forward Ib/Ic near 1/beta at low Vcb, reversed by avalanche at high Vcb
    assert 0 < numpy.interp(0.0, vcb, ratio) < 0.01
    assert numpy.interp(2.0, vcb, ratio) < -0.01


def test_reference_run_with_a_missing_corner_fails(tmp_path):
    deck_header(os.path.join(tmp_path, "run.sp"), hbt="hbt_none")
    with pytest.raises(benchdata.BenchDataError, match="reference/run.log.*section definition"):
        headroom.reference_table(str(tmp_path))


# ---- report ------------------------------------------------------------------

def test_thermal_node_of_every_npn_is_listed(case):
    listing = benchdata.read_listing(os.path.join(case, "listing.txt"))
    states = []
    for name in ("a_high", "a_low"):
        nodes = benchdata.read_print(os.path.join(case, f"op_{name}.txt"))
        states.append({"name": name, "nodes": nodes, "npn": {}, "mos": {}})
    npn, _ = headroom.cell_devices(listing, ("x1", "x2"))
    rows = headroom.thermal_rises(npn, states)
    assert len(rows) == 2 * len(npn) == 16
    assert {device for device, _, _ in rows} == set(npn)
    result = {"worst": {}, "violations": 0, "breaches": [], "thermal": rows}
    text = headroom.describe(result, ambient=125.0)
    for device, state, rise in rows:
        assert f"{device:40s} {state:12s} {rise:8.2f} {125.0 + rise:11.2f}" in text


# ---- post script -------------------------------------------------------------

def test_new_benches_judge_their_cells(post):
    cells, states = post.TRANSIENT_BENCHES["headroom_dlyp4"]
    assert cells == tuple(f"x{index}" for index in range(1, 9))
    assert states["a_high"][0] == "pause_a_high.txt" and states["a_low"][0] == "end"
    cells, states = post.TRANSIENT_BENCHES["headroom_rbias"]
    assert cells == ("xrbias",) and set(states) == {"settled"}


@pytest.mark.parametrize("bench", ["headroom_dlyp4", "headroom_rbias"])
def test_post_script_fails_on_an_empty_run_folder(root, tmp_path, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "headroom.py"), bench],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "violations" not in result.stdout


def test_post_script_fails_on_an_ngspice_error(root, tmp_path, case):
    for name in ("listing.txt", "run.sp"):
        shutil.copy(os.path.join(case, name), tmp_path)
    shutil.copy(os.path.join(root, "tests", "cases", "dlyp4_step_error.txt"),
                os.path.join(tmp_path, "run.log"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "headroom.py"),
                             "headroom_rbias"], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "timestep too small" in result.stderr.lower()
    assert result.stdout == ""


def test_post_script_fails_on_a_truncated_raw_file(root, tmp_path, case):
    for name in ("listing.txt", "run.log"):
        shutil.copy(os.path.join(case, name), tmp_path)
    deck_header(os.path.join(tmp_path, "run.sp"))
    bench_cases.truncated_raw(os.path.join(tmp_path, "tran.raw"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "headroom.py"),
                             "headroom_rbias"], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "tran.raw" in result.stderr
    assert result.stdout == ""
