# ==============================================================================
# line_dlye_x1.py  DLYE_X1 line delay against the OpenSTA path
# ==============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata  # noqa: E402
from uvtau.characterize import config, liberty  # noqa: E402

CELL      = "DLYE_X1"
TABLE     = "line.txt"
RUN_LOG   = "run.log"
LIB_DIR   = "lib"
STA       = "sta"
STA_DIR   = "sta"
DIGITS    = 6

# Stage k drives net k, so stages 2 to 7 run from net 1 to net 7. Stage 8 is
# the load of stage 7 and stage 0 drives the line.
STAGES    = range(2, 8)
NETS      = range(1, 8)
OUTPUTS   = range(1, 9)
LINES     = ("next", "max")

# Every arc of the Liberty is driven by a falling input, so a path falls
# along one rail through stages 2 to 6 and ends on either output of stage 7.
# name, input pin, output pin, rail of the falling chain, deck edge, output rises
EDGES = (
    ("a_y_fall",   "A",  "Y",  "y",  2, False),
    ("an_yn_fall", "AN", "YN", "yn", 1, False),
    ("an_y_rise",  "AN", "Y",  "yn", 1, True),
    ("a_yn_rise",  "A",  "YN", "y",  2, True),
)
NEXT_INPUT = {"Y": "A", "YN": "AN"}
RAIL = {"Y": "y", "YN": "yn"}

THRESHOLD_KEYS = {
    "threshold_delay": ("input_threshold_pct_rise", "input_threshold_pct_fall",
                        "output_threshold_pct_rise", "output_threshold_pct_fall"),
    "threshold_low":   ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
    "threshold_high":  ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
}

# An edge must move a net by at least STEP_FLOOR, so that a stuck line is
# never timed. Deck capacitors must equal the Liberty values within
# LOAD_TOLERANCE, a tenth of the last printed Liberty digit.
STEP_FLOOR     = 0.1
LOAD_TOLERANCE = 1e-18


class LineError(ValueError):
    pass


def tagged(path, action, *arguments):
    try:
        return action(*arguments)
    except (liberty.LibertyError, config.ConfigError, benchdata.BenchDataError) as error:
        message = str(error)
        raise LineError(message if message.startswith(path) else f"{path}: {message}") from None


# ---- measurement table -------------------------------------------------------

def value(table, name, where):
    if name not in table:
        raise LineError(f"{where}: no measurement {name}")
    return table[name]


def capacitor(net):
    return f"@cmax_{net}[capacitance]"


def net_edge(table, line, net, edge, where):
    """Time at the delay threshold, slew and sense of one net on one edge."""
    node = f"{line}_{net}"
    before = value(table, f"{node}_e{edge}_before", where)
    after = value(table, f"{node}_e{edge}_after", where)
    low, middle, high = (value(table, f"{node}_e{edge}_{point}", where)
                         for point in ("low", "delay", "high"))
    start = value(table, "edge_first" if edge == 1 else "edge_second", where)
    stop = value(table, "edge_second" if edge == 1 else "stop", where)
    if abs(after - before) < STEP_FLOOR:
        raise LineError(f"{where}: {node} moves by {(after - before) * 1e3:.3g} mV on edge {edge}, "
                        f"at least {STEP_FLOOR * 1e3:g} mV needed")
    if not start < low < middle < high < stop:
        raise LineError(f"{where}: {node} crosses its thresholds at {low:.6g}, {middle:.6g} and "
                        f"{high:.6g} s on edge {edge}, not in that order between {start:.6g} and {stop:.6g} s")
    return {"time": middle, "slew": high - low, "rising": after > before}


def check_thresholds(table, library, where):
    for name, keys in THRESHOLD_KEYS.items():
        deck = value(table, name, where)
        for key in keys:
            try:
                percent = float(library.value(key))
            except ValueError:
                raise LineError(f"Liberty {key} {library.value(key)!r} is not a number") from None
            if abs(deck - percent / 100) > 1e-9:
                raise LineError(f"{where}: {name} is {deck:g}, but the Liberty {key} is {percent:g} %")


def check_units(library):
    time_unit = library.value("time_unit")
    load_unit = [word.lower() for word in library.value("capacitive_load_unit")]
    if time_unit != "1ns" or load_unit != ["1", "pf"]:
        raise LineError(f"Liberty units are {time_unit} and {' '.join(load_unit)}, 1ns and 1 pf expected")


def pin_number(library, pin, key):
    group = library.one("cell", CELL).one("pin", pin)
    text = group.value(key)
    try:
        return float(text) * 1e-12
    except ValueError:
        raise LineError(f"{CELL} pin {pin}: {key} {text!r} is not a number") from None


def check_loads(table, library, where):
    """Capacitors of line max against max_capacitance less the next input."""
    loads = {}
    for output, source in NEXT_INPUT.items():
        expected = pin_number(library, output, "max_capacitance") - pin_number(library, source, "capacitance")
        for index in OUTPUTS:
            net = f"{output.lower()}{index}"
            deck = value(table, capacitor(net), where)
            if abs(deck - expected) > LOAD_TOLERANCE:
                raise LineError(f"{where}: cmax_{net} is {deck * 1e15:.4g} fF, but the Liberty gives "
                                f"{CELL} {output} max_capacitance less {source} capacitance, "
                                f"{expected * 1e15:.4g} fF")
            loads[net] = deck
    return loads


def line_edges(table, where):
    """Stage delays and the falling input slew of stage 2, per line and edge."""
    found = {}
    for line in LINES:
        for name, _, output, chain, edge, rising in EDGES:
            nets = {index: net_edge(table, line, f"{chain}{index}", edge, where)
                    for index in NETS[:-1]}
            nets[NETS[-1]] = net_edge(table, line, f"{RAIL[output]}{NETS[-1]}", edge, where)
            expected = {index: index == NETS[-1] and rising for index in NETS}
            wrong = [index for index, result in nets.items() if result["rising"] != expected[index]]
            if wrong:
                net = RAIL[output] if wrong[0] == NETS[-1] else chain
                raise LineError(f"{where}: {line}_{net}{wrong[0]} goes the wrong way on edge {edge}")
            delays = {stage: nets[stage]["time"] - nets[stage - 1]["time"] for stage in STAGES}
            found[(line, name)] = {"delays": delays, "slew": nets[STAGES[0] - 1]["slew"],
                                   "line": nets[STAGES[-1]]["time"] - nets[STAGES[0] - 1]["time"]}
    return found


# ---- OpenSTA -----------------------------------------------------------------

def net_name(prefix, stage):
    """Verilog net driven by a stage: ports at both ends of stages 2 to 7."""
    if stage == STAGES[0] - 1:
        return "a" if prefix == "y" else "an"
    return prefix if stage == STAGES[-1] else f"{prefix}{stage}"


def netlist():
    """Stages 2 to 7 between ports, and stage 8 as the load of the last net."""
    inner = [net_name(prefix, stage) for prefix in ("y", "yn") for stage in STAGES[:-1]]
    lines = ["module line (a, an, vbn, vbp, y, yn);", "  input a, an, vbn, vbp;",
             "  output y, yn;", f"  wire {', '.join(inner)};"]
    for stage in list(STAGES) + [STAGES[-1] + 1]:
        if stage in STAGES:
            outputs = f".Y({net_name('y', stage)}), .YN({net_name('yn', stage)})"
        else:
            outputs = ".Y(), .YN()"
        lines.append(f"  {CELL} u{stage} (.A({net_name('y', stage - 1)}), "
                     f".AN({net_name('yn', stage - 1)}), .VBN(vbn), .VBP(vbp), {outputs});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def script(lib_path, edges, loads):
    """Tcl for both lines: input slews and wire loads, then every path."""
    lines = [f"read_liberty {os.path.abspath(lib_path)}", "read_verilog line.v", "link_design line"]
    for line in LINES:
        for prefix in ("y", "yn"):
            for stage in STAGES:
                wire = loads[f"{prefix}{stage}"] if line == "max" else 0.0
                lines.append(f"set_load {wire * 1e12:.8f} [get_nets {net_name(prefix, stage)}]")
        for name, source, _, _, _, rising in EDGES:
            if rising:
                continue
            slew = edges[(line, name)]["slew"]
            lines.append(f"set_input_transition -fall {slew * 1e9:.8f} [get_ports {source.lower()}]")
        for name, source, output, _, _, rising in EDGES:
            sense = "-rise_to" if rising else "-fall_to"
            lines += [f'puts "@@ {line} {name}"',
                      f"report_checks -unconstrained -fall_from [get_ports {source.lower()}] "
                      f"{sense} [get_ports {output.lower()}] -format full -fields {{slew cap}} "
                      f"-digits {DIGITS}"]
    return "\n".join(lines) + "\n"


def run_sta(folder, lib_path, edges, loads):
    run_dir = os.path.join(folder, STA_DIR)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "line.v"), "w") as handle:
        handle.write(netlist())
    with open(os.path.join(run_dir, "line.tcl"), "w") as handle:
        handle.write(script(lib_path, edges, loads))
    log = os.path.join(run_dir, "sta.log")
    try:
        with open(log, "w") as handle:
            status = subprocess.run([STA, "-no_init", "-no_splash", "-threads", "1", "-exit",
                                     "line.tcl"], cwd=run_dir, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise LineError(f"{STA} is not on PATH") from None
    if status != 0:
        raise LineError(f"{log}: {STA} exited with status {status}")
    return log


ROW    = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(\S.*?)\s*$")
ARRIVE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
RULE   = re.compile(r"^-{20,}$")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")


def parse_path(lines, source, output, chain, rising, where):
    """Stage delays and arrival of one full path report.

    The path falls from its input port along the chain's pin of every stage
    but the last, whose output pin ends it.
    """
    expected = [f"Startpoint: {source} (input port)", f"Endpoint: {output} (output port)",
                "Path Group: unconstrained", "Path Type: max"]
    text = [line.rstrip() for line in lines]
    while text and not text[-1]:
        text.pop()
    while text and not text[0]:
        text.pop(0)
    if text[:4] != expected:
        raise LineError(f"{where}: the report does not start with {' / '.join(expected)}")
    body = text[4:]
    if (len(body) < 6 or body[0] or not HEADER.match(body[1]) or not RULE.match(body[2])
            or not RULE.match(body[-2]) or body[-1] != "(Path is unconstrained)"):
        raise LineError(f"{where}: the path table is not framed as a full report")
    end = "^" if rising else "v"
    rows = body[3:-2]
    arrival = ARRIVE.match(rows[-1]) if rows else None
    if not arrival:
        raise LineError(f"{where}: no data arrival time")
    delays, slews, total = {}, {}, 0.0
    for row in rows[:-1]:
        match = ROW.match(row)
        if not match:
            raise LineError(f"{where}: unparsed report line '{row.strip()[:80]}'")
        numbers = [float(word) for word in match.group(1).split()]
        description = match.group(3)
        delay = numbers[-2]
        total += delay
        pin = re.fullmatch(rf"u(\d+)/(\w+) \({CELL}\)", description)
        if pin:
            stage = int(pin.group(1))
            last = stage == STAGES[-1]
            if pin.group(2) != (output if last else chain).upper():
                raise LineError(f"{where}: the path leaves stage {stage} on {pin.group(2)}")
            mark = end if last else "v"
            delays[stage] = delay * 1e-9
            slews[stage] = numbers[-3] * 1e-9
        elif description == f"{output} (out)":
            mark = end
        elif description in ("input external delay", f"{source} (in)"):
            mark = "v"
        else:
            raise LineError(f"{where}: unexpected report line '{row.strip()[:80]}'")
        if match.group(2) != mark:
            raise LineError(f"{where}: {description} switches the other way")
        if not pin and delay != 0:
            raise LineError(f"{where}: {description} adds {delay:g} ns")
    if sorted(delays) != list(STAGES):
        raise LineError(f"{where}: the path passes stages {sorted(delays)}, not {list(STAGES)}")
    arrive = float(arrival.group(1))
    if abs(arrive - total) > len(rows) * 10 ** -DIGITS:
        raise LineError(f"{where}: arrival {arrive:g} ns is not the sum {total:g} ns of its delays")
    return {"delays": delays, "slews": slews, "arrival": arrive * 1e-9}


def read_sta(path):
    """Every path report of the log, by line and edge."""
    text = tagged(path, benchdata.read_text, path)
    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*(warning|error)\b", line, re.I):
            raise LineError(f"{path}:{number}: {STA} reported '{line.strip()[:100]}'")
        marker = re.fullmatch(r"@@ (\w+) (\w+)", line.strip())
        if marker:
            current = marker.groups()
            if current in sections:
                raise LineError(f"{path}:{number}: report {' '.join(current)} given twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise LineError(f"{path}:{number}: unparsed line '{line.strip()[:80]}'")
        else:
            sections[current].append(line)
    paths = {}
    for line in LINES:
        for name, source, output, chain, _, rising in EDGES:
            if (line, name) not in sections:
                raise LineError(f"{path}: no report of {line} {name}")
            paths[(line, name)] = parse_path(sections.pop((line, name)), source.lower(),
                                             output.lower(), chain, rising, f"{path}: {line} {name}")
    if sections:
        raise LineError(f"{path}: unexpected reports {sorted(sections)}")
    return paths


# ---- figures -----------------------------------------------------------------

def compare(edges, paths):
    figures = {}
    worst = None
    for line in LINES:
        for name, *_ in EDGES:
            measured, timed = edges[(line, name)], paths[(line, name)]
            key = f"{line}_{name}"
            for stage in STAGES:
                figures[f"{key}_stage{stage}_ps"] = measured["delays"][stage] * 1e12
            figures[f"{key}_slew_ps"] = measured["slew"] * 1e12
            figures[f"{key}_line_ps"] = measured["line"] * 1e12
            figures[f"{key}_sta_ps"] = timed["arrival"] * 1e12
            if not measured["line"] > 0:
                raise LineError(f"{key}: the line delay is {measured['line'] * 1e12:.4g} ps")
            error = 100 * abs(measured["line"] - timed["arrival"]) / measured["line"]
            figures[f"{key}_error_pct"] = error
            worst = error if worst is None else max(worst, error)
    figures["error_pct"] = worst
    return figures


def measure(folder, corner, sta=run_sta, lib_dir=LIB_DIR):
    benchdata.check_log(os.path.join(folder, RUN_LOG))
    where = os.path.join(folder, TABLE)
    table = tagged(where, benchdata.read_print, where)

    lib_path = os.path.join(lib_dir, liberty.file_name(corner))
    library = tagged(lib_path, liberty.read, lib_path)
    tagged(lib_path, check_units, library)
    tagged(lib_path, check_thresholds, table, library, where)
    loads = tagged(lib_path, check_loads, table, library, where)

    edges = line_edges(table, where)
    paths = read_sta(sta(folder, lib_path, edges, loads))
    figures = {"load_y_ff": loads["y1"] * 1e15, "load_yn_ff": loads["yn1"] * 1e15}
    figures.update(compare(edges, paths))
    return figures


# ---- environment -------------------------------------------------------------

def environment():
    return tagged("environment", benchdata.run_environment)


def corner_of(name, vdd, temperature):
    return tagged(config.CONFIG, benchdata.run_corner, name, vdd, temperature)


# ---- main --------------------------------------------------------------------

def main():
    try:
        folder, name, vdd, temperature = environment()
        figures = measure(folder, corner_of(name, vdd, temperature))
    except (LineError, benchdata.BenchDataError) as error:
        print(f"line_dlye_x1: {error}", file=sys.stderr)
        return 1
    for figure, number in figures.items():
        print(f"{figure} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
