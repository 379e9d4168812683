"""Comparison bench time (`fractionswing compare`): per corner, the one ngspice session
with every compared cell, both wires and every side, split by analysis (start-up +
edge run, each energy run, DC points), plus the netlist stage (Magic extraction of
the kit cells when not cached). Default: tt, every cell in COMPARE that exists.
Usage: python bench/bench_compare.py [corners] [cells...]. Non-zero exit on bench errors."""
from __future__ import annotations

import sys
import tempfile
import time
from pathlib import Path

from fractionswing.flows import compare as C


def main(argv) -> int:
    corners = [C.K.library(c) for c in (argv[0] if argv else "tt").split(",") if c.strip()]
    ready, missing = C.resolve(argv[1:])
    for m in missing:
        print(m)
    stages = {}
    with tempfile.TemporaryDirectory(prefix="bench_compare_") as td:
        t0 = time.monotonic()
        res = C.run(ready, corners, [0.0, 5e-15], work=Path(td), log=lambda *a, **k: None,
                    stages=stages)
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
    sys.exit(main(sys.argv[1:]))
