# ==============================================================================
# test_swing.py  swing post script against hand calculations
# ==============================================================================

import copy
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from uvtau import benchdata
from uvtau.benchdata import BenchDataError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")


@pytest.fixture(scope="module")
def swing(root):
    spec = importlib.util.spec_from_file_location("swing", os.path.join(root, "benches", "swing.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def case(root):
    return os.path.join(root, "tests", "cases", "swing_tt")


@pytest.fixture
def models(tmp_path):
    folder = os.path.join(tmp_path, "models")
    shutil.copytree(MODELS, folder, ignore=shutil.ignore_patterns("*.osdi", "*.va"))
    return folder


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


# ---- resistor model ----------------------------------------------------------

def test_kit_rppd_terms(swing):
    typical = swing.rppd_model(MODELS, "res_typ")
    assert typical["sheet"] == 260.0
    assert typical["rzspec"] == pytest.approx(35e-6)
    assert typical["width_offset"] == pytest.approx(0.006e-6)
    assert typical["xw_um"] == pytest.approx(0.006)
    assert (typical["tc1"], typical["tc2"], typical["tc1rc"]) == (170e-6, 0.4e-6, -950e-6)
    assert swing.rppd_model(MODELS, "res_wcs")["sheet"] == 286.0


def test_load_resistance_by_hand(swing):
    # 2 um x 2.825 um rppd, listed as w = 2.006 um; the model adds xw = 0.006 um
    # and 35 ohm um at each end of the drawn 2 um.
    typical = 260 * 2.825 / 2.012 + 2 * 35 / 2
    worst = 286 * 2.825 / 2.012 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2) + 35 * (1 - 950e-6 * 98)
    assert typical == pytest.approx(400.06, abs=0.01)
    assert worst == pytest.approx(441.54, abs=0.01)
    model = swing.rppd_model(MODELS, "res_typ")
    assert swing.rppd_ohms(model, 2.006e-6, 2.825e-6, 27.0) == pytest.approx(typical, rel=1e-9)
    model = swing.rppd_model(MODELS, "res_wcs")
    assert swing.rppd_ohms(model, 2.006e-6, 2.825e-6, 125.0) == pytest.approx(worst, rel=1e-9)


def test_unknown_resistor_corner_fails(swing):
    with pytest.raises(BenchDataError, match="res_none"):
        swing.rppd_model(MODELS, "res_none")


@pytest.mark.parametrize("old, new", [
    ("+weff=w+0.006e-6\n+leff=(b+1)*l+(2/kappa*weff+ps)*b\n+lhead=0.86e-6",
     "+weff=w*1.003\n+leff=(b+1)*l+(2/kappa*weff+ps)*b\n+lhead=0.86e-6"),
    ("+rc=rz\n+ca=cax\n+cp=cpx\n+tc1=170e-6", "+rc=17.5\n+ca=cax\n+cp=cpx\n+tc1=170e-6"),
    ("+rzspec=35e-6", "+rzspec=35u"),
    ("+rsh=rsh_rppd", "+rsh=rsh_rhigh_none"),
])
def test_changed_kit_model_fails(swing, models, old, new):
    edit(os.path.join(models, "resistors_mod.lib"), old, new)
    with pytest.raises(BenchDataError):
        swing.rppd_model(models, "res_typ")


# ---- tt run ------------------------------------------------------------------

def test_swing_against_tail_current_by_hand(swing, case):
    # op_a_high / op_a_low: V(y); show_q_a_low: emitter currents of the pair
    swing_hand = 2.4187556689 - 2.0163546126
    tail_hand = 1.01926e-3 + 7.46642e-10
    ohms_hand = 260 * 2.825 / 2.012 + 35
    error_hand = 100 * (tail_hand * ohms_hand - swing_hand) / (tail_hand * ohms_hand)
    figures = swing.measure(case, MODELS, 27.0)
    assert figures["swing_v"] == pytest.approx(swing_hand, abs=1e-9)
    assert figures["itail_ma"] == pytest.approx(tail_hand * 1e3, rel=1e-6)
    assert figures["rload_ohm"] == pytest.approx(ohms_hand, rel=1e-9)
    assert figures["error_pct"] == pytest.approx(error_hand, abs=1e-4)
    assert 1.0 < figures["error_pct"] < 1.6


def copy_case(case, tmp_path):
    folder = os.path.join(tmp_path, "run")
    shutil.copytree(case, folder)
    return folder


@pytest.mark.parametrize("name", ["listing.txt", "op_a_low.txt", "show_q_a_high.txt",
                                  "run.sp", "run.log"])
def test_missing_file_fails(swing, case, tmp_path, name):
    folder = copy_case(case, tmp_path)
    os.remove(os.path.join(folder, name))
    with pytest.raises(BenchDataError):
        swing.measure(folder, MODELS, 27.0)


@pytest.mark.parametrize("name, old, new", [
    ("op_a_high.txt", "y = 2.4187556689e+00\n", ""),
    ("op_a_high.txt", "y = 2.4187556689e+00", "y = 2.41875x"),
    ("show_q_a_low.txt", "-0.00101926", "-0.00101926 7"),
    ("listing.txt", "x2.cn y x2.ep", "x2.cn a x2.ep"),
    ("listing.txt", "n.x1.x$35.nr1 x1.cp vss vdd", "n.x1.x$35.nr1 x1.cp vss x1.cn"),
    ("run.sp", "cornerRES.lib res_typ", "cornerRESX.lib res_typ"),
    ("run.log", "Dynamic gmin stepping completed", "Error: gmin stepping failed"),
])
def test_garbled_run_fails(swing, case, tmp_path, name, old, new):
    folder = copy_case(case, tmp_path)
    edit(os.path.join(folder, name), old, new)
    with pytest.raises(BenchDataError):
        swing.measure(folder, MODELS, 27.0)


def test_stage_is_found_from_the_input_nets(swing, case):
    listing = benchdata.read_listing(os.path.join(case, "listing.txt"))
    parts = swing.stage(listing)
    assert parts == {"switch": "q.x1.x$33.qnpn13g2", "switch_bar": "q.x1.x$32.qnpn13g2",
                     "output": "y", "load": "n.x1.x$35.nr1"}
    crossed = copy.deepcopy(listing)
    crossed["q.x2.x$33.qnpn13g2"]["nodes"][1] = "an"
    with pytest.raises(BenchDataError, match="2 npn"):
        swing.stage(crossed)


def test_post_script_fails_without_a_run(root, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", PDK_ROOT=PDK_ROOT)
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "swing.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "error_pct" not in result.stdout
