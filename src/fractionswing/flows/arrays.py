"""Test layouts that put our cells beside kit cells and beside each other.

Nothing here is a cell of the library: kit cells (tap cells) are read from the
kit GDS at run time and instantiated, never copied into the repository, and every
layout is written under build/ (or a temp dir) only.

Layouts:
  * between_taps(cell): the cell with a sky130_fd_sc_hd__tapvpwrvgnd_1 on each
    side, one per half (the upper tap flipped MX, like the upper half of a cell).
  * abutment(cells): each side (left, right) of every cell against each side of
    every cell, itself included, once (joint_trails: a cell placed as drawn or
    mirrored about Y, MY), in double-height rows; a second row, flipped MX,
    is stacked on it sharing the VGND rail at y=5.44; taps at every row end and
    between runs so every diffusion stays within latch-up distance of a tap.
"""
from __future__ import annotations

import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import BUILD
from ..errors import FsError
from ..tech.sky130 import kit

HEIGHT = 5.44
HALF = 2.72
SITE = 0.46
PR_BOUNDARY = (235, 4)
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_W = 0.46
# Longest run of cells between two taps: the deck's latch-up rule (LU.2/LU.3) wants
# every diffusion within 15 um of a tap, so keep any point within 12 um of one.
MAX_RUN = 24.0
# Row length per abutment layout: the layouts are checked in parallel, and each KLayout
# run pays ~4 s of deck loading whatever its size (Magic's time grows with the row), so
# 480 um rows put the 19 cells' abutments in 77 layouts instead of 357, for about half
# the CPU time (1478 vs 2856 core-s, from fs_abut0 at each length).
MAX_ROW = 480.0
EPS = 1e-6


def kit_gds(lib: str = "sky130_fd_sc_hd") -> Path:
    """Path of a kit standard-cell GDS (hd lives in libs.ref, hdll may sit beside it)."""
    root = kit().parent
    for p in (kit() / "libs.ref" / lib / "gds" / f"{lib}.gds",
              root / lib / "gds" / f"{lib}.gds"):
        if p.is_file():
            return p
    raise FsError(f"kit GDS for {lib} not found under {root}")


_KIT: dict[str, gdstk.Library] = {}


def kit_library(lib: str = "sky130_fd_sc_hd") -> gdstk.Library:
    if lib not in _KIT:
        _KIT[lib] = gdstk.read_gds(str(kit_gds(lib)))
    return _KIT[lib]


def kit_cell(name: str) -> gdstk.Cell:
    lib = name.split("__")[0]
    for c in kit_library(lib).cells:
        if c.name == name:
            return c
    raise FsError(f"kit cell {name} not found in {kit_gds(lib)}")


def gds_dir() -> Path:
    return BUILD / "gds"


def cell_gds(name: str) -> Path:
    return gds_dir() / f"{name}.gds"


def cell_names() -> list[str]:
    """Every cell of the library: the registry when it exists, else the built GDS."""
    try:
        from ..cells import registry  # type: ignore[attr-defined]
        return list(registry.layout_names())
    except (ImportError, AttributeError):
        return sorted(p.stem for p in gds_dir().glob("*.gds"))


def resolve_cells(cells: list[str] | None) -> list[str]:
    known = cell_names()
    if not cells:
        if not known:
            raise FsError(f"no cells: nothing built in {gds_dir()} (run `make cells`)")
        return known
    bad = [c for c in cells if c not in known]
    if bad:
        raise FsError(f"unknown cell {', '.join(bad)}; known cells: {', '.join(known) or '(none)'}")
    return list(cells)


def write_atomic(lib: gdstk.Library, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        lib.write_gds(tmp)
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return out


@dataclass
class Loaded:
    top: gdstk.Cell
    cells: list[gdstk.Cell]   # top and every cell under it
    width: float


def load_cell(gds: Path, top: str) -> Loaded:
    """Read one of our cells, check the cell contract (top name, height, width)."""
    gds = Path(gds)
    if not gds.is_file():
        raise FsError(f"{gds} not found (run `make cells`)")
    lib = gdstk.read_gds(str(gds))
    if abs(lib.unit - 1e-6) > 1e-12 or abs(lib.precision - 1e-9) > 1e-15:
        raise FsError(f"{gds}: units {lib.unit}/{lib.precision}, want 1e-6/1e-9")
    by = {c.name: c for c in lib.cells}
    if top not in by:
        raise FsError(f"{gds}: no top cell {top} (has {', '.join(sorted(by))})")
    c = by[top]
    width = cell_width(c, gds)
    return Loaded(c, [c] + list(c.dependencies(True)), width)


def cell_width(c: gdstk.Cell, where: Path | str = "") -> float:
    pb = [p for p in c.get_polygons(layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1])]
    if not pb:
        raise FsError(f"{where}: cell {c.name} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    (x0, y0), (x1, y1) = _bbox(pb)
    if abs(x0) > EPS or abs(y0) > EPS or abs(y1 - HEIGHT) > EPS:
        raise FsError(f"{where}: prBoundary of {c.name} is ({x0},{y0})-({x1},{y1}), "
                      f"want origin (0,0) and height {HEIGHT}")
    n = round(x1 / SITE)
    if n < 1 or abs(n * SITE - x1) > EPS:
        raise FsError(f"{where}: width {x1} of {c.name} is not a multiple of {SITE}")
    return n * SITE


def _bbox(polys):
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def _add_all(lib: gdstk.Library, cells, seen: set[str]):
    for c in cells:
        if c.name in seen:
            continue
        seen.add(c.name)
        lib.add(c)


def _tap_pair(row: gdstk.Cell, tap: gdstk.Cell, x: float):
    """A tap column for one double-height site column: lower R0, upper MX."""
    row.add(gdstk.Reference(tap, (x, 0)))
    row.add(gdstk.Reference(tap, (x, HEIGHT), x_reflection=True))


def _place(row: gdstk.Cell, c: gdstk.Cell, x: float, w: float, mirror: bool):
    if mirror:   # MY: x -> -x, placed so that it still spans x .. x+w
        row.add(gdstk.Reference(c, (x + w, 0), rotation=math.pi, x_reflection=True))
    else:
        row.add(gdstk.Reference(c, (x, 0)))


def between_taps(cell: str, out: Path, gds: Path | None = None) -> tuple[Path, str]:
    """Write `cell` between kit tap cells; returns (gds path, top cell name)."""
    ld = load_cell(gds or cell_gds(cell), cell)
    tap = kit_cell(TAP)
    top_name = f"{cell}__taps"
    lib = gdstk.Library("fs_taps", unit=1e-6, precision=1e-9)
    seen: set[str] = set()
    _add_all(lib, ld.cells, seen)
    _add_all(lib, [tap], seen)
    top = gdstk.Cell(top_name)
    _tap_pair(top, tap, 0.0)
    _place(top, ld.top, TAP_W, ld.width, False)
    _tap_pair(top, tap, TAP_W + ld.width)
    lib.add(top)
    return write_atomic(lib, out), top_name


def joint(u: tuple[int, bool], v: tuple[int, bool]) -> tuple:
    """The two cell sides that meet when v is placed right of u ((cell index, mirrored)):
    u's right edge (its own left one if mirrored) against v's left edge (its own right
    one if mirrored), as an unordered pair. u|v and the pair mirrored as a whole,
    mirror(v)|mirror(u), meet at the same two sides."""
    a = (u[0], "L" if u[1] else "R")
    b = (v[0], "R" if v[1] else "L")
    return tuple(sorted((a, b)))


def joint_trails(n: int) -> list[list[tuple[int, bool]]]:
    """Trails of (cell index, mirrored) in which every joint of two sides of the n cells
    (a cell beside itself included) is adjacent exactly once: 2n(2n+1)/2 joints. A pair
    and the same pair mirrored as a whole meet at the same two sides, and no rule of
    either deck changes under a mirror, so one of the two is built (placing every
    ordered pair of oriented cells built both: (2n)^2 joints, 1156 for 17 cells)."""
    sides = [(i, s) for i in range(n) for s in "LR"]
    free: dict[tuple, list[tuple]] = {h: [] for h in sides}     # side -> joints at it
    for k, a in enumerate(sides):
        for b in sides[k:]:
            j = (a, b)
            free[a].append(j)
            if b != a:
                free[b].append(j)
    used: set[tuple] = set()

    def other(h):
        return (h[0], "R" if h[1] == "L" else "L")

    def left(cell_side):      # the node that shows this side on its left
        return (cell_side[0], cell_side[1] == "R")

    def take(h):
        """An unused joint at side h (prefer one whose far cell still has joints to
        leave by), or None."""
        best = None
        for j in free[h]:
            if j in used:
                continue
            far = j[1] if j[0] == h else j[0]
            if j[0] == j[1]:
                far = h
            rest = sum(1 for x in free[other(far)] if x not in used and x != j)
            if best is None or rest > best[0]:
                best = (rest, j, far)
        return best
    trails = []
    while len(used) < sum(1 for _ in {j for js in free.values() for j in js}):
        start = next(h for h in sides if any(j not in used for j in free[h]))
        # the first cell shows `start` on its right
        node = (start[0], start[1] == "L")
        trail = [node]
        while True:
            h = (node[0], "L" if node[1] else "R")           # the side facing right
            t = take(h)
            if t is None:
                break
            _, j, far = t
            used.add(j)
            node = left(far)
            trail.append(node)
        trails.append(trail)
    return trails


def _runs(seq, widths):
    """Split seq into runs no wider than MAX_RUN; consecutive runs share one
    element so that the pair across each split is still abutted somewhere."""
    runs, cur, w = [], [], 0.0
    for item in seq:
        iw = widths[item[0]]
        if cur and w + iw > MAX_RUN + EPS:
            if len(cur) < 2:   # a single wide cell: let the run be this long
                cur.append(item)
                runs.append(cur)
                cur, w = [item], iw
                continue
            runs.append(cur)
            cur, w = [cur[-1]], widths[cur[-1][0]]
        cur.append(item)
        w += iw
    if len(cur) > 1 or not runs:
        runs.append(cur)
    return runs


def abutment(cells: list[str], outdir: Path, gds: dict[str, Path] | None = None,
             max_row: float = MAX_ROW) -> list[tuple[Path, str]]:
    """Write the abutment layouts to outdir; returns [(gds path, top name), ...]."""
    gds = gds or {}
    loaded = [load_cell(gds.get(c, cell_gds(c)), c) for c in cells]
    widths = [ld.width for ld in loaded]
    runs = [r for t in joint_trails(len(cells)) for r in _runs(t, widths)]
    # group runs into layouts of bounded row length
    groups, cur, w = [], [], 0.0
    for r in runs:
        rw = sum(widths[i] for i, _ in r) + TAP_W
        if cur and w + rw > max_row:
            groups.append(cur)
            cur, w = [], 0.0
        cur.append(r)
        w += rw
    if cur:
        groups.append(cur)
    tap = kit_cell(TAP)
    outs = []
    for gi, group in enumerate(groups):
        lib = gdstk.Library("fs_abut", unit=1e-6, precision=1e-9)
        seen: set[str] = set()
        for ld in loaded:
            _add_all(lib, ld.cells, seen)
        _add_all(lib, [tap], seen)
        rows = []
        for ri, order in enumerate((group, [list(reversed(r)) for r in reversed(group)])):
            row = gdstk.Cell(f"fs_abut{gi}_row{ri}")
            x = 0.0
            _tap_pair(row, tap, x)
            x += TAP_W
            for run in order:
                for i, m in run:
                    _place(row, loaded[i].top, x, widths[i], m)
                    x += widths[i]
                _tap_pair(row, tap, x)
                x += TAP_W
            lib.add(row)
            rows.append(row)
        top_name = f"fs_abut{gi}"
        top = gdstk.Cell(top_name)
        top.add(gdstk.Reference(rows[0], (0, 0)))
        # second double-height row, flipped MX, sharing the VGND rail at y=5.44
        top.add(gdstk.Reference(rows[1], (0, 2 * HEIGHT), x_reflection=True))
        lib.add(top)
        outs.append((write_atomic(lib, Path(outdir) / f"{top_name}.gds"), top_name))
    return outs


def standin(out: Path, name: str = "fs_standin", mutate=None) -> Path:
    """A fake 5.44 um cell for development and tool tests: two kit inv_1 stacked,
    the upper one MX, flattened, with a prBoundary. Built at run time only."""
    inv = kit_cell("sky130_fd_sc_hd__inv_1")
    c = gdstk.Cell(name)
    c.add(gdstk.Reference(inv, (0, 0)))
    c.add(gdstk.Reference(inv, (0, HEIGHT), x_reflection=True))
    c.flatten()
    c.add(gdstk.rectangle((0, 0), (1.38, HEIGHT), *PR_BOUNDARY))
    if mutate:
        mutate(c)
    lib = gdstk.Library("fs_standin", unit=1e-6, precision=1e-9)
    lib.add(c)
    return write_atomic(lib, out)


def run_cli(main):
    """`python -m fractionswing.flows.X args`: exit with main's code, one-line errors."""
    try:
        sys.exit(main(sys.argv[1:]))
    except FsError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
