# ==============================================================================
# test_ring24.py  RING24 assembly and its link levels
# ==============================================================================

import os

import klayout.db as kdb
import pytest

from uvtau.cells import ring24

# Metal2 pin boxes (level, x0, y0, x1, y1) as DLYE_X1 draws them
PINS = {
    "A":  (2, 12.81, 12.60, 13.11, 14.37),
    "AN": (2, 25.29, 12.60, 25.59, 14.37),
    "Y":  (2, 6.32, 7.40, 7.12, 14.215),
    "YN": (2, 31.28, 7.40, 32.08, 14.215),
}


def test_link_levels_of_the_drawn_pins():
    levels = ring24.link_levels(PINS)
    assert levels == {"odd": 12.85, "even": 13.965, "inverted": 10.4, "landing": 13.405}


def test_pins_that_share_too_little_height_fail():
    # 1.05 um are needed for two 0.30 um links 0.25 um apart with 0.10 um insets
    just = dict(PINS, A=(2, 12.81, 13.165, 13.11, 14.37))
    assert ring24.link_levels(just)["even"] - ring24.link_levels(just)["odd"] == pytest.approx(0.55)
    short = dict(PINS, A=(2, 12.81, 13.17, 13.11, 14.37))
    with pytest.raises(ValueError, match="share 1.045 um, 1.050 um needed"):
        ring24.link_levels(short)


def test_complement_level_off_the_yn_pin_fails():
    short = dict(PINS, YN=(2, 31.28, 10.16, 32.08, 14.215))
    with pytest.raises(ValueError, match="outside the YN pin"):
        ring24.link_levels(short)
    assert ring24.link_levels(dict(PINS, YN=(2, 31.28, 10.15, 32.08, 14.215)))["inverted"] == 10.4


def test_built_ring_places_every_stage_and_names_every_link(root):
    path = os.path.join(root, "build", "gds", "RING24.gds")
    assert os.path.isfile(path), "run make before the tests"
    layout = kdb.Layout()
    layout.read(path)
    top, = layout.top_cells()
    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + 1
    assert placed == {"DLYE_X1": 24, "ITAIL_PD": 1}
    labels = {shape.text.string for layer in layout.layer_indexes()
              for shape in top.each_shape(layer) if shape.is_text()}
    nets = {f"S{k}" for k in range(1, 24)} | {f"S{k}N" for k in range(1, 24)}
    assert nets | {"IREF", "PD", "VBP", "VBN", "Y", "YN", "VDD", "VSS"} == labels
