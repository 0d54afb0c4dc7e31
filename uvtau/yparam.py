# ==============================================================================
# yparam.py  Y-parameter group delay of the DLYE_X1 half circuit
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy

from uvtau import benchdata
from uvtau.benchdata import BenchDataError
from uvtau.characterize import config, models

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELL         = "DLYE_X1"
INPUT        = "A"
TAIL_CURRENT = 1.0e-3
SWING        = 0.40

# ---- sweep and flat region ---------------------------------------------------

START_HZ          = 1e7
STOP_HZ           = 1e12
POINTS_PER_DECADE = 50

# The reading is the median of the one-decade window whose group delay varies
# least, (max - min) / median, and that variation must stay within tolerance.
# A window holds at least 11 points, and the lowest one wins a tie.
FLAT_SPAN      = 10.0
FLAT_TOLERANCE = 0.01
FLAT_POINTS    = 11
PHASE_STEP     = math.pi / 2

COLLECTOR_PASSES = 4
BIAS_RESIDUAL    = 1e-3
VECTORS          = ("frequency", "y21_real", "y21_imag", "y22_real", "y22_imag")
OPERATING_POINT  = ("gm", "cbc", "cbcx", "cbep", "cbcp", "cbco", "rload", "icollector",
                    "residual")


class YParamError(ValueError):
    pass


# ---- group delay -------------------------------------------------------------

def sweep_arrays(frequency, *values):
    frequency = numpy.asarray(frequency, dtype=float)
    arrays = [numpy.asarray(v) for v in values]
    if frequency.ndim != 1 or len(frequency) < 3:
        raise YParamError(f"a sweep needs at least 3 points, got {frequency.size}")
    for array in arrays:
        if array.shape != frequency.shape:
            raise YParamError(f"{array.size} values for {frequency.size} frequencies")
    for array in [frequency] + arrays:
        if not numpy.all(numpy.isfinite(array)):
            raise YParamError("the sweep holds values that are not finite")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise YParamError("frequencies must be positive and rise strictly")
    return [frequency] + arrays


def group_delay(frequency, y21, y22):
    """-d(phase)/d(omega) of -Y21/Y22 on the unwrapped phase, in seconds."""
    frequency, y21, y22 = sweep_arrays(frequency, y21, y22)
    if numpy.any(y22 == 0) or numpy.any(y21 == 0):
        raise YParamError("Y21 or Y22 is zero, so -Y21/Y22 has no phase")
    phase = numpy.unwrap(numpy.angle(-y21 / y22))

    step = numpy.max(numpy.abs(numpy.diff(phase)))
    if step > PHASE_STEP:
        raise YParamError(f"the phase moves {step:.3g} rad between two points, more than "
                          f"{PHASE_STEP:.3g}, so the sweep is too coarse to unwrap")

    omega = 2 * math.pi * frequency
    return -numpy.gradient(phase, omega, edge_order=2)


def flat_delay(frequency, delay):
    """Median group delay of the flattest one-decade window, in seconds."""
    frequency, delay = sweep_arrays(frequency, delay)
    slack = 1e-9
    best = None
    windows = 0
    for start in range(len(frequency)):
        top = frequency[start] * FLAT_SPAN
        if frequency[-1] < top * (1 - slack):
            break
        end = numpy.searchsorted(frequency, top * (1 + slack), side="right")
        window = delay[start:end]
        windows += 1
        if len(window) < FLAT_POINTS:
            raise YParamError(f"{len(window)} points from {frequency[start]:.4g} Hz to "
                              f"{top:.4g} Hz, at least {FLAT_POINTS} are needed")

        median = float(numpy.median(window))
        if median <= 0:
            continue
        spread = float(numpy.max(window) - numpy.min(window)) / median
        if best is None or spread < best[0]:
            best = (spread, median, frequency[start], frequency[end - 1])

    if not windows:
        raise YParamError(f"the sweep from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz "
                          f"spans less than a decade")
    if best is None:
        raise YParamError("the group delay is not positive in any decade")
    spread, median, low, high = best
    if spread > FLAT_TOLERANCE:
        raise YParamError(f"no decade is flat within {FLAT_TOLERANCE:.1%}: the flattest, "
                          f"{low:.4g} Hz to {high:.4g} Hz, varies by {spread:.2%}")
    return median


def hand_delay(gm, ccb, ccs, load):
    """Equation 4.6 of the reference dissertation, in seconds."""
    return ccb / gm * (1 + (1 + ccs / ccb) * gm * load)


# ---- run output --------------------------------------------------------------

def read_ac(path):
    """Frequency, Y21 and Y22 of an ascii or binary raw file."""
    try:
        vectors = benchdata.read_raw(path)
    except BenchDataError as error:
        raise YParamError(str(error)) from None
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise YParamError(f"{path}: no vector {', '.join(missing)}")
    y21 = vectors["y21_real"] + 1j * vectors["y21_imag"]
    y22 = vectors["y22_real"] + 1j * vectors["y22_imag"]
    return vectors["frequency"], y21, y22


def operating_point(run_dir):
    """Bias and equation 4.6 inputs of the switch, from the run's op.txt."""
    path = os.path.join(run_dir, "op.txt")
    try:
        values = benchdata.read_print(path)
    except BenchDataError as error:
        raise YParamError(str(error)) from None
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise YParamError(f"{path}: no value of {', '.join(missing)}")

    bias = TAIL_CURRENT / 2
    if abs(values["residual"]) > BIAS_RESIDUAL * bias:
        raise YParamError(f"{path}: the collector port carries {values['residual']:.3g} A "
                          f"at DC, more than {BIAS_RESIDUAL:g} of the bias")

    # VBIC splits the base-collector capacitance four ways. cbep belongs to the
    # parasitic pnp, whose emitter junction is the outer base-collector one,
    # and cbco is the fixed overlap. cbcp is the collector-substrate junction.
    ccb = values["cbc"] + values["cbcx"] + values["cbep"] + values["cbco"]
    return {"gm": values["gm"], "ccb": ccb, "ccs": values["cbcp"], "load": values["rload"],
            "collector_current": values["icollector"], "residual": values["residual"]}


# ---- deck --------------------------------------------------------------------

def ac_lines():
    """Control lines of the two AC runs that write Y21 and Y22 to yparam.raw."""
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    return [
        "* ---- Y21 and Y22 -------------------------------------------------------------",
        "alter vport1 ac = 1",
        sweep,
        "let y21 = -i(vport2)",
        "set first = $curplot",
        "alter vport1 ac = 0",
        "alter vport2 ac = 1",
        sweep,
        "let y22 = -i(vport2)",
        "set second = $curplot",
        "",
        "setplot new",
        "let frequency = real({$first}.frequency)",
        "let y21_real = real({$first}.y21)",
        "let y21_imag = imag({$first}.y21)",
        "let y22_real = real({$second}.y22)",
        "let y22_imag = imag({$second}.y22)",
        "setscale frequency",
        "settype admittance y21_real y21_imag y22_real y22_imag",
        "set filetype=ascii",
        f"write yparam.raw {' '.join(VECTORS)}",
    ]


def cell_devices(root):
    """Parameters of the switch on input A and of its load, from the cell's CDL."""
    path = os.path.join(root, "cells", f"{CELL}.cdl")
    try:
        text = benchdata.read_text(path)
    except BenchDataError as error:
        raise YParamError(str(error)) from None
    rows = [line.split() for line in re.sub(r"\n\+", " ", text).splitlines()]
    rows = [words for words in rows if words and words[0][0] in "qQrRxX"]

    switches = [w for w in rows if len(w) > 5 and w[5] == "npn13G2" and w[2] == INPUT]
    if len(switches) != 1:
        raise YParamError(f"{path}: {len(switches)} npn13G2 with base {INPUT}, one expected")
    switch = switches[0]
    collector = switch[1]
    loads = [w for w in rows if len(w) > 4 and w[4] == "rppd" and set(w[1:3]) == {"VDD", collector}]
    if len(loads) != 1:
        raise YParamError(f"{path}: {len(loads)} rppd from VDD to {collector}, one expected")
    return {"switch": " ".join(switch[6:]), "load": " ".join(loads[0][5:])}


def input_middle(root, vdd):
    """Middle of the ECL input levels of the cell at one supply."""
    levels = (config.cell_settings(config.load(root), CELL).get("levels") or {}).get(INPUT)
    if not levels or len(levels) != 2:
        raise YParamError(f"{CELL}: the configuration gives no two levels for {INPUT}")
    low, high = (config.voltage(level, vdd) for level in levels)
    return (low + high) / 2


def deck(corner, root=ROOT):
    """Half circuit, collector level search, two AC runs and their raw file."""
    vdd = float(corner["vdd"])
    devices = cell_devices(root)
    bias = TAIL_CURRENT / 2
    base = input_middle(root, vdd)
    collector = vdd - SWING / 2

    circuit = [
        "* ---- half circuit ------------------------------------------------------------",
        f"vvdd    vdd 0 {vdd:g}",
        "vload   vdd top 0",
        f"xload   top c 0 rppd {devices['load']}",
        f"xswitch c b e 0 t npn13G2_5t {devices['switch']}",
        "",
        "* The emitter and the thermal node are each held by 1 F, the emitter as an AC",
        "* ground at its own level and the node at its DC rise, so the AC run is",
        "* isothermal. Left free, the 5 ns thermal time constant bends the group delay",
        "* below a few GHz.",
        f"iemit   e 0 {bias:g}",
        "cemit   e 0 1",
        "ctherm  t 0 1",
        "",
        "* ---- ports -------------------------------------------------------------------",
        f"vport1  b 0 dc {base:.6g} ac 0",
        f"vport2  c 0 dc {collector:.6g} ac 0",
    ]

    control = [
        ".control",
        "set num_threads=1",
        "",
        "* ---- collector level ---------------------------------------------------------",
        f"set level = {collector:.6g}",
        f"repeat {COLLECTOR_PASSES}",
        "alter vport2 dc = $level",
        "op",
        "let next = v(vdd) - (v(vdd) - v(c)) / i(vload) * (i(vload) - i(vport2))",
        "set level = \"$&next\"",
        "end",
        "",
        "* ---- operating point ---------------------------------------------------------",
        "let gm = @q.xswitch.qnpn13g2[gm]",
        "let cbc = @q.xswitch.qnpn13g2[cbc]",
        "let cbcx = @q.xswitch.qnpn13g2[cbcx]",
        "let cbep = @q.xswitch.qnpn13g2[cbep]",
        "let cbcp = @q.xswitch.qnpn13g2[cbcp]",
        "let cbco = @xswitch:npn13g2_nx_vbic[cbco]",
        "let rload = (v(vdd) - v(c)) / i(vload)",
        "let icollector = i(vload) - i(vport2)",
        "let residual = i(vport2)",
        f"print {' '.join(OPERATING_POINT)} > op.txt",
        "",
    ]
    control += ac_lines() + ["quit", ".endc"]

    lines = [f"* {CELL} half circuit at {corner['name']}, {vdd:g} V, {corner['temp']:g} C",
             "* ==============================================================================",
             "* yparam.sp  DLYE_X1 half circuit for its Y parameters",
             "* ==============================================================================",
             ""]
    lines += models.library_lines(corner, ["\n".join(circuit)])
    lines += [f".temp {corner['temp']}", ""] + circuit + [""] + control + [".end"]
    return "\n".join(lines) + "\n"


# ---- run ---------------------------------------------------------------------

def run(corner, run_dir, root=ROOT):
    """Write the deck into a fresh folder and run ngspice there on one thread."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    text = deck(corner, root)

    kit = os.path.join(models.pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    try:
        init = benchdata.read_text(kit)
    except BenchDataError as error:
        raise YParamError(str(error)) from None
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(init + "\nset num_threads=1\nset rndseed=1\n")
    with open(os.path.join(run_dir, "yparam.sp"), "w") as handle:
        handle.write(text)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=models.pdk_root(), OMP_NUM_THREADS="1")
    log = os.path.join(run_dir, "yparam.log")
    with open(log, "w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", "yparam.sp"], cwd=run_dir, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise YParamError("ngspice is not on the PATH") from None
    if status != 0:
        raise YParamError(f"{corner['name']}: ngspice exit status {status} (see {log})")
    try:
        benchdata.check_log(log)
    except BenchDataError as error:
        raise YParamError(str(error)) from None


def half_circuit_delay(corner, run_dir, root=ROOT):
    """Flat group delay of -Y21/Y22 of the half circuit at one corner, in seconds."""
    run(corner, run_dir, root)

    # fails unless the collector port carries no DC current
    operating_point(run_dir)

    path = os.path.join(run_dir, "yparam.raw")
    frequency, y21, y22 = read_ac(path)
    count = round(math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE) + 1
    if (len(frequency) != count or not math.isclose(frequency[0], START_HZ, rel_tol=1e-6)
            or not math.isclose(frequency[-1], STOP_HZ, rel_tol=1e-6)):
        raise YParamError(f"{path}: {len(frequency)} points from {frequency[0]:.4g} Hz to "
                          f"{frequency[-1]:.4g} Hz, the deck asked for {count} from "
                          f"{START_HZ:g} Hz to {STOP_HZ:g} Hz")
    return flat_delay(frequency, group_delay(frequency, y21, y22))


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Y-parameter delay of the DLYE_X1 half circuit")
    parser.add_argument("--root", default=ROOT)
    parser.add_argument("--runs", default="build/yparam")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)

    begin = time.time()
    try:
        corners = [c for c in config.corners(config.load(root))
                   if not args.corner or c["name"] in args.corner]
        if not corners:
            raise YParamError(f"no corner {' '.join(args.corner)} in the configuration")
        for corner in corners:
            folder = os.path.join(root, args.runs, corner["name"])
            delay = half_circuit_delay(corner, folder, root)
            point = operating_point(folder)
            estimate = hand_delay(point["gm"], point["ccb"], point["ccs"], point["load"])
            print(f"corner {corner['name']}")
            print(f"yparam_delay_ps = {delay * 1e12:.4f}")
            print(f"hand_delay_ps   = {estimate * 1e12:.4f}")
    except (YParamError, models.ModelError, config.ConfigError) as error:
        print(f"yparam: {error}", file=sys.stderr)
        return 1
    print(f"time yparam: {time.time() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
