# ==============================================================================
# template.py  row template numbers of every uvtau row cell
# ==============================================================================

import math

SITE_NAME = "uvtau_hv"

# ---- site and row ------------------------------------------------------------
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 63
KIT_ROW_HEIGHT = 3.78
KIT_ROWS = 7
HEIGHT = 26.46

# ---- supply rails (Metal1, centred on the bottom and top edges) --------------
RAIL_WIDTH = 2.00
VSS_Y = 0.0
VDD_Y = HEIGHT

# ---- bias tracks (Metal3, edge to edge) --------------------------------------
BIAS_WIDTH = 0.42
VBN_Y = 2.10
VBP_Y = 2.94

# ---- signal pins (Metal2) ----------------------------------------------------
PIN_PITCH = 0.48
PIN_MARGIN = 0.48

# ---- bands, as (bottom, top) above the cell bottom ---------------------------
# pSD, NWell and ThickGateOx bands run edge to edge at these heights in every
# cell, so abutted cells merge them into one band along the row.
PSD_TAP_BAND = (0.00, 1.30)
TGO_BAND = (1.60, 11.40)
PSD_NPN_BAND = (11.80, 19.30)
NWELL_BAND = (22.70, HEIGHT)
TGO_P_BAND = (22.40, HEIGHT)

# ---- taps --------------------------------------------------------------------
PTAP_Y = 0.20
PTAP_SIZE = 0.78
NTAP_Y = 24.45
NTAP_SIZE = 1.00
TAP_PITCH = 9.60
# An ntap1 draws nBuLay 0.24 um beyond its active, so taps 1.00 um from the
# edge keep the nBuLay of abutted cells 1.52 um apart (NBL.b 1.5 um).
TAP_EDGE = 1.00

# ---- current per rail --------------------------------------------------------
RAIL_CURRENT_PER_10UM = 2.0e-3

# ---- manufacturing grid ------------------------------------------------------
GRID = 0.005


def on_grid(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def snap_width(width):
    sites = math.ceil(width / SITE_WIDTH - 1e-6)
    return round(sites * SITE_WIDTH, 6)


def min_width_for_current(current):
    """Least cell width that keeps each rail within its share per 10 um."""
    return snap_width(current / RAIL_CURRENT_PER_10UM * 10.0)


def pin_x_positions(width):
    """Metal2 pin tracks at least PIN_MARGIN inside both cell edges."""
    count = int(round(width / PIN_PITCH))
    return [round(i * PIN_PITCH, 6) for i in range(count + 1)
            if PIN_MARGIN - 1e-9 <= i * PIN_PITCH <= width - PIN_MARGIN + 1e-9]
