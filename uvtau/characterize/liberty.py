# ==============================================================================
# liberty.py  write and read the uvtau Liberty files
# ==============================================================================

import os
import re

from uvtau.characterize.cells import CELLS, DRIVER, LOADS_PF, THRESHOLDS


class LibertyError(RuntimeError):
    pass


GENERATOR = "python -m uvtau.characterize"


def file_name(corner):
    volts = f"{float(corner['vdd']):.2f}".replace(".", "p")
    temp = f"{corner['temp']:g}".replace("-", "m")
    return f"uvtau_{corner['name']}_{volts}V_{temp}C.lib"


LEF_DIR = "build/lef"


def lef_size(path):
    """Width and height of the macro in a cell LEF."""
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such LEF")
    with open(path) as handle:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", handle.read(), re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE statement")
    return float(match.group(1)), float(match.group(2))


def lef_area(root, cell):
    width, height = lef_size(os.path.join(root, LEF_DIR, f"{cell}.lef"))
    return width * height


# ---- writer ------------------------------------------------------------------

def numbers(values, scale):
    return ", ".join(f"{v * scale:.5f}" for v in values)


def table(name, template, rows, scale, indent, index_1=None):
    pad = " " * indent
    body = f",\\\n{pad}  ".join(f'"{numbers(row, scale)}"' for row in rows)
    lines = [f"{pad}{name} ({template}) {{"]
    if index_1 is not None:
        lines.append(f'{pad}  index_1 ("{numbers(index_1, 1e9)}");')
    return lines + [f"{pad}  values ({body});", f"{pad}}}"]


def leakage_lines(result, when):
    leak = result["leakage"]
    lines = [f"    cell_leakage_power : {sum(leak.values()) / len(leak) * 1e9:.3f};"]
    for state, power in sorted(leak.items()):
        lines += ["    leakage_power () {", f'      when : "{when(state)}";',
                  f"      value : {power * 1e9:.3f};", "    }"]
    return lines


def input_pin(name, farad, related=True):
    lines = [f"    pin ({name}) {{", "      direction : input;",
             f"      capacitance : {farad * 1e12:.5f};"]
    if related:
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    return lines + ["    }"]


def arc_lines(arc, tables, index_1):
    """Timing and internal power of one arc, which its related input's fall drives.

    A falling input that makes the output fall is a positive-unate arc, one
    that makes it rise a negative-unate one, and each holds only that edge.
    """
    source, _, sense = arc
    arc = tuple(arc)
    unate = "positive_unate" if sense == "fall" else "negative_unate"
    lines = ["      timing () {", f'        related_pin : "{source}";',
             f"        timing_sense : {unate};"]
    lines += table(f"cell_{sense}", "delay_5x5", tables[(arc, "delay")], 1e9, 8, index_1)
    lines += table(f"{sense}_transition", "delay_5x5", tables[(arc, "slew")], 1e9, 8, index_1)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{source}";']
    lines += table(f"{sense}_power", "energy_5x5", tables[(arc, "energy")], 1e12, 8, index_1)
    return lines + ["      }"]


def cell_text(root, cell, result):
    spec = CELLS[cell]
    lines = [f"  cell ({cell}) {{", f"    area : {lef_area(root, cell):.4f};"]
    if spec["kind"] == "pair":
        (true, complement), = spec["pairs"]

        def when(state):
            return f"{true} & !{complement}" if state.endswith("=1") else f"!{true} & {complement}"
    else:
        control, = spec["controls"]

        def when(state):
            return control if state.endswith("=1") else f"!{control}"
    lines += leakage_lines(result, when)
    lines += ["    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
              "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }"]
    for name in sorted(result["capacitance"]):
        lines += input_pin(name, result["capacitance"][name])
    for name in sorted(result.get("bias", {})):
        lines += input_pin(name, result["bias"][name], related=False)
    outputs = spec["outputs"] if spec["kind"] == "pair" else {}
    for name in spec.get("outputs", {}):
        if name not in outputs:
            lines += [f"    pin ({name}) {{", "      direction : output;", "    }"]
    for output in outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{spec["function"][output]}";',
                  f"      max_capacitance : {spec['max_capacitance_pf']:.4f};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        for arc in spec["arcs"]:
            if arc[1] == output:
                lines += arc_lines(arc, result["tables"], result["index"][tuple(arc)])
        lines.append("    }")
    lines.append("  }")
    return lines


def text(root, corner, cells):
    # The templates give no index_1, so that a reader which ignores a table's
    # own index fails instead of reading another edge's slews.
    name = file_name(corner)[:-4]
    vdd = float(corner["vdd"])
    index_2 = ", ".join(f"{c:g}" for c in LOADS_PF)
    pct = {k: f"{v * 100:g}" for k, v in THRESHOLDS.items()}
    lines = [f"/* {name}.lib  uvtau cells at {corner['name']}, {vdd:g} V, {corner['temp']:g} C",
             f"   Written by {GENERATOR} from ngspice runs on the klayout-pex netlists.",
             f"   ECL inputs are driven by a {DRIVER} stage, and each table's index_1 is the",
             "   input slew measured at the pin for that edge. */",
             "", f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";",
             "  current_unit : \"1mA\";", "  pulling_resistance_unit : \"1kohm\";",
             "  leakage_power_unit : \"1nW\";", "  capacitive_load_unit (1,pf);",
             f"  input_threshold_pct_rise : {pct['input']};",
             f"  input_threshold_pct_fall : {pct['input']};",
             f"  output_threshold_pct_rise : {pct['output']};",
             f"  output_threshold_pct_fall : {pct['output']};",
             f"  slew_lower_threshold_pct_rise : {pct['slew_low']};",
             f"  slew_lower_threshold_pct_fall : {pct['slew_low']};",
             f"  slew_upper_threshold_pct_rise : {pct['slew_high']};",
             f"  slew_upper_threshold_pct_fall : {pct['slew_high']};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;", f"  nom_voltage : {vdd:g};",
             f"  nom_temperature : {corner['temp']:g};",
             f"  operating_conditions ({corner['name']}) {{",
             f"    process : 1;", f"    voltage : {vdd:g};",
             f"    temperature : {corner['temp']:g};", "  }",
             f"  default_operating_conditions : {corner['name']};",
             f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
             "  lu_table_template (delay_5x5) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_2 ("{index_2}");', "  }",
             "  power_lut_template (energy_5x5) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_2 ("{index_2}");', "  }"]
    for cell in sorted(cells):
        lines += cell_text(root, cell, cells[cell])
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---- reader ------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(source):
    position = 0
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match or match.end() == position:
            rest = source[position:].strip()
            if not rest:
                return
            raise LibertyError(f"unreadable text at {rest[:40]!r}")
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if comment or (string is None and mark is None and word is None):
            continue
        yield string if string is not None else (mark or word)


class Group:
    """One Liberty group: its kind, its name, attributes and subgroups."""

    def __init__(self, kind, name):
        self.kind, self.name = kind, name
        self.attributes, self.groups = {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}) holds {len(found)} groups {label}")
        return found[0]

    def value(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no {key}")
        return self.attributes[key]


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(source):
    """The library group of a Liberty text."""
    stream = list(tokens(source))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the file ends inside a group")
        position += 1
        return stream[position - 1]

    def arguments():
        args = []
        word = take()
        while word != ")":
            if word != ",":
                args.append(unquote(word))
            word = take()
        return args

    def group(kind, args):
        nonlocal position
        node = Group(kind, ", ".join(args))
        while True:
            word = take()
            if word == "}":
                return node
            mark = take()
            if mark == ":":
                value = take()
                if take() != ";":
                    raise LibertyError(f"{kind} ({node.name}): {word} lacks its ';'")
                node.attributes[word] = unquote(value)
            elif mark == "(":
                args = arguments()
                if position < len(stream) and stream[position] == "{":
                    position += 1
                    node.groups.append(group(word, args))
                else:
                    node.attributes[word] = args
                    if position < len(stream) and stream[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"{kind} ({node.name}): unexpected {mark!r} after {word}")

    if take() != "library" or take() != "(":
        raise LibertyError("the text does not start with a library group")
    args = arguments()
    if take() != "{":
        raise LibertyError("the library group does not open")
    library = group("library", args)
    if position != len(stream):
        raise LibertyError("text follows the library group")
    return library


def read(path):
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such Liberty file")
    with open(path) as handle:
        return parse(handle.read())


def floats(group, items):
    try:
        return [[float(v) for v in item.split(",")] for item in items]
    except ValueError:
        raise LibertyError(f"{group.kind}: a value is no number") from None


def lookup(group):
    """Value rows of one table group."""
    return floats(group, group.value("values"))


def indices(library, group, template_kind):
    """index_1 and index_2 of a table, its own where given, else its template's."""
    template = library.one(template_kind, group.name)
    found = []
    for key in ("index_1", "index_2"):
        source = group if key in group.attributes else template
        items = source.value(key)
        if len(items) != 1:
            raise LibertyError(f"{group.kind} ({group.name}): {key} holds {len(items)} lists")
        found.append(floats(group, items)[0])
    return found


def fitted(library, group, template_kind, label):
    """Indices and rows of one table, checked against each other."""
    index_1, index_2 = indices(library, group, template_kind)
    rows = lookup(group)
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(f"{label}: table does not fit its template")
    if any(b <= a for index in (index_1, index_2) for a, b in zip(index, index[1:])):
        raise LibertyError(f"{label}: an index does not increase")
    return index_1, index_2, rows


def arc_table(library, cell, output, related, group_kind):
    """The table of one arc with its own indices."""
    pin = library.one("cell", cell).one("pin", output)
    for timing in pin.find("timing"):
        if timing.value("related_pin") == related:
            return fitted(library, timing.one(group_kind), "lu_table_template",
                          f"{cell} {output} {group_kind}")
    raise LibertyError(f"{cell} {output}: no timing from {related}")


def interpolate(index_1, index_2, rows, slew, load):
    """Bilinear value of a table inside its grid; a point outside fails."""
    def bracket(index, value, name):
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{name} {value:g} lies outside the table ({index[0]:g} to {index[-1]:g})")
        for k in range(len(index) - 1):
            if value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0

    i, u = bracket(index_1, slew, "slew")
    j, v = bracket(index_2, load, "load")
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def switching_energy(library, cell, output, related, slew, load):
    """Rise plus fall internal energy of one output at one slew and load, in the library's units."""
    pin = library.one("cell", cell).one("pin", output)
    for group in pin.find("internal_power"):
        if group.value("related_pin") != related:
            continue
        total = 0.0
        for kind in ("rise_power", "fall_power"):
            index_1, index_2, rows = fitted(library, group.one(kind), "power_lut_template",
                                            f"{cell} {output} {kind}")
            total += interpolate(index_1, index_2, rows, slew, load)
        return total
    raise LibertyError(f"{cell} {output}: no internal power from {related}")


def table_value(library, cell, output, related, kind, slew, load):
    """One timing table of an arc at one slew and load."""
    return interpolate(*arc_table(library, cell, output, related, kind), slew, load)


def cell_delay(library, cell, output, related, slew, load):
    """Rise and fall delay and slew of one arc at one slew and load.

    Every table is read at the same slew, which suits a library whose tables
    share one index.
    """
    return {kind: table_value(library, cell, output, related, kind, slew, load)
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def edge_group(pin, group_kind, kind="timing"):
    """The one timing or internal power group of a pin that holds a table kind."""
    found = [g for g in pin.find(kind) if g.find(group_kind)]
    if len(found) != 1:
        raise LibertyError(f"pin {pin.name}: {len(found)} {kind} groups hold {group_kind}")
    return found[0]


def edge_table(library, cell, output, group_kind):
    """The table of one output edge, whichever input it is related to, and that input."""
    pin = library.one("cell", cell).one("pin", output)
    group = edge_group(pin, group_kind)
    table = fitted(library, group.one(group_kind), "lu_table_template",
                   f"{cell} {output} {group_kind}")
    return group.value("related_pin"), table


def row_point(library, cell, output, row, load):
    """Delays, slews and energy of one output on one table row at one load.

    Each table is read at its own index_1 of that row, the slew of the input
    edge that drives it, and the energy is rise plus fall.
    """
    found = {}
    pin = library.one("cell", cell).one("pin", output)
    for kind, sense in (("cell_rise", "rise"), ("rise_transition", "rise"),
                        ("cell_fall", "fall"), ("fall_transition", "fall")):
        related, (index_1, index_2, rows) = edge_table(library, cell, output, kind)
        found[kind] = interpolate(index_1, index_2, rows, index_1[row], load)
        found[f"{sense}_slew"] = index_1[row]
        found[f"{sense}_related"] = related
    found["energy"] = 0.0
    for kind in ("rise_power", "fall_power"):
        group = edge_group(pin, kind, "internal_power")
        index_1, index_2, rows = fitted(library, group.one(kind), "power_lut_template",
                                        f"{cell} {output} {kind}")
        found["energy"] += interpolate(index_1, index_2, rows, index_1[row], load)
    return found
