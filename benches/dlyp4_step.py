# ==============================================================================
# dlyp4_step.py  swing and headroom of 8 DLYP4 through code steps
# ==============================================================================

import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata, headroom  # noqa: E402

# ---- bench -------------------------------------------------------------------

CELLS     = tuple(f"x{index}" for index in range(1, 9))
BIAS_CELL = "xrbias"
SUPPLY    = "vdd"
CODE      = "v(code)"
BITS      = 4

SWING       = 0.40
SWING_AFTER = 5e-9
# the settled swing is reported from this long before each step
SETTLED_BEFORE = 1e-9
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
# An XB edge must move at least this far, so that a stuck bit is never timed.
EDGE_FLOOR  = 1.0

# label of each step, in the order the deck makes them
STEPS = (("up", True), ("down", False))


class StepError(ValueError):
    pass


def vector(raw, name, where):
    if name not in raw:
        raise StepError(f"{where}: no vector {name}")
    return raw[name]


# ---- code steps --------------------------------------------------------------

def step_times(raw):
    """Time of each code step, where the code control crosses half way."""
    time = vector(raw, "time", "transient")
    code = vector(raw, CODE, "transient")
    above = code > 0.5
    turns = numpy.nonzero(above[1:] != above[:-1])[0]
    if len(turns) != len(STEPS):
        raise StepError(f"the code changes {len(turns)} times, {len(STEPS)} steps expected")
    times = {}
    for index, (label, rising) in zip(turns, STEPS):
        if bool(above[index + 1]) != rising:
            raise StepError(f"step {label} goes the wrong way at {time[index] * 1e9:.3f} ns")
        t0, t1, c0, c1 = time[index], time[index + 1], code[index], code[index + 1]
        times[label] = t0 + (0.5 - c0) * (t1 - t0) / (c1 - c0)
    return times


def windows(raw, steps):
    """Each step, up to the next one or the end of the run."""
    time = vector(raw, "time", "transient")
    marks = [steps[label] for label, _ in STEPS] + [time[-1]]
    return [(f"step {label}", start, stop)
            for (label, _), start, stop in zip(STEPS, marks[:-1], marks[1:])]


def settled_supply(raw, steps, supply):
    """Refuse a run whose supply is not the bench's at the steps."""
    time = vector(raw, "time", "transient")
    level = vector(raw, f"v({SUPPLY})", "transient")
    for label, _ in STEPS:
        value = float(numpy.interp(steps[label], time, level))
        if abs(value - supply) > 1e-3:
            raise StepError(f"step {label}: {SUPPLY} is {value:.4f} V, not the bench's {supply} V")


# ---- swing -------------------------------------------------------------------

def swings(raw, steps, cells=CELLS, after=SWING_AFTER):
    """v(CP) - v(CN) of each cell at a time after each step, by (step, cell)."""
    time = vector(raw, "time", "transient")
    values = {}
    for label, _ in STEPS:
        moment = steps[label] + after
        if moment > time[-1]:
            raise StepError(f"step {label}: the run ends before {moment * 1e9:.3f} ns")
        for cell in cells:
            where = f"step {label} {cell}"
            swing = (vector(raw, f"v({cell}.cp)", where) - vector(raw, f"v({cell}.cn)", where))
            values[(label, cell)] = float(numpy.interp(moment, time, swing))
    return values


def back_within(raw, steps, cells=CELLS, band=0.05):
    """Time after each step from which every swing stays within band of SWING
    until SETTLED_BEFORE the next step or the end, or None if it never does."""
    time = vector(raw, "time", "transient")
    marks = [steps[label] for label, _ in STEPS]
    ends = [mark - SETTLED_BEFORE for mark in marks[1:]] + [time[-1]]
    settled = {}
    for (label, _), start, stop in zip(STEPS, marks, ends):
        inside = (time >= start) & (time <= stop)
        if numpy.count_nonzero(inside) < 2:
            raise StepError(f"step {label}: fewer than two points to settle in")
        outside = numpy.zeros(numpy.count_nonzero(inside), dtype=bool)
        for cell in cells:
            where = f"step {label} {cell}"
            swing = (vector(raw, f"v({cell}.cp)", where) - vector(raw, f"v({cell}.cn)", where))
            outside |= numpy.abs(swing[inside] - SWING) > band * SWING
        times = time[inside]
        if outside[-1]:
            settled[label] = None
        elif not outside.any():
            settled[label] = 0.0
        else:
            settled[label] = times[numpy.nonzero(outside)[0][-1] + 1] - start
    return settled


def swing_error(values):
    """Worst |swing - SWING| / SWING in percent, with its step and cell."""
    if not values:
        raise StepError("no swing was measured")
    key = max(values, key=lambda item: abs(values[item] - SWING))
    return abs(values[key] - SWING) / SWING * 100, key


# ---- XB edges ----------------------------------------------------------------

def crossing(time, wave, level, rising, where):
    past = wave >= level if rising else wave <= level
    index = int(numpy.argmax(past))
    if not past[index]:
        raise StepError(f"{where}: never reaches {level:.3f} V")
    if index == 0:
        return time[0]
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_time(time, wave, start, stop, where):
    """10 to 90 % time of the one edge of a wave between start and stop, from
    its settled level SETTLED_BEFORE start to its level at stop."""
    first = float(numpy.interp(start - SETTLED_BEFORE, time, wave))
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise StepError(f"{where}: fewer than three points")
    time, wave = time[inside], wave[inside]
    change = wave[-1] - first
    if abs(change) < EDGE_FLOOR:
        raise StepError(f"{where}: moves {change:.3f} V, no edge")
    rising = change > 0
    low = crossing(time, wave, first + EDGE_LOW * change, rising, where)
    later = time >= low
    high = crossing(time[later], wave[later], first + EDGE_HIGH * change, rising, where)
    return high - low


def xb_edges(raw, steps, cells=CELLS):
    """10 to 90 % time of every XB edge, by (step, cell, bit)."""
    time = vector(raw, "time", "transient")
    marks = [steps[label] for label, _ in STEPS] + [time[-1]]
    edges = {}
    for (label, _), start, stop in zip(STEPS, marks[:-1], marks[1:]):
        for cell in cells:
            for bit in range(BITS):
                name = f"v({cell}.xb{bit})"
                where = f"step {label} {name}"
                edges[(label, cell, bit)] = edge_time(time, vector(raw, name, where),
                                                      start, stop, where)
    return edges


# ---- headroom ----------------------------------------------------------------

def settled_branch(raw, npn, steps):
    """Largest collector current of each npn just before a step, settled at
    code 0 before the first and at code 15 before the second."""
    time = vector(raw, "time", "transient")
    before = [int(numpy.searchsorted(time, steps[label])) - 1 for label, _ in STEPS]
    if min(before) < 0:
        raise StepError("a step comes before the first point of the run")
    branch = {}
    for name in npn:
        current = numpy.abs(vector(raw, f"i(@{name}[ic])", name))
        branch[name] = float(max(current[index] for index in before))
    return branch


def judge_steps(listing, raw, table, steps, cells):
    """Transient rules through each step. The power-up before the first step
    is judged by the headroom_dlyp4 bench."""
    npn, mos = headroom.cell_devices(listing, cells)
    branch = settled_branch(raw, npn, steps)
    judge = headroom.Judge()
    for label, start, stop in windows(raw, steps):
        part = headroom.window(raw, start, stop, label)
        headroom.judge_transient(judge, npn, mos, part, branch, table, label)
    result = judge.result(headroom.TRANSIENT_RULES)
    result["step_vbc"] = result["worst"]["vbc_max"]
    return result


# ---- run folder --------------------------------------------------------------

def measure(folder, supply):
    benchdata.check_log(os.path.join(folder, "run.log"))
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    raw_path = os.path.join(folder, "tran.raw")
    raw = benchdata.read_raw(raw_path)
    stop = benchdata.transient_stop(os.path.join(folder, "run.sp"))
    benchdata.check_transient(raw, stop, raw_path)
    table = headroom.reference_table(folder)

    steps = step_times(raw)
    settled_supply(raw, steps, supply)
    swing = swings(raw, steps)
    before = swings(raw, steps, after=-SETTLED_BEFORE)
    error, worst_swing = swing_error(swing)
    recovery = back_within(raw, steps)
    edges = xb_edges(raw, steps)
    fastest = min(edges, key=edges.get)
    rules = judge_steps(listing, raw, table, steps, CELLS + (BIAS_CELL,))
    return {"steps": steps, "swings": swing, "before": before, "swing_error_pct": error,
            "worst_swing": worst_swing, "recovery": recovery, "edges": edges,
            "fastest_edge": fastest, "headroom": rules}


def report(result):
    lines = [f"{'step':6s} {'cell':5s} {'before V':>8s} {'5 ns V':>8s}"]
    for (label, cell), value in sorted(result["swings"].items()):
        lines.append(f"{label:6s} {cell:5s} {result['before'][(label, cell)]:8.4f} {value:8.4f}")
    label, cell = result["worst_swing"]
    lines.append(f"swing error {result['swing_error_pct']:.3f} % at step {label}, {cell}")
    for label, _ in STEPS:
        recovery = result["recovery"][label]
        if recovery is None:
            lines.append(f"step {label}: the swings are not back within 5 % by the next step "
                         f"or the end")
        else:
            lines.append(f"step {label}: every swing within 5 % from {recovery * 1e9:.2f} ns on")
    label, cell, bit = result["fastest_edge"]
    lines.append(f"fastest XB edge {result['edges'][result['fastest_edge']] * 1e9:.3f} ns "
                 f"at step {label}, {cell}.xb{bit}")
    value, device, place = result["headroom"]["step_vbc"]
    lines.append(f"worst Vbc during a step {value:.4f} V, {device}, {place}")
    lines.append("")
    lines.append(headroom.describe(result["headroom"]).rstrip("\n"))
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dlyp4_step: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("dlyp4_step: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        result = measure(folder, supply)
    except (benchdata.BenchDataError, headroom.HeadroomError, StepError) as error:
        print(f"dlyp4_step: {error}", file=sys.stderr)
        return 1
    text = report(result)
    with open(os.path.join(folder, "step.txt"), "w") as handle:
        handle.write(text)
    sys.stderr.write(text)
    for (label, cell), value in sorted(result["swings"].items()):
        print(f"swing_{label}_{cell} = {value:.6g}")
    print(f"swing_error_pct = {result['swing_error_pct']:.6g}")
    print(f"vbc_step_max = {result['headroom']['step_vbc'][0]:.6g}")
    print(f"xb_edge_ns = {result['edges'][result['fastest_edge']] * 1e9:.6g}")
    print(f"violations = {result['headroom']['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
