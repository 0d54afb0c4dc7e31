# ==============================================================================
# bench_cases.py  run folders of the DLYP4 and RBIAS benches for tests
# ==============================================================================

import os
import shutil

from uvtau import benchdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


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


def copy_case(name, folder):
    """A writable copy of a case folder under tests/cases."""
    target = os.path.join(folder, name)
    shutil.copytree(os.path.join(CASES, name), target)
    return target


def edit(path, old, new, count=1):
    with open(path) as handle:
        text = handle.read()
    assert old in text, f"{old!r} not in {path}"
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, count))


def rewrite(path, change):
    """Rewrite a raw file after change(vectors) has edited its vectors."""
    vectors = benchdata.read_raw(path)
    change(vectors)
    scale = "time" if "time" in vectors else "frequency"
    ordered = {scale: vectors.pop(scale), **vectors}
    write_raw(path, ordered)
