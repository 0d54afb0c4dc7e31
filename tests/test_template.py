# ==============================================================================
# test_template.py  row template numbers
# ==============================================================================

import pytest

from uvtau import template as T


def test_height_is_whole_tracks_and_kit_rows():
    assert T.HEIGHT == pytest.approx(T.TRACKS * T.TRACK_PITCH)
    assert T.HEIGHT == pytest.approx(T.KIT_ROWS * T.KIT_ROW_HEIGHT)


def test_bias_tracks_clear_of_rails():
    half_rail = T.RAIL_WIDTH / 2
    half_track = T.BIAS_WIDTH / 2
    for y in (T.VBN_Y, T.VBP_Y):
        assert y - half_track > T.VSS_Y + half_rail
        assert y + half_track < T.VDD_Y - half_rail
    assert T.VBP_Y - T.VBN_Y - T.BIAS_WIDTH >= 0.21


def test_bands_in_order_inside_the_cell():
    bands = [T.PSD_TAP_BAND, T.TGO_BAND, T.PSD_NPN_BAND, T.NWELL_BAND]
    for low, high in bands:
        assert 0 <= low < high <= T.HEIGHT
    for (_, top), (bottom, _) in zip(bands, bands[1:]):
        assert top < bottom


@pytest.mark.parametrize("width, expected", [(15.36, 15.36), (15.361, 15.84), (15.359, 15.36), (0.01, 0.48)])
def test_snap_width_rounds_up_to_sites(width, expected):
    assert T.snap_width(width) == pytest.approx(expected)


def test_rail_share_sets_least_width():
    # 3 mA at 2 mA per 10 um of width needs 15 um, so 32 sites.
    assert T.min_width_for_current(3.0e-3) == pytest.approx(15.36)
    assert T.min_width_for_current(2.0e-3) == pytest.approx(10.08)


def test_pin_tracks_keep_the_margin():
    xs = T.pin_x_positions(4.8)
    assert xs[0] == pytest.approx(T.PIN_MARGIN)
    assert xs[-1] == pytest.approx(4.8 - T.PIN_MARGIN)
    assert all(abs(x / T.PIN_PITCH - round(x / T.PIN_PITCH)) < 1e-9 for x in xs)


def test_committed_cells_sit_on_the_site(root):
    import glob
    import os
    import re
    sizes = {}
    for path in glob.glob(os.path.join(root, "lef", "*.lef")):
        text = open(path).read()
        match = re.search(r"MACRO (\S+).*?SIZE (\S+) BY (\S+) ;", text, re.S)
        if match and "CLASS CORE ;" in text:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    assert set(sizes) >= {"DLYE_X1", "ITAIL_PD"} and "RING24" not in sizes
    for name, (width, height) in sizes.items():
        assert height == pytest.approx(T.HEIGHT), name
        assert width / T.SITE_WIDTH == pytest.approx(round(width / T.SITE_WIDTH)), name


def test_dlye_x1_is_wide_enough_for_its_rail_current(root):
    import re
    text = open(f"{root}/lef/DLYE_X1.lef").read()
    width = float(re.search(r"SIZE (\S+) BY", text).group(1))
    # 1.0 mA in the pair tail and in each follower tail
    assert width >= T.min_width_for_current(3.0e-3)
