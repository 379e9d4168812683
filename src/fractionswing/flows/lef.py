"""LEF abstracts from the built GDS (`fractionswing lef`, `make lef`).

Pins are the connected li1/met1/met2 shapes that carry the pin's label, written with
their true drawn rectangles; every other shape on li1, met1 and met2 is OBS. Gate
areas for antenna come from the cell's devices (their gate nets), diffusion areas
from the layout (diffusion outside gates under the pin's li1).
"""
import sys
from pathlib import Path

import gdstk

from .. import BUILD, ROOT
from ..cells import registry
from ..errors import FsError
from .pex import write_atomic
from ..tech.sky130 import LAYERS, CELL_H, SITE_W

SITE = "fs_dsl"
LEF_DIR = ROOT / "lef"
ROUTE_LAYERS = ["li1", "met1", "met2"]
USE = {"power": "POWER", "ground": "GROUND", "nwell": "POWER", "pwell": "GROUND",
       "bias": "POWER"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT"}


HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def tech_lef():
    return (f"# fractionswing: our double-height SITE (two sky130_fd_sc_hd rows)\n{HEADER}"
            f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {SITE_W / 1000:.3f} BY {CELL_H / 1000:.3f} ;\nEND {SITE}\nEND LIBRARY\n")


def _rects(cell, layer):
    ln, dt = LAYERS[layer]
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == (ln, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append(tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1)))
    return out


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def groups(rects):
    """Connected groups of rectangles (touching or overlapping)."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if _touch(rects[i], rects[j]):
                parent[find(i)] = find(j)
    out = {}
    for i, r in enumerate(rects):
        out.setdefault(find(i), []).append(r)
    return [sorted(g) for g in out.values()]


def _labels(cell):
    want = {(LAYERS[l][0], 5): l for l in ROUTE_LAYERS}
    return [(want[(lb.layer, lb.texttype)], lb.text, lb.origin) for lb in cell.labels
            if (lb.layer, lb.texttype) in want]


def _inside(pt, r):
    x, y = int(round(pt[0] * 1000)), int(round(pt[1] * 1000))
    return r[0] <= x <= r[2] and r[1] <= y <= r[3]


def load(name, gds=None):
    gds = Path(gds or BUILD / "gds" / f"{name}.gds")
    if not gds.exists():
        raise FsError(f"{gds} not built; run `make cells`")
    lib = gdstk.read_gds(str(gds))
    cells = [c for c in lib.cells if c.name == name]
    if not cells:
        raise FsError(f"{gds} has no cell {name}")
    return cells[0]


def pin_shapes(cell):
    """{net: {layer: [rects]}} and the remaining (obstruction) rects per layer."""
    pins, obs = {}, {}
    labels = _labels(cell)
    byl = {layer: groups(_rects(cell, layer)) for layer in ROUTE_LAYERS}
    owner = {}
    for layer in ROUTE_LAYERS:
        for i, g in enumerate(byl[layer]):
            nets = sorted({t for ll, t, o in labels if ll == layer and any(_inside(o, r) for r in g)})
            if len(nets) > 1:
                raise FsError(f"{cell.name}: {layer} shape carries labels {nets}")
            if nets:
                owner[(layer, i)] = nets[0]
    # A signal pin's met1 joined to its li1 through mcons is part of the pin: a
    # router reaches the pin there (its li1 lies under that met1).
    mcons = _rects(cell, "mcon")
    for i, g in enumerate(byl["li1"]):
        net = owner.get(("li1", i))
        if not net:
            continue
        cuts = [m for m in mcons if any(_touch(m, r) for r in g)]
        for j, g1 in enumerate(byl["met1"]):
            if ("met1", j) not in owner and any(_touch(m, r) for m in cuts for r in g1):
                owner[("met1", j)] = net
    for layer in ROUTE_LAYERS:
        for i, g in enumerate(byl[layer]):
            net = owner.get((layer, i))
            if net:
                pins.setdefault(net, {}).setdefault(layer, []).extend(g)
            else:
                obs.setdefault(layer, []).extend(g)
    return pins, obs


def _um2(a):
    return a / 1e6


def antenna(c, cell, pins):
    gate = {}
    for d in c.devices:
        gate[d.g] = gate.get(d.g, 0) + d.w * d.l
    ln, dt = LAYERS["diff"]
    diff = [p for p in cell.polygons if (p.layer, p.datatype) == (ln, dt)]
    ln, dt = LAYERS["poly"]
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == (ln, dt)]
    sd = gdstk.boolean(diff, poly, "not")
    dif = {}
    for net, layers in pins.items():
        li = [gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000))
              for r in layers.get("li1", [])]
        tot = 0.0
        for region in sd:
            if li and gdstk.boolean([region], li, "and"):
                tot += region.area()
        dif[net] = tot
    return gate, dif


def _rect_line(r):
    return "        RECT %.3f %.3f %.3f %.3f ;\n" % tuple(v / 1000 for v in r)


def macro(name, gds=None):
    mod = registry.get(name)
    cell = load(name, gds)
    pins, obs = pin_shapes(cell)
    canvas = registry.draw(name)
    gate, dif = antenna(canvas, cell, pins)
    w = canvas.width
    out = [HEADER, f"MACRO {name}\n  CLASS CORE ;\n  FOREIGN {name} ;\n  ORIGIN 0.000 0.000 ;\n",
           f"  SIZE {w / 1000:.3f} BY {CELL_H / 1000:.3f} ;\n  SYMMETRY X Y ;\n  SITE {SITE} ;\n"]
    for net in sorted(mod.PINS):
        kind = mod.PINS[net]
        out.append(f"  PIN {net}\n")
        out.append(f"    DIRECTION {DIRECTION.get(kind, 'INOUT')} ;\n")
        out.append(f"    USE {USE.get(kind, 'SIGNAL')} ;\n")
        if net in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;\n")
        if kind in ("input", "output"):
            if gate.get(net):
                out.append("    ANTENNAGATEAREA %.6f ;\n" % (gate[net] / 1e6))
            if dif.get(net):
                out.append("    ANTENNADIFFAREA %.6f ;\n" % dif[net])
        out.append("    PORT\n")
        if kind == "nwell":
            out.append("      LAYER nwell ;\n" + _rect_line((-190, 1305, w + 190, CELL_H - 1305)))
        elif kind == "pwell":
            out.append("      LAYER pwell ;\n" + _rect_line((0, 0, w, 1015))
                       + _rect_line((0, CELL_H - 1015, w, CELL_H)))
        else:
            layers = pins.get(net)
            if not layers:
                raise FsError(f"{name}: pin {net} has no labelled shape in the layout")
            for layer in ROUTE_LAYERS:
                if layer in layers:
                    out.append(f"      LAYER {layer} ;\n")
                    out.extend(_rect_line(r) for r in sorted(layers[layer]))
        out.append(f"    END\n  END {net}\n")
    out.append("  OBS\n")
    for layer in ROUTE_LAYERS:
        if obs.get(layer):
            out.append(f"      LAYER {layer} ;\n")
            out.extend(_rect_line(r) for r in sorted(obs[layer]))
    out.append(f"  END\nEND {name}\nEND LIBRARY\n")
    return "".join(out)


def write(path, text):
    return write_atomic(Path(path), text)


# the statements a LEF written by macro() (or tech_lef()) holds, by the block they sit in;
# each ends with ';'
STATEMENTS = {
    "top": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"},
    "SITE": {"CLASS", "SYMMETRY", "SIZE"},
    "MACRO": {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"},
    "PIN": {"DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"},
    "PORT": set(),
    "OBS": set(),
}


def _nm(v: str, where: str) -> int:
    """A LEF coordinate (um) in nm, the database unit of the kit's technology LEF
    (DATABASE MICRONS 1000): a value off that grid is refused, not rounded."""
    try:
        x = float(v) * 1000
    except ValueError:
        raise FsError(f"{where}: '{v}' is not a number") from None
    if abs(x - round(x)) > 1e-6:
        raise FsError(f"{where}: {v} is off the 0.001 um database grid")
    return int(round(x))


def parse_ports(text):
    """{(macro, pin): {layer: [rects nm]}} read back from LEF text. Only the statements
    macro() writes are read; any other line, a statement outside its block, a PIN
    without a PORT, a PORT without a RECT, an END that does not close its block, a pin
    named twice or text that stops before END LIBRARY is an FsError."""
    out, stack = {}, []        # stack of (block, name); block in STATEMENTS
    macro_ = pin = layer = None
    pins_seen, ports, rects, done = set(), 0, 0, False
    for n, line in enumerate(text.splitlines(), 1):
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        where = f"LEF line {n} ({line.strip()!r})"
        block = stack[-1][0] if stack else "top"
        if done:
            raise FsError(f"{where}: text after END LIBRARY")
        if t[0] == "END":
            if len(t) == 2 and t[1] == "LIBRARY" and not stack:
                done = True
            elif block in ("PORT", "OBS") and len(t) == 1:
                if block == "PORT" and not rects:
                    raise FsError(f"{where}: PORT of pin {pin} without a RECT")
                stack.pop()
            elif block in ("SITE", "MACRO", "PIN") and len(t) == 2 and t[1] == stack[-1][1]:
                if block == "PIN" and not ports:
                    raise FsError(f"{where}: PIN {pin} without a PORT")
                stack.pop()
            else:
                raise FsError(f"{where}: END does not close the open "
                              f"{block if stack else 'library'}"
                              + (f" {stack[-1][1]}" if stack else ""))
        elif t[0] in ("MACRO", "SITE") and block == "top" and len(t) == 2:
            stack.append((t[0], t[1]))
            macro_ = t[1] if t[0] == "MACRO" else macro_
            pins_seen = set()
        elif t[0] == "PIN" and block == "MACRO" and len(t) == 2:
            if t[1] in pins_seen:
                raise FsError(f"{where}: pin {t[1]} of {macro_} named twice")
            pins_seen.add(t[1])
            pin, ports = t[1], 0
            stack.append(("PIN", pin))
        elif t == ["PORT"] and block == "PIN":
            ports, rects, layer = ports + 1, 0, None
            stack.append(("PORT", pin))
        elif t == ["OBS"] and block == "MACRO":
            layer = None
            stack.append(("OBS", macro_))
        elif t[0] == "LAYER" and block in ("PORT", "OBS") and len(t) == 3 and t[2] == ";":
            layer = t[1]
        elif t[0] == "RECT" and block in ("PORT", "OBS") and len(t) == 6 and t[5] == ";":
            if layer is None:
                raise FsError(f"{where}: RECT before any LAYER")
            r = tuple(_nm(v, where) for v in t[1:5])
            if not (r[0] < r[2] and r[1] < r[3]):
                raise FsError(f"{where}: RECT has no area")
            rects += 1
            if block == "PORT":
                out.setdefault((macro_, pin), {}).setdefault(layer, []).append(r)
        elif t[0] in STATEMENTS[block] and len(t) >= 3 and t[-1] == ";":
            pass
        else:
            raise FsError(f"{where}: not a statement of a {block if stack else 'library'}"
                          " block")
    if not done:
        open_ = " ".join(f"{b} {nm}" for b, nm in stack) or "the library"
        raise FsError(f"LEF text ends before END LIBRARY ({open_} left open): truncated")
    return out


def _boxes(rects):
    return [gdstk.rectangle((r[0], r[1]), (r[2], r[3])) for r in rects]


def check(name, lef_text, gds=None):
    """Every pin of the cell has a port in the LEF; on each routing layer every LEF port
    rectangle lies on the layout's shape of that net and layer, and the port's
    rectangles together cover that whole shape (a rectangle dropped or cut short leaves
    part of it out). Returns a list of problems (empty when the LEF agrees with the
    layout); LEF text parse_ports cannot read is an FsError."""
    cell = load(name, gds)
    pins, _ = pin_shapes(cell)
    ports = parse_ports(lef_text)
    bad = [f"{name}: pin {net} has no port in the LEF" for net in registry.get(name).PINS
           if (name, net) not in ports]
    for (m, net), layers in ports.items():
        if m != name:
            continue
        shape = pins.get(net, {})
        for layer in ROUTE_LAYERS:
            rects = layers.get(layer, [])
            drawn = _boxes(shape.get(layer, []))
            for r in rects:
                if not drawn or gdstk.boolean(_boxes([r]), drawn, "not"):
                    bad.append(f"{name}: pin {net} {layer} rect {r} is off the layout's {net} shape")
            if not drawn:
                continue
            left = gdstk.boolean(drawn, _boxes(rects), "not") if rects else drawn
            for poly in left:
                (x0, y0), (x1, y1) = poly.bounding_box()
                box = tuple(int(round(v)) for v in (x0, y0, x1, y1))
                bad.append(f"{name}: pin {net} {layer} shape part {box} is not in its LEF port")
    return bad


def main(cells, outdir=None):
    cells = cells or registry.layout_names()
    outdir = Path(outdir or LEF_DIR)
    write(outdir / "fractionswing_tech.lef", tech_lef())
    for i, name in enumerate(cells, 1):
        text = macro(name)
        problems = check(name, text)
        if problems:
            for p in problems:
                print(p, file=sys.stderr)
            return 1
        write(outdir / f"{name}.lef", text)
        print(f"[{i}/{len(cells)}] {name}: lef/{name}.lef", flush=True)
    return 0
