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
from uvtau.characterize.cells import (AC_HZ, CELLS, CONTROL_HOLD_NS, CONTROL_SLEW_NS,
                                      LOADS_PF, SETTLE_NS, SLEWS_NS, START_NS, THRESHOLDS)


class BenchError(RuntimeError):
    pass


OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12"


def cdl_ports(root, cell):
    try:
        return pex.subckt_ports(os.path.join(root, "cells", f"{cell}.cdl"), cell)
    except pex.PexError as error:
        raise BenchError(str(error)) from None


def points():
    """Grid points in run order: slew index, load index, input edge."""
    return [(i, j, rising) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))
            for rising in (True, False)]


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


def pair_deck(root, cell, corner, netlists):
    """Every grid point of a differential stage in one run, then its bias pins."""
    spec = CELLS[cell]
    settings = config.cell_settings(config.load(root), cell)
    vdd = float(corner["vdd"])
    (true, complement), = spec["pairs"]
    levels = settings.get("levels") or {}
    if true not in levels:
        raise BenchError(f"{cell}: the configuration gives no levels for {true}")
    low, high = (config.voltage(v, vdd) for v in levels[true])
    outputs = [out for _, out in spec["arcs"]]
    columns = ([f"v({true.lower()})", f"v({complement.lower()})"]
               + [f"v({out.lower()})" for out in outputs]
               + [f"i(v{true.lower()})", f"i(v{complement.lower()})", "i(vcell)"])

    lines = header(root, cell, corner, netlists) + instance(root, cell, settings, corner)
    start = START_NS * 1e-9
    lines += [f"v{true.lower()} {true.lower()} 0 pwl({pwl(start, 1e-12, low, high)})",
              f"v{complement.lower()} {complement.lower()} 0 pwl({pwl(start, 1e-12, high, low)})"]
    lines += [f"cload_{out.lower()} {out.lower()} 0 1f" for out in outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set num_threads=1"]
    for index, (i, j, rising) in enumerate(points()):
        begin, stop = window(SLEWS_NS[i])
        first, last = (low, high) if rising else (high, low)
        ramp = ramp_of(SLEWS_NS[i])
        lines.append(f"alter @v{true.lower()}[pwl] = [ {pwl(begin, ramp, first, last)} ]")
        lines.append(f"alter @v{complement.lower()}[pwl] = [ {pwl(begin, ramp, last, first)} ]")
        for out in outputs:
            lines.append(f"alter cload_{out.lower()} = {LOADS_PF[j] * 1e-12:.6g}")
        lines.append(f"tran 1e-12 {stop + 20e-12:.6g} 0 1e-12")
        lines.append(f"wrdata point{index}.txt {' '.join(columns)}")
        lines.append("destroy all")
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


def collect_pair(cell, corner, folder, plan):
    """Tables of one differential stage from the waveforms of its run."""
    spec = CELLS[cell]
    vdd = float(corner["vdd"])
    levels = plan["levels"]
    shape = (len(SLEWS_NS), len(LOADS_PF))
    tables = {(arc, kind, sense): [[None] * shape[1] for _ in range(shape[0])]
              for arc in spec["arcs"] for kind in ("delay", "slew", "energy")
              for sense in ("rise", "fall")}
    (true, complement), = spec["pairs"]
    charges = {true: [], complement: []}
    static = {}

    for index, (i, j, rising) in enumerate(points()):
        start, stop = window(SLEWS_NS[i])
        path = os.path.join(folder, f"point{index}.txt")
        wave = waveform(path, plan["columns"])
        time = wave["time"]
        if time[-1] < stop:
            raise BenchError(f"{path}: the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
        power = vdd * wave["ivcell"]
        before = measure.settled(time, power, start)
        static.setdefault(f"{true}={0 if rising else 1}", before)
        energy = measure.integral(time, power - before, start, stop)
        for source, output in spec["arcs"]:
            try:
                result = measure.edge(time, wave["v" + source.lower()],
                                      wave["v" + output.lower()], levels, start, stop,
                                      THRESHOLDS)
            except measure.MeasureError as error:
                raise BenchError(f"{cell} at {corner['name']}, point {index}: "
                                 f"{source} to {output}: {error}") from None
            sense = "rise" if result["rising"] else "fall"
            tables[((source, output), "delay", sense)][i][j] = result["delay"]
            tables[((source, output), "slew", sense)][i][j] = result["slew"]
            tables[((source, output), "energy", sense)][i][j] = energy
            switch = result["t_input"]
        if j == 0:
            moved = levels[1] - levels[0]
            for name, sign in ((true, 1 if rising else -1), (complement, -1 if rising else 1)):
                charge = -measure.step_charge(time, wave[f"iv{name.lower()}"], switch, start, stop)
                charges[name].append(charge / (sign * moved))
    missing = [key for key, table in tables.items()
               if any(value is None for row in table for value in row)]
    if missing:
        raise BenchError(f"{cell} at {corner['name']}: {len(missing)} tables incomplete")
    capacitance = {name: sum(values) / len(values) for name, values in charges.items()}
    return {"tables": tables, "capacitance": capacitance, "leakage": static}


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
