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


# A netlist that wires the supplies, as a placed block's does, compiles with
# USE_POWER_PINS defined; the models have no supply behaviour.
SUPPLIES = ("VDD", "VSS")
SUPPLY_DECLARATION = ["`ifdef USE_POWER_PINS", f"  inout {', '.join(SUPPLIES)};", "`endif"]


def header(cell, ports):
    return [f"module {cell} (", "`ifdef USE_POWER_PINS", f"  {', '.join(SUPPLIES)},", "`endif",
            f"  {', '.join(ports)});"]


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
             "", "`timescale 1ns/1fs", ""]
    lines += header(cell, pins["input"] + pins["output"])
    for direction in ("input", "output"):
        if pins[direction]:
            lines.append(f"  {direction} {', '.join(pins[direction])};")
    lines += SUPPLY_DECLARATION + ["", "endmodule"]
    return "\n".join(lines) + "\n"


def expression(function):
    """A Liberty function such as 'A & !AN' in Verilog."""
    return function.replace("!", "~")


def text(cell, library, lib_name):
    spec = CELLS[cell]
    if not spec.get("arcs"):
        return ports_text(cell, library, lib_name)
    group = library.one("cell", cell)
    outputs = list(spec["outputs"])
    inputs = [name for pair in spec["pairs"] for name in pair]
    for pin in group.find("pin"):
        if pin.value("direction") == "input" and pin.name not in inputs:
            inputs.append(pin.name)
    i, j = SPECIFY_POINT
    paths = []
    points = []
    for output in outputs:
        # Both inputs of the pair switch at once, and a simulator then takes
        # the shorter of the two paths for each output edge. The rising path
        # carries the rise delay, and the other path the fall delay on both
        # edges, which is the longer, so each edge gets its own arc's delay.
        rise_from, (rise_slews, loads, rise) = liberty.edge_table(library, cell, output, "cell_rise")
        fall_from, (fall_slews, _, fall) = liberty.edge_table(library, cell, output, "cell_fall")
        if rise_from == fall_from or rise[i][j] > fall[i][j]:
            raise liberty.LibertyError(f"{cell} {output}: the rise delay from {rise_from} is no "
                                       f"shorter than the fall delay from {fall_from}")
        for source in sorted((rise_from, fall_from)):
            first = rise[i][j] if source == rise_from else fall[i][j]
            paths.append(f"    ({source} => {output}) = ({first:.5f}, {fall[i][j]:.5f});")
        points.append(f"//   {output} rising from {rise_from} falling at {rise_slews[i]:g} ns, "
                      f"falling from {fall_from} falling at {fall_slews[i]:g} ns")
    rule = "// " + "=" * 78
    lines = [rule, f"// {cell}.v  {spec['about']}", rule,
             f"// Written by {liberty.GENERATOR} from {lib_name}.",
             f"// Specify delays are the table entries of row {i + 1} at load {loads[j]:g} pF:"]
    lines += points
    lines += ["", "`timescale 1ns/1fs", ""]
    lines += header(cell, inputs + outputs)
    lines += [f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};"]
    lines += SUPPLY_DECLARATION + [""]
    for output in outputs:
        lines.append(f"  assign {output} = {expression(spec['function'][output])};")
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
