"""Sign-off simulation time (`fractionswing sim`): per corner, the one ngspice session
with every cell (what `fractionswing sim` runs), then per cell, each cell alone in its own
session (corners in parallel each time). Netlists: build/pex (made by flows/pex.py if
missing). Default: every cell at tt, ss, ff. Work goes to a temporary folder. Prints
wall times; non-zero exit if any run fails its checks.

    .venv/bin/python bench/bench_sim.py [--corner LIST] [CELL...]
    e.g. bench/bench_sim.py --corner tt dsl_buf_x1
"""
from __future__ import annotations

import tempfile
import time
from pathlib import Path

from common import Parser, check_input, run_bench
from fractionswing.cells import registry
from fractionswing.flows import sim


def main(argv) -> int:
    ap = Parser(prog="bench_sim.py")
    ap.add_argument("--corner", default="tt,ss,ff", help="tt, ss, ff or full names")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
        corners = sim.parse_corners(a.corner)
        cells = a.cells or registry.names()
        for c in cells:
            registry.get(c)
    benches = {c: sim.make_bench(c) for c in cells}
    bad = 0
    with tempfile.TemporaryDirectory(prefix="bench_sim_") as td:
        t0 = time.monotonic()
        res = sim.run_corners(list(benches.values()), corners, Path(td) / "all")
        wall = time.monotonic() - t0
        print(f"all {len(cells)} cell(s), {len(corners)} corner(s) in parallel: {wall:.1f} s wall")
        for c in corners:
            print(f"  {c:<13} one session: {res['_time'][c]:6.1f} s")
            bad += sum(not r.ok for r in res[c])
        print(f"{'cell':<14}" + "".join(f"{c:>15}" for c in corners) + "   (s, one session each)")
        for cell, b in benches.items():
            r = sim.run_corners([b], corners, Path(td) / cell)
            bad += sum(not x.ok for c in corners for x in r[c])
            print(f"{cell:<14}" + "".join(f"{r['_time'][c]:15.1f}" for c in corners))
    if bad:
        print(f"{bad} cell-corner run(s) failed their checks")
    return 1 if bad else 0


if __name__ == "__main__":
    run_bench(main)
