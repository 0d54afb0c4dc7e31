# ==============================================================================
# test_headroom_cascode.py  cascode saturation rule, settled and at the crossing
# ==============================================================================

import copy
import importlib.util
import os

import pytest

from test_headroom import small_bench
from uvtau import headroom
from uvtau.headroom import HeadroomError

CASCODE     = "n.x1.x$6.nsg13_hv_nmos"
CASCODE_TWO = "n.x1.x$7.nsg13_hv_nmos"
DIODE       = "n.x1.x$8.nsg13_hv_nmos"
MIRROR      = "n.x1.x$9.nsg13_hv_pmos"


# ---- a small bench with cascodes ---------------------------------------------

def cascode_bench():
    """The small bench with two cascodes on x1.vbc, the diode that makes VBC
    and a PMOS whose gate is on it too."""
    bench = small_bench()
    bench["listing"].update({
        CASCODE:     {"nodes": ["e1", "x1.vbc", "n1", "0"], "model": "sg13g2_hv_nmos_psp"},
        CASCODE_TWO: {"nodes": ["e2", "x1.vbc", "n2", "0"], "model": "sg13g2_hv_nmos_psp"},
        DIODE:       {"nodes": ["x1.vbc", "x1.vbc", "0", "0"], "model": "sg13g2_hv_nmos_psp"},
        MIRROR:      {"nodes": ["vdd", "x1.vbc", "vdd", "vdd"], "model": "sg13g2_hv_pmos_psp"},
    })
    for state in bench["states"]:
        state["nodes"].update({"x1.vbc": 1.7, "n1": 0.6, "n2": 0.6})
        state["mos"][CASCODE] = {"ids": 1e-3, "vds": 1.0, "vdss": 0.3}
        state["mos"][CASCODE_TWO] = {"ids": 1e-3, "vds": 1.4, "vdss": 0.3}
        state["mos"][DIODE] = {"ids": 80e-6, "vds": 0.2, "vdss": 0.3}
    for node in ("x1.vbc", "n1", "n2"):
        bench["raw"][f"v({node})"] = bench["raw"]["v(vdd)"] * 0 + bench["states"][0]["nodes"][node]
    return bench


def crossing(bench, first, second):
    """The first settled state with the cascodes at the given margins."""
    state = copy.deepcopy(bench["states"][0])
    state["name"] = "crossing"
    state["mos"][CASCODE].update(vds=0.3 + first)
    state["mos"][CASCODE_TWO].update(vds=0.3 + second)
    return state


def run(bench, crossings=(), gate="vbc"):
    return headroom.evaluate(bench["listing"], bench["states"], bench["raw"], bench["table"],
                             ("x1",), crossings=crossings, cascode_gate=gate)


# ---- limits ------------------------------------------------------------------

def test_cascode_bench_passes():
    result = run(cascode_bench(), [crossing(cascode_bench(), 0.2, 0.5)])
    assert result["violations"] == 0
    assert result["figures"]["cascode_margin_min"] == pytest.approx(0.7)
    assert result["figures"]["cascode_margin_crossing_min"] == pytest.approx(0.2)


@pytest.mark.parametrize("margin, violations", [(-0.001, 1), (0.001, 0)])
def test_settled_cascode_just_past_and_inside_its_limit(margin, violations):
    bench = cascode_bench()
    bench["states"][1]["mos"][CASCODE].update(vds=0.3 + margin)
    result = run(bench)
    assert result["figures"]["cascode_margin_min"] == pytest.approx(margin, abs=1e-9)
    assert result["violations"] == violations
    if violations:
        assert result["breaches"][0][:2] == ("cascode_margin_min", CASCODE)


@pytest.mark.parametrize("margin, violations", [(-0.001, 1), (0.001, 0)])
def test_crossing_cascode_just_past_and_inside_its_limit(margin, violations):
    bench = cascode_bench()
    result = run(bench, [crossing(bench, margin, 0.5)])
    assert result["figures"]["cascode_margin_crossing_min"] == pytest.approx(margin, abs=1e-9)
    assert result["violations"] == violations
    # the settled figure keeps its own value
    assert result["figures"]["cascode_margin_min"] == pytest.approx(0.7)


@pytest.mark.parametrize("first, second", [(0.05, 0.25), (0.25, 0.05)])
def test_least_crossing_cascode_margin_in_either_order(first, second):
    bench = cascode_bench()
    value, device, place = run(bench, [crossing(bench, first, second)])["worst"][
        "cascode_margin_crossing_min"]
    assert value == pytest.approx(0.05)
    assert device == (CASCODE if first < second else CASCODE_TWO)
    assert place == "crossing"


@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_least_settled_cascode_margin_in_either_order(first, second):
    bench = cascode_bench()
    bench["states"][0]["mos"][CASCODE].update(vds=0.3 + first)
    bench["states"][0]["mos"][CASCODE_TWO].update(vds=0.3 + second)
    value, device, _ = run(bench)["worst"]["cascode_margin_min"]
    assert value == pytest.approx(0.4)
    assert device == (CASCODE if first < second else CASCODE_TWO)


# ---- devices -----------------------------------------------------------------

def test_cascodes_are_the_nmos_with_the_gate_on_vbc():
    bench = cascode_bench()
    _, mos = headroom.cell_devices(bench["listing"], ("x1",))
    # the diode sits on its own gate and the PMOS is no cascode
    assert set(headroom.cascode_devices(mos, "vbc")) == {CASCODE, CASCODE_TWO}


def test_diode_below_its_vdsat_is_not_judged():
    bench = cascode_bench()
    assert run(bench)["violations"] == 0


def test_bench_without_cascodes_fails_when_they_are_expected():
    with pytest.raises(HeadroomError, match="no hv NMOS cascode"):
        run(small_bench())


def test_bench_without_a_cascode_gate_has_no_cascode_figures():
    result = run(cascode_bench(), gate=None)
    assert "cascode_margin_min" not in result["figures"]
    assert "cascode_margin_crossing_min" not in result["figures"]


def test_cascode_missing_from_a_crossing_state_fails():
    bench = cascode_bench()
    state = crossing(bench, 0.2, 0.2)
    del state["mos"][CASCODE_TWO]
    with pytest.raises(HeadroomError, match="not shown"):
        run(bench, [state])


def test_no_conducting_cascode_leaves_the_rule_unmeasured():
    bench = cascode_bench()
    for state in bench["states"]:
        for name in (CASCODE, CASCODE_TWO):
            state["mos"][name]["ids"] = 0.0
    with pytest.raises(HeadroomError, match="cascode_margin_min"):
        run(bench)


# ---- post script -------------------------------------------------------------

def test_post_script_judges_dlyp4_at_the_crossing_and_both_cascodes(root):
    spec = importlib.util.spec_from_file_location("headroom_post",
                                                  os.path.join(root, "benches", "headroom.py"))
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    assert post.TRANSIENT_CROSSINGS["headroom_dlyp4"] == {
        "crossing": ("pause_crossing.txt", {"state": 0.5})}
    assert "headroom_rbias" not in post.TRANSIENT_CROSSINGS
    assert post.CASCODE_GATES == {"headroom_dlyp4": "vbc", "headroom_rbias": "vbc"}
