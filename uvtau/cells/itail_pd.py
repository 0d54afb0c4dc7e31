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
    ("IREF", "INPUT", "SIGNAL"),
    ("PD", "INPUT", "SIGNAL"),
    ("VBN", "OUTPUT", "SIGNAL"),
    ("VBP", "INPUT", "SIGNAL"),
    ("VDD", "INOUT", "POWER"),
    ("VSS", "INOUT", "GROUND"),
]

WIDTH = 8.16

# ---- devices (w, l, ng) ------------------------------------------------------
REFERENCE  = (4.0, 0.8, 1)
SWITCH     = (8.0, 0.6, 1)
CLAMP      = (1.0, 0.6, 1)
INVERTER_N = (1.0, 0.6, 1)
INVERTER_P = (1.5, 0.5, 1)

# ---- gate contacts -----------------------------------------------------------
CUT_OFFSET = 0.23      # cut edge from the active edge (Cnt.e 0.14)
PAD_OFFSET = 0.18      # Metal1 pad from the active edge, clear of the strips
POLY_REACH = 0.46      # poly extension beyond the active edge
PAD_MARGIN = 0.07      # Metal1 pad beyond the cut, across the gate

# ---- placement ---------------------------------------------------------------
NMOS_Y     = 2.50
PMOS_Y     = T.NWELL_BAND[0] + 0.62      # NW.c1 inside ThickGateOx
DEVICE_GAP = 0.30
PD_TRACK   = 1.44
IREF_TRACK = 4.32
PIN_WIDTH  = 0.28
NTAP_X     = (2.64, 6.16)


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


def build():
    component = gf.Component(NAME)

    ptap_x = draw.tap_positions(WIDTH, T.PTAP_SIZE)
    draw.row_frame(component, WIDTH, ntap_x=NTAP_X, ptap_x=ptap_x)

    # ---- placement -----------------------------------------------------------
    inverter_p_x = PD_TRACK - centre(devices.mos_gate(INVERTER_P[1], 0))
    inverter_n_x = inverter_p_x
    clamp_x = inverter_n_x + devices.mos_active_width(INVERTER_N[1], 1) + DEVICE_GAP
    switch_x = IREF_TRACK - centre(devices.mos_strip(SWITCH[1], 0))
    reference_x = switch_x + devices.mos_active_width(SWITCH[1], SWITCH[2]) + DEVICE_GAP
    if clamp_x + devices.mos_active_width(CLAMP[1], 1) + DEVICE_GAP > switch_x + 1e-6:
        raise ValueError("ITAIL_PD: clamp and switch overlap")

    place(component, devices.nmos_hv(*INVERTER_N), inverter_n_x, NMOS_Y)
    place(component, devices.nmos_hv(*CLAMP), clamp_x, NMOS_Y)
    place(component, devices.nmos_hv(*SWITCH), switch_x, NMOS_Y)
    place(component, devices.nmos_hv(*REFERENCE), reference_x, NMOS_Y)
    place(component, devices.pmos_hv(*INVERTER_P), inverter_p_x, PMOS_Y)

    small_top = NMOS_Y + CLAMP[0]
    large_top = NMOS_Y + REFERENCE[0]
    switch_top = NMOS_Y + SWITCH[0]
    pmos_top = PMOS_Y + INVERTER_P[0]
    rail_vss = T.VSS_Y + T.RAIL_WIDTH / 2
    rail_vdd = T.VDD_Y - T.RAIL_WIDTH / 2
    track_low = T.VBN_Y - T.BIAS_WIDTH / 2
    track_high = T.VBN_Y + T.BIAS_WIDTH / 2

    # ---- gate contacts -------------------------------------------------------
    inverter_gate = gate(inverter_n_x, INVERTER_N[1], 0)
    clamp_gate = gate(clamp_x, CLAMP[1], 0)
    pd_left = gate_contact(component, *inverter_gate, [centre(inverter_gate)], small_top, 1)
    pd_right = gate_contact(component, *clamp_gate, [centre(clamp_gate)], small_top, 1)

    switch_gate = gate(switch_x, SWITCH[1], 0)
    pdb_pad = gate_contact(component, *switch_gate, [centre(switch_gate)], switch_top, 1)

    reference_gate = gate(reference_x, REFERENCE[1], 0)
    pitch = L.CONT_SIZE + L.CONT_SPACE
    diode_pad = gate_contact(component, *reference_gate,
                             [centre(reference_gate) - pitch / 2, centre(reference_gate) + pitch / 2],
                             large_top, 1)

    pmos_gate = gate(inverter_p_x, INVERTER_P[1], 0)
    pmos_pad = gate_contact(component, *pmos_gate, [centre(pmos_gate)], PMOS_Y, -1)
    # One cut leaves the pad under M1.d, so the pad runs on past the poly.
    draw.rect(component, L.METAL1, pmos_pad[0], pmos_pad[3] - 0.10, pmos_pad[2], pmos_pad[1])

    # ---- VSS -----------------------------------------------------------------
    inverter_source = strip(inverter_n_x, INVERTER_N[1], 1)
    clamp_source = strip(clamp_x, CLAMP[1], 0)
    draw.rect(component, L.METAL1, inverter_source[0], rail_vss - 0.5, clamp_source[1], small_top)
    reference_source = strip(reference_x, REFERENCE[1], 1)
    draw.rect(component, L.METAL1, reference_source[0], rail_vss - 0.5,
              reference_source[1] + 0.14, large_top)

    # ---- VBN -----------------------------------------------------------------
    clamp_drain = strip(clamp_x, CLAMP[1], 1)
    switch_source = strip(switch_x, SWITCH[1], 1)
    reference_drain = strip(reference_x, REFERENCE[1], 0)
    draw.rect(component, L.METAL1, clamp_drain[0], track_low, clamp_drain[1], NMOS_Y)
    draw.rect(component, L.METAL1, clamp_drain[0], track_low, reference_drain[1], track_high)
    draw.rect(component, L.METAL1, switch_source[0], track_low, reference_drain[1], diode_pad[3])
    draw.rect(component, L.METAL1, switch_source[0], diode_pad[1], diode_pad[2], diode_pad[3])
    draw.via_stack(component, switch_source[0], track_low, reference_drain[1], track_high, 1, 3)

    # ---- IREF ----------------------------------------------------------------
    drain_mid = centre(strip(switch_x, SWITCH[1], 0))
    half_width = L.VIA_SIZE / 2 + L.VIA_ENCLOSURE
    draw.rect(component, L.METAL1, drain_mid - half_width, NMOS_Y, drain_mid + half_width, switch_top)
    draw.vias(component, 1, drain_mid - half_width, NMOS_Y + 0.10, drain_mid + half_width, switch_top - 0.10)
    draw.pin(component, "IREF", 2, IREF_TRACK - PIN_WIDTH / 2, NMOS_Y + 0.05,
             IREF_TRACK + PIN_WIDTH / 2, switch_top - 0.05)

    # ---- PD ------------------------------------------------------------------
    via_half = L.VIA_SIZE / 2
    draw.rect(component, L.METAL1, PD_TRACK - via_half - 0.06, pd_left[1], pd_right[2], pd_left[3])
    pd_low = centre((pd_left[1], pd_left[3]))
    pd_high = centre((pmos_pad[1], pmos_pad[3]))
    draw.rect(component, L.VIA1, PD_TRACK - via_half, pd_low - via_half,
              PD_TRACK + via_half, pd_low + via_half)
    draw.rect(component, L.VIA1, PD_TRACK - via_half, pd_high - via_half,
              PD_TRACK + via_half, pd_high + via_half)
    draw.pin(component, "PD", 2, PD_TRACK - PIN_WIDTH / 2, pd_low - via_half - L.VIA_ENCLOSURE,
             PD_TRACK + PIN_WIDTH / 2, pd_high + via_half + L.VIA_ENCLOSURE)

    # ---- PDB -----------------------------------------------------------------
    inverter_drain = strip(inverter_n_x, INVERTER_N[1], 0)
    draw.rect(component, L.METAL1, inverter_drain[0], small_top, inverter_drain[1], PMOS_Y)
    draw.net_label(component, "PDB", 1, centre(inverter_drain), (small_top + PMOS_Y) / 2)
    draw.rect(component, L.METAL1, inverter_drain[0], pdb_pad[1], pdb_pad[0], pdb_pad[3])

    # ---- VDD -----------------------------------------------------------------
    pmos_source = strip(inverter_p_x, INVERTER_P[1], 1)
    draw.rect(component, L.METAL1, pmos_source[0], pmos_top, pmos_source[1], rail_vdd + 0.5)

    return component
