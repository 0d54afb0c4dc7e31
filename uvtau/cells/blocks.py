# ==============================================================================
# blocks.py  load-unit groups and the VBC and XL bias block
# ==============================================================================
# Footprints, in x from the anchor (leftwards when mirrored) and in y from top:
#   load_group   switch, 0.60 gap, trim; each 0.88 n + 0.30 wide for n units,
#                switch 4.0 and trim 8.0 down from top, NWell 0.62 round both,
#                gate lines 0.65 below each; PA bus 0.7 to 1.3 and PB bus 4.86
#                to 5.42 below top; rppds on their side in a row at rppd_y
#   bias_pmos    MXP 1.68, MVC 3.06, MVP 3.06 with 0.50 gaps, 4.0 down from top
#                and its NV gate line 0.65 below that, NWell 0.62 round
#   bias_nmos    MXK 5.06, MVK 5.06, MVD 2.68 with 0.50 gaps, 4.0 down from top,
#                gate lines to 0.65 above top, VSS bar 4.18 to 4.42 below top
#   bias_npn     QXL at its emitter centre, 6.70 x 7.11 of pSD
#   bias_source  MVS 1.48 x 3.20 on a tail row, gate strap on the VBN track

import klayout.db as kdb

from uvtau import devices, draw
from uvtau import layers as L
from uvtau import template as T

# ---- strips and gates --------------------------------------------------------
STRIP_WIDTH = 0.30                      # widened PCell strips, 1 mA/um Metal1
PAD         = 0.30                      # Metal1 and Metal2 pad of a strip via
GATE_PAD    = 0.40
STRAP_GAP   = 0.18                      # poly strap from the active edge
STRAP_DEPTH = 0.32
BAR_INSET   = 0.03                      # Metal1 bar inside the strap
BAR_REACH   = 0.08                      # and beyond its outer edge
LINE_MARGIN = 0.07                      # Metal2 gate line beyond its bar
LINE_LEAST  = 0.40                      # M2.d area of a one-gate line
DEVICE_GAP  = 0.50

# ---- wells and implants ------------------------------------------------------
WELL_EDGE = 0.62                        # NW.c1 inside ThickGateOx, as pmosHV draws it
PSD_EDGE  = (0.18, 0.40)                # pSD of pmosHV beyond its active

# ---- load unit ---------------------------------------------------------------
LOAD_L        = 0.5
SWITCH_FINGER = 4.0                     # w per unit, one finger each
TRIM_FINGER   = 8.0
RPPD_UNIT     = 0.5                     # rppd width per unit
PARALLEL_L    = 5.5
SERIES_L      = 3.0
GROUP_GAP     = 0.60
PA_BAND       = (1.30, 0.70)            # Metal2, below the group top
PB_BAND       = (5.42, 4.86)

# ---- rppd heads, laid on their side ------------------------------------------
HEAD       = (0.13, 0.43)
HEAD_INSET = 0.02
HEAD_REACH = 0.15                       # a drop past the middle of its head

# ---- bias block --------------------------------------------------------------
MXP = (2.0, 1.0, 1)
MVC = (8.0, 1.0, 2)
MVP = (8.0, 1.0, 2)
MXK = (8.0, 2.0, 2)
MVK = (8.0, 2.0, 2)
MVD = (2.5, 2.0, 1)
MVS = (3.2, 0.8, 1)
DRAIN_PAD   = (0.30, 0.90)              # Metal2 over a PMOS drain, above its bottom
DIODE_PAD   = (1.00, 0.40)              # Metal2 over the MVD drain, below its top
VSS_BAR     = (4.42, 4.18)              # Metal1, below the caps' top
NPN_EMITTER_M2   = (-0.925, -0.785, 0.925, 0.77)
NPN_BASE_M1      = (-0.975, -1.26, 0.975, -1.02)
NPN_COLLECTOR_M1 = (-0.925, 1.01, 0.925, 1.25)
TIE_COLUMN       = (1.25, 2.20)         # QXL base up to its collector
COLLECTOR_BLOCK  = 0.90

# ---- tail row ----------------------------------------------------------------
TAIL_Y     = 2.45
TAIL_STRAP = (1.95, 2.27)
TAIL_BUS   = (5.95, 6.75)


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


def active_width(size):
    return devices.mos_active_width(size[1], size[2])


def widen(component, device, parity, y0, y1):
    for x in device.strips(parity):
        draw.rect(component, L.METAL1, x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1)


def strip_vias(component, device, parity, band, top=2):
    for x in device.strips(parity):
        draw.via_stack(component, x - PAD / 2, band[0], x + PAD / 2, band[1], 1, top)


def bus(component, layer, x0, x1, band, margin=PAD / 2):
    x0, x1 = sorted((x0, x1))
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


def gate_line(component, group, below):
    """Bars on every device of a group and one Metal2 line over them; its box."""
    bars = [gate_bar(component, device, below) for device in group]
    y0 = min(bar[1] for bar in bars) - LINE_MARGIN
    y1 = max(bar[3] for bar in bars) + LINE_MARGIN
    for device in group:
        for x in device.gates():
            via1(component, x, (y0 + y1) / 2)
    x0 = min(bar[0] for bar in bars)
    x1 = max(bar[2] for bar in bars)
    grow = max(0.0, LINE_LEAST - (x1 - x0)) / 2
    box = (x0 - grow, y0, x1 + grow, y1)
    draw.rect(component, L.METAL2, *box)
    return box


def via1(component, x, y):
    half = L.VIA_SIZE / 2
    draw.rect(component, L.VIA1, x - half, y - half, x + half, y + half)


def via2(component, x, y):
    half = L.VIA_SIZE / 2
    draw.rect(component, L.VIA2, x - half, y - half, x + half, y + half)


def offset(x, y, box):
    return (x + box[0], y + box[1], x + box[2], y + box[3])


def row(sizes, x, mirror):
    """Left edges of devices in a row from x, leftwards when mirrored."""
    lefts = []
    for size in sizes:
        width = active_width(size)
        if mirror:
            lefts.append(x - width)
            x -= width + DEVICE_GAP
        else:
            lefts.append(x)
            x += width + DEVICE_GAP
    return lefts


def pmos_frame(component, group):
    """NWell, pSD and ThickGateOx over a PMOS group, each device's down to its own bottom."""
    ordered = sorted(group, key=lambda device: device.x)
    for device in ordered:
        for layer in (L.NWELL, L.THICKGATEOX):
            draw.rect(component, layer, device.x - WELL_EDGE, device.bottom - WELL_EDGE,
                      device.right + WELL_EDGE, T.HEIGHT)
        draw.rect(component, L.PSD, device.x - PSD_EDGE[0], device.bottom - PSD_EDGE[1],
                  device.right + PSD_EDGE[0], device.top + PSD_EDGE[1])
    for left, right in zip(ordered, ordered[1:]):
        low = max(left.bottom, right.bottom)
        high = min(left.top, right.top)
        for layer in (L.NWELL, L.THICKGATEOX):
            draw.rect(component, layer, left.right, low - WELL_EDGE, right.x, T.HEIGHT)
        draw.rect(component, L.PSD, left.right, low - PSD_EDGE[1], right.x, high + PSD_EDGE[1])


# ---- rppd on its side --------------------------------------------------------

class Resistor:
    """rppd with its body from x0 along x and its lower edge at y."""

    def __init__(self, component, width, length, x0, y):
        ref = component << devices.rppd(width, length)
        self.x0 = T.on_grid(x0)
        self.y = T.on_grid(y)
        ref.dcplx_trans = kdb.DCplxTrans(1, 270, False, self.x0, self.y + width)
        self.width = width
        self.length = length

    def head(self, side):
        """Metal1 box of the left or right head."""
        if side == "left":
            x0, x1 = self.x0 - HEAD[1], self.x0 - HEAD[0]
        else:
            x0, x1 = self.x0 + self.length + HEAD[0], self.x0 + self.length + HEAD[1]
        return (x0, self.y + HEAD_INSET, x1, self.y + self.width - HEAD_INSET)


def drop(component, head, band):
    """Metal2 from a bus band onto the near half of a head, with vias there.

    Only the near half is covered, so that a bus on the far side can pass
    under the head.
    """
    middle = (head[1] + head[3]) / 2
    if band[0] > middle:
        covered = (head[0], middle - HEAD_REACH, head[2], head[3])
        draw.rect(component, L.METAL2, head[0], covered[1], head[2], band[1])
    else:
        covered = (head[0], head[1], head[2], middle + HEAD_REACH)
        draw.rect(component, L.METAL2, head[0], band[0], head[2], covered[3])
    draw.vias(component, 1, *covered)


# ---- load-unit group ---------------------------------------------------------

class Group:
    pass


def load_group(component, x, top, units, gates, rppd_y, parallel_x, series_x,
               parallel_pb="left", series_pb="left", suffix="", mirror=False):
    """Switch, trim, parallel and series rppd of a group of units.

    gates names the switch and trim gate nets, or None to leave a line
    unlabelled. parallel_x and series_x are the left ends of the rppd
    bodies, and parallel_pb and series_pb the heads that sit on PB; the
    series rppd's other head is the collector.
    """
    switch_size = (SWITCH_FINGER * units, LOAD_L, units)
    trim_size = (TRIM_FINGER * units, LOAD_L, units)
    width = active_width(switch_size)
    if mirror:
        switch_x, trim_x = x - width, x - 2 * width - GROUP_GAP
    else:
        switch_x, trim_x = x, x + width + GROUP_GAP
    group = Group()
    switch = group.switch = Mos(component, switch_size, switch_x, top - SWITCH_FINGER, pmos=True)
    trim = group.trim = Mos(component, trim_size, trim_x, top - TRIM_FINGER, pmos=True)
    pmos_frame(component, (switch, trim))

    # switch sources to VDD, PA across switch drains and trim sources
    widen(component, switch, 0, switch.bottom, T.VDD_Y)
    widen(component, switch, 1, switch.bottom, switch.top)
    widen(component, trim, 0, trim.bottom, trim.top)
    widen(component, trim, 1, trim.bottom, trim.top)
    pa_band = (top - PA_BAND[0], top - PA_BAND[1])
    pb_band = (top - PB_BAND[0], top - PB_BAND[1])
    strip_vias(component, switch, 1, pa_band)
    strip_vias(component, trim, 0, pa_band)
    strip_vias(component, trim, 1, pb_band)

    # gate lines below each device
    group.switch_gate = gate_line(component, [switch], True)
    group.trim_gate = gate_line(component, [trim], True)
    for name, box in zip(gates, (group.switch_gate, group.trim_gate)):
        if name:
            draw.net_label(component, name, 2, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # rppds and their heads on PA and PB
    rppd_w = RPPD_UNIT * units
    parallel = group.parallel = Resistor(component, rppd_w, PARALLEL_L, parallel_x, rppd_y)
    series = group.series = Resistor(component, rppd_w, SERIES_L, series_x, rppd_y)
    other = {"left": "right", "right": "left"}
    pa_head = parallel.head(other[parallel_pb])
    pb_heads = [parallel.head(parallel_pb), series.head(series_pb)]
    group.collector = series.head(other[series_pb])

    pa_x = switch.strips(1) + trim.strips(0) + [(pa_head[0] + pa_head[2]) / 2]
    bus(component, L.METAL2, min(pa_x), max(pa_x), pa_band)
    drop(component, pa_head, pa_band)
    pb_x = trim.strips(1) + [(head[0] + head[2]) / 2 for head in pb_heads]
    bus(component, L.METAL2, min(pb_x), max(pb_x), pb_band)
    for head in pb_heads:
        drop(component, head, pb_band)
    group.pa_bus = (min(pa_x), pa_band[0], max(pa_x), pa_band[1])
    group.pb_bus = (min(pb_x), pb_band[0], max(pb_x), pb_band[1])
    draw.net_label(component, f"PA{suffix}", 2, (switch.centre + trim.centre) / 2, sum(pa_band) / 2)
    draw.net_label(component, f"PB{suffix}", 2, trim.strip(1), sum(pb_band) / 2)
    return group


def group_width(units):
    return 2 * active_width((SWITCH_FINGER * units, LOAD_L, units)) + GROUP_GAP


# ---- bias block --------------------------------------------------------------

def bias_pmos(component, x, top, mirror=False):
    """MXP, MVC and MVP on one NV gate line; the MVC and MXP drain pads on Metal3."""
    sizes = (MXP, MVC, MVP)
    bottom = top - MVC[0] / MVC[2]
    mxp, mvc, mvp = (Mos(component, size, left, bottom, pmos=True)
                     for size, left in zip(sizes, row(sizes, x, mirror)))
    pmos_frame(component, (mxp, mvc, mvp))

    # MXP drains on its first strip, MVC and MVP on their middle one
    draw.rect(component, L.METAL1, mxp.strip(1) - STRIP_WIDTH / 2, mxp.bottom,
              mxp.strip(1) + STRIP_WIDTH / 2, T.VDD_Y)
    draw.rect(component, L.METAL1, mxp.strip(0) - STRIP_WIDTH / 2, mxp.bottom,
              mxp.strip(0) + STRIP_WIDTH / 2, mxp.top)
    for device in (mvc, mvp):
        widen(component, device, 0, device.bottom, T.VDD_Y)
        widen(component, device, 1, device.bottom, device.top)

    line = gate_line(component, [mxp, mvc, mvp], True)
    draw.net_label(component, "NV", 2, (line[0] + line[2]) / 2, (line[1] + line[3]) / 2)

    pad = (bottom + DRAIN_PAD[0], bottom + DRAIN_PAD[1])
    terminals = {"NV": line}
    for name, strip_x in (("XL", mxp.strip(0)), ("VBC", mvc.strip(1))):
        draw.via_stack(component, strip_x - PAD / 2, pad[0], strip_x + PAD / 2, pad[1], 1, 3)
        draw.net_label(component, name, 2, strip_x, sum(pad) / 2)
        terminals[name] = (strip_x - PAD / 2, pad[0], strip_x + PAD / 2, pad[1])

    # MVP drain onto its own gate line
    drain = mvp.strip(1)
    draw.via_stack(component, drain - PAD / 2, pad[0], drain + PAD / 2, pad[1], 1, 2)
    draw.rect(component, L.METAL2, drain - PAD / 2, line[1], drain + PAD / 2, pad[1])
    terminals["devices"] = (mxp, mvc, mvp)
    return terminals


def bias_nmos(component, x, top, mirror=False):
    """MOS capacitors MXK and MVK and the VBC diode MVD, tops at top; their gate lines and VSS bar."""
    sizes = (MXK, MVK, MVD)
    lefts = row(sizes, x, mirror)
    mxk, mvk, mvd = (Mos(component, size, left, top - size[0] / size[2])
                     for size, left in zip(sizes, lefts))

    # every strip to the VSS bar but the MVD drain
    bar = (top - VSS_BAR[0], top - VSS_BAR[1])
    for device in (mxk, mvk):
        widen(component, device, 0, bar[0], device.top)
        widen(component, device, 1, bar[0], device.top)
    widen(component, mvd, 0, bar[0], mvd.top)
    widen(component, mvd, 1, mvd.bottom, mvd.top)
    strips = [device.strip(i) for device in (mxk, mvk, mvd) for i in range(device.fingers + 1)]
    strips.remove(mvd.strip(1))
    bar_box = (min(strips) - STRIP_WIDTH / 2, bar[0], max(strips) + STRIP_WIDTH / 2, bar[1])
    draw.rect(component, L.METAL1, *bar_box)

    xl = gate_line(component, [mxk], False)
    vbc = gate_line(component, [mvk, mvd], False)
    draw.net_label(component, "XL", 2, (xl[0] + xl[2]) / 2, (xl[1] + xl[3]) / 2)
    draw.net_label(component, "VBC", 2, (vbc[0] + vbc[2]) / 2, (vbc[1] + vbc[3]) / 2)

    # MVD drain up onto the VBC line
    drain = mvd.strip(1)
    pad = (top - DIODE_PAD[0], top - DIODE_PAD[1])
    draw.via_stack(component, drain - PAD / 2, pad[0], drain + PAD / 2, pad[1], 1, 2)
    draw.rect(component, L.METAL2, drain - PAD / 2, pad[0], drain + PAD / 2, vbc[3])
    return {"XL": xl, "VBC": vbc, "VSS": bar_box, "devices": (mxk, mvk, mvd)}


def bias_npn(component, x, y):
    """QXL with its base tied up to its collector; emitter and XL boxes."""
    draw.place_npns(component, [x], y)
    base = offset(x, y, NPN_BASE_M1)
    collector = offset(x, y, NPN_COLLECTOR_M1)
    column = (x + TIE_COLUMN[0], x + TIE_COLUMN[1])
    block = (collector[0], collector[1], column[1], collector[1] + COLLECTOR_BLOCK)
    draw.rect(component, L.METAL1, base[2] - 0.01, base[1], column[1], base[3])
    draw.rect(component, L.METAL1, *block)
    draw.rect(component, L.METAL1, column[0], base[1], column[1], block[3])
    draw.net_label(component, "XL", 1, (column[0] + column[1]) / 2, y)
    return {"E": offset(x, y, NPN_EMITTER_M2), "XL": block, "B": base}


def tail(component, size, x, y=TAIL_Y, strap=TAIL_STRAP, band=TAIL_BUS):
    """hv NMOS from VBN: gates on the VBN track, sources to VSS, drains to a Metal2 bus."""
    device = Mos(component, size, x, y)
    gate_strap(component, device, True, strap)
    for gate_x in device.gates():
        draw.via_stack(component, gate_x - GATE_PAD / 2, T.VBN_Y - GATE_PAD / 2,
                       gate_x + GATE_PAD / 2, T.VBN_Y + GATE_PAD / 2, 1, 3)
    widen(component, device, 0, T.VSS_Y, device.top)
    widen(component, device, 1, device.bottom, band[1])
    drains = device.strips(1)
    for x_strip in drains:
        draw.vias(component, 1, x_strip - STRIP_WIDTH / 2, band[0], x_strip + STRIP_WIDTH / 2, band[1])
    bus(component, L.METAL2, drains[0], drains[-1], band, STRIP_WIDTH / 2)
    return device


def bias_source(component, x, y=TAIL_Y, strap=TAIL_STRAP, band=TAIL_BUS):
    """MVS on the tail row; its NV drain bus."""
    device = tail(component, MVS, x, y, strap, band)
    drain = device.strip(1)
    draw.net_label(component, "NV", 2, drain, sum(band) / 2)
    return {"NV": (drain - STRIP_WIDTH / 2, band[0], drain + STRIP_WIDTH / 2, band[1]), "device": device}


def bias_block(component, pmos_at, nmos_at, npn_at, source_at, mirror=False):
    """Every device of the VBC and XL bias block, each part at its anchor.

    pmos_at and nmos_at are (x, top), npn_at the emitter centre and
    source_at the left edge of MVS on the tail row. The caller joins NV,
    VBC and XL between the parts and takes the nmos VSS bar and the npn
    emitter to VSS.
    """
    return {
        "pmos": bias_pmos(component, *pmos_at, mirror=mirror),
        "nmos": bias_nmos(component, *nmos_at, mirror=mirror),
        "npn": bias_npn(component, *npn_at),
        "source": bias_source(component, source_at),
    }
