# ==============================================================================
# test_line_dlye_x1.py  line delay bench against the OpenSTA path
# ==============================================================================

import importlib.util
import os
import shutil

import pytest

from uvtau import benchdata
from uvtau.characterize import liberty
from uvtau.characterize.cells import CELLS

CASES   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CASE    = os.path.join(CASES, "line_dlye_x1_tt")
CORNER  = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
LIBRARY = "uvtau_tt_3p30V_27C.lib"

# figures of the tt run that the case was cut from
RUN_ERROR_PCT = 5.7245


@pytest.fixture(scope="module")
def line(root):
    spec = importlib.util.spec_from_file_location(
        "line_dlye_x1", os.path.join(root, "benches", "line_dlye_x1.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def case(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(CASE, target)
    return str(target)


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert text.count(old) == 1, f"{old!r} is not in {path} once"
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def table_of(folder):
    return benchdata.read_print(os.path.join(folder, "line.txt"))


# ---- hand-made OpenSTA reports -----------------------------------------------

def report(line, source, output, chain, rising, delays):
    """One full path report as OpenSTA 3.1 prints it, at 9 digits."""
    end = "^" if rising else "v"
    rule = "-" * 87
    rows = [f"{'':24}{0:12.9f}{0:12.9f} v input external delay",
            f"{0.00735:12.9f}{0.008:12.9f}{0:12.9f}{0:12.9f} v {source} (in)"]
    time = 0.0
    for stage, delay in delays.items():
        time += delay
        last = stage == line.STAGES[-1]
        pin, mark = (output, end) if last else (chain, "v")
        rows.append(f"{0.00735:12.9f}{0.008:12.9f}{delay:12.9f}{time:12.9f} {mark} "
                    f"u{stage}/{pin.upper()} (DLYE_X1)")
    rows += [f"{'':12}{0.008:12.9f}{0:12.9f}{time:12.9f} {end} {output} (out)",
             f"{'':36}{time:12.9f}   data arrival time"]
    return ([f"Startpoint: {source} (input port)", f"Endpoint: {output} (output port)",
             "Path Group: unconstrained", "Path Type: max",
             "", "        Cap        Slew       Delay        Time   Description", rule]
            + rows + [rule, "(Path is unconstrained)", "", ""])


def hand_log(line, path, arrivals):
    """A log of every path, each at its arrival in ns, spread evenly over the stages."""
    lines = []
    for load in line.LINES:
        for name, source, output, chain, _, rising in line.EDGES:
            arrival = arrivals[(load, name)]
            delays = {stage: arrival / len(line.STAGES) for stage in line.STAGES}
            lines += [f"@@ {load} {name}"]
            lines += report(line, source.lower(), output.lower(), chain, rising, delays)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def measured(line, folder):
    table = table_of(folder)
    return line.line_edges(table, "line.txt")


def figures_with(line, folder, factors):
    """Figures with each path's arrival at its line delay times a factor."""
    edges = measured(line, folder)
    arrivals = {key: edge["line"] * 1e9 * factors.get(key, 1.0) for key, edge in edges.items()}
    log = hand_log(line, os.path.join(folder, "hand.log"), arrivals)
    return line.measure(folder, CORNER, sta=lambda *_: log, lib_dir=folder)


# ---- whole run ---------------------------------------------------------------

def test_the_run_gives_its_figures_again(line, case):
    figures = line.measure(case, CORNER, lib_dir=case)
    assert figures["error_pct"] == pytest.approx(RUN_ERROR_PCT, abs=1e-3)
    assert figures["max_an_yn_fall_error_pct"] == pytest.approx(RUN_ERROR_PCT, abs=1e-3)
    assert figures["load_y_ff"] == pytest.approx(22.64, abs=1e-9)
    assert figures["load_yn_ff"] == pytest.approx(22.64, abs=1e-9)
    assert figures["next_a_y_fall_line_ps"] == pytest.approx(33.6826, abs=1e-3)
    assert figures["next_a_y_fall_stage4_ps"] == pytest.approx(5.6033, abs=1e-3)
    assert figures["next_a_y_fall_sta_ps"] == pytest.approx(35.506, abs=1e-3)
    assert figures["next_an_y_rise_stage7_ps"] == pytest.approx(3.3357, abs=1e-3)
    for name in ("a_y_fall", "an_y_rise"):
        stages = [figures[f"next_{name}_stage{stage}_ps"] for stage in line.STAGES]
        assert sum(stages) == pytest.approx(figures[f"next_{name}_line_ps"], rel=1e-9)


def test_the_stored_report_reads_as_the_run_read_it(line, case):
    paths = line.read_sta(os.path.join(case, "sta.log"))
    assert paths[("next", "a_y_fall")]["arrival"] == pytest.approx(35.506e-12, abs=1e-16)
    assert paths[("max", "a_yn_rise")]["arrival"] == pytest.approx(42.415e-12, abs=1e-16)
    assert paths[("max", "an_y_rise")]["delays"][7] == pytest.approx(2.942e-12, abs=1e-16)
    assert sorted(paths[("max", "an_y_rise")]["delays"]) == list(line.STAGES)


# ---- the 10 % row ------------------------------------------------------------

KEYS = [(load, name) for load in ("next", "max")
        for name in ("a_y_fall", "an_yn_fall", "an_y_rise", "a_yn_rise")]


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("factor, error", [(1.1001, 10.01), (0.8999, 10.01),
                                           (1.0999, 9.99), (0.9001, 9.99)])
def test_an_error_just_past_and_just_under_10_pct_on_each_edge(line, case, key, factor, error):
    figures = figures_with(line, case, {key: factor})
    assert figures[f"{key[0]}_{key[1]}_error_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["error_pct"] == pytest.approx(error, abs=1e-4)
    assert (figures["error_pct"] > 10) == (error > 10)


@pytest.mark.parametrize("first, second", [
    (("next", "an_y_rise"), ("max", "an_yn_fall")),
    (("max", "an_yn_fall"), ("next", "an_y_rise")),
    (("next", "a_y_fall"), ("next", "a_yn_rise")),
    (("next", "a_yn_rise"), ("next", "a_y_fall")),
])
def test_the_worst_edge_is_picked_in_either_order(line, case, first, second):
    figures = figures_with(line, case, {first: 1.03, second: 0.93})
    assert figures["error_pct"] == pytest.approx(7.0, abs=1e-4)
    assert figures[f"{first[0]}_{first[1]}_error_pct"] == pytest.approx(3.0, abs=1e-4)


# ---- OpenSTA report ----------------------------------------------------------

def hand_path(line, name, old=None, new=None):
    """Report lines of one path at 1 ps a stage, with one line changed."""
    _, source, output, chain, _, rising = [edge for edge in line.EDGES if edge[0] == name][0]
    delays = {stage: 0.001 for stage in line.STAGES}
    lines = report(line, source.lower(), output.lower(), chain, rising, delays)
    if old is not None:
        found = [k for k, text in enumerate(lines) if text.endswith(old)]
        assert len(found) == 1, f"{old!r} ends {len(found)} lines"
        lines[found[0]] = lines[found[0]][:-len(old)] + new
    return lines, (source.lower(), output.lower(), chain, rising)


@pytest.mark.parametrize("name", ["a_y_fall", "an_yn_fall", "an_y_rise", "a_yn_rise"])
def test_a_hand_report_of_each_path_reads_back(line, name):
    lines, arguments = hand_path(line, name)
    path = line.parse_path(lines, *arguments, name)
    assert path["delays"] == pytest.approx({stage: 1e-12 for stage in line.STAGES}, abs=1e-18)
    assert path["arrival"] == pytest.approx(6e-12, abs=1e-18)


@pytest.mark.parametrize("name, old, new, message", [
    ("an_y_rise", "v u4/YN (DLYE_X1)", "v u4/Y (DLYE_X1)", "leaves stage 4 on Y"),
    ("a_yn_rise", "v u6/Y (DLYE_X1)", "v u6/YN (DLYE_X1)", "leaves stage 6 on YN"),
    ("an_y_rise", "^ u7/Y (DLYE_X1)", "^ u7/YN (DLYE_X1)", "leaves stage 7 on YN"),
    ("a_y_fall", "v u7/Y (DLYE_X1)", "v u7/YN (DLYE_X1)", "leaves stage 7 on YN"),
    ("an_y_rise", "v u4/YN (DLYE_X1)", "^ u4/YN (DLYE_X1)",
     r"u4/YN \(DLYE_X1\) switches the other way"),
    ("an_y_rise", "^ u7/Y (DLYE_X1)", "v u7/Y (DLYE_X1)", r"u7/Y \(DLYE_X1\) switches the other way"),
    ("a_y_fall", "v u7/Y (DLYE_X1)", "^ u7/Y (DLYE_X1)", r"u7/Y \(DLYE_X1\) switches the other way"),
    ("a_yn_rise", "v a (in)", "^ a (in)", r"a \(in\) switches the other way"),
    ("an_yn_fall", "v yn (out)", "^ yn (out)", r"yn \(out\) switches the other way"),
    ("a_yn_rise", "^ yn (out)", "^ y (out)", "unexpected report line"),
])
def test_a_hand_report_off_its_path_fails(line, name, old, new, message):
    lines, arguments = hand_path(line, name, old, new)
    with pytest.raises(line.LineError, match=message):
        line.parse_path(lines, *arguments, name)


def test_a_missing_report_fails(line, case):
    log = os.path.join(case, "sta.log")
    with open(log) as handle:
        text = handle.read()
    start = text.index("@@ max an_y_rise")
    end = text.index("@@ max a_yn_rise")
    with open(log, "w") as handle:
        handle.write(text[:start] + text[end:])
    with pytest.raises(line.LineError, match="no report of max an_y_rise"):
        line.read_sta(log)


def test_a_missing_log_fails(line, case):
    with pytest.raises(line.LineError, match="missing"):
        line.read_sta(os.path.join(case, "none.log"))


@pytest.mark.parametrize("old, new, message", [
    ("   0.030000    0.011246    0.007898    0.047416 v u7/Y (DLYE_X1)",
     "   0.030000    0.011246    0.0078x8    0.047416 v u7/Y (DLYE_X1)", "unparsed report line"),
    ("               0.011246    0.000000    0.047416 v y (out)\n"
     "                                       0.047416   data arrival time",
     "               0.011246    0.000000    0.047416 v y (out)", "no data arrival time"),
    ("                                       0.047416   data arrival time",
     "                                       0.047516   data arrival time", "is not the sum"),
    ("@@ max a_y_fall\nStartpoint: a (input port)",
     "@@ max a_y_fall\nStartpoint: an (input port)", "does not start with"),
    ("@@ next a_y_fall\n", "Warning: line.v line 9, module DLYE_X2 not found.\n@@ next a_y_fall\n",
     "reported 'Warning"),
    ("(Path is unconstrained)\n\n\n@@ max an_y_rise", "\n\n\n@@ max an_y_rise",
     "not framed"),
])
def test_a_garbled_report_fails(line, case, old, new, message):
    log = os.path.join(case, "sta.log")
    edit(log, old, new)
    with pytest.raises(line.LineError, match=message):
        line.read_sta(log)


def test_a_path_that_skips_a_stage_fails(line, case):
    log = os.path.join(case, "sta.log")
    edit(log, "   0.030000    0.011246    0.007898    0.039518 v u6/Y (DLYE_X1)\n"
              "   0.030000    0.011246    0.007898    0.047416 v u7/Y (DLYE_X1)",
         "   0.030000    0.011246    0.015796    0.047416 v u7/Y (DLYE_X1)")
    with pytest.raises(line.LineError, match=r"passes stages \[2, 3, 4, 5, 7\]"):
        line.read_sta(log)


@pytest.mark.parametrize("old, new, message", [
    ("0.047416 v u7/Y (DLYE_X1)", "0.047416 ^ u7/Y (DLYE_X1)", "u7/Y .* switches the other way"),
    ("0.042546 ^ u7/Y (DLYE_X1)", "0.042546 v u7/Y (DLYE_X1)", "u7/Y .* switches the other way"),
    ("0.033046 ^ u7/YN (DLYE_X1)", "0.033046 ^ u7/Y (DLYE_X1)", "leaves stage 7 on Y"),
])
def test_an_edge_of_the_wrong_sense_or_pin_fails(line, case, old, new, message):
    log = os.path.join(case, "sta.log")
    edit(log, old, new)
    with pytest.raises(line.LineError, match=message):
        line.read_sta(log)


def test_a_missing_sta_fails(line, case, monkeypatch):
    monkeypatch.setattr(line, "STA", "nosuchsta")
    with pytest.raises(line.LineError, match="nosuchsta is not on PATH"):
        line.measure(case, CORNER, lib_dir=case)


# ---- ngspice measurements ----------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("max_yn5_e1_high     =", "max_yn5_e1_hig      =", "no measurement max_yn5_e1_high"),
    ("max_y5_e2_high      =", "max_y5_e2_hig       =", "no measurement max_y5_e2_high"),
    ("next_y3_e2_after    =  2.042", "next_y3_e2_after    =  2.04x", "is not a number"),
    ("stop = 1.1000000000e-09\n", "", "no measurement stop"),
    ("@cmax_yn4[capacitance] = 2.2640000000e-14\n", "", r"no measurement @cmax_yn4\[capacitance\]"),
    ("threshold_low = 2.0000000000e-01", "threshold_low = 1.0000000000e-01",
     "threshold_low is 0.1, but the Liberty slew_lower_threshold_pct_rise is 20"),
])
def test_a_missing_or_garbled_measurement_fails(line, case, old, new, message):
    edit(os.path.join(case, "line.txt"), old, new)
    with pytest.raises((line.LineError, benchdata.BenchDataError), match=message):
        line.measure(case, CORNER, sta=lambda *_: os.path.join(case, "sta.log"), lib_dir=case)


def test_a_missing_table_fails(line, case):
    os.remove(os.path.join(case, "line.txt"))
    with pytest.raises(line.LineError, match="line.txt: missing"):
        line.measure(case, CORNER, lib_dir=case)


def test_a_failed_ngspice_measurement_fails(line, case):
    with open(os.path.join(case, "run.log"), "a") as handle:
        handle.write("Error: measure  max_y7_e2_high  when(WHEN) : out of interval\n"
                     " meas tran max_y7_e2_high when v(max_y7)=2.1 cross=1 td=6e-10 failed!\n")
    with pytest.raises(benchdata.BenchDataError, match="ngspice reported"):
        line.measure(case, CORNER, lib_dir=case)


@pytest.mark.parametrize("net, edge, step, passes", [
    ("y3", 2, -0.0999, False), ("y3", 2, -0.1001, True),
    ("yn3", 1, -0.0999, False), ("yn3", 1, -0.1001, True),
    ("y7", 1, 0.0999, False), ("y7", 1, 0.1001, True),
])
def test_a_net_that_does_not_switch_fails(line, case, net, edge, step, passes):
    table = table_of(case)
    table[f"next_{net}_e{edge}_after"] = table[f"next_{net}_e{edge}_before"] + step
    if passes:
        line.line_edges(table, "line.txt")
    else:
        with pytest.raises(line.LineError,
                           match=f"next_{net} moves by {step * 1e3:.3g} mV on edge {edge}"):
            line.line_edges(table, "line.txt")


@pytest.mark.parametrize("node, edge", [("max_yn6", 1), ("next_y3", 2), ("max_y7", 1)])
def test_crossings_out_of_order_fail(line, case, node, edge):
    table = table_of(case)
    low, high = f"{node}_e{edge}_low", f"{node}_e{edge}_high"
    table[low], table[high] = table[high], table[low]
    with pytest.raises(line.LineError, match=f"{node} crosses its thresholds .* on edge {edge}"):
        line.line_edges(table, "line.txt")


@pytest.mark.parametrize("net, other, edge", [("y4", "yn4", 2), ("yn4", "y4", 1),
                                              ("y7", "yn7", 1), ("yn7", "y7", 2)])
def test_a_net_that_moves_the_wrong_way_fails(line, case, net, other, edge):
    # a chain net must fall on its edge, and the other output of stage 7 rise
    table = table_of(case)
    for point in ("before", "after", "low", "delay", "high"):
        table[f"max_{net}_e{edge}_{point}"] = table[f"max_{other}_e{edge}_{point}"]
    with pytest.raises(line.LineError, match=f"max_{net} goes the wrong way on edge {edge}"):
        line.line_edges(table, "line.txt")


# ---- deck loads against the Liberty ------------------------------------------

@pytest.mark.parametrize("offset, passes", [(0.9e-18, True), (-0.9e-18, True),
                                            (1.1e-18, False), (-1.1e-18, False)])
def test_deck_capacitors_must_match_the_liberty(line, case, offset, passes):
    table = table_of(case)
    library = liberty.read(os.path.join(case, LIBRARY))
    table["@cmax_yn7[capacitance]"] += offset
    if passes:
        loads = line.check_loads(table, library, "line.txt")
        assert loads["yn7"] == pytest.approx(22.64e-15 + offset, abs=1e-24)
    else:
        with pytest.raises(line.LineError, match="cmax_yn7 is 22.64 fF, but the Liberty gives"):
            line.check_loads(table, library, "line.txt")


def test_a_changed_max_capacitance_fails_the_deck(line, case):
    path = os.path.join(case, LIBRARY)
    with open(path) as handle:
        text = handle.read()
    assert text.count("max_capacitance : 0.0300;") == 2
    with open(path, "w") as handle:
        handle.write(text.replace("max_capacitance : 0.0300;", "max_capacitance : 0.0400;"))
    with pytest.raises(line.LineError, match="cmax_y1 is 22.64 fF, .* 32.64 fF"):
        line.measure(case, CORNER, sta=lambda *_: os.path.join(case, "sta.log"), lib_dir=case)


# ---- OpenSTA against the Liberty tables --------------------------------------

def extrapolated(index_1, index_2, rows, slew, load):
    """Bilinear value of a table, carried on straight past its first and last rows.

    OpenSTA reads a point outside a table so. Whether the paths stay inside
    the rows is a test of its own.
    """
    def bracket(index, value):
        k = 0
        while k < len(index) - 2 and value > index[k + 1]:
            k += 1
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(index_1, slew)
    j, v = bracket(index_2, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def test_extrapolation_inside_the_table_is_the_interpolation():
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0]
    rows = [[1.0, 3.0], [2.0, 7.0], [5.0, 6.0]]
    for slew, load in ((1.0, 10.0), (1.5, 12.0), (3.0, 15.0), (4.0, 20.0)):
        assert extrapolated(index_1, index_2, rows, slew, load) == pytest.approx(
            liberty.interpolate(index_1, index_2, rows, slew, load), rel=1e-12)
    assert extrapolated(index_1, index_2, rows, 0.5, 10.0) == pytest.approx(0.5, rel=1e-12)
    assert extrapolated(index_1, index_2, rows, 5.0, 25.0) == pytest.approx(5.0, rel=1e-12)


def walk(line, library, name, slew, wires, swap=False):
    """Path delay from the tables, each stage's output slew into the next stage.

    The chain falls through stages 2 to 6, and stage 7 takes the arc from the
    same falling input to the path's output. With `swap` stage 7 reads the
    other edge of that output instead, at the same slew and load.
    """
    _, source, output, chain, _, rising = [edge for edge in line.EDGES if edge[0] == name][0]
    cell = library.one("cell", "DLYE_X1")
    total = 0.0
    for stage in line.STAGES:
        related, pin, sense = source, chain.upper(), "fall"
        if stage == line.STAGES[-1]:
            pin, sense = output, "rise" if rising else "fall"
            if swap:
                sense = "fall" if rising else "rise"
                related, = [arc[0] for arc in CELLS["DLYE_X1"]["arcs"]
                            if arc[1] == pin and arc[2] == sense]
        next_input = cell.one("pin", line.NEXT_INPUT[pin])
        load = float(next_input.value("capacitance")) + wires[(pin, stage)]
        delay, transition = (liberty.arc_table(library, "DLYE_X1", pin, related, kind)
                             for kind in (f"cell_{sense}", f"{sense}_transition"))
        total += extrapolated(*delay, slew, load)
        slew = extrapolated(*transition, slew, load)
    return total


def test_sta_paths_are_the_hand_sums_of_the_liberty_entries(line, case, root):
    lib_path = os.path.join(root, "lib", LIBRARY)
    library = liberty.read(lib_path)
    table = table_of(case)
    edges = line.line_edges(table, "line.txt")
    loads = {f"{prefix}{stage}": table[f"@cmax_{prefix}{stage}[capacitance]"]
             for prefix in ("y", "yn") for stage in line.STAGES}
    paths = line.read_sta(line.run_sta(case, lib_path, edges, loads))
    for load in line.LINES:
        wires = {(pin, stage): loads[f"{pin.lower()}{stage}"] * 1e12 if load == "max" else 0.0
                 for pin in ("Y", "YN") for stage in line.STAGES}
        for name, *_ in line.EDGES:
            slew = edges[(load, name)]["slew"] * 1e9
            hand = walk(line, library, name, slew, wires)
            swapped = walk(line, library, name, slew, wires, swap=True)
            timed = paths[(load, name)]["arrival"] * 1e9
            assert timed == pytest.approx(hand, abs=1e-5), f"{load} {name}"
            assert abs(swapped - timed) > 1e-3, f"{load} {name}"


@pytest.mark.parametrize("load", ["next", "max"])
def test_the_slews_along_each_line_lie_inside_the_liberty_rows(line, load):
    library = liberty.read(os.path.join(CASE, LIBRARY))
    edges = line.line_edges(table_of(CASE), "line.txt")
    paths = line.read_sta(os.path.join(CASE, "sta.log"))
    for name, source, output, chain, _, _ in line.EDGES:
        index = liberty.arc_table(library, "DLYE_X1", chain.upper(), source, "cell_fall")[0]
        slews = [edges[(load, name)]["slew"]] + [paths[(load, name)]["slews"][stage]
                                                 for stage in line.STAGES[:-1]]
        for stage, slew in zip(line.STAGES, slews):
            assert index[0] <= slew * 1e9 <= index[-1], f"{load} {name} stage {stage}"


# Liberty cell_fall of A to Y at the input slew and load of stage 4 in line
# next, against the same stage measured inside the line.
def test_a_liberty_entry_matches_its_stage_inside_the_line(line, root):
    library = liberty.read(os.path.join(root, "lib", LIBRARY))
    table = table_of(CASE)
    stage_in = line.net_edge(table, "next", "y3", 2, "line.txt")
    stage_out = line.net_edge(table, "next", "y4", 2, "line.txt")
    assert not stage_in["rising"] and not stage_out["rising"]
    delay = stage_out["time"] - stage_in["time"]
    load = float(library.one("cell", "DLYE_X1").one("pin", "A").value("capacitance"))
    entry = liberty.table_value(library, "DLYE_X1", "Y", "A", "cell_fall", stage_in["slew"] * 1e9,
                                load)
    assert entry * 1e-9 == pytest.approx(delay, rel=0.10, abs=0)
