"""Is any of our cells a kit cell? XOR against every sky130_fd_sc_hd/hdll cell.

For each of our cells the windows compared are the lower half (y 0..2.72), the
upper half (y 2.72..5.44) and the whole cell, each in all 8 orientations. A kit
cell (its window is its areaid.sc 81/4 box) is compared at every 0.46 um site
offset that fits inside our window, on diffusion, poly, li1 and met1, both sides
clipped to the window. A kit cell found there with an empty XOR on all four layers
is reported: that window of our cell IS that kit cell.

Speed: the area of each layer inside a window is the sum of the areas of its
0.46 um columns, so every (offset, width) window gets its four areas from prefix
sums; only kit cells whose four areas agree (within 1e-4 um^2, an exact geometric
invariant, so no copy slips through) are XORed.

Embedded (offset or narrower) matches need the kit cell to hold both diffusion
and poly: rail-only kit cells (fill, tap without transistors) would otherwise
"match" any empty stretch of rail; they are still compared window for window.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from ..errors import FsError
from . import arrays

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
KIT_LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
AREAID_SC = (81, 4)
SITE = arrays.SITE
TOL = 1e-4           # um^2, for the area prefilter only
PREC = 1e-4          # um, gdstk boolean precision (the grid is 0.005)

# 8 orientations of a W x H window onto itself: (name, rotated?, map)
ORIENTS = [
    ("R0", False, lambda x, y, W, H: (x, y)),
    ("MX", False, lambda x, y, W, H: (x, H - y)),
    ("MY", False, lambda x, y, W, H: (W - x, y)),
    ("R180", False, lambda x, y, W, H: (W - x, H - y)),
    ("R90", True, lambda x, y, W, H: (H - y, x)),
    ("R270", True, lambda x, y, W, H: (y, W - x)),
    ("MXR90", True, lambda x, y, W, H: (y, x)),
    ("MYR90", True, lambda x, y, W, H: (H - y, W - x)),
]


def _clip(polys, x0, y0, x1, y1):
    if not polys:
        return []
    return gdstk.boolean(polys, gdstk.rectangle((x0, y0), (x1, y1)), "and", precision=PREC)


def _area(polys) -> float:
    return float(sum(p.area() for p in polys))


def _merged(polys):
    return gdstk.boolean(polys, [], "or", precision=PREC) if polys else []


@dataclass
class KitCell:
    name: str
    w: float
    h: float
    sites: int | None          # width in sites when a multiple of 0.46
    layers: dict               # layer name -> merged polygons in window frame
    areas: np.ndarray
    transistor: bool


def _layer_polys(cell: gdstk.Cell, ld):
    return cell.get_polygons(layer=ld[0], datatype=ld[1])


def load_kit(libs=KIT_LIBS) -> list[KitCell]:
    out = []
    for lib in libs:
        for c in arrays.kit_library(lib).cells:
            a = c.get_polygons(layer=AREAID_SC[0], datatype=AREAID_SC[1])
            if not a:
                continue
            xs = [x for p in a for x, _ in p.points]
            ys = [y for p in a for _, y in p.points]
            x0, y0, x1, y1 = min(xs), min(ys), max(xs), max(ys)
            layers = {}
            for k, ld in LAYERS.items():
                clipped = _clip(_layer_polys(c, ld), x0, y0, x1, y1)
                for p in clipped:
                    p.translate(-x0, -y0)
                layers[k] = _merged(clipped)
            w, h = x1 - x0, y1 - y0
            n = round(w / SITE)
            areas = np.array([_area(layers[k]) for k in LAYERS])
            out.append(KitCell(c.name, w, h, n if abs(n * SITE - w) < 1e-6 else None,
                               layers, areas, areas[0] > 0 and areas[1] > 0))
    if not out:
        raise FsError("no kit cells read")
    return out


def _transform(polys, fn, W, H):
    res = []
    for p in polys:
        pts = np.asarray(p.points)
        x, y = fn(pts[:, 0], pts[:, 1], W, H)
        res.append(gdstk.Polygon(np.column_stack([x, y])))
    return res


@dataclass
class Match:
    cell: str
    window: str
    orient: str
    offset: float
    kit: str

    def __str__(self):
        return (f"{self.cell}: {self.window} in {self.orient} at x={self.offset:.2f} "
                f"equals kit cell {self.kit}")


def areas_agree(a, b) -> bool:
    """The prefilter: every layer's area within TOL of the other's (only then XOR)."""
    return bool(np.all(np.abs(np.asarray(a) - np.asarray(b)) < TOL))


def _xor_empty(ours: dict, kit: KitCell) -> bool:
    for k in LAYERS:
        a, b = ours[k], kit.layers[k]
        if not a and not b:
            continue
        if not a or not b:
            return False
        if gdstk.boolean(a, b, "xor", precision=PREC):
            return False
    return True


def compare_cell(name: str, gds: Path, kit: list[KitCell]) -> list[Match]:
    ld = arrays.load_cell(gds, name)
    W = ld.width
    flat = {k: _layer_polys(ld.top, v) for k, v in LAYERS.items()}
    windows = [("lower half", 0.0, arrays.HALF), ("upper half", arrays.HALF, arrays.HEIGHT),
               ("whole cell", 0.0, arrays.HEIGHT)]
    matches = []
    for wname, y0, y1 in windows:
        H = y1 - y0
        base = {}
        for k, polys in flat.items():
            c = _clip(polys, 0, y0, W, y1)
            for p in c:
                p.translate(0, -y0)
            base[k] = _merged(c)
        for oname, rotated, fn in ORIENTS:
            win = {k: _transform(v, fn, W, H) for k, v in base.items()}
            ww, hh = (H, W) if rotated else (W, H)
            same_h = [kc for kc in kit if abs(kc.h - hh) < 1e-6]
            if not same_h:
                continue
            # whole-window comparison (any kit cell of the same size)
            wa = _areas(win)
            for kc in same_h:
                if abs(kc.w - ww) < 1e-6 and areas_agree(kc.areas, wa) and _xor_empty(win, kc):
                    matches.append(Match(name, wname, oname, 0.0, kc.name))
            if rotated:
                continue
            # embedded at 0.46 site offsets: column areas + prefix sums
            N = round(ww / SITE)
            cols = np.zeros((N, len(LAYERS)))
            for i in range(N):
                cols[i] = [_area(_clip(win[k], i * SITE, 0, (i + 1) * SITE, hh))
                           for k in LAYERS]
            pre = np.vstack([np.zeros(len(LAYERS)), np.cumsum(cols, axis=0)])
            # (n == N was compared as a whole window above)
            cands = [kc for kc in same_h if kc.sites and kc.transistor and kc.sites < N]
            for kc in cands:
                n = kc.sites
                for off in range(0, N - n + 1):
                    if not areas_agree(pre[off + n] - pre[off], kc.areas):
                        continue
                    x0 = off * SITE
                    sub = {}
                    for k, v in win.items():
                        c = _clip(v, x0, 0, x0 + n * SITE, hh)
                        for p in c:
                            p.translate(-x0, 0)
                        sub[k] = _merged(c)
                    if _xor_empty(sub, kc):
                        matches.append(Match(name, wname, oname, x0, kc.name))
    return matches


def _areas(win: dict) -> np.ndarray:
    return np.array([_area(win[k]) for k in LAYERS])


def check(cells: dict[str, Path], kit: list[KitCell] | None = None) -> list[Match]:
    kit = kit if kit is not None else load_kit()
    out = []
    for name, gds in cells.items():
        out.extend(compare_cell(name, gds, kit))
    return out


def main(cells: list[str]) -> int:
    cells = arrays.resolve_cells(cells)
    t0 = time.monotonic()
    kit = load_kit()
    print(f"kitxor: {len(kit)} kit cells ({', '.join(KIT_LIBS)}), {len(cells)} cell(s)",
          flush=True)
    bad = 0
    for c in cells:
        m = compare_cell(c, arrays.cell_gds(c), kit)
        for x in m:
            print(f"EQUAL {x}", flush=True)
        bad += bool(m)
        if not m:
            print(f"ok   {c}", flush=True)
    print(f"kitxor: {bad} cell(s) equal to a kit cell, {time.monotonic() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    arrays.run_cli(main)
