# ==============================================================================
# ring.py  ring oscillator frequency, slews, power and stage load
# ==============================================================================

import numpy

from uvtau import benchdata
from uvtau.characterize import liberty
from uvtau.characterize.measure import integral


class RingError(ValueError):
    pass


# ---- settled window ----------------------------------------------------------

# The settled window is the last half of the run. Inside it the ring must
# complete MINIMUM_PERIODS periods, and each period is judged against the rest.
SETTLED_FROM    = 0.5
MINIMUM_PERIODS = 8
PERIOD_SPREAD   = 0.02
SWING_FLOOR     = 0.5
END_GAP         = 1.5
STEP_LIMIT      = 0.5
BAND            = 0.05

CELL    = "DLYE_X1"
INPUT   = "A"
OUTPUT  = "Y"
INPUT_BAR  = "AN"
OUTPUT_BAR = "YN"
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


def as_arrays(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise RingError("the waveform needs two equal columns of at least 3 points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(signal)):
        raise RingError("the waveform holds values that are not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise RingError("the time column does not rise at every point")
    return time, signal


def window_start(time):
    return time[0] + SETTLED_FROM * (time[-1] - time[0])


def between(t0, t1, v0, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_zeros(time, signal, start):
    """Rising zero crossings after `start`, each counted once across +-BAND."""
    crossings = []
    armed = False
    last_zero = None
    first = max(int(numpy.searchsorted(time, start)), 1)
    for k in range(first, len(time)):
        v0, v1 = signal[k - 1], signal[k]
        if v0 < 0 <= v1:
            last_zero = between(time[k - 1], time[k], v0, v1, 0.0)
        if v1 <= -BAND:
            armed = True
        elif armed and v1 >= BAND:
            if last_zero >= start:
                crossings.append(last_zero)
            armed = False
    return numpy.array(crossings)


# ---- frequency and gate delay ------------------------------------------------

def frequency(time, signal, stages):
    """Oscillation frequency of a differential signal over the settled window."""
    time, signal = as_arrays(time, signal)
    if stages < 1:
        raise RingError(f"a ring of {stages} stages")
    start, end = window_start(time), time[-1]
    where = f"settled window {start * 1e9:.3f} to {end * 1e9:.3f} ns"

    crossings = rising_zeros(time, signal, start)
    if len(crossings) == 0:
        raise RingError(f"no rising zero crossing in the {where}, so the ring does not oscillate")
    periods = numpy.diff(crossings)
    if len(periods) < MINIMUM_PERIODS:
        raise RingError(f"{len(periods)} periods in the {where}, at least {MINIMUM_PERIODS} needed")

    mean = float(numpy.mean(periods))
    if end - crossings[-1] > END_GAP * mean:
        raise RingError(f"the last rising crossing is at {crossings[-1] * 1e9:.3f} ns, "
                        f"{(end - crossings[-1]) / mean:.2f} periods before the end, "
                        "so the ring stops before the end of the run")

    spread = float((periods.max() - periods.min()) / mean)
    if spread > PERIOD_SPREAD:
        raise RingError(f"periods spread by {100 * spread:.2f} % in the {where}, "
                        f"at most {100 * PERIOD_SPREAD:g} %")

    swings = [numpy.ptp(signal[(time >= a) & (time <= b)]) for a, b in zip(crossings, crossings[1:])]
    if min(swings) < SWING_FLOOR * max(swings):
        raise RingError(f"the swing of one period is {min(swings):.3g} V against "
                        f"{max(swings):.3g} V in the {where}")

    stage_delay = mean / (2 * stages)
    inside = time >= start
    step = float(numpy.diff(time[inside]).max())
    if step > STEP_LIMIT * stage_delay:
        raise RingError(f"a time step of {step * 1e12:.3g} ps exceeds {STEP_LIMIT:g} of the "
                        f"{stage_delay * 1e12:.3g} ps stage delay")
    return 1.0 / mean


def gate_delay(frequency, stages):
    if not frequency > 0 or stages < 1:
        raise RingError(f"no gate delay for {stages} stages at {frequency} Hz")
    return 1.0 / (2 * stages * frequency)


# ---- slews -------------------------------------------------------------------

def weighted_median(values, weights):
    order = numpy.argsort(values)
    total = numpy.cumsum(weights[order])
    return float(values[order][numpy.searchsorted(total, total[-1] / 2)])


def levels(time, signal):
    """Settled low and high: time-weighted medians below and above the middle."""
    weights = numpy.gradient(time)
    middle = (signal.min() + signal.max()) / 2
    low, high = signal < middle, signal >= middle
    if not low.any() or not high.any():
        raise RingError("the node does not switch in the settled window")
    return weighted_median(signal[low], weights[low]), weighted_median(signal[high], weights[high])


def slews(time, signal):
    """Mean 20-80 % rise and fall times of one node over the settled window."""
    time, signal = as_arrays(time, signal)
    first = max(int(numpy.searchsorted(time, window_start(time))) - 1, 0)
    time, signal = time[first:], signal[first:]
    low, high = levels(time, signal)
    if high - low < 2 * BAND:
        raise RingError(f"the node swings {1e3 * (high - low):.3g} mV, less than {2e3 * BAND:g} mV")

    lower = low + SLEW_LOW * (high - low)
    upper = low + SLEW_HIGH * (high - low)
    rises, falls = [], []
    state = None
    left_low = left_high = None
    for k in range(1, len(time)):
        t0, t1, v0, v1 = time[k - 1], time[k], signal[k - 1], signal[k]
        if v0 < lower <= v1:
            left_low = between(t0, t1, v0, v1, lower)
        if v0 > upper >= v1:
            left_high = between(t0, t1, v0, v1, upper)
        if v0 < upper <= v1 and state == "low":
            rises.append(between(t0, t1, v0, v1, upper) - left_low)
        if v0 > lower >= v1 and state == "high":
            falls.append(between(t0, t1, v0, v1, lower) - left_high)
        if v1 >= upper:
            state = "high"
        elif v1 <= lower:
            state = "low"

    if min(len(rises), len(falls)) < MINIMUM_PERIODS:
        raise RingError(f"{len(rises)} rising and {len(falls)} falling edges in the settled "
                        f"window, at least {MINIMUM_PERIODS} of each needed")
    return float(numpy.mean(rises)), float(numpy.mean(falls))


# ---- supply power ------------------------------------------------------------

def supply_power(time, current, vdd, frequency):
    """Mean power drawn over the whole periods that end the run."""
    time, current = as_arrays(time, current)
    if not vdd > 0 or not frequency > 0:
        raise RingError(f"no power at {vdd} V and {frequency} Hz")
    period = 1.0 / frequency
    count = int((time[-1] - window_start(time)) // period)
    if count < 1:
        raise RingError("the settled window holds no whole period")
    start = time[-1] - count * period
    power = -vdd * integral(time, current, start, time[-1]) / (count * period)
    if power <= 0:
        raise RingError(f"the supply delivers {power * 1e3:.3g} mW, "
                        "so its current is not negative while the ring draws power")
    return power


# ---- extracted capacitance ---------------------------------------------------

def spice_value(text):
    try:
        return benchdata.spice_number(text, strict=True)
    except benchdata.BenchDataError:
        raise RingError(f"capacitance {text!r} is not a number") from None


def statements(text):
    """Lines of a netlist with continuation lines joined, comments left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise RingError("the netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def capacitors(text, subckt=None):
    """Nodes and value of every capacitor in one subcircuit."""
    blocks, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            blocks[current.lower()] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("c") and current is not None:
            if len(words) != 4:
                raise RingError(f"unparsed capacitor line {line!r}")
            blocks[current.lower()].append((words[1].lower(), words[2].lower(), spice_value(words[3])))

    if subckt is None:
        if len(blocks) != 1:
            raise RingError(f"the netlist holds {len(blocks)} subcircuits, one expected")
        subckt, = blocks
    if subckt.lower() not in blocks:
        raise RingError(f"the netlist holds no subcircuit {subckt}")
    return blocks[subckt.lower()]


def complement(net):
    """The other net of a differential pair: S5 and S5N, Y and YN, A and AN."""
    return net[:-1] if net.upper().endswith("N") else net + "N"


def net_capacitance(netlist_text, net, subckt=None, opposite=None):
    """Total capacitance on a net, coupling capacitors taken as to ground.

    A capacitor to the opposite net counts twice, because the two nets of a
    differential pair move by the same step in opposite senses.
    """
    name = net.lower()
    other = opposite.lower() if opposite else None
    total, count = 0.0, 0
    for first, second, value in capacitors(netlist_text, subckt):
        if (first == name) != (second == name):
            total += 2 * value if other in (first, second) else value
            count += 1
    if count == 0:
        raise RingError(f"net {net} holds no capacitor")
    return total


def link_load(ring_text, cell_text, nets, output="Y", input="A"):
    """Mean wire capacitance between stages that the cell netlist does not hold."""
    if not nets:
        raise RingError("no ring net given")
    own = (net_capacitance(cell_text, output, opposite=complement(output))
           + net_capacitance(cell_text, input, opposite=complement(input)))
    links = {}
    for net in nets:
        links[net] = net_capacitance(ring_text, net, opposite=complement(net)) - own
    negative = {net: value for net, value in links.items() if value < 0}
    if negative:
        listed = ", ".join(f"{net} {value * 1e15:.4g} fF" for net, value in negative.items())
        raise RingError(f"ring nets hold less than the cell's {output} and {input}: {listed}")
    return sum(links.values()) / len(links)


# ---- Liberty delay -----------------------------------------------------------

def check_units(library):
    time_unit = library.value("time_unit")
    load_unit = [word.lower() for word in library.value("capacitive_load_unit")]
    if time_unit != "1ns" or load_unit != ["1", "pf"]:
        raise RingError(f"Liberty units are {time_unit} and {' '.join(load_unit)}, 1ns and 1 pf expected")


def pin_capacitance(library, pin=INPUT, cell=CELL):
    check_units(library)
    text = library.one("cell", cell).one("pin", pin).value("capacitance")
    try:
        return float(text) * 1e-12
    except ValueError:
        raise RingError(f"{cell} pin {pin}: capacitance {text!r} is not a number") from None


def liberty_delay(library, slew_fall, load):
    """Mean fall delay of the two outputs at the ring's falling slew.

    An edge goes round the ring as a chain of falling outputs, each driven by
    the falling input before it, so half a period is the sum of the stages'
    fall delays and the gate delay is their mean.
    """
    check_units(library)
    delays = [liberty.table_value(library, CELL, output, source, "cell_fall", slew_fall * 1e9,
                                  load * 1e12)
              for source, output in ((INPUT, OUTPUT), (INPUT_BAR, OUTPUT_BAR))]
    return sum(delays) / len(delays) * 1e-9
