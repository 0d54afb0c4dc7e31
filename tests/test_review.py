# ==============================================================================
# test_review.py  second review decks against hand calculations
# ==============================================================================

import os
import re
import subprocess

import pytest

# rppd of the kit model: sheet resistance per corner, head resistance per width
SHEET = {"tt": 260.0, "ss": 286.0}
HEAD_OHM_UM = 35.0
TC1 = 170e-6
WIDTH_UM = 1.0
LENGTH_UM = 3.5
CURRENT = 400e-6


def hand_drop(corner, temperature):
    ohms = SHEET[corner] * LENGTH_UM / WIDTH_UM + 2 * HEAD_OHM_UM / WIDTH_UM
    return CURRENT * ohms * (1 + TC1 * (temperature - 27))


@pytest.fixture(scope="module")
def review(root):
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["bash", "benches/review/run.sh"], cwd=root, env=env,
                            capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+) (\w+): \S+ = (\S+)$", line)
        assert match, f"unparsed review line: {line}"
        figures[(match.group(1), match.group(2))] = float(match.group(3))
    return figures


@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ss", 125)])
def test_reference_drop_agrees_with_sheet_resistance(review, corner, temperature):
    assert review[("rppd_reference_drop", corner)] == pytest.approx(hand_drop(corner, temperature), rel=0.03)


def test_reference_drop_rises_from_tt_to_ss(review):
    assert review[("rppd_reference_drop", "ss")] > review[("rppd_reference_drop", "tt")]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cml_drive_vbc_is_tail_current_times_load(review, corner):
    # Vbc = VDD - (VDD - I R) = I R, with the whole 1 mA in one 2 um x 2.825 um load
    ohms = SHEET[corner] * 2.825 / 2.0 + 2 * HEAD_OHM_UM / 2.0
    temperature = {"tt": 27, "ss": 125}[corner]
    expected = 1e-3 * ohms * (1 + TC1 * (temperature - 27))
    assert review[("cml_drives_ecl", corner)] == pytest.approx(expected, rel=0.04)
