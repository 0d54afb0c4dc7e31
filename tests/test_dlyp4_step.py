# ==============================================================================
# test_dlyp4_step.py  code-step swing, XB edges and headroom of the step bench
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys

import numpy
import pytest

import bench_cases
from uvtau import headroom

SWITCH = "q.x1.xqsw1.qnpn13g2"
LOAD   = "n.x1.xmps10.nsg13_hv_pmos"
STEP_UP, STEP_DOWN, STOP = 200e-9, 300e-9, 360e-9


@pytest.fixture(scope="module")
def step(root):
    spec = importlib.util.spec_from_file_location("dlyp4_step",
                                                  os.path.join(root, "benches", "dlyp4_step.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- a small run -------------------------------------------------------------

def ramp(time, start, length, first, last):
    """A straight edge from first to last that starts at start."""
    return first + (last - first) * numpy.clip((time - start) / length, 0.0, 1.0)


def small_run(cells=("x1", "x2"), edge=1.25e-9):
    """Two cells at 0.40 V, code steps at 150 and 250 ns, XB edges of `edge`."""
    time = numpy.linspace(0.0, STOP, 3601)
    code = (ramp(time, STEP_UP - 50e-12, 100e-12, 0, 1)
            - ramp(time, STEP_DOWN - 50e-12, 100e-12, 0, 1))
    raw = {"time": time, "v(code)": code}
    for cell in cells:
        raw[f"v({cell}.cp)"] = numpy.full_like(time, 3.3)
        raw[f"v({cell}.cn)"] = numpy.full_like(time, 2.9)
        for bit in range(4):
            raw[f"v({cell}.xb{bit})"] = (ramp(time, STEP_UP, edge, 3.3, 0.0)
                                         + ramp(time, STEP_DOWN, edge, 0.0, 3.3))
    return raw


def set_swing(raw, cell, moment, value):
    """Swing of one cell at one moment, the rest at 0.40 V."""
    raw[f"v({cell}.cn)"] = numpy.where(numpy.isclose(raw["time"], moment, atol=1e-12),
                                       3.3 - value, raw[f"v({cell}.cn)"])


# ---- code steps --------------------------------------------------------------

def test_steps_are_found_half_way_up_the_code(step):
    steps = step.step_times(small_run())
    assert steps["up"] == pytest.approx(STEP_UP, abs=1e-13)
    assert steps["down"] == pytest.approx(STEP_DOWN, abs=1e-13)


def test_windows_run_from_each_step_to_the_next_or_the_end(step):
    raw = small_run()
    parts = step.windows(raw, step.step_times(raw))
    assert [label for label, _, _ in parts] == ["step up", "step down"]
    assert parts[0][1] == pytest.approx(STEP_UP) and parts[0][2] == pytest.approx(STEP_DOWN)
    assert parts[1][2] == pytest.approx(STOP)


def test_a_third_code_change_fails(step):
    raw = small_run()
    raw["v(code)"] = raw["v(code)"] + ramp(raw["time"], 310e-9, 100e-12, 0, 1)
    with pytest.raises(step.StepError, match="3 times"):
        step.step_times(raw)


def test_a_step_down_first_fails(step):
    raw = small_run()
    raw["v(code)"] = 1.0 - raw["v(code)"]
    with pytest.raises(step.StepError, match="wrong way"):
        step.step_times(raw)


def test_missing_code_vector_fails(step):
    raw = small_run()
    del raw["v(code)"]
    with pytest.raises(step.StepError, match="no vector v\\(code\\)"):
        step.step_times(raw)


# ---- swing -------------------------------------------------------------------

def test_swing_is_read_five_ns_after_each_step(step):
    raw = small_run()
    set_swing(raw, "x2", STEP_UP + 5e-9, 0.39)
    set_swing(raw, "x1", STEP_DOWN + 5e-9, 0.41)
    values = step.swings(raw, step.step_times(raw), ("x1", "x2"))
    assert values[("up", "x1")] == pytest.approx(0.40)
    assert values[("up", "x2")] == pytest.approx(0.39)
    assert values[("down", "x1")] == pytest.approx(0.41)


@pytest.mark.parametrize("swing, passes", [(0.4201, False), (0.4199, True),
                                           (0.3799, False), (0.3801, True)])
def test_swing_error_either_side_of_five_percent(step, swing, passes):
    raw = small_run()
    set_swing(raw, "x1", STEP_UP + 5e-9, swing)
    error, worst = step.swing_error(step.swings(raw, step.step_times(raw), ("x1", "x2")))
    assert error == pytest.approx(abs(swing - 0.40) / 0.40 * 100, abs=1e-6)
    assert (error <= 5) == passes
    assert worst == ("up", "x1")


@pytest.mark.parametrize("first, second", [(0.388, 0.416), (0.416, 0.388)])
def test_worst_swing_is_taken_in_either_order(step, first, second):
    raw = small_run()
    set_swing(raw, "x1", STEP_DOWN + 5e-9, first)
    set_swing(raw, "x2", STEP_DOWN + 5e-9, second)
    error, worst = step.swing_error(step.swings(raw, step.step_times(raw), ("x1", "x2")))
    assert error == pytest.approx(4.0)
    assert worst == ("down", "x2" if second > first else "x1")


def test_swings_come_back_within_five_percent(step):
    raw = small_run()
    time = raw["time"]
    late = (time > STEP_UP) & (time < STEP_UP + 12e-9)
    raw["v(x2.cn)"] = numpy.where(late, 3.3 - 0.43, raw["v(x2.cn)"])
    raw["v(x1.cn)"] = numpy.where(time > STEP_DOWN + 1e-9, 3.3 - 0.37, raw["v(x1.cn)"])
    recovery = step.back_within(raw, step.step_times(raw), ("x1", "x2"))
    assert recovery["up"] == pytest.approx(12e-9, abs=0.2e-9)
    assert recovery["down"] is None


def test_run_ending_before_the_swing_is_read_fails(step):
    raw = small_run()
    keep = raw["time"] <= STEP_DOWN + 4e-9
    raw = {name: values[keep] for name, values in raw.items()}
    with pytest.raises(step.StepError, match="ends before"):
        step.swings(raw, step.step_times(raw), ("x1",))


def test_missing_collector_fails(step):
    raw = small_run()
    del raw["v(x2.cn)"]
    with pytest.raises(step.StepError, match="x2.cn"):
        step.swings(raw, step.step_times(raw), ("x1", "x2"))


# ---- XB edges ----------------------------------------------------------------

@pytest.mark.parametrize("length", [0.99e-9, 1.01e-9])
def test_xb_edge_is_timed_from_10_to_90_percent(step, length):
    raw = small_run(edge=length / 0.8)
    edges = step.xb_edges(raw, step.step_times(raw), ("x1",))
    assert len(edges) == 8
    for value in edges.values():
        assert value == pytest.approx(length, rel=2e-3)


@pytest.mark.parametrize("slow, fast", [("x1", "x2"), ("x2", "x1")])
def test_fastest_xb_edge_is_taken_in_either_order(step, slow, fast):
    raw = small_run()
    time = raw["time"]
    raw[f"v({fast}.xb2)"] = (ramp(time, STEP_UP, 1.25e-9, 3.3, 0.0)
                             + ramp(time, STEP_DOWN, 0.5e-9, 0.0, 3.3))
    edges = step.xb_edges(raw, step.step_times(raw), ("x1", "x2"))
    fastest = min(edges, key=edges.get)
    assert fastest == ("down", fast, 2)
    assert edges[fastest] == pytest.approx(0.4e-9, rel=1e-2)


def test_xb_edge_levels_come_from_before_the_step(step):
    # an overshoot of 0.6 V at the D edge does not move the 10 % level
    raw = small_run()
    time = raw["time"]
    kick = numpy.isclose(time, STEP_UP, atol=1e-12)
    raw["v(x1.xb0)"] = numpy.where(kick, 3.9, raw["v(x1.xb0)"])
    edges = step.xb_edges(raw, step.step_times(raw), ("x1",))
    assert edges[("up", "x1", 0)] == pytest.approx(1.0e-9, rel=2e-3)


def test_stuck_xb_fails(step):
    raw = small_run()
    raw["v(x1.xb3)"] = numpy.full_like(raw["time"], 3.3)
    with pytest.raises(step.StepError, match="no edge"):
        step.xb_edges(raw, step.step_times(raw), ("x1",))


# ---- headroom through the steps ----------------------------------------------

def headroom_run(vbc_at, vbc):
    """One conducting switch with one MOS, Vbc set at one moment."""
    raw = small_run(("x1",))
    time = raw["time"]
    flat = numpy.ones_like(time)
    raw.update({"v(c1)": 2.9 * flat, "v(b1)": 2.45 * flat, "v(e1)": 1.6 * flat,
                "v(g1)": 1.0 * flat, "v(d1)": 3.0 * flat, "v(vdd)": 3.3 * flat,
                f"i(@{SWITCH}[ic])": 1e-3 * flat})
    if vbc_at is not None:
        raw["v(b1)"] = numpy.where(numpy.isclose(time, vbc_at, atol=1e-12), 2.9 + vbc, raw["v(b1)"])
    listing = {SWITCH: {"nodes": ["c1", "b1", "e1", "0", "t1"], "model": "npn13g2_nx_vbic"},
               LOAD:   {"nodes": ["d1", "g1", "vdd", "vdd"], "model": "sg13g2_hv_pmos_psp"}}
    table = headroom.base_ratio_table([-2.0, 5.0], [2e-6, 2e-6], [1e-3, 1e-3])
    return listing, raw, table


def judge(step, listing, raw, table):
    return step.judge_steps(listing, raw, table, step.step_times(raw), ("x1",))


@pytest.mark.parametrize("vbc, violations", [(0.41, 1), (0.39, 0)])
def test_vbc_just_either_side_of_the_limit_during_a_step(step, vbc, violations):
    listing, raw, table = headroom_run(STEP_UP + 1e-9, vbc)
    result = judge(step, listing, raw, table)
    assert result["violations"] == violations
    value, device, place = result["step_vbc"]
    assert value == pytest.approx(vbc)
    assert device == SWITCH and place.startswith("step up")


@pytest.mark.parametrize("vgs, violations", [(3.31, 1), (3.29, 0)])
def test_gate_just_either_side_of_the_limit_during_a_step(step, vgs, violations):
    listing, raw, table = headroom_run(None, 0.0)
    raw["v(g1)"] = numpy.where(numpy.isclose(raw["time"], STEP_DOWN + 2e-9, atol=1e-12),
                               3.3 - vgs, raw["v(g1)"])
    result = judge(step, listing, raw, table)
    assert result["violations"] == violations
    assert result["figures"]["mos_vgs_max"] == pytest.approx(vgs)


def test_power_up_before_the_first_step_is_left_to_the_headroom_bench(step):
    listing, raw, table = headroom_run(100e-9, 0.45)
    result = judge(step, listing, raw, table)
    assert result["violations"] == 0
    assert result["step_vbc"][0] == pytest.approx(-0.45)


@pytest.mark.parametrize("up, down", [(0.30, 0.35), (0.35, 0.30)])
def test_worst_step_vbc_is_taken_in_either_order(step, up, down):
    listing, raw, table = headroom_run(STEP_UP + 1e-9, up)
    raw["v(b1)"] = numpy.where(numpy.isclose(raw["time"], STEP_DOWN + 1e-9, atol=1e-12),
                               2.9 + down, raw["v(b1)"])
    value, _, place = judge(step, listing, raw, table)["step_vbc"]
    assert value == pytest.approx(0.35)
    assert place.startswith("step up" if up > down else "step down")


@pytest.mark.parametrize("fraction, violations", [(0.09, 0), (0.11, 1)])
def test_branch_is_the_settled_current_before_the_steps(step, fraction, violations):
    # 1 mA settled before both steps; a Vce of 2.1 V counts only above 0.1 mA
    listing, raw, table = headroom_run(None, 0.0)
    time = raw["time"]
    moment = numpy.isclose(time, STEP_UP + 3e-9, atol=1e-12)
    raw[f"i(@{SWITCH}[ic])"] = numpy.where(moment, fraction * 1e-3, raw[f"i(@{SWITCH}[ic])"])
    raw["v(e1)"] = numpy.where(moment, 2.9 - 2.1, raw["v(e1)"])
    assert judge(step, listing, raw, table)["violations"] == violations


def test_missing_collector_current_fails(step):
    listing, raw, table = headroom_run(None, 0.0)
    del raw[f"i(@{SWITCH}[ic])"]
    with pytest.raises(step.StepError, match="no vector"):
        judge(step, listing, raw, table)


def test_supply_off_at_a_step_fails(step):
    raw = small_run()
    raw["v(vdd)"] = numpy.where(raw["time"] < 250e-9, 3.3, 0.0)
    with pytest.raises(step.StepError, match="step down: vdd is 0.0000 V"):
        step.settled_supply(raw, step.step_times(raw), 3.3)


# ---- post script -------------------------------------------------------------

def post(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3")
    return subprocess.run([sys.executable, os.path.join(root, "benches", "dlyp4_step.py")],
                          env=environment, capture_output=True, text=True)


def run_folder(root, folder):
    """A run folder with a clean log and a listing, from the DLYE_X1 swing case."""
    case = os.path.join(root, "tests", "cases", "swing_tt")
    for name in ("listing.txt", "run.log", "run.sp"):
        shutil.copy(os.path.join(case, name), folder)


def test_post_script_fails_on_an_empty_run_folder(root, tmp_path):
    result = post(root, tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "swing_error_pct" not in result.stdout


def test_post_script_fails_on_a_truncated_raw_file(root, tmp_path):
    run_folder(root, tmp_path)
    bench_cases.truncated_raw(os.path.join(tmp_path, "tran.raw"))
    result = post(root, tmp_path)
    assert result.returncode == 1
    assert "tran.raw" in result.stderr
    assert "violations" not in result.stdout


def test_post_script_fails_on_an_ngspice_error(root, tmp_path):
    run_folder(root, tmp_path)
    shutil.copy(os.path.join(root, "tests", "cases", "dlyp4_step_error.txt"),
                os.path.join(tmp_path, "run.log"))
    result = post(root, tmp_path)
    assert result.returncode == 1
    assert "timestep too small" in result.stderr.lower()
    assert result.stdout == ""
