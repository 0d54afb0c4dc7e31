# ==============================================================================
# pex.py  klayout-pex 2.5D extraction with the schematic's ports
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys


class PexError(RuntimeError):
    pass


def subckt_ports(path, cell):
    """Ports of one .subckt in a SPICE or CDL file, continuation lines joined."""
    if not os.path.isfile(path):
        raise PexError(f"{path}: no such netlist")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise PexError(f"{path}: no .subckt {cell}")


def reorder_ports(text, cell, ports):
    """Put the schematic's ports on the .SUBCKT line; other nets become internal."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                words += lines[end][1:].split()
                end += 1
            found = words[2:]
            missing = [p for p in ports if p not in found]
            if missing:
                raise PexError(f"{cell}: the extracted netlist lacks ports {' '.join(missing)}")
            lines[index:end] = [".SUBCKT " + " ".join([cell] + ports)]
            return "\n".join(lines) + "\n"
    raise PexError(f"{cell}: the extracted netlist has no .SUBCKT {cell}")


def flat_copy(gds, path):
    """The layout flattened, with the labels of its top cell only.

    klayout-pex lumps the parasitics of a placed cell's inner nets into
    same-named nets of the top, so a block is extracted flat, and the row
    cells' own labels go so that their inner nets stay apart.
    """
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PexError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.child_cells() == 0:
        return gds
    for child in top.each_child_cell():
        cell = layout.cell(child)
        for layer in layout.layer_indexes():
            for shape in list(cell.each_shape(layer)):
                if shape.is_text():
                    shape.delete()
    top.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return path


def extract(cell, gds_dir="build/gds", schematic_dir="cells", out_dir="build/pex", kpex="kpex"):
    gds = os.path.join(gds_dir, f"{cell}.gds")
    schematic = os.path.join(schematic_dir, f"{cell}.cdl")
    for path in (gds, schematic):
        if not os.path.isfile(path):
            raise PexError(f"{cell}: no {path}")
    run_dir = os.path.join(out_dir, cell)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    gds = flat_copy(gds, os.path.join(run_dir, f"{cell}.gds"))
    raw = os.path.join(run_dir, f"{cell}.kpex.spice")
    command = [kpex, "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--threads", "1",
               "--gds", gds, "--schematic", schematic, "--cell", cell,
               "--out-dir", run_dir, "--out-netlist", raw, "--blackbox", "y"]
    with open(os.path.join(run_dir, "kpex.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.isfile(raw):
        raise PexError(f"{cell}: kpex exited with {status}; see {run_dir}/kpex.log")
    with open(raw) as handle:
        text = reorder_ports(handle.read(), cell, subckt_ports(schematic, cell))
    final = os.path.join(out_dir, f"{cell}.spice")
    with open(final, "w") as handle:
        handle.write(f"* {cell}: klayout-pex 2.5D netlist, ports reordered by uvtau/pex.py\n")
        handle.write(text)
    return final


def main(argv=None):
    from uvtau.cells import NAMES

    parser = argparse.ArgumentParser(description="extract the uvtau cells with klayout-pex")
    parser.add_argument("--kpex", default=os.path.join(os.path.dirname(sys.executable), "kpex"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for cell in args.cells or NAMES:
        print(f"pex  {cell}  {extract(cell, kpex=args.kpex)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PexError as error:
        sys.exit(f"pex: {error}")
