# ==============================================================================
# test_yparam.py  half-circuit group delay against known networks
# ==============================================================================

import math
import os

import numpy
import pytest

import bench_cases
from uvtau import yparam
from uvtau.yparam import YParamError

BIAS = yparam.TAIL_CURRENT / 2
NETWORKS = ("rc", "two_pole", "miller")


@pytest.fixture(scope="module")
def cases(root):
    return os.path.join(root, "tests", "cases")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """AC output of each known network, from its deck run here."""
    folder = tmp_path_factory.mktemp("yparam")
    return {name: os.path.join(bench_cases.run_deck(f"yparam_{name}.sp", str(folder / name)),
                               "yparam.raw") for name in NETWORKS}


def case_delay(runs, name):
    frequency, y21, y22 = yparam.read_ac(runs[name])
    return frequency, yparam.group_delay(frequency, y21, y22)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def power_law(spread):
    """Delays whose every one-decade window varies by exactly the given spread."""
    frequency = numpy.logspace(7, 12, 251)
    ratio = (spread + math.sqrt(spread ** 2 + 4)) / 2
    slope = 2 * math.log10(ratio)
    return frequency, 5e-12 * (frequency / 1e7) ** slope


# ---- known networks ----------------------------------------------------------

def test_one_pole_reads_its_time_constant(runs):
    frequency, delay = case_delay(runs, "rc")
    rc = 1e3 * 10e-15
    assert yparam.flat_delay(frequency, delay) == pytest.approx(rc, rel=0.01)

    omega = 2 * math.pi * frequency
    assert delay == pytest.approx(rc / (1 + (omega * rc) ** 2), rel=0.01, abs=1e-15)


def test_two_poles_add(runs):
    frequency, delay = case_delay(runs, "two_pole")
    assert yparam.flat_delay(frequency, delay) == pytest.approx(5e-12 + 10e-12, rel=0.01)


def test_feedback_zero_adds_delay_as_equation_4_6(runs):
    frequency, delay = case_delay(runs, "miller")
    gm, ccb, ccs, load = 10e-3, 50e-15, 25e-15, 400.0
    expected = ccb / gm + load * (ccb + ccs)
    assert expected == pytest.approx(35e-12)
    assert yparam.flat_delay(frequency, delay) == pytest.approx(expected, rel=0.01)
    assert yparam.hand_delay(gm, ccb, ccs, load) == pytest.approx(expected, rel=1e-12)


def test_case_decks_use_the_half_circuit_control(cases):
    for name in NETWORKS:
        with open(os.path.join(cases, f"yparam_{name}.sp")) as handle:
            lines = handle.read().splitlines()
        start, stop = lines.index(".control") + 1, lines.index("quit")
        assert lines[start:stop] == yparam.ac_lines(), name


# ---- group delay -------------------------------------------------------------

@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)])
def test_phase_step_limit(fraction, passes):
    frequency = numpy.logspace(7, 12, 251)
    omega = 2 * math.pi * frequency
    delay = fraction * yparam.PHASE_STEP / (omega[-1] - omega[-2])
    y21 = -numpy.exp(-1j * omega * delay)
    y22 = numpy.ones_like(y21)
    if passes:
        assert yparam.group_delay(frequency, y21, y22) == pytest.approx(delay, rel=1e-6)
    else:
        with pytest.raises(YParamError, match="too coarse"):
            yparam.group_delay(frequency, y21, y22)


@pytest.mark.parametrize("frequency, y21, y22", [
    ([1e7, 1e8], [1, 1], [1, 1]),
    ([1e7, 1e8, 1e9], [1, 1], [1, 1, 1]),
    ([1e7, 1e9, 1e8], [1, 1, 1], [1, 1, 1]),
    ([0, 1e8, 1e9], [1, 1, 1], [1, 1, 1]),
    ([1e7, 1e8, 1e9], [1, math.nan, 1], [1, 1, 1]),
    ([1e7, 1e8, 1e9], [1, 1, 1], [1, 0, 1]),
])
def test_bad_sweep_fails(frequency, y21, y22):
    with pytest.raises(YParamError):
        yparam.group_delay(frequency, y21, y22)


# ---- flat region -------------------------------------------------------------

@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)])
def test_flat_tolerance_limit(fraction, passes):
    frequency, delay = power_law(fraction * yparam.FLAT_TOLERANCE)
    if passes:
        reading = yparam.flat_delay(frequency, delay)
        assert numpy.min(numpy.abs(delay[25:-25] - reading)) < 1e-9 * reading
    else:
        with pytest.raises(YParamError, match="no decade is flat"):
            yparam.flat_delay(frequency, delay)


@pytest.mark.parametrize("points, passes", [(21, True), (19, False)])
def test_points_per_decade_limit(points, passes):
    frequency = numpy.logspace(7, 9, points)
    delay = numpy.full(points, 3e-12)
    if passes:
        assert yparam.flat_delay(frequency, delay) == pytest.approx(3e-12)
    else:
        with pytest.raises(YParamError, match="at least 11"):
            yparam.flat_delay(frequency, delay)


@pytest.mark.parametrize("top, passes", [(8.0, True), (7.99, False)])
def test_span_limit(top, passes):
    frequency = numpy.logspace(7, top, 11)
    delay = numpy.full(11, 3e-12)
    if passes:
        assert yparam.flat_delay(frequency, delay) == pytest.approx(3e-12)
    else:
        with pytest.raises(YParamError, match="less than a decade"):
            yparam.flat_delay(frequency, delay)


def test_negative_delay_fails(runs):
    frequency, delay = case_delay(runs, "rc")
    with pytest.raises(YParamError, match="not positive"):
        yparam.flat_delay(frequency, -delay)


# ---- reader ------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("\t1.000000000000000e-02\n", "\t1.0000000000x0000e-02\n"),
    ("\t1.000000000000000e-02\n", "\tnan\n"),
    ("No. Points: 251", "No. Points 251"),
    ("\t4\ty22_imag\tadmittance", "\t4\ty22_phase\tadmittance"),
    ("\n 250\t", "\n 250\t1e12\n"),
])
def test_garbled_ac_output_fails(runs, tmp_path, old, new):
    with open(runs["rc"]) as handle:
        text = handle.read()
    assert old in text
    path = write(tmp_path, "yparam.raw", text.replace(old, new, 1))
    with pytest.raises(YParamError):
        yparam.read_ac(path)


def test_truncated_ac_output_fails(runs, tmp_path):
    with open(runs["rc"]) as handle:
        text = handle.read()
    with pytest.raises(YParamError):
        yparam.read_ac(write(tmp_path, "yparam.raw", text[:len(text) // 2]))


def test_missing_ac_output_fails(tmp_path):
    with pytest.raises(YParamError, match="missing"):
        yparam.read_ac(os.path.join(tmp_path, "yparam.raw"))


# ---- operating point ---------------------------------------------------------

def op_text(residual):
    values = {"gm": 1.5e-2, "cbc": 3e-16, "cbcx": 0.0, "cbep": 8e-16, "cbcp": 9e-16,
              "cbco": 6e-16, "rload": 400.0, "icollector": BIAS, "residual": residual}
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)])
def test_collector_residual_limit(tmp_path, fraction, passes):
    write(tmp_path, "op.txt", op_text(-fraction * yparam.BIAS_RESIDUAL * BIAS))
    if passes:
        point = yparam.operating_point(tmp_path)
        assert point["ccb"] == pytest.approx(1.7e-15)
        assert point["ccs"] == pytest.approx(9e-16)
    else:
        with pytest.raises(YParamError, match="collector port"):
            yparam.operating_point(tmp_path)


@pytest.mark.parametrize("text", [op_text(0.0).replace("cbco", "cbcz"),
                                  op_text(0.0).replace("4.000000e+02", "4.0e+0x"), ""])
def test_garbled_operating_point_fails(tmp_path, text):
    write(tmp_path, "op.txt", text)
    with pytest.raises(YParamError):
        yparam.operating_point(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(YParamError, match="missing"):
        yparam.operating_point(tmp_path)


# ---- half circuit ------------------------------------------------------------

def test_half_circuit_takes_the_cell_devices_and_levels(root):
    devices = yparam.cell_devices(root)
    assert devices["switch"] == "le=900e-9 we=70.0n m=1"
    assert devices["load"] == "w=2u l=2.92u b=0 m=1"
    assert yparam.input_middle(root, 3.3) == pytest.approx(3.3 - 1.05)


def test_unknown_corner_fails(root, capsys):
    assert yparam.main(["--root", root, "--corner", "ff"]) == 1
    assert "no corner ff" in capsys.readouterr().err


def test_ngspice_error_fails_the_run(root, monkeypatch):
    good = yparam.deck
    monkeypatch.setattr(yparam, "deck", lambda corner, root: good(corner, root)
                        .replace("let rload =", "let rload = v(nowhere) +"))
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    with pytest.raises(YParamError, match="ngspice reported"):
        yparam.half_circuit_delay(corner, os.path.join(root, "build", "yparam", "pytest_error"),
                                  root)


def test_half_circuit_delay_at_tt(root):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    folder = os.path.join(root, "build", "yparam", "pytest_tt")
    delay = yparam.half_circuit_delay(corner, folder, root)
    point = yparam.operating_point(folder)
    assert point["collector_current"] == pytest.approx(BIAS, rel=0.01)

    # The load pole alone of a 412 ohm load on an Nx = 1 switch is about 1 ps, and the whole
    # stage with its follower is characterised below 10 ps at small loads.
    assert 1e-12 < delay < 30e-12

    # Equation 4.6 has no base or emitter resistance and no load capacitance
    # other than Ccb and Ccs. Each of these only adds delay, so the figure may
    # not fall below the estimate. For an Nx = 1 switch (about 100 ohm of base
    # resistance on 6 fF of Cbe, and about 1 fF on the rppd load) they add about
    # as much again, so the figure stays within 2.5 times the estimate.
    estimate = yparam.hand_delay(point["gm"], point["ccb"], point["ccs"], point["load"])
    assert 1.0 <= delay / estimate <= 2.5
