# ==============================================================================
# headroom.py  npn and hv MOS headroom rules of the library
# ==============================================================================

import os
import re
import subprocess

import numpy

from uvtau import benchdata

# ---- limits ------------------------------------------------------------------

# figure                 bound  limit  unit  judged
RULES = {
    "vce_settled_max":   ("max",  1.6,  "V", "settled npn above 10 % of its branch"),
    "vce_transient_max": ("max",  2.0,  "V", "npn above 10 % of its branch in a transient"),
    "ib_ratio_min":      ("min", -0.01, "",  "static base over collector current, same npn"),
    "vbc_max":           ("max",  0.4,  "V", "conducting npn, settled and transient"),
    "vcb_max":           ("max",  3.8,  "V", "any npn, settled and transient"),
    "thermal_rise_max":  ("max", 20.0,  "K", "npn thermal node, settled"),
    "tail_margin_min":   ("min",  0.15, "V", "hv NMOS tail Vds - Vdsat, settled"),
    "tail_margin_crossing_min": ("min", 0.15, "V", "hv NMOS tail Vds - Vdsat, inputs at their crossing"),
    "mos_vgs_max":       ("max",  3.3,  "V", "any hv MOS |Vgs|, settled and transient"),
    "mos_vgd_max":       ("max",  3.3,  "V", "any hv MOS |Vgd|, settled and transient"),
}

# rules judged only where a bench holds its inputs at their crossing
CROSSING_RULES = ("tail_margin_crossing_min",)

# rules that a transient alone can judge
TRANSIENT_RULES = ("vce_transient_max", "ib_ratio_min", "vbc_max", "vcb_max",
                   "mos_vgs_max", "mos_vgd_max")

BRANCH_FRACTION = 0.10
# Values are judged at a microvolt (and a millionth of a ratio) so that solver
# noise on a node held exactly at a limit does not count as a breach.
RESOLUTION = 1e-6
# A device that carries less than this is never taken as conducting, so a
# device with no settled current is still judged once it carries current.
CONDUCTING_FLOOR = 1e-6

NPN_MODELS = ("npn13g2",)
MOS_MODELS = {"sg13g2_hv_nmos": "nmos", "sg13g2_hv_pmos": "pmos"}


class HeadroomError(ValueError):
    pass


# ---- devices -----------------------------------------------------------------

def cell_devices(listing, cells):
    """npn and hv MOS inside the given cell instances, with their terminals."""
    npn = {}
    mos = {}
    for name, device in listing.items():
        parts = name.split(".")
        if len(parts) < 3 or parts[1] not in cells:
            continue
        model = device["model"]
        nodes = device["nodes"]
        if model.startswith(NPN_MODELS):
            if len(nodes) != 5:
                raise HeadroomError(f"{name}: {len(nodes)} nodes, npn needs c b e s t")
            npn[name] = dict(zip(("c", "b", "e", "s", "t"), nodes))
            continue
        for prefix, kind in MOS_MODELS.items():
            if model.startswith(prefix):
                if len(nodes) != 4:
                    raise HeadroomError(f"{name}: {len(nodes)} nodes, MOS needs d g s b")
                mos[name] = dict(zip(("d", "g", "s", "b"), nodes), kind=kind)
    if not npn and not mos:
        raise HeadroomError(f"no npn or hv MOS inside cells {', '.join(cells)}")
    return npn, mos


def voltage(values, node, where):
    if node == "0":
        return 0.0
    if node not in values:
        raise HeadroomError(f"{where}: no voltage of node {node}")
    return values[node]


def current(row, key, name, where):
    if key not in row:
        raise HeadroomError(f"{where}: {name} has no {key}")
    return row[key]


# ---- static base current -----------------------------------------------------

def base_ratio_table(vcb, base, collector):
    """Static Ib/Ic of a lone npn against its Vcb, from a DC sweep.

    The saved base current of a transient holds the charge that each edge
    moves in and out of the base, so the avalanche rule reads the static
    ratio of this table at the device's Vcb instead.
    """
    vcb = numpy.asarray(vcb, dtype=float)
    base = numpy.asarray(base, dtype=float)
    collector = numpy.asarray(collector, dtype=float)
    if vcb.size < 2 or not (vcb.shape == base.shape == collector.shape):
        raise HeadroomError("base current table needs matching sweeps of two points or more")
    if numpy.any(numpy.diff(vcb) <= 0):
        raise HeadroomError("base current table: Vcb does not rise along the sweep")
    if numpy.any(collector <= 0):
        raise HeadroomError("base current table: collector current not positive")
    return vcb, base / collector


def static_ratio(table, vcb, where):
    sweep, ratio = table
    low, high = float(numpy.min(vcb)), float(numpy.max(vcb))
    if low < sweep[0] or high > sweep[-1]:
        raise HeadroomError(f"{where}: Vcb {low:.3f} to {high:.3f} V lies outside the base "
                            f"current table ({sweep[0]:.3f} to {sweep[-1]:.3f} V)")
    return numpy.interp(vcb, sweep, ratio)


def sweep_table(sweep, device="xav", collector="av_c", base="av_b"):
    """Base current table from the raw vectors of the reference npn's sweep."""
    names = (f"v({collector})", f"v({base})",
             f"i(@q.{device}.qnpn13g2[ib])", f"i(@q.{device}.qnpn13g2[ic])")
    for name in names:
        if name not in sweep:
            raise HeadroomError(f"no vector {name} in the base current sweep")
    return base_ratio_table(sweep[names[0]] - sweep[names[1]], sweep[names[2]], sweep[names[3]])


# A bench of many cells solves all of them again at each point of a DC sweep,
# which took minutes and failed to converge in RBIAS's loop, so the reference
# npn can run alone in its own deck, on the bench's HBT corner and temperature.
REFERENCE_DECK = """base current reference of a lone npn13G2
{models}
.temp {temperature}
.option savecurrents
vav_b av_b 0 1.5
vav_c av_c 0 1.5
rav   av_e 0 7k
xav   av_c av_b av_e 0 npn13G2 le=900e-9 we=70.0n Nx=1 m=1
.control
set num_threads=1
dc vav_c 1.0 6.0 10m
write avalanche.raw
.endc
.end
"""
HBT_LIBRARY = re.compile(r"^\.lib\s+\S*cornerHBT\.lib\s+\S+\s*$", re.I)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.I)


def reference_deck(deck):
    """Deck of the reference npn on the HBT library and temperature of a run."""
    lines = benchdata.read_text(deck).splitlines()
    models = [line.strip() for line in lines if HBT_LIBRARY.match(line.strip())]
    temperatures = [match.group(1) for match in (TEMPERATURE.match(line.strip()) for line in lines)
                    if match]
    if len(models) != 1:
        raise HeadroomError(f"{deck}: {len(models)} cornerHBT.lib lines, one expected")
    if len(temperatures) != 1:
        raise HeadroomError(f"{deck}: {len(temperatures)} .temp lines, one expected")
    temperature = benchdata.spice_number(temperatures[0], strict=True)
    return REFERENCE_DECK.format(models=models[0], temperature=f"{temperature:g}")


def reference_table(folder, deck="run.sp"):
    """Base current table from the reference npn run in folder/reference."""
    where = os.path.join(folder, "reference")
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "avalanche.sp"), "w") as handle:
        handle.write(reference_deck(os.path.join(folder, deck)))
    log = os.path.join(where, "run.log")
    with open(log, "w") as handle:
        finished = subprocess.run(["ngspice", "-b", "avalanche.sp"], cwd=where,
                                  stdout=handle, stderr=subprocess.STDOUT)
    benchdata.check_log(log)
    if finished.returncode != 0:
        raise HeadroomError(f"{log}: ngspice exited with {finished.returncode}")
    return sweep_table(benchdata.read_raw(os.path.join(where, "avalanche.raw")))


# ---- run folders -------------------------------------------------------------

# ngspice prints the pause time to seven digits, well inside a picosecond.
PAUSE_MATCH = 1e-12


def check_state(state, nodes, supply, supply_node="vdd", held=None):
    """Refuse a settled state at another supply or control value."""
    # ngspice falls back to a transient op from the sources' time-zero values
    # when an operating point fails, which would judge a supply at 0 V or a
    # control at another state's value.
    if supply_node not in nodes or abs(nodes[supply_node] - supply) > 1e-3:
        raise HeadroomError(f"state {state}: {supply_node} is {nodes.get(supply_node)}, "
                            f"not the bench's {supply} V")
    for node, value in (held or {}).items():
        if node not in nodes or abs(nodes[node] - value) > 1e-6:
            raise HeadroomError(f"state {state}: {node} is {nodes.get(node)}, not {value:g}")


def shown_rows(folder, state, listing, tables):
    shown = {"q": {}, "n": {}}
    for table in tables:
        rows = benchdata.read_show(os.path.join(folder, f"show_{table}_{state}.txt"))
        names = benchdata.match_names(rows, listing)
        shown[table] = {names[name]: row for name, row in rows.items()}
    return shown


def load_state(folder, state, listing, supply, tables=("q", "n"), supply_node="vdd", held=None):
    """Node voltages and shown device rows of one operating point of a run.

    held: control nodes and the values that the state must have held them at.
    """
    nodes = benchdata.read_print(os.path.join(folder, f"op_{state}.txt"))
    check_state(state, nodes, supply, supply_node, held)
    shown = shown_rows(folder, state, listing, tables)
    return {"name": state, "nodes": nodes, "npn": shown["q"], "mos": shown["n"]}


def nodes_at(raw, moment, where):
    """Node voltages at the point of a transient at moment (None for its last
    point), by node name."""
    index = -1
    if moment is not None:
        index = int(numpy.argmin(numpy.abs(raw["time"] - moment)))
        if abs(raw["time"][index] - moment) > PAUSE_MATCH:
            raise HeadroomError(f"{where}: no point at {moment * 1e9:.4f} ns")
    nodes = {name[2:-1]: float(values[index]) for name, values in raw.items()
             if name.startswith("v(") and name.endswith(")")}
    if not nodes:
        raise HeadroomError(f"{where}: no node voltages")
    return nodes


def pause_time(path):
    """Time at which a transient paused, as the deck printed it."""
    values = benchdata.read_print(path)
    if list(values) != ["pause_time"]:
        raise HeadroomError(f"{path}: {', '.join(values)} printed, pause_time expected")
    return values["pause_time"]


def load_transient_state(folder, state, raw, moment, listing, supply, tables=("q", "n"),
                         supply_node="vdd", held=None, where="transient"):
    """A settled state held in a transient up to a pause or to its end: node
    voltages from that point and the device rows that 'show' printed there."""
    nodes = nodes_at(raw, moment, where)
    check_state(state, nodes, supply, supply_node, held)
    shown = shown_rows(folder, state, listing, tables)
    return {"name": state, "nodes": nodes, "npn": shown["q"], "mos": shown["n"]}


def window(raw, start, stop, label):
    """Vectors of a transient from start to stop, both ends included."""
    if "time" not in raw:
        raise HeadroomError(f"{label}: no time vector")
    time = raw["time"]
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 2:
        raise HeadroomError(f"{label}: fewer than two points from {start * 1e9:.4f} "
                            f"to {stop * 1e9:.4f} ns")
    return {name: values[keep] for name, values in raw.items()}


# ---- judging -----------------------------------------------------------------

class Judge:
    """Worst value of each rule, with the device and place, and the breaches."""

    def __init__(self):
        self.worst = {}
        self.breaches = {}

    def add(self, rule, value, device, place):
        bound, limit = RULES[rule][:2]
        value = float(value)
        if not numpy.isfinite(value):
            raise HeadroomError(f"{rule}: {device} at {place} is not finite")
        held = self.worst.get(rule)
        if held is None or (value > held[0] if bound == "max" else value < held[0]):
            self.worst[rule] = (value, device, place)
        judged, bar = round(value / RESOLUTION), round(limit / RESOLUTION)
        failed = judged > bar if bound == "max" else judged < bar
        if failed:
            key = (rule, device)
            known = self.breaches.get(key)
            if known is None or (value > known[0] if bound == "max" else value < known[0]):
                self.breaches[key] = (value, place)

    def result(self, rules):
        missing = [rule for rule in rules if rule not in self.worst]
        if missing:
            raise HeadroomError(f"nothing was measured for {', '.join(missing)}")
        return {
            "figures": {rule: self.worst[rule][0] for rule in rules},
            "worst": {rule: self.worst[rule] for rule in rules},
            "breaches": sorted((rule, device, value, place)
                               for (rule, device), (value, place) in self.breaches.items()),
            "violations": len(self.breaches),
        }


def conducting(value, branch):
    return value > max(BRANCH_FRACTION * branch, CONDUCTING_FLOOR)


def branch_currents(devices, states, table, key):
    """Largest settled current of each device, the measure of its branch."""
    branch = {}
    for name in devices:
        values = []
        for state in states:
            row = state[table].get(name)
            if row is None:
                raise HeadroomError(f"state {state['name']}: {name} is not shown")
            values.append(abs(current(row, key, name, state["name"])))
        branch[name] = max(values)
    return branch


# ---- settled states ----------------------------------------------------------

def judge_settled(judge, npn, mos, states, bias_nets):
    """Rules of the operating points. Each state holds its name, its node
    voltages and the shown rows of its npn and MOS by full name."""
    if not states:
        raise HeadroomError("no settled state")
    npn_branch = branch_currents(npn, states, "npn", "ic")
    tails = tail_devices(mos, bias_nets)
    tail_branch = branch_currents(tails, states, "mos", "ids")
    for state in states:
        where = state["name"]
        nodes = state["nodes"]
        for name, pins in npn.items():
            row = state["npn"][name]
            collector = voltage(nodes, pins["c"], where)
            base = voltage(nodes, pins["b"], where)
            emitter = voltage(nodes, pins["e"], where)
            judge.add("vcb_max", collector - base, name, where)
            judge.add("thermal_rise_max", voltage(nodes, pins["t"], where), name, where)
            collector_current = current(row, "ic", name, where)
            if conducting(collector_current, npn_branch[name]):
                judge.add("vce_settled_max", collector - emitter, name, where)
                judge.add("vbc_max", base - collector, name, where)
                judge.add("ib_ratio_min", current(row, "ib", name, where) / collector_current,
                          name, where)
        for name, pins in mos.items():
            gate = voltage(nodes, pins["g"], where)
            judge.add("mos_vgs_max", abs(gate - voltage(nodes, pins["s"], where)), name, where)
            judge.add("mos_vgd_max", abs(gate - voltage(nodes, pins["d"], where)), name, where)
        for name in tails:
            row = state["mos"][name]
            if conducting(abs(current(row, "ids", name, where)), tail_branch[name]):
                margin = abs(current(row, "vds", name, where)) - current(row, "vdss", name, where)
                judge.add("tail_margin_min", margin, name, where)
    return npn_branch


def tail_devices(mos, bias_nets):
    return {name: device for name, device in mos.items()
            if device["kind"] == "nmos" and device["g"] in bias_nets}


def judge_crossing(judge, mos, settled, crossings, bias_nets):
    """Tail margin with the inputs held at their crossing, where the common
    emitter sits lowest. A tail counts as conducting against its branch
    current from the settled states."""
    tails = tail_devices(mos, bias_nets)
    if not tails:
        raise HeadroomError("no hv NMOS tail on the bias nets to judge at the crossing")
    branch = branch_currents(tails, settled, "mos", "ids")
    for state in crossings:
        where = state["name"]
        for name in tails:
            row = state["mos"].get(name)
            if row is None:
                raise HeadroomError(f"state {where}: {name} is not shown")
            if conducting(abs(current(row, "ids", name, where)), branch[name]):
                margin = abs(current(row, "vds", name, where)) - current(row, "vdss", name, where)
                judge.add("tail_margin_crossing_min", margin, name, where)


# ---- transients --------------------------------------------------------------

def judge_transient(judge, npn, mos, raw, npn_branch, table, label="transient"):
    """Rules of a transient, from node voltages and saved collector currents."""
    if "time" not in raw:
        raise HeadroomError(f"{label}: no time vector")
    time = raw["time"]

    def wave(node):
        if node == "0":
            return numpy.zeros_like(time)
        key = f"v({node})"
        if key not in raw:
            raise HeadroomError(f"{label}: no vector {key}")
        return raw[key]

    def worst(rule, values, name, mask=None):
        bound = RULES[rule][0]
        if mask is not None:
            if not mask.any():
                return
            values = numpy.where(mask, values, -numpy.inf if bound == "max" else numpy.inf)
        index = int(numpy.argmax(values) if bound == "max" else numpy.argmin(values))
        judge.add(rule, values[index], name, f"{label} {time[index] * 1e9:.4f} ns")

    for name, pins in npn.items():
        key = f"i(@{name}[ic])"
        if key not in raw:
            raise HeadroomError(f"{label}: no vector {key}")
        collector, base, emitter = wave(pins["c"]), wave(pins["b"]), wave(pins["e"])
        on = raw[key] > max(BRANCH_FRACTION * npn_branch[name], CONDUCTING_FLOOR)
        worst("vcb_max", collector - base, name)
        worst("vce_transient_max", collector - emitter, name, on)
        worst("vbc_max", base - collector, name, on)
        # A sample past the Vbc limit is a breach of that rule already, and a
        # forward-biased collector junction cannot avalanche, so the base
        # current table (which starts at Vcb = -0.5 V) is read only where the
        # Vbc rule holds.
        judged = on & (base - collector <= RULES["vbc_max"][1] + RESOLUTION)
        if judged.any():
            ratio = numpy.full_like(time, numpy.inf)
            ratio[judged] = static_ratio(table, (collector - base)[judged], f"{label} {name}")
            worst("ib_ratio_min", ratio, name, judged)

    for name, pins in mos.items():
        gate = wave(pins["g"])
        worst("mos_vgs_max", numpy.abs(gate - wave(pins["s"])), name)
        worst("mos_vgd_max", numpy.abs(gate - wave(pins["d"])), name)


# ---- thermal nodes -----------------------------------------------------------

def thermal_rises(npn, states):
    """Thermal node (rise over ambient, K) of every npn in each settled state."""
    rows = []
    for name in sorted(npn):
        for state in states:
            rise = voltage(state["nodes"], npn[name]["t"], state["name"])
            rows.append((name, state["name"], float(rise)))
    return rows


# ---- whole bench -------------------------------------------------------------

def evaluate(listing, states, raw, table, cells, bias_nets=("vbn",), crossings=()):
    """Headroom of the cells under test: figures, worst devices and breaches.

    states: list of {"name", "nodes", "npn", "mos"} with shown rows by full name.
    raw: transient vectors by name, or a list of (label, vectors) for a
    bench with several transients, each judged under its label.
    table: from base_ratio_table.
    crossings: operating points with the inputs at their crossing, judged
    for the tail margin only.
    """
    transients = [("transient", raw)] if isinstance(raw, dict) else list(raw)
    if not transients:
        raise HeadroomError("no transient")
    npn, mos = cell_devices(listing, cells)
    judge = Judge()
    npn_branch = judge_settled(judge, npn, mos, states, bias_nets)
    rules = [rule for rule in RULES if rule not in CROSSING_RULES]
    if crossings:
        judge_crossing(judge, mos, states, crossings, bias_nets)
        rules += list(CROSSING_RULES)
    for label, vectors in transients:
        judge_transient(judge, npn, mos, vectors, npn_branch, table, label)
    result = judge.result(rules)
    result["thermal"] = thermal_rises(npn, states)
    return result


# ---- report ------------------------------------------------------------------

def describe(result, ambient=None):
    """Worst value of each rule, breaches and the thermal node of every npn."""
    lines = [f"{'figure':24s} {'worst':>10s} {'limit':>7s}  device, where"]
    for rule, (value, device, place) in result["worst"].items():
        bound, limit = RULES[rule][:2]
        lines.append(f"{rule:24s} {value:10.4f} {bound} {limit:5g}  {device}, {place}")
    lines.append(f"breaches: {result['violations']}")
    for rule, device, value, place in result["breaches"]:
        lines.append(f"  {rule:24s} {value:10.4f}  {device}, {place}")
    if result.get("thermal"):
        lines.append("")
        heading = "npn thermal nodes"
        if ambient is not None:
            heading += f" over an ambient of {ambient:g} C"
        lines.append(heading)
        lines.append(f"  {'device':40s} {'state':12s} {'rise K':>8s} {'junction C':>11s}")
        for device, state, rise in result["thermal"]:
            junction = f"{ambient + rise:11.2f}" if ambient is not None else f"{'':11s}"
            lines.append(f"  {device:40s} {state:12s} {rise:8.2f} {junction}")
    return "\n".join(lines) + "\n"
