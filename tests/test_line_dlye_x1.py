# ==============================================================================
# test_line_dlye_x1.py  line delay bench against the OpenSTA path
# ==============================================================================

import importlib.util
import os
import shutil

import pytest

from uvtau import benchdata
from uvtau.characterize import liberty

CASES   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CASE    = os.path.join(CASES, "line_dlye_x1_tt")
CORNER  = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
LIBRARY = "uvtau_tt_3p30V_27C.lib"

# figures of the tt run that the case was cut from
RUN_ERROR_PCT = 65.5988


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

def report(line, name, source, output, rising, delays):
    """One full path report as OpenSTA 3.1 prints it, at 9 digits."""
    mark = "^" if rising else "v"
    rule = "-" * 87
    rows = [f"{'':24}{0:12.9f}{0:12.9f} {mark} input external delay",
            f"{0.00735:12.9f}{0.008:12.9f}{0:12.9f}{0:12.9f} {mark} {source} (in)"]
    time = 0.0
    for stage, delay in delays.items():
        time += delay
        rows.append(f"{0.00735:12.9f}{0.008:12.9f}{delay:12.9f}{time:12.9f} {mark} "
                    f"u{stage}/{output.upper()} (DLYE_X1)")
    rows += [f"{'':12}{0.008:12.9f}{0:12.9f}{time:12.9f} {mark} {output} (out)",
             f"{'':36}{time:12.9f}   data arrival time"]
    return ([f"@@ {line} {name}", f"Startpoint: {source} (input port)",
             f"Endpoint: {output} (output port)", "Path Group: unconstrained", "Path Type: max",
             "", "        Cap        Slew       Delay        Time   Description", rule]
            + rows + [rule, "(Path is unconstrained)", "", ""])


def hand_log(line, path, arrivals):
    """A log of every path, each at its arrival in ns, spread evenly over the stages."""
    lines = []
    for load in line.LINES:
        for name, source, output, _, _, rising in line.EDGES:
            arrival = arrivals[(load, name)]
            delays = {stage: arrival / len(line.STAGES) for stage in line.STAGES}
            lines += report(load, name, source.lower(), output.lower(), rising, delays)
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
    assert figures["load_y_ff"] == pytest.approx(42.65)
    assert figures["load_yn_ff"] == pytest.approx(42.66)
    assert figures["next_a_y_rise_line_ps"] == pytest.approx(38.452, abs=1e-3)
    assert figures["next_a_y_rise_stage4_ps"] == pytest.approx(6.4015, abs=1e-3)
    assert figures["next_a_y_rise_sta_ps"] == pytest.approx(13.637, abs=1e-3)
    stages = [figures[f"next_a_y_rise_stage{stage}_ps"] for stage in line.STAGES]
    assert sum(stages) == pytest.approx(figures["next_a_y_rise_line_ps"], rel=1e-9)


def test_the_stored_report_reads_as_the_run_read_it(line, case):
    paths = line.read_sta(os.path.join(case, "sta.log"))
    assert paths[("next", "a_y_rise")]["arrival"] == pytest.approx(13.637e-12, abs=1e-16)
    assert paths[("max", "a_y_fall")]["arrival"] == pytest.approx(95.780e-12, abs=1e-16)
    assert sorted(paths[("max", "an_yn_rise")]["delays"]) == list(line.STAGES)


# ---- the 10 % row ------------------------------------------------------------

KEYS = [(load, name) for load in ("next", "max")
        for name in ("a_y_rise", "a_y_fall", "an_yn_rise", "an_yn_fall")]


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("factor, error", [(1.1001, 10.01), (0.8999, 10.01),
                                           (1.0999, 9.99), (0.9001, 9.99)])
def test_an_error_just_past_and_just_under_10_pct_on_each_edge(line, case, key, factor, error):
    figures = figures_with(line, case, {key: factor})
    assert figures[f"{key[0]}_{key[1]}_error_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["error_pct"] == pytest.approx(error, abs=1e-4)
    assert (figures["error_pct"] > 10) == (error > 10)


@pytest.mark.parametrize("first, second", [
    (("next", "a_y_rise"), ("max", "an_yn_fall")),
    (("max", "an_yn_fall"), ("next", "a_y_rise")),
    (("next", "a_y_fall"), ("next", "an_yn_rise")),
    (("next", "an_yn_rise"), ("next", "a_y_fall")),
])
def test_the_worst_edge_is_picked_in_either_order(line, case, first, second):
    figures = figures_with(line, case, {first: 1.03, second: 0.93})
    assert figures["error_pct"] == pytest.approx(7.0, abs=1e-4)
    assert figures[f"{first[0]}_{first[1]}_error_pct"] == pytest.approx(3.0, abs=1e-4)


# ---- OpenSTA report ----------------------------------------------------------

def test_a_missing_report_fails(line, case):
    log = os.path.join(case, "sta.log")
    with open(log) as handle:
        text = handle.read()
    start = text.index("@@ max an_yn_rise")
    end = text.index("@@ max an_yn_fall")
    with open(log, "w") as handle:
        handle.write(text[:start] + text[end:])
    with pytest.raises(line.LineError, match="no report of max an_yn_rise"):
        line.read_sta(log)


def test_a_missing_log_fails(line, case):
    with pytest.raises(line.LineError, match="missing"):
        line.read_sta(os.path.join(case, "none.log"))


@pytest.mark.parametrize("old, new, message", [
    ("   0.050000    0.017485    0.015887    0.015887 v u2/Y (DLYE_X1)",
     "   0.050000    0.017485    0.0158x7    0.015887 v u2/Y (DLYE_X1)", "unparsed report line"),
    ("              0.017493    0.000000    0.095780 v y (out)\n"
     "                                       0.095780   data arrival time",
     "              0.017493    0.000000    0.095780 v y (out)", "no data arrival time"),
    ("                                       0.095780   data arrival time",
     "                                       0.095880   data arrival time", "is not the sum"),
    ("@@ max a_y_fall\nStartpoint: a (input port)",
     "@@ max a_y_fall\nStartpoint: an (input port)", "does not start with"),
    ("@@ next a_y_rise\n", "Warning: line.v line 9, module DLYE_X2 not found.\n@@ next a_y_rise\n",
     "reported 'Warning"),
    ("(Path is unconstrained)\n\n\n@@ max an_yn_rise", "\n\n\n@@ max an_yn_rise",
     "not framed"),
])
def test_a_garbled_report_fails(line, case, old, new, message):
    log = os.path.join(case, "sta.log")
    edit(log, old, new)
    with pytest.raises(line.LineError, match=message):
        line.read_sta(log)


def test_a_path_that_skips_a_stage_fails(line, case):
    log = os.path.join(case, "sta.log")
    edit(log, "   0.050000    0.017493    0.015978    0.079802 v u6/Y (DLYE_X1)\n"
              "   0.050000    0.017493    0.015978    0.095780 v u7/Y (DLYE_X1)",
         "   0.050000    0.017493    0.031956    0.095780 v u7/Y (DLYE_X1)")
    with pytest.raises(line.LineError, match=r"passes stages \[2, 3, 4, 5, 7\]"):
        line.read_sta(log)


def test_an_edge_of_the_wrong_sense_fails(line, case):
    log = os.path.join(case, "sta.log")
    edit(log, "0.095780 v u7/Y (DLYE_X1)", "0.095780 ^ u7/Y (DLYE_X1)")
    with pytest.raises(line.LineError, match="u7/Y .* switches the other way"):
        line.read_sta(log)


def test_a_missing_sta_fails(line, case, monkeypatch):
    monkeypatch.setattr(line, "STA", "nosuchsta")
    with pytest.raises(line.LineError, match="nosuchsta is not on PATH"):
        line.measure(case, CORNER, lib_dir=case)


# ---- ngspice measurements ----------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("max_yn5_e2_high     =", "max_yn5_e2_hig      =", "no measurement max_yn5_e2_high"),
    ("next_y3_level1      =  2.422", "next_y3_level1      =  2.42x", "is not a number"),
    ("stop = 1.1000000000e-09\n", "", "no measurement stop"),
    ("@cmax_yn4[capacitance] = 4.2660000000e-14\n", "", r"no measurement @cmax_yn4\[capacitance\]"),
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


def test_a_net_that_does_not_switch_fails(line, case):
    table = table_of(case)
    table["next_y3_level1"] = table["next_y3_level0"] + 0.05
    with pytest.raises(line.LineError, match="next_y3 moves by 50 mV on edge 1"):
        line.line_edges(table, "line.txt")


def test_crossings_out_of_order_fail(line, case):
    table = table_of(case)
    table["max_yn6_e2_low"], table["max_yn6_e2_high"] = table["max_yn6_e2_high"], table["max_yn6_e2_low"]
    with pytest.raises(line.LineError, match="max_yn6 crosses its thresholds"):
        line.line_edges(table, "line.txt")


def test_a_net_that_moves_the_wrong_way_fails(line, case):
    table = table_of(case)
    for edge in ("e1", "e2"):
        for point in ("low", "delay", "high"):
            table[f"next_y4_{edge}_{point}"] = table[f"next_yn4_{edge}_{point}"]
    for level in ("level0", "level1", "level2"):
        table[f"next_y4_{level}"] = table[f"next_yn4_{level}"]
    with pytest.raises(line.LineError, match="next_y4 goes the wrong way on edge 1"):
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
        assert loads["yn7"] == pytest.approx(42.66e-15 + offset, abs=1e-24)
    else:
        with pytest.raises(line.LineError, match="cmax_yn7 is 42.66 fF, but the Liberty gives"):
            line.check_loads(table, library, "line.txt")


def test_a_changed_max_capacitance_fails_the_deck(line, case):
    path = os.path.join(case, LIBRARY)
    with open(path) as handle:
        text = handle.read()
    assert text.count("max_capacitance : 0.0500;") == 2
    with open(path, "w") as handle:
        handle.write(text.replace("max_capacitance : 0.0500;", "max_capacitance : 0.0300;"))
    with pytest.raises(line.LineError, match="cmax_y1 is 42.65 fF, .* 22.65 fF"):
        line.measure(case, CORNER, sta=lambda *_: os.path.join(case, "sta.log"), lib_dir=case)


# ---- OpenSTA against the Liberty tables --------------------------------------

def walk(library, output, source, rising, slew, wires):
    """Path delay from the tables, each stage's output slew into the next stage."""
    pin = float(library.one("cell", "DLYE_X1").one("pin", source).value("capacitance"))
    delay_kind, slew_kind = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
    total = 0.0
    for wire in wires:
        entry = liberty.cell_delay(library, "DLYE_X1", output, source, slew, pin + wire)
        total += entry[delay_kind]
        slew = entry[slew_kind]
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
        for name, source, output, prefix, _, rising in line.EDGES:
            slew = edges[(load, name)]["slew"] * 1e9
            wires = [loads[f"{prefix}{stage}"] * 1e12 if load == "max" else 0.0
                     for stage in line.STAGES]
            hand = walk(library, output, source, rising, slew, wires)
            swapped = walk(library, output, source, not rising, slew, wires)
            timed = paths[(load, name)]["arrival"] * 1e9
            assert timed == pytest.approx(hand, abs=1e-5), f"{load} {name}"
            assert abs(swapped - timed) > 1e-3, f"{load} {name}"


# Liberty cell_rise of A to Y at the input slew and load of stage 4 in line next,
# against the same stage measured inside the line. The committed Liberty comes
# from straight complementary ramps, which the line never shows.
@pytest.mark.xfail(strict=True, reason="stage 4 of line next, A to Y rising, at tt: "
                   "6.40 ps measured inside the line at an 8.17 ps input slew into 7.35 fF, "
                   "against 2.58 ps in the committed Liberty, 60 % short")
def test_a_liberty_entry_matches_its_stage_inside_the_line(line, root):
    library = liberty.read(os.path.join(root, "lib", LIBRARY))
    table = table_of(CASE)
    stage_in = line.net_edge(table, "next", "y3", 1, "line.txt")
    stage_out = line.net_edge(table, "next", "y4", 1, "line.txt")
    delay = stage_out["time"] - stage_in["time"]
    load = float(library.one("cell", "DLYE_X1").one("pin", "A").value("capacitance"))
    entry = liberty.cell_delay(library, "DLYE_X1", "Y", "A", stage_in["slew"] * 1e9, load)
    assert entry["cell_rise"] * 1e-9 == pytest.approx(delay, rel=0.10)
