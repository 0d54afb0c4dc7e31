# ==============================================================================
# headroom.py  headroom figures of a headroom bench run
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata, headroom  # noqa: E402

# ---- benches -----------------------------------------------------------------

DLYP4_CHAINS = tuple(f"x{index}" for index in range(1, 9))

# Benches whose settled states are ngspice operating points, with the base
# current sweep in the deck, and the raw file that each tran line of the deck
# writes, in the deck's order.

# bench                 cell instances under test        operating points  at the crossing  transients
BENCHES = {
    "headroom_dlye_x1":  (("x1", "x2", "x3", "x4"),  ("a_high", "a_low"), ("crossing",),
                          ("tran.raw", "edges.raw")),
    "headroom_itail_pd": (("xbias", "x1"),           ("pd_low", "pd_high"), (), ("tran.raw",)),
}

# Benches whose settled states are held in their one transient, up to a pause
# whose time the deck prints to a file or to the end of the run, with the
# control nodes that each state holds. The base current reference runs alone
# beside them, because a sweep of the whole bench took minutes or failed.

# bench                cell instances under test
TRANSIENT_BENCHES = {
    "headroom_dlyp4": (DLYP4_CHAINS, {
        "a_high":  ("pause_a_high.txt", {"state": 0.0}),
        "a_low":   ("end",              {"state": 1.0}),
    }),
    "headroom_rbias": (("xrbias",), {
        "settled": ("end",              {"ramp": 1.0, "high": 0.0, "low": 0.0}),
    }),
}
BIAS_NETS = ("vbn",)
SUPPLY    = "vdd"


def bench_name(folder, arguments):
    if arguments:
        return arguments[0]
    return os.path.basename(os.path.dirname(os.path.normpath(folder)))


def load_state(folder, state, listing, supply):
    return headroom.load_state(folder, state, listing, supply, supply_node=SUPPLY)


def read_transients(folder, files):
    """Each transient of the deck, checked to have reached its stop time and
    labelled by its raw file's name."""
    stops = benchdata.transient_stops(os.path.join(folder, "run.sp"))
    if len(stops) != len(files):
        raise benchdata.BenchDataError(f"{folder}: {len(stops)} tran lines, "
                                       f"{len(files)} expected ({', '.join(files)})")
    transients = []
    for name, stop in zip(files, stops):
        path = os.path.join(folder, name)
        raw = benchdata.read_raw(path)
        benchdata.check_transient(raw, stop, path)
        transients.append((os.path.splitext(name)[0], raw))
    return transients


def measure_ops(folder, bench, supply):
    cells, states, crossing_states, files = BENCHES[bench]
    benchdata.check_log(os.path.join(folder, "run.log"))
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    settled = [load_state(folder, state, listing, supply) for state in states]
    crossings = [load_state(folder, state, listing, supply) for state in crossing_states]
    transients = read_transients(folder, files)
    table = headroom.sweep_table(benchdata.read_raw(os.path.join(folder, "avalanche.raw")))
    return headroom.evaluate(listing, settled, transients, table, cells, BIAS_NETS, crossings)


def measure_transient(folder, bench, supply):
    cells, states = TRANSIENT_BENCHES[bench]
    benchdata.check_log(os.path.join(folder, "run.log"))
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    raw_path = os.path.join(folder, "tran.raw")
    raw = benchdata.read_raw(raw_path)
    benchdata.check_transient(raw, benchdata.transient_stop(os.path.join(folder, "run.sp")), raw_path)
    settled = []
    for state, (moment, held) in states.items():
        if moment == "end":
            moment = None
        else:
            moment = headroom.pause_time(os.path.join(folder, moment))
        settled.append(headroom.load_transient_state(folder, state, raw, moment, listing, supply,
                                                     supply_node=SUPPLY, held=held,
                                                     where=raw_path))
    table = headroom.reference_table(folder)
    return headroom.evaluate(listing, settled, raw, table, cells, BIAS_NETS)


def measure(folder, bench, supply):
    if bench in BENCHES:
        return measure_ops(folder, bench, supply)
    if bench in TRANSIENT_BENCHES:
        return measure_transient(folder, bench, supply)
    raise headroom.HeadroomError(f"unknown headroom bench {bench}")


def ambient():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        return None


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("headroom: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    bench = bench_name(folder, arguments)
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("headroom: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        result = measure(folder, bench, supply)
    except (benchdata.BenchDataError, headroom.HeadroomError) as error:
        print(f"headroom: {bench}: {error}", file=sys.stderr)
        return 1
    text = headroom.describe(result, ambient())
    with open(os.path.join(folder, "headroom.txt"), "w") as handle:
        handle.write(text)
    sys.stderr.write(text)
    for rule, value in result["figures"].items():
        print(f"{rule} = {value:.6g}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
