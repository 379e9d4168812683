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

from common import Parser, check_input, run_bench
from fractionswing import ROOT, cores
from fractionswing.errors import FsError
from fractionswing.cells import registry
from fractionswing.flows import arrays, build


def main(argv) -> int:
    ap = Parser(prog="bench_cells.py")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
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
    r = subprocess.run([os.path.join(os.path.dirname(sys.executable), "fractionswing"), "cells", *a.cells],
                       cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if r.returncode:                         # its own `error: ...` line, quoted in ours
        last = (r.stderr.strip().splitlines() or ["(nothing on stderr)"])[-1]
        raise FsError(f"fractionswing cells exited {r.returncode}: {last.removeprefix('error: ')}")
    sys.stderr.write(r.stderr)
    print(f"fractionswing cells ({len(cells)} cell(s), {cores()} cores): "
          f"{time.perf_counter() - t0:.2f} s wall")
    return 0


if __name__ == "__main__":
    run_bench(main)
