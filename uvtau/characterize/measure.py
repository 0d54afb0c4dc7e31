# ==============================================================================
# measure.py  delay, slew, charge and energy from waveforms
# ==============================================================================

import numpy


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
        if not body.strip():
            raise MeasureError(f"{path}: holds no waveform")
        table = numpy.loadtxt(body.splitlines(), ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such waveform file") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    wanted = ["time"] + list(names)
    if [h.lower() for h in header] != [w.lower() for w in wanted]:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    if table.shape[0] < 3 or table.shape[1] != len(wanted):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(wanted)}


def crossing(time, value, level, rising, after=0.0):
    """First time after `after` at which the value passes the level in one sense."""
    above = value >= level if rising else value <= level
    start = numpy.searchsorted(time, after, side="left")
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} after {after:.4g} s")


def settled(time, value, at):
    """Value at a time, linearly interpolated."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run")
    return float(numpy.interp(at, time, value))


def own_edge(time, value, start, stop, thresholds, middle="output"):
    """Sense, delay crossing and slew of a net, each on its own settled swing."""
    before = settled(time, value, start)
    after = settled(time, value, stop)
    swing = after - before
    if abs(swing) < 1e-3:
        raise MeasureError(f"the net moved by {swing * 1e3:.3g} mV only")
    rising = swing > 0
    at = crossing(time, value, before + thresholds[middle] * swing, rising, start)
    low = crossing(time, value, before + thresholds["slew_low"] * swing, rising, start)
    high = crossing(time, value, before + thresholds["slew_high"] * swing, rising, low)
    return {"rising": rising, "time": at, "slew": high - low, "swing": abs(swing)}


def driven_edge(time, signal, output, start, stop, thresholds):
    """Delay and slews of one output edge against an input that a driver stage moves.

    Both nets are judged on their own settled swings, and the input's slew is
    the one that the cell sees.
    """
    try:
        source = own_edge(time, signal, start, stop, thresholds, "input")
    except MeasureError as error:
        raise MeasureError(f"input: {error}") from None
    try:
        result = own_edge(time, output, start, stop, thresholds)
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from None
    return {"rising": result["rising"], "input_rising": source["rising"],
            "delay": result["time"] - source["time"], "slew": result["slew"],
            "input_slew": source["slew"], "t_input": source["time"],
            "swing": result["swing"], "input_swing": source["swing"]}


def integral(time, value, start, stop):
    """Trapezoidal integral of a waveform between two times."""
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.interp(t, time, value)
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2)


def step_charge(time, current, switch, start, stop):
    """Charge of a current above its settled values, which step at `switch`."""
    before = settled(time, current, start)
    after = settled(time, current, stop)
    total = integral(time, current, start, stop)
    return total - before * (switch - start) - after * (stop - switch)
