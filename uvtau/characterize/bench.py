# ==============================================================================
# bench.py  one ngspice run per cell and corner
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

from uvtau import pex
from uvtau.characterize import config, measure, models
from uvtau.characterize.cells import (AC_HZ, CELLS, CONTROL_HOLD_NS, CONTROL_SLEW_NS, DRIVER,
                                      DRIVER_LOADS_PF, DRIVER_SLEW_NS, LOADS_PF, RAMP_SLEWS_NS,
                                      SETTLE_NS, SLEW_SPREAD, START_NS, THRESHOLDS)


class BenchError(RuntimeError):
    pass


# The 1 Tohm shunts let the operating points of the idle-driver points
# converge at ss, where every gmin and source step failed without them.
OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 rshunt=1e12"

# The driver and the straight ramps each reach the cell's inputs through a
# resistor that is switched between these values from run to run, so that
# both kinds of point share one ngspice process.
CONNECTED_OHM = 0.01
OPEN_OHM = 1e9


def cdl_ports(root, cell):
    try:
        return pex.subckt_ports(os.path.join(root, "cells", f"{cell}.cdl"), cell)
    except pex.PexError as error:
        raise BenchError(str(error)) from None


def points():
    """Driver-stage points in run order: driver load index, load index, input edge."""
    return [(i, j, rising) for i in range(len(DRIVER_LOADS_PF)) for j in range(len(LOADS_PF))
            for rising in (True, False)]


def ramp_points():
    """Straight-ramp points for the pin capacitance: slew index, input edge."""
    return [(k, rising) for k in range(len(RAMP_SLEWS_NS)) for rising in (True, False)]


def ramp_of(slew_ns):
    return slew_ns * 1e-9 / (THRESHOLDS["slew_high"] - THRESHOLDS["slew_low"])


def window(slew_ns):
    start = START_NS * 1e-9
    return start, start + ramp_of(slew_ns) + SETTLE_NS * 1e-9


def pwl(start, ramp, first, last):
    return f"0 {first:.6g} {start:.6g} {first:.6g} {start + ramp:.6g} {last:.6g} 1 {last:.6g}"


# ---- deck --------------------------------------------------------------------

def header(root, cell, corner, netlists):
    texts = []
    for path in netlists:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such netlist")
        with open(path) as handle:
            texts.append(handle.read())
    vdd = float(corner["vdd"])
    lines = [f"* {cell} characterisation at {corner['name']}, {vdd:g} V, {corner['temp']:g} C"]
    lines += models.library_lines(corner, texts)
    lines += [f".temp {corner['temp']}", f".param vdd={vdd}"]
    lines += [f".include {os.path.abspath(p)}" for p in netlists]
    return lines + [OPTIONS]


def instance(root, cell, settings, corner):
    """The cell between its fixture and the measuring sources."""
    spec = CELLS[cell]
    ports = cdl_ports(root, cell)
    nodes = []
    for port in ports:
        if port == "VDD":
            nodes.append("vdd_cell")
        elif port in spec.get("bias", []):
            nodes.append(f"{port.lower()}_cell")
        else:
            nodes.append(port.lower())
    lines = [f"xdut {' '.join(nodes)} {cell}",
             f"vvdd vdd 0 {float(corner['vdd'])}", "vvss vss 0 0",
             "vcell vdd vdd_cell 0"]
    lines += [f"vac_{p.lower()} {p.lower()} {p.lower()}_cell dc 0 ac 0"
              for p in spec.get("bias", [])]
    fixture = (settings.get("fixture") or "").strip()
    if not fixture:
        raise BenchError(f"{cell}: the configuration gives no fixture")
    return lines + fixture.splitlines()


def ac_lines(cell):
    lines = []
    for pin in CELLS[cell].get("bias", []):
        name = pin.lower()
        for other in CELLS[cell]["bias"]:
            lines.append(f"alter @vac_{other.lower()}[acmag] = {1 if other == pin else 0}")
        lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let y_{name} = i(vac_{name}) / v({name}_cell)",
                  f"print imag(y_{name}) > ac_{name}.txt", "destroy all"]
    return lines


def input_levels(settings, cell, pin, vdd):
    levels = settings.get("levels") or {}
    if pin not in levels:
        raise BenchError(f"{cell}: the configuration gives no levels for {pin}")
    return tuple(config.voltage(v, vdd) for v in levels[pin])


def driver_lines(root, data, vdd):
    """The driver stage, its input sources and the capacitors on its outputs.

    The driver's outputs reach the cell's pair through the resistors rdrv_*,
    and its bias pins sit on the fixture's nodes of the same name.
    """
    spec = CELLS[DRIVER]
    (true, complement), = spec["pairs"]
    low, high = input_levels(config.cell_settings(data, DRIVER), DRIVER, true, vdd)
    follows = {source: output for output, source in spec["outputs"].items()}
    nodes = {true: "drv_a", complement: "drv_an", follows[true]: "drv_y",
             follows[complement]: "drv_yn", "VDD": "vdd", "VSS": "vss"}
    nodes.update({pin: pin.lower() for pin in spec.get("bias", [])})
    ports = cdl_ports(root, DRIVER)
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BenchError(f"driver {DRIVER}: no node for port {' '.join(unknown)}")
    start = START_NS * 1e-9
    lines = [f"xdrv {' '.join(nodes[port] for port in ports)} {DRIVER}",
             f"vdrv_a drv_a 0 pwl({pwl(start, 1e-12, low, high)})",
             f"vdrv_an drv_an 0 pwl({pwl(start, 1e-12, high, low)})",
             "cdrv_y drv_y 0 1f", "cdrv_yn drv_yn 0 1f"]
    return lines, (low, high)


def pair_deck(root, cell, corner, netlists):
    """Every grid point of a differential stage in one run, then its bias pins.

    The table points drive the pair from a driver stage, and the pin
    capacitance points drive it with straight ramps.
    """
    spec = CELLS[cell]
    data = config.load(root)
    settings = config.cell_settings(data, cell)
    vdd = float(corner["vdd"])
    (true, complement), = spec["pairs"]
    low, high = input_levels(settings, cell, true, vdd)
    outputs = list(spec["outputs"])
    names = {pin: pin.lower() for pin in (true, complement)}
    columns = ([f"v({names[true]})", f"v({names[complement]})"]
               + [f"v({out.lower()})" for out in outputs]
               + [f"i(v{names[true]})", f"i(v{names[complement]})", "i(vcell)"])

    lines = header(root, cell, corner, netlists) + instance(root, cell, settings, corner)
    driver, driver_levels = driver_lines(root, data, vdd)
    lines += driver
    start = START_NS * 1e-9
    for pin, node, first, last in ((true, "drv_y", low, high), (complement, "drv_yn", high, low)):
        name = names[pin]
        lines += [f"v{name} {name}_ramp 0 pwl({pwl(start, 1e-12, first, last)})",
                  f"rramp_{name} {name}_ramp {name} {OPEN_OHM:g}",
                  f"rdrv_{name} {node} {name} {CONNECTED_OHM:g}"]
    lines += [f"cload_{out.lower()} {out.lower()} 0 1f" for out in outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set num_threads=1"]

    def connect(driven):
        on, off = (CONNECTED_OHM, OPEN_OHM) if driven else (OPEN_OHM, CONNECTED_OHM)
        return [f"alter {kind}_{names[pin]} = {value:g}"
                for pin in (true, complement) for kind, value in (("rdrv", on), ("rramp", off))]

    def loads(picofarad):
        return [f"alter cload_{out.lower()} = {picofarad * 1e-12:.6g}" for out in outputs]

    def point(name, stop):
        return [f"tran 1e-12 {stop + 20e-12:.6g} 0 1e-12",
                f"wrdata {name}.txt {' '.join(columns)}", "destroy all"]

    lines += connect(True)
    ramp = ramp_of(DRIVER_SLEW_NS)
    _, stop = window(DRIVER_SLEW_NS)
    for index, (i, j, rising) in enumerate(points()):
        first, last = driver_levels if rising else driver_levels[::-1]
        lines += [f"alter @vdrv_a[pwl] = [ {pwl(start, ramp, first, last)} ]",
                  f"alter @vdrv_an[pwl] = [ {pwl(start, ramp, last, first)} ]",
                  f"alter cdrv_y = {DRIVER_LOADS_PF[i] * 1e-12:.6g}",
                  f"alter cdrv_yn = {DRIVER_LOADS_PF[i] * 1e-12:.6g}"]
        lines += loads(LOADS_PF[j]) + point(f"point{index}", stop)

    # The idle driver is held still, because its edges would reach the cell
    # through the shared bias nodes.
    lines += connect(False) + loads(LOADS_PF[0])
    lines += [f"alter @vdrv_a[pwl] = [ {pwl(start, 1e-12, driver_levels[0], driver_levels[0])} ]",
              f"alter @vdrv_an[pwl] = [ {pwl(start, 1e-12, driver_levels[1], driver_levels[1])} ]"]
    for index, (k, rising) in enumerate(ramp_points()):
        _, stop = window(RAMP_SLEWS_NS[k])
        first, last = (low, high) if rising else (high, low)
        ramp = ramp_of(RAMP_SLEWS_NS[k])
        lines += [f"alter @v{names[true]}[pwl] = [ {pwl(start, ramp, first, last)} ]",
                  f"alter @v{names[complement]}[pwl] = [ {pwl(start, ramp, last, first)} ]"]
        lines += point(f"ramp{index}", stop)
    lines += ac_lines(cell) + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"levels": (low, high), "columns": columns}


def bias_deck(root, cell, corner, netlists):
    """Control inputs switched both ways, then the bias pins."""
    spec = CELLS[cell]
    settings = config.cell_settings(config.load(root), cell)
    vdd = float(corner["vdd"])
    lines = header(root, cell, corner, netlists) + instance(root, cell, settings, corner)
    start = START_NS * 1e-9
    ramp = CONTROL_SLEW_NS * 1e-9 / (THRESHOLDS["slew_high"] - THRESHOLDS["slew_low"])
    hold = CONTROL_HOLD_NS * 1e-9
    control, = spec["controls"]
    name = control.lower()
    lines.append(f"v{name} {name} 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd:g} "
                 f"{start + hold:.6g} {vdd:g} {start + hold + ramp:.6g} 0 1 0)")
    columns = [f"v({name})", f"i(v{name})", "i(vcell)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set num_threads=1",
              f"tran 10e-12 {start + 2 * hold + 20e-12:.6g} 0 10e-12",
              f"wrdata control.txt {' '.join(columns)}", "destroy all"]
    lines += ac_lines(cell) + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"columns": columns, "ramp": ramp, "hold": hold}


# ---- run ---------------------------------------------------------------------

def run(root, cell, corner, netlists, folder):
    """Simulate one cell at one corner in one ngspice process and read its figures."""
    kind = CELLS[cell]["kind"]
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    make = pair_deck if kind == "pair" else bias_deck
    text, plan = make(root, cell, corner, netlists)
    kit = os.path.join(models.pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(kit) as handle:
        init = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init + "\nset num_threads=1\n")
    with open(os.path.join(folder, "char.sp"), "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", PDK_ROOT=models.pdk_root())
    with open(os.path.join(folder, "char.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "char.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "char.log")) as handle:
        errors = [line.strip() for line in handle if re.match(r"\s*error", line, re.I)]
    if status != 0 or errors:
        first = errors[0] if errors else f"exit status {status}"
        raise BenchError(f"{cell} at {corner['name']}: ngspice failed: {first} "
                         f"(see {folder}/char.log)")
    result = (collect_pair if kind == "pair" else collect_bias)(cell, corner, folder, plan)
    result["bias"] = bias_capacitance(cell, folder)
    return result


def bias_capacitance(cell, folder):
    found = {}
    for pin in CELLS[cell].get("bias", []):
        path = os.path.join(folder, f"ac_{pin.lower()}.txt")
        if not os.path.isfile(path):
            raise BenchError(f"{path}: the AC run of {pin} wrote nothing")
        with open(path) as handle:
            match = re.search(r"=\s*([-+0-9.eE]+)\s*$", handle.read().strip())
        if not match:
            raise BenchError(f"{path}: no value of the {pin} admittance")
        found[pin] = float(match.group(1)) / (2 * math.pi * AC_HZ)
        if found[pin] < 0:
            raise BenchError(f"{cell} {pin}: negative capacitance {found[pin]:.3g} F")
    return found


def waveform(path, columns):
    data = measure.read_wrdata(path, columns)
    names = ["time"] + [c.replace("(", "").replace(")", "") for c in columns]
    return dict(zip(names, data.values()))


def row_index(slews, label):
    """Index of each table row: the mean of the input slews measured across its loads.

    A row whose slews spread by more than SLEW_SPREAD of its mean fails, and
    so does a row whose slews do not all lie above those of the row before.
    """
    index = []
    for row, values in enumerate(slews):
        mean = sum(values) / len(values)
        if mean <= 0:
            raise BenchError(f"{label}, row {row}: mean input slew {mean * 1e12:.3g} ps")
        spread = (max(values) - min(values)) / mean
        if spread > SLEW_SPREAD:
            raise BenchError(f"{label}, row {row}: input slews {min(values) * 1e12:.2f} to "
                             f"{max(values) * 1e12:.2f} ps spread by {spread * 100:.2f} % of "
                             f"their mean, over {SLEW_SPREAD * 100:g} %")
        if row and min(values) <= max(slews[row - 1]):
            raise BenchError(f"{label}, row {row}: input slews from {min(values) * 1e12:.2f} ps "
                             f"overlap row {row - 1}, up to {max(slews[row - 1]) * 1e12:.2f} ps")
        index.append(mean)
    return index


def collect_pair(cell, corner, folder, plan):
    """Tables of one differential stage from the waveforms of its run.

    Each arc is timed from its related input's falling edge, and its table
    row is indexed by that edge's slew.
    """
    spec = CELLS[cell]
    vdd = float(corner["vdd"])
    shape = (len(DRIVER_LOADS_PF), len(LOADS_PF))

    def empty():
        return [[None] * shape[1] for _ in range(shape[0])]

    arcs = [tuple(arc) for arc in spec["arcs"]]
    tables = {(arc, kind): empty() for arc in arcs for kind in ("delay", "slew", "energy")}
    slews = {arc: empty() for arc in arcs}
    (true, complement), = spec["pairs"]
    static = {}

    start, stop = window(DRIVER_SLEW_NS)
    for index, (i, j, rising) in enumerate(points()):
        path = os.path.join(folder, f"point{index}.txt")
        wave = waveform(path, plan["columns"])
        time = wave["time"]
        if time[-1] < stop:
            raise BenchError(f"{path}: the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
        power = vdd * wave["ivcell"]
        before = measure.settled(time, power, start)
        static.setdefault(f"{true}={0 if rising else 1}", before)
        energy = measure.integral(time, power - before, start, stop)
        falling = complement if rising else true
        for arc in arcs:
            source, output, sense = arc
            if source != falling:
                continue
            label = f"{cell} at {corner['name']}, point {index}: {source} to {output}"
            try:
                result = measure.driven_edge(time, wave["v" + source.lower()],
                                             wave["v" + output.lower()], start, stop, THRESHOLDS)
            except measure.MeasureError as error:
                raise BenchError(f"{label}: {error}") from None
            if result["input_rising"]:
                raise BenchError(f"{label}: the related input rose where it should fall")
            if result["rising"] != (sense == "rise"):
                raise BenchError(f"{label}: the output moved against its arc")
            tables[(arc, "delay")][i][j] = result["delay"]
            tables[(arc, "slew")][i][j] = result["slew"]
            tables[(arc, "energy")][i][j] = energy
            slews[arc][i][j] = result["input_slew"]
    missing = [key for key, table in list(tables.items()) + list(slews.items())
               if any(value is None for row in table for value in row)]
    if missing:
        raise BenchError(f"{cell} at {corner['name']}: {len(missing)} tables incomplete")
    index = {arc: row_index(slews[arc], f"{cell} at {corner['name']}, {arc[0]} to {arc[1]}")
             for arc in arcs}
    return {"tables": tables, "index": index, "input_slews": slews,
            "capacitance": ramp_capacitance(cell, folder, plan), "leakage": static}


def ramp_capacitance(cell, folder, plan):
    """Charge over swing of each input of the pair under straight ramps."""
    (true, complement), = CELLS[cell]["pairs"]
    low, high = plan["levels"]
    moved = high - low
    charges = {true: [], complement: []}
    for index, (k, rising) in enumerate(ramp_points()):
        start, stop = window(RAMP_SLEWS_NS[k])
        path = os.path.join(folder, f"ramp{index}.txt")
        wave = waveform(path, plan["columns"])
        time = wave["time"]
        if time[-1] < stop:
            raise BenchError(f"{path}: the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
        switch = start + ramp_of(RAMP_SLEWS_NS[k]) / 2
        for name, sign in ((true, 1 if rising else -1), (complement, -1 if rising else 1)):
            charge = -measure.step_charge(time, wave[f"iv{name.lower()}"], switch, start, stop)
            charges[name].append(charge / (sign * moved))
    return {name: sum(values) / len(values) for name, values in charges.items()}


def collect_bias(cell, corner, folder, plan):
    """Control pin capacitance and supply power in both control states."""
    spec = CELLS[cell]
    vdd = float(corner["vdd"])
    control, = spec["controls"]
    name = control.lower()
    wave = waveform(os.path.join(folder, "control.txt"), plan["columns"])
    time = wave["time"]
    start = START_NS * 1e-9
    ramp, hold = plan["ramp"], plan["hold"]
    if time[-1] < start + 2 * hold:
        raise BenchError(f"{cell} at {corner['name']}: the control run ended at {time[-1]:.4g} s")
    power = vdd * wave["ivcell"]
    static = {f"{control}=0": measure.settled(time, power, start),
              f"{control}=1": measure.settled(time, power, start + hold)}
    charges = []
    for begin, end, sign in ((start, start + hold, 1), (start + hold, start + 2 * hold, -1)):
        switch = begin + ramp / 2
        charge = -measure.step_charge(time, wave[f"iv{name}"], switch, begin, end)
        charges.append(charge / (sign * vdd))
    return {"capacitance": {control: sum(charges) / len(charges)}, "leakage": static}
