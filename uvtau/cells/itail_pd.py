# ==============================================================================
# itail_pd.py  tail-mirror reference with power-down switch
# ==============================================================================

import gdsfactory as gf

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T

NAME = "ITAIL_PD"
ROW = True
PINS = [
    ("IREF", "INPUT", "ANALOG"),
    ("PD", "INPUT", "SIGNAL"),
    ("VBN", "OUTPUT", "ANALOG"),
    ("VBP", "INPUT", "ANALOG"),
    ("VDD", "INOUT", "POWER"),
    ("VSS", "INOUT", "GROUND"),
]

WIDTH = 20.64

# ---- devices (w, l, ng) ------------------------------------------------------
# The IREF path switch is an hv PMOS on PD, so with PD high its gate sits at
# the level of IREF and no gate is held at the full supply against a node
# that a switching edge can kick past a rail.
REFERENCE = (4.0, 0.8, 1)
CLAMP     = (1.0, 0.6, 1)
SWITCH    = (20.0, 0.5, 16)

# ---- gate contacts -----------------------------------------------------------
CUT_OFFSET = 0.23      # cut edge from the active edge (Cnt.e 0.14)
PAD_OFFSET = 0.18      # Metal1 pad from the active edge, clear of the strips
POLY_REACH = 0.46      # poly extension beyond the active edge
PAD_MARGIN = 0.07      # Metal1 pad beyond the cut, across the gate

# ---- placement ---------------------------------------------------------------
NMOS_Y     = 2.50
PMOS_Y     = T.NWELL_BAND[0] + 0.62      # NW.c1 inside ThickGateOx
PMOS_X     = 2.90
DEVICE_GAP = 0.30
PD_TRACK   = 2.40
IREF_TRACK = 18.72
PIN_WIDTH  = 0.28
NTAP_X     = (1.00, 18.64)

# ---- switch wiring -----------------------------------------------------------
GATE_STRAP  = (22.82, 23.14)            # poly, 0.18 um below the active
SOURCE_BUS  = (24.75, 25.05)            # Metal2, IREF
DRAIN_BUS   = (21.70, 22.00)            # Metal2, VBN
VBN_RISER_X = 17.80
RISER_WIDTH = 0.30
VIA_PAD     = L.VIA_SIZE / 2 + L.VIA_ENCLOSURE
PD_PAD_HEIGHT = 0.34


def strip(x, length, index):
    left, right = devices.mos_strip(length, index)
    return x + left, x + right


def gate(x, length, index):
    left, right = devices.mos_gate(length, index)
    return x + left, x + right


def centre(span):
    return (span[0] + span[1]) / 2


def place(component, cell, x, y):
    instance = component << cell
    instance.dmove((T.on_grid(x), T.on_grid(y)))
    return instance


def gate_contact(component, poly_left, poly_right, cut_centres, edge, direction):
    """Poly extension, cuts and a Metal1 pad beyond one active edge; the pad box."""
    def beyond(distance):
        return edge + direction * distance

    draw.rect(component, L.GATPOLY, poly_left, edge, poly_right, beyond(POLY_REACH))
    half = L.CONT_SIZE / 2
    for centre in cut_centres:
        draw.rect(component, L.CONT, centre - half, beyond(CUT_OFFSET),
                  centre + half, beyond(CUT_OFFSET + L.CONT_SIZE))
    pad = (min(cut_centres) - half - PAD_MARGIN, beyond(PAD_OFFSET),
           max(cut_centres) + half + PAD_MARGIN, beyond(POLY_REACH - 0.02))
    draw.rect(component, L.METAL1, *pad)
    return pad


def via1(component, x, y):
    draw.rect(component, L.VIA1, x - L.VIA_SIZE / 2, y - L.VIA_SIZE / 2,
              x + L.VIA_SIZE / 2, y + L.VIA_SIZE / 2)


def draw_switch(component):
    """The PMOS switch in the NWell band: sources up to IREF, drains down to VBN."""
    length, fingers = SWITCH[1], SWITCH[2]
    place(component, devices.pmos_hv(*SWITCH), PMOS_X, PMOS_Y)
    top = PMOS_Y + SWITCH[0] / fingers

    # gates: one poly strap, a contact and a via on each finger
    first, last = gate(PMOS_X, length, 0), gate(PMOS_X, length, fingers - 1)
    draw.rect(component, L.GATPOLY, first[0], GATE_STRAP[0], last[1], GATE_STRAP[1])
    strap_mid = centre(GATE_STRAP)
    half_cut = L.CONT_SIZE / 2
    for index in range(fingers):
        x = centre(gate(PMOS_X, length, index))
        draw.rect(component, L.CONT, x - half_cut, strap_mid - half_cut, x + half_cut, strap_mid + half_cut)
        draw.rect(component, L.METAL1, x - VIA_PAD, GATE_STRAP[0], x + VIA_PAD, GATE_STRAP[1])
        via1(component, x, strap_mid)
    draw.rect(component, L.METAL2, PD_TRACK - PIN_WIDTH / 2, strap_mid - VIA_PAD,
              centre(last) + VIA_PAD, strap_mid + VIA_PAD)

    # sources up to the IREF bus, drains down to the VBN bus
    source_mid, drain_mid = centre(SOURCE_BUS), centre(DRAIN_BUS)
    for index in range(fingers + 1):
        x = centre(strip(PMOS_X, length, index))
        if index % 2 == 0:
            draw.rect(component, L.METAL1, x - 0.08, top - 0.10, x + 0.08, SOURCE_BUS[1])
            draw.rect(component, L.METAL1, x - VIA_PAD, SOURCE_BUS[0], x + VIA_PAD, SOURCE_BUS[1])
            via1(component, x, source_mid)
        else:
            draw.rect(component, L.METAL1, x - 0.08, DRAIN_BUS[0], x + 0.08, PMOS_Y + 0.10)
            draw.rect(component, L.METAL1, x - VIA_PAD, DRAIN_BUS[0], x + VIA_PAD, DRAIN_BUS[1])
            via1(component, x, drain_mid)
    left_source = centre(strip(PMOS_X, length, 0))
    left_drain = centre(strip(PMOS_X, length, 1))
    draw.rect(component, L.METAL2, left_source - VIA_PAD, SOURCE_BUS[0],
              IREF_TRACK + PIN_WIDTH / 2, SOURCE_BUS[1])
    draw.rect(component, L.METAL2, left_drain - VIA_PAD, DRAIN_BUS[0],
              VBN_RISER_X + RISER_WIDTH / 2, DRAIN_BUS[1])
    return strap_mid


def build():
    component = gf.Component(NAME)

    ptap_x = draw.tap_positions(WIDTH, T.PTAP_SIZE)
    draw.row_frame(component, WIDTH, ntap_x=NTAP_X, ptap_x=ptap_x)

    # ---- placement -----------------------------------------------------------
    clamp_x = PD_TRACK - centre(devices.mos_gate(CLAMP[1], 0))
    reference_x = clamp_x + devices.mos_active_width(CLAMP[1], 1) + DEVICE_GAP
    place(component, devices.nmos_hv(*CLAMP), clamp_x, NMOS_Y)
    place(component, devices.nmos_hv(*REFERENCE), reference_x, NMOS_Y)
    if PMOS_X + devices.mos_active_width(SWITCH[1], SWITCH[2]) + DEVICE_GAP > VBN_RISER_X - RISER_WIDTH / 2:
        raise ValueError("ITAIL_PD: the switch runs into the VBN riser")

    small_top = NMOS_Y + CLAMP[0]
    large_top = NMOS_Y + REFERENCE[0]
    rail_vss = T.VSS_Y + T.RAIL_WIDTH / 2
    track_low = T.VBN_Y - T.BIAS_WIDTH / 2
    track_high = T.VBN_Y + T.BIAS_WIDTH / 2

    # ---- gate contacts -------------------------------------------------------
    clamp_gate = gate(clamp_x, CLAMP[1], 0)
    pd_pad = gate_contact(component, *clamp_gate, [centre(clamp_gate)], small_top, 1)
    reference_gate = gate(reference_x, REFERENCE[1], 0)
    pitch = L.CONT_SIZE + L.CONT_SPACE
    diode_pad = gate_contact(component, *reference_gate,
                             [centre(reference_gate) - pitch / 2, centre(reference_gate) + pitch / 2],
                             large_top, 1)

    # ---- VSS -----------------------------------------------------------------
    clamp_source = strip(clamp_x, CLAMP[1], 0)
    draw.rect(component, L.METAL1, clamp_source[0], rail_vss - 0.5, clamp_source[1], small_top)
    reference_source = strip(reference_x, REFERENCE[1], 1)
    draw.rect(component, L.METAL1, reference_source[0], rail_vss - 0.5,
              reference_source[1] + 0.14, large_top)

    # ---- VBN -----------------------------------------------------------------
    clamp_drain = strip(clamp_x, CLAMP[1], 1)
    reference_drain = strip(reference_x, REFERENCE[1], 0)
    draw.rect(component, L.METAL1, clamp_drain[0], track_low, clamp_drain[1], NMOS_Y)
    draw.rect(component, L.METAL1, clamp_drain[0], track_low, reference_drain[1], track_high)
    draw.rect(component, L.METAL1, reference_drain[0], track_low, reference_drain[1], diode_pad[3])
    draw.rect(component, L.METAL1, reference_drain[0], diode_pad[1], diode_pad[2], diode_pad[3])
    draw.via_stack(component, clamp_drain[0], track_low, reference_drain[1], track_high, 1, 3)
    strap_mid = draw_switch(component)
    draw.rect(component, L.METAL2, VBN_RISER_X - RISER_WIDTH / 2, track_low,
              VBN_RISER_X + RISER_WIDTH / 2, DRAIN_BUS[1])
    draw.via_stack(component, VBN_RISER_X - RISER_WIDTH / 2, track_low,
                   VBN_RISER_X + RISER_WIDTH / 2, track_high, 2, 3)

    # ---- IREF ----------------------------------------------------------------
    draw.pin(component, "IREF", 2, IREF_TRACK - PIN_WIDTH / 2, NMOS_Y,
             IREF_TRACK + PIN_WIDTH / 2, SOURCE_BUS[1])

    # ---- PD ------------------------------------------------------------------
    # The one-cut pad is grown to the least Metal1 area (M1.d) around its via.
    draw.rect(component, L.METAL1, pd_pad[0], pd_pad[1], pd_pad[2], pd_pad[1] + PD_PAD_HEIGHT)
    pd_low = centre((pd_pad[1], pd_pad[1] + PD_PAD_HEIGHT))
    via1(component, PD_TRACK, pd_low)
    draw.pin(component, "PD", 2, PD_TRACK - PIN_WIDTH / 2, pd_low - VIA_PAD,
             PD_TRACK + PIN_WIDTH / 2, strap_mid + VIA_PAD)

    return component
