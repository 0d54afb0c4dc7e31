# ==============================================================================
# ring24.py  RING24 gate delay against the Liberty delay
# ==============================================================================

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata, ring, yparam  # noqa: E402
from uvtau.characterize import config, liberty, models  # noqa: E402
from uvtau.characterize.measure import MeasureError, read_wrdata  # noqa: E402

STAGES    = 24
WAVEFORM  = "ring24.txt"
NODE      = "v(xring.s6)"
NODE_BAR  = "v(xring.s6n)"
SUPPLY    = "i(vsup)"
RING_PEX  = "build/pex/RING24.spice"
CELL_PEX  = "build/pex/DLYE_X1.spice"
LIB_DIR   = "lib"

# Stage k drives S<k> and S<k>N into stage k + 1. Stage 24 drives the ports Y
# and YN, which close the ring crossed into AN and A of stage 1.
INNER = range(1, STAGES)
LINKS = (
    ([f"S{k}" for k in INNER],   "Y",  "A"),
    ([f"S{k}N" for k in INNER],  "YN", "AN"),
    (["Y"],                      "Y",  "AN"),
    (["YN"],                     "YN", "A"),
)


class PostError(Exception):
    pass


def tagged(path, action, *arguments):
    try:
        return action(*arguments)
    except (ring.RingError, MeasureError, liberty.LibertyError, config.ConfigError,
            benchdata.BenchDataError) as error:
        message = str(error)
        raise PostError(message if message.startswith(path) else f"{path}: {message}") from None


# ---- environment -------------------------------------------------------------

def environment():
    return tagged("environment", benchdata.run_environment)


def corner_of(name, vdd, temperature):
    return tagged(config.CONFIG, benchdata.run_corner, name, vdd, temperature)


# ---- figures -----------------------------------------------------------------

def waveform_figures(path, vdd):
    columns = tagged(path, read_wrdata, path, [NODE, NODE_BAR, SUPPLY])
    time = columns["time"]
    frequency = tagged(path, ring.frequency, time, columns[NODE] - columns[NODE_BAR], STAGES)
    rise, fall = tagged(path, ring.slews, time, columns[NODE])
    power = tagged(path, ring.supply_power, time, columns[SUPPLY], vdd, frequency)
    return frequency, rise, fall, power


def check_nets(path, text, nets):
    for net in nets:
        tagged(path, ring.net_capacitance, text, net)


def stage_load():
    """Mean wire load between stages over every stage output of the ring."""
    ring_text = tagged(RING_PEX, benchdata.read_text, RING_PEX)
    cell_text = tagged(CELL_PEX, benchdata.read_text, CELL_PEX)
    check_nets(CELL_PEX, cell_text, ("A", "AN", "Y", "YN"))
    total = count = 0
    for nets, output, source in LINKS:
        check_nets(RING_PEX, ring_text, nets)
        load = tagged(RING_PEX, ring.link_load, ring_text, cell_text, nets, output, source)
        total += load * len(nets)
        count += len(nets)
    return total / count


def measure(folder, corner, vdd):
    frequency, rise, fall, power = waveform_figures(os.path.join(folder, WAVEFORM), vdd)
    delay = ring.gate_delay(frequency, STAGES)
    link = stage_load()

    lib_path = os.path.join(LIB_DIR, liberty.file_name(corner))
    library = tagged(lib_path, liberty.read, lib_path)
    load = tagged(lib_path, ring.pin_capacitance, library) + link
    expected = tagged(lib_path, ring.liberty_delay, library, fall, load)
    return {
        "delay_ps":         delay * 1e12,
        "frequency_ghz":    frequency * 1e-9,
        "power_mw":         power * 1e3,
        "slew_rise_ps":     rise * 1e12,
        "slew_fall_ps":     fall * 1e12,
        "load_ff":          load * 1e15,
        "liberty_delay_ps": expected * 1e12,
        "delay_error_pct":  100 * abs(delay - expected) / expected,
    }


def yparam_delay(corner, folder):
    """Group delay of the half circuit, beside the ring's own."""
    run_dir = os.path.join(folder, "yparam")
    os.makedirs(run_dir, exist_ok=True)
    try:
        seconds = float(yparam.half_circuit_delay(corner, run_dir))
    except (yparam.YParamError, models.ModelError, config.ConfigError, OSError) as error:
        raise PostError(f"uvtau/yparam.py: {error}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise PostError(f"uvtau/yparam.py: half-circuit delay of {seconds} s")
    return seconds * 1e12


# ---- main --------------------------------------------------------------------

def main():
    try:
        folder, name, vdd, temperature = environment()
        corner = corner_of(name, vdd, temperature)
        figures = measure(folder, corner, vdd)
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}", flush=True)
        print(f"yparam_delay_ps = {yparam_delay(corner, folder):.6g}")
    except PostError as error:
        print(f"ring24: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
