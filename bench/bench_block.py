"""Benchmark: `make block` run time per step for each design folder, with the figures
the flow measures (area, antenna diodes, slack per corner, SPICE vs STA, pair legs).
Default: the designs `make block` routes (every design folder whose cells all have a
layout); or the DESIGNs named. Routed into a temporary folder: build/block/ keeps what
`make block` routed (the tests read it).

    .venv/bin/python bench/bench_block.py [DESIGN...]     e.g. bench/bench_block.py slice
"""
import tempfile
from pathlib import Path

from common import Parser, check_input, run_bench
from fractionswing.flows import block


def main(argv) -> int:
    ap = Parser(prog="bench_block.py")
    ap.add_argument("designs", nargs="*")
    a = ap.parse_args(argv)
    if a.designs:
        names = a.designs
        with check_input():                   # unknown or unroutable: one line, exit 2
            for n in names:
                block.refuse_unplaced(block.load(n))
    else:
        names, notes = block.default_set(block.designs())
        for m in notes:
            print(m, flush=True)
    with tempfile.TemporaryDirectory(prefix="bench_block_") as td:
        block.OUTROOT = Path(td)              # run_all writes under OUTROOT/<top>/
        for design in names:
            r = block.run_all(design, log=lambda m: print(m, flush=True))
            print(f"{design} steps (s):", {k: round(v, 3) for k, v in r["seconds"].items()})
            print(f"{design} openroad steps (s):", r["openroad"]["steps"])
            print(f"{design} area {r['openroad']['area']} um^2, worst slack per corner (ns):",
                  {c: v["wns"] for c, v in r["sta"].items()})
    return 0


if __name__ == "__main__":
    run_bench(main)
