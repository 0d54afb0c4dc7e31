# ==============================================================================
# rbias.py  replica bias that drives the PMOS load gate line VBP
# ==============================================================================

import gdsfactory as gf
import klayout.db as kdb

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T

NAME = "RBIAS"
ROW = True
PINS = [
    ("VBN", "INPUT",  "ANALOG"),
    ("VBP", "OUTPUT", "ANALOG"),
    ("VDD", "INOUT",  "POWER"),
    ("VSS", "INOUT",  "GROUND"),
]

WIDTH = 98.88

# ---- devices (w, l, ng) ------------------------------------------------------
TRIM      = (32.0, 0.5, 4)              # MRT, 4 load units of DLYP4
SWITCH    = (20.0, 0.5, 4)              # MRS
TAIL      = (12.8, 0.8, 4)              # MTR, MTB
REFERENCE = (16.0, 0.8, 5)              # MTF
PAIR_TAIL = (3.2, 0.8, 1)               # MIT
INPUT     = (20.0, 1.0, 4)              # MI1, MI2
DIODE     = (24.0, 2.0, 2)              # MP1, MP2
MIRROR_P  = (96.0, 2.0, 8)              # MPO, MPM
MIRROR_N  = (120.0, 2.0, 15)            # MN3, MN4
LOAD      = (2.0, 3.5)                  # RRL
DROP      = (2.0, 7.36)                 # RREF
CAP       = (20.0, 20.0)                # CDEC

# ---- rows: active bottom edges and tops --------------------------------------
TAIL_Y      = 2.45
MIRROR_N_Y  = 2.40
PAIR_Y      = 11.10
PMOS_TOP    = 23.64                     # 0.57 um below the nBuLay of the ntaps
NPN_Y       = 15.30
LOAD_Y      = 19.90
SUPPLY_BAND = 24.30                     # Metal1 from here up to the VDD rail

# ---- columns: active left edges and npn centres ------------------------------
QF_X  = 4.20
QB_X  = 11.40
QR_X  = 18.60
MIT_X = 21.71
MN3_X = 23.80
MN4_X = 60.40
MRS_X = 22.90
MRT_X = 27.32
MI1_X = 32.40
MI2_X = 38.82
MPM_X = 45.90
MP2_X = 65.84
MP1_X = 71.50
MPO_X = 77.16

# ---- wells and implants ------------------------------------------------------
WELL_EDGE = 0.62                        # NW.c1 inside ThickGateOx, as pmosHV draws it
WELL_KEEP = 0.62                        # NW.d1, NWell to an NMOS active
PSD_EDGE  = (0.18, 0.40)                # pSD of pmosHV beyond its active
PSD_KEEP  = 0.40                        # npn band opened this far around the pair

# ---- strips and gates --------------------------------------------------------
STRIP_WIDTH = 0.30                      # widened PCell strips, 1 mA/um Metal1
PAD         = 0.30                      # Metal1 and Metal2 pad of a strip via
GATE_PAD    = 0.40
STRAP_GAP   = 0.18                      # poly strap from the active edge
STRAP_DEPTH = 0.32
BAR_INSET   = 0.03                      # Metal1 bar inside the strap
BAR_REACH   = 0.08                      # and beyond its outer edge
DEVICE_GAP  = 0.50

# ---- tails on VBN ------------------------------------------------------------
TAIL_STRAP = (1.95, 2.27)
TAIL_CUT_Y = 2.10
TAIL_BUS   = (5.95, 6.75)

# ---- NMOS mirror -------------------------------------------------------------
MIRROR_STRAP = (1.90, 2.22)
GATE_LINE    = (1.86, 2.26)             # Metal2, D3 to every MN3 and MN4 gate
D3_BUS       = (6.10, 6.70)
VBP_TRACK    = (T.VBP_Y - T.BIAS_WIDTH / 2, T.VBP_Y + T.BIAS_WIDTH / 2)

# ---- npn13G2 Nx=1, offsets from the emitter centre ---------------------------
NPN_EMITTER_M2   = (-0.925, -0.785, 0.925, 0.77)
NPN_BASE_M1      = (-0.975, -1.26, 0.975, -1.02)
NPN_COLLECTOR_M1 = (-0.925, 1.01, 0.925, 1.25)
RISER_WIDTH      = 0.80
BASE_VIA_OFFSET  = 1.30
SUPPLY_COLUMN    = (1.25, 2.20)         # QB base and collector to VDD
COLLECTOR_BLOCK  = 0.90                 # Metal1 above the QB collector strip
RB_LINE          = (13.25, 13.65)

# ---- rppd heads, laid on their side ------------------------------------------
HEAD       = (0.13, 0.43)
HEAD_INSET = 0.02
RPPD_REACH = 0.61                       # pSD and EXTBlock beyond the body
RPPD_SPACE = 0.45                       # pSD.b and EXTB.b 0.31

# ---- inner lines -------------------------------------------------------------
CR_LINE     = (17.05, 17.35)            # Metal3
RF_LINE     = (17.75, 18.05)            # Metal3
LOW_LINE    = (10.50, 10.80)            # Metal2, S1 to the left, D1 to the right
S1_DROP_X   = 32.10
PA_BUS      = (19.00, 19.70)
PB_BUS      = (22.00, 22.60)
PAIR_S_BUS  = (15.35, 15.85)
PAIR_D_BUS  = (11.35, 11.85)
PMOS_GATE   = (11.10, 11.50)            # Metal2 gate lines of the mirror
PMOS_DRAIN  = (11.90, 12.50)            # diode drains, joined to their gate line
PMOS_BUS    = (17.00, 17.60)            # MPO and MPM drains
D3_RISER_X  = 52.00
VBP_RISER_X = 86.00

# ---- decoupling capacitor ----------------------------------------------------
MIM_X        = 73.00
MIM_Y        = 2.90
PLATE_INSET  = 0.55                     # TopMetal1 of cmim inside its MIM
VSS_TAB      = (73.00, 75.00)           # bottom plate down to the VSS rail
VSS_STACK    = (0.25, 1.05)             # clear of the flipped row below
EXIT_ISLAND  = (94.20, 95.90)           # Metal5 under the top plate's exit
ISLAND_SPACE = 0.60                     # Mn.f, from the wide bottom plate
EXIT_Y       = (3.45, 5.25)             # inside the top plate's span
EXIT_RIGHT   = 96.15
EXIT_OVERLAP = 1.00                     # TopMetal1 tab onto the top plate


# ---- placed MOS --------------------------------------------------------------

class Mos:
    """One hv MOS PCell placed with its active's lower left at (x, y)."""

    def __init__(self, component, size, x, y, pmos=False):
        width, length, fingers = size
        cell = (devices.pmos_hv if pmos else devices.nmos_hv)(width, length, fingers)
        self.length = length
        self.fingers = fingers
        self.x = T.on_grid(x)
        self.bottom = T.on_grid(y)
        self.top = T.on_grid(y + width / fingers)
        self.right = T.on_grid(x + devices.mos_active_width(length, fingers))
        instance = component << cell
        instance.dmove((self.x, self.bottom))

    def strip(self, index):
        left, right = devices.mos_strip(self.length, index)
        return self.x + (left + right) / 2

    def gate(self, index):
        left, right = devices.mos_gate(self.length, index)
        return self.x + (left + right) / 2

    def strips(self, parity):
        return [self.strip(i) for i in range(self.fingers + 1) if i % 2 == parity]

    def gates(self):
        return [self.gate(i) for i in range(self.fingers)]

    @property
    def centre(self):
        return (self.x + self.right) / 2


def widen(component, device, parity, y0, y1):
    for x in device.strips(parity):
        draw.rect(component, L.METAL1, x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1)


def strip_vias(component, device, parity, bus, top=2):
    for x in device.strips(parity):
        draw.via_stack(component, x - PAD / 2, bus[0], x + PAD / 2, bus[1], 1, top)


def bus(component, layer, x0, x1, band, margin=PAD / 2):
    draw.rect(component, layer, x0 - margin, band[0], x1 + margin, band[1])


def strap_band(device, below):
    if below:
        return (device.bottom - STRAP_GAP - STRAP_DEPTH, device.bottom - STRAP_GAP)
    return (device.top + STRAP_GAP, device.top + STRAP_GAP + STRAP_DEPTH)


def gate_strap(component, device, below, band=None):
    """Poly strap across every gate beyond one active edge, one cut per gate."""
    y0, y1 = band or strap_band(device, below)
    half = device.length / 2
    draw.rect(component, L.GATPOLY, device.gate(0) - half, y0, device.gate(device.fingers - 1) + half, y1)
    middle = (y0 + y1) / 2
    cut = L.CONT_SIZE / 2
    for x in device.gates():
        draw.rect(component, L.CONT, x - cut, middle - cut, x + cut, middle + cut)
    return y0, y1


def gate_bar(component, device, below):
    """Strap with a Metal1 bar over its cuts; the bar's box.

    The bar reaches past the strap on the side away from the active, so
    that a via at either end keeps its endcap enclosure (V1.c1).
    """
    y0, y1 = gate_strap(component, device, below)
    reach = L.CONT_SIZE / 2 + L.CONT_METAL_ENCLOSURE
    if below:
        band = (y0 - BAR_REACH, y1 - BAR_INSET)
    else:
        band = (y0 + BAR_INSET, y1 + BAR_REACH)
    box = (device.gate(0) - reach, band[0], device.gate(device.fingers - 1) + reach, band[1])
    draw.rect(component, L.METAL1, *box)
    return box


def via1(component, x, y):
    half = L.VIA_SIZE / 2
    draw.rect(component, L.VIA1, x - half, y - half, x + half, y + half)


def via2(component, x, y):
    half = L.VIA_SIZE / 2
    draw.rect(component, L.VIA2, x - half, y - half, x + half, y + half)


def offset(x, y, box):
    return (x + box[0], y + box[1], x + box[2], y + box[3])


# ---- tails on VBN ------------------------------------------------------------

def draw_tail(component, size, x):
    """hv NMOS from VBN: gates on the VBN track, sources to VSS, drains to a Metal2 bus."""
    device = Mos(component, size, x, TAIL_Y)
    gate_strap(component, device, True, TAIL_STRAP)
    for gate_x in device.gates():
        draw.via_stack(component, gate_x - GATE_PAD / 2, TAIL_CUT_Y - GATE_PAD / 2,
                       gate_x + GATE_PAD / 2, TAIL_CUT_Y + GATE_PAD / 2, 1, 3)
    widen(component, device, 0, T.VSS_Y, device.top)
    widen(component, device, 1, device.bottom, TAIL_BUS[1])
    drains = device.strips(1)
    for x_strip in drains:
        draw.vias(component, 1, x_strip - STRIP_WIDTH / 2, TAIL_BUS[0], x_strip + STRIP_WIDTH / 2, TAIL_BUS[1])
    bus(component, L.METAL2, drains[0], drains[-1], TAIL_BUS, STRIP_WIDTH / 2)
    return device


# ---- npns --------------------------------------------------------------------

def emitter_riser(component, x, label):
    """Emitter down to the tail bus below it on Metal3."""
    half = RISER_WIDTH / 2
    emitter = offset(x, NPN_Y, NPN_EMITTER_M2)
    top = emitter[3] - 0.10
    draw.rect(component, L.METAL3, x - half, TAIL_BUS[0], x + half, top)
    draw.vias(component, 2, x - half, emitter[1] + 0.05, x + half, top)
    draw.vias(component, 2, x - half, TAIL_BUS[0], x + half, TAIL_BUS[1])
    draw.net_label(component, label, 3, x, (RB_LINE[0] + TAIL_BUS[1]) / 2)


def base_to_rb(component, x, side):
    """Base strip out to one side and down onto the RB line."""
    base = offset(x, NPN_Y, NPN_BASE_M1)
    via_x = x + side * BASE_VIA_OFFSET
    middle = (base[1] + base[3]) / 2
    half = PAD / 2
    if side > 0:
        draw.rect(component, L.METAL1, base[2] - 0.01, base[1], via_x + half, base[3])
    else:
        draw.rect(component, L.METAL1, via_x - half, base[1], base[0] + 0.01, base[3])
    draw.rect(component, L.METAL1, via_x - half, middle - 0.2, via_x + half, middle + 0.2)
    via1(component, via_x, middle)
    draw.rect(component, L.METAL2, via_x - half, RB_LINE[0], via_x + half, middle + 0.2)
    return via_x


def collector_column(component, x, top):
    """Collector strip straight up to the rppd head above it."""
    x0, y0, x1, _ = offset(x, NPN_Y, NPN_COLLECTOR_M1)
    draw.rect(component, L.METAL1, x0, y0, x1, top)
    return x0, x1


def stack_to_line(component, x, line):
    """Metal1 to a Metal3 line through a small stacked pad."""
    draw.via_stack(component, x - 0.3, line[0] - 0.05, x + 0.3, line[1] + 0.05, 1, 3)


def draw_npns(component):
    draw.place_npns(component, [QF_X, QB_X, QR_X], NPN_Y)
    head_top = LOAD_Y + DROP[0] - HEAD_INSET

    # ER and EF down to their tails, RB down on Metal2 to MTB
    emitter_riser(component, QF_X, "EF")
    emitter_riser(component, QR_X, "ER")
    half = RISER_WIDTH / 2
    emitter = offset(QB_X, NPN_Y, NPN_EMITTER_M2)
    draw.rect(component, L.METAL2, QB_X - half, TAIL_BUS[0], QB_X + half, emitter[1] + 0.10)

    # RB line from the QF base to the QR base
    left = base_to_rb(component, QF_X, 1)
    right = base_to_rb(component, QR_X, -1)
    draw.rect(component, L.METAL2, left - PAD / 2, RB_LINE[0], right + PAD / 2, RB_LINE[1])
    draw.net_label(component, "RB", 2, (QB_X + right) / 2, sum(RB_LINE) / 2)

    # QB collector and base to a VDD column
    column = (QB_X + SUPPLY_COLUMN[0], QB_X + SUPPLY_COLUMN[1])
    base = offset(QB_X, NPN_Y, NPN_BASE_M1)
    collector = offset(QB_X, NPN_Y, NPN_COLLECTOR_M1)
    draw.rect(component, L.METAL1, base[2] - 0.01, base[1], column[1], base[3])
    draw.rect(component, L.METAL1, collector[0], collector[1], column[1], collector[1] + COLLECTOR_BLOCK)
    draw.rect(component, L.METAL1, column[0], base[1], column[1], T.VDD_Y)

    # RF and CR columns up to their rppd heads, and out on Metal3
    rf = collector_column(component, QF_X, head_top)
    cr = collector_column(component, QR_X, head_top)
    stack_to_line(component, QF_X, RF_LINE)
    stack_to_line(component, QR_X, CR_LINE)
    draw.net_label(component, "RF", 1, QF_X, NPN_Y + 2.0)
    draw.net_label(component, "CR", 1, QR_X, NPN_Y + 1.6)
    return rf, cr, column


# ---- rppd resistors ----------------------------------------------------------

def draw_resistor(component, size, x0):
    """rppd on its side with its body from x0; the x spans of its left and right heads."""
    width, length = size
    ref = component << devices.rppd(width, length)
    ref.dcplx_trans = kdb.DCplxTrans(1, 270, False, T.on_grid(x0), LOAD_Y + width)
    left = (x0 - HEAD[1], x0 - HEAD[0])
    right = (x0 + length + HEAD[0], x0 + length + HEAD[1])
    return left, right


def draw_resistors(component, rf, cr, column):
    # RREF: RF head over the QF column, VDD head inside the QB column
    x0 = rf[1] + HEAD[0]
    left, right = draw_resistor(component, DROP, x0)
    if not (rf[0] <= left[0] and column[0] <= right[0] and right[1] <= column[1]):
        raise ValueError("RBIAS: RREF heads miss their columns")

    # RRL: CR head over the QR column, PB head to the left
    x0 = T.on_grid(x0 + DROP[1] + 2 * RPPD_REACH + RPPD_SPACE)
    left, right = draw_resistor(component, LOAD, x0)
    if not (cr[0] <= right[0] and right[1] <= cr[1]):
        raise ValueError("RBIAS: RRL head misses the QR column")
    return left


# ---- replica load unit -------------------------------------------------------

def draw_replica(component, pb_head, mn3):
    switch = Mos(component, SWITCH, MRS_X, PMOS_TOP - SWITCH[0] / SWITCH[2], pmos=True)
    trim = Mos(component, TRIM, MRT_X, PMOS_TOP - TRIM[0] / TRIM[2], pmos=True)
    if switch.right + DEVICE_GAP > trim.x:
        raise ValueError("RBIAS: MRS runs into MRT")

    # trim sources to VDD, drains and switch sources on PA
    widen(component, trim, 0, trim.bottom, T.VDD_Y)
    widen(component, trim, 1, trim.bottom, trim.top)
    widen(component, switch, 0, switch.bottom, switch.top)
    widen(component, switch, 1, switch.bottom, switch.top)
    strip_vias(component, trim, 1, PA_BUS)
    strip_vias(component, switch, 0, PA_BUS)
    bus(component, L.METAL2, switch.strip(0), trim.strip(trim.fingers - 1), PA_BUS)
    draw.net_label(component, "PA", 2, (switch.right + trim.x) / 2, sum(PA_BUS) / 2)

    # switch drains on PB, out to the RRL head
    strip_vias(component, switch, 1, PB_BUS)
    head_x = sum(pb_head) / 2
    bus(component, L.METAL2, head_x, switch.strip(switch.fingers - 1), PB_BUS)
    draw.rect(component, L.METAL2, pb_head[0], LOAD_Y + 0.30, pb_head[1], PB_BUS[1])
    draw.vias(component, 1, pb_head[0], LOAD_Y + 0.30, pb_head[1], LOAD_Y + DROP[0] - 0.10)
    draw.net_label(component, "PB", 2, (head_x + switch.x) / 2, sum(PB_BUS) / 2)

    # trim gates on VBP: Metal2 line, Metal3 riser down to the track
    bar = gate_bar(component, trim, True)
    line = (bar[1] - 0.07, bar[3] + 0.07)
    for x in trim.gates():
        via1(component, x, sum(line) / 2)
    draw.rect(component, L.METAL2, bar[0], line[0], bar[2], line[1])
    riser = trim.centre
    draw.rect(component, L.METAL3, riser - 0.3, VBP_TRACK[0], riser + 0.3, line[1])
    draw.vias(component, 2, riser - 0.3, line[0], riser + 0.3, line[1])

    # switch gates held on: a Metal1 jumper down to the first MN3 source
    bar = gate_bar(component, switch, True)
    jumper = mn3.strip(0)
    if not (bar[0] + 0.15 <= jumper <= bar[2] - 0.15):
        raise ValueError("RBIAS: the MRS gate jumper misses its MN3 source")
    draw.rect(component, L.METAL1, jumper - 0.15, mn3.top - 0.10, jumper + 0.15, bar[3])

    # replica NWell, down from the band
    draw.rect(component, L.NWELL, switch.x - WELL_EDGE, trim.bottom - WELL_EDGE,
              trim.right + WELL_EDGE, T.HEIGHT)
    return switch, trim


# ---- amplifier ---------------------------------------------------------------

def draw_pair(component, mit_drain):
    first = Mos(component, INPUT, MI1_X, PAIR_Y)
    second = Mos(component, INPUT, MI2_X, PAIR_Y)

    # sources on S1, down the left side and along the low line to MIT
    for device in (first, second):
        strip_vias(component, device, 0, PAIR_S_BUS)
        strip_vias(component, device, 1, PAIR_D_BUS)
    bus(component, L.METAL2, S1_DROP_X, second.strip(second.fingers), PAIR_S_BUS)
    draw.rect(component, L.METAL2, S1_DROP_X - PAD / 2, LOW_LINE[0], S1_DROP_X + PAD / 2, PAIR_S_BUS[1])
    draw.rect(component, L.METAL2, mit_drain - PAD / 2, LOW_LINE[0], S1_DROP_X + PAD / 2, LOW_LINE[1])
    draw.rect(component, L.METAL2, mit_drain - PAD / 2, TAIL_BUS[0], mit_drain + PAD / 2, LOW_LINE[1])
    draw.net_label(component, "S1", 2, first.centre, sum(PAIR_S_BUS) / 2)

    # gates: strap above, Metal2 line, Metal3 down from CR and RF
    for device, line in ((first, CR_LINE), (second, RF_LINE)):
        bar = gate_bar(component, device, False)
        gate_line = (bar[1] - 0.07, bar[3] + 0.07)
        for x in device.gates():
            via1(component, x, sum(gate_line) / 2)
        draw.rect(component, L.METAL2, bar[0], gate_line[0], bar[2], gate_line[1])
        x = device.centre
        draw.rect(component, L.METAL3, x - 0.2, gate_line[0], x + 0.2, line[1])
        via2(component, x, sum(gate_line) / 2)

    # drains: D1 drops to the low line, D2 runs on to the mirror
    d1 = first.strips(1)
    bus(component, L.METAL2, d1[0], d1[-1], PAIR_D_BUS)
    draw.rect(component, L.METAL2, d1[-1] - PAD / 2, LOW_LINE[0], d1[-1] + PAD / 2, PAIR_D_BUS[1])
    draw.net_label(component, "D1", 2, d1[0], sum(PAIR_D_BUS) / 2)
    d2 = second.strips(1)
    bus(component, L.METAL2, d2[0], MPM_X + 2.0, PAIR_D_BUS)
    draw.net_label(component, "D2", 2, d2[0], sum(PAIR_D_BUS) / 2)
    return first, second, d1[-1]


def draw_mirror(component, d1_drop):
    mpm = Mos(component, MIRROR_P, MPM_X, PMOS_TOP - MIRROR_P[0] / MIRROR_P[2], pmos=True)
    mp2 = Mos(component, DIODE, MP2_X, PMOS_TOP - DIODE[0] / DIODE[2], pmos=True)
    mp1 = Mos(component, DIODE, MP1_X, PMOS_TOP - DIODE[0] / DIODE[2], pmos=True)
    mpo = Mos(component, MIRROR_P, MPO_X, PMOS_TOP - MIRROR_P[0] / MIRROR_P[2], pmos=True)
    for left, right in ((mpm, mp2), (mp2, mp1), (mp1, mpo)):
        if left.right + DEVICE_GAP > right.x:
            raise ValueError("RBIAS: mirror PMOS overlap")

    # sources up to VDD
    for device in (mpm, mp2, mp1, mpo):
        widen(component, device, 0, device.bottom, T.VDD_Y)

    # gate lines: D2 over MPM and MP2, D1 over MP1 and MPO
    for group in ((mpm, mp2), (mp1, mpo)):
        for device in group:
            bar = gate_bar(component, device, True)
            for x in device.gates():
                via1(component, x, (bar[1] + bar[3]) / 2)
        draw.rect(component, L.METAL2, group[0].gate(0) - 0.2, PMOS_GATE[0],
                  group[1].gate(group[1].fingers - 1) + 0.2, PMOS_GATE[1])

    # diode drains onto their own gate line
    for device in (mp2, mp1):
        strip_vias(component, device, 1, PMOS_DRAIN)
        draw.rect(component, L.METAL2, device.gate(0) - 0.2, PMOS_GATE[0],
                  device.gate(device.fingers - 1) + 0.2, PMOS_DRAIN[1])

    # D1 up from the low line at MP1
    draw.rect(component, L.METAL2, d1_drop - PAD / 2, LOW_LINE[0], mp1.gate(0), LOW_LINE[1])
    draw.rect(component, L.METAL2, mp1.gate(0) - 0.2, LOW_LINE[0], mp1.gate(0) + 0.2, PMOS_GATE[1])

    # MPM drains on D3, MPO drains on VBP
    for device in (mpm, mpo):
        strip_vias(component, device, 1, PMOS_BUS)
        drains = device.strips(1)
        bus(component, L.METAL2, drains[0], drains[-1], PMOS_BUS)
    draw.net_label(component, "D3", 2, mpm.strip(1), sum(PMOS_BUS) / 2)

    # mirror NWell, down from the band
    draw.rect(component, L.NWELL, mpm.x - WELL_EDGE, mpm.bottom - WELL_EDGE, mpo.right + WELL_EDGE, T.HEIGHT)
    return mpm, mpo


def draw_low_mirror(component):
    mn3 = Mos(component, MIRROR_N, MN3_X, MIRROR_N_Y)
    mn4 = Mos(component, MIRROR_N, MN4_X, MIRROR_N_Y)
    if mn3.right + DEVICE_GAP > mn4.x:
        raise ValueError("RBIAS: MN3 runs into MN4")

    # gates on D3: straps below, one pad and via per gate, a Metal2 line
    for device in (mn3, mn4):
        gate_strap(component, device, True, MIRROR_STRAP)
        for x in device.gates():
            draw.via_stack(component, x - GATE_PAD / 2, GATE_LINE[0], x + GATE_PAD / 2, GATE_LINE[1], 1, 2)
        widen(component, device, 0, T.VSS_Y, device.top)
    draw.rect(component, L.METAL2, mn3.gate(0) - GATE_PAD / 2, GATE_LINE[0],
              mn4.gate(mn4.fingers - 1) + GATE_PAD / 2, GATE_LINE[1])

    # MN3 drains on D3, tied to the gate line
    strip_vias(component, mn3, 1, D3_BUS)
    drains = mn3.strips(1)
    bus(component, L.METAL2, drains[0], drains[-1], D3_BUS)
    tie = mn3.gate(mn3.fingers - 1)
    draw.rect(component, L.METAL2, tie - GATE_PAD / 2, GATE_LINE[0], tie + GATE_PAD / 2, D3_BUS[1])

    # MN4 drains straight up onto the VBP track
    for x in mn4.strips(1):
        draw.via_stack(component, x - GATE_PAD / 2, VBP_TRACK[0], x + GATE_PAD / 2, VBP_TRACK[1], 1, 3)
    return mn3, mn4


def riser(component, x, bottom_band, top_band, bottom_via=True):
    """Metal3 from a Metal2 bus at top_band down to bottom_band."""
    draw.rect(component, L.METAL3, x - 0.3, bottom_band[0], x + 0.3, top_band[1])
    draw.vias(component, 2, x - 0.3, top_band[0], x + 0.3, top_band[1])
    if bottom_via:
        draw.vias(component, 2, x - 0.3, bottom_band[0], x + 0.3, bottom_band[1])


# ---- decoupling capacitor ----------------------------------------------------

def cuts(component, layer, box, size, space, enclosure):
    draw.cut_array(component, layer, *box, size, space, enclosure)


def draw_capacitor(component):
    ref = component << devices.cap_cmim(*CAP)
    ref.dmove((MIM_X, MIM_Y))
    plate = (MIM_X - L.MIM_METAL5_ENCLOSURE, MIM_Y - L.MIM_METAL5_ENCLOSURE,
             MIM_X + CAP[0] + L.MIM_METAL5_ENCLOSURE, MIM_Y + CAP[1] + L.MIM_METAL5_ENCLOSURE)

    # bottom plate on VSS: a Metal5 tab and a via stack onto the rail
    stack = (VSS_TAB[0], VSS_STACK[0], VSS_TAB[1], VSS_STACK[1])
    draw.rect(component, L.METAL5, VSS_TAB[0], VSS_STACK[0], VSS_TAB[1], plate[1])
    for layer in (L.METAL4, L.METAL3, L.METAL2):
        draw.rect(component, layer, *stack)
    for layer in (L.VIA4, L.VIA3, L.VIA2, L.VIA1):
        cuts(component, layer, stack, L.VIA_SIZE, L.VIA_ARRAY_SPACE, L.VIA_ENCLOSURE)

    # top plate on VBP: TopMetal1 out to a Metal5 island, down onto the track
    if EXIT_ISLAND[0] - plate[2] < ISLAND_SPACE - 1e-9:
        raise ValueError("RBIAS: the exit island is too close to the bottom plate")
    top_plate_right = MIM_X + CAP[0] - PLATE_INSET
    draw.rect(component, L.TOPMETAL1, top_plate_right - EXIT_OVERLAP, EXIT_Y[0], EXIT_RIGHT, EXIT_Y[1])
    island = (EXIT_ISLAND[0], EXIT_Y[0], EXIT_ISLAND[1], EXIT_Y[1])
    draw.rect(component, L.METAL5, *island)
    inner = L.TOPVIA1_TOPMETAL1_ENCLOSURE - L.TOPVIA1_METAL5_ENCLOSURE
    cuts(component, L.TOPVIA1, (island[0], island[1] + inner, island[2], island[3] - inner),
         L.TOPVIA1_SIZE, L.TOPVIA1_SPACE, L.TOPVIA1_METAL5_ENCLOSURE)
    draw.rect(component, L.METAL4, *island)
    cuts(component, L.VIA4, island, L.VIA_SIZE, L.VIA_ARRAY_SPACE, L.VIA_ENCLOSURE)
    landing = (EXIT_ISLAND[0], VBP_TRACK[0], EXIT_ISLAND[1], EXIT_Y[1])
    draw.rect(component, L.METAL3, *landing)
    cuts(component, L.VIA3, island, L.VIA_SIZE, L.VIA_ARRAY_SPACE, L.VIA_ENCLOSURE)


# ---- cell --------------------------------------------------------------------

def build():
    component = gf.Component(NAME)
    draw.row_frame(
        component, WIDTH,
        ntap_x=draw.tap_positions(WIDTH, T.NTAP_SIZE),
        ptap_x=draw.tap_positions(WIDTH, T.PTAP_SIZE),
    )

    # tails under their npns, MIT beside them
    draw_tail(component, REFERENCE, QF_X - devices.mos_active_width(REFERENCE[1], REFERENCE[2]) / 2)
    draw_tail(component, TAIL, QB_X - devices.mos_active_width(TAIL[1], TAIL[2]) / 2)
    draw_tail(component, TAIL, QR_X - devices.mos_active_width(TAIL[1], TAIL[2]) / 2)
    mit = draw_tail(component, PAIR_TAIL, MIT_X)

    rf, cr, column = draw_npns(component)
    pb_head = draw_resistors(component, rf, cr, column)

    mn3, mn4 = draw_low_mirror(component)
    switch, trim = draw_replica(component, pb_head, mn3)
    first, second, d1_drop = draw_pair(component, mit.strip(1))
    mpm, mpo = draw_mirror(component, d1_drop)
    if (trim.right + WELL_EDGE + WELL_KEEP > first.x + 1e-6
            or second.right + WELL_KEEP > mpm.x - WELL_EDGE + 1e-6):
        raise ValueError("RBIAS: the pair sits too close to an NWell")

    # CR and RF lines across to the pair
    draw.rect(component, L.METAL3, QR_X - 0.3, CR_LINE[0], first.centre + 0.2, CR_LINE[1])
    draw.rect(component, L.METAL3, QF_X - 0.3, RF_LINE[0], second.centre + 0.2, RF_LINE[1])

    # D3 and VBP risers from the upper buses
    riser(component, D3_RISER_X, D3_BUS, PMOS_BUS)
    riser(component, VBP_RISER_X, VBP_TRACK, PMOS_BUS, bottom_via=False)
    if not (mpm.x < D3_RISER_X < mpm.right and mn3.x < D3_RISER_X < mn3.right):
        raise ValueError("RBIAS: the D3 riser misses MPM or MN3")
    if not (mpo.x < VBP_RISER_X < mpo.right):
        raise ValueError("RBIAS: the VBP riser misses MPO")

    draw_capacitor(component)

    # one pSD over each PMOS group, and a Metal1 band tying their sources and ntaps
    for first_p, last_p in ((switch, trim), (mpm, mpo)):
        low = min(first_p.bottom, last_p.bottom)
        draw.rect(component, L.PSD, first_p.x - PSD_EDGE[0], low - PSD_EDGE[1],
                  last_p.right + PSD_EDGE[0], PMOS_TOP + PSD_EDGE[1])
    draw.rect(component, L.METAL1, switch.x - WELL_EDGE, SUPPLY_BAND, mpo.right + WELL_EDGE, T.VDD_Y)

    # ThickGateOx over the replica, the pair and both mirrors
    draw.rect(component, L.THICKGATEOX, MRS_X - WELL_EDGE, T.TGO_BAND[0], mpo.right + WELL_EDGE, T.HEIGHT)

    # pSD of the npn band opened over the pair
    layout = component.kcl.layout
    psd = component.kdb_cell.shapes(layout.layer(*L.PSD))
    window = kdb.DBox(first.x - PSD_KEEP, T.PSD_NPN_BAND[0], second.right + PSD_KEEP, T.PSD_NPN_BAND[1])
    kept = kdb.Region(psd) - kdb.Region(window.to_itype(layout.dbu))
    psd.clear()
    psd.insert(kept)
    return component
