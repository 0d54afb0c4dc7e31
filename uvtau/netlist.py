# ==============================================================================
# netlist.py  simulation netlists from the CDL, kit devices as instances
# ==============================================================================

import argparse
import os
import re
import sys
import textwrap

from uvtau.cells import BLOCKS, NAMES


class NetlistError(RuntimeError):
    pass


COMMAND = "python -m uvtau.netlist"

# ---- kit devices -------------------------------------------------------------

# Model, the CDL element letter, its terminal count and its corner library.
KIT = {
    "sg13_hv_nmos": ("M", 4, "cornerMOShv.lib"),
    "sg13_hv_pmos": ("M", 4, "cornerMOShv.lib"),
    "npn13g2":      ("Q", 4, "cornerHBT.lib"),
    "rppd":         ("R", 3, "cornerRES.lib"),
    "rsil":         ("R", 3, "cornerRES.lib"),
    "cap_cmim":     ("C", 2, "cornerCAP.lib"),
}

NAME = re.compile(r"[A-Za-z_][\w.!#\[\]<>:-]*$")
NODE = re.compile(r"[\w.!#\[\]<>:-]+$")
PARAMETER = re.compile(r"[A-Za-z_]\w*=[^=\s]+$")

# ---- reading -----------------------------------------------------------------


class Cell:
    """One .SUBCKT of a CDL file: ports, body lines and the cells it uses."""

    def __init__(self, name, ports, line):
        self.name, self.ports, self.line = name, ports, line
        self.body = []
        self.used = []
        self.libraries = set()


def statements(path, text):
    """[line number, first word, the other words] of each line, continuations joined.
    A comment or blank line has None as its first word and its text as the rest."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            previous = next((s for s in reversed(found) if s[1] is not None), None)
            if previous is None:
                raise NetlistError(f"{path}:{number}: continuation line with no line to continue")
            previous[2].extend(line[1:].split())
            continue
        if not line or line.startswith("*"):
            found.append([number, None, raw.rstrip()])
        else:
            found.append([number, line.split()[0], line.split()[1:]])
    return found


def split(where, words):
    """Nodes, model and parameters of an element line."""
    nodes = []
    parameters = []
    for word in words:
        if "=" in word:
            if not PARAMETER.match(word):
                raise NetlistError(f"{where}: garbled parameter {word!r}")
            parameters.append(word)
        elif parameters:
            raise NetlistError(f"{where}: {word!r} follows the parameters")
        elif word == "/":
            continue
        elif not NODE.match(word):
            raise NetlistError(f"{where}: garbled word {word!r}")
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise NetlistError(f"{where}: no nodes and model")
    return nodes[:-1], nodes[-1], parameters


def read(path, ports_of):
    """The one .SUBCKT of a CDL file. ports_of gives the ports of a project cell."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such CDL file")
    with open(path) as handle:
        text = handle.read()
    expected = os.path.splitext(os.path.basename(path))[0]
    cell = None
    closed = False
    names = set()
    for number, head, rest in statements(path, text):
        where = f"{path}:{number}"
        if head is None:
            if cell is not None and not closed:
                cell.body.append(rest)
            continue
        keyword = head.lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: a second .SUBCKT")
            if not rest or not NAME.match(rest[0]):
                raise NetlistError(f"{where}: .SUBCKT without a cell name")
            if rest[0] != expected:
                raise NetlistError(f"{where}: .SUBCKT {rest[0]} in the file of {expected}")
            ports = rest[1:]
            if not ports or any(not NODE.match(p) or "=" in p for p in ports):
                raise NetlistError(f"{where}: garbled port list of {rest[0]}")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port of {rest[0]} is listed twice")
            cell = Cell(rest[0], ports, number)
            continue
        if cell is None or closed:
            raise NetlistError(f"{where}: {head} outside .SUBCKT {expected} ... .ENDS")
        if keyword == ".ends":
            if rest and rest != [cell.name]:
                raise NetlistError(f"{where}: .ENDS {' '.join(rest)} closes {cell.name}")
            closed = True
            continue
        if head.startswith("."):
            raise NetlistError(f"{where}: {head} is not read inside a cell")
        if not NAME.match(head):
            raise NetlistError(f"{where}: garbled instance name {head!r}")
        cell.body.append(element(where, head, rest, cell, ports_of))
        instance = cell.body[-1].split()[0].lower()
        if instance in names:
            raise NetlistError(f"{where}: instance {cell.body[-1].split()[0]} is named twice")
        names.add(instance)
    if cell is None:
        last = len(text.splitlines())
        raise NetlistError(f"{path}:{last}: no .SUBCKT {expected} up to the end of the file")
    if not closed:
        raise NetlistError(f"{path}:{cell.line}: .SUBCKT {cell.name} has no .ENDS")
    while cell.body and not cell.body[-1].strip():
        cell.body.pop()
    while cell.body and not cell.body[0].strip():
        cell.body.pop(0)
    return cell


def element(where, head, rest, cell, ports_of):
    """One CDL element as a SPICE line, a kit device becoming an X instance."""
    letter = head[0].upper()
    if letter not in "MQRCX":
        raise NetlistError(f"{where}: element {head} of kind {letter} is not read")
    nodes, model, parameters = split(where, rest)
    kit = KIT.get(model.lower())
    if kit:
        kind, terminals, library = kit
        if letter not in (kind, "X"):
            raise NetlistError(f"{where}: {model} on a {letter} line, where {kind} is expected")
        if len(nodes) != terminals:
            raise NetlistError(f"{where}: {model} takes {terminals} nodes, {head} has {len(nodes)}")
        cell.libraries.add(library)
    elif letter == "X":
        ports = ports_of(model)
        if ports is None:
            raise NetlistError(f"{where}: unknown device model {model}")
        if len(nodes) != len(ports):
            raise NetlistError(f"{where}: {model} has {len(ports)} ports, {head} gives {len(nodes)}")
        if model not in cell.used:
            cell.used.append(model)
    else:
        raise NetlistError(f"{where}: unknown device model {model}")
    name = head if letter == "X" else "X" + head
    return " ".join([name] + nodes + [model] + parameters)


# ---- writing -----------------------------------------------------------------

class Library:
    """The project's CDL folder, each cell read once."""

    def __init__(self, folder="cells"):
        self.folder = folder
        self.cells = {}
        self.reading = []

    def path(self, name):
        return os.path.join(self.folder, f"{name}.cdl")

    def shown(self, name):
        return os.path.join(os.path.basename(os.path.normpath(self.folder)), f"{name}.cdl")

    def ports(self, name):
        if not os.path.isfile(self.path(name)):
            return None
        return self.cell(name).ports

    def cell(self, name):
        if name in self.reading:
            raise NetlistError(f"{self.path(name)}: {name} instantiates itself through "
                               f"{' '.join(self.reading)}")
        if name not in self.cells:
            self.reading.append(name)
            try:
                self.cells[name] = read(self.path(name), self.ports)
            finally:
                self.reading.pop()
        return self.cells[name]

    def below(self, name):
        """Project cells under a cell, each once, in order of first use."""
        found = []
        for used in self.cell(name).used:
            for other in [used] + self.below(used):
                if other not in found:
                    found.append(other)
        return found


def words(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def text(library, name):
    cell = library.cell(name)
    below = library.below(name)
    libraries = set(cell.libraries)
    for other in below:
        libraries |= library.cell(other).libraries
    notes = [f"Written from {library.shown(name)}. Edit the CDL, not this file."]
    if libraries:
        notes.append("Kit devices are X instances of the kit's ngspice subcircuits, which the "
                     f".lib sections of a corner define in {words(sorted(libraries))}.")
    if "cornerMOShv.lib" in libraries:
        notes.append("The MOS models also need the OSDI files that the kit's .spiceinit loads.")
    if below:
        notes.append(f"{name} is followed by the cells it instantiates ({', '.join(below)}), "
                     "as in their own files, so that this file stands alone.")
    rule = "* " + "=" * 78
    lines = [rule, f"* {name}.spice  generated by {COMMAND}", rule]
    for note in notes:
        lines += textwrap.wrap(note, 80, initial_indent="* ", subsequent_indent="* ")
    for other in [name] + below:
        each = library.cell(other)
        lines += ["", f".SUBCKT {each.name} {' '.join(each.ports)}"]
        lines += each.body
        lines.append(f".ENDS {each.name}")
    return "\n".join(lines) + "\n"


def write(names, folder="cells", out="build/spice"):
    library = Library(folder)
    texts = {name: text(library, name) for name in names}
    os.makedirs(out, exist_ok=True)
    written = []
    for name, body in texts.items():
        path = os.path.join(out, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(body)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulation netlists from the CDL")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/spice")
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    try:
        for path in write(args.names or NAMES + BLOCKS, args.cells, args.out):
            print(f"spice  {path}")
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
