# ==============================================================================
# build.py  write the GDS and LEF of every uvtau cell
# ==============================================================================

import argparse
import os
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS and LEF of the uvtau cells")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    from uvtau import cells, devices, draw, lef

    names = args.cells or cells.NAMES
    unknown = [name for name in names if name not in cells.NAMES + cells.BLOCKS]
    if unknown:
        sys.exit(f"build: no cell named {', '.join(unknown)}")
    blocks = [name for name in names if name in cells.BLOCKS]
    if blocks and len(blocks) != len(names):
        # A block reads its row cells back from their GDS, which a row cell
        # built in the same process would clash with by name.
        sys.exit("build: build row cells and blocks in separate runs")
    devices.activate()
    os.makedirs(args.gds, exist_ok=True)
    os.makedirs(args.lef, exist_ok=True)
    with open(os.path.join(args.lef, "uvtau_site.lef"), "w") as handle:
        handle.write(lef.site_text())
    for name in names:
        module = cells.load(name)
        gds_path = os.path.join(args.gds, f"{name}.gds")
        component = module.build() if module.ROW else module.build(args.gds)
        draw.write_gds(component, gds_path, flat=module.ROW)
        print(f"gds  {name}  {gds_path}")
        lef_path = os.path.join(args.lef, f"{name}.lef")
        lef.write_cell_lef(gds_path, module.PINS, lef_path, block=not module.ROW)
        print(f"lef  {name}  {lef_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
