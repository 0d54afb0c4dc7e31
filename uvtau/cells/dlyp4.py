# ==============================================================================
# dlyp4.py  ECL delay stage with steered tail DAC and segmented loads
# ==============================================================================

import functools

import gdsfactory as gf
import klayout.db as kdb

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T
from uvtau.cells import blocks as B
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

WIDTH = 115.20

# ---- groups ------------------------------------------------------------------
# Units of 80 uA in each group; the base group B is always on.
UNITS = {"B": 4, 3: 8, 2: 4, 1: 2, 0: 1}
GROUPS = ("B", 3, 2, 1, 0)                     # from the cell edge inward
BITS = (3, 2, 1, 0)

# ---- tail row ----------------------------------------------------------------
# The follower tails are drawn with 16 fingers of 3.8 um (60.8 um in all), so
# that each leaves room for the chains above it.
FOLLOWER_TAIL = (60.8, 0.8, 16)
SOURCE_L      = 0.8
SOURCE_FINGER = 3.2
MTF1_X        = 57.60
MTF2_X        = 37.92
MVS_X         = 29.30

# ---- chain row ---------------------------------------------------------------
# Each bit is one chain of MON, MC and MOFF sharing their NC strips, and the
# cascodes are drawn with 4 um fingers, twice the schematic's count.
CHAIN_Y      = 7.00
CHAIN_FINGER = 4.0
CHAIN_L      = 0.6
CHAIN_X      = {0: 1.00, 1: 5.72, 2: 14.36, 3: 82.54}
MCB_X        = 30.84
NS_BAR       = (7.05, 7.35)                  # Metal2 over the cascode sources
NC_BAR       = (8.05, 8.35)                  # Metal2 over the NC strips
OUT_BAR      = (9.60, 9.90)                  # Metal2, EP under MON and VDD under MOFF

# ---- npn13G2, emitter Metal2 centres -----------------------------------------
NPN_NX        = 2
NPN_Y         = 15.30
EMITTER_PITCH = 1.85
QSW1_X        = 39.775
QF2_X         = 48.825
QXL_X         = 56.95
QF1_X         = 65.075
QSW2_X        = 74.125
SERIES_Y      = 7.80
RISER         = 1.00
FOLLOWER_CURRENT = 1.52e-3

# ---- load columns ------------------------------------------------------------
LOAD_L        = 0.5
COLUMN_X      = 1.12                         # its ThickGateOx 0.86 um from a neighbour's (TGO.e)
COLUMN_GAP    = 0.30
TAP_SLOT      = 2.60                         # ntap between groups B and 3, NBL.f clear
COLUMN_TAP_Y  = T.NTAP_Y
TRIM_Y        = 12.42
SWITCH_Y      = 21.28
TRIM_FINGER   = 8.0
SWITCH_FINGER = 4.0

# ---- load resistor fields ----------------------------------------------------
FIELD_X       = 23.90                        # CN field, left implant edge
FIELD_Y       = 11.80                        # implant bottom
FIELD_PITCH   = 0.00                         # implants abut and merge
HEAD_GAP      = 0.18                         # poly between the RS and RP heads

# ---- bias block and drivers --------------------------------------------------
BIAS_P_X   = 70.40
BIAS_TOP   = 24.70
BIAS_N_X   = 77.50
DRIVER_P_Y = 22.70
# Left edges of the driver PMOS. Every drain via and strap keeps clear of the
# Metal2 risers that cross the row (VDD, QF2's supply, XL and QF1's supply),
# and the row's ntap sits under QF2's supply, within 20 um of every PMOS (LU.a).
DRIVER_P_X = {("first", 3): 36.15, ("first", 1): 43.79, ("second", 1): 46.15,
              ("second", 3): 49.94, ("first", 0): 57.58, ("first", 2): 59.06,
              ("second", 0): 63.18, ("second", 2): 65.38}
DRIVER_TAP_X = 48.58
DRAIN_STRAP = (23.55, 23.85)                 # Metal2 over the driver PMOS drains
DRIVER_N_Y = 19.70                           # pSD.j1 clear of the npn band
XL_TOP = (19.20, 19.50)                      # Metal1 under the driver NMOS
DRIVER_TGO = (0.52, 69.78)                   # ThickGateOx margin, right end at the bias well
# Left edges of the driver NMOS, each under its PMOS as far as the row allows
# and 0.62 um clear of the bias PMOS well (NW.d1).
DRIVER_N_X = {("first", 3): 36.15, ("first", 1): 43.69, ("second", 1): 46.35,
              ("second", 3): 49.94, ("first", 0): 56.90, ("first", 2): 58.48,
              ("second", 0): 63.00, ("second", 2): 64.93}
N_STRAP = (20.10, 20.40)                     # Metal2 over the driver NMOS drains
# Metal2 from each NMOS drain up to its PMOS drain, at these x
DRAIN_LINK = {("first", 3): 39.24, ("second", 3): 53.03, ("first", 2): 61.57,
              ("second", 2): 68.02}
# DF on Metal3 under the XB levels, from the first stage to the second's gate
DF_TRACK = {3: (21.45, 51.50), 2: (21.45, 66.50), 0: (20.60, 63.35)}
# DI risers to the first gates, DI0 along the chain row and DI1 over the npns
DI_RISE  = {0: 55.58, 1: 44.10, 2: 62.45}
DI_LINE  = 9.45                              # Metal3
DI1_LINE = 19.10                             # Metal3
DI3_LINE = 11.95                             # Metal3 between DT0's and DT1's
DI3_RISE = 42.85
DT0_TOP  = 19.70                             # Metal3 under the driver NMOS
DT0_LOW  = 11.20                             # Metal3 over the EP bridge
DT0_X    = 60.00
XB0_RISE = 78.86                             # between the bias block and the CP riser
DF2_LINE = 18.90                             # Metal3 over the CP link
DF2_DROP = 77.60
XB0_TURN = 19.65                             # Metal2 under the bias block
DT1_TOP  = 19.70                             # Metal3, west of DT0's
DT1_LOW  = 12.50                             # Metal3 over QXL
DT1_X    = (56.50, 61.20)                    # Metal3 down, Metal2 down
DT2_TOP  = 19.65                             # Metal3 under the bias block
DT2_X    = 71.20
DRIVER_GAP = 0.30
# (w, l, ng) of the NMOS and PMOS of each inverter. The NMOS are folded into
# fingers of at most 1.6 um to fit under the PMOS row, so that MIN1 to MJN3
# have more fingers than the schematic gives them.
INVERTER = {0: ((1.0, 0.6, 1), (2.0, 0.5, 1)), 1: ((2.0, 0.6, 2), (4.0, 0.5, 2)),
            2: ((4.0, 0.6, 4), (8.0, 0.5, 4)), 3: ((8.0, 0.6, 5), (16.0, 0.5, 8))}
MXK = (8.0, 2.0, 2)
MVK = (8.0, 2.0, 2)
MVD = (2.5, 2.0, 1)

# ---- resistors ---------------------------------------------------------------
RPPD_UNIT  = 0.5
PARALLEL_L = 5.5
SERIES_L   = 3.0
RHIGH_W    = 0.5
RD_L       = 3.0
RB_L       = {0: 7.3, 1: 3.65, 2: 1.8, 3: 0.9}
RT_L       = {0: 22.9, 1: 11.3, 2: 7.1, 3: 4.5}
RES_END    = 0.61                            # implants beyond the body
RES_SIDE   = 0.18
# rhigh lanes: (left implant edge, body bottom, resistors left to right)
LANES = [
    (40.60, 10.75, [("RT", 0), ("RT", 2), ("RB", 1)]),
    (49.30, 9.35,  [("RT", 1)]),
    (68.80, 9.35,  [("RB", 0)]),
    (104.60, 3.00, [("RT", 3)]),
    (49.50, 8.00,  [("RD", 0), ("RD", 1), ("RD", 2)]),
    (69.60, 8.00,  [("RD", 3), ("RB", 2), ("RB", 3)]),
]
# ThickGateOx is opened over the resistors of the chain row and over RT3 on
# the tail row, 0.86 um clear of the devices' own (TGO.e).
TGO_HOLES = [(40.20, 7.63, 81.40, T.TGO_BAND[1]), (104.40, 2.60, 110.52, 3.90)]
LANE_GAP = 0.45


def mirror(x):
    return round(WIDTH - x, 6)


# ---- small helpers -----------------------------------------------------------

def place(component, cell, x, y):
    ref = component << cell
    ref.dmove((T.on_grid(x), T.on_grid(y)))
    return ref


def stack(component, x, y, bottom, top, half=0.15):
    draw.via_stack(component, x - half, y - half, x + half, y + half, bottom, top)


def vline(component, metal, x, y0, y1, half):
    draw.rect(component, L.METALS[metal], x - half, min(y0, y1), x + half, max(y0, y1))


def hline(component, metal, x0, x1, y, half):
    draw.rect(component, L.METALS[metal], min(x0, x1), y - half, max(x0, x1), y + half)


def bar_drop(component, bar, x, y_from, layer):
    """Pad, vias and a vertical of the given metal from y_from onto a gate bar."""
    top = bar[3] + 0.12
    draw.rect(component, L.METAL2, x - 0.15, bar[1], x + 0.15, top)
    draw.vias(component, 1, x - 0.15, bar[1], x + 0.15, bar[3])
    vline(component, layer, x, min(bar[1], y_from), max(top, y_from), 0.15)
    if layer == 3:
        draw.vias(component, 2, x - 0.15, bar[1], x + 0.15, bar[3])


@functools.cache
def npn_boxes(nx):
    """Emitter Metal2, base and collector Metal1 of an npn13G2, from its first emitter."""
    cell = devices.npn13g2(nx)
    layout = cell.kcl.layout
    m1 = kdb.Region(cell.kdb_cell.begin_shapes_rec(layout.layer(*L.METAL1))).merged()
    m2 = kdb.Region(cell.kdb_cell.begin_shapes_rec(layout.layer(*L.METAL2))).merged()
    boxes = [p.bbox().to_dtype(layout.dbu) for p in m1.each()]
    base = min(boxes, key=lambda b: b.bottom)
    collector = max(boxes, key=lambda b: b.top)
    emitter = m2.bbox().to_dtype(layout.dbu)
    as_tuple = lambda b: (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
    return as_tuple(emitter), as_tuple(base), as_tuple(collector)


def first_emitter(centre, nx=NPN_NX):
    return round(centre - (nx - 1) * EMITTER_PITCH / 2, 6)
# ---- tail row ----------------------------------------------------------------

def draw_tail_row(component, chains, ns_bars):
    """Follower tails, DAC sources under their cascodes and MVS, all from VBN."""
    tails = {}
    for name, x, net in (("MTF1", MTF1_X, "TY"), ("MTF2", MTF2_X, "TYN")):
        device = B.tail(component, FOLLOWER_TAIL, x)
        draw.net_label(component, net, 2, device.centre, sum(B.TAIL_BUS) / 2)
        tails[name] = device
    for group, cascode in chains.items():
        units = UNITS[group]
        width = devices.mos_active_width(SOURCE_L, units)
        source = B.tail(component, (SOURCE_FINGER * units, SOURCE_L, units), cascode.centre - width / 2)
        drains = source.strips(1)
        # drain bus straight up onto the cascode's NS bar
        x0 = drains[0] - B.STRIP_WIDTH / 2
        x1 = drains[-1] + B.STRIP_WIDTH / 2
        draw.rect(component, L.METAL2, x0, B.TAIL_BUS[0], x1, NS_BAR[1])
        ns = ns_bars[group]
        draw.rect(component, L.METAL2, min(x0, ns[0]), NS_BAR[0], max(x1, ns[2]), NS_BAR[1])
        draw.net_label(component, f"NS{group}", 2, drains[0], sum(B.TAIL_BUS) / 2)
        tails[f"MS{group}"] = source
    tails["MVS"] = B.bias_source(component, MVS_X)
    return tails


# ---- chain row ---------------------------------------------------------------

def chain_net(units, index):
    if (index - units) % 2 == 0:
        return "NC"
    if index < units:
        return "EP"
    if index < 3 * units:
        return "NS"
    return "VDD"


def strip_bar(component, xs, band, least=0.60):
    """Metal2 bar over strips with one via on each."""
    for x in xs:
        draw.vias(component, 1, x - B.STRIP_WIDTH / 2, band[0], x + B.STRIP_WIDTH / 2, band[1])
    x0, x1 = min(xs) - B.STRIP_WIDTH / 2, max(xs) + B.STRIP_WIDTH / 2
    grow = max(0.0, least - (x1 - x0)) / 2
    draw.rect(component, L.METAL2, x0 - grow, band[0], x1 + grow, band[1])
    return (x0 - grow, band[0], x1 + grow, band[1])


def draw_chains(component):
    """MON, MC and MOFF of each bit in one active, and the base cascode MCB.

    Returns the cascodes by group and the gate bars and output bars by net.
    """
    pitch = devices.mos_pitch(CHAIN_L)
    cascodes, bars = {}, {}
    for bit in BITS:
        units = UNITS[bit]
        x = CHAIN_X[bit]
        size = (CHAIN_FINGER * units, CHAIN_L, units)
        mon = B.Mos(component, size, x, CHAIN_Y)
        mc = B.Mos(component, (2 * CHAIN_FINGER * units, CHAIN_L, 2 * units), x + units * pitch, CHAIN_Y)
        moff = B.Mos(component, size, x + 3 * units * pitch, CHAIN_Y)
        strips = {}
        for index in range(4 * units + 1):
            strip = round(x + sum(devices.mos_strip(CHAIN_L, index)) / 2, 6)
            strips.setdefault(chain_net(units, index), []).append(strip)
            draw.rect(component, L.METAL1, strip - B.STRIP_WIDTH / 2, CHAIN_Y,
                      strip + B.STRIP_WIDTH / 2, CHAIN_Y + CHAIN_FINGER)
        bars.setdefault("NS", {})[bit] = strip_bar(component, strips["NS"], NS_BAR)
        bars[f"NC{bit}"] = strip_bar(component, strips["NC"], NC_BAR)
        bars[f"EP{bit}"] = strip_bar(component, strips["EP"], OUT_BAR)
        bars[f"VDD{bit}"] = strip_bar(component, strips["VDD"], OUT_BAR)
        draw.net_label(component, f"NC{bit}", 2, strips["NC"][0], sum(NC_BAR) / 2)
        for name, device in ((f"XT{bit}", mon), ("VBC", mc), (f"XB{bit}", moff)):
            bars.setdefault(name, []).append(B.gate_bar(component, device, False))
        cascodes[bit] = mc

    mcb = B.Mos(component, (32.0, CHAIN_L, 8), MCB_X, CHAIN_Y)
    B.widen(component, mcb, 0, mcb.bottom, mcb.top)
    B.widen(component, mcb, 1, mcb.bottom, mcb.top)
    bars["NS"]["B"] = strip_bar(component, mcb.strips(0), NS_BAR)
    bars["EPB"] = strip_bar(component, mcb.strips(1), OUT_BAR)
    bars["VBC"].append(B.gate_bar(component, mcb, False))
    cascodes["B"] = mcb
    return cascodes, bars


# ---- load columns ------------------------------------------------------------
# Each group is its switch over its trim, both one finger per unit, so that
# a side's 19 units fit in one column 19.42 um wide.
PB_LEVEL = 13.00                               # Metal3, PB of group index 0
PA_LEVEL = 16.90                               # Metal3, PA of group index 0
LEVEL_PITCH = 0.70
LEVEL_HALF = 0.15
PA_VIAS = ((19.95, 20.35), (21.33, 21.73))     # trim top and switch bottom


def column_lefts(left):
    x = COLUMN_X
    lefts = {}
    for group in GROUPS:
        width = devices.mos_active_width(LOAD_L, UNITS[group])
        lefts[group] = x if left else round(WIDTH - x - width, 6)
        x += width + (TAP_SLOT if group == "B" else COLUMN_GAP)
    return lefts


def column_tap(left):
    x = COLUMN_X + devices.mos_active_width(LOAD_L, UNITS["B"]) + (TAP_SLOT - T.NTAP_SIZE) / 2
    return x if left else round(WIDTH - x - T.NTAP_SIZE, 6)


def level_stack(component, x, y):
    draw.via_stack(component, x - 0.15, y - 0.25, x + 0.15, y + 0.25, 1, 3)


def draw_column(component, left, side):
    """Switches over trims of one side; returns the gate terminals and the level ends."""
    terminals = {}
    devices_placed = []
    for index, (group, x) in enumerate(column_lefts(left).items()):
        units = UNITS[group]
        switch = B.Mos(component, (SWITCH_FINGER * units, LOAD_L, units), x, SWITCH_Y, pmos=True)
        trim = B.Mos(component, (TRIM_FINGER * units, LOAD_L, units), x, TRIM_Y, pmos=True)
        devices_placed += [switch, trim]

        B.widen(component, switch, 0, switch.bottom, T.VDD_Y)
        B.widen(component, switch, 1, switch.bottom, switch.top)
        B.widen(component, trim, 0, trim.bottom, trim.top)
        B.widen(component, trim, 1, trim.bottom, trim.top)

        # PA from the switch drains down to the trim sources
        for strip in switch.strips(1):
            draw.vias(component, 1, strip - 0.15, PA_VIAS[0][0], strip + 0.15, PA_VIAS[0][1])
            draw.vias(component, 1, strip - 0.15, PA_VIAS[1][0], strip + 0.15, PA_VIAS[1][1])
            draw.rect(component, L.METAL2, strip - 0.15, PA_VIAS[0][0], strip + 0.15, PA_VIAS[1][1])

        # switch gate bar out to strip 0, with its terminal there
        bar = B.gate_bar(component, switch, True)
        strip0 = switch.strip(0)
        draw.rect(component, L.METAL1, strip0 - 0.15, bar[1], bar[2], bar[3])
        middle = (bar[1] + bar[3]) / 2
        draw.vias(component, 1, strip0 - 0.15, bar[1], strip0 + 0.15, bar[3])
        draw.rect(component, L.METAL2, strip0 - 0.15, bar[3] - 0.62, strip0 + 0.15, bar[3])
        draw.vias(component, 2, strip0 - 0.15, bar[3] - 0.62, strip0 + 0.15, bar[3])
        draw.rect(component, L.METAL3, strip0 - 0.15, bar[3] - 0.62, strip0 + 0.15, bar[3])
        terminals[group] = (strip0, middle)

        # PB and PA down onto their Metal3 levels
        pb = PB_LEVEL + LEVEL_PITCH * index
        pa = PA_LEVEL + LEVEL_PITCH * index
        for strip in trim.strips(0):
            level_stack(component, strip, pb)
        for strip in trim.strips(1):
            level_stack(component, strip, pa)
            draw.rect(component, L.METAL2, strip - 0.15, pa, strip + 0.15, PA_VIAS[0][1])
        terminals[("PB", group)] = (trim.strips(0), pb)
        terminals[("PA", group)] = (trim.strips(1), pa)
        draw.net_label(component, f"PB{side}{group}", 1, trim.strip(0), (trim.bottom + trim.top) / 2)
        draw.net_label(component, f"PA{side}{group}", 1, trim.strip(1), (trim.bottom + trim.top) / 2)

    # one trim gate bar on VBP across the column
    bars = [B.gate_bar(component, device, True) for device in devices_placed[1::2]]
    x0 = min(bar[0] for bar in bars)
    x1 = max(bar[2] for bar in bars)
    draw.rect(component, L.METAL1, x0, bars[0][1], x1, bars[0][3])
    terminals["VBP"] = ((x0 + x1) / 2, (bars[0][1] + bars[0][3]) / 2)

    # NWell, ThickGateOx and pSD on each side of the tap, joined to the band
    for part in (devices_placed[:2], devices_placed[2:]):
        B.pmos_frame(component, part)
        draw.rect(component, L.PSD, min(d.x for d in part) - B.PSD_EDGE[0], TRIM_Y - B.PSD_EDGE[1],
                  max(d.right for d in part) + B.PSD_EDGE[0], SWITCH_Y + SWITCH_FINGER + B.PSD_EDGE[1])
    tap_x = column_tap(left)
    place(component, devices.ntap1(T.NTAP_SIZE, T.NTAP_SIZE), tap_x, COLUMN_TAP_Y)
    draw.rect(component, L.METAL1, tap_x + 0.08, COLUMN_TAP_Y + 0.5, tap_x + T.NTAP_SIZE - 0.08, T.VDD_Y)
    # ThickGateOx from the band up to the column
    x0 = min(device.x for device in devices_placed) - B.WELL_EDGE
    x1 = max(device.right for device in devices_placed) + B.WELL_EDGE
    draw.rect(component, L.THICKGATEOX, x0, T.TGO_BAND[1] - 0.1, x1, TRIM_Y)
    return terminals


# ---- load resistor fields ----------------------------------------------------
# Each group's RS sits under its RP in one column, joined by one PB head; the
# collector heads at the bottom and the PA heads at the top.

def field_columns(left):
    x = FIELD_X
    columns = {}
    for group in GROUPS:
        width = RPPD_UNIT * UNITS[group]
        body = x + RES_SIDE
        columns[group] = body if left else round(WIDTH - body - width, 6)
        x += width + 2 * RES_SIDE + FIELD_PITCH
    return columns


def draw_field(component, left, side, column):
    """RS and RP of each group; returns the collector head bar."""
    series_y = FIELD_Y + RES_END
    parallel_y = series_y + SERIES_L + 2 * B.HEAD[1] + HEAD_GAP
    heads = []
    for index, (group, x) in enumerate(field_columns(left).items()):
        width = RPPD_UNIT * UNITS[group]
        place(component, devices.rppd(width, SERIES_L), x, series_y)
        place(component, devices.rppd(width, PARALLEL_L), x, parallel_y)
        middle = x + width / 2
        half = min(0.15, width / 2 - 0.02)

        # PB head down to its level
        strips, pb = column[("PB", group)]
        head = (series_y + SERIES_L + B.HEAD[0], parallel_y - B.HEAD[0])
        draw.rect(component, L.METAL1, x + 0.02, head[0], x + width - 0.02, head[1])
        draw.vias(component, 1, middle - half, head[0] + 0.05, middle + half, head[1] - 0.05)
        draw.rect(component, L.METAL2, middle - half, pb - LEVEL_HALF, middle + half, head[1])
        stack(component, middle, pb, 2, 3, half)
        hline(component, 3, min(strips + [middle]) - 0.15, max(strips + [middle]) + 0.15, pb, LEVEL_HALF)

        # PA head down to its level
        strips, pa = column[("PA", group)]
        top = (parallel_y + PARALLEL_L + B.HEAD[0], parallel_y + PARALLEL_L + B.HEAD[1])
        draw.vias(component, 1, middle - half, top[0] - 0.05, middle + half, top[1] + 0.05)
        draw.rect(component, L.METAL2, middle - half, pa - LEVEL_HALF, middle + half, top[1])
        stack(component, middle, pa, 2, 3, half)
        hline(component, 3, min(strips + [middle]) - 0.15, max(strips + [middle]) + 0.15, pa, LEVEL_HALF)

        heads.append((x, series_y - B.HEAD[1], x + width, series_y - B.HEAD[0]))

    # collector heads joined on Metal1
    bar = (min(h[0] for h in heads), heads[0][1], max(h[2] for h in heads), heads[0][3])
    draw.rect(component, L.METAL1, *bar)
    draw.net_label(component, "CN" if left else "CP", 1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    return bar


# ---- npn pair, followers and QXL ---------------------------------------------

def draw_npns(component):
    emitter, base, collector = npn_boxes(NPN_NX)
    centres = (QSW1_X, QF2_X, QF1_X, QSW2_X)
    draw.place_npns(component, [first_emitter(x) for x in centres], NPN_Y, nx=NPN_NX)
    E.draw_follower(component, QF1_X, 1, B.TAIL_BUS, "Y", "TY", current=FOLLOWER_CURRENT,
                    emitter=emitter, width=RISER, y=SERIES_Y, npn_y=NPN_Y)
    E.draw_follower(component, QF2_X, -1, B.TAIL_BUS, "YN", "TYN", current=FOLLOWER_CURRENT,
                    emitter=emitter, width=RISER, y=SERIES_Y, npn_y=NPN_Y)
    qxl = B.bias_npn(component, QXL_X, NPN_Y)
    boxes = {}
    for name, x in (("QSW1", QSW1_X), ("QF2", QF2_X), ("QF1", QF1_X), ("QSW2", QSW2_X)):
        fe = first_emitter(x)
        boxes[name] = {part: E.offset(fe, NPN_Y, box)
                       for part, box in (("E", emitter), ("B", base), ("C", collector))}
    boxes["QXL"] = qxl
    return boxes


# ---- bias PMOS and bit drivers -----------------------------------------------

def draw_driver_pmos(component):
    """Both inverters' PMOS of every bit in one row; returns them by (stage, bit)."""
    placed = {}
    for (stage, bit), x in DRIVER_P_X.items():
        device = B.Mos(component, INVERTER[bit][1], x, DRIVER_P_Y, pmos=True)
        B.widen(component, device, 0, device.bottom, T.VDD_Y)
        B.widen(component, device, 1, device.bottom, device.top)
        B.gate_bar(component, device, True)
        drains = device.strips(1)
        if len(drains) > 1:
            hline(component, 2, drains[0] - 0.15, drains[-1] + 0.15, sum(DRAIN_STRAP) / 2, 0.15)
            for strip in drains:
                draw.vias(component, 1, strip - 0.15, DRAIN_STRAP[0], strip + 0.15, DRAIN_STRAP[1])
        placed[(stage, bit)] = device

    # one frame for each run of abutting devices
    row = sorted(placed.values(), key=lambda device: device.x)
    runs = [[row[0]]]
    for device in row[1:]:
        if device.x - runs[-1][-1].right < 1.00:
            runs[-1].append(device)
        else:
            runs.append([device])
    for run in runs:
        B.pmos_frame(component, run)
    # NWell and ThickGateOx closed over the tap between runs (TGO.e)
    for left, right in zip(runs, runs[1:]):
        for layer in (L.NWELL, L.THICKGATEOX):
            draw.rect(component, layer, left[-1].right, DRIVER_P_Y - B.WELL_EDGE, right[0].x, T.HEIGHT)
    return placed


def draw_driver_links(component, driver_p):
    """DF from a first PMOS drain onto the gate bar of the second beside it."""
    for bit in BITS:
        first, second = driver_p[("first", bit)], driver_p[("second", bit)]
        if not 0 < second.x - first.right < 1.00 or len(first.strips(1)) > 1:
            continue
        drain = first.strip(1)
        gate = second.gate(0)
        y = DRIVER_P_Y - 0.40
        draw.vias(component, 1, drain - 0.15, DRIVER_P_Y + 0.15, drain + 0.15, DRIVER_P_Y + 0.45)
        vline(component, 2, drain, y - 0.15, DRIVER_P_Y + 0.45, 0.15)
        hline(component, 2, drain - 0.15, gate + 0.15, y, 0.15)
        draw.vias(component, 1, gate - 0.15, y - 0.15, gate + 0.15, y + 0.15)


def draw_driver_nmos(component, driver_p):
    placed = {}
    for (stage, bit), pmos in driver_p.items():
        size = INVERTER[bit][0]
        device = B.Mos(component, size, DRIVER_N_X[(stage, bit)], DRIVER_N_Y)
        B.widen(component, device, 0, XL_TOP[0], device.top)
        B.widen(component, device, 1, device.bottom, device.top)
        bar = B.gate_bar(component, device, False)
        device.bar = bar
        reach = L.CONT_SIZE / 2 + L.CONT_METAL_ENCLOSURE
        upper = (pmos.gate(0) - reach, pmos.gate(pmos.fingers - 1) + reach)
        x0, x1 = max(bar[0], upper[0]), min(bar[2], upper[1])
        if x1 - x0 < 0.26:
            # bar out under the PMOS gates
            device.bar = (min(bar[0], upper[0]), bar[1], max(bar[2], upper[1]), bar[3])
            draw.rect(component, L.METAL1, *device.bar)
            x0, x1 = upper
        draw.rect(component, L.METAL1, x0, bar[1], x1, DRIVER_P_Y - 0.30)
        placed[(stage, bit)] = device
    sources = [x for device in placed.values() for x in device.strips(0)]
    draw.rect(component, L.METAL1, min(sources) - 0.15, XL_TOP[0], max(sources) + 0.15, XL_TOP[1])
    draw.vias(component, 1, XL_X - 0.15, XL_TOP[0], XL_X + 0.15, XL_TOP[1])

    # one ThickGateOx from the NMOS up to the PMOS row and the bias PMOS (TGO.e)
    left = min(device.x for device in placed.values()) - DRIVER_TGO[0]
    draw.rect(component, L.THICKGATEOX, left, DRIVER_N_Y - DRIVER_TGO[0], DRIVER_TGO[1], T.TGO_P_BAND[0])
    return placed


def draw_inverters(component, driver_p, driver_n):
    """NMOS drains strapped and up to their PMOS drains, DF across to the second gates."""
    for key, nmos in driver_n.items():
        pmos = driver_p[key]
        drains = nmos.strips(1)
        middle = sum(N_STRAP) / 2
        hline(component, 2, drains[0] - 0.15, drains[-1] + 0.15, middle, 0.15)
        for strip in drains:
            draw.vias(component, 1, strip - 0.15, N_STRAP[0], strip + 0.15, N_STRAP[1])
        if key in DRAIN_LINK:
            x = DRAIN_LINK[key]
            vline(component, 2, x, N_STRAP[0], DRAIN_STRAP[1], 0.15)
        else:
            # one drain each, joined over a jog under the PMOS
            x, upper = drains[0], pmos.strip(1)
            y = DRIVER_P_Y + 0.30
            draw.vias(component, 1, upper - 0.15, y - 0.15, upper + 0.15, y + 0.15)
            vline(component, 2, x, N_STRAP[0], y + 0.15, 0.15)
            hline(component, 2, min(x, upper) - 0.15, max(x, upper) + 0.15, y, 0.15)
        driver_p[key].link = x

    for bit, (y, target) in DF_TRACK.items():
        x = driver_p[("first", bit)].link
        stack(component, x, y, 2, 3)
        hline(component, 3, x - 0.15, target + 0.15, y, 0.15)
        bar = driver_n[("second", bit)].bar
        if not bar[0] + 0.15 <= target <= bar[2] - 0.15:
            draw.rect(component, L.METAL1, min(bar[0], target - 0.15), bar[1], max(bar[2], target + 0.15), bar[3])
        draw.rect(component, L.METAL2, target - 0.15, min(bar[1], y - 0.15), target + 0.15, max(bar[3], y + 0.15))
        draw.vias(component, 1, target - 0.15, bar[1], target + 0.15, bar[3])
        draw.vias(component, 2, target - 0.15, y - 0.15, target + 0.15, y + 0.15)


def widen_bar(component, bar, x):
    """Metal1 bar out to a via at x."""
    draw.rect(component, L.METAL1, min(bar[0], x - 0.15), bar[1], max(bar[2], x + 0.15), bar[3])
    draw.vias(component, 1, x - 0.15, bar[1], x + 0.15, bar[3])


def draw_driver_routes(component, rhigh, driver_p, driver_n):
    """DI from the RD heads up to the first gates, DT0 and DF0 down to RT0 and RB0."""
    # DI2 straight up beside MIN2
    inner, _ = rhigh[("RD", 2)]
    x, y = (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2
    draw.vias(component, 1, *inner)
    hline(component, 2, x - 0.15, DI_RISE[2] + 0.15, y, 0.15)
    bar = driver_n[("first", 2)].bar
    vline(component, 2, DI_RISE[2], y - 0.15, bar[3], 0.15)
    widen_bar(component, bar, DI_RISE[2])

    # DI0 east on Metal3 under the EP bridge, then up past MJN3
    inner, _ = rhigh[("RD", 0)]
    x, y = (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2
    draw.vias(component, 1, *inner)
    vline(component, 2, x, y - 0.15, DI_LINE + 0.15, 0.15)
    stack(component, x, DI_LINE, 2, 3)
    hline(component, 3, x - 0.15, DI_RISE[0] + 0.15, DI_LINE, 0.15)
    stack(component, DI_RISE[0], DI_LINE, 2, 3)
    bar = driver_n[("first", 0)].bar
    vline(component, 2, DI_RISE[0], DI_LINE - 0.15, bar[3], 0.15)
    widen_bar(component, bar, DI_RISE[0])

    # DI1 up over QXL and west on Metal3 under the driver NMOS
    inner, _ = rhigh[("RD", 1)]
    x, y = (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2
    draw.vias(component, 1, *inner)
    vline(component, 2, x, y - 0.15, DI1_LINE + 0.15, 0.15)
    stack(component, x, DI1_LINE, 2, 3)
    hline(component, 3, DI_RISE[1] - 0.15, x + 0.15, DI1_LINE, 0.15)
    stack(component, DI_RISE[1], DI1_LINE, 2, 3)
    bar = driver_n[("first", 1)].bar
    vline(component, 2, DI_RISE[1], DI1_LINE - 0.15, bar[3], 0.15)
    widen_bar(component, bar, DI_RISE[1])

    # DI3 west over the EP bridge and up past MIN1 onto MIP3's gate
    inner, _ = rhigh[("RD", 3)]
    x, y = (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2
    draw.vias(component, 1, *inner)
    vline(component, 2, x, y - 0.15, DI3_LINE + 0.15, 0.15)
    stack(component, x, DI3_LINE, 2, 3)
    hline(component, 3, DI3_RISE - 0.15, x + 0.15, DI3_LINE, 0.15)
    stack(component, DI3_RISE, DI3_LINE, 2, 3)
    upper = driver_p[("first", 3)]
    reach = L.CONT_SIZE / 2 + L.CONT_METAL_ENCLOSURE
    bar = (upper.gate(0) - reach, DRIVER_P_Y - B.STRAP_GAP - B.STRAP_DEPTH - B.BAR_REACH,
           upper.gate(upper.fingers - 1) + reach, DRIVER_P_Y - B.STRAP_GAP - B.BAR_INSET)
    vline(component, 2, DI3_RISE, DI3_LINE - 0.15, bar[3], 0.15)
    widen_bar(component, bar, DI3_RISE)

    # DT0 west under MIN2, down between QXL and QF1 and east onto RT0
    _, head = rhigh[("RT", 0)]
    x = driver_p[("second", 0)].link
    stack(component, x, DT0_TOP, 2, 3)
    vline(component, 2, x, DT0_TOP - 0.15, N_STRAP[1], 0.15)
    hline(component, 3, DT0_X - 0.15, x + 0.15, DT0_TOP, 0.15)
    stack(component, DT0_X, DT0_TOP, 2, 3)
    vline(component, 2, DT0_X, DT0_LOW - 0.15, DT0_TOP + 0.15, 0.15)
    stack(component, DT0_X, DT0_LOW, 2, 3)
    hline(component, 3, DT0_X - 0.15, x + 0.15, DT0_LOW, 0.15)
    draw.rect(component, L.METAL1, x - 0.15, head[1], head[2], head[3])
    draw.vias(component, 1, x - 0.15, head[1], x + 0.15, head[3])
    draw.rect(component, L.METAL2, x - 0.15, head[1], x + 0.15, DT0_LOW + 0.15)
    stack(component, x, DT0_LOW, 2, 3)

    # DF0 on along its track and down onto RB0
    head, _ = rhigh[("RB", 0)]
    y, start = DF_TRACK[0]
    x = (head[0] + head[2]) / 2
    hline(component, 3, start - 0.15, x + 0.15, y, 0.15)
    stack(component, x, y, 2, 3)
    draw.vias(component, 1, *head)
    vline(component, 2, x, head[1], y + 0.15, 0.15)

    # DF2 from MIN2's drain link east over the CP link and down onto RB2
    _, head = rhigh[("RB", 2)]
    x, y = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
    start = driver_p[("first", 2)].link
    vline(component, 2, start, DF2_LINE - 0.15, N_STRAP[1], 0.15)
    stack(component, start, DF2_LINE, 2, 3)
    hline(component, 3, start - 0.15, DF2_DROP + 0.15, DF2_LINE, 0.15)
    stack(component, DF2_DROP, DF2_LINE, 2, 3)
    vline(component, 2, DF2_DROP, y - 0.15, DF2_LINE + 0.15, 0.15)
    hline(component, 2, x - 0.15, DF2_DROP + 0.15, y, 0.15)
    draw.vias(component, 1, *head)

    # DT1 east under the driver NMOS, down over QXL and onto RT1
    _, head = rhigh[("RT", 1)]
    y = (head[1] + head[3]) / 2
    start = driver_p[("second", 1)].link
    vline(component, 2, start, DT1_TOP - 0.15, N_STRAP[1], 0.15)
    stack(component, start, DT1_TOP, 2, 3)
    hline(component, 3, start - 0.15, DT1_X[0] + 0.15, DT1_TOP, 0.15)
    vline(component, 3, DT1_X[0], DT1_LOW - 0.15, DT1_TOP + 0.15, 0.15)
    hline(component, 3, DT1_X[0] - 0.15, DT1_X[1] + 0.15, DT1_LOW, 0.15)
    stack(component, DT1_X[1], DT1_LOW, 2, 3)
    vline(component, 2, DT1_X[1], head[1], DT1_LOW + 0.15, 0.15)
    draw.rect(component, L.METAL2, DT1_X[1] - 0.15, head[1], head[2] + 0.02, head[3])
    draw.vias(component, 1, *head)

    # DT2 east under the bias block, down beside QSW2 and onto RT2
    _, head = rhigh[("RT", 2)]
    y = (head[1] + head[3]) / 2
    start = driver_p[("second", 2)].link
    vline(component, 2, start, DT2_TOP - 0.15, N_STRAP[1], 0.15)
    stack(component, start, DT2_TOP, 2, 3)
    hline(component, 3, start - 0.15, DT2_X + 0.15, DT2_TOP, 0.15)
    stack(component, DT2_X, DT2_TOP, 2, 3)
    vline(component, 2, DT2_X, y - 0.15, DT2_TOP + 0.15, 0.15)
    hline(component, 2, DT2_X - 0.15, head[2], y, 0.15)
    draw.vias(component, 1, *head)

    # XB0 from RB0 up between the RB2 drop and the bias block onto its level
    _, head = rhigh[("RB", 0)]
    x, y = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
    draw.vias(component, 1, *head)
    vline(component, 2, x, y - 0.15, XB0_TURN + 0.15, 0.15)
    hline(component, 2, x - 0.15, XB0_RISE + 0.15, XB0_TURN, 0.15)
    vline(component, 2, XB0_RISE, XB0_TURN - 0.15, XB_LEVEL[0] + 0.15, 0.15)
    stack(component, XB0_RISE, XB_LEVEL[0], 2, 3)


def draw_bias_nmos(component):
    """MXK, MVK and MVD on the tail row, gates strapped below, sources to VSS."""
    placed = {}
    x = BIAS_N_X
    for name, size in (("MXK", MXK), ("MVK", MVK), ("MVD", MVD)):
        device = B.Mos(component, size, x, B.TAIL_Y)
        device.bar = B.gate_bar(component, device, True)
        B.widen(component, device, 0, T.VSS_Y, device.top)
        B.widen(component, device, 1, device.bottom, device.top)
        if name != "MVD":
            # inner strips to VSS over Metal2, clear of the gate bar
            y = device.top - 0.60
            xs = [device.strip(index) for index in range(device.fingers + 1)]
            hline(component, 2, xs[0] - 0.15, xs[-1] + 0.15, y, 0.15)
            for strip in xs:
                draw.vias(component, 1, strip - 0.15, y - 0.15, strip + 0.15, y + 0.15)
        placed[name] = device
        x = device.right + DRIVER_GAP
    return placed


# ---- rhigh lanes -------------------------------------------------------------

def rhigh_length(kind, bit):
    return {"RD": RD_L, "RB": RB_L[bit], "RT": RT_L[bit]}[kind]


def draw_rhigh(component):
    """rhigh along x in lanes; returns each resistor's left and right head boxes."""
    heads = {}
    for x, y, items in LANES:
        for kind, bit in items:
            length = rhigh_length(kind, bit)
            body = x + RES_END
            ref = component << devices.rhigh(RHIGH_W, length)
            ref.dcplx_trans = kdb.DCplxTrans(1, 270, False, T.on_grid(body), T.on_grid(y + RHIGH_W))
            heads[(kind, bit)] = (
                (body - 0.41, y + 0.02, body - 0.15, y + RHIGH_W - 0.02),
                (body + length + 0.15, y + 0.02, body + length + 0.41, y + RHIGH_W - 0.02),
            )
            x = body + length + RES_END + LANE_GAP
    return heads


def open_thick_oxide(component):
    """Cut ThickGateOx over the rhigh lanes; the kit's LVS deck takes none under it."""
    layout = component.kcl.layout
    shapes = component.kdb_cell.shapes(layout.layer(*L.THICKGATEOX))
    holes = kdb.Region()
    for hole in TGO_HOLES:
        holes.insert(kdb.DBox(*hole).to_itype(layout.dbu))
    kept = kdb.Region(shapes) - holes
    shapes.clear()
    shapes.insert(kept)


# ---- cell --------------------------------------------------------------------

def build():
    component = gf.Component(NAME)
    draw.row_frame(
        component, WIDTH,
        ntap_x=[DRIVER_TAP_X, 80.00],
        ptap_x=draw.tap_positions(WIDTH, T.PTAP_SIZE),
    )

    cascodes, bars = draw_chains(component)
    tails = draw_tail_row(component, cascodes, bars["NS"])
    npns = draw_npns(component)
    columns = {side: draw_column(component, left, side) for left, side in ((True, "1"), (False, "2"))}
    fields = {side: draw_field(component, left, side, columns[side])
              for left, side in ((True, "1"), (False, "2"))}
    bias_p = B.bias_pmos(component, BIAS_P_X, BIAS_TOP)
    driver_p = draw_driver_pmos(component)
    draw_driver_links(component, driver_p)
    driver_n = draw_driver_nmos(component, driver_p)
    bias_n = draw_bias_nmos(component)
    rhigh = draw_rhigh(component)
    open_thick_oxide(component)
    draw_pins(component, npns, rhigh)
    draw_common_emitter(component, bars, npns)
    draw_links(component, npns, fields)
    draw_trim_gates(component, columns)
    draw_switch_gates(component, columns)
    draw_follower_supply(component, npns)
    draw_low_level_emitter(component, npns, tails)
    draw_right_chain(component, columns, bars, bias_p, bias_n)
    draw_low_level(component, npns, bias_p, bias_n, driver_n)
    draw_mirror_gate(component, bias_p, tails)
    draw_left_chains(component, columns, bars, bias_p)
    draw_steering_gates(component, bars, rhigh)
    draw_inverters(component, driver_p, driver_n)
    draw_driver_routes(component, rhigh, driver_p, driver_n)
    label_drivers(component, bars, rhigh, driver_n)
    return component


# ---- pins --------------------------------------------------------------------

def grid(x):
    return round(round(x / T.PIN_PITCH) * T.PIN_PITCH, 6)


def draw_pins(component, npns, rhigh):
    """A and AN beside the switch bases, D0 to D3 on the outer heads of RD."""
    _, base, _ = npn_boxes(NPN_NX)
    left = npns["QSW1"]["B"]
    right = npns["QSW2"]["B"]
    E.draw_input_pin(component, "A", first_emitter(QSW1_X), grid(left[0] - 0.45), base=base)
    E.draw_input_pin(component, "AN", first_emitter(QSW2_X), grid(right[2] + 0.45), base=base)
    for bit in BITS:
        _, head = rhigh[("RD", bit)]
        x = grid(head[2] + 0.40)
        if abs(x - XL_X) < 0.60:
            x = round(x - T.PIN_PITCH, 6)
        y = (head[1] + head[3]) / 2
        draw.rect(component, L.METAL1, head[0], head[1], x + 0.15, head[3])
        draw.vias(component, 1, x - 0.15, head[1], x + 0.15, head[3])
        draw.pin(component, f"D{bit}", 2, x - 0.15, y - 0.45, x + 0.15, y + 0.45)


# ---- common emitter ----------------------------------------------------------
# EP runs on Metal2 above the left chains and on Metal3 across the middle,
# 0.8 um wide for 1.52 mA, and rises on Metal3 into both switch emitters.
EP_LINE   = (10.15, 10.95)                   # Metal2
EP_BRIDGE = (9.95, 10.75)                    # Metal3
EP_WIDTH  = 0.80
JOIN_WIDTH = 1.25


def draw_common_emitter(component, bars, npns):
    left = [bars[f"EP{bit}"] for bit in (0, 1, 2)] + [bars["EPB"]]
    for bar in left:
        draw.rect(component, L.METAL2, bar[0], bar[1], bar[2], EP_LINE[1])
    # three Via2 carry the left chains' 0.88 mA at code 15
    join = max(bar[2] for bar in left) + 1.10
    draw.rect(component, L.METAL2, left[0][0], EP_LINE[0], join + JOIN_WIDTH / 2, EP_LINE[1])
    draw.vias(component, 2, join - JOIN_WIDTH / 2, EP_LINE[0], join + JOIN_WIDTH / 2, EP_BRIDGE[1])

    right = bars["EP3"]
    draw.rect(component, L.METAL2, right[0], right[1], right[2], EP_BRIDGE[1])
    draw.vias(component, 2, right[0], EP_LINE[0], right[2], EP_BRIDGE[1])
    draw.rect(component, L.METAL3, join - JOIN_WIDTH / 2, EP_BRIDGE[0], right[2], EP_BRIDGE[1])

    for name in ("QSW1", "QSW2"):
        x0, y0, x1, y1 = npns[name]["E"]
        middle = (x0 + x1) / 2
        vline(component, 3, middle, EP_BRIDGE[0], y1 - 0.10, EP_WIDTH / 2)
        draw.vias(component, 2, middle - EP_WIDTH / 2, y0 + 0.05, middle + EP_WIDTH / 2, y1 - 0.10)
    draw.net_label(component, "EP", 3, (join + right[0]) / 2, sum(EP_BRIDGE) / 2)


# ---- collectors to the opposite follower bases -------------------------------
LINK_Y      = {"CN": 17.50, "CP": 18.30}
FIELD_RISER = 0.45                           # Metal3 riser beyond the field's end
LINK_DROP_GAP = 0.40


def draw_links(component, npns, fields):
    emitter, base, collector = npn_boxes(NPN_NX)
    for net, switch, follower, field, sign in (("CN", "QSW1", "QF2", fields["1"], 1),
                                              ("CP", "QSW2", "QF1", fields["2"], -1)):
        link_y = LINK_Y[net]
        x0, _, x1, top = npns[switch]["C"]
        from_x = (x0 + x1) / 2
        draw.rect(component, L.METAL1, from_x - 0.3, top - 0.05, from_x + 0.3, link_y + E.STACK_HALF)
        fe = first_emitter(QF2_X if follower == "QF2" else QF1_X)
        if sign > 0:
            drop_x = fe + emitter[0] - LINK_DROP_GAP - E.PIN_WIDTH / 2
        else:
            drop_x = fe + emitter[2] + LINK_DROP_GAP + E.PIN_WIDTH / 2
        E.draw_link(component, from_x, link_y, drop_x, fe, base=base)

        # field's collector heads up onto the link
        riser_x = field[2] + FIELD_RISER + 0.25 if sign > 0 else field[0] - FIELD_RISER - 0.25
        draw.rect(component, L.METAL1, min(field[2], riser_x - 0.25) if sign > 0 else riser_x - 0.25,
                  field[1], riser_x + 0.25 if sign > 0 else field[0], field[3])
        draw.via_stack(component, riser_x - 0.25, field[1], riser_x + 0.25, field[3], 1, 3)
        vline(component, 3, riser_x, field[1], link_y + E.LINK_WIDTH / 2, 0.20)
        hline(component, 3, riser_x, from_x, link_y, E.LINK_WIDTH / 2)


# ---- trim gates to VBP -------------------------------------------------------
# The risers run at the cell edges, so that the chain row below the columns
# keeps its Metal3 free.
VBP_RISER = {"1": 0.45, "2": mirror(0.45)}


def draw_trim_gates(component, columns):
    for side, column in columns.items():
        x = VBP_RISER[side]
        bar_x, y = column["VBP"]
        hline(component, 1, x + (0.20 if x > bar_x else -0.20), bar_x, y, 0.185)
        draw.vias(component, 1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        draw.rect(component, L.METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.35)
        draw.vias(component, 2, x - 0.15, y - 0.10, x + 0.15, y + 0.30)
        vline(component, 3, x, T.VBP_Y - T.BIAS_WIDTH / 2, y + 0.35, 0.15)


# ---- switch gates across the top ---------------------------------------------
XB_LEVEL = {"B": 24.60, 3: 23.95, 2: 23.30, 1: 22.65, 0: 22.00}


def draw_switch_gates(component, columns):
    for group in GROUPS:
        level = XB_LEVEL[group]
        xs = []
        for column in columns.values():
            x, y = column[group]
            vline(component, 3, x, y, level + LEVEL_HALF, 0.15)
            xs.append(x)
        hline(component, 3, min(xs) - 0.15, max(xs) + 0.15, level, LEVEL_HALF)
        name = "XL" if group == "B" else f"XB{group}"
        draw.net_label(component, name, 3, (min(xs) + max(xs)) / 2, level)


# ---- follower collectors -----------------------------------------------------
SUPPLY_WIDTH = 1.00
SUPPLY_PAD   = (25.35, 26.30)                # inside the cell, clear of the flipped row
PAD_WIDTH    = 1.40


def draw_follower_supply(component, npns):
    """Metal2 from each follower collector straight up to the VDD rail."""
    for name in ("QF1", "QF2"):
        x0, y0, x1, y1 = npns[name]["C"]
        middle = (x0 + x1) / 2
        draw.rect(component, L.METAL2, x0, y0, x1, y1)
        draw.vias(component, 1, x0, y0, x1, y1)
        vline(component, 2, middle, y0, SUPPLY_PAD[1], SUPPLY_WIDTH / 2)
        draw.rect(component, L.METAL2, middle - PAD_WIDTH / 2, SUPPLY_PAD[0], middle + PAD_WIDTH / 2, SUPPLY_PAD[1])
        draw.vias(component, 1, middle - PAD_WIDTH / 2, SUPPLY_PAD[0], middle + PAD_WIDTH / 2, SUPPLY_PAD[1])


def draw_low_level_emitter(component, npns, tails):
    """QXL's emitter down on Metal2 onto MTF2's last source strip."""
    x0, y0, x1, _ = npns["QXL"]["E"]
    strip = tails["MTF2"].strip(FOLLOWER_TAIL[2])
    if not x0 < strip < x1:
        raise ValueError("DLYP4: QXL's emitter is not over MTF2's last source strip")
    vline(component, 2, strip, 5.00, y0 + 0.30, 0.15)
    draw.vias(component, 1, strip - 0.15, 5.00, strip + 0.15, 5.60)


# ---- chain 3 and the cascode gate --------------------------------------------
# XB3, VBC and VDD come down the right column's tap slot on Metal2. VBC turns
# along the tail row on Metal3 to MC3 and to the MVK and MVD gates.
SLOT_XB = 108.05
SLOT_VBC = 108.60
SLOT_VDD = (109.05, 109.75)
LOW_LINE = 4.40                              # Metal3 along the tail row
CAP_LINE = (1.87, 2.24)                      # Metal2 over the MVK and MVD gate bars


def draw_right_chain(component, columns, bars, bias_p, bias_n):
    # XB3 from its level down onto MOFF3
    level = XB_LEVEL[3]
    hline(component, 3, columns["2"][3][0], SLOT_XB + 0.15, level, LEVEL_HALF)
    stack(component, SLOT_XB, level, 2, 3)
    bar_drop(component, bars["XB3"][0], SLOT_XB, level + 0.15, 2)

    # MOFF3 drains up to the rail
    vdd = bars["VDD3"]
    draw.rect(component, L.METAL2, SLOT_VDD[0], vdd[1], SLOT_VDD[1], T.VDD_Y - 0.16)
    draw.vias(component, 1, SLOT_VDD[0], T.VDD_Y - 0.86, SLOT_VDD[1], T.VDD_Y - 0.16)

    # VBC from MVC over the top and down the slot
    pad = bias_p["VBC"]
    source_x = (pad[0] + pad[2]) / 2
    vline(component, 2, source_x, pad[1], VBC_TOP + 0.15, 0.15)
    stack(component, source_x, VBC_TOP, 2, 3)
    hline(component, 3, source_x - 0.15, SLOT_VBC + 0.15, VBC_TOP, 0.15)
    stack(component, SLOT_VBC, VBC_TOP, 2, 3)
    vline(component, 2, SLOT_VBC, 12.00, VBC_TOP + 0.15, 0.15)
    stack(component, SLOT_VBC, 12.00, 2, 3)
    vline(component, 3, SLOT_VBC, LOW_LINE - 0.15, 12.00, 0.15)

    # along the tail row to the MVD drain, up onto MC3
    mxk, mvk, mvd = (bias_n[name] for name in ("MXK", "MVK", "MVD"))
    drain = mvd.strip(1)
    hline(component, 3, drain - 0.15, SLOT_VBC + 0.15, LOW_LINE, 0.15)
    rise_x = bars["VBC"][0][0] + 0.30
    bar_drop(component, bars["VBC"][0], rise_x, LOW_LINE, 3)
    draw.via_stack(component, drain - 0.15, LOW_LINE - 0.15, drain + 0.15, LOW_LINE + 0.15, 1, 3)
    vline(component, 2, drain, CAP_LINE[0], 4.45, 0.15)
    draw.rect(component, L.METAL2, mvk.bar[0], CAP_LINE[0], drain + 0.15, CAP_LINE[1])
    for device in (mvk, mvd):
        for x in device.gates():
            draw.vias(component, 1, x - 0.15, CAP_LINE[0], x + 0.15, CAP_LINE[1])
    draw.net_label(component, "VBC", 3, SLOT_VBC, (LOW_LINE + 12.00) / 2)
    draw.net_label(component, "XB3", 2, SLOT_XB, 16.0)


# ---- low level XL ------------------------------------------------------------
# One Metal2 line from QXL up to the XL level and down to a Metal3 line along
# the tail row, which reaches MXK and every driver NMOS source.
XL_X    = 58.60
XL_RISE = 57.43                              # through the driver rows
XL_LINE = 3.70                               # Metal3
XL_TURN = 7.30                               # clear of the NV line and MTF1's bus


def draw_low_level(component, npns, bias_p, bias_n, driver_n):
    x0, y0, x1, y1 = npns["QXL"]["XL"]
    draw.vias(component, 1, XL_X - 0.15, y0, XL_X + 0.15, y1)
    vline(component, 2, XL_X, XL_TURN - 0.15, XL_TOP[1], 0.15)
    hline(component, 2, XL_RISE - 0.15, XL_X + 0.15, sum(XL_TOP) / 2, 0.15)
    vline(component, 2, XL_RISE, XL_TOP[0], XB_LEVEL["B"] + 0.15, 0.15)
    stack(component, XL_RISE, XB_LEVEL["B"], 2, 3)
    stack(component, XL_X, XL_TURN, 2, 3)
    vline(component, 3, XL_X, XL_LINE, XL_TURN, 0.15)

    # MXP's drain up onto the level
    pad = bias_p["XL"]
    middle = (pad[0] + pad[2]) / 2
    vline(component, 2, middle, pad[1], XB_LEVEL["B"] + 0.15, 0.15)
    stack(component, middle, XB_LEVEL["B"], 2, 3)

    # along the tail row
    bar = bias_n["MXK"].bar
    x = (bar[0] + bar[2]) / 2 - 0.60
    hline(component, 3, XL_X - 0.15, x + 0.15, XL_LINE, 0.15)
    vline(component, 2, x, bar[1], XL_LINE + 0.15, 0.15)
    draw.vias(component, 1, x - 0.15, bar[1], x + 0.15, bar[3])
    stack(component, x, XL_LINE, 2, 3)
    draw.net_label(component, "XL", 3, XL_X, (XL_LINE + XL_TURN) / 2)


# ---- mirror gate NV ----------------------------------------------------------
# From MVS along the chain row on Metal3, under the EP bridge, and up on
# Metal2 beside the bias PMOS to their gate line.
NV_X    = 70.60                              # clear of RD3's inner head
NV_LINE = 8.20                               # Metal3


def draw_mirror_gate(component, bias_p, tails):
    line = bias_p["NV"]
    draw.rect(component, L.METAL2, min(NV_X - 0.15, line[0]), line[1], max(NV_X + 0.15, line[0] + 0.01), line[3])
    vline(component, 2, NV_X, NV_LINE - 0.15, line[3], 0.15)
    stack(component, NV_X, NV_LINE, 2, 3)

    drain = tails["MVS"]["NV"]
    x = (drain[0] + drain[2]) / 2
    bus = (drain[1] + drain[3]) / 2
    hline(component, 3, x - 0.15, NV_X + 0.15, NV_LINE, 0.15)
    vline(component, 3, x, bus - 0.15, NV_LINE, 0.15)
    draw.vias(component, 2, x - 0.15, bus - 0.15, x + 0.15, bus + 0.15)
    draw.net_label(component, "NV", 3, (x + NV_X) / 2, NV_LINE)


# ---- chains 0 to 2 -----------------------------------------------------------
# XB0, XB1 and VBC come down the left column's tap slot, VDD down beside the
# CN riser. Below the columns VDD runs on Metal3 over the MOFF drain bars and
# VBC just above it, both under the gate bars.
VBC_TOP   = 25.30                            # Metal3 across the top
LEFT_SLOT = {"VBC": 5.84, "XB0": 6.38, "XB1": 6.92}
XB_TOP    = {0: 25.49, 1: 24.95}             # Metal2 over the left column
XB_TURN   = {0: 11.80, 1: 12.05}             # Metal2 above the gate bars
VBC_TURN  = 12.30
VBC_LINE  = 10.31                            # Metal3
VDD_X     = 36.50
VDD_LINE  = (9.40, 9.92)                     # Metal3
VDD_WIDTH = 0.60
MCB_RISE  = 32.00


def draw_left_chains(component, columns, bars, bias_p):
    # VBC west over the top and down the slot
    pad = bias_p["VBC"]
    hline(component, 3, LEFT_SLOT["VBC"] - 0.15, (pad[0] + pad[2]) / 2 + 0.15, VBC_TOP, 0.15)
    x = LEFT_SLOT["VBC"]
    stack(component, x, VBC_TOP, 2, 3)
    vline(component, 2, x, VBC_TURN, VBC_TOP, 0.15)
    stack(component, x, VBC_TURN, 2, 3)
    vline(component, 3, x, VBC_LINE, VBC_TURN, 0.15)
    cascodes = {bit: box for bit, box in zip(BITS + ("B",), bars["VBC"])}
    rises = [(cascodes[0][0] + cascodes[0][2]) / 2, (cascodes[1][0] + cascodes[1][2]) / 2,
             (cascodes[2][0] + cascodes[2][2]) / 2, MCB_RISE]
    hline(component, 3, min(rises + [x]) - 0.15, max(rises) + 0.15, VBC_LINE, 0.15)
    for rise, group in zip(rises, (0, 1, 2, "B")):
        bar_drop(component, cascodes[group], rise, VBC_LINE, 3)

    # XB0 and XB1 from their levels over the column and down the slot
    for bit in (0, 1):
        level_x, _ = columns["1"][bit]
        level = XB_LEVEL[bit]
        top = XB_TOP[bit]
        slot = LEFT_SLOT[f"XB{bit}"]
        turn = XB_TURN[bit]
        stack(component, level_x, level, 2, 3)
        vline(component, 2, level_x, level - 0.15, top + 0.15, 0.15)
        hline(component, 2, slot - 0.15, level_x + 0.15, top, 0.15)
        vline(component, 2, slot, turn - 0.10, top + 0.15, 0.15)
        bar = bars[f"XB{bit}"][0]
        target = (bar[0] + bar[2]) / 2
        hline(component, 2, min(slot, target) - 0.15, max(slot, target) + 0.15, turn, 0.10)
        bar_drop(component, bar, target, turn, 2)
        draw.net_label(component, f"XB{bit}", 2, slot, 16.00)

    # VDD from the rail onto the MOFF drain bars
    half = VDD_WIDTH / 2
    draw.rect(component, L.METAL2, VDD_X - half, VBC_TURN - half, VDD_X + half, T.VDD_Y - 0.16)
    draw.vias(component, 1, VDD_X - half, T.VDD_Y - 0.86, VDD_X + half, T.VDD_Y - 0.16)
    draw.vias(component, 2, VDD_X - half, VBC_TURN - half, VDD_X + half, VBC_TURN + half)
    draw.rect(component, L.METAL3, VDD_X - half, VDD_LINE[0], VDD_X + half, VBC_TURN + half)
    drains = [bars[f"VDD{bit}"] for bit in (0, 1, 2)]
    draw.rect(component, L.METAL3, min(d[0] for d in drains), VDD_LINE[0], VDD_X + half, VDD_LINE[1])
    for drain in drains:
        draw.vias(component, 2, *drain)


# ---- steering gates -----------------------------------------------------------
# XT0 runs west under the VDD line, XT3 along the tail row and up beside
# chain 3, and XB2 drops from its level through the left field gap.
XB2_DROP = 27.20
XT0_LINE = 8.80                              # Metal3, between the NV and VDD lines
XT3_LINE = 3.70                              # Metal3 along the tail row, east of XL's
XT3_X    = 81.00                             # between the chain-row lanes and chain 3
XT3_TURN = 9.55                              # Metal3 to Metal2 under the EP bridge


def draw_steering_gates(component, bars, rhigh):
    # XT0 from RT0 down past the EP line, west under the VDD line and up onto MON0
    head, _ = rhigh[("RT", 0)]
    x = (head[0] + head[2]) / 2
    y = (head[1] + head[3]) / 2
    draw.vias(component, 1, head[0], head[1], head[2], head[3])
    draw.rect(component, L.METAL2, x - 0.15, head[1], x + 0.15, head[3])
    vline(component, 2, x, XT0_LINE - 0.15, y, 0.15)
    stack(component, x, XT0_LINE, 2, 3)
    bar = bars["XT0"][0]
    target = (bar[0] + bar[2]) / 2
    hline(component, 3, target - 0.15, x + 0.15, XT0_LINE, 0.15)
    bar_drop(component, bar, target, XT0_LINE, 3)
    draw.net_label(component, "XT0", 3, (x + target) / 2, XT0_LINE)

    stack(component, XB2_DROP, XB_LEVEL[2], 2, 3)
    bar_drop(component, bars["XB2"][0], XB2_DROP, XB_LEVEL[2], 2)
    draw.net_label(component, "XB2", 2, XB2_DROP, 16.00)

    # XT3 from RT3 west along the tail row, up beside chain 3 onto MON3
    head, _ = rhigh[("RT", 3)]
    x = (head[0] + head[2]) / 2
    draw.vias(component, 1, head[0], head[1], head[2], head[3])
    vline(component, 2, x, head[1], XT3_LINE + 0.15, 0.15)
    stack(component, x, XT3_LINE, 2, 3)
    hline(component, 3, XT3_X - 0.15, x + 0.15, XT3_LINE, 0.15)
    vline(component, 3, XT3_X, XT3_LINE, XT3_TURN + 0.15, 0.15)
    stack(component, XT3_X, XT3_TURN, 2, 3)
    bar = bars["XT3"][0]
    middle = (bar[1] + bar[3]) / 2
    target = bar[0] + 0.25
    vline(component, 2, XT3_X, XT3_TURN - 0.15, middle + 0.15, 0.15)
    hline(component, 2, XT3_X - 0.15, target + 0.15, middle, 0.15)
    draw.vias(component, 1, target - 0.15, bar[1], target + 0.15, bar[3])
    draw.net_label(component, "XT3", 3, (XT3_X + x) / 2, XT3_LINE)


# ---- driver net names --------------------------------------------------------
# One label per net, on the piece that the net must reach in any routing.

def label_drivers(component, bars, rhigh, driver_n):
    for bit in BITS:
        inner, _ = rhigh[("RD", bit)]
        draw.net_label(component, f"DI{bit}", 1, (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2)
        for stage, net in (("first", "DF"), ("second", "DT")):
            device = driver_n[(stage, bit)]
            draw.net_label(component, f"{net}{bit}", 1, device.strip(1), (device.bottom + device.top) / 2)
    for bit in (1,):
        bar = bars[f"XT{bit}"][0]
        draw.net_label(component, f"XT{bit}", 1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
