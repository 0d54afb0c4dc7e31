# ==============================================================================
# dlye_x1.py  ECL delay stage with emitter followers
# ==============================================================================

import functools

import gdsfactory as gf
import klayout.db as kdb

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T

NAME = "DLYE_X1"
ROW = True
PINS = [
    ("A",   "INPUT",  "SIGNAL"),
    ("AN",  "INPUT",  "SIGNAL"),
    ("Y",   "OUTPUT", "SIGNAL"),
    ("YN",  "OUTPUT", "SIGNAL"),
    ("VBN", "INPUT",  "ANALOG"),
    ("VBP", "INPUT",  "ANALOG"),
    ("VDD", "INOUT",  "POWER"),
    ("VSS", "INOUT",  "GROUND"),
]

WIDTH = 41.76

# ---- tails -------------------------------------------------------------------
TAIL_WIDTH     = 40.0
TAIL_LENGTH    = 0.8
TAIL_FINGERS   = 10
TAILS          = 3
FINGER_HEIGHT  = 4.0
ACTIV_X        = 3.03
ACTIV_Y        = 2.45
GATE_STRAP     = (1.95, 2.27)
GATE_CONTACT_Y = 2.10
GATE_PAD       = 0.40
DRAIN_BUS      = (6.60, 7.40)
BUS_OVERHANG   = 0.40
# The PCell's 0.16 um strips are widened so that each carries the 0.2 mA
# of its two fingers within 1 mA/um of Metal1.
STRIP_WIDTH    = 0.30

# ---- npn13G2, offsets from the (first) emitter centre ------------------------
# The switches are Nx=1. The followers are Nx=2, because at Nx=1 their Vbe,
# added to the switch's as the switch takes the current over, puts it past
# Vce 2.0 V at -40 C.
NPN_Y            = 15.30
NPN_EMITTER_M2   = (-0.925, -0.785, 0.925, 0.77)
NPN_BASE_M1      = (-0.975, -1.26, 0.975, -1.02)
NPN_COLLECTOR_M1 = (-0.925, 1.01, 0.925, 1.25)
EMITTER_PITCH    = 1.85
FOLLOWER_NX      = 2
FOLLOWER_X       = 7.68                 # centre of the two emitters
SWITCH_X         = 16.80
RISER_WIDTH      = 0.80

# ---- rppd loads, laid on their side ------------------------------------------
LOAD_W       = 2.0
LOAD_L       = 2.92
LOAD_X       = 12.825
LOAD_Y       = 19.90
HEAD         = (0.13, 0.43)
HEAD_INSET   = 0.02
SUPPLY_STRAP = 1.40

# ---- series rppd from each tail ----------------------------------------------
# Each tail reaches what it feeds through an rppd laid along x, so that its
# drain capacitance stays off the output and off the common emitter.
TAIL_CURRENT  = 1.0e-3
FOLLOWER_DROP = 0.50
PAIR_DROP     = 0.25
VIA_CURRENT   = 0.4e-3                  # Via1, process specification
SERIES_Y      = 7.80
PAD_REACH     = 0.45
EP_BAR        = (10.20, 10.80)
TGO_OPEN      = (2.00, 7.45)            # x inset from each edge, bottom

# ---- cross links and pins ----------------------------------------------------
LINK_WIDTH       = 0.28
LINK_N_Y         = 17.50
LINK_P_Y         = 18.30
LINK_DROP_GAP    = 0.40                 # drop to the follower's emitter Metal2
STACK_HALF       = 0.20
PAD_HALF         = 0.21
PIN_WIDTH        = 0.30
PIN_GAP          = 0.30
INPUT_PIN_X      = 14.88
INPUT_PIN_BOTTOM = 12.60


def mirror(x):
    return round(WIDTH - x, 6)


def strip_x(index):
    left, right = devices.mos_strip(TAIL_LENGTH, index)
    return ACTIV_X + (left + right) / 2


def gate_x(index):
    left, right = devices.mos_gate(TAIL_LENGTH, index)
    return ACTIV_X + (left + right) / 2


# ---- tails -------------------------------------------------------------------

def draw_tails(component):
    tail = devices.nmos_hv(TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS)
    step = TAIL_FINGERS * devices.mos_pitch(TAIL_LENGTH)
    for index in range(TAILS):
        ref = component << tail
        ref.dmove((ACTIV_X + index * step, ACTIV_Y))

    # gate strap to VBN
    fingers = TAILS * TAIL_FINGERS
    poly_left = gate_x(0) - TAIL_LENGTH / 2
    poly_right = gate_x(fingers - 1) + TAIL_LENGTH / 2
    draw.rect(component, L.GATPOLY, poly_left, GATE_STRAP[0], poly_right, GATE_STRAP[1])
    half = GATE_PAD / 2
    for index in range(fingers):
        x = gate_x(index)
        cut = L.CONT_SIZE / 2 + L.CONT_METAL_ENCLOSURE
        draw.contacts(component, x - cut, GATE_CONTACT_Y - cut, x + cut, GATE_CONTACT_Y + cut)
        draw.via_stack(component, x - half, GATE_CONTACT_Y - half, x + half, GATE_CONTACT_Y + half, 1, 3)

    # sources down to VSS
    strip = STRIP_WIDTH / 2
    top = ACTIV_Y + FINGER_HEIGHT
    for index in range(0, fingers + 1, 2):
        x = strip_x(index)
        draw.rect(component, L.METAL1, x - strip, T.VSS_Y, x + strip, top)

    # drains up to one Metal2 bus per tail
    for tail_index in range(TAILS):
        first = tail_index * TAIL_FINGERS + 1
        drains = [strip_x(first + 2 * k) for k in range(TAIL_FINGERS // 2)]
        for x in drains:
            draw.rect(component, L.METAL1, x - strip, ACTIV_Y, x + strip, DRAIN_BUS[1])
            draw.vias(component, 1, x - strip, DRAIN_BUS[0], x + strip, DRAIN_BUS[1])
        draw.rect(component, L.METAL2, drains[0] - BUS_OVERHANG, DRAIN_BUS[0],
                  drains[-1] + BUS_OVERHANG, DRAIN_BUS[1])


# ---- npn pair and followers --------------------------------------------------

def offset(x, y, box):
    return (x + box[0], y + box[1], x + box[2], y + box[3])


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


def first_emitter(centre, nx):
    return centre - (nx - 1) * EMITTER_PITCH / 2


def draw_riser(component, x, pin_name=None, bus=DRAIN_BUS, emitter=NPN_EMITTER_M2, width=RISER_WIDTH):
    """Emitter Metal2 down to the tail bus below it."""
    half = width / 2
    bottom = NPN_Y + emitter[1]
    draw.rect(component, L.METAL2, x - half, bus[0], x + half, bottom + 0.10)
    if pin_name:
        draw.pin(component, pin_name, 2, x - half, bus[1], x + half, bottom - PIN_GAP)


def draw_supply_column(component, x, collector=NPN_COLLECTOR_M1):
    """Follower collector strip straight up to the VDD rail, x at its first emitter."""
    x0, y0, x1, _ = offset(x, NPN_Y, collector)
    draw.rect(component, L.METAL1, x0, y0, x1, T.HEIGHT)


def draw_input_pin(component, name, npn_x, pin_x, base=NPN_BASE_M1):
    """Base strip extended sideways to a Metal2 pin on the track grid."""
    x0, y0, x1, y1 = offset(npn_x, NPN_Y, base)
    half = PIN_WIDTH / 2
    pad_y0 = (y0 + y1) / 2 - PAD_HALF
    pad_y1 = (y0 + y1) / 2 + PAD_HALF
    if pin_x < npn_x:
        draw.rect(component, L.METAL1, pin_x - half, y0, x0 + 0.01, y1)
    else:
        draw.rect(component, L.METAL1, x1 - 0.01, y0, pin_x + half, y1)
    draw.via_stack(component, pin_x - half, pad_y0, pin_x + half, pad_y1, 1, 2)
    draw.pin(component, name, 2, pin_x - half, INPUT_PIN_BOTTOM, pin_x + half, pad_y1)


# ---- series rppd -------------------------------------------------------------

def pad_offset():
    """Body end to the centre of a head's via pad."""
    return HEAD[0] + (HEAD[1] - HEAD[0] + PAD_REACH) / 2


def draw_series(component, near_x, toward, current, ohms, y=SERIES_Y):
    """rppd along x with one head pad centred on near_x and its body running toward -1 or +1.

    Returns the near and far head pads as (x0, y0, x1, y1), each Metal1 and
    Metal2 joined by vias.
    """
    w, l = devices.series_rppd(current, ohms)
    if toward < 0:
        body_end = near_x - pad_offset()
        body_start = body_end - l
    else:
        body_start = near_x + pad_offset()
        body_end = body_start + l
    ref = component << devices.rppd(w, l, square=True)
    ref.dcplx_trans = kdb.DCplxTrans(1, 270, False, T.on_grid(body_start), y + w)

    y0, y1 = y + HEAD_INSET, y + w - HEAD_INSET
    left = (body_start - HEAD[1] - PAD_REACH, y0, body_start - HEAD[0], y1)
    right = (body_end + HEAD[0], y0, body_end + HEAD[1] + PAD_REACH, y1)
    for x0, _, x1, _ in (left, right):
        draw.rect(component, L.METAL1, x0, y0, x1, y1)
        draw.rect(component, L.METAL2, x0, y0, x1, y1)
        draw.vias(component, 1, x0, y0, x1, y1)
        if via_count(x1 - x0, y1 - y0) * VIA_CURRENT < current:
            raise ValueError(f"a head pad of {x1 - x0:.2f} by {y1 - y0:.2f} um has too few vias for {current} A")
    return (right, left) if toward < 0 else (left, right)


def via_count(width, height):
    def along(span):
        room = span - 2 * L.VIA_ENCLOSURE
        return max(0, int((room + L.VIA_SPACE) / (L.VIA_SIZE + L.VIA_SPACE) + 1e-9))
    return along(width) * along(height)


def draw_follower(component, x, toward, bus, pin_name, tail_name, current=TAIL_CURRENT,
                  emitter=NPN_EMITTER_M2, width=RISER_WIDTH):
    """Follower emitter to its output pin, and through its series rppd down to its tail bus.

    The resistor drops FOLLOWER_DROP at the tail current, so every follower of
    the library keeps the same headroom whatever its current.
    """
    near, far = draw_series(component, x, toward, current, FOLLOWER_DROP / current)
    half = width / 2
    bottom = NPN_Y + emitter[1]
    draw.rect(component, L.METAL2, x - half, near[1], x + half, bottom + 0.10)
    draw.pin(component, pin_name, 2, x - half, near[1], x + half, bottom - PIN_GAP)
    draw.rect(component, L.METAL2, far[0], bus[0], far[2], far[3])
    draw.net_label(component, tail_name, 2, (far[0] + far[2]) / 2, (bus[1] + far[1]) / 2)


def draw_pair_tail(component, left_x, right_x, bus, current=TAIL_CURRENT,
                   emitter=NPN_EMITTER_M2, width=RISER_WIDTH):
    """Both switch emitters onto one bar, and through the pair's series rppd down to its tail bus."""
    ohms = PAIR_DROP / current
    _, length = devices.series_rppd(current, ohms)
    centre = (left_x + right_x) / 2
    near, far = draw_series(component, T.on_grid(centre - length / 2 - pad_offset()), 1, current, ohms)
    half = width / 2
    draw.rect(component, L.METAL2, left_x - half, EP_BAR[0], right_x + half, EP_BAR[1])
    for x in (left_x, right_x):
        draw_riser(component, x, bus=EP_BAR, emitter=emitter, width=width)
    draw.rect(component, L.METAL2, near[0], near[1], near[2], EP_BAR[1])
    draw.rect(component, L.METAL2, far[0], bus[0], far[2], far[3])
    draw.net_label(component, "TE", 2, (far[0] + far[2]) / 2, (bus[1] + far[1]) / 2)


def open_thick_oxide(component, width):
    """Cut ThickGateOx above the tails, where the series rppd lie.

    The kit's LVS deck takes no poly resistor under ThickGateOx. The band
    stays whole near both edges, so abutted cells still join it.
    """
    layout = component.kcl.layout
    shapes = component.kdb_cell.shapes(layout.layer(*L.THICKGATEOX))
    hole = kdb.DBox(TGO_OPEN[0], TGO_OPEN[1], width - TGO_OPEN[0], T.TGO_BAND[1])
    kept = kdb.Region(shapes) - kdb.Region(hole.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)


# ---- loads -------------------------------------------------------------------

def draw_load(component, left):
    """One rppd on its side with its collector head over the switch.

    Returns the x span of the supply head and of the collector head.
    """
    load = devices.rppd(LOAD_W, LOAD_L, square=True)
    ref = component << load
    if left:
        ref.dcplx_trans = kdb.DCplxTrans(1, 270, False, LOAD_X, LOAD_Y + LOAD_W)
        supply = (LOAD_X - HEAD[1], LOAD_X - HEAD[0])
        collector = (LOAD_X + LOAD_L + HEAD[0], LOAD_X + LOAD_L + HEAD[1])
    else:
        ref.dcplx_trans = kdb.DCplxTrans(1, 90, False, mirror(LOAD_X), LOAD_Y)
        supply = (mirror(LOAD_X) + HEAD[0], mirror(LOAD_X) + HEAD[1])
        collector = (mirror(LOAD_X + LOAD_L) - HEAD[1], mirror(LOAD_X + LOAD_L) - HEAD[0])
    return supply, collector


def draw_loads(component):
    head_y0 = LOAD_Y + HEAD_INSET
    head_y1 = LOAD_Y + LOAD_W - HEAD_INSET
    for left, switch_x in ((True, SWITCH_X), (False, mirror(SWITCH_X))):
        supply, collector = draw_load(component, left)

        # supply head to VDD
        if left:
            draw.rect(component, L.METAL1, supply[1] - SUPPLY_STRAP, head_y0, supply[1], T.HEIGHT)
        else:
            draw.rect(component, L.METAL1, supply[0], head_y0, supply[0] + SUPPLY_STRAP, T.HEIGHT)

        # collector head down over the whole collector strip
        x0, y0, x1, _ = offset(switch_x, NPN_Y, NPN_COLLECTOR_M1)
        if not (x0 - 1e-6 <= collector[0] and collector[1] <= x1 + 1e-6):
            raise ValueError("load head does not sit over its switch collector")
        draw.rect(component, L.METAL1, x0, y0, x1, head_y1)


# ---- cross links -------------------------------------------------------------

def draw_link(component, from_x, link_y, drop_x, base_x, base=NPN_BASE_M1):
    """Switch collector to the base of the opposite follower."""
    half = LINK_WIDTH / 2
    wide = 1.5 * STACK_HALF
    narrow = PIN_WIDTH / 2
    y0 = link_y - STACK_HALF
    y1 = link_y + STACK_HALF
    draw.via_stack(component, from_x - wide, y0, from_x + wide, y1, 1, 3)
    draw.rect(component, L.METAL3, min(from_x, drop_x) - wide, link_y - half,
              max(from_x, drop_x) + wide, link_y + half)
    draw.via_stack(component, drop_x - narrow, y0, drop_x + narrow, y1, 2, 3)

    # drop on Metal2 beside the follower emitter, then along the base strip
    base_x0, base_y0, base_x1, base_y1 = offset(base_x, NPN_Y, base)
    pad_y0 = (base_y0 + base_y1) / 2 - PAD_HALF
    draw.rect(component, L.METAL2, drop_x - narrow, pad_y0, drop_x + narrow, y1)
    draw.via_stack(component, drop_x - narrow, pad_y0, drop_x + narrow, pad_y0 + 2 * PAD_HALF, 1, 2)
    if drop_x > base_x:
        draw.rect(component, L.METAL1, base_x1 - 0.01, base_y0, drop_x + narrow, base_y1)
    else:
        draw.rect(component, L.METAL1, drop_x - narrow, base_y0, base_x0 + 0.01, base_y1)


# ---- cell --------------------------------------------------------------------

def build():
    component = gf.Component(NAME)
    draw.row_frame(
        component, WIDTH,
        ntap_x=draw.tap_positions(WIDTH, T.NTAP_SIZE),
        ptap_x=draw.tap_positions(WIDTH, T.PTAP_SIZE),
    )

    follower_left = FOLLOWER_X
    follower_right = mirror(FOLLOWER_X)
    switch_left = SWITCH_X
    switch_right = mirror(SWITCH_X)
    first_left = first_emitter(follower_left, FOLLOWER_NX)
    first_right = first_emitter(follower_right, FOLLOWER_NX)
    draw.place_npns(component, [first_left, first_right], NPN_Y, nx=FOLLOWER_NX)
    draw.place_npns(component, [switch_left, switch_right], NPN_Y)
    emitter, base, collector = npn_boxes(FOLLOWER_NX)

    draw_tails(component)

    # emitters through their series rppd to the tails
    draw_follower(component, follower_left, -1, DRAIN_BUS, "Y", "TY", emitter=emitter)
    draw_pair_tail(component, switch_left, switch_right, DRAIN_BUS)
    draw_follower(component, follower_right, 1, DRAIN_BUS, "YN", "TYN", emitter=emitter)
    open_thick_oxide(component, WIDTH)

    draw_supply_column(component, first_left, collector)
    draw_supply_column(component, first_right, collector)
    draw_loads(component)

    # CN to the YN follower, CP to the Y follower, each dropped outside the
    # follower's emitter Metal2
    drop_right = first_right + emitter[2] + LINK_DROP_GAP + PIN_WIDTH / 2
    draw_link(component, switch_left, LINK_N_Y, drop_right, first_right, base)
    draw_link(component, switch_right, LINK_P_Y, mirror(drop_right), first_left, base)

    draw_input_pin(component, "A", switch_left, INPUT_PIN_X)
    draw_input_pin(component, "AN", switch_right, mirror(INPUT_PIN_X))

    # inner nets named as in the schematic
    for name, x in (("CN", switch_left), ("CP", switch_right)):
        x0, y0, x1, y1 = offset(x, NPN_Y, NPN_COLLECTOR_M1)
        draw.net_label(component, name, 1, (x0 + x1) / 2, (y0 + y1) / 2)
    draw.net_label(component, "EP", 2, switch_left, NPN_Y + NPN_EMITTER_M2[1] - 1.0)
    return component
