# ==============================================================================
# bench_cases.py  run folders and raw files of the test cases
# ==============================================================================

import glob
import os
import shutil
import subprocess

import numpy

from uvtau import benchdata
from uvtau.characterize import models

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# ---- raw files ---------------------------------------------------------------

def write_raw(path, vectors, plot="Transient Analysis", digits=12):
    """An ascii ngspice raw file of real vectors, the scale first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test case", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "frequency" if name == "frequency" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        values = [f"{float(vectors[name][point]):.{digits}e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def rewrite(path, change):
    """Rewrite a raw file after change(vectors) has edited its vectors."""
    vectors = benchdata.read_raw(path)
    change(vectors)
    scale = "time" if "time" in vectors else "frequency"
    ordered = {scale: vectors.pop(scale), **vectors}
    write_raw(path, ordered)


def truncated_raw(path):
    """A raw file whose values stop inside the third of its four points."""
    time = [0.0, 100e-12, 200e-12, 300e-12]
    write_raw(path, {"time": time, "v(code)": [0.0] * 4, "v(x1.cp)": [3.3] * 4})
    with open(path) as handle:
        text = handle.read()
    cut = text.index("\n 3\t")
    cut = text.rindex("\n\t", 0, cut)
    with open(path, "w") as handle:
        handle.write(text[:cut + 1])


# ---- case folders ------------------------------------------------------------

def read_table(path):
    """Vectors of a table cut from a run: comment lines, a line of names, then rows."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    names, rows = rows[0], rows[1:]
    for number, row in enumerate(rows, 1):
        if len(row) != len(names):
            raise ValueError(f"{path}: row {number} has {len(row)} values for {len(names)} names")
    table = numpy.array(rows, dtype=float).reshape(len(rows), len(names))
    return {name: table[:, index] for index, name in enumerate(names)}


def copy_case(name, folder):
    """A writable copy of a case folder under tests/cases, each table written
    out as the raw file of the same name."""
    source = os.path.join(CASES, name)
    target = os.path.join(folder, name)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("*.table"))
    for table in sorted(glob.glob(os.path.join(source, "*.table"))):
        stem = os.path.splitext(os.path.basename(table))[0]
        write_raw(os.path.join(target, f"{stem}.raw"), read_table(table))
    return target


def edit(path, old, new, count=1):
    with open(path) as handle:
        text = handle.read()
    assert old in text, f"{old!r} not in {path}"
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, count))


# ---- decks run here ----------------------------------------------------------

def run_deck(deck, folder):
    """Run a deck of tests/cases in folder with ngspice on one thread."""
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(models.pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(kit) as handle:
        init = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init + "\nset num_threads=1\n")
    shutil.copy(os.path.join(CASES, deck), folder)
    log = os.path.join(folder, "run.log")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       PDK_ROOT=models.pdk_root())
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    assert status == 0, f"{deck}: ngspice exit status {status} (see {log})"
    benchdata.check_log(log)
    return folder
