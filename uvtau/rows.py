# ==============================================================================
# rows.py  wide-metal spacing of cells alone and abutted
# ==============================================================================

import json
import math
import os
from dataclasses import dataclass

import klayout.db as kdb

from uvtau import cells, devices
from uvtau import layers as L
from uvtau import template as T

RULE_FILE = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
METALS = {**L.METALS, 5: L.METAL5}
SIDES = ("top", "bottom", "left", "right")


class RowsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    metal: int
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Violation:
    rule: str
    place: str
    gap: float
    run: float

    def __str__(self):
        return f"{self.rule}: {self.place}, {self.gap:.3f} um apart over {self.run:.3f} um"


# ---- kit rules ---------------------------------------------------------------

def wide_space_rules(path=None):
    """The kit's M1.e, M1.f, Mn.e and Mn.f, for Metal1 to Metal5."""
    if path is None:
        path = os.path.join(devices.kit_root(), *RULE_FILE)
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RowsError(f"{path}: no kit rule values ({error})") from error

    rules = []
    for metal in METALS:
        prefix = "M1" if metal == 1 else "Mn"
        for letter in ("e", "f"):
            key = f"{prefix}_{letter}"
            try:
                space, width, run = (float(values[name]) for name in (key, f"{key}_w", f"{key}_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise RowsError(f"{path}: rule {key} unreadable ({error})") from error
            if min(space, width, run) <= 0:
                raise RowsError(f"{path}: rule {key} has a value of zero or less")
            rules.append(Rule(f"M{metal}.{letter}", metal, space, width, run))
    return rules


# ---- layouts -----------------------------------------------------------------

def read_cell(path, name):
    """A cell's layout and its top cell, read from its GDS."""
    if not os.path.isfile(path):
        raise RowsError(f"{path} missing; build the cells first")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RowsError(f"{path}: unreadable ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        raise RowsError(f"{path} holds no cell {name}")
    return layout, cell


def metal(layout, cell, rule):
    """The merged metal of a rule and the part of it wider than the rule's width."""
    index = layout.find_layer(*METALS[rule.metal])
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    half = round(rule.width / 2 / layout.dbu)
    return region, region.sized(-half).sized(half)


# ---- a cell alone ------------------------------------------------------------

def cell_violations(layout, cell, metals):
    """Wide-line spaces inside one cell, measured with no shielding."""
    found = []
    dbu = layout.dbu
    for rule, (region, wide) in metals.items():
        pairs = region.separation_check(wide, round(rule.space / dbu), False, kdb.Metrics.Euclidian,
                                        None, round(rule.run / dbu) + 1, None, False)
        for pair in pairs.each():
            box = pair.bbox().to_dtype(dbu)
            run = min(edge.length() for edge in (pair.first, pair.second)) * dbu
            found.append(Violation(rule.name, f"{cell.name} at ({box.center().x:.3f}, {box.center().y:.3f})",
                                   pair.distance() * dbu, run))
    return list(dict.fromkeys(found))


# ---- edges at the cell boundary ----------------------------------------------

def edge_band(region, side, width, height, reach):
    """Metal edges that face a cell side from within reach of it, as (start, end, depth) in dbu.

    Start and end run along the side; depth is the distance in from the side.
    An edge beyond the side belongs to a rail, which the neighbour shares.
    """
    band = []
    for edge in region.edges().each():
        dx, dy = edge.dx(), edge.dy()
        if side == "top" and dy == 0 and dx > 0:
            depth, start, end = height - edge.y1, edge.x1, edge.x2
        elif side == "bottom" and dy == 0 and dx < 0:
            depth, start, end = edge.y1, edge.x2, edge.x1
        elif side == "right" and dx == 0 and dy < 0:
            depth, start, end = width - edge.x1, edge.y2, edge.y1
        elif side == "left" and dx == 0 and dy > 0:
            depth, start, end = edge.x1, edge.y1, edge.y2
        else:
            continue
        if 0 <= depth < reach:
            band.append((start, end, depth))
    return band


@dataclass
class Edges:
    name: str
    width: int
    metal: dict
    wide: dict


def cell_edges(layout, cell, metals):
    """Edge bands of a cell at all four sides, per rule, for the junction checks."""
    dbu = layout.dbu
    boundary = layout.find_layer(*L.PR_BOUNDARY)
    if boundary is None or cell.shapes(boundary).is_empty():
        raise RowsError(f"{cell.name} has no prBoundary")
    box = kdb.Region(cell.shapes(boundary)).bbox()
    if box.left != 0 or box.bottom != 0:
        raise RowsError(f"{cell.name}: prBoundary does not start at the origin")
    width, height = box.width(), box.height()

    metal_bands, wide_bands = {}, {}
    for rule, (region, wide) in metals.items():
        reach = round(rule.space / dbu)
        for side in SIDES:
            metal_bands[rule.name, side] = edge_band(region, side, width, height, reach)
            wide_bands[rule.name, side] = edge_band(wide, side, width, height, reach)
    return Edges(cell.name, width, metal_bands, wide_bands)


# ---- junctions ---------------------------------------------------------------

def overlap(first, second, shift):
    return min(first[1], second[1] + shift) - max(first[0], second[0] + shift)


def best_shift(first, second, pitch):
    """Largest overlap of two edges when the second moves by whole pitches."""
    low = math.floor((first[0] - second[1]) / pitch)
    high = math.ceil((first[1] - second[0]) / pitch)
    return max(overlap(first, second, step * pitch) for step in range(low, high + 1))


def mirrored(band, length):
    return [(length - end, length - start, depth) for start, end, depth in band]


def facing(first_side, first, second_side, second, rule, dbu, slide):
    """Violations where the first cell's side meets the second's.

    On a shared rail (top with top, bottom with bottom) the second cell lies in
    the flipped row, as MX or R180, at any site, so each pair of edges is
    judged at its largest overlap. Side by side, the two cells share their y.
    """
    space = round(rule.space / dbu)
    run = round(rule.run / dbu)
    pitch = round(T.SITE_WIDTH / dbu)
    metal_band, wide_band = second.metal[rule.name, second_side], second.wide[rule.name, second_side]
    if slide:
        placements = [("MX", metal_band, wide_band),
                      ("R180", mirrored(metal_band, second.width), mirrored(wide_band, second.width))]
    else:
        placements = [("", metal_band, wide_band)]

    found = []
    for orientation, other_metal, other_wide in placements:
        junction = f"{first.name} {first_side} with {second.name} {second_side}"
        if orientation:
            junction += f" in {orientation}"
        for own, other in ((first.wide[rule.name, first_side], other_metal),
                           (first.metal[rule.name, first_side], other_wide)):
            for edge in own:
                for facing_edge in other:
                    gap = edge[2] + facing_edge[2]
                    if gap == 0 or gap >= space:
                        continue
                    common = best_shift(edge, facing_edge, pitch) if slide else overlap(edge, facing_edge, 0)
                    if common > run:
                        place = f"{junction}, {(edge[0] + edge[1]) / 2 * dbu:.3f} um along it"
                        found.append(Violation(rule.name, place, gap * dbu, common * dbu))
    return list(dict.fromkeys(found))


def junction_violations(edges, rules, dbu):
    """Every junction of the cells in abutted rows: side by side, and across a shared rail."""
    found = []
    for rule in rules:
        for index, first in enumerate(edges):
            for second in edges[index:]:
                for first_side in ("left", "right"):
                    for second_side in ("left", "right"):
                        found += facing(first_side, first, second_side, second, rule, dbu, slide=False)
                for side in ("top", "bottom"):
                    found += facing(side, first, side, second, rule, dbu, slide=True)
    return found


# ---- library -----------------------------------------------------------------

def library_violations(gds_folder, names=None, rule_path=None):
    rules = wide_space_rules(rule_path)
    found, edges, dbu = [], [], None
    for name in names or cells.NAMES:
        layout, cell = read_cell(os.path.join(gds_folder, f"{name}.gds"), name)
        if dbu is not None and layout.dbu != dbu:
            raise RowsError(f"{name}: database unit {layout.dbu} differs from {dbu}")
        dbu = layout.dbu
        metals = {rule: metal(layout, cell, rule) for rule in rules}
        found += cell_violations(layout, cell, metals)
        edges.append(cell_edges(layout, cell, metals))
    return found + junction_violations(edges, rules, dbu)


def layout_violations(path, name, rule_path=None):
    """Wide-line spaces inside one block, whose edges meet no other cell."""
    layout, cell = read_cell(path, name)
    return cell_violations(layout, cell, {rule: metal(layout, cell, rule) for rule in wide_space_rules(rule_path)})
