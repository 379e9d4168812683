"""Benchmark: per-cell generation time (draw, GDS written to a temporary folder) and the
wall time of `fractionswing cells` (what `make cells` runs, parallel, into build/), for
every cell with a layout or the CELLs named. Prints figures; asserts nothing about speed.

    .venv/bin/python bench/bench_cells.py [CELL...]       e.g. bench/bench_cells.py dsl_term
"""
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from common import Parser, run_cli
from fractionswing import ROOT, cores
from fractionswing.cells import registry
from fractionswing.flows import arrays, build


def main(argv) -> int:
    ap = Parser(prog="bench_cells.py")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = arrays.resolve_cells(a.cells)
    with tempfile.TemporaryDirectory(prefix="bench_cells_") as td:
        for name in cells:
            t0 = time.perf_counter()
            c = registry.draw(name)
            t1 = time.perf_counter()
            build.write_gds(c, Path(td) / f"{name}.gds")
            t2 = time.perf_counter()
            print(f"{name:14s} draw {1000 * (t1 - t0):7.1f} ms  gds {1000 * (t2 - t1):7.1f} ms")
    t0 = time.perf_counter()
    subprocess.run([os.path.join(os.path.dirname(sys.executable), "fractionswing"), "cells", *a.cells],
                   check=True, cwd=ROOT, stdout=subprocess.DEVNULL)
    print(f"fractionswing cells ({len(cells)} cell(s), {cores()} cores): "
          f"{time.perf_counter() - t0:.2f} s wall")
    return 0


if __name__ == "__main__":
    run_cli(main)
