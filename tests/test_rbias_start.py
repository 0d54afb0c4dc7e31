# ==============================================================================
# test_rbias_start.py  RBIAS start-up settling post script
# ==============================================================================

import math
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
import rbias_start  # noqa: E402

CASE = "rbias_start_tt"
FINAL, TAU, SUPPLY = 0.40, 50e-9, 3.3
# hold on, release, hold back on: the deck's timeline in ns
RELEASES = ((50, 950, 1600), (1600, 2500, 3100))
STOP = 3100e-9


def settle_time(start):
    """Exact time at which FINAL + start exp(-t / TAU) enters the 5 % band."""
    return TAU * math.log(abs(start) / (0.05 * FINAL)) if abs(start) > 0.05 * FINAL else 0.0


def waveforms(starts, rails=(1.0, 0.0), finals=(FINAL, FINAL), bias_ends=(1.7171, 1.7171),
              held_swing=0.8, supply=SUPPLY):
    """Supply, hold, VBP and swing of a run whose releases settle exponentially."""
    time = numpy.round(numpy.linspace(0, STOP, 6201), 15)
    grip = numpy.zeros_like(time)
    bias = numpy.full_like(time, bias_ends[0])
    swing = numpy.full_like(time, finals[0])
    for (on, off, back), start, rail, final, end in zip(RELEASES, starts, rails, finals,
                                                       bias_ends):
        hold = (time >= on * 1e-9) & (time <= off * 1e-9)
        grip[hold] = 1.0
        bias[hold] = rail * supply
        swing[hold] = held_swing
        after = (time > off * 1e-9) & ((time < back * 1e-9) | (time == STOP))
        since = time[after] - off * 1e-9
        swing[after] = final + start * numpy.exp(-since / TAU)
        bias[after] = end + (rail * supply - end) * numpy.exp(-since / TAU)
    return {"time": time, "v(vdd)": numpy.full_like(time, supply), "v(vbp)": bias,
            "v(grip)": grip, "v(x1.cp)": numpy.full_like(time, 3.2994),
            "v(x1.cn)": 3.2994 - swing}


def synthetic_case(folder, starts, **change):
    os.makedirs(folder)
    shutil.copy(os.path.join(cases.CASES, CASE, "run.log"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("* synthetic run\ntran 1n 3100n\n")
    cases.write_raw(os.path.join(folder, "start.raw"), waveforms(starts, **change))
    return folder


def measure(folder):
    return rbias_start.measure(folder, SUPPLY)


# ---- tt run ------------------------------------------------------------------

def test_case_by_hand(tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))
    raw = benchdata.read_raw(os.path.join(folder, "start.raw"))
    time = raw["time"]
    swing = raw["v(x1.cp)"] - raw["v(x1.cn)"]
    figures = measure(folder)
    for rail, (release, back) in (("vdd", (950e-9, 1600e-9)), ("vss", (2500e-9, 3100e-9))):
        window = numpy.flatnonzero((time > release + 1e-12) & (time < back - 1e-12))
        final = swing[window[-1]]
        last = window[numpy.abs(swing[window] - final) > 0.05 * final][-1]
        settle = figures[f"settle_{rail}_ns"] * 1e-9 + release
        assert time[last] < settle <= time[last + 1]
    assert figures["settle_ns"] == max(figures["settle_vdd_ns"], figures["settle_vss_ns"])
    assert figures["settle_ns"] == pytest.approx(128.4, abs=0.1)
    assert figures["swing_final_v"] == pytest.approx(0.40014, abs=1e-5)


# ---- synthetic runs ----------------------------------------------------------

@pytest.mark.parametrize("target", [199e-9, 201e-9])
def test_settling_just_past_the_limit(tmp_path, target):
    start = -0.05 * FINAL * math.exp(target / TAU)
    figures = measure(synthetic_case(str(tmp_path / "run"), (0.01, start)))
    assert figures["settle_ns"] == pytest.approx(target * 1e9, abs=0.2)
    assert (figures["settle_ns"] <= 200) == (target <= 200e-9)


@pytest.mark.parametrize("first, second", [(0.8, -0.3), (-0.3, 0.8)])
def test_later_release_in_either_order(tmp_path, first, second):
    figures = measure(synthetic_case(str(tmp_path / "run"), (first, second)))
    assert figures["settle_ns"] == pytest.approx(settle_time(0.8) * 1e9, abs=0.2)
    assert figures["settle_vdd_ns"] == pytest.approx(settle_time(first) * 1e9, abs=0.2)
    assert figures["settle_vss_ns"] == pytest.approx(settle_time(second) * 1e9, abs=0.2)


def test_rails_in_the_other_order(tmp_path):
    folder = synthetic_case(str(tmp_path / "run"), (0.8, -0.3), rails=(0.0, 1.0))
    figures = measure(folder)
    assert figures["settle_vss_ns"] == pytest.approx(settle_time(0.8) * 1e9, abs=0.2)
    assert figures["settle_vdd_ns"] == pytest.approx(settle_time(-0.3) * 1e9, abs=0.2)


def test_release_inside_the_band_settles_at_zero(tmp_path):
    folder = synthetic_case(str(tmp_path / "run"), (0.01, -0.01), held_swing=0.405)
    assert measure(folder)["settle_ns"] == 0


@pytest.mark.parametrize("change, message", [
    (dict(finals=(0.40, 0.41)), "stuck"),
    (dict(bias_ends=(1.7171, 1.5)), "stuck"),
    (dict(rails=(1.0, 0.5)), "not held at a rail"),
    (dict(rails=(0.0, 0.0)), "twice"),
    (dict(supply=3.0), "supply"),
    (dict(finals=(-0.40, -0.40)), "ends at"),
])
def test_inconsistent_runs_fail(tmp_path, change, message):
    with pytest.raises(BenchDataError, match=message):
        measure(synthetic_case(str(tmp_path / "run"), (0.3, -0.3), **change))


def drifting(vectors):
    late = vectors["time"] > 2600e-9
    vectors["v(x1.cn)"][late] -= 0.02 * (vectors["time"][late] - 2600e-9) / 500e-9


def ringing(vectors):
    late = vectors["time"] > 2500e-9
    vectors["v(x1.cn)"][late] += 0.01 * numpy.sin(2 * math.pi * vectors["time"][late] / 40e-9)


def one_release(vectors):
    vectors["v(grip)"][vectors["time"] > 1500e-9] = 0.0


def three_releases(vectors):
    time = vectors["time"]
    vectors["v(grip)"][(time > 1200e-9) & (time < 1210e-9)] = 1.0


@pytest.mark.parametrize("change, message", [
    (drifting, "no final value"),
    (ringing, "no final value"),
    (one_release, "1 releases"),
    (three_releases, "3 releases"),
])
def test_broken_waveforms_fail(tmp_path, change, message):
    folder = synthetic_case(str(tmp_path / "run"), (0.3, -0.3))
    cases.rewrite(os.path.join(folder, "start.raw"), change)
    with pytest.raises(BenchDataError, match=message):
        measure(folder)


def test_unsettled_hold_fails(tmp_path):
    folder = synthetic_case(str(tmp_path / "run"), (0.3, -0.3))

    def creep(vectors):
        hold = (vectors["time"] > 900e-9) & (vectors["time"] <= 950e-9)
        vectors["v(x1.cn)"][hold] -= 0.1 * (vectors["time"][hold] - 900e-9) / 50e-9
    cases.rewrite(os.path.join(folder, "start.raw"), creep)
    with pytest.raises(BenchDataError, match="hold has not settled"):
        measure(folder)


# ---- broken runs -------------------------------------------------------------

@pytest.mark.parametrize("name", ["start.raw", "run.sp", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = cases.copy_case(CASE, str(tmp_path))
    os.remove(os.path.join(folder, name))
    with pytest.raises(BenchDataError):
        measure(folder)


@pytest.mark.parametrize("name, old, new, message", [
    ("run.sp", "tran 1n 3100n", "tran 1n 3100n\ntran 1n 3100n", "tran lines"),
    ("run.sp", "tran 1n 3100n", "tran 1n 3200n", "transient ends"),
    ("run.log", "No. of Data Rows", "doAnalyses: TRAN:  Timestep too small", "Timestep"),
    ("start.raw", "\tv(x1.cn)\t", "\tv(x2.cn)\t", "no vector"),
    ("start.raw", "\tv(grip)\t", "\tv(hold)\t", "no vector"),
    ("start.raw", "No. Points: ", "No. Points: 1", "expected"),
])
def test_garbled_run_fails(tmp_path, name, old, new, message):
    folder = cases.copy_case(CASE, str(tmp_path))
    cases.edit(os.path.join(folder, name), old, new)
    with pytest.raises(BenchDataError, match=message):
        measure(folder)


def test_post_script_exit_status(root, tmp_path):
    script = os.path.join(root, "benches", "rbias_start.py")
    base = dict(os.environ, SIGNOFF_VDD="3.3")
    folder = cases.copy_case(CASE, str(tmp_path / "good"))
    good = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env=dict(base, SIGNOFF_DIR=folder))
    assert good.returncode == 0 and "settle_ns = 1" in good.stdout
    bad = subprocess.run([sys.executable, script], capture_output=True, text=True,
                         env=dict(base, SIGNOFF_DIR=str(tmp_path)))
    assert bad.returncode == 1 and "settle_ns" not in bad.stdout and "missing" in bad.stderr
