"""Contact audit: every electrical node held by a single contact (or by none).

From each cell's GDS (flattened):
  source/drain  each connected region of diffusion minus poly, licon1 on it;
  gate          each connected poly region, licon1 on it (outside diffusion);
  li1-met1      mcon per (li1 region, met1 region) pair they join;
  met1-met2     via per (met1 region, met2 region) pair;
  met2-met3     via2 per (met2 region, met3 region) pair;
  floating      a li1/met1/met2/met3 region that no contact or via touches,
                unless it runs from the left to the right cell edge: a feed-through
                rail that joins its neighbours by abutment.
A node with one contact is reported ("single"), a source/drain or gate with none
("open"). One exception, stated rather than hidden: a source/drain region between
two transistor channels with no contact is the inner node of a series stack, which
by design has no contact -- but only where the cell's netlist says so. The
schematic netlist (cdl/<cell>.cdl) is read for series nodes: nets that are no port
and join the sources/drains of exactly two transistors and no gate. A cell may have
at most that many uncontacted source/drain regions between two channels; beyond that
(and in a layout with no schematic of its name) every one of them is reported open.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..errors import FsError
from . import arrays

L = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
}
PREC = 1e-4
TOUCH = 0.002    # um: grow a region this much to find the channels it abuts


@dataclass
class Node:
    cell: str
    kind: str                  # source/drain, gate, li1-met1, ..., floating met1
    where: tuple               # (x, y) centre of the node's region bbox, um
    contacts: list = field(default_factory=list)   # contact polygons (gdstk)
    channels: int = 0          # source/drain only: transistor channels it abuts
    series_ok: bool = False    # an uncontacted series node the netlist provides for

    @property
    def count(self) -> int:
        return len(self.contacts)

    @property
    def problem(self) -> str:
        if self.kind.startswith("floating"):
            return "open"
        if self.count == 0:
            if self.kind == "source/drain" and self.channels == 2 and self.series_ok:
                return ""          # inner node of a series stack, per the netlist
            return "open" if self.kind in ("source/drain", "gate") else ""
        return "single" if self.count == 1 else ""

    def __str__(self):
        return (f"{self.cell}: {self.problem} {self.kind} at "
                f"({self.where[0]:.3f}, {self.where[1]:.3f}), {self.count} contact(s)")


def _polys(cell: gdstk.Cell, name: str):
    ld = L[name]
    return cell.get_polygons(layer=ld[0], datatype=ld[1])


def _regions(polys):
    return gdstk.boolean(polys, [], "or", precision=PREC) if polys else []


def _centre(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def _index(regions, points):
    """For each point, the index of the region containing it (or -1)."""
    idx = [-1] * len(points)
    if not points:
        return idx
    for i, r in enumerate(regions):
        for j, inside in enumerate(r.contain(*points)):
            if inside and idx[j] < 0:
                idx[j] = i
    return idx


def nodes_of(cell: gdstk.Cell, name: str, width: float) -> list[Node]:
    diff, poly = _polys(cell, "diff"), _polys(cell, "poly")
    sd = gdstk.boolean(diff, poly, "not", precision=PREC) if diff else []
    channels = gdstk.boolean(diff, poly, "and", precision=PREC) if diff and poly else []
    gates = _regions(poly)
    diff_r = _regions(diff)
    licons = _polys(cell, "licon")
    lc = [_centre(p) for p in licons]
    in_sd, in_gate, in_diff = _index(sd, lc), _index(gates, lc), _index(diff_r, lc)
    nodes = []
    for i, r in enumerate(sd):
        grown = gdstk.offset(r, TOUCH, precision=PREC)
        n_ch = sum(1 for ch in channels if gdstk.boolean(grown, ch, "and", precision=PREC))
        nodes.append(Node(name, "source/drain", _centre(r),
                          [licons[j] for j, k in enumerate(in_sd) if k == i], n_ch))
    for i, r in enumerate(gates):
        nodes.append(Node(name, "gate", _centre(r),
                          [licons[j] for j, k in enumerate(in_gate)
                           if k == i and in_diff[j] < 0]))
    # metal stack: contacts per (lower region, upper region) pair, and floating regions
    layers = ["li1", "met1", "met2", "met3"]
    regions = {k: _regions(_polys(cell, k)) for k in layers}
    touched = {k: set() for k in layers}
    li1_c = _index(regions["li1"], lc)   # licons touch li1 from below
    touched["li1"].update(i for i in li1_c if i >= 0)
    for lo, cut, hi in (("li1", "mcon", "met1"), ("met1", "via", "met2"),
                        ("met2", "via2", "met3")):
        cuts = _polys(cell, cut)
        pts = [_centre(p) for p in cuts]
        a, b = _index(regions[lo], pts), _index(regions[hi], pts)
        pairs = defaultdict(list)
        for j, (i, k) in enumerate(zip(a, b)):
            if i >= 0:
                touched[lo].add(i)
            if k >= 0:
                touched[hi].add(k)
            if i >= 0 and k >= 0:
                pairs[(i, k)].append(cuts[j])
        for (i, k), cs in sorted(pairs.items()):
            nodes.append(Node(name, f"{lo}-{hi}", _centre(cs[0]), cs))
    v3 = [_centre(p) for p in _polys(cell, "via3")]
    touched["met3"].update(i for i in _index(regions["met3"], v3) if i >= 0)
    for k in layers:
        for i, r in enumerate(regions[k]):
            (x0, _), (x1, _) = r.bounding_box()
            feed_through = x0 <= 1e-6 and x1 >= width - 1e-6
            if i not in touched[k] and not feed_through:
                nodes.append(Node(name, f"floating {k}", _centre(r)))
    return nodes


def series_nodes(cdl_text: str) -> int:
    """Series nodes of a SPICE/CDL subcircuit: non-port nets on the sources/drains of
    exactly two transistors and on no gate."""
    ports, sd, gate = set(), defaultdict(int), set()
    for line in cdl_text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            ports = set(f[2:])
        elif f[0][0] in "XxMm" and len(f) >= 6:
            d, g, s = f[1], f[2], f[3]
            sd[d] += 1
            sd[s] += 1
            gate.add(g)
    return sum(1 for n, k in sd.items() if k == 2 and n not in ports and n not in gate)


def allowed_series(name: str) -> int:
    from .cdl import CDL_DIR
    p = CDL_DIR / f"{name}.cdl"
    return series_nodes(p.read_text()) if p.is_file() else 0


def audit_gds(gds: Path, name: str, series: int | None = None) -> list[Node]:
    """Every node of the cell (problems are those with a non-empty .problem). `series`:
    uncontacted series nodes allowed (default: as many as the cell's netlist has)."""
    ld = arrays.load_cell(gds, name)
    nodes = nodes_of(ld.top, name, ld.width)
    allowed = allowed_series(name) if series is None else series
    inner = [n for n in nodes if n.kind == "source/drain" and n.count == 0 and n.channels == 2]
    if len(inner) <= allowed:
        for n in inner:
            n.series_ok = True
    return nodes


def main(cells: list[str]) -> int:
    cells = arrays.resolve_cells(cells)
    bad = 0
    for c in cells:
        nodes = audit_gds(arrays.cell_gds(c), c)
        probs = [n for n in nodes if n.problem]
        for n in probs:
            print(n)
        bad += len(probs)
    print(f"audit: {len(cells)} cell(s), {bad} node(s) with a single contact or none")
    return 1 if bad else 0


if __name__ == "__main__":
    arrays.run_cli(main)
