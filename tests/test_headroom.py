# ==============================================================================
# test_headroom.py  headroom rules at their limits and on a real run
# ==============================================================================

import copy
import os
import subprocess
import sys

import numpy
import pytest

import bench_cases
from uvtau import benchdata, headroom
from uvtau.headroom import HeadroomError

SWITCH   = "q.x1.x$1.qnpn13g2"
FOLLOWER = "q.x1.x$2.qnpn13g2"
TAIL     = "n.x1.x$3.nsg13_hv_nmos"
TAIL_TWO = "n.x1.x$4.nsg13_hv_nmos"
GATE     = "n.x1.x$5.nsg13_hv_nmos"
FIXTURE  = "n.xref.nsg13_hv_pmos"


# ---- a small bench -----------------------------------------------------------

def small_bench():
    """One switch, one follower, two tails, a switch MOS and a fixture PMOS."""
    listing = {
        SWITCH:   {"nodes": ["c1", "b1", "e1", "s", "t1"], "model": "npn13g2_nx_vbic"},
        FOLLOWER: {"nodes": ["vdd", "b2", "e2", "s", "t2"], "model": "npn13g2_nx_vbic"},
        TAIL:     {"nodes": ["e1", "vbn", "0", "0"], "model": "sg13g2_hv_nmos_psp"},
        TAIL_TWO: {"nodes": ["0", "vbn", "e2", "0"], "model": "sg13g2_hv_nmos_psp"},
        GATE:     {"nodes": ["sd", "sg", "ss", "0"], "model": "sg13g2_hv_nmos_psp"},
        FIXTURE:  {"nodes": ["x", "gx", "vdd", "vdd"], "model": "sg13g2_hv_pmos_psp"},
    }
    tails = {"ids": 1e-3, "vds": 1.6, "vdss": 0.4}
    on = {"nodes": {"vdd": 3.3, "c1": 2.9, "b1": 2.45, "e1": 1.6, "b2": 3.29, "e2": 2.45,
                    "t1": 15.0, "t2": 10.0, "vbn": 1.2, "x": 3.3, "gx": -2.0,
                    "sd": 1.0, "sg": 0.0, "ss": 0.0},
          "npn": {SWITCH: {"ic": 1e-3, "ib": 2e-6}, FOLLOWER: {"ic": 1e-3, "ib": 2e-6}},
          "mos": {TAIL: dict(tails), TAIL_TWO: dict(tails, vds=2.0)}}
    off = copy.deepcopy(on)
    off["nodes"].update({"c1": 3.3, "b1": 2.05, "t1": 0.0})
    off["npn"][SWITCH] = {"ic": 1e-9, "ib": 0.0}
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    flat = numpy.ones_like(time)
    raw = {"time": time}
    for node, value in on["nodes"].items():
        raw[f"v({node})"] = value * flat
    raw[f"i(@{SWITCH}[ic])"] = 1e-3 * flat
    raw[f"i(@{FOLLOWER}[ic])"] = 1e-3 * flat
    return {"listing": listing, "states": [dict(on, name="on"), dict(off, name="off")],
            "raw": raw, "table": headroom.base_ratio_table([-2.0, 5.0], [2e-6, 2e-6], [1e-3, 1e-3])}


def run(bench):
    return headroom.evaluate(bench["listing"], bench["states"], bench["raw"], bench["table"],
                             ("x1",))


def set_node(bench, state, node, value):
    bench["states"][state]["nodes"][node] = value


def set_wave(bench, node, value, index=2):
    bench["raw"][f"v({node})"] = bench["raw"][f"v({node})"].copy()
    bench["raw"][f"v({node})"][index] = value


def set_ratio(bench, ratio):
    # only the switch (Vcb 0.45 V) reaches the changed part of the table
    bench["table"] = headroom.base_ratio_table([-2.0, 0.2, 0.3, 5.0],
                                               [2e-6, 2e-6, ratio * 1e-3, ratio * 1e-3],
                                               [1e-3] * 4)


# Each case sets one figure of exactly one device to a value.
LIMIT_CASES = [
    ("vce_settled_max",   lambda b, v: set_node(b, 0, "e1", 2.9 - v),                 1.61, 1.59),
    ("vce_transient_max", lambda b, v: set_wave(b, "e1", 2.9 - v),                    2.01, 1.99),
    ("ib_ratio_min",      set_ratio,                                                  -0.0101, -0.0099),
    ("ib_ratio_min",      lambda b, v: b["states"][0]["npn"][SWITCH].update(ib=v * 1e-3),
                                                                                      -0.0101, -0.0099),
    ("vbc_max",           lambda b, v: set_node(b, 0, "b1", 2.9 + v),                 0.41, 0.39),
    ("vbc_max",           lambda b, v: set_wave(b, "b1", 2.9 + v),                    0.41, 0.39),
    ("vcb_max",           lambda b, v: set_node(b, 1, "c1", 2.05 + v),                3.81, 3.79),
    ("vcb_max",           lambda b, v: set_wave(b, "b2", 3.3 - v),                    3.81, 3.79),
    ("thermal_rise_max",  lambda b, v: set_node(b, 0, "t1", v),                       20.1, 19.9),
    ("tail_margin_min",   lambda b, v: b["states"][0]["mos"][TAIL].update(vds=0.4 + v), 0.14, 0.16),
    ("mos_vgs_max",       lambda b, v: set_node(b, 1, "ss", -v),                      3.31, 3.29),
    ("mos_vgs_max",       lambda b, v: set_wave(b, "ss", -v),                         3.31, 3.29),
    ("mos_vgd_max",       lambda b, v: set_node(b, 0, "sd", -v),                      3.31, 3.29),
    ("mos_vgd_max",       lambda b, v: set_wave(b, "sd", -v),                         3.31, 3.29),
]


# ---- limits ------------------------------------------------------------------

def test_small_bench_passes():
    result = run(small_bench())
    assert result["violations"] == 0
    assert result["figures"]["vce_settled_max"] == pytest.approx(1.3)
    assert result["figures"]["tail_margin_min"] == pytest.approx(1.2)


@pytest.mark.parametrize("rule, setter, failing, passing", LIMIT_CASES)
def test_case_just_past_a_limit_fails(rule, setter, failing, passing):
    bench = small_bench()
    setter(bench, failing)
    result = run(bench)
    assert result["figures"][rule] == pytest.approx(failing, abs=1e-9)
    assert result["violations"] == 1
    assert result["breaches"][0][0] == rule


@pytest.mark.parametrize("rule, setter, failing, passing", LIMIT_CASES)
def test_case_just_inside_a_limit_passes(rule, setter, failing, passing):
    bench = small_bench()
    setter(bench, passing)
    result = run(bench)
    assert result["figures"][rule] == pytest.approx(passing, abs=1e-9)
    assert result["violations"] == 0


def test_value_at_the_limit_with_solver_noise_passes():
    bench = small_bench()
    set_wave(bench, "ss", -3.3 - 1e-12)
    result = run(bench)
    assert result["figures"]["mos_vgs_max"] > 3.3
    assert result["violations"] == 0


def test_one_device_breaching_twice_counts_once():
    bench = small_bench()
    set_wave(bench, "e1", 2.9 - 2.2, index=1)
    set_wave(bench, "e1", 2.9 - 2.1, index=3)
    result = run(bench)
    assert result["violations"] == 1
    assert result["figures"]["vce_transient_max"] == pytest.approx(2.2)


@pytest.mark.parametrize("switch_vce, follower_vce", [(1.9, 1.7), (1.7, 1.9)])
def test_greatest_transient_vce_is_taken_in_either_order(switch_vce, follower_vce):
    bench = small_bench()
    set_wave(bench, "e1", 2.9 - switch_vce)
    set_wave(bench, "e2", 3.3 - follower_vce)
    value, device, place = run(bench)["worst"]["vce_transient_max"]
    assert value == pytest.approx(1.9)
    assert device == (SWITCH if switch_vce > follower_vce else FOLLOWER)
    assert place == "transient 2.0000 ns"


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_least_tail_margin_is_taken_in_either_order(first, second):
    bench = small_bench()
    bench["states"][0]["mos"][TAIL]["vds"] = 0.4 + first
    bench["states"][0]["mos"][TAIL_TWO]["vds"] = 0.4 + second
    value, device, place = run(bench)["worst"]["tail_margin_min"]
    assert value == pytest.approx(0.3)
    assert device == (TAIL if first < second else TAIL_TWO)


def test_fixture_device_outside_the_cells_is_not_judged():
    bench = small_bench()
    set_wave(bench, "gx", -5.0)
    assert run(bench)["violations"] == 0


@pytest.mark.parametrize("fraction, violations", [(0.09, 0), (0.11, 1)])
def test_settled_vce_counts_above_a_tenth_of_the_branch(fraction, violations):
    bench = small_bench()
    bench["states"][1]["npn"][SWITCH]["ic"] = fraction * 1e-3
    set_node(bench, 1, "e1", 3.3 - 1.9)
    assert run(bench)["violations"] == violations


@pytest.mark.parametrize("fraction, violations", [(0.09, 0), (0.11, 1)])
def test_transient_vce_counts_above_a_tenth_of_the_branch(fraction, violations):
    bench = small_bench()
    bench["raw"][f"i(@{SWITCH}[ic])"] = numpy.full(4, fraction * 1e-3)
    set_wave(bench, "e1", 2.9 - 2.1)
    assert run(bench)["violations"] == violations


def test_static_ratio_follows_the_table_at_each_vcb():
    bench = small_bench()
    bench["table"] = headroom.base_ratio_table([-2.0, 1.0, 2.0], [2e-6, 2e-6, -3e-5],
                                               [1e-3, 1e-3, 1e-3])
    set_wave(bench, "b1", 2.9 - 1.5)
    result = run(bench)
    assert result["figures"]["ib_ratio_min"] == pytest.approx(0.5 * (0.002 - 0.03))
    assert result["violations"] == 1


# ---- input that cannot be judged ---------------------------------------------

def test_missing_node_voltage_fails():
    bench = small_bench()
    del bench["states"][0]["nodes"]["e1"]
    with pytest.raises(HeadroomError, match="e1"):
        run(bench)


def test_device_missing_from_a_show_table_fails():
    bench = small_bench()
    del bench["states"][1]["mos"][TAIL]
    with pytest.raises(HeadroomError, match="not shown"):
        run(bench)


def test_missing_transient_vector_fails():
    bench = small_bench()
    del bench["raw"][f"i(@{FOLLOWER}[ic])"]
    with pytest.raises(HeadroomError, match="no vector"):
        run(bench)


def test_vcb_outside_the_base_current_table_fails():
    bench = small_bench()
    bench["table"] = headroom.base_ratio_table([0.1, 1.0], [2e-6, 2e-6], [1e-3, 1e-3])
    with pytest.raises(HeadroomError, match="outside"):
        run(bench)


def test_no_conducting_tail_leaves_a_rule_unmeasured():
    bench = small_bench()
    for state in bench["states"]:
        for tail in (TAIL, TAIL_TWO):
            state["mos"][tail]["ids"] = 0.0
    with pytest.raises(HeadroomError, match="tail_margin_min"):
        run(bench)


def test_no_device_in_the_cells_fails():
    bench = small_bench()
    with pytest.raises(HeadroomError, match="no npn"):
        headroom.evaluate(bench["listing"], bench["states"], bench["raw"], bench["table"], ("x9",))


@pytest.mark.parametrize("vcb, base, collector", [
    ([0.0, 0.0], [1e-6, 1e-6], [1e-3, 1e-3]),
    ([0.0, 1.0], [1e-6, 1e-6], [1e-3, -1e-3]),
    ([0.0], [1e-6], [1e-3]),
])
def test_garbled_base_current_table_fails(vcb, base, collector):
    with pytest.raises(HeadroomError):
        headroom.base_ratio_table(vcb, base, collector)


# ---- tails at the input crossing ---------------------------------------------

def crossing_state(bench, first, second):
    """The on state with both tails at the given margins, named crossing."""
    state = copy.deepcopy(bench["states"][0])
    state["name"] = "crossing"
    state["mos"][TAIL].update(vds=0.4 + first)
    state["mos"][TAIL_TWO].update(vds=0.4 + second)
    return state


def run_crossing(bench, crossings):
    return headroom.evaluate(bench["listing"], bench["states"], bench["raw"], bench["table"],
                             ("x1",), crossings=crossings)


@pytest.mark.parametrize("margin, violations", [(0.149, 1), (0.151, 0)])
def test_crossing_tail_margin_just_past_and_inside_its_limit(margin, violations):
    bench = small_bench()
    result = run_crossing(bench, [crossing_state(bench, margin, 1.0)])
    assert result["figures"]["tail_margin_crossing_min"] == pytest.approx(margin, abs=1e-9)
    assert result["violations"] == violations
    # the settled rule keeps its own figure
    assert result["figures"]["tail_margin_min"] == pytest.approx(1.2)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_least_crossing_margin_is_taken_in_either_order(first, second):
    bench = small_bench()
    value, device, place = run_crossing(bench, [crossing_state(bench, first, second)])["worst"][
        "tail_margin_crossing_min"]
    assert value == pytest.approx(0.3)
    assert device == (TAIL if first < second else TAIL_TWO)
    assert place == "crossing"


def test_bench_without_a_crossing_state_has_no_crossing_figure():
    assert "tail_margin_crossing_min" not in run(small_bench())["figures"]


def test_crossing_state_missing_a_tail_fails():
    bench = small_bench()
    state = crossing_state(bench, 0.5, 0.5)
    del state["mos"][TAIL_TWO]
    with pytest.raises(HeadroomError, match="not shown"):
        run_crossing(bench, [state])


def test_crossing_state_with_no_conducting_tail_fails():
    bench = small_bench()
    state = crossing_state(bench, 0.5, 0.5)
    for name in (TAIL, TAIL_TWO):
        state["mos"][name].update(ids=1e-9)
    with pytest.raises(HeadroomError, match="tail_margin_crossing_min"):
        run_crossing(bench, [state])


def test_post_script_needs_the_crossing_files(root, tmp_path):
    # The case holds both input states of a swing run but no crossing state.
    post = post_module(root)
    folder = os.path.join(root, "tests", "cases", "swing_tt")
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    with pytest.raises(benchdata.BenchDataError, match="op_crossing"):
        post.load_state(folder, "crossing", listing, 3.3)
    assert post.BENCHES["headroom_dlye_x1"][2] == ("crossing",)


# ---- hand calculation --------------------------------------------------------

def test_settled_switch_vce_is_two_vbe_less_the_swing(root):
    # From op_a_high.txt of the case: x1's follower drives y, x2's switch
    # takes y to x2.ep, and x2.cn sits one swing below VDD.
    follower_vbe = 3.2993144384 - 2.4187556689
    switch_vbe = 2.4187556689 - 1.5445629083
    swing = 3.3 - 2.8927894619
    hand = follower_vbe + switch_vbe - swing
    assert hand == pytest.approx(1.3476, abs=1e-3)

    folder = os.path.join(root, "tests", "cases", "swing_tt")
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    rows = benchdata.read_show(os.path.join(folder, "show_q_a_high.txt"))
    names = benchdata.match_names(rows, listing)
    state = {"name": "a_high", "nodes": benchdata.read_print(os.path.join(folder, "op_a_high.txt")),
             "npn": {names[name]: row for name, row in rows.items()}, "mos": {}}
    npn, _ = headroom.cell_devices(listing, ("x2",))
    judge = headroom.Judge()
    headroom.judge_settled(judge, npn, {}, [state], ())
    value, device, place = judge.worst["vce_settled_max"]
    assert device == "q.x2.x$33.qnpn13g2"
    assert value == pytest.approx(hand, abs=0.005)


# ---- post script -------------------------------------------------------------

def test_post_script_fails_on_a_run_folder_without_its_files(root, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "headroom.py"),
                             "headroom_dlye_x1"], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "violations" not in result.stdout


def test_post_script_fails_on_an_unknown_bench(root, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "headroom.py"),
                             "headroom_none"], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "unknown" in result.stderr


def post_module(root):
    import importlib.util
    spec = importlib.util.spec_from_file_location("headroom_post",
                                                  os.path.join(root, "benches", "headroom.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("supply, passes", [(3.3, True), (3.0, False)])
def test_state_at_another_supply_fails(root, supply, passes):
    # A failed operating point falls back to the sources' time-zero values,
    # which leaves the supply at 0 V instead of the bench's.
    post = post_module(root)
    folder = os.path.join(root, "tests", "cases", "swing_tt")
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    if passes:
        with pytest.raises(benchdata.BenchDataError, match="show_n_a_high"):
            post.load_state(folder, "a_high", listing, supply)
    else:
        with pytest.raises(HeadroomError, match="not the bench's"):
            post.load_state(folder, "a_high", listing, supply)


# ---- several transients ------------------------------------------------------

def with_vce(bench, vce):
    raw = dict(bench["raw"])
    raw["v(e1)"] = raw["v(e1)"].copy()
    raw["v(e1)"][2] = 2.9 - vce
    return raw


@pytest.mark.parametrize("first, second", [(1.95, 2.02), (2.02, 1.95)])
def test_worst_vce_is_taken_across_transients_in_either_order(first, second):
    bench = small_bench()
    transients = [("tran", with_vce(bench, first)), ("edges", with_vce(bench, second))]
    result = headroom.evaluate(bench["listing"], bench["states"], transients, bench["table"], ("x1",))
    value, device, place = result["worst"]["vce_transient_max"]
    assert value == pytest.approx(2.02)
    assert device == SWITCH
    assert place.startswith("tran " if first > second else "edges ")
    assert result["violations"] == 1


def test_no_transient_fails():
    bench = small_bench()
    with pytest.raises(HeadroomError, match="no transient"):
        headroom.evaluate(bench["listing"], bench["states"], [], bench["table"], ("x1",))


def transient_folder(folder, trans, raws):
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("t\n.control\n" + "".join(f"tran 1p {stop}\n" for stop in trans) + ".endc\n")
    for name, stop in raws.items():
        bench_cases.write_raw(os.path.join(folder, name), {"time": [0.0, stop], "v(a)": [0.0, 1.0]})


def test_post_script_reads_each_transient_under_its_label(root, tmp_path):
    post = post_module(root)
    transient_folder(tmp_path, ("58n", "6.2n"), {"tran.raw": 58e-9, "edges.raw": 6.2e-9})
    transients = post.read_transients(str(tmp_path), ("tran.raw", "edges.raw"))
    assert [label for label, _ in transients] == ["tran", "edges"]
    assert transients[1][1]["time"][-1] == pytest.approx(6.2e-9)


@pytest.mark.parametrize("trans, raws, message", [
    (("58n", "6.2n"), {"tran.raw": 58e-9}, "missing"),
    (("58n", "6.2n"), {"tran.raw": 58e-9, "edges.raw": 6.1e-9}, "ends at"),
    (("58n",), {"tran.raw": 58e-9, "edges.raw": 6.2e-9}, "1 tran lines, 2 expected"),
])
def test_post_script_fails_on_a_missing_or_short_transient(root, tmp_path, trans, raws, message):
    post = post_module(root)
    transient_folder(tmp_path, trans, raws)
    with pytest.raises(benchdata.BenchDataError, match=message):
        post.read_transients(str(tmp_path), ("tran.raw", "edges.raw"))


def test_deck_resolves_its_input_edges(root):
    # Each tran line writes one raw file of the post script's list, and the
    # edge transient takes no step over 0.2 ps, the width that resolves the
    # 2 to 3 ps peak of a switch's Vce as it takes the current over.
    post = post_module(root)
    deck = os.path.join(root, "benches", "headroom_dlye_x1.sp")
    lines = [line.split() for line in open(deck) if line.split()]
    trans = [fields for fields in lines if fields[0] == "tran"]
    writes = [fields[1] for fields in lines if fields[0] == "write" and fields[1] != "avalanche.raw"]
    assert writes == list(post.BENCHES["headroom_dlye_x1"][3])
    edges = trans[writes.index("edges.raw")]
    assert benchdata.spice_number(edges[4]) <= 0.2e-12
