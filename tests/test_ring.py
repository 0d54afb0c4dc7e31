# ==============================================================================
# test_ring.py  ring measurements and the RING24 post script
# ==============================================================================

import importlib.util
import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

from uvtau import ring
from uvtau.characterize import liberty
from uvtau.ring import RingError

CASES   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STAGES  = 24
PERIOD  = 480e-12
STEP    = 1e-12
LOW, HIGH = 2.05, 2.45
RISE_RAMP, FALL_RAMP = 25e-12, 35e-12


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---- waveforms ---------------------------------------------------------------

def grid(stop, step=STEP):
    return numpy.arange(0.0, stop + step / 2, step)


def sine_periods(time, periods, amplitudes=None):
    """Sine whose k-th period lasts periods[k], rising through zero at each start."""
    edges = numpy.concatenate(([0.0], numpy.cumsum(periods)))
    index = numpy.clip(numpy.searchsorted(edges, time, side="right") - 1, 0, len(periods) - 1)
    phase = (time - edges[index]) / numpy.asarray(periods)[index]
    scale = 0.4 if amplitudes is None else numpy.asarray(amplitudes)[index]
    return scale * numpy.sin(2 * math.pi * phase)


def trapezoid(time, start=1.5e-9):
    """ECL-like node: settled levels, linear 25 ps rise and 35 ps fall, flat until `start`."""
    plateau = PERIOD / 2 - (RISE_RAMP + FALL_RAMP) / 2
    knots = [0.0, RISE_RAMP, RISE_RAMP + plateau, RISE_RAMP + plateau + FALL_RAMP, PERIOD]
    phase = numpy.mod(time - start, PERIOD)
    wave = numpy.interp(phase, knots, [LOW, HIGH, HIGH, LOW, LOW])
    return numpy.where(time < start, (LOW + HIGH) / 2, wave)


def ring_columns(stop=10e-9, start=1.5e-9):
    time = grid(stop)
    node = trapezoid(time, start)
    ripple = 10e-3 * numpy.sin(2 * math.pi * time / PERIOD)
    current = numpy.where(time < start, -20e-3, -72e-3 + ripple)
    return time, node, LOW + HIGH - node, current


# ---- frequency ---------------------------------------------------------------

def test_frequency_after_start_up():
    known = 2.3456e9
    time = grid(10e-9)
    start_up = 1e-3 * numpy.exp(time / 0.25e-9) * numpy.sin(2 * math.pi * 3.1e9 * time)
    steady = 0.4 * numpy.tanh(3 * numpy.sin(2 * math.pi * known * time))
    signal = numpy.where(time < 2e-9, numpy.clip(start_up, -0.4, 0.4), steady)
    measured = ring.frequency(time, signal, STAGES)
    assert measured == pytest.approx(known, rel=0.005)
    assert ring.gate_delay(measured, STAGES) == pytest.approx(1 / (2 * STAGES * known), rel=0.005,
                                                              abs=0)


def test_gate_delay():
    assert ring.gate_delay(2e9, 24) == pytest.approx(1 / 96e9, rel=1e-6, abs=0)
    with pytest.raises(RingError):
        ring.gate_delay(0.0, 24)


@pytest.mark.parametrize("noise", [1e-3, 0.04])
def test_never_oscillates(noise):
    time = grid(10e-9)
    flat = noise * numpy.sin(2 * math.pi * 3e9 * time)
    with pytest.raises(RingError, match="does not oscillate"):
        ring.frequency(time, flat, STAGES)
    with pytest.raises(RingError, match="does not oscillate"):
        ring.frequency(time, flat + 0.8, STAGES)


def test_stops_early():
    time = grid(20e-9)
    signal = 0.4 * numpy.sin(2 * math.pi * time / PERIOD)
    signal *= numpy.where(time < 16e-9, 1.0, numpy.exp(-(time - 16e-9) / 0.2e-9))
    with pytest.raises(RingError, match="stops before the end"):
        ring.frequency(time, signal, STAGES)


@pytest.mark.parametrize("gap, passes", [(1.4, True), (1.6, False)])
def test_end_gap(gap, passes):
    last = 20 * PERIOD
    time = grid(last + gap * PERIOD)
    signal = numpy.where(time < last + PERIOD / 4, 0.4 * numpy.sin(2 * math.pi * time / PERIOD), 0.4)
    if passes:
        assert ring.frequency(time, signal, STAGES) == pytest.approx(1 / PERIOD, rel=1e-4)
    else:
        with pytest.raises(RingError, match="stops before the end"):
            ring.frequency(time, signal, STAGES)


@pytest.mark.parametrize("stop, passes", [(18.5, True), (16.5, False)])
def test_least_periods(stop, passes):
    time = grid(stop * PERIOD)
    signal = 0.4 * numpy.sin(2 * math.pi * time / PERIOD)
    if passes:
        assert ring.frequency(time, signal, STAGES) == pytest.approx(1 / PERIOD, rel=1e-4)
    else:
        with pytest.raises(RingError, match="7 periods"):
            ring.frequency(time, signal, STAGES)


def perturbed(index, period_scale=1.0, amplitude_scale=1.0):
    periods = [PERIOD] * 21
    amplitudes = [0.4] * 21
    periods[index] *= period_scale
    amplitudes[index] *= amplitude_scale
    stop = sum(periods[:20]) + periods[20] / 4
    time = grid(stop)
    return time, sine_periods(time, periods, amplitudes)


@pytest.mark.parametrize("index", [11, 19])
def test_period_spread(index):
    time, signal = perturbed(index, period_scale=1.019)
    assert ring.frequency(time, signal, STAGES) > 0
    time, signal = perturbed(index, period_scale=1.021)
    with pytest.raises(RingError, match="periods spread by 2.09 %"):
        ring.frequency(time, signal, STAGES)


@pytest.mark.parametrize("index", [11, 19])
def test_period_swing(index):
    time, signal = perturbed(index, amplitude_scale=0.51)
    assert ring.frequency(time, signal, STAGES) == pytest.approx(1 / PERIOD, rel=1e-4)
    time, signal = perturbed(index, amplitude_scale=0.49)
    with pytest.raises(RingError, match="swing of one period"):
        ring.frequency(time, signal, STAGES)


@pytest.mark.parametrize("step, passes", [(4.75e-12, True), (5.25e-12, False)])
def test_time_step(step, passes):
    time = grid(20.25 * PERIOD, step)
    signal = 0.4 * numpy.sin(2 * math.pi * time / PERIOD)
    if passes:
        assert ring.frequency(time, signal, STAGES) == pytest.approx(1 / PERIOD, rel=1e-3)
    else:
        with pytest.raises(RingError, match="time step"):
            ring.frequency(time, signal, STAGES)


def test_garbled_waveform():
    time = grid(10e-9)
    signal = 0.4 * numpy.sin(2 * math.pi * time / PERIOD)
    with pytest.raises(RingError, match="equal columns"):
        ring.frequency(time, signal[:-1], STAGES)
    with pytest.raises(RingError, match="does not rise"):
        ring.frequency(time[::-1], signal, STAGES)
    signal[7000] = numpy.nan
    with pytest.raises(RingError, match="not finite"):
        ring.frequency(time, signal, STAGES)


# ---- slews -------------------------------------------------------------------

def test_slews_of_trapezoid():
    time, node, _, _ = ring_columns()
    rise, fall = ring.slews(time, node)
    assert rise == pytest.approx(0.6 * RISE_RAMP, rel=1e-6, abs=0)
    assert fall == pytest.approx(0.6 * FALL_RAMP, rel=1e-6, abs=0)


def test_slews_ignore_overshoot():
    time, node, _, _ = ring_columns()
    phase = numpy.mod(time - 1.5e-9, PERIOD)
    spike = (phase > RISE_RAMP + 5e-12) & (phase < RISE_RAMP + 10e-12)
    node = node + numpy.where(spike & (time > 1.5e-9), 0.05, 0.0)
    rise, fall = ring.slews(time, node)
    assert rise == pytest.approx(0.6 * RISE_RAMP, rel=1e-6, abs=0)
    assert fall == pytest.approx(0.6 * FALL_RAMP, rel=1e-6, abs=0)


def test_slews_of_still_node():
    time = grid(10e-9)
    with pytest.raises(RingError, match="does not switch"):
        ring.slews(time, numpy.full(len(time), HIGH))
    with pytest.raises(RingError, match="less than"):
        ring.slews(time, HIGH + 0.02 * numpy.sin(2 * math.pi * time / PERIOD))


# ---- supply power ------------------------------------------------------------

def test_supply_power_over_whole_periods():
    time, _, _, current = ring_columns()
    assert ring.supply_power(time, current, 3.3, 1 / PERIOD) == pytest.approx(3.3 * 72e-3, rel=1e-6)


def test_supply_power_fails():
    time, _, _, current = ring_columns()
    with pytest.raises(RingError, match="not negative"):
        ring.supply_power(time, -current, 3.3, 1 / PERIOD)
    with pytest.raises(RingError, match="no whole period"):
        ring.supply_power(time, current, 3.3, 1 / 6e-9)


# ---- extracted capacitance ---------------------------------------------------

def test_net_capacitance():
    cell = read_case("ring24/DLYE_X1.spice")
    assert ring.net_capacitance(cell, "A") == pytest.approx(2.25e-15, rel=1e-6, abs=0)
    assert ring.net_capacitance(cell, "an") == pytest.approx(2.75e-15, rel=1e-6, abs=0)
    assert ring.net_capacitance(cell, "Y") == pytest.approx(4.25e-15, rel=1e-6, abs=0)
    assert ring.net_capacitance(cell, "YN") == pytest.approx(3.75e-15, rel=1e-6, abs=0)


def test_net_capacitance_fails():
    cell = read_case("ring24/DLYE_X1.spice")
    with pytest.raises(RingError, match="net S6 holds no capacitor"):
        ring.net_capacitance(cell, "S6")
    with pytest.raises(RingError, match="'1.5q' is not a number"):
        ring.net_capacitance(read_case("pex_garbled.spice"), "Y")
    two = read_case("pex_two_subckts.spice")
    with pytest.raises(RingError, match="2 subcircuits"):
        ring.net_capacitance(two, "Y")
    assert ring.net_capacitance(two, "Y", "RING24") == pytest.approx(12e-15, rel=1e-6, abs=0)


def test_link_load():
    cell = read_case("ring24/DLYE_X1.spice")
    ring_text = read_case("ring24/RING24.spice")
    assert ring.link_load(ring_text, cell, ["S1", "S7"]) == pytest.approx(1.0e-15, rel=1e-6, abs=0)
    assert ring.link_load(ring_text, cell, ["S1N", "S2N"], "YN", "AN") == pytest.approx(
        1.2e-15, rel=1e-6, abs=0)
    assert ring.link_load(ring_text, cell, ["S3", "Y"]) == pytest.approx(
        (1.0 + 5.5) / 2 * 1e-15, rel=1e-6, abs=0)


def test_coupling_to_the_complement_counts_twice():
    cell = read_case("ring24/DLYE_X1.spice")
    assert ring.net_capacitance(cell, "A", opposite="AN") == pytest.approx(2.75e-15, rel=1e-6, abs=0)
    assert ring.net_capacitance(cell, "A", opposite="Y") == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert [ring.complement(n) for n in ("S5", "S5N", "Y", "YN", "A", "AN")] == \
        ["S5N", "S5", "YN", "Y", "AN", "A"]

    # S1 and S1N couple by 2 fF here against 0.5 fF between A and AN in the cell:
    # (2 x 2 + 6.7 + 0.3) - (3 + 0.25 + 1) - (2 x 0.5 + 1.5 + 0.25) = 4.0 fF
    coupled = read_case("ring24/RING24_coupled.spice")
    assert ring.link_load(coupled, cell, ["S1"]) == pytest.approx(4.0e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("nets", [["S1", "S2"], ["S2", "S1"]])
def test_link_load_negative(nets):
    cell = read_case("ring24/DLYE_X1.spice")
    with pytest.raises(RingError, match="S2 -0.5 fF"):
        ring.link_load(read_case("pex_short_ring.spice"), cell, nets)


def test_link_load_fails():
    cell = read_case("ring24/DLYE_X1.spice")
    ring_text = read_case("ring24/RING24.spice")
    with pytest.raises(RingError, match="no ring net"):
        ring.link_load(ring_text, cell, [])
    with pytest.raises(RingError, match="net S24 holds no capacitor"):
        ring.link_load(ring_text, cell, ["S1", "S24"])


# ---- Liberty delay -----------------------------------------------------------

# A Liberty file of the earlier straight-ramp characterisation, kept so that
# the hand calculations below read fixed numbers.
@pytest.fixture(scope="module")
def library(root):
    return liberty.read(os.path.join(root, "tests", "cases", "ring24", "uvtau_tt_ramps.lib"))


def test_liberty_delay_reads_the_fall_tables_at_their_own_row(root):
    library = liberty.read(os.path.join(root, "lib", "uvtau_tt_3p30V_27C.lib"))
    slews, loads, fall = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_fall")
    bar_slews, _, fall_bar = liberty.arc_table(library, "DLYE_X1", "YN", "AN", "cell_fall")
    found = ring.liberty_delay(library, slews[3] * 1e-9, loads[2] * 1e-12)
    bar = liberty.interpolate(bar_slews, loads, fall_bar, slews[3], loads[2])
    assert found == pytest.approx((fall[3][2] + bar) / 2 * 1e-9, rel=1e-9, abs=0)


def test_liberty_table_corners(library):
    """Rows of slews 20, 40 ps and columns of loads 5, 10 fF of both fall arcs."""
    _, _, fall = liberty.arc_table(library, "DLYE_X1", "Y", "A", "cell_fall")
    _, _, fall_bar = liberty.arc_table(library, "DLYE_X1", "YN", "AN", "cell_fall")
    assert [fall[2][1:3], fall[3][1:3]] == [[0.00766, 0.00840], [0.00822, 0.00877]]
    assert [fall_bar[2][1:3], fall_bar[3][1:3]] == [[0.00764, 0.00838], [0.00820, 0.00874]]


def test_liberty_delay_by_hand(library):
    # 30 ps lies halfway from 20 to 40 ps, 8 fF at 0.6 of 5 to 10 fF.
    def bilinear(corners):
        (a, b), (c, d) = corners
        return 0.5 * 0.4 * a + 0.5 * 0.4 * c + 0.5 * 0.6 * b + 0.5 * 0.6 * d
    fall = bilinear([[0.00766, 0.00840], [0.00822, 0.00877]])
    fall_bar = bilinear([[0.00764, 0.00838], [0.00820, 0.00874]])
    expected = (fall + fall_bar) / 2 * 1e-9
    assert ring.liberty_delay(library, 30e-12, 8e-15) == pytest.approx(expected, rel=1e-9, abs=0)


def test_liberty_delay_takes_the_fall_and_not_the_rise_table(library):
    fall = ring.liberty_delay(library, 30e-12, 8e-15)
    rise = liberty.table_value(library, "DLYE_X1", "Y", "A", "cell_rise", 0.030, 0.008) * 1e-9
    assert abs(fall - rise) > 0.2 * fall


def test_liberty_delay_outside_grid(library):
    assert ring.liberty_delay(library, 80e-12, 50e-15) > 0
    with pytest.raises(liberty.LibertyError, match="slew"):
        ring.liberty_delay(library, 80.1e-12, 8e-15)
    with pytest.raises(liberty.LibertyError, match="load"):
        ring.liberty_delay(library, 30e-12, 50.1e-15)


def test_pin_capacitance(library):
    assert ring.pin_capacitance(library) == pytest.approx(7.35e-15, rel=1e-6, abs=0)


# ---- post script -------------------------------------------------------------

@pytest.fixture
def project(root, tmp_path):
    """A project root with the signoff files, the case Liberty file and netlists."""
    for folder in ("signoff", "lib", "build/pex", "run"):
        os.makedirs(tmp_path / folder)
    for name in ("uvtau.toml", "uvtau.limits.toml"):
        shutil.copy(os.path.join(root, "signoff", name), tmp_path / "signoff")
    shutil.copy(os.path.join(CASES, "ring24", "uvtau_tt_ramps.lib"),
                tmp_path / "lib" / "uvtau_tt_3p30V_27C.lib")
    for name in ("RING24.spice", "DLYE_X1.spice"):
        shutil.copy(os.path.join(CASES, "ring24", name), tmp_path / "build" / "pex")
    return tmp_path


def write_waveform(path):
    time, node, node_bar, current = ring_columns()
    with open(path, "w") as handle:
        handle.write("time v(xring.s6) v(xring.s6n) i(vsup)\n")
        for row in zip(time, node, node_bar, current):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(root, project, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "run"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    environment.update(changes)
    return subprocess.run([sys.executable, os.path.join(root, "benches", "ring24.py")],
                          cwd=project, env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_post_end_to_end(root, project, library):
    write_waveform(project / "run" / "ring24.txt")
    result = run_post(root, project)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["delay_ps", "frequency_ghz", "power_mw", "slew_rise_ps", "slew_fall_ps",
                           "load_ff", "liberty_delay_ps", "delay_error_pct", "yparam_delay_ps"]
    assert 1 < found["yparam_delay_ps"] < 30

    link = (23 * 1.0 + 23 * 1.2 + 5.0 + 5.0) / 48
    expected = ring.liberty_delay(library, 21e-12, (7.35 + link) * 1e-15) * 1e12
    assert found["delay_ps"] == pytest.approx(10.0, rel=1e-4)
    assert found["frequency_ghz"] == pytest.approx(1 / 0.48, rel=1e-4)
    assert found["power_mw"] == pytest.approx(3.3 * 72, rel=1e-5)
    assert found["slew_rise_ps"] == pytest.approx(15.0, rel=1e-5)
    assert found["slew_fall_ps"] == pytest.approx(21.0, rel=1e-5)
    assert found["load_ff"] == pytest.approx(7.35 + link, rel=1e-5)
    assert found["liberty_delay_ps"] == pytest.approx(expected, rel=1e-5)
    assert found["delay_error_pct"] == pytest.approx(100 * abs(10.0 - expected) / expected, rel=1e-3)


def test_post_garbled_waveform(root, project):
    shutil.copy(os.path.join(CASES, "ring24_garbled.txt"), project / "run" / "ring24.txt")
    result = run_post(root, project)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ring24.txt: unreadable waveform" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_post_missing_waveform(root, project):
    result = run_post(root, project)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ring24.txt: no such waveform file" in result.stderr


def test_post_missing_netlist(root, project):
    write_waveform(project / "run" / "ring24.txt")
    os.remove(project / "build" / "pex" / "RING24.spice")
    result = run_post(root, project)
    assert result.returncode != 0
    assert result.stderr.strip() == "ring24: build/pex/RING24.spice: missing"


def test_post_wrong_corner(root, project):
    write_waveform(project / "run" / "ring24.txt")
    result = run_post(root, project, SIGNOFF_VDD="3.0")
    assert result.returncode != 0
    assert "corner tt is 3.3 V" in result.stderr
    result = run_post(root, project, SIGNOFF_CORNER="ff")
    assert "no corner ff" in result.stderr


@pytest.fixture
def post(root):
    spec = importlib.util.spec_from_file_location("ring24_post", os.path.join(root, "benches", "ring24.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_yparam(post, tmp_path, monkeypatch):
    monkeypatch.setattr(post.yparam, "half_circuit_delay", lambda corner, run_dir: 12.5e-12)
    assert post.yparam_delay({"name": "tt"}, str(tmp_path)) == pytest.approx(12.5)
    assert os.path.isdir(tmp_path / "yparam")

    monkeypatch.setattr(post.yparam, "half_circuit_delay", lambda corner, run_dir: -1.0)
    with pytest.raises(post.PostError, match="half-circuit delay of -1.0 s"):
        post.yparam_delay({"name": "tt"}, str(tmp_path))

    def broken(corner, run_dir):
        raise post.yparam.YParamError("no AC data")
    monkeypatch.setattr(post.yparam, "half_circuit_delay", broken)
    with pytest.raises(post.PostError, match="uvtau/yparam.py: no AC data"):
        post.yparam_delay({"name": "tt"}, str(tmp_path))
