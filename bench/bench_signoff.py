"""Wall time of sign-off per cell: LVS (Magic extraction, xschem netlist, netgen) and
parasitic extraction (R+C, C only), and of the whole parallel run. Prints figures
only; it asserts no speed. A cell whose LVS does not match is a FAIL line and exit 1
(a tool missing or failing: one line `error: ...`, exit 1).
Usage: python bench/bench_signoff.py [-j N] [CELL...]"""
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import Parser, check_input, count, run_bench
from fractionswing.flows import arrays, lvs, pex
from fractionswing import cores


def one(cell, outdir):
    r = lvs.lvs(cell)
    t = pex.pex_one(cell, outdir)
    return cell, r, t


def main(argv) -> int:
    ap = Parser(prog="bench_signoff.py")
    ap.add_argument("-j", "--jobs", type=count, default=cores())
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
        cells = arrays.resolve_cells(a.cells)
    with tempfile.TemporaryDirectory(prefix="fs_bench_signoff_") as d:
        t = time.monotonic()
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            rows = list(ex.map(lambda c: one(c, Path(d)), cells))
        wall = time.monotonic() - t
    print(f"{'cell':<14}{'lvs':>6}{'extract s':>11}{'xschem s':>10}{'netgen s':>10}"
          f"{'pex R+C s':>11}{'pex C s':>9}")
    total = 0.0
    for c, r, tp in rows:
        s = r.seconds
        total += sum(s.values()) + sum(tp.values())
        print(f"{c:<14}{'ok' if r.ok else 'FAIL':>6}{s['extract']:11.2f}{s['netlist']:10.2f}"
              f"{s['netgen']:10.2f}{tp['pex']:11.2f}{tp['pexc']:9.2f}")
    print(f"{len(cells)} cells: {wall:.1f} s wall with {a.jobs} jobs ({total:.1f} s summed)")
    failed = [(c, r) for c, r, _ in rows if not r.ok]
    for c, r in failed:
        print(f"FAIL {c} lvs: {r.reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    run_bench(main)
