# ==============================================================================
# draw.py  rectangles, vias, labels and the row frame
# ==============================================================================

import math

import klayout.db as kdb

from uvtau import layers as L
from uvtau import template as T


def rect(component, layer, x0, y0, x1, y1):
    x0, x1 = sorted((T.on_grid(x0), T.on_grid(x1)))
    y0, y1 = sorted((T.on_grid(y0), T.on_grid(y1)))
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)


def _cuts(lo, hi, size, space, enclosure):
    room = hi - lo - 2 * enclosure
    count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
    span = count * size + (count - 1) * space
    start = (lo + hi - span) / 2
    return [start + i * (size + space) for i in range(count)]


def cut_array(component, layer, x0, y0, x1, y1, size, space, enclosure):
    """Fill a box with as many cuts as fit, centred, on the grid."""
    for cx in _cuts(x0, x1, size, space, enclosure):
        for cy in _cuts(y0, y1, size, space, enclosure):
            x = T.on_grid(cx)
            y = T.on_grid(cy)
            rect(component, layer, x, y, x + size, y + size)


def contacts(component, x0, y0, x1, y1):
    cut_array(component, L.CONT, x0, y0, x1, y1, L.CONT_SIZE, L.CONT_SPACE, L.CONT_METAL_ENCLOSURE)


def vias(component, level, x0, y0, x1, y1):
    """Via array from metal level to level + 1 in a box."""
    cut_array(component, L.VIAS[level], x0, y0, x1, y1, L.VIA_SIZE, L.VIA_SPACE, L.VIA_ENCLOSURE)


def via_stack(component, x0, y0, x1, y1, bottom, top):
    """Metal pads from bottom to top metal over the box, with via arrays between."""
    for level in range(bottom, top + 1):
        rect(component, L.METALS[level], x0, y0, x1, y1)
    for level in range(bottom, top):
        vias(component, level, x0, y0, x1, y1)


def pin(component, name, metal, x0, y0, x1, y1):
    """Port shape on the drawn metal, its pin layer and a label in the top cell."""
    rect(component, L.METALS[metal], x0, y0, x1, y1)
    rect(component, L.PINS[metal], x0, y0, x1, y1)
    x = T.on_grid((x0 + x1) / 2)
    y = T.on_grid((y0 + y1) / 2)
    component.add_label(name, position=(x, y), layer=L.TEXTS[metal])


def net_label(component, name, metal, x, y):
    """Name an inner net on its metal, with no pin shape, so extraction keeps the schematic's name."""
    component.add_label(name, position=(T.on_grid(x), T.on_grid(y)), layer=L.TEXTS[metal])


# ---- row frame ---------------------------------------------------------------

def row_frame(component, width, ntap_x=(), ptap_x=(), bias_pins=("VBN", "VBP")):
    """Rails, bias tracks, bands and taps shared by every row cell."""
    from uvtau import devices

    height = T.HEIGHT
    half = T.RAIL_WIDTH / 2
    rect(component, L.PR_BOUNDARY, 0, 0, width, height)

    pin(component, "VSS", 1, 0, T.VSS_Y - half, width, T.VSS_Y + half)
    pin(component, "VDD", 1, 0, T.VDD_Y - half, width, T.VDD_Y + half)

    for name, y in (("VBN", T.VBN_Y), ("VBP", T.VBP_Y)):
        y0 = y - T.BIAS_WIDTH / 2
        y1 = y + T.BIAS_WIDTH / 2
        if name in bias_pins:
            pin(component, name, 3, 0, y0, width, y1)
        else:
            rect(component, L.METAL3, 0, y0, width, y1)

    rect(component, L.PSD, 0, T.PSD_TAP_BAND[0], width, T.PSD_TAP_BAND[1])
    rect(component, L.PSD, 0, T.PSD_NPN_BAND[0], width, T.PSD_NPN_BAND[1])
    rect(component, L.NWELL, 0, T.NWELL_BAND[0], width, T.NWELL_BAND[1])
    rect(component, L.THICKGATEOX, 0, T.TGO_BAND[0], width, T.TGO_BAND[1])
    rect(component, L.THICKGATEOX, 0, T.TGO_P_BAND[0], width, T.TGO_P_BAND[1])

    for x in ptap_x:
        ref = component << devices.ptap1(T.PTAP_SIZE, T.PTAP_SIZE)
        ref.dmove((T.on_grid(x), T.PTAP_Y))
    # The ntap1 sits low enough that its nBuLay keeps NBL.b from the
    # flipped row above, so its Metal1 is bridged up to the rail.
    for x in ntap_x:
        ref = component << devices.ntap1(T.NTAP_SIZE, T.NTAP_SIZE)
        ref.dmove((T.on_grid(x), T.NTAP_Y))
        rect(component, L.METAL1, x + 0.08, T.NTAP_Y + 0.5, x + T.NTAP_SIZE - 0.08, T.VDD_Y)


def place_npns(component, centres, y, nx=1):
    """npn13G2 devices, with the npn band's pSD opened inside each ring.

    The kit's LVS deck finds no npn13G2 under pSD, so the window that the
    band covers inside each device's ring (its TRANS layer) is cut out.
    """
    from uvtau import devices

    npn = devices.npn13g2(nx)
    layout = component.kcl.layout
    window = kdb.Region(npn.kdb_cell.begin_shapes_rec(layout.layer(*devices.TRANS_LAYER)))
    psd = component.kdb_cell.shapes(layout.layer(*L.PSD))
    holes = kdb.Region()
    for x in centres:
        ref = component << npn
        ref.dmove((T.on_grid(x), T.on_grid(y)))
        shift = kdb.DVector(T.on_grid(x), T.on_grid(y)).to_itype(layout.dbu)
        holes += window.moved(shift)
    kept = kdb.Region(psd) - holes
    psd.clear()
    psd.insert(kept)


def tap_positions(width, size, pitch=T.TAP_PITCH, keep=T.TAP_EDGE):
    """Tap x positions spread across the cell, no further apart than pitch."""
    span = width - 2 * keep - size
    count = max(1, math.ceil(span / pitch) + 1)
    if count == 1:
        return [T.on_grid((width - size) / 2)]
    step = span / (count - 1)
    return [T.on_grid(keep + i * step) for i in range(count)]


# ---- output ------------------------------------------------------------------

def write_gds(component, path, flat=True):
    """GDS of one cell with no time stamps, so equal builds give equal files.

    A row cell is written flat; a block keeps its row cells as instances.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(component.name)
    top.copy_tree(component.kdb_cell)
    if flat:
        top.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.gds2_write_file_properties = False
    options.write_context_info = False
    layout.write(str(path), options)
