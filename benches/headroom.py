# ==============================================================================
# headroom.py  headroom figures of a headroom bench run
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata, headroom  # noqa: E402

# ---- benches -----------------------------------------------------------------

# bench                 cell instances under test        settled states
BENCHES = {
    "headroom_dlye_x1":  (("x1", "x2", "x3", "x4"),  ("a_high", "a_low")),
    "headroom_itail_pd": (("xbias", "x1"),           ("pd_low", "pd_high")),
}
BIAS_NETS = ("vbn",)
SUPPLY    = "vdd"


def bench_name(folder, arguments):
    if arguments:
        return arguments[0]
    return os.path.basename(os.path.dirname(os.path.normpath(folder)))


def vector(raw, name):
    if name not in raw:
        raise benchdata.BenchDataError(f"no vector {name} in the base current sweep")
    return raw[name]


def load_state(folder, state, listing, supply):
    nodes = benchdata.read_print(os.path.join(folder, f"op_{state}.txt"))
    # ngspice falls back to a transient op from the sources' time-zero values
    # when an operating point fails, which would judge a supply at 0 V.
    if abs(nodes.get(SUPPLY, float("nan")) - supply) > 1e-3 or SUPPLY not in nodes:
        raise headroom.HeadroomError(f"state {state}: {SUPPLY} is {nodes.get(SUPPLY)}, "
                                     f"not the bench's {supply} V")
    shown = {}
    for table in ("q", "n"):
        rows = benchdata.read_show(os.path.join(folder, f"show_{table}_{state}.txt"))
        names = benchdata.match_names(rows, listing)
        shown[table] = {names[name]: row for name, row in rows.items()}
    return {"name": state, "nodes": nodes, "npn": shown["q"], "mos": shown["n"]}


def measure(folder, bench, supply):
    if bench not in BENCHES:
        raise headroom.HeadroomError(f"unknown headroom bench {bench}")
    cells, states = BENCHES[bench]
    benchdata.check_log(os.path.join(folder, "run.log"))
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    settled = [load_state(folder, state, listing, supply) for state in states]
    raw_path = os.path.join(folder, "tran.raw")
    raw = benchdata.read_raw(raw_path)
    benchdata.check_transient(raw, benchdata.transient_stop(os.path.join(folder, "run.sp")), raw_path)
    sweep = benchdata.read_raw(os.path.join(folder, "avalanche.raw"))
    table = headroom.base_ratio_table(
        vector(sweep, "v(av_c)") - vector(sweep, "v(av_b)"),
        vector(sweep, "i(@q.xav.qnpn13g2[ib])"), vector(sweep, "i(@q.xav.qnpn13g2[ic])"))
    return headroom.evaluate(listing, settled, raw, table, cells, BIAS_NETS)


def report(result):
    lines = [f"{'figure':18s} {'worst':>10s} {'limit':>7s}  device, where"]
    for rule, (value, device, place) in result["worst"].items():
        bound, limit = headroom.RULES[rule][:2]
        lines.append(f"{rule:18s} {value:10.4f} {bound} {limit:5g}  {device}, {place}")
    lines.append(f"breaches: {result['violations']}")
    for rule, device, value, place in result["breaches"]:
        lines.append(f"  {rule:18s} {value:10.4f}  {device}, {place}")
    return "\n".join(lines) + "\n"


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
    text = report(result)
    with open(os.path.join(folder, "headroom.txt"), "w") as handle:
        handle.write(text)
    sys.stderr.write(text)
    for rule, value in result["figures"].items():
        print(f"{rule} = {value:.6g}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
