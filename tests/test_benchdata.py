# ==============================================================================
# test_benchdata.py  ngspice output readers against cut-down runs
# ==============================================================================

import os

import numpy
import pytest

import bench_cases
from uvtau import benchdata
from uvtau.benchdata import BenchDataError


@pytest.fixture(scope="module")
def cases(root):
    return os.path.join(root, "tests", "cases")


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = bench_cases.run_deck("rc_ascii.sp", str(tmp_path_factory.mktemp("rc_ascii")))
    return os.path.join(folder, "rc_ascii.raw")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ---- listing -----------------------------------------------------------------

def test_listing_gives_terminals_model_and_geometry(cases):
    listing = benchdata.read_listing(os.path.join(cases, "swing_tt", "listing.txt"))
    switch = listing["q.x1.x$33.qnpn13g2"]
    assert switch["nodes"] == ["x1.cn", "a", "x1.ep", "x1.x$33.s1", "x1.x$33.t"]
    assert switch["model"] == "npn13g2_nx_vbic"
    load = listing["n.x1.x$35.nr1"]
    assert load["nodes"][0] == "x1.cp" and load["nodes"][2] == "vdd"
    assert load["parameters"]["l"] == pytest.approx(2.825e-6)
    assert load["parameters"]["w"] == pytest.approx(2.006e-6)
    assert listing["n.x1.x$12.nsg13_hv_nmos"]["nodes"] == ["vss", "vbn", "x1.ep", "vss"]
    assert "vsup" not in listing


def test_listing_drops_a_parameter_cut_short(cases):
    listing = benchdata.read_listing(os.path.join(cases, "swing_tt", "listing.txt"))
    tail = listing["n.x1.x$11.nsg13_hv_nmos"]["parameters"]
    assert "factuo" not in tail
    assert tail["w"] == pytest.approx(4e-6)


def test_listing_cut_inside_a_number_keeps_no_wrong_value(tmp_path):
    path = write(tmp_path, "listing.txt",
                 "\t* title\n\n   1 : n.x1.nr1 a vss b x1.dt x1:res_rppd l=    2.8e-06     w=    2.00\n")
    assert "w" not in benchdata.read_listing(path)["n.x1.nr1"]["parameters"]


@pytest.mark.parametrize("text", [
    "\t* title\n   1 : q.x1.q1 c b e s t x1:npn13g2 m=1 \nnot a listing line\n",
    "\t* title\n   1 : q.x1.q1 c b e s t x1:npn13g2 m=1 \n   2 : q.x1.q1 c b e s t x1:npn13g2 m=1 \n",
    "   1 : q.x1.q1 c b e s t x1:npn13g2 m=1 \n",
    "\t* title\n   1 : q.x1.q1 c b e s t m=1 \n",
    "\t* title\n   1 : vsup vdd 0 3.3\n",
    "",
])
def test_garbled_listing_fails(tmp_path, text):
    with pytest.raises(BenchDataError):
        benchdata.read_listing(write(tmp_path, "listing.txt", text))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(BenchDataError, match="missing"):
        benchdata.read_listing(os.path.join(tmp_path, "listing.txt"))


# ---- show tables -------------------------------------------------------------

def test_show_q_reads_every_block(cases):
    rows = benchdata.read_show(os.path.join(cases, "swing_tt", "show_q_a_low.txt"))
    assert len(rows) == 8
    assert rows["q.x1.x$32.qnpn13g2"]["ie"] == pytest.approx(-0.00101926)
    assert rows["q.x2.x$34.qnpn13g2"]["model"] == "x2.x$34:npn13g2_nx_vb"


def test_show_n_names_cut_short_match_the_listing(cases):
    rows = benchdata.read_show(os.path.join(cases, "show_n_cut.txt"))
    full = ["n.x1.x$19.nsg13_hv_nmos", "n.x1.x$20.nsg13_hv_nmos", "n.x1.x$21.nsg13_hv_nmos",
            "n.xbias.x$3.nsg13_hv_nmos", "n.xbias.x$4.nsg13_hv_nmos", "n.xbias.x$5.nsg13_hv_pmos",
            "n.x1.x$2.nsg13_hv_nmos"]
    names = benchdata.match_names(rows, full)
    assert names["n.xbias.x$5.nsg13_hv_"] == "n.xbias.x$5.nsg13_hv_pmos"
    assert names["n.x1.x$20.nsg13_hv_nm"] == "n.x1.x$20.nsg13_hv_nmos"
    assert rows["n.x1.x$20.nsg13_hv_nm"]["vdss"] == pytest.approx(0.435897)


def test_ambiguous_or_missing_shown_name_fails():
    with pytest.raises(BenchDataError, match="ambiguous"):
        benchdata.match_names({"n.x1.x$1": {}}, ["n.x1.x$1.a", "n.x1.x$1.b"])
    with pytest.raises(BenchDataError, match="missing"):
        benchdata.match_names({"n.x1.x$9.nsg": {}}, ["n.x1.x$1.nsg13"])


@pytest.mark.parametrize("text", [
    " VBIC: model\n     device q.a q.b\n        vbe 0.8\n",
    " VBIC: model\n     device q.a q.b\n        vbe 0.8 nan\n",
    " VBIC: model\n     device q.a q.b\n        vbe 0.8 0.8v\n",
    " VBIC: model\n        vbe 0.8 0.8\n",
    "     device q.a q.b\n        vbe 0.8 0.8\n",
    "",
])
def test_garbled_show_fails(tmp_path, text):
    with pytest.raises(BenchDataError):
        benchdata.read_show(write(tmp_path, "show.txt", text))


# ---- print all ---------------------------------------------------------------

def test_print_reads_node_voltages(cases):
    nodes = benchdata.read_print(os.path.join(cases, "swing_tt", "op_a_high.txt"))
    assert nodes["x2.x$33.t"] == pytest.approx(15.568222437)
    assert nodes["y"] == pytest.approx(2.4187556689)


@pytest.mark.parametrize("text", ["y = 2.4\ny 2.5\n", "y = 2.4\ny = 2.5\n", "y = nan\n", "y = \n", ""])
def test_garbled_print_fails(tmp_path, text):
    with pytest.raises(BenchDataError):
        benchdata.read_print(write(tmp_path, "op.txt", text))


# ---- raw files ---------------------------------------------------------------

def binary_copy(raw, path):
    names = list(raw)
    header = ["Title: copy", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(raw['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = numpy.column_stack([raw[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(table.tobytes())


def test_ascii_raw_holds_every_point(rc_raw):
    raw = benchdata.read_raw(rc_raw)
    assert set(raw) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert len(raw["time"]) == 25
    assert raw["time"][-1] == pytest.approx(1e-9)
    assert raw["v(in)"].max() == pytest.approx(1.0)


def test_binary_raw_agrees_with_ascii(rc_raw, tmp_path):
    raw = benchdata.read_raw(rc_raw)
    path = os.path.join(tmp_path, "copy.raw")
    binary_copy(raw, path)
    again = benchdata.read_raw(path)
    for name in raw:
        assert numpy.array_equal(raw[name], again[name])


def test_binary_raw_cut_short_fails(rc_raw, tmp_path):
    path = os.path.join(tmp_path, "copy.raw")
    binary_copy(benchdata.read_raw(rc_raw), path)
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:-8])
    with pytest.raises(BenchDataError, match="bytes"):
        benchdata.read_raw(path)


@pytest.mark.parametrize("old, new", [
    ("Flags: real", "Flags: complex"),
    ("No. Points: 25", "No. Points: 26"),
    ("No. Variables: 4", "No. Variables: 5"),
    ("\t2\tv(out)\tvoltage", "\t7\tv(out)\tvoltage"),
    ("\t1.000000000000000e-09", "\t1.0e-09x"),
])
def test_garbled_raw_fails(rc_raw, tmp_path, old, new):
    with open(rc_raw) as handle:
        text = handle.read()
    assert old in text
    with pytest.raises(BenchDataError):
        benchdata.read_raw(write(tmp_path, "bad.raw", text.replace(old, new, 1)))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchDataError, match="missing"):
        benchdata.read_raw(os.path.join(tmp_path, "tran.raw"))


# ---- run folders -------------------------------------------------------------

def test_clean_log_passes(cases):
    benchdata.check_log(os.path.join(cases, "swing_tt", "run.log"))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5.1e-08",
    "tran simulation(s) aborted",
    "Error: no such vector y",
    "Warning: source stepping failed",
])
def test_log_with_a_failure_fails(tmp_path, line):
    path = write(tmp_path, "run.log", f"Circuit: x\n{line}\n")
    with pytest.raises(BenchDataError):
        benchdata.check_log(path)


def test_recovered_warnings_are_no_failure(tmp_path):
    benchdata.check_log(write(tmp_path, "run.log",
                              "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than vmax\n"
                              "Warning: singular matrix:  check node q.xav.qnpn13g2#emitter\n"
                              "Note: Dynamic gmin stepping completed\n"))


def test_transient_stop_and_completion(tmp_path):
    deck = write(tmp_path, "run.sp", "t\n.control\ntran 1p 67n 0 10p\n.endc\n")
    stop = benchdata.transient_stop(deck)
    assert stop == pytest.approx(67e-9)
    benchdata.check_transient({"time": numpy.array([0.0, 67e-9])}, stop, "tran.raw")
    with pytest.raises(BenchDataError, match="ends at"):
        benchdata.check_transient({"time": numpy.array([0.0, 51e-9])}, stop, "tran.raw")


def test_transient_stops_keep_the_deck_order(tmp_path):
    deck = write(tmp_path, "run.sp", "t\n.control\ntran 1p 58n 0 10p\nop\ntran 0.1p 6.2n 0 0.2p\n.endc\n")
    assert benchdata.transient_stops(deck) == pytest.approx([58e-9, 6.2e-9])
    assert benchdata.transient_stops(write(tmp_path, "op.sp", "t\nop\n")) == []
    with pytest.raises(BenchDataError, match="without a stop"):
        benchdata.transient_stops(write(tmp_path, "bad.sp", "t\ntran 1p 5n\ntran 1p\n"))


@pytest.mark.parametrize("text", ["t\nop\n", "t\ntran 1p 5n\ntran 1p 6n\n", "t\ntran 1p\n"])
def test_deck_without_one_tran_fails(tmp_path, text):
    with pytest.raises(BenchDataError):
        benchdata.transient_stop(write(tmp_path, "run.sp", text))


@pytest.mark.parametrize("text, value", [("67n", 67e-9), ("1meg", 1e6), ("10p", 1e-11),
                                         ("2.5", 2.5), ("1e-3", 1e-3), ("3mV", 3e-3)])
def test_spice_numbers(text, value):
    assert benchdata.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(BenchDataError):
        benchdata.spice_number("n67")


def test_strict_spice_number_refuses_trailing_letters():
    assert benchdata.spice_number("1.5q") == pytest.approx(1.5)
    assert benchdata.spice_number("0.185684f", strict=True) == pytest.approx(0.185684e-15)
    assert benchdata.spice_number("2a", strict=True) == pytest.approx(2e-18)
    with pytest.raises(BenchDataError):
        benchdata.spice_number("1.5q", strict=True)
    with pytest.raises(BenchDataError):
        benchdata.spice_number("3fF", strict=True)


# ---- signoff run environment -------------------------------------------------

RUN = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}


def test_run_environment_reads_the_four_variables(monkeypatch):
    for key, value in RUN.items():
        monkeypatch.setenv(key, value)
    assert benchdata.run_environment() == ("/tmp/run", "tt", 3.3, 27.0)


@pytest.mark.parametrize("key", sorted(RUN))
def test_run_environment_without_a_variable_fails(monkeypatch, key):
    for name, value in RUN.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(key)
    with pytest.raises(benchdata.BenchDataError, match=f"{key} is not set"):
        benchdata.run_environment()


def test_run_environment_with_a_garbled_supply_fails(monkeypatch):
    for name, value in RUN.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    with pytest.raises(benchdata.BenchDataError, match="3.3V"):
        benchdata.run_environment()


@pytest.mark.parametrize("vdd, temperature, passes", [(3.3009, 27, True), (3.3011, 27, False),
                                                      (3.2991, 27, True), (3.3, 27.0011, False)])
def test_run_corner_just_past_its_supply_or_temperature_fails(root, vdd, temperature, passes):
    if passes:
        assert benchdata.run_corner("tt", vdd, temperature, root)["process"] == "tt"
    else:
        with pytest.raises(benchdata.BenchDataError, match="but the run is at"):
            benchdata.run_corner("tt", vdd, temperature, root)


def test_run_corner_of_an_unknown_name_fails(root):
    with pytest.raises(benchdata.BenchDataError, match="no corner nocorner"):
        benchdata.run_corner("nocorner", 3.3, 27, root)
