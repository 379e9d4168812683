"""Characterization time (flows/char.py, full 7x7 grid): per corner, the one ngspice
session with every cell (what `fractionswing liberty` runs; corners in parallel), then
per cell, each cell alone in its own session at one corner (default tt). Work goes to a
temporary folder (build/char is not touched). Prints wall times; non-zero exit on failure.

    .venv/bin/python bench/bench_char.py [CORNERS] [PER_CELL_CORNER]
    e.g. bench/bench_char.py tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95 tt_025C_1v80
"""
from __future__ import annotations

import sys
import tempfile
import time
from pathlib import Path

from fractionswing.errors import FsError
from fractionswing.flows import char
from fractionswing import cores


def main(argv) -> int:
    corners = (argv[0].split(",") if argv else list(char.CORNERS))
    one = argv[1] if len(argv) > 1 else "tt_025C_1v80"
    for c in corners + [one]:
        char.check_corner(c)
    quiet = lambda s: None  # noqa: E731
    npts = len(char.SLEWS) * len(char.WIRE)
    print(f"grid {len(char.SLEWS)}x{len(char.WIRE)} = {npts} points per arc bench; "
          f"{cores()} cores")
    try:
        with tempfile.TemporaryDirectory(prefix="bench_char_") as td:
            t0 = time.monotonic()
            res = char.run(corners, workroot=Path(td) / "all", log=quiet)
            print(f"all {len(char.CELLS)} cells, {len(corners)} corner(s) in parallel: "
                  f"{time.monotonic() - t0:.1f} s wall")
            for c in corners:
                print(f"  {c:<13} one session: {res[c]['seconds']:7.1f} s")
            print(f"{'cell':<14}{'benches':>8}{one:>16}   (s, one session each)")
            for cell in char.CELLS:
                r = char.run([one], cells=[cell], workroot=Path(td) / cell, log=quiet)
                print(f"{cell:<14}{len(char.CELLS[cell]['benches']):>8}{r[one]['seconds']:16.1f}")
    except FsError as e:
        print(f"error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
