# ==============================================================================
# rbias_start.py  swing settling after VBP is released from a rail
# ==============================================================================

import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata  # noqa: E402
from uvtau.benchdata import BenchDataError  # noqa: E402

SUPPLY, BIAS, GRIP = "v(vdd)", "v(vbp)", "v(grip)"
COLLECTOR, COLLECTOR_BAR = "v(x1.cn)", "v(x1.cp)"
RAILS = ("vdd", "vss")

BAND = 0.05
# The end of a settling window is its final value only if the swing holds
# within FLAT_TOLERANCE of it over the last FLAT_SHARE of the window. The held
# state before a release must hold as well, over HOLD_WINDOW.
FLAT_SHARE     = 0.25
FLAT_TOLERANCE = 0.005
HOLD_WINDOW    = 20e-9
SUPPLY_TOLERANCE = 1e-6
RAIL_TOLERANCE   = 0.01
GRIP_FLOOR       = 1e-9
# Both windows end in the same operating point, or one of them is stuck.
FINAL_TOLERANCE = 0.01
BIAS_TOLERANCE  = 0.02


def vector(raw, name, path):
    if name not in raw:
        raise BenchDataError(f"{path}: no vector {name}")
    return raw[name]


def windows(grip, path):
    """Release and window end of each hold, as sample indices: the release is
    the last sample with the hold on, and the window ends at the last sample
    before the hold comes back."""
    active = grip > GRIP_FLOOR
    releases = numpy.flatnonzero(active[:-1] & ~active[1:])
    grips = numpy.flatnonzero(~active[:-1] & active[1:])
    found = []
    for index in releases:
        later = grips[grips > index]
        found.append((index, later[0] if later.size else len(grip) - 1))
    if len(found) != len(RAILS):
        raise BenchDataError(f"{path}: {len(found)} releases of VBP, {len(RAILS)} expected")
    return found


def settling(time, swing, where):
    """Final swing and the settling time within one window from its release."""
    final = swing[-1]
    if final <= 0:
        raise BenchDataError(f"{where}: the swing ends at {final:.4g} V")
    tail = time >= time[0] + (1 - FLAT_SHARE) * (time[-1] - time[0])
    drift = numpy.max(numpy.abs(swing[tail] - final))
    if drift > FLAT_TOLERANCE * final:
        raise BenchDataError(f"{where}: the swing still moves by {drift * 1e3:.3g} mV in the "
                             f"last {FLAT_SHARE:.0%} of the window, so it has no final value")
    excess = numpy.abs(swing - final) - BAND * final
    outside = numpy.flatnonzero(excess > 0)
    if not outside.size:
        return final, 0.0
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    return final, time[last] + share * (time[last + 1] - time[last]) - time[0]


def measure(folder, supply):
    benchdata.check_log_rescued(os.path.join(folder, "run.log"))
    stop = benchdata.transient_stop(os.path.join(folder, "run.sp"))
    path = os.path.join(folder, "start.raw")
    raw = benchdata.read_raw(path)
    benchdata.check_transient(raw, stop, path)
    time = raw["time"]
    if numpy.max(numpy.abs(vector(raw, SUPPLY, path) - supply)) > SUPPLY_TOLERANCE:
        raise BenchDataError(f"{path}: the supply leaves {supply:g} V during the run")
    bias = vector(raw, BIAS, path)
    swing = vector(raw, COLLECTOR_BAR, path) - vector(raw, COLLECTOR, path)

    results = {}
    for release, end in windows(vector(raw, GRIP, path), path):
        held = bias[release]
        rail = None
        if abs(held - supply) <= RAIL_TOLERANCE:
            rail = "vdd"
        elif abs(held) <= RAIL_TOLERANCE:
            rail = "vss"
        where = f"{path}: release at {time[release] * 1e9:.4g} ns"
        if rail is None:
            raise BenchDataError(f"{where}: VBP is at {held:.4g} V, not held at a rail")
        if rail in results:
            raise BenchDataError(f"{where}: VBP is released from {rail} twice")
        before = numpy.interp(time[release] - HOLD_WINDOW, time, swing)
        if abs(swing[release] - before) > FLAT_TOLERANCE * abs(swing[release]):
            raise BenchDataError(f"{where}: the held swing still moves, so the hold has "
                                 f"not settled")
        final, settle = settling(time[release:end + 1], swing[release:end + 1], where)
        results[rail] = {"final": final, "settle": settle, "bias": bias[end]}

    first, second = (results[rail] for rail in RAILS)
    if abs(first["final"] - second["final"]) > FINAL_TOLERANCE * second["final"]:
        raise BenchDataError(f"{path}: the windows end at swings of {first['final']:.4g} and "
                             f"{second['final']:.4g} V, so one of them is stuck")
    if abs(first["bias"] - second["bias"]) > BIAS_TOLERANCE:
        raise BenchDataError(f"{path}: the windows end at VBP {first['bias']:.4g} and "
                             f"{second['bias']:.4g} V, so one of them is stuck")
    figures = {"settle_ns": max(result["settle"] for result in results.values()) * 1e9}
    for rail in RAILS:
        figures[f"settle_{rail}_ns"] = results[rail]["settle"] * 1e9
    figures["swing_final_v"] = second["final"]
    figures["vbp_final_v"] = second["bias"]
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"rbias_start: environment: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, supply)
    except BenchDataError as error:
        print(f"rbias_start: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
