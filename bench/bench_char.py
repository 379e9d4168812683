"""Characterization time (flows/char.py, full 7x7 grid), run as `fractionswing liberty`
runs it: one ngspice session per cell and corner, FS_JOBS (default every core) at once.
Prints the wall time, each corner's sessions summed and each cell's session per corner.
Default: every characterized cell at the sign-off corners. Work goes to a temporary
folder (build/char is not touched). A failed session: one line `error: ...`, exit 1.

    .venv/bin/python bench/bench_char.py [--corner LIST] [CELL...]
    e.g. bench/bench_char.py --corner tt dsl_buf_x1
"""
from __future__ import annotations

import tempfile
import time
from pathlib import Path

from common import Parser, check_input, names, run_bench
from fractionswing import corners as K
from fractionswing.flows import char


def main(argv) -> int:
    ap = Parser(prog="bench_char.py")
    ap.add_argument("--corner", default=",".join(char.CORNERS),
                    help="sign-off corners (tt, ss, ff or full names) or corners.EXTRA")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
        corners = [K.ALIASES.get(c, c) for c in names(a.corner)]
        for c in corners:
            char.check_corner(c)
        cells = char.check_cells(a.cells)
    quiet = lambda s: None  # noqa: E731
    print(f"grid {len(char.SLEWS)}x{len(char.WIRE)} = {len(char.SLEWS) * len(char.WIRE)} points "
          f"per arc bench; {char.jobs_default()} sessions at once")
    with tempfile.TemporaryDirectory(prefix="bench_char_") as td:
        t0 = time.monotonic()
        res = char.run(corners, cells=cells, workroot=Path(td), log=quiet)
        print(f"all {len(cells)} cell(s), {len(corners)} corner(s), one session per cell and "
              f"corner: {time.monotonic() - t0:.1f} s wall")
        for c in corners:
            print(f"  {c:<13} sessions summed: {res[c]['seconds']:7.1f} s")
        print(f"{'cell':<14}{'benches':>8}" + "".join(f"{c:>15}" for c in corners)
              + "   (s, one session each)")
        for cell in cells:
            secs = [char.load(Path(td) / c / cell / "result.json")["seconds"] for c in corners]
            print(f"{cell:<14}{len(char.CELLS[cell]['benches']):>8}"
                  + "".join(f"{s:15.1f}" for s in secs))
    return 0


if __name__ == "__main__":
    run_bench(main)
