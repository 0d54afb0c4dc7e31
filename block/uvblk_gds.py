# ==============================================================================
# uvblk_gds.py  UVBLK GDS from the routed DEF and cell layouts
# ==============================================================================

import argparse
import os
import sys

import klayout.db as kdb

KIT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class BlockError(RuntimeError):
    pass


# ---- kit files ---------------------------------------------------------------
def kit_path(relative):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, relative)
    if not os.path.exists(path):
        raise BlockError(f"{path}: not in the kit")
    return path


def def_options(lef_paths):
    """The kit's LEF/DEF reader settings, with its layer map and our LEF files."""
    tech = kdb.Technology()
    tech.load(os.path.join(kit_path(KIT_TECH), "sg13g2.lyt"))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.map_file = os.path.join(kit_path(KIT_TECH), config.map_file)
    # Relative LEF paths would be taken from the DEF file's folder.
    config.lef_files = [kit_path(TECH_LEF), *map(os.path.abspath, lef_paths)]
    config.read_lef_with_def = False
    options.lefdef_config = config
    return options


# ---- merge -------------------------------------------------------------------
def read_cell(path):
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such layout")
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BlockError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def merge_cells(block, cell_paths):
    """Put each drawn cell in place of the LEF abstract of the same name."""
    names = []
    for path in cell_paths:
        source, top = read_cell(path)
        if source.dbu != block.dbu:
            raise BlockError(f"{path}: database unit {source.dbu}, the block has {block.dbu}")
        target = block.cell(top.name)
        if target is None:
            raise BlockError(f"{path}: the block places no {top.name}")
        target.clear()
        target.copy_tree(top)
        names.append(top.name)
    return names


def check_cells(block, top, names):
    placed = {block.cell(index).name for index in top.each_child_cell()}
    missing = sorted(set(names) - placed)
    if missing:
        raise BlockError(f"the block places no {', '.join(missing)}")
    empty = sorted(name for name in names if block.cell(name).bbox().empty())
    if empty:
        raise BlockError(f"no layout was merged for {', '.join(empty)}")


def build(def_path, lef_paths, cell_paths, out_path):
    if not os.path.isfile(def_path):
        raise BlockError(f"{def_path}: no such DEF")
    block = kdb.Layout()
    block.read(def_path, def_options(lef_paths))
    tops = block.top_cells()
    if len(tops) != 1:
        raise BlockError(f"{def_path}: {len(tops)} top cells, one expected")
    top = tops[0]

    names = merge_cells(block, cell_paths)
    check_cells(block, top, names)

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    block.write(out_path, options)
    return top.name


# ---- command line ------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the UVBLK GDS from its routed DEF.")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        top = build(args.def_path, args.lef, args.cell, args.out)
    except BlockError as error:
        print(f"uvblk_gds: {error}", file=sys.stderr)
        return 1
    print(f"uvblk_gds: wrote {args.out} ({top})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
