# ==============================================================================
# __main__.py  characterise the uvtau cells at every corner
# ==============================================================================

import argparse
import concurrent.futures
import os
import sys
import time

from uvtau.characterize import bench, config, liberty, models, verilog
from uvtau.characterize.cells import CELLS, DRIVER


def netlists(root, cell, pex):
    """Extracted netlists of the cell, its driver stage and the cells in its fixture."""
    fixture = config.cell_settings(config.load(root), cell).get("fixture") or ""
    names = [cell]
    if CELLS[cell]["kind"] == "pair":
        names.append(DRIVER)
    names += sorted(config.cells_in(fixture, root))
    return [os.path.join(root, pex, f"{name}.spice") for name in dict.fromkeys(names)]


def index_lines(cell, corner, result):
    """The measured input slews of each table row, for the log."""
    lines = []
    for arc, index in result.get("index", {}).items():
        source, output, sense = arc
        slews = result["input_slews"][arc]
        spread = max((max(row) - min(row)) / (sum(row) / len(row)) for row in slews)
        rows = " ".join(f"{value * 1e12:.2f}" for value in index)
        lines.append(f"index {cell} {corner} {source} falling to {output} {sense}: {rows} ps, "
                     f"spread up to {spread * 100:.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the uvtau cells")
    parser.add_argument("--root", default=".")
    parser.add_argument("--pex", default="build/pex")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)

    try:
        data = config.load(root)
        corners = [c for c in config.corners(data)
                   if not args.corner or c["name"] in args.corner]
    except config.ConfigError as error:
        sys.exit(f"characterize: {error}")
    names = args.cells or list(CELLS)
    unknown = [n for n in names if n not in CELLS]
    if unknown or not corners:
        sys.exit(f"characterize: no cell {' '.join(unknown)} or no corner to run")

    begin = time.time()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for corner in corners:
            for cell in names:
                folder = os.path.join(root, args.runs, cell, corner["name"])
                jobs[(cell, corner["name"])] = pool.submit(
                    bench.run, root, cell, corner, netlists(root, cell, args.pex), folder)
    results = {}
    failed = []
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except (bench.BenchError, models.ModelError, config.ConfigError) as error:
            failed.append(str(error))
    for (cell, corner), result in results.items():
        for line in index_lines(cell, corner, result):
            print(line)
    for message in failed:
        print(f"characterize: {message}", file=sys.stderr)
    if failed:
        return 1

    os.makedirs(os.path.join(root, args.lib), exist_ok=True)
    paths = []
    for corner in corners:
        path = os.path.join(root, args.lib, liberty.file_name(corner))
        cells = {cell: results[(cell, corner["name"])] for cell in names}
        with open(path, "w") as handle:
            handle.write(liberty.text(root, corner, cells))
        print(f"lib  {corner['name']}  {os.path.relpath(path, root)}")
        paths.append(path)
    modelled = [n for n in names if verilog.modelled(data, n)]
    for path in verilog.write(paths[0], os.path.join(root, args.verilog), modelled):
        print(f"v    {os.path.relpath(path, root)}")
    print(f"time characterisation: {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
