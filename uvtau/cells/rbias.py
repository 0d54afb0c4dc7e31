# ==============================================================================
# rbias.py  replica bias that drives the PMOS load gate line VBP
# ==============================================================================

import gdsfactory as gf
import klayout.db as kdb

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T
from uvtau.cells import blocks as B
from uvtau.cells.blocks import (Mos, bus, gate_bar, gate_strap, offset, strip_vias,
                                via1, via2, widen)

NAME = "RBIAS"
ROW = True
PINS = [
    ("VBN", "INPUT",  "ANALOG"),
    ("VBP", "OUTPUT", "ANALOG"),
    ("VDD", "INOUT",  "POWER"),
    ("VSS", "INOUT",  "GROUND"),
]

WIDTH = 105.12

# ---- devices (w, l, ng) ------------------------------------------------------
UNITS     = 4                           # MRS, MRT, RRP, RRS, as DLYP4's load units
TAIL      = (12.8, 0.8, 4)              # MTR, MTB
CASCODE   = (32.0, 0.6, 4)              # MCR
REFERENCE = (16.0, 0.8, 5)              # MTF
PAIR_TAIL = (3.2, 0.8, 1)               # MIT
INPUT     = (20.0, 1.0, 4)              # MI1, MI2
DIODE     = (24.0, 2.0, 2)              # MP1, MP2
MIRROR_P  = (96.0, 2.0, 8)              # MPO, MPM
MIRROR_N  = (120.0, 2.0, 15)            # MN3, MN4
DROP      = (2.0, 7.36)                 # RREF
CAP       = (20.0, 20.0)                # CDEC

# ---- rows: active bottom edges and tops --------------------------------------
TAIL_Y      = 2.45
MIRROR_N_Y  = 2.40
PAIR_Y      = 11.10
PMOS_TOP    = 23.64                     # 0.57 um below the nBuLay of the ntaps
# The replica's PMOS run up to 24.70 with no ntap above them, so that the
# switch's NWell keeps npnG2.d from QXL's TRANS.
REPLICA_TOP = 24.70
BIAS_N_TOP  = 11.35                     # pSD.j1 from the npn band
NPN_Y       = 15.30
LOAD_Y      = 19.90
SUPPLY_BAND = 24.30                     # Metal1 from here up to the VDD rail
SUPPLY_GAP  = 0.30                      # band start before MXP, clear of the trim
NBL_KEEP    = 0.55                      # NBL.f, ntap nBuLay to the replica's P+ active

# ---- columns: active left edges and npn centres ------------------------------
QF_X  = 4.20
QB_X  = 11.40
QR_X  = 18.60
QXL_X = 25.80
MCR_X = 21.55
MIT_X = 26.22
MVS_X = 28.08
MN3_X = 30.04
MN4_X = 66.64
MRS_X = 29.14
MI1_X = 38.64
MI2_X = 45.06
MPM_X = 52.14
MP2_X = 72.08
MP1_X = 77.74
MPO_X = 83.40
BIAS_P_X = 38.10                        # MXP, MVC, MVP over the pair
BIAS_N_X = 1.00                         # MXK, MVK, MVD over the tails

# ---- wells and implants ------------------------------------------------------
WELL_EDGE = 0.62                        # NW.c1 inside ThickGateOx, as pmosHV draws it
WELL_KEEP = 0.62                        # NW.d1, NWell to an NMOS active
PSD_EDGE  = (0.18, 0.40)                # pSD of pmosHV beyond its active
PSD_KEEP  = 0.40                        # npn band opened this far around the pair

# ---- strips and gates --------------------------------------------------------
STRIP_WIDTH = 0.30                      # widened PCell strips, 1 mA/um Metal1
PAD         = 0.30                      # Metal1 and Metal2 pad of a strip via
GATE_PAD    = 0.40
DEVICE_GAP  = 0.50

# ---- tails on VBN ------------------------------------------------------------
TAIL_STRAP = (1.95, 2.27)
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

# ---- replica rppds, left ends of their bodies --------------------------------
SERIES_X   = 14.60                      # RRS, CR head over the QR column
PARALLEL_X = 20.20                      # RRP, PB head clear of the QR column

# ---- inner lines -------------------------------------------------------------
CR_LINE     = (17.05, 17.35)            # Metal3
RF_LINE     = (17.75, 18.05)            # Metal3
VBC_LINE    = (18.26, 18.56)            # Metal3, MVC to MCR and the capacitors
XL_LINE     = (18.77, 19.07)            # Metal3, MXP to QXL and MRS
LANE        = (12.30, 12.60)            # Metal2, XL from MXK to QXL and NV from MVS
ER_BUS      = (9.30, 9.90)              # Metal2, MCR drains to the QR emitter
LOW_LINE    = (10.50, 10.80)            # Metal2, S1 to the left, D1 to the right
S1_DROP_X   = 38.34
VBC_DROP_X  = 27.25                     # between the QXL emitter and its tie column
XL_DROP_X   = 25.15
XL_BASE_X   = 24.30
MXK_RISE_X  = 2.45
NV_RISE_X   = 37.82                     # between the trim and the S1 drop
EMITTER_PAD = (3.40, 4.00)              # Metal2, QXL emitter onto an MIT source
VSS_DROP_X  = 8.10                      # Metal1, capacitor bar down to the rail
PAIR_S_BUS  = (15.35, 15.85)
PAIR_D_BUS  = (11.35, 11.85)
PMOS_GATE   = (11.10, 11.50)            # Metal2 gate lines of the mirror
PMOS_DRAIN  = (11.90, 12.50)            # diode drains, joined to their gate line
PMOS_BUS    = (17.00, 17.60)            # MPO and MPM drains
D3_RISER_X  = 58.24
VBP_RISER_X = 92.24

# ---- decoupling capacitor ----------------------------------------------------
MIM_X        = 79.24
MIM_Y        = 2.90
PLATE_INSET  = 0.55                     # TopMetal1 of cmim inside its MIM
VSS_TAB      = (79.24, 81.24)           # bottom plate down to the VSS rail
VSS_STACK    = (0.25, 1.05)             # clear of the flipped row below
EXIT_ISLAND  = (100.44, 102.14)         # Metal5 under the top plate's exit
ISLAND_SPACE = 0.60                     # Mn.f, from the wide bottom plate
EXIT_Y       = (3.45, 5.25)             # inside the top plate's span
EXIT_RIGHT   = 102.39
EXIT_OVERLAP = 1.00                     # TopMetal1 tab onto the top plate


# ---- tails on VBN ------------------------------------------------------------

def draw_tail(component, size, x):
    return B.tail(component, size, x, TAIL_Y, TAIL_STRAP, TAIL_BUS)


def draw_cascode(component):
    """MCR on VBC between the MTR drain (NSR) and the QR emitter (ER)."""
    device = Mos(component, CASCODE, MCR_X, TAIL_Y)
    widen(component, device, 0, device.bottom, device.top)
    widen(component, device, 1, device.bottom, device.top)
    strip_vias(component, device, 0, TAIL_BUS)
    strip_vias(component, device, 1, ER_BUS)
    drains = device.strips(1)
    draw.rect(component, L.METAL2, QR_X - RISER_WIDTH / 2, ER_BUS[0], drains[-1] + PAD / 2, ER_BUS[1])
    draw.net_label(component, "ER", 2, (QR_X + drains[0]) / 2, sum(ER_BUS) / 2)
    line = B.gate_line(component, [device], False)
    return device, line


# ---- npns --------------------------------------------------------------------

def emitter_riser(component, x, label, landing=TAIL_BUS):
    """Emitter down to the bus below it on Metal3."""
    half = RISER_WIDTH / 2
    emitter = offset(x, NPN_Y, NPN_EMITTER_M2)
    top = emitter[3] - 0.10
    draw.rect(component, L.METAL3, x - half, landing[0], x + half, top)
    draw.vias(component, 2, x - half, emitter[1] + 0.05, x + half, top)
    draw.vias(component, 2, x - half, landing[0], x + half, landing[1])
    if label:
        draw.net_label(component, label, 3, x, (RB_LINE[0] + landing[1]) / 2)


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

    # EF and ER down to their buses, RB down on Metal3 to MTB
    emitter_riser(component, QF_X, "EF")
    emitter_riser(component, QR_X, None, ER_BUS)
    emitter_riser(component, QB_X, None)
    via2_box = (QB_X - RISER_WIDTH / 2, RB_LINE[0], QB_X + RISER_WIDTH / 2, RB_LINE[1])
    draw.vias(component, 2, *via2_box)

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


# ---- reference rppd ----------------------------------------------------------

def draw_reference(component, rf, column):
    """RREF: RF head over the QF column, VDD head inside the QB column."""
    resistor = B.Resistor(component, DROP[0], DROP[1], rf[1] + HEAD[0], LOAD_Y)
    left, right = resistor.head("left"), resistor.head("right")
    if not (rf[0] <= left[0] and column[0] <= right[0] and right[2] <= column[1]):
        raise ValueError("RBIAS: RREF heads miss their columns")


# ---- replica load unit -------------------------------------------------------

def draw_replica(component, cr):
    group = B.load_group(component, MRS_X, REPLICA_TOP, UNITS, ("XL", None), LOAD_Y,
                         PARALLEL_X, SERIES_X, parallel_pb="left", series_pb="left")
    collector = group.collector
    if not (cr[0] <= collector[0] and collector[2] <= cr[1]):
        raise ValueError("RBIAS: the RRS head misses the QR column")
    if group.parallel.head("left")[0] < cr[1] + L.METAL_SPACE[1]:
        raise ValueError("RBIAS: the RRP head runs into the QR column")

    # trim gates on VBP: a Metal3 riser down to the track
    line = group.trim_gate
    x = group.trim.centre
    draw.rect(component, L.METAL3, x - 0.3, VBP_TRACK[0], x + 0.3, line[3])
    draw.vias(component, 2, x - 0.3, line[1], x + 0.3, line[3])
    return group


# ---- cascode gate VBC and low level XL ---------------------------------------

def draw_bias(component, group, cascode_line, mit):
    block = B.bias_block(component, (BIAS_P_X, PMOS_TOP), (BIAS_N_X, BIAS_N_TOP),
                         (QXL_X, NPN_Y), MVS_X)
    pmos, nmos, npn, source = block["pmos"], block["nmos"], block["npn"], block["source"]
    if pmos["devices"][0].x < group.trim.right + 2 * B.PSD_EDGE[0] + 0.31:
        raise ValueError("RBIAS: MXP runs into the replica's pSD")

    # VBC: MVC down to its line, across to MCR and the capacitors' gate line
    vbc = pmos["VBC"]
    x = (vbc[0] + vbc[2]) / 2
    draw.rect(component, L.METAL3, vbc[0], VBC_LINE[0], vbc[2], vbc[3])
    draw.rect(component, L.METAL3, VBC_DROP_X - 0.15, VBC_LINE[0], x + 0.15, VBC_LINE[1])
    draw.via_stack(component, VBC_DROP_X - 0.15, VBC_LINE[0], VBC_DROP_X + 0.15, VBC_LINE[1], 2, 3)
    gates = nmos["VBC"]
    draw.rect(component, L.METAL2, VBC_DROP_X - 0.15, gates[1], VBC_DROP_X + 0.15, VBC_LINE[1])
    draw.rect(component, L.METAL2, cascode_line[0], cascode_line[1], cascode_line[2], gates[3])
    draw.rect(component, L.METAL2, gates[0], gates[1], VBC_DROP_X + 0.15, gates[3])
    draw.net_label(component, "VBC", 3, (VBC_DROP_X + x) / 2, sum(VBC_LINE) / 2)

    # XL: MXP down to its line, across to MRS and down to QXL's collector
    xl = pmos["XL"]
    x = (xl[0] + xl[2]) / 2
    draw.rect(component, L.METAL3, xl[0], XL_LINE[0], xl[2], xl[3])
    draw.rect(component, L.METAL3, XL_DROP_X - 0.15, XL_LINE[0], x + 0.15, XL_LINE[1])
    switch_line = group.switch_gate
    middle = group.switch.centre
    draw.rect(component, L.METAL3, middle - 0.15, XL_LINE[0], middle + 0.15, switch_line[3])
    draw.vias(component, 2, middle - 0.15, switch_line[1], middle + 0.15, switch_line[3])
    block_xl = npn["XL"]
    draw.via_stack(component, XL_DROP_X - 0.15, XL_LINE[0], XL_DROP_X + 0.15, XL_LINE[1], 2, 3)
    draw.rect(component, L.METAL2, XL_DROP_X - 0.15, block_xl[1], XL_DROP_X + 0.15, XL_LINE[1])
    draw.vias(component, 1, XL_DROP_X - 0.15, block_xl[1], XL_DROP_X + 0.15, block_xl[3])
    draw.net_label(component, "XL", 3, (XL_DROP_X + x) / 2, sum(XL_LINE) / 2)

    # XL along the lane from the MXK gate line to the QXL base
    line = nmos["XL"]
    draw.rect(component, L.METAL2, MXK_RISE_X - 0.15, line[1], MXK_RISE_X + 0.15, LANE[1])
    draw.rect(component, L.METAL2, MXK_RISE_X - 0.15, LANE[0], XL_BASE_X + 0.15, LANE[1])
    draw.via_stack(component, XL_BASE_X - 0.15, LANE[0], XL_BASE_X + 0.15, LANE[1], 1, 2)
    base = npn["B"]
    draw.rect(component, L.METAL1, XL_BASE_X - 0.15, LANE[0], XL_BASE_X + 0.15, base[3])
    draw.rect(component, L.METAL1, XL_BASE_X - 0.15, base[1], base[0] + 0.01, base[3])

    # QXL emitter down on Metal3 onto the first MIT source
    emitter = npn["E"]
    x = mit.strip(0)
    draw.rect(component, L.METAL3, x - 0.2, EMITTER_PAD[0], x + 0.2, emitter[3] - 0.10)
    draw.vias(component, 2, x - 0.2, emitter[1] + 0.05, x + 0.2, emitter[3] - 0.10)
    draw.via_stack(component, x - 0.15, EMITTER_PAD[0], x + 0.15, EMITTER_PAD[1], 1, 3)

    # NV: MVS up on Metal3, along the lane and up beside the trim to the PMOS gate line
    drain = source["NV"]
    x = (drain[0] + drain[2]) / 2
    draw.rect(component, L.METAL3, x - 0.15, TAIL_BUS[0], x + 0.15, LANE[1])
    draw.vias(component, 2, x - 0.15, TAIL_BUS[0], x + 0.15, TAIL_BUS[1])
    draw.via_stack(component, x - 0.15, LANE[0], x + 0.15, LANE[1], 2, 3)
    gate = pmos["NV"]
    draw.rect(component, L.METAL2, x - 0.15, LANE[0], NV_RISE_X + 0.15, LANE[1])
    draw.rect(component, L.METAL2, NV_RISE_X - 0.15, LANE[0], NV_RISE_X + 0.15, gate[3])
    draw.rect(component, L.METAL2, NV_RISE_X - 0.15, gate[1], gate[0], gate[3])
    if NV_RISE_X - 0.15 < group.pb_bus[2] + PAD / 2 + L.METAL_SPACE[2]:
        raise ValueError("RBIAS: the NV riser runs into the PB bus")

    # capacitor bar down to the VSS rail between MTF and MTB
    bar = nmos["VSS"]
    draw.rect(component, L.METAL1, VSS_DROP_X - 0.25, T.VSS_Y, VSS_DROP_X + 0.25, bar[3])
    return block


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

def ntap_positions(low, high):
    """Frame ntaps, less those whose nBuLay would reach the raised replica."""
    keep = NBL_KEEP + 0.24
    return [x for x in draw.tap_positions(WIDTH, T.NTAP_SIZE)
            if x + T.NTAP_SIZE + keep <= low or x - keep >= high]


def build():
    component = gf.Component(NAME)
    replica_right = MRS_X + B.group_width(UNITS)
    draw.row_frame(
        component, WIDTH,
        ntap_x=ntap_positions(MRS_X, replica_right),
        ptap_x=draw.tap_positions(WIDTH, T.PTAP_SIZE),
    )

    # tails under their npns, the cascode, MIT and MVS beside them
    draw_tail(component, REFERENCE, QF_X - devices.mos_active_width(REFERENCE[1], REFERENCE[2]) / 2)
    draw_tail(component, TAIL, QB_X - devices.mos_active_width(TAIL[1], TAIL[2]) / 2)
    tail = draw_tail(component, TAIL, QR_X - devices.mos_active_width(TAIL[1], TAIL[2]) / 2)
    cascode, cascode_line = draw_cascode(component)
    bus(component, L.METAL2, tail.strips(1)[-1], cascode.strips(0)[-1], TAIL_BUS, STRIP_WIDTH / 2)
    draw.net_label(component, "NSR", 2, (tail.right + cascode.x) / 2, sum(TAIL_BUS) / 2)
    mit = draw_tail(component, PAIR_TAIL, MIT_X)
    for left, right in ((tail, cascode), (cascode, mit)):
        if left.right + DEVICE_GAP > right.x + 0.1:
            raise ValueError("RBIAS: tail row devices overlap")

    rf, cr, column = draw_npns(component)
    draw_reference(component, rf, column)

    mn3, mn4 = draw_low_mirror(component)
    group = draw_replica(component, cr)
    trim = group.trim
    first, second, d1_drop = draw_pair(component, mit.strip(1))
    mpm, mpo = draw_mirror(component, d1_drop)
    if (trim.right + WELL_EDGE + WELL_KEEP > first.x + 1e-6
            or second.right + WELL_KEEP > mpm.x - WELL_EDGE + 1e-6):
        raise ValueError("RBIAS: the pair sits too close to an NWell")
    block = draw_bias(component, group, cascode_line, mit)
    if block["source"]["device"].right + L.METAL_SPACE[1] * 2 > mn3.x:
        raise ValueError("RBIAS: MVS runs into MN3")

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

    # pSD over the mirror, and a Metal1 band tying the sources and ntaps right of the replica
    low = min(mpm.bottom, mpo.bottom)
    draw.rect(component, L.PSD, mpm.x - PSD_EDGE[0], low - PSD_EDGE[1],
              mpo.right + PSD_EDGE[0], PMOS_TOP + PSD_EDGE[1])
    bias_p = block["pmos"]["devices"]
    draw.rect(component, L.METAL1, bias_p[0].x - SUPPLY_GAP, SUPPLY_BAND, mpo.right + WELL_EDGE, T.VDD_Y)

    # ThickGateOx from the trim over the pair and both mirrors, clear of QXL
    draw.rect(component, L.THICKGATEOX, trim.x - WELL_EDGE, T.TGO_BAND[0], mpo.right + WELL_EDGE, T.HEIGHT)

    # pSD of the npn band opened over the pair, and restored over MXP, MVC and MVP
    layout = component.kcl.layout
    psd = component.kdb_cell.shapes(layout.layer(*L.PSD))
    window = kdb.DBox(first.x - PSD_KEEP, T.PSD_NPN_BAND[0], second.right + PSD_KEEP, T.PSD_NPN_BAND[1])
    kept = kdb.Region(psd) - kdb.Region(window.to_itype(layout.dbu))
    psd.clear()
    psd.insert(kept)
    draw.rect(component, L.PSD, bias_p[0].x - PSD_EDGE[0], bias_p[0].bottom - PSD_EDGE[1],
              bias_p[-1].right + PSD_EDGE[0], PMOS_TOP + PSD_EDGE[1])
    return component
