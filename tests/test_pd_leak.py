# ==============================================================================
# test_pd_leak.py  power-down bench: its log check and the larger code
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

from uvtau.characterize import models

CLEAN = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 101
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 101
"""


def post(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(root, "benches", "pd_leak.py")],
                          env=environment, capture_output=True, text=True)


# ---- post script -------------------------------------------------------------

def test_clean_log_passes(root, tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    assert post(root, tmp_path).returncode == 0


@pytest.mark.parametrize("old, new, message", [
    ("Note: Dynamic gmin stepping completed", "Note: Transient op started", "transient op"),
    ("Note: Dynamic gmin stepping completed", "Warning: source stepping failed",
     "source stepping failed"),
    ("No. of Data Rows : 101\n", "doAnalyses: DC:  Timestep too small\n", "timestep too small"),
])
def test_unsolved_sweep_fails(root, tmp_path, old, new, message):
    (tmp_path / "run.log").write_text(CLEAN.replace(old, new, 1))
    result = post(root, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr.lower()


def test_missing_log_fails(root, tmp_path):
    result = post(root, tmp_path)
    assert result.returncode == 1 and "missing" in result.stderr


def test_unset_run_folder_fails(root):
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "pd_leak.py")],
                            env={"PATH": os.environ["PATH"]}, capture_output=True, text=True)
    assert result.returncode == 2


# ---- larger code -------------------------------------------------------------

# The bench's own control block on a row that is one conductance from VROW,
# of a at code 0 and b at code 15.
ROW = """pd_leak control block on a conductance
vwalk walk 0 dc 0
bramp ramp 0 v = min(max(v(walk), 0), 1)
vbit  bit  0 dc 0
erow  VFEED 0 ramp 0 3.3
vrow  VFEED VROW 0
brow  VROW 0 i = v(VROW) * ({a} + ({b} - {a}) * v(bit))
"""


def control_block(root):
    with open(os.path.join(root, "benches", "pd_leak.sp")) as handle:
        text = handle.read()
    return text[text.index(".control"):]


# The 10 uA limit itself is signoff's, on the printed figure, so the figure
# must come out exact on either side of it.
@pytest.mark.parametrize("code0, code15", [(1e-6, 3e-6), (3e-6, 1e-6),
                                           (9.99e-6, 10.01e-6), (10.01e-6, 9.99e-6)])
def test_figure_is_the_larger_code_in_either_order(root, tmp_path, code0, code15):
    deck = tmp_path / "row.sp"
    deck.write_text(ROW.format(a=code0 / 3.3, b=code15 / 3.3) + control_block(root))
    environment = dict(os.environ, PDK_ROOT=models.pdk_root(), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+_ua) = (\S+)$", result.stdout, re.M))
    assert float(printed["code0_ua"]) == pytest.approx(code0 * 1e6, rel=1e-6)
    assert float(printed["code15_ua"]) == pytest.approx(code15 * 1e6, rel=1e-6)
    assert float(printed["row_idd_ua"]) == pytest.approx(max(code0, code15) * 1e6, rel=1e-6)
