"""Rails and tracks that join the neighbouring cell, checked on the DRAWN metal.

VPWR/VGND (met1 rails) and VREF (met2 track) reach the next cell by abutment only.
Magic and the LEF both see the pin-purpose rectangle, which conducts in Magic's
extraction; a drawn rail cut short under a full-width pin shape is hidden there. So:

  bands    every pin-purpose shape of a rail net (the shape holding the net's label)
           must span the cell from the left to the right edge: that band is where
           the rail runs;
  backed   every pin-purpose shape of the cell lies on drawn metal of its layer;
  strip    four copies of the cell's drawn metal only (no pin shapes, no labels),
           abutted as a row places them: R0 R0 MY R0, so a right edge meets a left
           edge, a right edge and a left edge its mirror: along each band, probes
           on both sides of every edge and in every copy's middle must all lie in
           ONE connected region of drawn metal (one net, as extraction of the row
           with the pin shapes removed would give);
  lef      the LEF's port of each rail net has a rectangle spanning the band edge to
           edge (a LEF regenerated from a short rail shows it short).

A cell that cuts the VREF track (VREF_SPLIT = (left net, right net) in its module,
vref_sw) has no VREF band: its left net's pin runs from x = 0 and its right net's to
the right edge along the VREF band, each on drawn met2 (one region from its edge to
its middle), the two parts are apart (the cut is real), and the LEF port of each spans
its part from its edge.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..errors import FsError
from . import arrays

RAILS = {"VGND": "met1", "VPWR": "met1", "VREF": "met2"}
LAYER = {"li1": 67, "met1": 68, "met2": 69, "met3": 70}
DRAWING, PIN, LABEL = 20, 16, 5
EPS = 0.01          # um: probe distance from a cell edge
PREC = 1e-4


def _polys(cell: gdstk.Cell, layer: str, dt: int):
    return cell.get_polygons(layer=LAYER[layer], datatype=dt)


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def split_of(name: str):
    """The cell's VREF_SPLIT (left net, right net), or None."""
    from ..cells import registry
    if name not in registry.names():
        return None
    return getattr(registry.get(name), "VREF_SPLIT", None)


def bands(cell: gdstk.Cell, width: float, split=None) -> tuple[list[tuple], list[str]]:
    """[(net, layer, y0, y1)] of the rail nets' pin shapes, and problems."""
    out, errs = [], []
    labels = [(lb.text, lb.origin) for lb in cell.get_labels()]
    for net, layer in RAILS.items():
        if split and net == "VREF":
            continue
        mine = []
        for p in _polys(cell, layer, PIN):
            pts = [o for t, o in labels if t == net]
            if any(p.contain(o) for o in pts):
                mine.append(p)
        if not mine:
            errs.append(f"{cell.name}: no {layer} pin shape labelled {net}")
        for p in mine:
            x0, y0, x1, y1 = _box(p)
            if x0 > 1e-6 or x1 < width - 1e-6:
                errs.append(f"{cell.name}: {net} {layer} pin shape spans x {x0:.3f}..{x1:.3f}, "
                            f"not the cell 0..{width:.3f}")
            out.append((net, layer, y0, y1))
    return out, errs


def unbacked(cell: gdstk.Cell) -> list[str]:
    """Pin-purpose shapes not lying on drawn metal of their layer."""
    errs = []
    for layer in LAYER:
        pins = _polys(cell, layer, PIN)
        if not pins:
            continue
        drawn = _polys(cell, layer, DRAWING)
        for p in pins:
            bare = gdstk.boolean(p, drawn, "not", precision=PREC) if drawn else [p]
            for b in bare:
                x0, y0, x1, y1 = _box(b)
                errs.append(f"{cell.name}: {layer} pin shape without drawn {layer} at "
                            f"x {x0:.3f}..{x1:.3f}, y {y0:.3f}..{y1:.3f}")
    return errs


PLACEMENT = (False, False, True, False)      # R0 R0 MY R0


def strip(cell: gdstk.Cell, width: float, layer: str) -> list[gdstk.Polygon]:
    """Drawn `layer` of four abutted copies (PLACEMENT), merged into regions."""
    base = _polys(cell, layer, DRAWING)
    allp = []
    for k, mirror in enumerate(PLACEMENT):
        for p in base:
            q = p.copy()
            if mirror:
                q.mirror((width / 2, 0), (width / 2, 1))
            q.translate(k * width, 0)
            allp.append(q)
    return gdstk.boolean(allp, [], "or", precision=PREC) if allp else []


def probes(width: float, n: int = len(PLACEMENT)) -> list[tuple[float, str]]:
    out = []
    for k in range(n):
        x0 = k * width
        out += [(x0 + EPS, f"copy {k + 1} left edge"), (x0 + width / 2, f"copy {k + 1} middle"),
                (x0 + width - EPS, f"copy {k + 1} right edge")]
    return out


def strip_errors(cell: gdstk.Cell, width: float, rails) -> list[str]:
    errs = []
    merged = {}
    for net, layer, y0, y1 in rails:
        if layer not in merged:
            merged[layer] = strip(cell, width, layer)
        regions = merged[layer]
        y = (y0 + y1) / 2
        pr = probes(width)
        where = []
        for x, what in pr:
            idx = [i for i, r in enumerate(regions) if r.contain((x, y))]
            where.append(idx[0] if idx else -1)
        if len(set(where)) == 1 and where[0] >= 0:
            continue
        first = where[0]
        breaks = []
        for (x, what), w, (xp, wp), wprev in zip(pr[1:], where[1:], pr[:-1], where[:-1]):
            if w < 0:
                breaks.append(f"no drawn {layer} at {what} (x {x:.3f})")
            elif w != wprev and wprev >= 0:
                breaks.append(f"break between {wp} and {what}")
        if first < 0:
            breaks.insert(0, f"no drawn {layer} at copy 1 left edge")
        errs.append(f"{cell.name}: {net} {layer} rail at y {y0:.3f}..{y1:.3f} is not one net "
                    f"in a row of abutted copies (R0 R0 MY R0, drawn metal only): "
                    + "; ".join(dict.fromkeys(breaks)))
    return errs


def lef_errors(name: str, lef_text: str, width: float, rails) -> list[str]:
    from . import lef
    ports = lef.parse_ports(lef_text)
    errs = []
    for net, layer, y0, y1 in rails:
        rects = ports.get((name, net), {}).get(layer, [])
        a, b = round(y0 * 1000), round(y1 * 1000)
        w = round(width * 1000)
        full = [r for r in rects if r[0] <= 0 and r[2] >= w and r[1] <= a and r[3] >= b]
        if not full:
            errs.append(f"{name}: LEF pin {net} has no {layer} rectangle spanning the rail "
                        f"band y {y0:.3f}..{y1:.3f} from x 0 to {width:.3f} "
                        f"({len(rects)} {layer} rect(s))")
    return errs


def check_gds(gds: Path, name: str, lef_text: str | None = None) -> list[str]:
    """Every rail problem of one cell's GDS (and of its LEF text, when given)."""
    ld = arrays.load_cell(gds, name)
    c = ld.top.copy(name, deep_copy=True)
    c.flatten()
    for path in list(c.paths):
        c.add(*path.to_polygons())
        c.remove(path)
    split = split_of(name)
    rails, errs = bands(c, ld.width, split)
    errs += unbacked(c)
    errs += strip_errors(c, ld.width, rails)
    if lef_text is not None:
        errs += lef_errors(name, lef_text, ld.width, rails)
    if split:
        errs += split_errors(c, ld.width, split, lef_text)
    return errs


def split_errors(cell: gdstk.Cell, width: float, split, lef_text=None) -> list[str]:
    """A cut VREF track: each part's pin from its own edge, on one drawn met2 region
    from that edge to its middle, the parts apart, LEF ports likewise."""
    errs = []
    labels = [(lb.text, lb.origin) for lb in cell.get_labels()]
    drawn = gdstk.boolean(_polys(cell, "met2", DRAWING), [], "or", precision=PREC)
    boxes = {}
    for net, edge in zip(split, (0.0, width)):
        pts = [o for t, o in labels if t == net]
        mine = [p for p in _polys(cell, "met2", PIN) if any(p.contain(o) for o in pts)]
        if not mine:
            errs.append(f"{cell.name}: no met2 pin shape labelled {net} (VREF_SPLIT)")
            continue
        x0, y0, x1, y1 = max((_box(p) for p in mine), key=lambda b: b[2] - b[0])
        if abs((x0 if edge == 0 else x1) - edge) > 1e-6:
            errs.append(f"{cell.name}: {net} met2 pin spans x {x0:.3f}..{x1:.3f}, not from "
                        f"the edge x {edge:.3f}")
        y, xe, xm = (y0 + y1) / 2, (EPS if edge == 0 else width - EPS), (x0 + x1) / 2
        reg = [i for i, r in enumerate(drawn) if r.contain((xe, y)) and r.contain((xm, y))]
        if not reg:
            errs.append(f"{cell.name}: {net} part of the VREF track is not one drawn met2 "
                        f"region from its edge to its middle")
        boxes[net] = (x0, y0, x1, y1, reg[0] if reg else None)
    if len(boxes) == 2:
        (a, b) = (boxes[split[0]], boxes[split[1]])
        if a[2] >= b[0] or (a[4] is not None and a[4] == b[4]):
            errs.append(f"{cell.name}: the VREF track is not cut between {split[0]} and "
                        f"{split[1]}")
    if lef_text is not None and boxes:
        from . import lef
        ports = lef.parse_ports(lef_text)
        for net, (x0, y0, x1, y1, _) in boxes.items():
            rects = ports.get((cell.name, net), {}).get("met2", [])
            want = (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
            if not any(r[0] <= want[0] and r[2] >= want[2] and r[1] <= want[1] and r[3] >= want[3]
                       for r in rects):
                errs.append(f"{cell.name}: LEF pin {net} has no met2 rectangle over its part "
                            f"x {x0:.3f}..{x1:.3f} of the VREF track")
    return errs


def check(name: str) -> list[str]:
    """A built cell against its committed LEF (lef/<cell>.lef)."""
    from . import lef
    f = lef.LEF_DIR / f"{name}.lef"
    try:
        text = f.read_text()
    except OSError as e:
        raise FsError(f"cannot read {f}: {e}") from None
    return check_gds(arrays.cell_gds(name), name, text)
