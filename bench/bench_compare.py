"""Comparison bench time (`fractionswing compare`): per corner, the one ngspice session
with every compared cell, both wires and every side, split by analysis (start-up +
edge run, the transients from DC, each energy run, DC points); the wall time also holds the netlist stage
(Magic extraction of the kit cells, in every run). Default: tt, every cell in COMPARE
that exists. Work goes to the run's own folder (flows/compare.run), removed at the end
unless the run fails naming a file in it. Exit 1 on bench errors or a failed run.

    .venv/bin/python bench/bench_compare.py [--corner LIST] [CELL...]
    e.g. bench/bench_compare.py --corner tt,ss dsl_buf_x1
"""
from __future__ import annotations

import time

from common import Parser, check_input, names, run_bench
from fractionswing.flows import compare as C


def main(argv) -> int:
    ap = Parser(prog="bench_compare.py")
    ap.add_argument("--corner", default="tt", help="sign-off corners: tt, ss, ff or full names")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
        corners = [C.K.library(c) for c in names(a.corner)]
        ready, missing = C.resolve(a.cells)
    for m in missing:
        print(m)
    stages = {}
    t0 = time.monotonic()
    res = C.run(ready, corners, [0.0, 5e-15], log=lambda *a, **k: None, stages=stages)
    wall = time.monotonic() - t0
    bad = sum(len(r["errors"]) for c in corners for r in res[c])
    n = len(res[corners[0]])
    print(f"{len(ready)} cell(s) ({', '.join(ready)}), {n} benches, {len(corners)} corner(s), "
          f"at most {C.MAX_SESSIONS} sessions at once: {wall:.1f} s wall")
    for c in corners:
        st = stages[c]
        print(f"  {c:<13} " + "  ".join(f"{k} {v:6.1f} s" for k, v in st.items())
              + f"  total {sum(st.values()):6.1f} s")
    if bad:
        print(f"{bad} bench error(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    run_bench(main)
