# ==============================================================================
# lef.py  LEF abstracts written from the cell layouts
# ==============================================================================

import argparse
import os
import sys

import klayout.db as kdb

from uvtau import layers as L
from uvtau import template as T

LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
# Pins sit on Metal1 to Metal4; the upper metals of a MIM capacitor are only
# obstructed.
UPPER_METALS = {5: L.METAL5, 6: L.TOPMETAL1}
SUPPLY_USES = ("POWER", "GROUND")


class LefError(RuntimeError):
    pass


def _fmt(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def read_top(path):
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in cell.each_shape(index):
        if shape.is_text():
            found.append((shape.text.string, shape.text.trans.disp))
    return found


def _boxes(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(int(kdb.TrapezoidDecompositionMode.TD_htrapezoids)).each():
        if not polygon.is_box():
            raise LefError(f"shape {polygon} is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract(gds_path, pins, block=False):
    """Size, pins and obstructions of a row cell or a block.

    pins is a list of (name, direction, use). Every port must carry a label
    on a metal text layer inside a shape on that metal's pin layer; a label
    on no pin shape names an inner net and is left out.
    """
    layout, cell = read_top(gds_path)
    dbu = layout.dbu
    boundary = _region(layout, cell, L.PR_BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{gds_path}: no prBoundary (189/0) in {cell.name}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: prBoundary does not start at the origin")
    width = box.width() * dbu
    height = box.height() * dbu
    if not block:
        if abs(height - T.HEIGHT) > 1e-6:
            raise LefError(f"{gds_path}: height {height} is not the row height {T.HEIGHT}")
        sites = width / T.SITE_WIDTH
        if abs(sites - round(sites)) > 1e-6:
            raise LefError(f"{gds_path}: width {width} is not a multiple of {T.SITE_WIDTH}")

    declared = {name: (direction, use) for name, direction, use in pins}
    ports = {name: {} for name in declared}
    pin_area = {level: kdb.Region() for level in L.METALS}
    for level in L.METALS:
        drawn = _region(layout, cell, L.METALS[level])
        pin_shapes = _region(layout, cell, L.PINS[level])
        for name, position in _labels(layout, cell, L.TEXTS[level]):
            probe = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            shapes = pin_shapes.interacting(probe)
            if name not in declared:
                # A label with no pin shape names an inner net.
                if not shapes.is_empty():
                    raise LefError(f"{gds_path}: pin shape labelled {name!r} on {LEF_LAYERS[level]}"
                                   f" is no port of {cell.name}")
                continue
            if shapes.is_empty():
                raise LefError(f"{gds_path}: label {name} at {position.x * dbu:g},{position.y * dbu:g}"
                               f" lies on no {LEF_LAYERS[level]} pin shape")
            if not (shapes - drawn).is_empty():
                raise LefError(f"{gds_path}: pin {name} on {LEF_LAYERS[level]} is not on drawn metal")
            _check_inside(gds_path, name, shapes, box, None if block else declared[name][1], dbu)
            ports[name].setdefault(level, kdb.Region())
            ports[name][level] += shapes
            pin_area[level] += shapes
    for name, levels in ports.items():
        if not levels:
            raise LefError(f"{gds_path}: port {name} has no label on any metal")

    obstructions = {}
    for level, layer in {**L.METALS, **UPPER_METALS}.items():
        rest = _region(layout, cell, layer) - pin_area.get(level, kdb.Region())
        if block and not rest.is_empty():
            # A block is obstructed whole on each metal it uses, but for a
            # spacing's width around its pins.
            keep = pin_area.get(level, kdb.Region()).sized(int(round(L.METAL_SPACE.get(level, 0) / dbu)))
            rest = ((kdb.Region(box) - keep) + rest).merged()
        if not rest.is_empty():
            obstructions[level] = rest
    return {
        "name": cell.name, "width": width, "height": height, "dbu": dbu, "block": block,
        "pins": pins, "ports": ports, "obstructions": obstructions,
    }


def _check_inside(gds_path, name, shapes, box, use, dbu):
    allowed = kdb.Box(box)
    if use in SUPPLY_USES:
        reach = int(round(T.RAIL_WIDTH / 2 / dbu))
        allowed = kdb.Box(box.left, box.bottom - reach, box.right, box.top + reach)
    if not (shapes - kdb.Region(allowed)).is_empty():
        raise LefError(f"{gds_path}: pin {name} reaches outside the cell edge")


def lef_text(info):
    dbu = info["dbu"]

    def rect_lines(region, indent):
        return [f"{indent}RECT {_fmt(b.left * dbu)} {_fmt(b.bottom * dbu)} "
                f"{_fmt(b.right * dbu)} {_fmt(b.top * dbu)} ;" for b in _boxes(region)]

    name = info["name"]
    block = info.get("block", False)
    lines = [
        "# Written by uvtau/lef.py from the cell layout; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;" if block else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_fmt(info['width'])} BY {_fmt(info['height'])} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append(f"  SITE {T.SITE_NAME} ;")
    for pin_name, direction, use in info["pins"]:
        lines += [f"  PIN {pin_name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in SUPPLY_USES and not block:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for level in sorted(info["ports"][pin_name]):
            lines.append(f"      LAYER {LEF_LAYERS[level]} ;")
            lines += rect_lines(info["ports"][pin_name][level], "        ")
        lines += ["    END", f"  END {pin_name}"]
    if info["obstructions"]:
        lines.append("  OBS")
        for level in sorted(info["obstructions"]):
            lines.append(f"    LAYER {LEF_LAYERS[level]} ;")
            lines += rect_lines(info["obstructions"][level], "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text():
    return "\n".join([
        "# Written by uvtau/lef.py from uvtau/template.py; do not edit.",
        "VERSION 5.8 ;",
        "",
        f"SITE {T.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_fmt(T.SITE_WIDTH)} BY {_fmt(T.HEIGHT)} ;",
        f"END {T.SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


# ---- coverage check ----------------------------------------------------------

def parse_rects(lef_path):
    """Rectangles of a LEF file, by layer name, in um, pins and OBS together."""
    if not os.path.isfile(lef_path):
        raise LefError(f"{lef_path}: no such LEF")
    rects = {}
    layer = None
    with open(lef_path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                if layer is None or len(words) != 6 or words[5] != ";":
                    raise LefError(f"{lef_path}:{number}: unreadable RECT line")
                try:
                    values = [float(w) for w in words[1:5]]
                except ValueError:
                    raise LefError(f"{lef_path}:{number}: unreadable RECT line") from None
                rects.setdefault(layer, []).append(values)
    return rects


def uncovered_metal(gds_path, lef_path):
    """Metal of the layout that no PIN or OBS rectangle of the LEF covers."""
    layout, cell = read_top(gds_path)
    dbu = layout.dbu
    rects = parse_rects(lef_path)
    missing = {}
    metals = {**L.METALS, **UPPER_METALS}
    for level, lef_layer in LEF_LAYERS.items():
        covered = kdb.Region()
        for x0, y0, x1, y1 in rects.get(lef_layer, []):
            covered.insert(kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
        rest = _region(layout, cell, metals[level]) - covered.merged()
        if not rest.is_empty():
            missing[lef_layer] = rest.area() * dbu * dbu
    return missing


def write_cell_lef(gds_path, pins, lef_path, block=False):
    text = lef_text(abstract(gds_path, pins, block))
    with open(lef_path, "w") as handle:
        handle.write(text)
    missing = uncovered_metal(gds_path, lef_path)
    if missing:
        raise LefError(f"{lef_path}: metal not under a PIN or OBS: {missing}")


def main(argv=None):
    from uvtau import cells

    parser = argparse.ArgumentParser(description="write LEF abstracts from the cell layouts")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "uvtau_site.lef"), "w") as handle:
        handle.write(site_text())
    for name in args.cells or cells.NAMES + cells.BLOCKS:
        module = cells.load(name)
        write_cell_lef(os.path.join(args.gds_dir, f"{name}.gds"), module.PINS,
                       os.path.join(args.out, f"{name}.lef"), block=not module.ROW)
        print(f"lef  {name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LefError as error:
        sys.exit(f"lef: {error}")
