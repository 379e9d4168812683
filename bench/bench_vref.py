"""Wall time of the VREF sweep (design/vref.py: one ngspice session per corner, corners
concurrent), VREF 0.9..1.8 V in 50 mV steps. Default: tt at 25 C; tt, ss, ff at 25 C;
tt, ss, ff at -40, 25, 125 C. --corner: those corners at 25 C only. Work goes to
build/design/bench_vref/. Prints figures only; no pass/fail.

    .venv/bin/python bench/bench_vref.py [--corner LIST]      e.g. bench/bench_vref.py --corner tt
"""
import time

import numpy as np

from common import Parser, check_input, names, run_bench
from fractionswing.design import sim
from fractionswing.design import vref as V

RUNS = ((("tt",), (25,)), (("tt", "ss", "ff"), (25,)), (("tt", "ss", "ff"), (-40, 25, 125)))


def main(argv) -> int:
    ap = Parser(prog="bench_vref.py")
    ap.add_argument("--corner", default=None, help="comma list of tt, ss, ff")
    a = ap.parse_args(argv)
    runs = RUNS
    if a.corner:
        with check_input():
            runs = ((tuple(sim.check_corner(c) for c in names(a.corner)), (25,)),)
    vrefs = list(np.round(np.arange(0.9, 1.801, 0.05), 3))
    for corners, temps in runs:
        t0 = time.time()
        V.sweep(corners, vrefs, temps, tag="bench_vref")
        dt = time.time() - t0
        n = len(vrefs) * len(temps)
        print(f"vref sweep: corners={','.join(corners)} temps={len(temps)} points/corner={n} "
              f"wall={dt:.1f} s ({dt / n * 1000:.0f} ms per point per corner)")
    return 0


if __name__ == "__main__":
    run_bench(main)
