# ==============================================================================
# verilog.py  Verilog models with delays from the Liberty tables
# ==============================================================================

import os

from uvtau.characterize import liberty
from uvtau.characterize.cells import CELLS, SPECIFY_POINT


def modelled(data, cell):
    """Whether the configuration names a Verilog model for the cell."""
    path = data.get("library", {}).get("verilog", "")
    for entry in data.get("cell", []):
        if entry.get("name") == cell and "verilog" in entry:
            path = entry["verilog"]
    return bool(path)


def ports_text(cell, library, lib_name):
    """A cell with no logic: its Liberty pins and nothing behind them."""
    group = library.one("cell", cell)
    pins = {"input": [], "output": []}
    for pin in group.find("pin"):
        direction = pin.value("direction")
        if direction not in pins:
            raise liberty.LibertyError(f"{cell} {pin.name}: direction {direction} has no model")
        pins[direction].append(pin.name)
    if not pins["input"] and not pins["output"]:
        raise liberty.LibertyError(f"{cell}: no pins in {lib_name}")
    rule = "// " + "=" * 78
    lines = [rule, f"// {cell}.v  bias cell model, ports only", rule,
             f"// Written by {liberty.GENERATOR} from {lib_name}.",
             "// The cell has no logic, so its outputs are left undriven and read z.",
             "", "`timescale 1ns/1ps", "",
             f"module {cell} ({', '.join(pins['input'] + pins['output'])});"]
    for direction in ("input", "output"):
        if pins[direction]:
            lines.append(f"  {direction} {', '.join(pins[direction])};")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


def text(cell, library, lib_name):
    spec = CELLS[cell]
    if not spec.get("arcs"):
        return ports_text(cell, library, lib_name)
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
