# ==============================================================================
# headroom.py  npn and hv MOS headroom rules of the library
# ==============================================================================

import numpy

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
    "mos_vgs_max":       ("max",  3.3,  "V", "any hv MOS |Vgs|, settled and transient"),
    "mos_vgd_max":       ("max",  3.3,  "V", "any hv MOS |Vgd|, settled and transient"),
}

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
    tails = {name: device for name, device in mos.items()
             if device["kind"] == "nmos" and device["g"] in bias_nets}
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
        if on.any():
            ratio = numpy.full_like(time, numpy.inf)
            ratio[on] = static_ratio(table, (collector - base)[on], f"{label} {name}")
            worst("ib_ratio_min", ratio, name, on)

    for name, pins in mos.items():
        gate = wave(pins["g"])
        worst("mos_vgs_max", numpy.abs(gate - wave(pins["s"])), name)
        worst("mos_vgd_max", numpy.abs(gate - wave(pins["d"])), name)


# ---- whole bench -------------------------------------------------------------

def evaluate(listing, states, raw, table, cells, bias_nets=("vbn",)):
    """Headroom of the cells under test: figures, worst devices and breaches.

    states: list of {"name", "nodes", "npn", "mos"} with shown rows by full name.
    raw: transient vectors by name. table: from base_ratio_table.
    """
    npn, mos = cell_devices(listing, cells)
    judge = Judge()
    npn_branch = judge_settled(judge, npn, mos, states, bias_nets)
    judge_transient(judge, npn, mos, raw, npn_branch, table)
    return judge.result(list(RULES))
