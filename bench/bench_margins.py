"""Run time of `fractionswing margins` (flows/margins.py): the named set (default `full`,
what `make margins` runs; `ci` is the reduced set the tests run), every registered cell
(or --cells), JOBS ngspice sessions at once (default 2: a CI machine has 2 cores).
Prints wall time, the time of each kind of session and the pass count; no pass/fail.
Sessions run in a temporary folder.

    .venv/bin/python bench/bench_margins.py [SET] [JOBS] [--cells LIST]
    e.g. bench/bench_margins.py ci 2 --cells dsl_buf_x1
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from common import Parser, check_input, count, names, run_bench
from fractionswing.cells import registry
from fractionswing.flows import margins as M


def main(argv) -> int:
    ap = Parser(prog="bench_margins.py")
    ap.add_argument("set", nargs="?", default="full")
    ap.add_argument("jobs", nargs="?", type=count, default=2)
    ap.add_argument("--cells", type=names, default=None, help="comma list (default: every cell)")
    a = ap.parse_args(argv)
    name, jobs = a.set, a.jobs
    with check_input():                      # M.run checks them too, after tools start
        M.get_set(name)
        for c in a.cells or []:
            registry.get(c)
    with tempfile.TemporaryDirectory(prefix="bench_margins_") as td:
        m = M.run(a.cells, name, work=Path(td), jobs=jobs)
    sess = m.seconds["sessions"]
    kinds = {}
    for k, v in sess.items():
        kind = "_".join(k.split("_")[:2]) if k.startswith("mc_") else "window" if k.endswith("_w") else "grid"
        kinds.setdefault(kind, []).append(v)
    n = len(m.grid) * len(m.cells)
    ok = sum(r.ok for p in m.grid for r in p.results.values())
    print(f"margins set {name}: {len(m.cells)} cells, {len(m.grid)} grid points, "
          f"{len(m.window)} window runs, {sum(len(v[1]) for v in m.mc.values())} MC samples; "
          f"{jobs} sessions at once")
    # tenths: the vref_gen table of a small set takes well under a second
    print(f"  wall {m.seconds['total']:.1f} s (vref_gen table {m.seconds['vref_gen']:.1f} s, "
          f"ngspice {m.seconds['ngspice']:.1f} s)")
    for k, v in kinds.items():
        print(f"  {k:<8} sessions: {len(v):3d}, {sum(v):7.1f} s summed, longest {max(v):5.1f} s")
    print(f"  grid: {ok}/{n} cell-points pass")
    return 0


if __name__ == "__main__":
    run_bench(main)
