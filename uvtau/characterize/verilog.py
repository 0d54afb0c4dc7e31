# ==============================================================================
# verilog.py  Verilog models with delays from the Liberty tables
# ==============================================================================

import os

from uvtau.characterize import liberty
from uvtau.characterize.cells import CELLS, SPECIFY_POINT

def text(cell, library, lib_name):
    spec = CELLS[cell]
    group = library.one("cell", cell)
    outputs = [out for _, out in spec["arcs"]]
    inputs = [name for pair in spec["pairs"] for name in pair]
    for pin in group.find("pin"):
        if pin.value("direction") == "input" and pin.name not in inputs:
            inputs.append(pin.name)
    i, j = SPECIFY_POINT
    paths = []
    points = []
    for source, output in spec["arcs"]:
        rise_slews, loads, rise = liberty.arc_table(library, cell, output, source, "cell_rise")
        fall_slews, _, fall = liberty.arc_table(library, cell, output, source, "cell_fall")
        paths.append(f"    ({source} => {output}) = ({rise[i][j]:.5f}, {fall[i][j]:.5f});")
        points.append(f"//   {source} to {output}: input slew {rise_slews[i]:g} ns rising, "
                      f"{fall_slews[i]:g} ns falling")
    rule = "// " + "=" * 78
    lines = [rule, f"// {cell}.v  {spec['about']}", rule,
             f"// Written by {liberty.GENERATOR} from {lib_name}.",
             f"// Specify delays are the table entries of row {i + 1} at load {loads[j]:g} pF:"]
    lines += points
    lines += ["", "`timescale 1ns/1ps", "",
             f"module {cell} ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};", ""]
    for output in outputs:
        lines.append(f"  buf ({output}, {spec['function'][output]});")
    lines += ["", "  specify"] + paths + ["  endspecify", "", "endmodule"]
    return "\n".join(lines) + "\n"


def write(lib_path, folder, cells):
    library = liberty.read(lib_path)
    os.makedirs(folder, exist_ok=True)
    written = []
    for cell in cells:
        path = os.path.join(folder, f"{cell}.v")
        with open(path, "w") as handle:
            handle.write(text(cell, library, "lib/" + os.path.basename(lib_path)))
        written.append(path)
    return written
