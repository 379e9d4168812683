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
("open"). One exception, stated rather than hidden: the inner node of a series
stack has by design no contact. A source/drain region with no contact is exempt
only when the cell's netlist says so: the generator names the net it drew there
(Canvas.sd) and the committed CDL of the hand-drawn schematic (cdl/<cell>.cdl) must
show that net as a series-stack internal net held entirely by this region: no port,
no gate, and as many source/drain finger sides as the region touches channels. A
shared drain of two fingers (its net a gate or port elsewhere), or one piece of a
stack node that continues elsewhere, must be contacted and is reported "open".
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
    net: str = ""              # source/drain only: the net the generator drew there
    stack: bool = False        # source/drain only: the netlist's series-stack inner node

    @property
    def count(self) -> int:
        return len(self.contacts)

    @property
    def problem(self) -> str:
        if self.kind.startswith("floating"):
            return "open"
        if self.count == 0:
            if self.kind == "source/drain" and self.channels >= 2 and self.stack:
                return ""          # inner node of a series stack, per the netlist
            return "open" if self.kind in ("source/drain", "gate") else ""
        return "single" if self.count == 1 else ""

    def __str__(self):
        return (f"{self.cell}: {self.problem} {self.kind} at "
                f"({self.where[0]:.3f}, {self.where[1]:.3f}), {self.count} contact(s)"
                + (f", net {self.net}" if self.net else ""))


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
        hits = r.contain(*points)
        if isinstance(hits, bool):       # gdstk answers one point with a bare bool
            hits = (hits,)
        for j, inside in enumerate(hits):
            if inside and idx[j] < 0:
                idx[j] = i
    return idx


def cdl_devices(path: Path) -> tuple[set, list]:
    """(ports, [(d, g, s, fingers)]) of the one .subckt in a CDL file. A file cut short
    (no .ends) or a device line it cannot read is an error: a lost device could make a
    gate net look like a series-stack node."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise FsError(f"cannot read {path}: {e}") from None
    text = text.replace("\n+", " ")
    ports, devs, ended = None, [], False
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            if ports is not None:
                raise FsError(f"{path}: more than one .subckt")
            ports = set(t[2:])
        elif t[0].lower() == ".ends" and ports is not None:
            ended = True
        elif t[0][0] in "xXmM" and ports is not None and not ended:
            if len(t) < 6:
                raise FsError(f"{path}: unparsed device line '{ln.strip()}'")
            kv = dict(x.split("=", 1) for x in t[5:] if "=" in x)
            try:
                n = int(float(kv.get("nf", 1))) * int(float(kv.get("m", 1)))
            except ValueError:
                raise FsError(f"{path}: bad nf/m in '{ln.strip()}'") from None
            devs.append((t[1], t[2], t[3], n))
    if ports is None:
        raise FsError(f"{path}: no .subckt")
    if not ended:
        raise FsError(f"{path}: cut short (no .ends)")
    return ports, devs


def stack_nets(path: Path) -> dict[str, int]:
    """{net: source/drain finger sides} of the series-stack internal nets of a CDL:
    nets on no port and no gate, with source/drain terminals only."""
    ports, devs = cdl_devices(path)
    gates = {g for _, g, _, _ in devs}
    sides = defaultdict(int)
    for d, _, s, n in devs:
        sides[d] += n
        sides[s] += n
    return {net: k for net, k in sides.items() if net not in ports and net not in gates}


def sd_names(cell: str) -> list[tuple]:
    """The generator's source/drain strips of a registered cell: (net, x, y) in um."""
    from ..cells import registry
    return [(net, xc / 1000, (y0 + y1) / 2000) for net, xc, y0, y1 in registry.draw(cell).sd]


def nodes_of(cell: gdstk.Cell, name: str, width: float, sd_nets=None,
             stacks=None) -> list[Node]:
    """sd_nets: [(net, x, y)] naming source/drain regions; stacks: {net: finger
    sides} of series-stack internal nets (stack_nets). Without them no region is
    exempt."""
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
        nets = sorted({n for n, x, y in sd_nets or [] if r.contain((x, y))})
        net = "/".join(nets)
        stack = len(nets) == 1 and (stacks or {}).get(net) == n_ch
        nodes.append(Node(name, "source/drain", _centre(r),
                          [licons[j] for j, k in enumerate(in_sd) if k == i], n_ch,
                          net, stack))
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


def audit_gds(gds: Path, name: str, cell: str | None = None, cdl: Path | None = None) -> list[Node]:
    """Every node of the cell (problems are those with a non-empty .problem). `cell`:
    the registered cell the layout is (default `name`; a copy under another name
    without it gets no series-stack exemption); cdl: its netlist (cdl/<cell>.cdl)."""
    from ..cells import registry
    ld = arrays.load_cell(gds, name)
    cell = cell or name
    if cell not in registry.layout_names():
        return nodes_of(ld.top, name, ld.width)
    from .cdl import CDL_DIR
    return nodes_of(ld.top, name, ld.width, sd_names(cell),
                    stack_nets(cdl or CDL_DIR / f"{cell}.cdl"))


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
    from . import rails
    rb = [e for c in cells for e in rails.check(c)]
    for e in rb:
        print(e)
    print(f"audit: {len(rb)} rail problem(s) (VPWR/VGND met1, VREF met2 on drawn metal, "
          f"R0 R0 MY R0 row; LEF rail ports)")
    return 1 if bad or rb else 0


if __name__ == "__main__":
    arrays.run_cli(main)
