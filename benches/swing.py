# ==============================================================================
# swing.py  swing of a resistor-loaded stage against I x R
# ==============================================================================

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from uvtau import benchdata  # noqa: E402
from uvtau.benchdata import BenchDataError  # noqa: E402
from uvtau.characterize import models as model_list  # noqa: E402

MODELS = model_list.MODEL_DIR
INPUT, INPUT_BAR = "a", "an"
SUPPLY = "vdd"
STATES = ("a_high", "a_low")


# ---- kit resistor model ------------------------------------------------------

def assignments(lines):
    values = {}
    for line in lines:
        text = line.split(";", 1)[0].strip()
        if text.lower().startswith(".param"):
            text = text[len(".param"):]
        elif text.startswith("+"):
            text = text[1:]
        else:
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
            values[key.lower()] = value
    return values


def block(text, start, end, where):
    match = re.search(rf"^{start}\s*$(.*?)^{end}\b", text, re.I | re.M | re.S)
    if not match:
        raise BenchDataError(f"{where}: no block '{start}'")
    return match.group(1).splitlines()


def number(values, key, where, default=None):
    if key not in values:
        if default is None:
            raise BenchDataError(f"{where}: no value of {key}")
        return default
    try:
        return float(values[key])
    except ValueError:
        raise BenchDataError(f"{where}: {key} = {values[key]} is not a number") from None


def rppd_model(models, section):
    """rppd sheet, end and width terms of the kit model at a resistor corner."""
    corner_path = os.path.join(models, "cornerRES.lib")
    model_path = os.path.join(models, "resistors_mod.lib")
    corner = assignments(block(benchdata.read_text(corner_path),
                               rf"\.lib\s+{section}", rf"\.endl\s+{section}", corner_path))
    text = benchdata.read_text(model_path)
    subckt = assignments(block(text, r"\.subckt\s+rppd\s+1\s+2\s+bn", r"\.ends\s+rppd", model_path))
    model = assignments(block(text, r"\.model\s+res_rppd\s+r3_cmc", r"\.ends\s+rppd", model_path))

    where = f"{model_path} rppd"
    width = re.fullmatch(r"w\+([0-9.e+-]+)", subckt.get("weff", ""), re.I)
    if not width:
        raise BenchDataError(f"{where}: weff is not w plus an offset")
    if model.get("rc") != "rz" or not subckt.get("rz", "").startswith("rzspec/w"):
        raise BenchDataError(f"{where}: end resistance is not rzspec/w")
    if number(subckt, "postsim", where) != 0:
        raise BenchDataError(f"{where}: postsim is set")
    sheet = model.get("rsh", "")
    return {
        "sheet":        number(corner, sheet.lower(), f"{corner_path} {section}"),
        "width_offset": float(width.group(1)),
        "xw_um":        number(model, "xw", where, 0.0),
        "rzspec":       number(subckt, "rzspec", where),
        "tc1":          number(model, "tc1", where, 0.0),
        "tc2":          number(model, "tc2", where, 0.0),
        "tc1rc":        number(model, "tc1rc", where, 0.0),
        "tc2rc":        number(model, "tc2rc", where, 0.0),
        "tnom":         number(model, "tnom", where, 27.0),
    }


def rppd_ohms(model, width, length, temperature, contacts=(1, 1)):
    """Resistance of an rppd from the listed (effective) width and length."""
    delta = temperature - model["tnom"]
    drawn = width - model["width_offset"]
    body = model["sheet"] * (length * 1e6) / (width * 1e6 + model["xw_um"])
    body *= 1 + delta * (model["tc1"] + delta * model["tc2"])
    ends = (model["rzspec"] / drawn) * sum(1.0 / count for count in contacts)
    ends *= 1 + delta * (model["tc1rc"] + delta * model["tc2rc"])
    return body + ends


# ---- bench -------------------------------------------------------------------

def resistor_section(deck):
    for line in benchdata.read_text(deck).splitlines():
        match = re.match(r"^\s*\.lib\s+\S*cornerRES\.lib\s+(\S+)", line, re.I)
        if match:
            return match.group(1)
    raise BenchDataError(f"{deck}: no cornerRES.lib line")


def only(items, what):
    if len(items) != 1:
        raise BenchDataError(f"{len(items)} {what}, one expected")
    return items[0]


def stage(listing):
    """Switching pair, output follower and load of the stage driven from A, AN."""
    npn = {name: device for name, device in listing.items() if device["model"].startswith("npn13g2")}
    switch = only([name for name, device in npn.items() if device["nodes"][1] == INPUT],
                  f"npn with the base on {INPUT}")
    switch_bar = only([name for name, device in npn.items() if device["nodes"][1] == INPUT_BAR],
                      f"npn with the base on {INPUT_BAR}")
    collector = npn[switch_bar]["nodes"][0]
    follower = only([name for name, device in npn.items() if device["nodes"][1] == collector],
                    f"follower with the base on {collector}")
    loads = [name for name, device in listing.items()
             if device["model"] == "res_rppd"
             and {device["nodes"][0], device["nodes"][2]} == {collector, SUPPLY}]
    load = only(loads, f"rppd from {SUPPLY} to {collector}")
    return {"switch": switch, "switch_bar": switch_bar, "output": npn[follower]["nodes"][2],
            "load": load}


def parameter(device, key, name):
    if key not in device["parameters"]:
        raise BenchDataError(f"{name}: no {key} in the listing")
    return device["parameters"][key]


def measure(folder, models, temperature):
    benchdata.check_log(os.path.join(folder, "run.log"))
    listing = benchdata.read_listing(os.path.join(folder, "listing.txt"))
    parts = stage(listing)
    levels = {}
    tail = {}
    for state in STATES:
        nodes = benchdata.read_print(os.path.join(folder, f"op_{state}.txt"))
        if parts["output"] not in nodes:
            raise BenchDataError(f"op_{state}.txt: no voltage of {parts['output']}")
        levels[state] = nodes[parts["output"]]
        rows = benchdata.read_show(os.path.join(folder, f"show_q_{state}.txt"))
        names = {full: short for short, full in benchdata.match_names(rows, listing).items()}
        total = 0.0
        for device in (parts["switch"], parts["switch_bar"]):
            if device not in names or "ie" not in rows[names[device]]:
                raise BenchDataError(f"show_q_{state}.txt: no emitter current of {device}")
            total += abs(rows[names[device]]["ie"])
        tail[state] = total
    resistor = listing[parts["load"]]
    contacts = (parameter(resistor, "c1", parts["load"]), parameter(resistor, "c2", parts["load"]))
    section = resistor_section(os.path.join(folder, "run.sp"))
    ohms = rppd_ohms(rppd_model(models, section), parameter(resistor, "w", parts["load"]),
                     parameter(resistor, "l", parts["load"]), temperature, contacts)
    swing = levels["a_high"] - levels["a_low"]
    current = tail["a_low"]
    expected = current * ohms
    return {"swing_v": swing, "itail_ma": current * 1e3, "rload_ohm": ohms,
            "error_pct": 100 * abs(swing - expected) / expected}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        models = os.path.join(os.environ["PDK_ROOT"], MODELS)
    except (KeyError, ValueError) as error:
        print(f"swing: environment: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, models, temperature)
    except BenchDataError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
