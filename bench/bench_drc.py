"""Wall time of the DRC runs: Magic per layout, the one KLayout run over every layout
(drc.klayout_batch), and the whole parallel run. Prints figures only; it asserts no
speed; a tool that did not report (missing, failed) is a FAIL line and exit 1.
Usage: python bench/bench_drc.py [-j N] [CELL...]"""
import tempfile
import time
from pathlib import Path

from common import Parser, check_input, count, run_bench
from fractionswing.flows import arrays, drc
from fractionswing import cores


def main(argv) -> int:
    ap = Parser(prog="bench_drc.py")
    ap.add_argument("-j", "--jobs", type=count, default=cores())
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
        cells = arrays.resolve_cells(a.cells)
    with tempfile.TemporaryDirectory(prefix="fs_bench_drc_") as d:
        t = time.monotonic()
        jobs = drc.layouts(cells, Path(d))
        t_build = time.monotonic() - t
        t = time.monotonic()
        drc.run_jobs(jobs, a.jobs)
        wall = time.monotonic() - t
    print(f"{'layout':<24}{'magic s':>9}{'magic err':>11}{'klayout err':>13}")
    for j in jobs:
        m = j.magic[0] if j.magic else "?"
        k = j.klayout[0] if j.klayout else "?"
        print(f"{j.name:<24}{j.seconds.get('magic', 0):9.1f}{m!s:>11}{k!s:>13}")
    kl = jobs[0].seconds.get("klayout", 0) if jobs else 0
    print(f"klayout: one run over {len(jobs)} layouts: {kl:.1f} s")
    cpu = sum(j.seconds.get("magic", 0) for j in jobs) + kl
    print(f"layouts built in {t_build:.1f} s; {len(jobs)} layouts, {len(jobs) + 1} tool runs: "
          f"{wall:.1f} s wall with {a.jobs} jobs ({cpu:.1f} s summed)")
    failed = [j for j in jobs if j.error or j.magic is None or j.klayout is None]
    for j in failed:
        print(f"FAIL {j.name}: {' '.join(j.error.split()).rstrip(';') or 'no DRC count'}")
    return 1 if failed else 0


if __name__ == "__main__":
    run_bench(main)
