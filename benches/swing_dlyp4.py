# ==============================================================================
# swing_dlyp4.py  DLYP4 swing against the RBIAS reference drop
# ==============================================================================

import os
import sys

import numpy

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.dirname(BENCHES), BENCHES]

import swing  # noqa: E402
from uvtau import benchdata  # noqa: E402
from uvtau.benchdata import BenchDataError  # noqa: E402

SUPPLY = swing.SUPPLY
INPUT, INPUT_BAR = swing.INPUT, swing.INPUT_BAR
REFERENCE = "xrbias.rf"
BIAS = "vbp"
BITS = ("d0", "d1", "d2", "d3")
WALK = "v(walk)"

# Each code has its own run, in which A is high at walk 0 and low at walk 1.
CODES  = (0, 4, 15)
STATES = (("a_high", 0.0), ("a_low", 1.0))

# A point is read at the end of its plateau and must agree with the reading
# SETTLE_WINDOW earlier.
SETTLE_WINDOW    = 20e-9
SETTLE_TOLERANCE = 1e-4
WALK_TOLERANCE   = 1e-9
SUPPLY_TOLERANCE = 1e-6
INPUT_STEP       = 0.40
INPUT_TOLERANCE  = 1e-3
BIT_HIGH, BIT_LOW = 0.9, 0.1


# ---- walk --------------------------------------------------------------------

def vector(raw, name, path):
    if name not in raw:
        raise BenchDataError(f"{path}: no vector {name}")
    return raw[name]


def plateau(raw, value, path, walk=WALK):
    """Start and end time of the one stretch where the walk holds a value."""
    time = vector(raw, "time", path)
    held = numpy.flatnonzero(numpy.abs(vector(raw, walk, path) - value) < WALK_TOLERANCE)
    if not held.size:
        raise BenchDataError(f"{path}: the walk never holds {value:g}")
    if held[-1] - held[0] + 1 != held.size:
        raise BenchDataError(f"{path}: the walk holds {value:g} in more than one stretch")
    start, end = time[held[0]], time[held[-1]]
    if end - start < SETTLE_WINDOW:
        raise BenchDataError(f"{path}: the walk holds {value:g} for {(end - start) * 1e9:.3g} ns, "
                             f"less than the {SETTLE_WINDOW * 1e9:g} ns settling window")
    return start, end


def reader(raw, path):
    """Value of a vector at a time, interpolated between samples."""
    time = vector(raw, "time", path)

    def read(name, moment):
        return float(numpy.interp(moment, time, vector(raw, name, path)))
    return read


def settled(final, earlier, what, where):
    if abs(final - earlier) > SETTLE_TOLERANCE * abs(final):
        raise BenchDataError(f"{where}: {what} moved from {earlier:.9g} to {final:.9g} in the "
                             f"last {SETTLE_WINDOW * 1e9:g} ns, so the point has not settled")


def check_point(read, moment, code, state, supply, where):
    """Supply, code pins and input levels at a point against the expected ones."""
    level = read(f"v({SUPPLY})", moment)
    if abs(level - supply) > SUPPLY_TOLERANCE:
        raise BenchDataError(f"{where}: the supply reads {level:.6g} V, not {supply:g} V")
    for bit, pin in enumerate(BITS):
        fraction = read(f"v({pin})", moment) / supply
        if BIT_LOW < fraction < BIT_HIGH:
            raise BenchDataError(f"{where}: {pin} sits at {fraction:.0%} of the supply")
        if (fraction >= BIT_HIGH) != bool(code >> bit & 1):
            raise BenchDataError(f"{where}: {pin} does not match code {code}")
    step = read(f"v({INPUT})", moment) - read(f"v({INPUT_BAR})", moment)
    expected = INPUT_STEP if state == "a_high" else -INPUT_STEP
    if abs(step - expected) > INPUT_TOLERANCE:
        raise BenchDataError(f"{where}: A - AN is {step:.4g} V, {expected:g} V expected")


# ---- devices -----------------------------------------------------------------

def npn_devices(listing):
    return {name: device for name, device in listing.items()
            if device["model"].startswith("npn13g2")}


def switch_pair(listing):
    """Switches of the stage driven from A and AN, their collectors and followers."""
    npn = npn_devices(listing)
    switch = swing.only([name for name, device in npn.items() if device["nodes"][1] == INPUT],
                        f"npn with the base on {INPUT}")
    switch_bar = swing.only([name for name, device in npn.items()
                             if device["nodes"][1] == INPUT_BAR],
                            f"npn with the base on {INPUT_BAR}")
    collector = npn[switch]["nodes"][0]
    collector_bar = npn[switch_bar]["nodes"][0]
    follower = swing.only([name for name, device in npn.items()
                           if device["nodes"][1] == collector],
                          f"follower with the base on {collector}")
    return {"switch": switch, "switch_bar": switch_bar, "collector": collector,
            "collector_bar": collector_bar, "follower": follower}


def reference(listing):
    """The RBIAS reference npn and its resistor from VDD to the reference node."""
    npn = npn_devices(listing)
    device = swing.only([name for name, item in npn.items() if item["nodes"][0] == REFERENCE],
                        f"npn with the collector on {REFERENCE}")
    resistor = swing.only([name for name, item in listing.items()
                           if item["model"] == "res_rppd"
                           and {item["nodes"][0], item["nodes"][2]} == {SUPPLY, REFERENCE}],
                          f"rppd from {SUPPLY} to {REFERENCE}")
    return device, resistor


def reference_ohms(device, name, model, temperature):
    """Resistance of the reference resistor from its listed geometry."""
    contacts = (swing.parameter(device, "c1", name), swing.parameter(device, "c2", name))
    ohms = swing.rppd_ohms(model, swing.parameter(device, "w", name),
                           swing.parameter(device, "l", name), temperature, contacts)
    return ohms / swing.parameter(device, "m", name)


def collector_current(name):
    return f"i(@{name}[ic])"


# ---- bench -------------------------------------------------------------------

def measure(folder, models, temperature, supply):
    benchdata.check_log_rescued(os.path.join(folder, "run.log"))
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    pair = switch_pair(listing)
    device, resistor = reference(listing)
    section = swing.resistor_section(os.path.join(folder, "run.sp"))
    ohms = reference_ohms(listing[resistor], resistor, swing.rppd_model(models, section),
                          temperature)

    figures = {}
    worst = None
    for code in CODES:
        path = os.path.join(folder, f"walk_c{code}.raw")
        raw = benchdata.read_raw(path)
        read = reader(raw, path)
        for state, value in STATES:
            where = f"{path}: {state}"
            _, end = plateau(raw, value, path)
            check_point(read, end, code, state, supply, where)
            readings = []
            for moment in (end, end - SETTLE_WINDOW):
                low = read(f"v({pair['collector']})", moment)
                high = read(f"v({pair['collector_bar']})", moment)
                readings.append((high - low if state == "a_high" else low - high,
                                 read(collector_current(device), moment) * ohms))
            (level, drop), (level_before, drop_before) = readings
            settled(level, level_before, "the swing", where)
            settled(drop, drop_before, "the reference drop", where)
            if drop <= 0:
                raise BenchDataError(f"{where}: the reference drop is {drop:.4g} V")
            error = 100 * abs(level / drop - 1)
            figures[f"swing_c{code}_{state}_v"] = level
            if worst is None or error > worst[0]:
                worst = (error, drop, read(f"v({BIAS})", end))
    error, drop, bias = worst
    return {"error_pct": error, **figures, "drop_v": drop, "vbp_v": bias, "rref_ohm": ohms}


def environment():
    """Run folder, temperature, supply and model folder from signoff's variables."""
    return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"]),
            float(os.environ["SIGNOFF_VDD"]), os.path.join(os.environ["PDK_ROOT"], swing.MODELS))


def run(name, measurement):
    try:
        folder, temperature, supply, models = environment()
    except (KeyError, ValueError) as error:
        print(f"{name}: environment: {error}", file=sys.stderr)
        return 2
    try:
        figures = measurement(folder, models, temperature, supply)
    except BenchDataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run("swing_dlyp4", measure))
