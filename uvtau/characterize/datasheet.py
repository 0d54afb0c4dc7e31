# ==============================================================================
# datasheet.py  one-page datasheets from Liberty and the signoff run
# ==============================================================================

import argparse
import csv
import hashlib
import json
import os
import re
import subprocess
import sys

from uvtau.characterize import config, liberty
from uvtau.characterize.cells import DRIVER, LOADS_PF, SPECIFY_POINT

GENERATOR = "python -m uvtau.characterize.datasheet"
KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_CELL = "sg13g2_dlygate4sd1_1"
KIT_SLEW_NS = 0.0186
TOGGLE_HZ = 1e9


class DatasheetError(RuntimeError):
    pass


# ---- signoff run -------------------------------------------------------------

class Run:
    """Figures of one signoff run: spec rows and the lines each bench printed."""

    def __init__(self, folder):
        self.folder = folder
        report = os.path.join(folder, "report.json")
        values = os.path.join(folder, "spec", "values.csv")
        for path in (report, values):
            if not os.path.isfile(path):
                raise DatasheetError(f"{path}: no such file; run signoff first")
        with open(report) as handle:
            self.report = json.load(handle)
        with open(values, newline="") as handle:
            self.rows = list(csv.DictReader(handle))
        if not self.rows or "row" not in self.rows[0]:
            raise DatasheetError(f"{values}: no rows")

    def inputs(self, path):
        digest = self.report.get("inputs", {}).get(path)
        if not digest:
            raise DatasheetError(f"the signoff run did not read {path}")
        return digest[:12]

    def row(self, name):
        found = [r for r in self.rows if r["row"] == name]
        if not found:
            raise DatasheetError(f"row {name} is not in the signoff run's values")
        return found

    def printed(self, bench, corner, name):
        """A figure that a bench printed, from its run folder at one corner."""
        path = os.path.join(self.folder, "spec", bench, corner, "post.log")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such post-script log")
        with open(path) as handle:
            found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", handle.read(), re.M)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} values of {name}")
        return float(found[0])


def commit(root):
    """The commit of the checkout that holds a run folder."""
    result = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("git gives no commit for the run")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def sha(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()[:12]


# ---- formatting --------------------------------------------------------------

def ps(ns):
    return f"{ns * 1e3:.1f}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return lines


def port_table(libraries, cell, corners, ports):
    """Ports with the capacitance of each input pin at every corner."""
    rows = []
    for pin, direction, level in ports:
        caps = []
        for corner in corners:
            found = libraries[corner].one("cell", cell).find("pin", pin.split(",")[0])
            caps.append(f"{float(found[0].value('capacitance')) * 1e3:.2f}"
                        if found and found[0].value("direction") == "input" else "")
        rows.append([pin, direction, level] + caps)
    return table(["port", "direction", "level"] + [f"C {c} (fF)" for c in corners], rows) + [""]


def rule(cell, about):
    return [f"<!-- {cell}.md  {about}. Written by {GENERATOR}; do not edit. -->", ""]


# ---- pages -------------------------------------------------------------------

def dlye_x1(context):
    libraries, run, corners = context["libraries"], context["run"], context["corners"]
    cell = "DLYE_X1"
    i, j = SPECIFY_POINT
    load = LOADS_PF[j]
    settings = config.cell_settings(context["config"], cell)
    levels = settings["levels"]
    lines = rule(cell, "datasheet of the ECL delay stage")
    lines += [f"# {cell} ECL delay stage", "",
              f"{cell} is a non-inverting ECL delay stage: an npn13G2 switching pair with rppd "
              "loads, an npn13G2 Nx = 2 emitter follower on each output and three hv NMOS tails "
              "mirrored from VBN, "
              "each tail behind a series rppd (500 ohm at each follower, 250 ohm at the pair). "
              "Y follows A and YN follows AN. The inputs must be driven by an emitter follower, "
              "such as another DLYE_X1, and a ring closes with one crossed pair. The stage draws "
              "a constant current, so its power is the static figure below at any toggle rate.", ""]

    lines += ["## 1 Ports", "", "The ports and their input capacitance at both corners are listed below.", ""]
    lines += port_table(libraries, cell, corners, (
        ("A, AN", "input", f"ECL, {levels['A'][1].upper()} V high, {levels['A'][0].upper()} V low"),
        ("Y, YN", "output", "ECL, as the inputs"),
        ("VBN", "bias input", "from ITAIL_PD, Metal3 track"),
        ("VBP", "pass-through", "Metal3 track, not used"),
        ("VDD, VSS", "supply", "Metal1 rails")))

    lines += ["## 2 Levels, currents and power", "",
              "The swing, tail current and load resistance come from the swing_dlye_x1 bench, "
              "the power from the Liberty files.", ""]
    rows = [["single-ended swing (V)"] + [f"{run.printed('swing_dlye_x1', c, 'swing_v'):.3f}" for c in corners],
            ["tail current (mA)"] + [f"{run.printed('swing_dlye_x1', c, 'itail_ma'):.3f}" for c in corners],
            ["load resistance (ohm)"] + [f"{run.printed('swing_dlye_x1', c, 'rload_ohm'):.1f}" for c in corners]]
    rows.append(["static power (mW)"] + [
        f"{float(libraries[c].one('cell', cell).value('cell_leakage_power')) * 1e-6:.2f}" for c in corners])
    rows.append(["supply current (mA)"] + [
        f"{float(libraries[c].one('cell', cell).value('cell_leakage_power')) * 1e-6 / context['vdd'][c]:.2f}"
        for c in corners])
    lines += table(["figure"] + corners, rows) + [""]

    lines += ["## 3 Delay and slew", "",
              f"The inputs are driven by a {DRIVER} stage, as in a line. Each edge of Y is timed from "
              "the input that falls, AN for a rising Y and A for a falling one, because a follower's "
              "falling output sets how fast the pair switches. Delay and output slew of Y are given "
              f"on table row {i + 1}, whose falling input slew is nearest that of a stage in a line, "
              f"and at a load of {load * 1e3:g} fF, the point nearest one DLYE_X1 driving another "
              "through row wiring. Each net is judged on its own settled swing, delays at 50 % and "
              "slews from 20 % to 80 %.", ""]
    rows = []
    for corner in corners:
        found = liberty.row_point(libraries[corner], cell, "Y", i, load)
        rows.append([corner, ps(found["rise_slew"]), ps(found["fall_slew"]),
                     ps(found["cell_rise"]), ps(found["cell_fall"]),
                     ps(found["rise_transition"]), ps(found["fall_transition"])])
    lines += table(["corner", "AN falling slew (ps)", "A falling slew (ps)", "rise delay (ps)",
                    "fall delay (ps)", "rise slew (ps)", "fall slew (ps)"], rows) + [""]

    lines += ["## 4 Against the kit's delay gate", "",
              f"The kit's {KIT_CELL} is listed beside it at its own corners (1.20 V, 25 C and 1.08 V, "
              f"125 C), at its least table slew of 18.6 ps and the same {load * 1e3:g} fF load. "
              f"Power at {TOGGLE_HZ / 1e9:g} GHz is the static power plus the Liberty's rise and fall "
              "energy per cycle, and for the kit's gate also the load's C V2, since its output swings "
              "rail to rail.", ""]
    rows = []
    for corner in corners:
        ours = libraries[corner]
        kit = context["kit"][corner]
        static = float(ours.one("cell", cell).value("cell_leakage_power")) * 1e-9
        delay = liberty.row_point(ours, cell, "Y", i, load)
        energy = delay["energy"] * 1e-12
        rows.append([corner, cell, f"{context['area'][cell]:.1f}",
                     f"{ps(delay['cell_rise'])} / {ps(delay['cell_fall'])}",
                     f"{(static + energy * TOGGLE_HZ) * 1e3:.2f}"])
        kit_volts = float(kit.value("nom_voltage"))
        kit_static = float(kit.one("cell", KIT_CELL).value("cell_leakage_power")) * 1e-12
        kit_energy = liberty.switching_energy(kit, KIT_CELL, "X", "A", KIT_SLEW_NS, load) * 1e-12
        kit_energy += load * 1e-12 * kit_volts ** 2
        delay = liberty.cell_delay(kit, KIT_CELL, "X", "A", KIT_SLEW_NS, load)
        rows.append([corner, KIT_CELL, f"{float(kit.one('cell', KIT_CELL).value('area')):.1f}",
                     f"{ps(delay['cell_rise'])} / {ps(delay['cell_fall'])}",
                     f"{(kit_static + kit_energy * TOGGLE_HZ) * 1e3:.3f}"])
    lines += table(["corner", "cell", "area (um2)", "rise / fall delay (ps)",
                    f"power at {TOGGLE_HZ / 1e9:g} GHz (mW)"], rows) + [""]

    lines += headroom(run, "headroom_dlye_x1", "## 5 Headroom", transient=True)
    lines += ["## 6 Area", "",
              f"The cell is {context['size'][cell][0]:.2f} um wide and {context['size'][cell][1]:.2f} um "
              f"high ({context['area'][cell]:.1f} um2) on the uvtau_hv site.", ""]
    return lines + sources(context, ["swing_dlye_x1", "headroom_dlye_x1"])


def itail_pd(context):
    libraries, run, corners = context["libraries"], context["run"], context["corners"]
    cell = "ITAIL_PD"
    lines = rule(cell, "datasheet of the tail mirror reference")
    lines += [f"# {cell} tail mirror reference with power-down", "",
              f"{cell} turns a reference current IREF of 100 uA into the gate voltage VBN of every "
              "hv NMOS tail on its row, each tail being a ratioed copy of its diode. IREF must track "
              "the rppd sheet resistance and come from a source that clamps at VDD, such as an hv PMOS "
              "mirror fed by 0.40 V across 4 kohm of rppd. PD high opens the IREF path, an hv PMOS switch, "
              "and pulls VBN to VSS, so every tail on the row turns off.", ""]
    lines += ["## 1 Ports", "", "The ports are listed below, with their capacitance at both corners.", ""]
    lines += port_table(libraries, cell, corners, (
        ("IREF", "input", "100 uA into the PMOS switch, about 1.6 V"),
        ("PD", "input", "3.3 V CMOS, active high"),
        ("VBN", "output", "tail gate voltage, Metal3 track"),
        ("VBP", "pass-through", "Metal3 track, not used"),
        ("VDD, VSS", "supply", "Metal1 rails")))
    lines += ["## 2 Power-down", "",
              "The supply current of a row of one ITAIL_PD and one DLYE_X1 with PD high comes from "
              "the pd_leak bench; the specification allows 10 uA.", ""]
    rows = []
    for row in run.row("pd_row_current"):
        if row["unit"] != "uA":
            raise DatasheetError(f"pd_row_current is in {row['unit']!r}, not uA")
        rows.append([row["where"], f"{float(row['value']) * 1e3:.3g}"])
    lines += table(["corner", "row supply current with PD high (nA)"], rows) + [""]
    lines += ["The cell's own supply power, from the Liberty files, is listed below. The reference "
              "current itself is drawn by the IREF source.", ""]
    rows = []
    for corner in corners:
        group = libraries[corner].one("cell", cell)
        states = {g.value("when"): float(g.value("value")) for g in group.find("leakage_power")}
        rows.append([corner, f"{states['!PD']:.3g}", f"{states['PD']:.3g}"])
    lines += table(["corner", "PD low (nW)", "PD high (nW)"], rows) + [""]
    lines += headroom(run, "headroom_itail_pd")
    lines += ["## 4 Area", "",
              f"The cell is {context['size'][cell][0]:.2f} um wide and {context['size'][cell][1]:.2f} um "
              f"high ({context['area'][cell]:.1f} um2).", ""]
    return lines + sources(context, ["pd_leak", "headroom_itail_pd"])


def headroom(run, bench, title="## 3 Headroom", transient=False):
    rows = run.row(bench)
    worst = max(float(r["value"]) for r in rows)
    text = (f"The {bench} bench judges the headroom rules of the plan at -40, 27 and 125 C and at "
            f"3.0 and 3.3 V at both corners. Its largest count of breaches over those "
            f"{len(rows)} points is {worst:g}.")
    if transient:
        value, where = worst_printed(run, bench, rows, "vce_transient_max")
        text += (f" The largest Vce of a conducting npn in a transient is {value:.4f} V "
                 f"({where}), against the plan's 2.0 V.")
    return [title, "", text, ""]


def worst_printed(run, bench, rows, name):
    """Greatest value of a figure that a bench printed at each point of its row."""
    found = []
    for row in rows:
        folder = re.sub(r"[ =]", "_", row["where"])
        found.append((run.printed(bench, folder, name), row["where"]))
    return max(found, key=lambda item: item[0])


def sources(context, benches):
    run = context["run"]
    lines = ["## Sources", "", "Each figure on this page was made by the run named below.", ""]
    rows = [[f"Liberty {os.path.basename(path)}", f"{liberty.GENERATOR}, sha256 {sha(path)}"]
            for path in context["lib_paths"]]
    rows += [[f"bench {bench}", f"signoff run {run.report.get('name')} at commit {context['commit']}, "
              f"verdict {run.report.get('verdict')}"] for bench in benches]
    return lines + table(["figure", "run"], rows)


PAGES = {"DLYE_X1": dlye_x1, "ITAIL_PD": itail_pd}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the uvtau datasheets")
    parser.add_argument("--root", default=".")
    parser.add_argument("--run", default="build/signoff/uvtau")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)
    try:
        data = config.load(root)
        corners = [c["name"] for c in config.corners(data)]
        context = {"config": data, "corners": corners, "run": Run(os.path.join(root, args.run)),
                   "commit": commit(os.path.join(root, args.run)), "libraries": {}, "kit": {}, "lib_paths": [],
                   "vdd": {c["name"]: float(c["vdd"]) for c in config.corners(data)},
                   "area": {}, "size": {}}
        for corner in config.corners(data):
            path = os.path.join(root, "lib", liberty.file_name(corner))
            context["libraries"][corner["name"]] = liberty.read(path)
            context["lib_paths"].append(path)
            kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", KIT_LIBS[corner["name"]])
            context["kit"][corner["name"]] = liberty.read(kit)
        for cell in PAGES:
            context["size"][cell] = liberty.lef_size(os.path.join(root, "lef", f"{cell}.lef"))
            context["area"][cell] = context["size"][cell][0] * context["size"][cell][1]
        os.makedirs(os.path.join(root, args.out), exist_ok=True)
        for cell, page in PAGES.items():
            path = os.path.join(root, args.out, f"{cell}.md")
            text = "\n".join(page(context)) + "\n"
            with open(path, "w") as handle:
                handle.write(text)
            print(f"datasheet  {os.path.relpath(path, root)}")
    except (DatasheetError, liberty.LibertyError, config.ConfigError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
