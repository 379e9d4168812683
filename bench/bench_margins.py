"""Run time of `fractionswing margins` (flows/margins.py): the named set (default `full`,
what `make margins` runs; `ci` is the reduced set the tests run), every registered cell,
JOBS ngspice sessions at once (argument 2, default 2: a CI machine has 2 cores).
Prints wall time, the time of each kind of session and the pass count; no pass/fail."""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

from fractionswing.flows import margins as M


def main(argv) -> int:
    name = argv[0] if argv else "full"
    jobs = int(argv[1]) if len(argv) > 1 else 2
    with tempfile.TemporaryDirectory(prefix="bench_margins_") as td:
        m = M.run(None, name, work=Path(td), jobs=jobs)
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
    print(f"  wall {m.seconds['total']:.0f} s (vref_gen table {m.seconds['vref_gen']:.0f} s, "
          f"ngspice {m.seconds['ngspice']:.0f} s)")
    for k, v in kinds.items():
        print(f"  {k:<8} sessions: {len(v):3d}, {sum(v):7.0f} s summed, longest {max(v):5.0f} s")
    print(f"  grid: {ok}/{n} cell-points pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
