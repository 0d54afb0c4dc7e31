# ==============================================================================
# devices.py  kit PCells as static gdsfactory components
# ==============================================================================

import math
import os
import sys

import gdsfactory as gf
import klayout.db as kdb

import ihp

from uvtau import draw, layers

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TEXT_LAYER = (63, 0)
EMITTER_PIN_LAYER = (10, 2)
TRANS_LAYER = (26, 0)


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT", "")
    root = os.path.join(pdk_root, kit)
    if not pdk_root or not os.path.isdir(root):
        raise KitError(f"process kit {kit!r} not found under PDK_ROOT={pdk_root!r}")
    return root


def load_pcell_library(kit=KIT):
    if kit != KIT:
        raise KitError(f"process kit {kit!r} is not supported; uvtau is drawn for {KIT}")
    library = kdb.Library.library_by_name(PCELL_LIBRARY)
    if library is not None:
        return library
    python_dir = os.path.join(kit_root(kit), "libs.tech", "klayout", "python")
    if not os.path.isdir(os.path.join(python_dir, "sg13g2_pycell_lib")):
        raise KitError(f"{python_dir} holds no sg13g2_pycell_lib")
    if python_dir not in sys.path:
        sys.path.insert(0, python_dir)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    library = kdb.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"the kit's PCell library {PCELL_LIBRARY} did not register")
    return library


def activate():
    ihp.PDK.activate()
    load_pcell_library()


def static_pcell(pcell, params):
    """Flat static copy of one kit PCell, in a layout of its own."""
    load_pcell_library()
    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    proxy = layout.create_cell(pcell, PCELL_LIBRARY, params)
    if proxy is None:
        raise KitError(f"{PCELL_LIBRARY} has no PCell {pcell}")
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    cell.flatten(True)
    return layout, cell


def _component(name, pcell, params, marks=()):
    # kfactory cannot hold a library proxy cell, so the shapes are copied.
    layout, cell = static_pcell(pcell, params)
    # Pin shapes and texts of the PCell are dropped so that only the cell's
    # own labels name nets; marks lists those that the kit's decks need.
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if (info.datatype == 2 or layer == TEXT_LAYER) and layer not in marks:
            cell.shapes(index).clear()
    component = gf.Component(name)
    component.kdb_cell.copy_shapes(cell)
    return component


# ---- MOS PCell geometry ------------------------------------------------------
# nmosHV and pmosHV put each contact column 0.16 um wide, 0.07 um inside the
# active and 0.11 um from each gate, with the active's lower left at the origin.
MOS_STRIP_INSET = 0.07
MOS_STRIP_WIDTH = 0.16
MOS_GATE_TO_STRIP = 0.11


def mos_pitch(length):
    return length + 2 * MOS_GATE_TO_STRIP + MOS_STRIP_WIDTH


def mos_active_width(length, fingers):
    return fingers * mos_pitch(length) + MOS_STRIP_WIDTH + 2 * MOS_STRIP_INSET


def mos_strip(length, index):
    """Left and right edge of contact column index, from the active's left edge."""
    left = index * mos_pitch(length) + MOS_STRIP_INSET
    return left, left + MOS_STRIP_WIDTH


def mos_gate(length, index):
    """Left and right edge of gate index, from the active's left edge."""
    left = mos_strip(length, index)[1] + MOS_GATE_TO_STRIP
    return left, left + length


# ---- devices -----------------------------------------------------------------

@gf.cell
def npn13g2(nx: int = 1) -> gf.Component:
    # The kit's DRC deck finds an npn13G2 by its device text and by an
    # emitter pin on Metal2 named E, so both are kept. Neither Magic nor
    # the kit's LVS deck reads 63/0 texts as net names.
    return _component(f"npn13G2_nx{nx}", "npn13G2", {"Nx": nx}, marks=(TEXT_LAYER, EMITTER_PIN_LAYER))


@gf.cell
def nmos_hv(w: float, l: float, ng: int = 1) -> gf.Component:
    if l < 0.6:
        raise ValueError(f"sg13_hv_nmos at l={l} um is below the 0.6 um rated for a 3.3 V gate")
    params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
    return _component(f"nmosHV_w{w}_l{l}_ng{ng}", "nmosHV", params)


@gf.cell
def pmos_hv(w: float, l: float, ng: int = 1) -> gf.Component:
    if l < 0.5:
        raise ValueError(f"sg13_hv_pmos at l={l} um is below the 0.5 um rated for a 3.3 V gate")
    params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
    return _component(f"pmosHV_w{w}_l{l}_ng{ng}", "pmosHV", params)


@gf.cell
def rppd(w: float, l: float, square: bool = False) -> gf.Component:
    params = {"w": f"{w}u", "l": f"{l}u", "Calculate": "R"}
    if not square:
        return _component(f"rppd_w{w}_l{l}", "rppd", params)

    # A head that carries a tail current gets a row of square contacts in
    # place of the PCell's bar, so that its contact count can be rated.
    component = _component(f"rppd_w{w}_l{l}_square", "rppd", params)
    layout = component.kcl.layout
    shapes = component.kdb_cell.shapes(layout.layer(*layers.CONT))
    bars = [shape.dbbox() for shape in shapes.each()]
    shapes.clear()
    for bar in bars:
        draw.cut_array(component, layers.CONT, bar.left, bar.bottom, bar.right, bar.top,
                       layers.CONT_SIZE, layers.CONT_SPACE, 0.0)
    return component


# ---- series rppd -------------------------------------------------------------
# Kit model at tt, 27 C, and the process specification's ratings (Sections
# 2.8 and 2.15) for a resistor that carries a tail current.
RPPD_SHEET      = 259.0                 # ohm per square of the effective width
RPPD_WIDTH_BIAS = 0.006                 # um, effective over drawn width
RPPD_END        = 35.0                  # ohm um, metal to body at each end
RPPD_DENSITY    = 1.2e-3                # A per um of width
CONTACT_CURRENT = 0.3e-3                # A per contact
WIDTH_STEP      = 0.1
MIN_RPPD_WIDTH  = 0.5                   # Rppd.a
MIN_RPPD_LENGTH = 0.5                   # Rppd.e, SalBlock length


def rppd_resistance(w, l):
    """Resistance of an rppd at tt, 27 C, from its drawn width and length in um."""
    return RPPD_SHEET * l / (w + RPPD_WIDTH_BIAS) + 2 * RPPD_END / w


def head_contacts(w):
    """Square contacts in one row across a head of width w."""
    room = w - 2 * layers.CONT_POLY_ENCLOSURE
    return int(math.floor((room + layers.CONT_SPACE) / (layers.CONT_SIZE + layers.CONT_SPACE) + 1e-9))


def series_rppd(current, ohms):
    """Width and length in um of an rppd that carries a current at a resistance.

    The width meets the current density and holds one contact per 0.3 mA at
    each end; the length then sets the resistance.
    """
    if current <= 0 or ohms <= 0:
        raise ValueError(f"series rppd needs a positive current and resistance, got {current} A, {ohms} ohm")
    contacts = math.ceil(current / CONTACT_CURRENT - 1e-9)
    row = contacts * (layers.CONT_SIZE + layers.CONT_SPACE) - layers.CONT_SPACE
    least = max(current / RPPD_DENSITY, row + 2 * layers.CONT_POLY_ENCLOSURE, MIN_RPPD_WIDTH)
    w = round(math.ceil(least / WIDTH_STEP - 1e-6) * WIDTH_STEP, 6)
    length = (ohms - 2 * RPPD_END / w) * (w + RPPD_WIDTH_BIAS) / RPPD_SHEET
    if length < MIN_RPPD_LENGTH:
        raise ValueError(f"an rppd {w:.2f} um wide cannot be as low as {ohms} ohm")
    return w, round(round(length / 0.005) * 0.005, 6)


@gf.cell
def ptap1(w: float = 0.78, l: float = 0.78) -> gf.Component:
    return _component(f"ptap1_w{w}_l{l}", "ptap1", {"w": f"{w}u", "l": f"{l}u"})


@gf.cell
def ntap1(w: float = 1.0, l: float = 1.0) -> gf.Component:
    return _component(f"ntap1_w{w}_l{l}", "ntap1", {"w": f"{w}u", "l": f"{l}u"})


@gf.cell
def cap_cmim(w: float, l: float) -> gf.Component:
    return _component(f"cmim_w{w}_l{l}", "cmim", {"w": f"{w}u", "l": f"{l}u"})
