"""CPU seconds per cell of each flow that `make test` runs on every cell (issue 21: CI
under 30 minutes on 2 cores), so that a new cell's CI cost is known before it lands.

Each flow runs alone, one cell at a time, called as the tests call it; its CPU is the
change of getrusage(RUSAGE_SELF) + getrusage(RUSAGE_CHILDREN), user + system, across the
call (every tool the flows start is waited for, so its CPU is counted):

  drc      flows/drc.layouts([cell]) (the cell between taps and its abutment layout(s)
           with itself), then Magic and KLayout on each layout, one after the other
           (tests/conftest.py drc_runs); any error of either deck fails the flow
  lvs      flows/lvs.lvs(cell) (tests/test_lvs.py)
  pex      flows/pex.pex_one(cell), R+C and C only (tests/test_pex.py)
  sim      flows/sim.make_bench + run_corners on the extracted netlist, one ngspice
           session per corner (tests/test_sim.py's session fixture, its CORNERS)
  spot     the Liberty spot re-simulation (tests/conftest.py spot_runs): char.run at its
           SPOT_POINT and the committed data's VREF, split=True, one session at a time
  margins  flows/margins.run, set `ci`, this cell alone, one session at a time; a cell
           fails as tests/test_margins.py fails it (a wrong output at any point, or a
           failing check without its row in docs/unmet.md). It includes the vref_gen VREF
           table, which make test computes once for all cells; make test runs `ci` only
           over tests/test_margins.py's CI_CELLS (the column is what any cell would add)

Corners: without --corner, sim at tests/test_sim.py's CORNERS (tt, ss) and spot at
tests/conftest.py's CI_SPOT_CORNERS (tt, ss, ff); --corner LIST sets both to LIST
(tt, ss, ff or full names). sim and margins run on registered cells only (vref_gen has
neither, as in the tests): '-' there.
Not per cell, so left out: the tests' runs on altered copies of a cell, block routing,
the kit buffer's comparison and the other whole-library tests.

Every flow works in one temporary folder (only build/pex may be refreshed, by sim when a
netlist is older than its GDS). A flow that fails prints FAIL in its column and a line
naming cell and flow after the table; the bench then exits 1.

    .venv/bin/python bench/bench_flows.py [--corner LIST] [CELL...]
    e.g. bench/bench_flows.py --corner tt dsl_buf_x1
"""
from __future__ import annotations

import io
import resource
import sys
import tempfile
import time
from pathlib import Path

from common import Parser, check_input, run_bench
from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.flows import arrays, char, drc, liberty, lvs, pex, sim
from fractionswing.flows import margins as M

# the tests' own arguments, read from them so the bench cannot drift from what CI runs
sys.path.append(str(Path(__file__).resolve().parents[1] / "tests"))
from conftest import CI_SPOT_CORNERS, SPOT_POINT  # noqa: E402
from test_sim import CORNERS as SIM_CORNERS  # noqa: E402

FLOWS = ("drc", "lvs", "pex", "sim", "spot", "margins")
MARGINS_SET = "ci"
W = 9


def cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def run_drc(cell: str, d: Path) -> None:
    bad = []
    for j in drc.layouts([cell], d):
        n_m, _ = drc.magic_drc(j.gds, j.top)
        n_k, _ = drc.klayout_drc(j.gds, j.top)
        if n_m or n_k:
            bad.append(f"{j.name}: magic {n_m}, klayout {n_k} error(s)")
    if bad:
        raise FsError("; ".join(bad))


def run_lvs(cell: str, d: Path) -> None:
    r = lvs.lvs(cell)
    if not r.ok:
        raise FsError(f"LVS {r.reason}")


def run_pex(cell: str, d: Path) -> None:
    pex.pex_one(cell, d)


def run_sim(cell: str, d: Path, corners: list[str]) -> None:
    res = sim.run_corners([sim.make_bench(cell)], corners, d)
    bad = [f"{c}: {r.line()}" for c in corners for r in res[c] if not r.ok]
    if bad:
        raise FsError("; ".join(bad))


def run_spot(cell: str, d: Path, corners: list[str]) -> None:
    vref = {c: char.load(liberty.data_path(c))["vref"] for c in corners}
    res = char.run(corners, cells=[cell], slews=[SPOT_POINT[0]], wires=[SPOT_POINT[1]],
                   cloads=[SPOT_POINT[2]], workroot=d, log=lambda s: None, vref=vref,
                   jobs=1, split=True)
    miss = [c for c in corners if cell not in res.get(c, {}).get("cells", {})]
    if miss:
        raise FsError(f"no result at {', '.join(miss)}")


def run_margins(cell: str, d: Path) -> None:
    from fractionswing import unmet
    m = M.run([cell], MARGINS_SET, work=d, jobs=1, out=io.StringIO())
    wrong = [p.label for p in m.grid + [q for _, ps in m.mc.values() for q in ps]
             if p.results[cell].mismatches]
    if wrong:
        raise FsError(f"wrong output at {len(wrong)} point(s), e.g. {wrong[0]}")
    miss = M.unlisted(M.failing(m), unmet.rows())
    if miss:
        raise FsError("failing without a row in docs/unmet.md: "
                      + ", ".join(f"{c} {k}" for c, k in miss))


def measure(fn, *args) -> tuple[float, float, str]:
    """(CPU s, wall s, error or '') of one flow call."""
    c0, t0 = cpu(), time.monotonic()
    err = ""
    try:
        fn(*args)
    except Exception as e:       # a crash is a failed flow, never a figure
        err = f"{type(e).__name__}: {e}" if not isinstance(e, FsError) else str(e)
    return cpu() - c0, time.monotonic() - t0, " ".join(err.split())


def main(argv) -> int:
    ap = Parser(prog="bench_flows.py")
    ap.add_argument("--corner", default=None, help="tt, ss, ff or full names (sim and spot)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    with check_input():
        sim_c = sim.parse_corners(a.corner or SIM_CORNERS)
        spot_c = sim.parse_corners(a.corner or CI_SPOT_CORNERS)
        cells = arrays.resolve_cells(a.cells)
    simulated = set(registry.names())
    rows, failed, total = [], [], 0.0
    t_all = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="bench_flows_") as td:
        for cell in cells:
            sims = cell in simulated
            calls = {"drc": (run_drc,), "lvs": (run_lvs,), "pex": (run_pex,),
                     "sim": (run_sim, sim_c) if sims else None,
                     "spot": (run_spot, spot_c),
                     "margins": (run_margins,) if sims else None}
            row = {}
            for f in FLOWS:
                if calls[f] is None:
                    row[f] = None
                    continue
                d = Path(td) / cell / f
                d.mkdir(parents=True)
                fn, *extra = calls[f]
                s, wall, err = measure(fn, cell, d, *extra)
                total += s
                row[f] = (s, err)
                print(f"bench_flows: {cell} {f}: {s:.1f} CPU-s, {wall:.1f} s wall"
                      + (f", FAILED: {err}" if err else ""), file=sys.stderr, flush=True)
                if err:
                    failed.append(f"FAIL {cell} {f}: {err}")
            rows.append((cell, row))
    wall = time.monotonic() - t_all

    def fig(v):
        return "-" if v is None else "FAIL" if v[1] else f"{v[0]:.1f}"
    print(f"{'cell':<16}" + "".join(f"{f:>{W}}" for f in FLOWS) + f"{'total':>{W}}")
    for cell, row in rows:
        ran = [v for v in row.values() if v is not None]
        tot = "FAIL" if any(v[1] for v in ran) else f"{sum(v[0] for v in ran):.1f}"
        print(f"{cell:<16}" + "".join(f"{fig(row[f]):>{W}}" for f in FLOWS) + f"{tot:>{W}}")
    print(f"{len(cells)} cell(s): {wall:.1f} s wall, {total:.1f} CPU-s")
    print(f"columns (CPU-s, each flow alone): drc Magic+KLayout between taps and abutted; "
          f"lvs extract+xschem+netgen; pex R+C and C; sim {','.join(sim_c)}; "
          f"spot {','.join(spot_c)}; margins set {MARGINS_SET}")
    for line in failed:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    run_bench(main)
