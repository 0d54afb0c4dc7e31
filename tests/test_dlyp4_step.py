# ==============================================================================
# test_dlyp4_step.py  swing, VBN kick and headroom through code steps
# ==============================================================================

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy
import pytest

import bench_cases
from uvtau import headroom

SWITCH = "q.x1.xqsw1.qnpn13g2"
LOAD   = "n.x1.xmps10.nsg13_hv_pmos"
STEP_UP, STEP_DOWN, STOP = 200e-9, 300e-9, 360e-9
CASES  = bench_cases.CASES


@pytest.fixture(scope="module")
def step(root):
    spec = importlib.util.spec_from_file_location("dlyp4_step",
                                                  os.path.join(root, "benches", "dlyp4_step.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def limits(root):
    """Bound of each dlyp4_step row in the project's configuration."""
    with open(os.path.join(root, "signoff", "uvtau.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"]: row.get("min", row.get("max"))
            for row in rows if row["figure"].startswith("dlyp4_step.")}


# ---- a small run -------------------------------------------------------------

def ramp(time, start, length, first, last):
    """A straight edge from first to last that starts at start."""
    return first + (last - first) * numpy.clip((time - start) / length, 0.0, 1.0)


def small_run(cells=("x1", "x2"), edge=1.25e-9):
    """Two cells at 0.40 V, code steps at 200 and 300 ns, XB edges of `edge`."""
    time = numpy.linspace(0.0, STOP, 3601)
    code = (ramp(time, STEP_UP - 50e-12, 100e-12, 0, 1)
            - ramp(time, STEP_DOWN - 50e-12, 100e-12, 0, 1))
    raw = {"time": time, "v(code)": code, "v(vbn)": numpy.full_like(time, 1.2165),
           "v(vbp)": numpy.full_like(time, 2.0338)}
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


def test_a_run_that_starts_settled_passes(step):
    raw = small_run()
    raw["v(vbp)"] = raw["v(vbp)"] + numpy.where(raw["time"] > STEP_UP, 0.06, 0.0)
    step.settled_start(raw, step.step_times(raw), ("x1", "x2"))


@pytest.mark.parametrize("name", ["v(vbn)", "v(vbp)", "v(x2.cn)"])
def test_a_run_that_moves_before_the_first_step_fails(step, name):
    # as after an operating point that did not converge
    raw = small_run()
    raw[name] = raw[name] + ramp(raw["time"], 50e-9, 100e-9, 0.0, 0.2e-3)
    with pytest.raises(step.StepError, match="before the first step"):
        step.settled_start(raw, step.step_times(raw), ("x1", "x2"))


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
def test_swing_error_either_side_of_five_percent(step, limits, swing, passes):
    raw = small_run()
    set_swing(raw, "x1", STEP_UP + 5e-9, swing)
    error, worst = step.swing_error(step.swings(raw, step.step_times(raw), ("x1", "x2")))
    assert error == pytest.approx(abs(swing - 0.40) / 0.40 * 100, abs=1e-6)
    assert limits["dlyp4_step.swing_error_pct"] == 5
    assert (error <= limits["dlyp4_step.swing_error_pct"]) == passes
    assert worst == ("up", "x1")


@pytest.mark.parametrize("first, second", [(0.388, 0.416), (0.416, 0.388)])
def test_worst_swing_is_taken_in_either_order(step, first, second):
    raw = small_run()
    set_swing(raw, "x1", STEP_DOWN + 5e-9, first)
    set_swing(raw, "x2", STEP_DOWN + 5e-9, second)
    error, worst = step.swing_error(step.swings(raw, step.step_times(raw), ("x1", "x2")))
    assert error == pytest.approx(4.0)
    assert worst == ("down", "x2" if second > first else "x1")


@pytest.mark.parametrize("up, down", [(0.412, 0.386), (0.386, 0.412)])
def test_worst_swing_step_is_taken_in_either_order(step, up, down):
    raw = small_run()
    set_swing(raw, "x1", STEP_UP + 5e-9, up)
    set_swing(raw, "x1", STEP_DOWN + 5e-9, down)
    error, worst = step.swing_error(step.swings(raw, step.step_times(raw), ("x1", "x2")))
    assert error == pytest.approx(3.5)
    assert worst == ("down" if abs(down - 0.40) > abs(up - 0.40) else "up", "x1")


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


# ---- least swing -------------------------------------------------------------

@pytest.mark.parametrize("swing, passes", [(0.2999, False), (0.3001, True)])
def test_least_swing_either_side_of_the_limit(step, limits, swing, passes):
    raw = small_run()
    set_swing(raw, "x2", STEP_UP + 1e-9, swing)
    value, key = step.least_swing(step.least_swings(raw, step.step_times(raw), ("x1", "x2")))
    assert value == pytest.approx(swing)
    assert key == ("up", "x2")
    assert limits["dlyp4_step.least_swing_v"] == 0.30
    assert (value >= limits["dlyp4_step.least_swing_v"]) == passes


@pytest.mark.parametrize("first, second", [(0.33, 0.35), (0.35, 0.33)])
def test_least_swing_stage_is_taken_in_either_order(step, first, second):
    raw = small_run()
    set_swing(raw, "x1", STEP_DOWN + 1.2e-9, first)
    set_swing(raw, "x2", STEP_DOWN + 1.2e-9, second)
    least = step.least_swings(raw, step.step_times(raw), ("x1", "x2"))
    value, key = step.least_swing(least)
    assert value == pytest.approx(0.33)
    assert key == ("down", "x1" if first < second else "x2")
    assert least[key][1] == pytest.approx(STEP_DOWN + 1.2e-9)


@pytest.mark.parametrize("up, down", [(0.33, 0.35), (0.35, 0.33)])
def test_least_swing_step_is_taken_in_either_order(step, up, down):
    raw = small_run()
    set_swing(raw, "x1", STEP_UP + 0.8e-9, up)
    set_swing(raw, "x1", STEP_DOWN + 0.8e-9, down)
    value, key = step.least_swing(step.least_swings(raw, step.step_times(raw), ("x1", "x2")))
    assert value == pytest.approx(0.33)
    assert key == ("up" if up < down else "down", "x1")


def test_least_swing_leaves_out_the_time_before_the_first_step(step):
    raw = small_run()
    set_swing(raw, "x1", STEP_UP - 10e-9, 0.05)
    set_swing(raw, "x1", STEP_UP + 1e-9, 0.36)
    value, key = step.least_swing(step.least_swings(raw, step.step_times(raw), ("x1",)))
    assert value == pytest.approx(0.36)


# ---- VBN kick ----------------------------------------------------------------

def set_bias(raw, moment, excursion):
    raw["v(vbn)"] = numpy.where(numpy.isclose(raw["time"], moment, atol=1e-12),
                                1.2165 + excursion, raw["v(vbn)"])


@pytest.mark.parametrize("dip, peak", [(-5e-3, 3e-3), (-3e-3, 5e-3)])
def test_kick_is_the_largest_excursion_of_either_sign(step, dip, peak):
    raw = small_run()
    set_bias(raw, STEP_UP + 0.9e-9, dip)
    set_bias(raw, STEP_UP + 1.4e-9, peak)
    kicks = step.kicks(raw, step.step_times(raw))
    excursion, moment, settled = kicks["up"]
    larger = dip if abs(dip) > abs(peak) else peak
    assert excursion == pytest.approx(larger)
    assert moment == pytest.approx(STEP_UP + (0.9e-9 if larger == dip else 1.4e-9))
    assert settled == pytest.approx(1.2165)
    assert kicks["down"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("up, down", [(-7e-3, 4e-3), (4e-3, -7e-3)])
def test_kick_of_each_step_is_its_own(step, up, down):
    raw = small_run()
    set_bias(raw, STEP_UP + 1e-9, up)
    set_bias(raw, STEP_DOWN + 1e-9, down)
    kicks = step.kicks(raw, step.step_times(raw))
    assert kicks["up"][0] == pytest.approx(up)
    assert kicks["down"][0] == pytest.approx(down)


def test_kick_is_taken_from_the_level_before_the_step(step):
    # a level that drifts 2 mV before the step is the settled value, not 1.2165 V
    raw = small_run()
    raw["v(vbn)"] = raw["v(vbn)"] + numpy.where(raw["time"] > STEP_UP - 5e-9, 2e-3, 0.0)
    set_bias(raw, STEP_UP + 1e-9, 2e-3 - 4e-3)
    excursion, _, settled = step.kicks(raw, step.step_times(raw))["up"]
    assert settled == pytest.approx(1.2185)
    assert excursion == pytest.approx(-4e-3)


def test_missing_bias_vector_fails(step):
    raw = small_run()
    del raw["v(vbn)"]
    with pytest.raises(step.StepError, match="no vector v\\(vbn\\)"):
        step.kicks(raw, step.step_times(raw))


# ---- XB and XT edges ---------------------------------------------------------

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


@pytest.mark.parametrize("length", [0.99e-9, 1.01e-9])
def test_xt_edge_is_timed_as_the_xb_edge(step, length):
    raw = small_run()
    time = raw["time"]
    for bit in range(4):
        raw[f"v(x1.xt{bit})"] = (ramp(time, STEP_UP, length / 0.8, 0.75, 3.3)
                                 + ramp(time, STEP_DOWN, length / 0.8, 0.0, -2.55))
    edges = step.xb_edges(raw, step.step_times(raw), ("x1",), drive="xt")
    assert len(edges) == 8
    for value in edges.values():
        assert value == pytest.approx(length, rel=2e-3)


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
def test_vbc_just_either_side_of_the_limit_during_a_step(step, limits, vbc, violations):
    listing, raw, table = headroom_run(STEP_UP + 1e-9, vbc)
    result = judge(step, listing, raw, table)
    assert result["violations"] == violations
    assert limits["dlyp4_step.violations"] == 0
    assert (result["violations"] <= limits["dlyp4_step.violations"]) == (violations == 0)
    value, device, place = result["step_vbc"]
    assert value == pytest.approx(vbc)
    assert device == SWITCH and place.startswith("step up")


@pytest.mark.parametrize("vgs, violations", [(3.31, 1), (3.29, 0), (3.300002, 1), (3.3, 0)])
def test_gate_just_either_side_of_the_limit_during_a_step(step, vgs, violations):
    listing, raw, table = headroom_run(None, 0.0)
    raw["v(g1)"] = numpy.where(numpy.isclose(raw["time"], STEP_DOWN + 2e-9, atol=1e-12),
                               3.3 - vgs, raw["v(g1)"])
    result = judge(step, listing, raw, table)
    assert result["violations"] == violations
    assert result["figures"]["mos_vgs_max"] == pytest.approx(vgs)


def test_time_before_the_first_step_is_not_judged(step):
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


# ---- hand estimates ----------------------------------------------------------

def report_rows(path, title):
    """Fields of the rows under a title line of a cut of step.txt, after
    its column header and up to the next blank line."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = lines.index(title) + 2
    rows = []
    for line in lines[start:]:
        if not line.strip():
            break
        rows.append(line.split())
    return rows


def report_number(path, pattern):
    with open(path) as handle:
        match = re.search(pattern, handle.read())
    assert match, f"{pattern} not in {path}"
    return float(match.group(1))


def gate_widths_on(root, cell, net="VBN"):
    """Total width (um) of the MOS gates on a net of a schematic, and their lengths."""
    width, lengths = 0.0, set()
    with open(os.path.join(root, "cells", f"{cell}.cdl")) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].startswith("M") and fields[2] == net:
                values = dict(field.split("=") for field in fields[6:])
                width += float(values["w"].rstrip("u"))
                lengths.add(values["l"])
    return width, lengths


def test_vbn_kick_against_the_gate_drain_charge_of_the_dac_sources(root):
    # ss, step up, the largest kick of the bench at either corner. At the kick
    # (21.18 ns) the cascodes' sources of x2 to x8 sit below their settled
    # level by nsb 96.5, ns0 153.3, ns1 113.1, ns2 170.9 and ns3 109.6 mV
    # (x1 within 0.5 mV), on sources 12.8, 3.2, 6.4, 12.8 and 25.6 um wide:
    # 7.44 V um a cell, 59.5 V um for the 8 cells.
    # The unit source (3.2 um, l = 0.8 um) has cgd 1.5816 fF, 0.4943 fF/um,
    # and cgg 10.3647 fF, 3.2390 fF/um, from 'show' at the end of the run with
    # the PSP overlap and fringe terms added; the drains pull 29.4 fC from VBN.
    # VBN holds 185.6 um of l = 0.8 um gates in each DLYP4 (both follower
    # tails, the pair tail sources and MVS), 48 um in RBIAS and 4 um in
    # ITAIL_PD: 1536.8 um, 4.98 pF.
    # Estimate 29.4 fC / 4.98 pF = 5.91 mV against the run's 7.03 mV. The
    # follower tails' drains move with the outputs and pull about 2.8 mV more,
    # which VBN's reference diode partly takes back within the nanosecond.
    path = os.path.join(CASES, "dlyp4_step_kick_ss.txt")
    widths = {"nsb": 12.8, "ns0": 3.2, "ns1": 6.4, "ns2": 12.8, "ns3": 25.6}
    rows = report_rows(path, "DAC source drains at the VBN kick of step up")
    assert len(rows) == 8 * len(widths)
    movement = sum(widths[name.split(".")[1]] * (float(kick) - float(settled))
                   for name, settled, kick in rows)
    assert movement == pytest.approx(-59.52, abs=0.01)

    stage, stage_lengths = gate_widths_on(root, "DLYP4")
    bias, bias_lengths = gate_widths_on(root, "RBIAS")
    reference, reference_lengths = gate_widths_on(root, "ITAIL_PD")
    assert (stage, bias, reference) == pytest.approx((185.6, 48.0, 4.0))
    assert stage_lengths | bias_lengths | reference_lengths == {"0.8u"}
    gates = 8 * stage + bias + reference

    # in fF, um, mV and pF, so that every figure is of order one
    unit_width = 3.2
    cgd = report_number(path, r"cgd ([\d.]+) fF") / unit_width
    cgg = report_number(path, r"cgg ([\d.]+) fF") / unit_width
    assert (cgd, cgg) == pytest.approx((0.4943, 3.2390), abs=1e-4)
    charge = cgd * movement
    capacitance = cgg * gates / 1000
    assert charge == pytest.approx(-29.42, abs=0.01)
    assert capacitance == pytest.approx(4.978, abs=0.001)
    estimate = charge / capacitance
    assert estimate == pytest.approx(-5.91, abs=0.01)

    kick = report_number(path, r"step up +settled [\d.]+ V, kick ([-+\d.]+) mV")
    assert kick == pytest.approx(-7.034, abs=1e-3)
    assert 0.7 < kick / estimate < 1.5


def test_least_swing_against_four_units_in_the_enabled_load():
    # tt, step down, the least swing of the bench at either corner: 0.3340 V
    # at x1, 121.107 ns. The steered branches are out by then (MCB carries
    # 311 uA and MON0 to MON3 nothing), so the pair runs on its 4 base units,
    # 306.26 uA through MCB settled. On the low collector CN the base load
    # group carries 235.45 uA and group 3 (8 units), still partly on,
    # 54.53 uA, at a drop of 3.3 - 3.00556 = 0.29444 V: the enabled load is
    # 289.99 uA / 0.29444 V = 984.9 uS, 5.19 units of the 189.6 uS that one
    # unit had settled at code 15. Four units of current in it drop
    # 306.26 uA / 984.9 uS = 0.311 V against the run's 0.334 V; CP stands
    # 40 mV above VDD at that instant, lifted by its own load switches turning
    # off, which makes up the difference.
    # in V, uA and uS
    path = os.path.join(CASES, "dlyp4_step_least_tt.txt")
    rows = {name: (float(settled), float(least))
            for name, settled, least in report_rows(path, "x1 at its least swing in step down")}
    current = {name[len("i(@n.x1.x"):].split(".")[0]: (settled * 1e6, least * 1e6)
               for name, (settled, least) in rows.items() if name.startswith("i(")}
    drop = rows["v(vdd)"][1] - rows["v(x1.cn)"][1]
    assert drop == pytest.approx(0.29444, abs=1e-5)

    loads = sum(current[device][1] for device in ("mps1b", "mps10", "mps11", "mps12", "mps13"))
    assert loads == pytest.approx(289.99, abs=0.01)
    enabled = loads / drop
    assert enabled == pytest.approx(984.9, abs=0.1)
    settled_drop = rows["v(vdd)"][0] - rows["v(x1.cn)"][0]
    unit = current["mps1b"][0] / 4 / settled_drop
    assert unit == pytest.approx(189.6, abs=0.1)
    assert enabled / unit == pytest.approx(5.19, abs=0.01)

    assert max(current[f"mon{bit}"][1] for bit in range(4)) < 1e-3
    four_units = current["mcb"][0]
    assert four_units == pytest.approx(306.26, abs=0.01)
    estimate = four_units / enabled
    assert estimate == pytest.approx(0.311, abs=1e-3)

    least = report_number(path, r"least swing ([\d.]+) V at step down, x1")
    assert least == pytest.approx(0.3340, abs=1e-4)
    assert 0.7 < least / estimate < 1.5
