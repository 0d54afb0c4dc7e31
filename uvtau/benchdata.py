# ==============================================================================
# benchdata.py  readers for ngspice bench output files
# ==============================================================================

import os
import re

import numpy

LISTING_LINE = re.compile(r"^\s*(\d+)\s+:\s(.*)$")
MODEL_TOKEN  = re.compile(r"^\S+:\S+$")
PARAMETER    = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$")
ASSIGNMENT   = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class BenchDataError(ValueError):
    pass


def to_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchDataError(f"{where}: '{text}' is not a number") from None
    if not numpy.isfinite(value):
        raise BenchDataError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            return handle.read()
    except FileNotFoundError:
        raise BenchDataError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise BenchDataError(f"{path}: not a text file") from None


# ---- listing e ---------------------------------------------------------------

def parse_instance(text, where):
    # ngspice pads numbers after '=' and cuts long lines short, so the last
    # parameter is kept only when spaces after it show that it ended.
    complete = text != text.rstrip()
    tokens = re.sub(r"=\s+", "=", text.strip()).split()
    models = [index for index, token in enumerate(tokens) if MODEL_TOKEN.match(token)]
    if not models or models[0] < 2:
        raise BenchDataError(f"{where}: no model after the nodes in '{text.strip()[:80]}'")
    model = models[0]
    parameters = {}
    rest = tokens[model + 1:]
    if rest and (not complete or rest[-1].endswith("=")):
        rest = rest[:-1]
    for token in rest:
        match = PARAMETER.match(token)
        if not match:
            raise BenchDataError(f"{where}: unparsed parameter '{token}'")
        key, value = match.groups()
        try:
            parameters[key] = float(value)
        except ValueError:
            parameters[key] = value
    return {"nodes": tokens[1:model], "model": tokens[model].split(":", 1)[1],
            "parameters": parameters}


def read_listing(path):
    """Device instances of an expanded listing, by full instance name."""
    devices = {}
    seen_title = False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        match = LISTING_LINE.match(line)
        if not match:
            if not seen_title and line.startswith("\t"):
                seen_title = True
                continue
            raise BenchDataError(f"{where}: unparsed listing line '{line[:80]}'")
        text = match.group(2)
        head = text.split(None, 1)[0] if text.strip() else ""
        if not head or head.startswith(".") or head.startswith("*"):
            continue
        # only OSDI (n) and bipolar (q) devices carry a model token
        if head[0] in "nq" and "." in head:
            name = head
            if name in devices:
                raise BenchDataError(f"{where}: instance {name} listed twice")
            devices[name] = parse_instance(text, where)
    if not seen_title:
        raise BenchDataError(f"{path}: no title line, not a listing")
    if not devices:
        raise BenchDataError(f"{path}: no device instances")
    return devices


# ---- show tables -------------------------------------------------------------

def read_show(path):
    """Rows of 'show' tables by the device names as printed (maybe cut short)."""
    devices = {}
    names = None
    models = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if re.match(r"^\s*\S+:\s", line) and fields[0].endswith(":"):
            models += 1
            names = None
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                if name in devices:
                    raise BenchDataError(f"{where}: device {name} shown twice")
                devices[name] = {}
            continue
        if names is None:
            raise BenchDataError(f"{where}: row before any device line '{line.strip()[:80]}'")
        if len(fields) != len(names) + 1:
            raise BenchDataError(f"{where}: {len(fields) - 1} values for {len(names)} devices")
        key = fields[0]
        for name, value in zip(names, fields[1:]):
            devices[name][key] = value if key == "model" else to_float(value, where)
    if not models or not devices:
        raise BenchDataError(f"{path}: no device table")
    return devices


def match_names(shown, full):
    """Full name of each shown name, which may be a cut-short prefix."""
    matches = {}
    for name in shown:
        if name in full:
            matches[name] = name
            continue
        candidates = [candidate for candidate in full if candidate.startswith(name)]
        if len(candidates) != 1:
            state = "ambiguous" if candidates else "missing"
            raise BenchDataError(f"shown device {name} is {state} in the listing")
        matches[name] = candidates[0]
    if len(set(matches.values())) != len(matches):
        raise BenchDataError("two shown devices match one listed device")
    return matches


# ---- print all ---------------------------------------------------------------

def read_print(path):
    """Values of 'print all' at an operating point, by vector name."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            raise BenchDataError(f"{where}: unparsed line '{line.strip()[:80]}'")
        name, value = match.groups()
        if name in values:
            raise BenchDataError(f"{where}: {name} printed twice")
        values[name] = to_float(value, where)
    if not values:
        raise BenchDataError(f"{path}: no values")
    return values


# ---- raw files ---------------------------------------------------------------

def read_raw(path):
    """Vectors of a real ngspice raw file (binary or ascii), by name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise BenchDataError(f"{path}: missing") from None

    # header
    header = {}
    names = []
    offset = 0
    mode = None
    while mode is None:
        end = data.find(b"\n", offset)
        if end < 0:
            raise BenchDataError(f"{path}: header ends early")
        line = data[offset:end].decode("ascii", errors="replace").rstrip("\r")
        offset = end + 1
        if line in ("Binary:", "Values:"):
            mode = line[:-1].lower()
        elif line == "Variables:":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise BenchDataError(f"{path}: variable list ends early")
                fields = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise BenchDataError(f"{path}: bad variable line {' '.join(fields)}")
                names.append(fields[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        else:
            raise BenchDataError(f"{path}: unparsed header line '{line[:80]}'")
    flags = header.get("flags", "").split()
    if "real" not in flags:
        raise BenchDataError(f"{path}: only real data is read, flags are '{header.get('flags')}'")
    try:
        points = int(header["no. points"])
        count = int(header["no. variables"])
    except (KeyError, ValueError):
        raise BenchDataError(f"{path}: header lacks point or variable counts") from None
    if count != len(names) or count == 0 or points == 0:
        raise BenchDataError(f"{path}: {count} variables declared, {len(names)} listed, {points} points")
    if len(set(names)) != len(names):
        raise BenchDataError(f"{path}: a variable is listed twice")

    # values
    if mode == "binary":
        size = points * count * 8
        if len(data) - offset != size:
            raise BenchDataError(f"{path}: {len(data) - offset} bytes of values, {size} expected")
        table = numpy.frombuffer(data, dtype="<f8", count=points * count, offset=offset)
        table = table.reshape(points, count)
    else:
        tokens = data[offset:].decode("ascii", errors="replace").split()
        if len(tokens) != points * (count + 1):
            raise BenchDataError(f"{path}: {len(tokens)} ascii fields, {points * (count + 1)} expected")
        table = numpy.empty((points, count))
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise BenchDataError(f"{path}: point {point} is numbered '{row[0]}'")
            table[point] = [to_float(token.rstrip(","), f"{path}: point {point}") for token in row[1:]]
    if not numpy.all(numpy.isfinite(table)):
        raise BenchDataError(f"{path}: values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


# ---- run folders -------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# A singular matrix that gmin stepping then clears is no failure, but a failed
# source stepping leads to a transient op from the sources' time-zero values.
LOG_ERRORS = ("error", "aborted", "timestep too small", "no convergence",
              "source stepping failed", "transient op failed")


def spice_number(text, strict=False):
    """Value of a SPICE number; strict refuses letters after the scale suffix."""
    tail = "" if strict else "[a-z]*"
    match = re.match(rf"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?{tail}$",
                     text.strip().lower())
    if not match:
        raise BenchDataError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def check_log(path):
    """Raise on any line of an ngspice log that reports a failure."""
    for number, line in enumerate(read_text(path).splitlines(), 1):
        lower = line.lower()
        if lower.startswith("osdi(debug)"):
            continue
        for marker in LOG_ERRORS:
            if marker in lower:
                raise BenchDataError(f"{path}:{number}: ngspice reported '{line.strip()[:100]}'")


def transient_stops(deck):
    """Stop times of the tran lines of a deck, in their order."""
    stops = []
    for line in read_text(deck).splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "tran":
            if len(fields) < 3:
                raise BenchDataError(f"{deck}: tran line without a stop time")
            stops.append(spice_number(fields[2]))
    return stops


def transient_stop(deck):
    """Stop time of the one tran line of a deck."""
    stops = transient_stops(deck)
    if len(stops) != 1:
        raise BenchDataError(f"{deck}: {len(stops)} tran lines, one expected")
    return stops[0]


def check_transient(raw, stop, path):
    time = raw.get("time")
    if time is None:
        raise BenchDataError(f"{path}: no time vector")
    if time[-1] < stop * (1 - 1e-9):
        raise BenchDataError(f"{path}: transient ends at {time[-1]:.4g} s, not at {stop:.4g} s")


def check_log_rescued(path):
    """check_log, except that failed stepping which a transient op then clears
    is no failure. Only for decks whose sources hold their DC values at time
    zero, so that the transient op ramps into the operating point."""
    pending = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        lower = line.lower()
        if lower.startswith("osdi(debug)"):
            continue
        if "source stepping failed" in lower:
            pending = (number, line)
            continue
        if "transient op finished successfully" in lower:
            pending = None
            continue
        if pending and lower.startswith("doing analysis"):
            break
        for marker in LOG_ERRORS:
            if marker in lower:
                raise BenchDataError(f"{path}:{number}: ngspice reported '{line.strip()[:100]}'")
    if pending:
        number, line = pending
        raise BenchDataError(f"{path}:{number}: ngspice reported '{line.strip()[:100]}' "
                             f"and no transient op cleared it")


# ---- signoff run environment -------------------------------------------------

def run_environment():
    """Run folder, corner name, supply and temperature that signoff gives a post script."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchDataError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BenchDataError(str(error)) from None
    return folder, name, vdd, temperature


def run_corner(name, vdd, temperature, root="."):
    """The configuration's corner of that name, refused at another supply or temperature."""
    from uvtau.characterize import config

    found = {c["name"]: c for c in config.corners(config.load(os.path.abspath(root)))}
    if name not in found:
        raise BenchDataError(f"no corner {name}")
    corner = found[name]
    if abs(float(corner["vdd"]) - vdd) > 1e-3 or abs(float(corner["temp"]) - temperature) > 1e-3:
        raise BenchDataError(f"corner {name} is {corner['vdd']} V, {corner['temp']} C, "
                             f"but the run is at {vdd:g} V, {temperature:g} C")
    return corner
