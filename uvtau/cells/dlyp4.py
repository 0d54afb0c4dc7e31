# ==============================================================================
# dlyp4.py  ECL delay stage with tail DAC and PMOS loads
# ==============================================================================

import gdsfactory as gf
import klayout.db as kdb

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T
from uvtau.cells import dlye_x1 as E

NAME = "DLYP4"
ROW = True
PINS = [
    ("A",   "INPUT",  "SIGNAL"),
    ("AN",  "INPUT",  "SIGNAL"),
    ("Y",   "OUTPUT", "SIGNAL"),
    ("YN",  "OUTPUT", "SIGNAL"),
    ("D0",  "INPUT",  "SIGNAL"),
    ("D1",  "INPUT",  "SIGNAL"),
    ("D2",  "INPUT",  "SIGNAL"),
    ("D3",  "INPUT",  "SIGNAL"),
    ("VBN", "INPUT",  "ANALOG"),
    ("VBP", "INPUT",  "ANALOG"),
    ("VDD", "INOUT",  "POWER"),
    ("VSS", "INOUT",  "GROUND"),
]

WIDTH = 95.52
CENTRE = WIDTH / 2

# ---- groups ------------------------------------------------------------------
# Units of 80 uA in each group; the base group B is always on.
UNITS = {"B": 4, 0: 1, 1: 2, 2: 4, 3: 8}

# ---- npn13G2 Nx=2, device centres from the cell centre -----------------------
NPN_NX        = 2
FOLLOWER_OFF  = 15.50
SWITCH_OFF    = 5.50
INPUT_PIN_OFF = 10.32
LINK_DROP_GAP = 0.40

# ---- row 1, DAC sources on VBN -----------------------------------------------
SOURCE_FINGER = 3.2
SOURCE_L      = 0.8
ROW1_Y        = E.ACTIV_Y
LINES         = (3.45, 4.04, 4.63, 5.22)      # Metal2, bottoms
LINE_WIDTH    = 0.38
ROW_GAP       = 0.50

# ---- row 2, DAC switches on XT -----------------------------------------------
SWITCH_L      = 0.6
SWITCH_FINGER = 4.0
BIT0_FINGER   = 2.0
ROW2_Y        = 6.95
NE_PAD        = (7.05, 7.65)
NE0_PAD       = (9.00, 9.50)
OUT_BAR       = (9.75, 10.75)
# Shared strips carry two fingers, 0.32 mA at code 15.
SWITCH_STRIP  = 0.34
ROW2_STRAP    = (11.09, 11.39)
ROW2_PAD      = (11.01, 11.37)
XT_LINES      = (11.58, 11.98, 12.38, 12.78)  # Metal1, bottoms
XT_WIDTH      = 0.22
BLOCK_GAP     = 0.50
JUMP_OFF      = 9.50
EP_JUMP_OFF   = 5.00
NE0_JOG       = (6.00, 6.40)                  # Metal3

# ---- collector buses ---------------------------------------------------------
BUS           = (5.84, 6.80)                  # Metal2, CN and CP
RISER_OFF     = 6.90
RISER_WIDTH   = 1.00
BUS_PAD       = 1.40
EMITTER_RISER = 1.00

# ---- loads -------------------------------------------------------------------
LOAD_L        = 0.5
TRIM_FINGER   = 8.0
LOAD_FINGER   = 5.0
RPPD_UNIT     = 0.5
RPPD_L        = 3.5
COLUMNS       = ("B", 3, None, 2, 1, 0)       # outer to inner, None holds taps
FLANK_EDGE    = 1.00
WELL_MARGIN   = 0.62
COLUMN_GAP    = 0.50
TAP_GAP       = 2.60
SWITCH_Y      = 11.20
TRIM_Y        = 16.74
RPPD_Y        = 6.70
RPPD_TGO_CUT  = 6.30
XB_STRAP      = (10.83, 11.13)
VBP_STRAP     = (24.81, 25.11)
# Gate pads are 0.36 um tall for Metal1 area, with the via at their middle.
XB_PAD        = (10.85, 11.21)
VBP_PAD       = (24.83, 25.19)
XB_LINE       = (10.88, 11.18)
VBP_LINE      = (24.86, 25.16)
PA_BAR        = (15.80, 17.14)
PA_VIAS       = ((15.85, 16.15), (16.79, 17.09))
PB_BAR        = (RPPD_Y + 3.63, RPPD_Y + 3.93)
LOAD_STRIP    = 0.24
FLANK_TAPS_Y  = (19.60, 22.80)
VBP_RISER_X   = 0.70
VSS_DROP_X    = 1.20

# ---- bit drivers -------------------------------------------------------------
# (w, l, ng) of the NMOS and PMOS of the first inverter (D to DF) and of the
# second (XB to XT), at 2 um fingers or less.
FIRST  = {0: ((1.0, 0.6, 1), (2.0, 0.5, 1)), 1: ((1.0, 0.6, 1), (2.0, 0.5, 1)),
          2: ((2.0, 0.6, 1), (4.0, 0.5, 2)), 3: ((4.0, 0.6, 4), (8.0, 0.5, 4))}
SECOND = {0: ((1.0, 0.6, 1), (2.0, 0.5, 1)), 1: ((2.0, 0.6, 1), (4.0, 0.5, 2)),
          2: ((4.0, 0.6, 2), (8.0, 0.5, 4)), 3: ((8.0, 0.6, 4), (16.0, 0.5, 8))}
# Left edge of each inverter column and the offset of its NMOS under its PMOS.
# NMOS of 2 um fingers keep off the lanes of the slowing resistors. The second
# inverter of bit 2 reaches under the supply column, with its Metal2 clear.
DRIVERS = {
    ("first", 2):  (25.23, 0.00),
    ("first", 3):  (33.10, 0.00),
    ("first", 0):  (37.77, 0.00),
    ("second", 3): (51.51, 3.12),
    ("second", 2): (59.30, 0.00),
    ("first", 1):  (64.02, 0.00),
    ("second", 0): (65.75, 0.00),
    ("second", 1): (68.23, 0.78),
}
# D pins keep their tracks, and D0 reaches its inverter along the gate pad.
D_TRACK       = {0: 43.68, 1: 64.32, 2: 25.44, 3: 33.60}
DRIVER_N_TOP  = 21.72
DRIVER_P_Y    = 22.96
DRIVER_WELL_Y = 22.34
DRIVER_TGO_Y  = 19.15
DRIVER_BAR    = (21.87, 22.81)
DRIVER_CUT_Y  = 22.34
DRIVER_VSS    = (19.05, 19.35)
DRIVER_N_VIA  = 21.47
DRIVER_P_VIA  = 23.21
DRIVER_FINGER = 2.0
OUTPUT_SPAN   = (19.85, 23.75)
D_PIN         = (22.17, 23.65)
DRIVER_GAP    = 0.45

# ---- slowing resistors -------------------------------------------------------
# rppd w=0.5 from DF to XB along x, in lane 1 under NMOS of 1 um fingers or in
# lane 2 where no NMOS is drawn. DF runs down its output column to a Metal3
# track and XB rises on Metal2 to its level. Per bit: l, left pSD edge, lane,
# DF end and DF track.
SLOWING = {
    0: (22.0, 27.00, 1, "right", 19.50),
    1: (11.0, 42.00, 2, "right", 19.50),
    2: (5.0,  61.84, 1, "left",  18.90),
    3: (2.5,  27.70, 2, "right", 19.50),
}
LANE_Y        = {1: 19.85, 2: 21.20}
# The thick oxide is opened below the NMOS thick oxide of lane 1 and below
# the gate bars along lane 2.
LANE_TGO_TOP  = {1: 20.20, 2: 21.70}
RPPD_END      = 0.61                          # pSD past the body
RPPD_HEAD     = 0.28                          # head centre past the body
RPPD_PSD      = 0.43                          # pSD past the body centre line
LANE_CLEAR    = 0.18

# ---- top Metal3 levels -------------------------------------------------------
XT_LEVEL    = {0: 20.00, 1: 20.50, 2: 21.00, 3: 21.50}
XB_LEVEL    = {0: 22.00, 1: 22.50, 2: 23.00, 3: 23.50}
VSS_LEVEL   = 24.00
LEVEL_WIDTH = 0.28
XT_DROP     = {3: -0.75, 2: -0.25, 1: 0.25, 0: 0.75}
STAIR_WIDTH = 0.40

# ---- follower supply columns -------------------------------------------------
# The pad on the VDD rail stays 0.16 um below the top edge. The row above is
# flipped and shares the rail, so a DLYP4 there faces this pad with its own,
# 0.32 um apart (M2.e: 0.24 um beside a line over 0.39 um wide).
SUPPLY_WIDTH = 1.00
SUPPLY_TOP   = (25.50, 26.30)
SUPPLY_PAD   = 1.40

# ---- row 1 chains ------------------------------------------------------------
# Source devices (branch, group) that share their VSS end strips; a
# one-finger device sits at an open end with its drain outward.
ROW1 = (
    [("Y", 0), ("Y", "B"), ("Y", 1), ("Y", 2), ("Y", 3), ("EP", 3), ("EP", 2)],
    [("EP", 0), ("EP", 1), ("EP", "B"), ("YN", 3), ("YN", 2), ("YN", 1), ("YN", "B"), ("YN", 0)],
)
# Metal2 line of each row 1 drain net; nets of one line never overlap.
LEVEL = {
    ("Y", 1): 0, ("EP", 2): 0, ("YN", 3): 0,
    ("Y", 2): 1, ("EP", 3): 1, ("YN", 2): 1,
    ("Y", 3): 2, ("EP", "B"): 2, ("YN", 1): 2,
    ("Y", "B"): 3, ("EP", 1): 3, ("YN", "B"): 3,
}

# ---- row 2 blocks ------------------------------------------------------------
# Segments of switch bits, left to right; a lone bit 0 shows its source
# (NE0) on the side named.
BLOCKS = {
    "Y":  (-FOLLOWER_OFF, [[(0, "left")], [1, 2, 3]]),
    "EP": (0.0,           [[1, 2, 3], [(0, "right")]]),
    "YN": (FOLLOWER_OFF,  [[3, 2, 1], [(0, "right")]]),
}
SWITCH_FINGERS = {0: 1, 1: 1, 2: 2, 3: 4}


def mirror(x):
    return round(WIDTH - x, 6)


def at(offset):
    return round(CENTRE + offset, 6)


# ---- small helpers -----------------------------------------------------------

def place(component, cell, x, y):
    ref = component << cell
    ref.dmove((T.on_grid(x), T.on_grid(y)))
    return ref


def strip_x(x, length, index):
    left, right = devices.mos_strip(length, index)
    return round(x + (left + right) / 2, 6)


def gate_x(x, length, index):
    left, right = devices.mos_gate(length, index)
    return round(x + (left + right) / 2, 6)


def chain_width(length, fingers):
    return devices.mos_active_width(length, fingers)


def vias(component, level, x0, y0, x1, y1):
    """Via array in a box given by any two corners."""
    draw.vias(component, level, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def contacts(component, x0, y0, x1, y1):
    draw.contacts(component, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def stack(component, x, y0, y1, bottom, top, half=0.15):
    """Via stack over a box of width 2 half from bottom to top metal."""
    draw.via_stack(component, x - half, y0, x + half, y1, bottom, top)


def vline(component, metal, x, y0, y1, half):
    draw.rect(component, L.METALS[metal], x - half, min(y0, y1), x + half, max(y0, y1))


def hline(component, metal, x0, x1, y, half):
    draw.rect(component, L.METALS[metal], min(x0, x1), y - half, max(x0, x1), y + half)


def first_emitter(offset):
    return E.first_emitter(at(offset), NPN_NX)


# ---- floorplan ---------------------------------------------------------------

def flank_columns():
    """Left flank columns as (group, x), the tap x and the inner active edge."""
    columns, tap_x = [], None
    x = FLANK_EDGE + WELL_MARGIN
    gap = 0.0
    for item in COLUMNS:
        if item is None:
            tap_x = x - COLUMN_GAP + TAP_GAP / 2 - T.NTAP_SIZE / 2
            gap = TAP_GAP - COLUMN_GAP
            continue
        x += gap
        columns.append((item, x))
        x += chain_width(LOAD_L, UNITS[item]) + COLUMN_GAP
        gap = 0.0
    return columns, tap_x, x - COLUMN_GAP


def flank_well():
    return flank_columns()[2] + WELL_MARGIN


def row1_strips(x0):
    """Strips (x, net) and gates of row 1 from its left active edge x0."""
    nets, gates = {}, []
    x = x0
    for chain in ROW1:
        for position, (branch, group) in enumerate(chain):
            fingers = UNITS[group]
            drain = (branch, group)
            for index in range(fingers + 1):
                if fingers == 1:
                    is_drain = (index == 0) == (position == 0)
                else:
                    is_drain = index % 2 == 1
                net = drain if is_drain else "VSS"
                sx = strip_x(x, SOURCE_L, index)
                if nets.get(sx, net) != net:
                    raise ValueError(f"row 1 strip at {sx} is {nets[sx]} and {net}")
                nets[sx] = net
            gates += [gate_x(x, SOURCE_L, i) for i in range(fingers)]
            x += fingers * devices.mos_pitch(SOURCE_L)
        x += chain_width(SOURCE_L, 0) + ROW_GAP
    return sorted(nets.items()), gates


def row1_devices(x0):
    placed = []
    x = x0
    for chain in ROW1:
        for branch, group in chain:
            placed.append((branch, group, x))
            x += UNITS[group] * devices.mos_pitch(SOURCE_L)
        x += chain_width(SOURCE_L, 0) + ROW_GAP
    return placed


def block_layout(branch):
    """Devices (bit, x, fingers, finger w) and strips (x, net) of one switch block."""
    offset, segments = BLOCKS[branch]
    pitch = devices.mos_pitch(SWITCH_L)
    total = -BLOCK_GAP
    for segment in segments:
        fingers = sum(SWITCH_FINGERS[bit if isinstance(bit, int) else 0] for bit in segment)
        total += chain_width(SWITCH_L, fingers) + BLOCK_GAP
    x = at(offset) - total / 2
    parts, nets = [], {}
    for segment in segments:
        for position, item in enumerate(segment):
            if isinstance(item, tuple):
                bit, side = item
                fingers, finger = 1, BIT0_FINGER
                drains = {0: side == "right", 1: side == "left"}
            else:
                bit = item
                fingers, finger = SWITCH_FINGERS[bit], SWITCH_FINGER
                drains = {}
                for index in range(fingers + 1):
                    if fingers == 1:
                        drains[index] = (index == 1) == (position == 0)
                    else:
                        drains[index] = index % 2 == 0
            parts.append((bit, x, fingers, finger))
            for index in range(fingers + 1):
                net = (branch, "OUT") if drains[index] else (branch, bit)
                sx = strip_x(x, SWITCH_L, index)
                if nets.get(sx, net) != net:
                    raise ValueError(f"switch strip at {sx} is {nets[sx]} and {net}")
                nets[sx] = net
            x += fingers * pitch
        x += chain_width(SWITCH_L, 0) + BLOCK_GAP
    return parts, sorted(nets.items())


def row1_origin():
    """Left edge of row 1, set so that the EP bit 0 source sits under its switch."""
    ep_switch = [sx for sx, net in block_layout("EP")[1] if net == ("EP", 0)][0]
    ep_source = [sx for sx, net in row1_strips(0.0)[0] if net == ("EP", 0)][0]
    return round(ep_switch - ep_source, 6)


# ---- row 1 -------------------------------------------------------------------

def draw_row1(component, rises):
    """Sources, their VBN strap and Metal2 lines; rises maps a net to its riser x list."""
    x0 = row1_origin()
    for branch, group, x in row1_devices(x0):
        fingers = UNITS[group]
        place(component, devices.nmos_hv(SOURCE_FINGER * fingers, SOURCE_L, fingers), x, ROW1_Y)

    strips, gates = row1_strips(x0)
    top = ROW1_Y + SOURCE_FINGER
    half = E.STRIP_WIDTH / 2

    # gate strap to VBN
    draw.rect(component, L.GATPOLY, min(gates) - SOURCE_L / 2, E.GATE_STRAP[0],
              max(gates) + SOURCE_L / 2, E.GATE_STRAP[1])
    cut = L.CONT_SIZE / 2 + L.CONT_METAL_ENCLOSURE
    pad = E.GATE_PAD / 2
    for x in gates:
        draw.contacts(component, x - cut, E.GATE_CONTACT_Y - cut, x + cut, E.GATE_CONTACT_Y + cut)
        draw.via_stack(component, x - pad, E.GATE_CONTACT_Y - pad, x + pad, E.GATE_CONTACT_Y + pad, 1, 3)

    # sources down to VSS, drains onto their lines
    spans = {}
    for x, net in strips:
        if net == "VSS":
            draw.rect(component, L.METAL1, x - half, T.VSS_Y, x + half, top)
            continue
        draw.rect(component, L.METAL1, x - half, ROW1_Y, x + half, top)
        branch, group = net
        if group == 0:
            continue
        y0 = LINES[LEVEL[net]]
        draw.vias(component, 1, x - half, y0, x + half, y0 + LINE_WIDTH)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        y0 = LINES[LEVEL[net]]
        ends = xs + rises[net]
        draw.rect(component, L.METAL2, min(ends) - 0.25, y0, max(ends) + 0.25, y0 + LINE_WIDTH)
        for x in rises[net]:
            draw.vias(component, 2, x - 0.2, y0, x + 0.2, y0 + LINE_WIDTH)
    return strips


def check_lines(strips, rises):
    """No two nets of one Metal2 line overlap."""
    extents = {}
    for x, net in strips:
        if net != "VSS" and net[1] != 0:
            extents.setdefault(net, []).append(x)
    for net, xs in extents.items():
        xs += rises[net]
        extents[net] = (min(xs) - 0.25, max(xs) + 0.25)
    for level in range(len(LINES)):
        spans = sorted(extents[net] for net in extents if LEVEL[net] == level)
        for (a0, a1), (b0, b1) in zip(spans, spans[1:]):
            if b0 - a1 < 0.3:
                raise ValueError(f"row 1 line {level} has nets {a0:.2f}-{a1:.2f} and {b0:.2f}-{b1:.2f} too close")


# ---- row 2 -------------------------------------------------------------------

def draw_row2(component, keep_clear):
    """Switch blocks with their drain bars and XT stubs; returns the rise points of row 1 nets."""
    half = 0.15
    rises = {}
    stubs = []
    for branch in ("Y", "EP", "YN"):
        parts, strips = block_layout(branch)
        for bit, x, fingers, finger in parts:
            y = ROW2_Y + SWITCH_FINGER - finger
            place(component, devices.nmos_hv(finger * fingers, SWITCH_L, fingers), x, y)
            for index in range(fingers + 1):
                sx = strip_x(x, SWITCH_L, index)
                draw.rect(component, L.METAL1, sx - SWITCH_STRIP / 2, y, sx + SWITCH_STRIP / 2, y + finger)

            # gate strap and one contact to XT
            gates = [gate_x(x, SWITCH_L, i) for i in range(fingers)]
            draw.rect(component, L.GATPOLY, gates[0] - SWITCH_L / 2, ROW2_STRAP[0],
                      gates[-1] + SWITCH_L / 2, ROW2_STRAP[1])
            gx = max(gates, key=lambda g: min(abs(g - k) for k in keep_clear))
            cy = (ROW2_STRAP[0] + ROW2_STRAP[1]) / 2
            draw.contacts(component, gx - 0.13, cy - 0.13, gx + 0.13, cy + 0.13)
            draw.rect(component, L.METAL1, gx - 0.13, ROW2_PAD[0], gx + 0.13, ROW2_PAD[1])
            vy = (ROW2_PAD[0] + ROW2_PAD[1]) / 2
            draw.vias(component, 1, gx - 0.13, vy - 0.13, gx + 0.13, vy + 0.13)
            line = XT_LINES[bit]
            vline(component, 2, gx, vy - 0.15, line + XT_WIDTH + 0.05, 0.145)
            draw.vias(component, 1, gx - 0.145, line, gx + 0.145, line + XT_WIDTH)
            stubs.append(gx)

        outs = [x for x, net in strips if net[1] == "OUT"]
        for x, net in strips:
            if net[1] == "OUT":
                draw.rect(component, L.METAL1, x - half, OUT_BAR[0], x + half, OUT_BAR[1])
                draw.vias(component, 1, x - half, OUT_BAR[0], x + half, OUT_BAR[1])
                continue
            pad = NE0_PAD if net[1] == 0 else NE_PAD
            draw.rect(component, L.METAL1, x - half, pad[0], x + half, pad[1])
            stack(component, x, pad[0], pad[1], 1, 3)
            rises.setdefault(net, []).append(x)

        # drain bar out to the riser and the base drains' jump
        offset = BLOCKS[branch][0]
        if branch == "EP":
            ends = [at(-SWITCH_OFF) - EMITTER_RISER / 2, at(SWITCH_OFF) + EMITTER_RISER / 2]
            jump = at(EP_JUMP_OFF)
        else:
            sign = -1 if offset < 0 else 1
            jump = at(sign * JUMP_OFF)
            ends = [jump]
        draw.rect(component, L.METAL2, min(outs + ends) - 0.2, OUT_BAR[0], max(outs + ends) + 0.2, OUT_BAR[1])
        rises[(branch, "B")] = [jump]
        vline(component, 3, jump, LINES[LEVEL[(branch, "B")]], OUT_BAR[1], 0.2)
        draw.vias(component, 2, jump - 0.2, OUT_BAR[0], jump + 0.2, OUT_BAR[1])

    # XT lines
    for line in XT_LINES:
        draw.rect(component, L.METAL1, min(stubs) - 0.3, line, max(stubs) + 0.3, line + XT_WIDTH)
    return rises


def draw_ne_risers(component, rises, row1):
    """Metal3 from each row 1 line to the switch sources; bit 0 jogs in from its source."""
    for net, xs in rises.items():
        branch, group = net
        if group in ("B", 0):
            continue
        y0 = LINES[LEVEL[net]]
        for x in xs:
            vline(component, 3, x, y0, NE_PAD[1], 0.2)
    for branch in ("Y", "EP", "YN"):
        (target,) = rises[(branch, 0)]
        (source,) = [x for x, net in row1 if net == (branch, 0)]
        y = (LINES[1] + LINES[2]) / 2
        stack(component, source, y - 0.3, y + 0.3, 1, 3)
        if abs(source - target) < 1e-6:
            vline(component, 3, source, y - 0.3, NE0_PAD[1], 0.2)
            continue
        jog = (NE0_JOG[0] + NE0_JOG[1]) / 2
        vline(component, 3, source, y - 0.3, NE0_JOG[1], 0.2)
        hline(component, 3, source - 0.2, target + 0.2, jog, 0.2)
        vline(component, 3, target, NE0_JOG[0], NE0_PAD[1], 0.2)


# ---- loads -------------------------------------------------------------------

class Side:
    """Left-flank coordinates, mapped to the right flank by mirroring."""

    def __init__(self, left):
        self.left = left

    def x(self, x):
        return x if self.left else mirror(x)

    def device(self, x, width):
        return x if self.left else mirror(x + width)

    def rect(self, component, layer, x0, y0, x1, y1):
        draw.rect(component, layer, self.x(x0), y0, self.x(x1), y1)


def draw_flank(component, side):
    """Trim, switch and rppd columns of one side, with their buses and straps."""
    columns, tap_x, inner = flank_columns()
    well = inner + WELL_MARGIN
    f = side.x

    side.rect(component, L.NWELL, FLANK_EDGE, SWITCH_Y - WELL_MARGIN, well, T.HEIGHT)
    side.rect(component, L.THICKGATEOX, FLANK_EDGE, SWITCH_Y - WELL_MARGIN, well, T.HEIGHT)
    # one pSD over the rppds and up into the npn band, one over each trim run
    side.rect(component, L.PSD, columns[0][1] - 0.18, RPPD_Y - 0.61, inner + 0.18, T.PSD_NPN_BAND[0])
    for run in ([c for c in columns if c[1] < tap_x], [c for c in columns if c[1] > tap_x]):
        run_end = run[-1][1] + chain_width(LOAD_L, UNITS[run[-1][0]])
        side.rect(component, L.PSD, run[0][1] - 0.18, TRIM_Y - 0.4, run_end + 0.18, TRIM_Y + TRIM_FINGER + 0.4)

    half = LOAD_STRIP / 2
    heads = []
    stairs = {}
    for group, x in columns:
        fingers = UNITS[group]
        span = chain_width(LOAD_L, fingers)
        place(component, devices.pmos_hv(TRIM_FINGER * fingers, LOAD_L, fingers), side.device(x, span), TRIM_Y)
        place(component, devices.pmos_hv(LOAD_FINGER * fingers, LOAD_L, fingers), side.device(x, span), SWITCH_Y)
        rppd_w = RPPD_UNIT * fingers
        rppd_x = x + (span - rppd_w) / 2
        place(component, devices.rppd(rppd_w, RPPD_L), side.device(rppd_x, rppd_w), RPPD_Y)
        heads.append((rppd_x, rppd_w))

        strips = [strip_x(x, LOAD_L, i) for i in range(fingers + 1)]
        gates = [gate_x(x, LOAD_L, i) for i in range(fingers)]
        for index, sx in enumerate(strips):
            if index % 2 == 0:
                # trim source to VDD, switch PA up to the bar
                side.rect(component, L.METAL1, sx - half, TRIM_Y, sx + half, T.HEIGHT)
                side.rect(component, L.METAL1, sx - half, SWITCH_Y, sx + half, SWITCH_Y + LOAD_FINGER)
                side.rect(component, L.METAL1, sx - 0.13, PA_VIAS[0][0], sx + 0.13, PA_VIAS[0][1])
                vias(component, 1, f(sx - 0.13), PA_VIAS[0][0], f(sx + 0.13), PA_VIAS[0][1])
            else:
                # trim PA down to the bar, switch PB down to the rppd
                side.rect(component, L.METAL1, sx - half, TRIM_Y, sx + half, TRIM_Y + TRIM_FINGER)
                side.rect(component, L.METAL1, sx - 0.13, PA_VIAS[1][0], sx + 0.13, PA_VIAS[1][1])
                vias(component, 1, f(sx - 0.13), PA_VIAS[1][0], f(sx + 0.13), PA_VIAS[1][1])
                side.rect(component, L.METAL1, sx - half, PB_BAR[0], sx + half, SWITCH_Y + LOAD_FINGER)
        side.rect(component, L.METAL2, x, PA_BAR[0], x + span, PA_BAR[1])
        drains = strips[1::2]
        side.rect(component, L.METAL1, min(drains[0] - half, rppd_x), PB_BAR[0],
                  max(drains[-1] + half, rppd_x + rppd_w), PB_BAR[1])

        # straps: VBP over the trims, XB under the switches
        for strap, pad in ((VBP_STRAP, VBP_PAD), (XB_STRAP, XB_PAD)):
            side.rect(component, L.GATPOLY, gates[0] - LOAD_L / 2, strap[0], gates[-1] + LOAD_L / 2, strap[1])
            cut_y = (strap[0] + strap[1]) / 2
            via_y = (pad[0] + pad[1]) / 2
            for gx in gates:
                contacts(component, f(gx) - 0.13, cut_y - 0.13, f(gx) + 0.13, cut_y + 0.13)
                draw.rect(component, L.METAL1, f(gx) - 0.13, pad[0], f(gx) + 0.13, pad[1])
                vias(component, 1, f(gx) - 0.13, via_y - 0.13, f(gx) + 0.13, via_y + 0.13)
        side.rect(component, L.METAL2, x, XB_LINE[0], x + span, XB_LINE[1])
        stairs[group] = x + span / 2

    # VBP line and its riser to the track
    side.rect(component, L.METAL2, VBP_RISER_X - 0.2, VBP_LINE[0], inner, VBP_LINE[1])
    side.rect(component, L.METAL3, VBP_RISER_X - 0.2, T.VBP_Y - T.BIAS_WIDTH / 2, VBP_RISER_X + 0.2, VBP_LINE[1])
    vias(component, 2, f(VBP_RISER_X) - 0.2, VBP_LINE[0], f(VBP_RISER_X) + 0.2, VBP_LINE[1])

    # base group switch gates to VSS
    base_x = dict(columns)["B"]
    side.rect(component, L.METAL2, VSS_DROP_X - 0.15, XB_LINE[0], base_x, XB_LINE[1])
    side.rect(component, L.METAL2, VSS_DROP_X - 0.15, 0.20, VSS_DROP_X + 0.15, XB_LINE[1])
    vias(component, 1, f(VSS_DROP_X) - 0.15, 0.25, f(VSS_DROP_X) + 0.15, 0.75)

    # taps
    for y in FLANK_TAPS_Y:
        place(component, devices.ntap1(T.NTAP_SIZE, T.NTAP_SIZE), side.device(tap_x, T.NTAP_SIZE), y)
    side.rect(component, L.METAL1, tap_x + 0.08, FLANK_TAPS_Y[0] + 0.5, tap_x + T.NTAP_SIZE - 0.08, T.HEIGHT)

    # rppd ends onto the collector bus
    riser = -RISER_OFF if side.left else RISER_OFF
    riser_x = at(riser)
    bus_end = riser_x + (BUS_PAD / 2 if side.left else -BUS_PAD / 2)
    bus_start = f(heads[0][0] - 0.1)
    draw.rect(component, L.METAL2, bus_start, BUS[0], bus_end, BUS[1])
    for rppd_x, rppd_w in heads:
        vias(component, 1, f(rppd_x + 0.02), RPPD_Y - 0.43, f(rppd_x + rppd_w - 0.02), RPPD_Y - 0.13)
    draw.rect(component, L.METAL3, riser_x - BUS_PAD / 2, BUS[0], riser_x + BUS_PAD / 2, BUS[1])
    vias(component, 2, riser_x - BUS_PAD / 2, BUS[0], riser_x + BUS_PAD / 2, BUS[1])
    return {group: f(x) for group, x in stairs.items()}


def clear_rppds(component, boxes=()):
    """Open the thick oxide over the rppd bodies.

    The kit's LVS deck takes no poly resistor under ThickGateOx, so the band
    is cut between the row 1 gates and the flank wells, and boxes lists the
    cuts over the slowing resistors.
    """
    columns, _, inner = flank_columns()
    layout = component.kcl.layout
    shapes = component.kdb_cell.shapes(layout.layer(*L.THICKGATEOX))
    holes = kdb.Region()
    for side in (Side(True), Side(False)):
        x0, x1 = sorted((side.x(columns[0][1] - 0.18), side.x(inner + 0.18)))
        hole = kdb.DBox(x0, RPPD_TGO_CUT, x1, SWITCH_Y - WELL_MARGIN)
        holes.insert(hole.to_itype(layout.dbu))
    for box in boxes:
        holes.insert(kdb.DBox(*box).to_itype(layout.dbu))
    kept = kdb.Region(shapes) - holes
    shapes.clear()
    shapes.insert(kept)


def draw_stairs(component, stairs_left, stairs_right):
    """XB and VSS Metal3 from each switch strap up to its level across the top."""
    for group, x_left in stairs_left.items():
        level = VSS_LEVEL if group == "B" else XB_LEVEL[group]
        x_right = stairs_right[group]
        for x in (x_left, x_right):
            draw.vias(component, 2, x - STAIR_WIDTH / 2, XB_LINE[0], x + STAIR_WIDTH / 2, XB_LINE[1])
            vline(component, 3, x, XB_LINE[0] - 0.05, level + LEVEL_WIDTH / 2, STAIR_WIDTH / 2)
        hline(component, 3, x_left - STAIR_WIDTH / 2, x_right + STAIR_WIDTH / 2, level, LEVEL_WIDTH / 2)


# ---- npn pair and followers --------------------------------------------------

def draw_npns(component):
    emitter, base, collector = E.npn_boxes(NPN_NX)
    offsets = (-FOLLOWER_OFF, -SWITCH_OFF, SWITCH_OFF, FOLLOWER_OFF)
    draw.place_npns(component, [first_emitter(o) for o in offsets], E.NPN_Y, nx=NPN_NX)
    top = E.NPN_Y + collector[3]
    bottom = E.NPN_Y + collector[1]

    # emitters down to the drain bars
    for offset, name in ((-FOLLOWER_OFF, "Y"), (-SWITCH_OFF, None), (SWITCH_OFF, None), (FOLLOWER_OFF, "YN")):
        E.draw_riser(component, at(offset), name, bus=OUT_BAR, emitter=emitter, width=EMITTER_RISER)

    # load current up from the buses into the switch collectors
    for sign in (-1, 1):
        x0, y0, x1, y1 = E.offset(first_emitter(sign * SWITCH_OFF), E.NPN_Y, collector)
        draw.via_stack(component, x0, y0, x1, y1, 1, 3)
        riser_x = at(sign * RISER_OFF)
        vline(component, 3, riser_x, BUS[0], y1, RISER_WIDTH / 2)

    # follower collectors to VDD on Metal2
    for sign in (-1, 1):
        x = at(sign * FOLLOWER_OFF)
        x0, y0, x1, y1 = E.offset(first_emitter(sign * FOLLOWER_OFF), E.NPN_Y, collector)
        draw.rect(component, L.METAL2, x0, y0, x1, y1)
        draw.vias(component, 1, x0, y0, x1, y1)
        vline(component, 2, x, y0, SUPPLY_TOP[1], SUPPLY_WIDTH / 2)
        draw.rect(component, L.METAL2, x - SUPPLY_PAD / 2, SUPPLY_TOP[0], x + SUPPLY_PAD / 2, SUPPLY_TOP[1])
        draw.vias(component, 1, x - SUPPLY_PAD / 2, SUPPLY_TOP[0], x + SUPPLY_PAD / 2, SUPPLY_TOP[1])

    # CN to the YN follower, CP to the Y follower
    for sign, link_y in ((-1, E.LINK_N_Y), (1, E.LINK_P_Y)):
        from_x = at(sign * SWITCH_OFF)
        draw.rect(component, L.METAL1, from_x - 0.3, top - 0.05, from_x + 0.3, link_y + E.STACK_HALF)
        follower = first_emitter(-sign * FOLLOWER_OFF)
        if sign < 0:
            drop_x = follower + emitter[0] - LINK_DROP_GAP - E.PIN_WIDTH / 2
        else:
            drop_x = follower + emitter[2] + LINK_DROP_GAP + E.PIN_WIDTH / 2
        E.draw_link(component, from_x, link_y, drop_x, follower, base=base)

    # inputs
    pin_left = round(round((CENTRE - INPUT_PIN_OFF) / T.PIN_PITCH) * T.PIN_PITCH, 6)
    E.draw_input_pin(component, "A", first_emitter(-SWITCH_OFF), pin_left, base=base)
    E.draw_input_pin(component, "AN", first_emitter(SWITCH_OFF), mirror(pin_left), base=base)

    # inner nets named as in the schematic
    for name, sign in (("CN", -1), ("CP", 1)):
        draw.net_label(component, name, 1, at(sign * SWITCH_OFF), (bottom + top) / 2)
    draw.net_label(component, "EP", 2, at(-SWITCH_OFF), E.NPN_Y + emitter[1] - 1.0)


# ---- bit drivers -------------------------------------------------------------

def sizes(stage, bit):
    return (FIRST if stage == "first" else SECOND)[bit]


def inverter_width(stage, bit):
    (wn, ln, nn), (wp, lp, np_) = sizes(stage, bit)
    shift = DRIVERS[(stage, bit)][1]
    return max(shift + chain_width(ln, nn), chain_width(lp, np_))


def nmos_span(stage, bit):
    (wn, ln, nn), _ = sizes(stage, bit)
    x, shift = DRIVERS[(stage, bit)]
    return x + shift, x + shift + chain_width(ln, nn), wn / nn


def check_drivers():
    """Columns apart, and no NMOS in the way of a slowing resistor."""
    columns = sorted(DRIVERS, key=lambda key: DRIVERS[key][0])
    for left, right in zip(columns, columns[1:]):
        if DRIVERS[left][0] + inverter_width(*left) + DRIVER_GAP > DRIVERS[right][0] + 1e-6:
            raise ValueError(f"driver columns {left} and {right} overlap")
    for bit, (length, left, lane, _, _) in SLOWING.items():
        right = left + length + 2 * RPPD_END
        for key in DRIVERS:
            x0, x1, finger = nmos_span(*key)
            if lane == 1 and finger <= 1.0:
                continue
            if x0 - LANE_CLEAR < right and x1 + LANE_CLEAR > left:
                raise ValueError(f"driver {key} sits on the bit {bit} resistor")


def draw_inverter(component, stage, bit, track=None):
    """One inverter column; returns the x of its input and of its output.

    A first inverter's output column runs down to its DF track.
    """
    (wn, ln, nn), (wp, lp, np_) = sizes(stage, bit)
    x, shift = DRIVERS[(stage, bit)]
    n_x = x + shift
    n_height = wn / nn
    p_height = wp / np_
    n_y = DRIVER_N_TOP - n_height
    place(component, devices.nmos_hv(wn, ln, nn), n_x, n_y)
    place(component, devices.pmos_hv(wp, lp, np_), x, DRIVER_P_Y)

    # shared gate bar and its contact
    gates = [gate_x(n_x, ln, i) for i in range(nn)] + [gate_x(x, lp, i) for i in range(np_)]
    lengths = [ln] * nn + [lp] * np_
    draw.rect(component, L.GATPOLY, min(g - l / 2 for g, l in zip(gates, lengths)), DRIVER_BAR[0],
              max(g + l / 2 for g, l in zip(gates, lengths)), DRIVER_BAR[1])
    cut_x = gate_x(x, max(ln, lp), 0) if ln == lp else x + devices.mos_gate(ln, 0)[0] + 0.25
    input_x = D_TRACK[bit] if stage == "first" else strip_x(x, ln, 0)
    draw.contacts(component, cut_x - 0.13, DRIVER_CUT_Y - 0.13, cut_x + 0.13, DRIVER_CUT_Y + 0.13)
    pad_x0 = min(strip_x(x, ln, 0), input_x) - 0.145
    pad_x1 = max(cut_x + 0.13, input_x + 0.145)
    draw.rect(component, L.METAL1, pad_x0, DRIVER_CUT_Y - 0.18, pad_x1, DRIVER_CUT_Y + 0.18)
    draw.vias(component, 1, input_x - 0.145, DRIVER_CUT_Y - 0.13, input_x + 0.145, DRIVER_CUT_Y + 0.13)

    # sources to the rails, drains to one output column
    output_x = strip_x(n_x, ln, 1)
    for index in range(nn + 1):
        sx = strip_x(n_x, ln, index)
        if index % 2 == 0:
            draw.rect(component, L.METAL1, sx - 0.08, DRIVER_VSS[0], sx + 0.08, n_y + 0.1)
        else:
            draw.rect(component, L.METAL1, sx - 0.15, DRIVER_N_VIA - 0.15, sx + 0.15, DRIVER_N_VIA + 0.15)
            draw.vias(component, 1, sx - 0.15, DRIVER_N_VIA - 0.15, sx + 0.15, DRIVER_N_VIA + 0.15)
    n_drains = [strip_x(n_x, ln, i) for i in range(1, nn + 1, 2)]
    for index in range(np_ + 1):
        sx = strip_x(x, lp, index)
        if index % 2 == 0:
            draw.rect(component, L.METAL1, sx - 0.08, DRIVER_P_Y + p_height - 0.1, sx + 0.08, T.HEIGHT)
        else:
            draw.rect(component, L.METAL1, sx - 0.15, DRIVER_P_VIA - 0.15, sx + 0.15, DRIVER_P_VIA + 0.15)
            draw.vias(component, 1, sx - 0.15, DRIVER_P_VIA - 0.15, sx + 0.15, DRIVER_P_VIA + 0.15)
    p_drains = [strip_x(x, lp, i) for i in range(1, np_ + 1, 2)]
    hline(component, 2, min(n_drains + [output_x]) - 0.145, max(n_drains + [output_x]) + 0.145, DRIVER_N_VIA, 0.145)
    hline(component, 2, min(p_drains + [output_x]) - 0.145, max(p_drains + [output_x]) + 0.145, DRIVER_P_VIA, 0.145)
    bottom = OUTPUT_SPAN[0] if track is None else track - 0.15
    vline(component, 2, output_x, bottom, OUTPUT_SPAN[1], 0.145)
    return input_x, output_x


def draw_drivers(component):
    """Both inverters of every bit; returns the x of each DF output column."""
    check_drivers()
    low = flank_well()
    draw.rect(component, L.NWELL, low, DRIVER_WELL_Y, mirror(low), T.HEIGHT)
    draw.rect(component, L.THICKGATEOX, low, DRIVER_TGO_Y, mirror(low), T.HEIGHT)

    # one pSD over the PMOS of each half
    left = [key for key in DRIVERS if DRIVERS[key][0] < CENTRE]
    right = [key for key in DRIVERS if key not in left]
    for half in (left, right):
        x0 = min(DRIVERS[key][0] for key in half) - 0.18
        x1 = max(DRIVERS[key][0] + inverter_width(*key) for key in half) + 0.18
        draw.rect(component, L.PSD, x0, DRIVER_P_Y - 0.4, x1, DRIVER_P_Y + DRIVER_FINGER + 0.4)

    ends = []
    outputs = {}
    for (stage, bit), (x, _) in DRIVERS.items():
        track = SLOWING[bit][4] if stage == "first" else None
        input_x, output_x = draw_inverter(component, stage, bit, track)
        ends += [x, x + inverter_width(stage, bit)]
        if stage == "first":
            draw.pin(component, f"D{bit}", 2, input_x - 0.15, D_PIN[0], input_x + 0.15, D_PIN[1])
            outputs[bit] = output_x
        else:
            low_end = min(DRIVER_CUT_Y, XB_LEVEL[bit]) - 0.2
            high_end = max(DRIVER_CUT_Y, XB_LEVEL[bit]) + 0.2
            vline(component, 2, input_x, low_end, high_end, 0.145)
            draw.vias(component, 2, input_x - 0.145, XB_LEVEL[bit] - 0.14, input_x + 0.145, XB_LEVEL[bit] + 0.14)

            # XT across to the centre and down to its Metal1 line
            level = XT_LEVEL[bit]
            drop = at(XT_DROP[bit])
            draw.vias(component, 2, output_x - 0.145, level - 0.14, output_x + 0.145, level + 0.14)
            hline(component, 3, drop - 0.2, output_x + 0.2, level, LEVEL_WIDTH / 2)
            draw.vias(component, 2, drop - 0.14, level - 0.14, drop + 0.14, level + 0.14)
            line = XT_LINES[bit]
            vline(component, 2, drop, line - 0.1, level + 0.2, 0.14)
            draw.vias(component, 1, drop - 0.14, line, drop + 0.14, line + XT_WIDTH)
            draw.net_label(component, f"XT{bit}", 2, drop, (line + level) / 2)

    # NMOS sources to VSS from the top level
    drop_x = low + 0.05
    draw.rect(component, L.METAL1, drop_x - 0.15, DRIVER_VSS[0], max(ends), DRIVER_VSS[1])
    vline(component, 2, drop_x, (DRIVER_VSS[0] + DRIVER_VSS[1]) / 2 - 0.145, VSS_LEVEL + 0.145, 0.15)
    draw.vias(component, 1, drop_x - 0.15, DRIVER_VSS[0], drop_x + 0.15, DRIVER_VSS[1])
    draw.vias(component, 2, drop_x - 0.15, VSS_LEVEL - 0.14, drop_x + 0.15, VSS_LEVEL + 0.14)
    return outputs


def draw_slowing(component, outputs):
    """rppd from each DF to its XB; returns the thick-oxide boxes to open over them."""
    holes = []
    for bit, (length, left, lane, df_end, track) in SLOWING.items():
        y = LANE_Y[lane]
        body = left + RPPD_END
        right = body + length + RPPD_END
        ref = component << devices.rppd(RPPD_UNIT, length)
        origin = kdb.DVector(T.on_grid(body + length), T.on_grid(y - RPPD_UNIT / 2))
        ref.dtrans = kdb.DTrans(kdb.DTrans.R90, origin)
        holes.append((left, DRIVER_TGO_Y, right, LANE_TGO_TOP[lane]))
        if lane == 1:
            # join the npn band's pSD so that no EXTBlock edge faces it
            draw.rect(component, L.PSD, left, T.PSD_NPN_BAND[1] - 0.1, right, y + RPPD_PSD)

        heads = {"left": body - RPPD_HEAD, "right": body + length + RPPD_HEAD}
        for x in heads.values():
            draw.vias(component, 1, x - 0.15, y - 0.23, x + 0.15, y + 0.23)

        # DF down the output column, along its track and up to its head
        df_x = heads[df_end]
        out_x = outputs[bit]
        for x in (out_x, df_x):
            draw.vias(component, 2, x - 0.14, track - 0.14, x + 0.14, track + 0.14)
        hline(component, 3, min(out_x, df_x) - 0.15, max(out_x, df_x) + 0.15, track, 0.14)
        vline(component, 2, df_x, track - 0.15, y + 0.23, 0.14)
        draw.net_label(component, f"DF{bit}", 3, (out_x + df_x) / 2, track)

        # XB up to its level
        xb_x = heads["left" if df_end == "right" else "right"]
        level = XB_LEVEL[bit]
        vline(component, 2, xb_x, y - 0.23, level + 0.15, 0.14)
        draw.vias(component, 2, xb_x - 0.14, level - 0.14, xb_x + 0.14, level + 0.14)
    return holes


# ---- cell --------------------------------------------------------------------

def build():
    component = gf.Component(NAME)
    draw.row_frame(
        component, WIDTH,
        ntap_x=[at(-T.NTAP_SIZE / 2)],
        ptap_x=draw.tap_positions(WIDTH, T.PTAP_SIZE),
    )

    draw_npns(component)

    keep_clear = [at(o) for o in (-FOLLOWER_OFF, -SWITCH_OFF, SWITCH_OFF, FOLLOWER_OFF)]
    keep_clear += [at(o) for o in XT_DROP.values()]
    rises = draw_row2(component, keep_clear)
    row1 = draw_row1(component, rises)
    check_lines(row1, rises)
    draw_ne_risers(component, rises, row1)

    stairs = [draw_flank(component, Side(left)) for left in (True, False)]
    draw_stairs(component, *stairs)
    outputs = draw_drivers(component)
    holes = draw_slowing(component, outputs)

    clear_rppds(component, holes)

    for bit in range(4):
        x = stairs[0][bit]
        draw.net_label(component, f"XB{bit}", 3, x, 14.0)
    return component
