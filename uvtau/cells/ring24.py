# ==============================================================================
# ring24.py  24-stage DLYE_X1 ring, folded in two rows
# ==============================================================================

import os

import gdsfactory as gf
import klayout.db as kdb

from uvtau import draw, lef
from uvtau import layers as L
from uvtau import template as T

NAME = "RING24"
ROW = False
PINS = [
    ("IREF", "INPUT", "ANALOG"),
    ("PD", "INPUT", "SIGNAL"),
    ("VBP", "INPUT", "ANALOG"),
    ("Y", "OUTPUT", "SIGNAL"),
    ("YN", "OUTPUT", "SIGNAL"),
    ("VDD", "INOUT", "POWER"),
    ("VSS", "INOUT", "GROUND"),
]

STAGES = 24
PER_ROW = 12

# ---- frame -------------------------------------------------------------------
# Row 1 runs left to right above ITAIL_PD's slot, row 2 is turned by 180
# degrees on top of it so both share the VDD rail and the signal folds back.
MARGIN    = T.RAIL_WIDTH / 2            # rail half beyond the cell edges
ROW1_Y    = MARGIN
ROW2_TOP  = MARGIN + 2 * T.HEIGHT

# ---- links -------------------------------------------------------------------
LINK_WIDTH = 0.30
LINK_SPACE = 0.25
LINK_INSET = 0.10                       # from the common span of the pins
INVERTED_DROP = 2.20                    # complement level below that span
PAD_LENGTH = 0.50                       # Metal3 pad of a stacked via (M3.d)
RISER_X    = {"right": (38.86, 39.86), "left": (2.00, 3.00)}

# ---- supply ------------------------------------------------------------------
BAR_WIDTH    = T.RAIL_WIDTH
STACK_HEIGHT = 1.20
STACK_LENGTH = 3.00
STACK_PITCH  = 4.80
STACK_KEEP   = 1.00                     # from a riser
JOIN_LEFT    = (0.50, 2.50)
JOIN_RIGHT   = 1.40                     # width, at the right edge
VDD_BAR_START = 10.00

# ---- bias jumpers to row 2 ---------------------------------------------------
JUMPER_WIDTH = 0.42
JUMPER_X     = {"VBN": 6.00, "VBP": 8.00}


# ---- row cells ---------------------------------------------------------------

def import_cell(gds_dir, name):
    path = os.path.join(gds_dir, f"{name}.gds")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{NAME}: {path} missing; build the row cells first")
    return gf.import_gds(path), path


def pin_boxes(path, pins):
    """Cell-relative pin boxes of a row cell, in um, by name."""
    info = lef.abstract(path, pins)
    dbu = info["dbu"]
    boxes = {}
    for name, levels in info["ports"].items():
        for level, region in levels.items():
            box = region.bbox()
            boxes[name] = (level, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
    return boxes, info["width"]


def placement(column_x, width, upper):
    """Transformation of a cell in row 1 (R0) or row 2 (R180)."""
    if upper:
        return kdb.DCplxTrans(1, 180, False, column_x + width, ROW2_TOP)
    return kdb.DCplxTrans(1, 0, False, column_x, ROW1_Y)


def moved_box(trans, box):
    level, x0, y0, x1, y1 = box
    moved = trans * kdb.DBox(x0, y0, x1, y1)
    return level, moved.left, moved.bottom, moved.right, moved.top


# ---- wiring ------------------------------------------------------------------

def cut(component, layer, x, y):
    half = L.VIA_SIZE / 2
    draw.rect(component, layer, x - half, y - half, x + half, y + half)


def metal3_pad(component, x, y):
    half = LINK_WIDTH / 2
    draw.rect(component, L.METAL3, x - PAD_LENGTH / 2, y - half, x + PAD_LENGTH / 2, y + half)


def stack(component, x, y, bottom):
    """Stacked vias from a Metal2 (or Metal3) landing up to Metal4 at a point."""
    half = LINK_WIDTH / 2
    metal3_pad(component, x, y)
    draw.rect(component, L.METAL4, x - half, y - half, x + half, y + half)
    for level in range(bottom, 4):
        cut(component, L.VIAS[level], x, y)


def hline(component, layer, x0, x1, y, width=LINK_WIDTH):
    x0, x1 = sorted((x0, x1))
    draw.rect(component, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vline(component, layer, x, y0, y1, width=LINK_WIDTH):
    y0, y1 = sorted((y0, y1))
    draw.rect(component, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def link_levels(boxes):
    """Metal4 levels of the links, cell-relative.

    The true links take two levels inside the span that every signal pin
    shares. The complement links run lower, inside the YN pins only, so a
    pair never runs side by side, and reach AN through a Metal3 jog.
    """
    bottom = max(boxes[name][2] for name in ("A", "AN", "Y", "YN"))
    top = min(boxes[name][4] for name in ("A", "AN", "Y", "YN"))
    need = 2 * LINK_WIDTH + LINK_SPACE + 2 * LINK_INSET
    if top - bottom < need:
        raise ValueError(f"{NAME}: the signal pins share {top - bottom:.3f} um, {need:.3f} um needed")
    inverted = T.on_grid(bottom - INVERTED_DROP)
    if inverted - LINK_WIDTH / 2 - LINK_INSET < boxes["YN"][2]:
        raise ValueError(f"{NAME}: the complement level {inverted} lies outside the YN pin")
    return {
        "odd":      T.on_grid(bottom + LINK_INSET + LINK_WIDTH / 2),
        "even":     T.on_grid(top - LINK_INSET - LINK_WIDTH / 2),
        "inverted": inverted,
        "landing":  T.on_grid((bottom + top) / 2),
    }


def land(component, x, y, landing):
    """A link's end on an input pin, through a Metal3 jog where it runs off the pin."""
    if abs(y - landing) < 1e-6:
        stack(component, x, y, 2)
        return
    stack(component, x, y, 3)
    vline(component, L.METAL3, x, y, landing)
    metal3_pad(component, x, landing)
    cut(component, L.VIA2, x, landing)


def centre(box):
    _, x0, y0, x1, y1 = box
    return T.on_grid((x0 + x1) / 2), T.on_grid((y0 + y1) / 2)


def level_y(levels, kind, upper):
    """Absolute y of a link level in row 1 or, mirrored, in row 2."""
    return ROW2_TOP - levels[kind] if upper else ROW1_Y + levels[kind]


# ---- assembly ----------------------------------------------------------------

def build(gds_dir="build/gds"):
    from uvtau.cells import dlye_x1, itail_pd

    stage_cell, stage_path = import_cell(gds_dir, "DLYE_X1")
    bias_cell, bias_path = import_cell(gds_dir, "ITAIL_PD")
    stage_pins, stage_width = pin_boxes(stage_path, dlye_x1.PINS)
    bias_pins, bias_width = pin_boxes(bias_path, itail_pd.PINS)
    levels = link_levels(stage_pins)

    component = gf.Component(NAME)
    width = bias_width + PER_ROW * stage_width
    draw.rect(component, L.PR_BOUNDARY, 0, 0, width, ROW2_TOP + MARGIN)

    # cells
    bias = component << bias_cell
    bias.dcplx_trans = placement(0, bias_width, False)
    stages = []
    for index in range(STAGES):
        upper = index >= PER_ROW
        column = 2 * PER_ROW - 1 - index if upper else index
        x = bias_width + column * stage_width
        trans = placement(x, stage_width, upper)
        ref = component << stage_cell
        ref.dcplx_trans = trans
        pins = {name: centre(moved_box(trans, box)) for name, box in stage_pins.items()}
        stages.append({"upper": upper, "x": x, "pins": pins})

    # stage k drives Sk and SkN, stage 24 drives Y and YN
    for index in range(STAGES - 1):
        here, there = stages[index], stages[index + 1]
        true, complement = f"S{index + 1}", f"S{index + 1}N"
        parity = "odd" if index % 2 == 0 else "even"
        if here["upper"] != there["upper"]:
            first, second = RISER_X["right"]
            upper_y = level_y(levels, parity, True)
            riser_path(component, here["pins"]["Y"], there["pins"]["A"][0], here["x"] + first,
                       level_y(levels, parity, False), upper_y, upper_y, true)
            riser_path(component, here["pins"]["YN"], there["pins"]["AN"][0], here["x"] + second,
                       level_y(levels, "inverted", False), level_y(levels, "inverted", True),
                       level_y(levels, "landing", True), complement)
            continue
        landing = level_y(levels, "landing", here["upper"])
        for source, sink, kind, name in (("Y", "A", parity, true),
                                         ("YN", "AN", "inverted", complement)):
            y = level_y(levels, kind, here["upper"])
            x0, x1 = here["pins"][source][0], there["pins"][sink][0]
            stack(component, x0, y, 2)
            land(component, x1, y, y if kind != "inverted" else landing)
            hline(component, L.METAL4, x0, x1, y)
            draw.net_label(component, name, 4, (x0 + x1) / 2, y)

    # stage 24 back to stage 1, crossed
    last, first = stages[-1], stages[0]
    outer, inner = RISER_X["left"]
    parity = "odd" if (STAGES - 1) % 2 == 0 else "even"
    lower_y = level_y(levels, parity, False)
    riser_path(component, last["pins"]["Y"], first["pins"]["AN"][0], last["x"] + outer,
               level_y(levels, parity, True), lower_y, lower_y, None)
    riser_path(component, last["pins"]["YN"], first["pins"]["A"][0], last["x"] + inner,
               level_y(levels, "inverted", True), level_y(levels, "inverted", False),
               level_y(levels, "landing", False), None)
    for name, kind, riser in (("Y", parity, outer), ("YN", "inverted", inner)):
        y = level_y(levels, kind, True)
        x0 = last["x"] + riser + 1.0
        draw.pin(component, name, 4, x0, y - LINK_WIDTH / 2, x0 + 1.0, y + LINK_WIDTH / 2)

    risers = [stages[PER_ROW - 1]["x"] + x for x in RISER_X["right"]]
    risers += [last["x"] + x for x in RISER_X["left"]]
    supply(component, width, bias_width, risers)
    jumpers(component, bias_width)

    for name in ("IREF", "PD"):
        _, x0, y0, x1, y1 = moved_box(placement(0, bias_width, False), bias_pins[name])
        draw.pin(component, name, 2, x0, y0, x1, y1)
    return component


def riser_path(component, start, end_x, riser_x, y_from, y_to, landing, name):
    """Metal4 from a pin to a riser, Metal3 between the rows, Metal4 on to a pin."""
    x_from, _ = start
    stack(component, x_from, y_from, 2)
    hline(component, L.METAL4, x_from, riser_x, y_from)
    stack(component, riser_x, y_from, 3)
    vline(component, L.METAL3, riser_x, y_from, y_to)
    stack(component, riser_x, y_to, 3)
    hline(component, L.METAL4, riser_x, end_x, y_to)
    land(component, end_x, y_to, landing)
    if name:
        draw.net_label(component, name, 4, (x_from + riser_x) / 2, y_from)


# ---- supply ------------------------------------------------------------------

def supply(component, width, bias_width, risers):
    """Metal4 bars over the three rails, VSS bars joined at both ends."""
    half = BAR_WIDTH / 2
    vss_rails = (ROW1_Y, ROW2_TOP)
    vdd_rail = ROW1_Y + T.HEIGHT
    join_right = width - JOIN_RIGHT
    vdd_end = join_right - 0.5

    bars = [(0, y - half, width, y + half) for y in vss_rails]
    bars.append((JOIN_LEFT[0], 0, JOIN_LEFT[1], ROW2_TOP + half))
    bars.append((join_right, 0, width, ROW2_TOP + half))
    for x0, y0, x1, y1 in bars:
        draw.rect(component, L.METAL4, x0, y0, x1, y1)
        draw.rect(component, L.PINS[4], x0, y0, x1, y1)
    component.add_label("VSS", position=(T.on_grid(sum(JOIN_LEFT) / 2), T.on_grid(ROW2_TOP / 2)),
                        layer=L.TEXTS[4])
    draw.pin(component, "VDD", 4, VDD_BAR_START, vdd_rail - half, vdd_end, vdd_rail + half)

    # stacks over DLYE_X1 columns, clear of the risers and the joins
    x = bias_width + STACK_PITCH / 2
    while x + STACK_LENGTH / 2 < vdd_end - 0.5:
        clear = all(abs(x - r) > STACK_LENGTH / 2 + LINK_WIDTH / 2 + STACK_KEEP for r in risers)
        if clear:
            for y in vss_rails + (vdd_rail,):
                draw.via_stack(component, x - STACK_LENGTH / 2, y - STACK_HEIGHT / 2,
                               x + STACK_LENGTH / 2, y + STACK_HEIGHT / 2, 1, 4)
        x += STACK_PITCH


# ---- bias jumpers ------------------------------------------------------------

def jumpers(component, bias_width):
    """VBN and VBP from ITAIL_PD's tracks up to the tracks of row 2."""
    for name, track in (("VBN", T.VBN_Y), ("VBP", T.VBP_Y)):
        x = JUMPER_X[name]
        low = ROW1_Y + track
        high = ROW2_TOP - track
        half = JUMPER_WIDTH / 2
        draw.rect(component, L.METAL3, x - half - 0.05, high - T.BIAS_WIDTH / 2,
                  bias_width, high + T.BIAS_WIDTH / 2)
        draw.rect(component, L.METAL4, x - half, low - half, x + half, high + half)
        for y in (low, high):
            cut(component, L.VIA3, x, y)
        middle = (low + high) / 2
        if name == "VBP":
            draw.pin(component, name, 4, x - half, middle - 0.5, x + half, middle + 0.5)
        else:
            draw.net_label(component, name, 4, x, middle)
