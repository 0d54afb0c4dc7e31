# ==============================================================================
# test_headroom_dlyp4_case.py  headroom_dlyp4 post script on a cut tt run
# ==============================================================================

import importlib.util
import os

import pytest

import bench_cases as cases
from uvtau import benchdata
from uvtau.headroom import HeadroomError

CASE = "headroom_dlyp4_tt"
SOURCE  = "n.x5.xms3.nsg13_hv_nmos"
CASCODE = "n.x5.xmc3.nsg13_hv_nmos"
CASCODE_TWO = "n.x5.xmc2.nsg13_hv_nmos"


@pytest.fixture(scope="module")
def post(root):
    spec = importlib.util.spec_from_file_location("headroom_post",
                                                  os.path.join(root, "benches", "headroom.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure(post, folder):
    return post.measure(folder, "headroom_dlyp4", 3.3)


def shown(folder, state, device):
    rows = benchdata.read_show(os.path.join(folder, f"show_n_{state}.txt"))
    return rows[device]


def set_shown(folder, state, device, row, value):
    """Write one value of a device's column in a show table."""
    path = os.path.join(folder, f"show_n_{state}.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    column = None
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == "device":
            column = fields.index(device) if device in fields else None
        elif column is not None and fields and fields[0] == row:
            fields[column] = repr(value)
            lines[number] = " ".join(fields)
            break
    else:
        raise AssertionError(f"{device} {row} not in {path}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def set_margin(folder, state, device, margin):
    set_shown(folder, state, device, "vds", shown(folder, state, device)["vdss"] + margin)


# ---- tt run ------------------------------------------------------------------

def test_case_by_hand(post, tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))
    result = measure(post, folder)
    assert result["violations"] == 0
    # x5 is at code 15, and its bit-0 branch has the least room at the crossing
    row = shown(folder, "crossing", "n.x5.xmc0.nsg13_hv_nmos")
    value, device, place = result["worst"]["cascode_margin_crossing_min"]
    assert (device, place) == ("n.x5.xmc0.nsg13_hv_nmos", "crossing")
    assert value == pytest.approx(row["vds"] - row["vdss"], abs=1e-9)
    assert value == pytest.approx(0.4370, abs=1e-4)
    assert result["figures"]["tail_margin_crossing_min"] == pytest.approx(0.2063, abs=1e-4)
    assert result["figures"]["cascode_margin_min"] == pytest.approx(0.5888, abs=1e-4)
    assert {device for device, _, _ in result["thermal"]} == {
        f"q.x5.{name}.qnpn13g2" for name in ("xqsw1", "xqsw2", "xqf1", "xqf2", "xqxl")}


@pytest.mark.parametrize("margin, violations", [(-0.001, 1), (0.001, 0)])
def test_cascode_at_the_crossing_just_past_and_inside(post, tmp_path, margin, violations):
    folder = cases.copy_case(CASE, str(tmp_path))
    set_margin(folder, "crossing", CASCODE, margin)
    result = measure(post, folder)
    assert result["figures"]["cascode_margin_crossing_min"] == pytest.approx(margin, abs=1e-9)
    assert result["violations"] == violations


@pytest.mark.parametrize("margin, violations", [(0.149, 1), (0.151, 0)])
def test_source_at_the_crossing_just_past_and_inside(post, tmp_path, margin, violations):
    folder = cases.copy_case(CASE, str(tmp_path))
    set_margin(folder, "crossing", SOURCE, margin)
    result = measure(post, folder)
    assert result["figures"]["tail_margin_crossing_min"] == pytest.approx(margin, abs=1e-9)
    assert result["violations"] == violations
    if violations:
        assert result["breaches"][0][:2] == ("tail_margin_crossing_min", SOURCE)


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_least_cascode_margin_in_either_order(post, tmp_path, first, second):
    folder = cases.copy_case(CASE, str(tmp_path))
    set_margin(folder, "crossing", CASCODE, first)
    set_margin(folder, "crossing", CASCODE_TWO, second)
    value, device, _ = measure(post, folder)["worst"]["cascode_margin_crossing_min"]
    assert value == pytest.approx(0.05, abs=1e-9)
    assert device == (CASCODE if first < second else CASCODE_TWO)


# ---- run that cannot be judged -----------------------------------------------

@pytest.mark.parametrize("name", ["pause_crossing.txt", "show_n_crossing.txt",
                                  "show_q_crossing.txt", "tran.raw", "run.log"])
def test_missing_file_fails(post, tmp_path, name):
    folder = cases.copy_case(CASE, str(tmp_path))
    os.remove(os.path.join(folder, name))
    with pytest.raises(benchdata.BenchDataError, match="missing"):
        measure(post, folder)


def test_pause_away_from_the_crossing_fails(post, tmp_path):
    # the a_high pause holds the inputs at state 0, not at their crossing
    folder = cases.copy_case(CASE, str(tmp_path))
    with open(os.path.join(folder, "pause_a_high.txt")) as handle:
        text = handle.read()
    with open(os.path.join(folder, "pause_crossing.txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(HeadroomError, match="state is 0.0, not 0.5"):
        measure(post, folder)


@pytest.mark.parametrize("name, old, new", [
    ("show_n_crossing.txt", "vdss", "vdsx"),
    ("pause_crossing.txt", "pause_time", "pause"),
    ("run.log", "No. of Data Rows", "Error: no such vector"),
])
def test_garbled_run_fails(post, tmp_path, name, old, new):
    folder = cases.copy_case(CASE, str(tmp_path))
    cases.edit(os.path.join(folder, name), old, new)
    with pytest.raises((HeadroomError, benchdata.BenchDataError)):
        measure(post, folder)


def test_crossing_value_that_is_not_a_number_fails(post, tmp_path):
    folder = cases.copy_case(CASE, str(tmp_path))
    set_shown(folder, "crossing", CASCODE, "vds", float("nan"))
    with pytest.raises(benchdata.BenchDataError, match="not a finite number"):
        measure(post, folder)
