"""Stacked rows (issue 22): a cell's plan, written by hand in grid units, rendered and
checked.

A plan (PLAN in the cell module, beside its DEVICES netlist) says where each device sits
and how each net is wired; the template's lengths are in tech/stacked.py:

    PLAN = {
        "sites": 6,
        # per row, islands of diffusion: (x, net) of each source/drain, and between
        # them the device whose finger that gate is
        "rows": {"lo": [[(8, "qa"), "MCA", (14, "A")]], "p": [...], "hi": [...]},
        # wiring, each item a net's shape:
        #   ("pad", net, x, level, "v"|"h")     a gate pad (two licons stacked / side by side)
        #   ("gate", device, level)              the device's fingers run on to that level
        #   ("poly"|"li1"|"met1"|"met2", net, [(x, level), ...])   a Manhattan path
        #   ("mcon"|"via", net, x, level, "v"|"h")   two cuts with their metal
        "wires": [...],
    }

x is in quarter sites (tech/stacked.QGRID, a laygo2 grid); a level is "lo:NAME" for a
name of tech/stacked.LEVELS, "hi:NAME" for its mirror image, or "p" (the PMOS row). A
source or drain on VPWR reaches the rail through two mcons, one on VGND runs its li1
into the rail; everything else is in the plan. The generator renders the plan and checks
it: the devices against DEVICES and sizes.yaml, the contacted pitch of every gate, and
the spacing of every shape to every other net's (tech/stacked.SPACE, each MARGIN over the
rule), to the diffusion and to the cell's edges; Magic, KLayout and netgen check the rest.
"""
from __future__ import annotations

from ..errors import FsError
from ..tech import stacked as S
from ..tech.sky130 import CELL_H, SITE_W, LI_TRACK_X0, LI_TRACK_PX, LI_TRACK_Y0, LI_TRACK_PY
from .canvas import Canvas, Device

ROWS = ("lo", "p", "hi")


def level_y(level):
    if level == "p":
        return S.P_LEVEL
    half, _, name = level.partition(":")
    if half not in ("lo", "hi") or name not in S.LEVELS:
        raise FsError(f"unknown level {level!r} (lo:NAME or hi:NAME, NAME one of "
                      f"{', '.join(S.LEVELS)}; or p)")
    y = S.LEVELS[name]
    return y if half == "lo" else S.mirror(y)


class Plan:
    """Shapes with nets, drawn from a plan; `items` are (layer, (x0, y0, x1, y1), net,
    kind) where kind says what the checks make of a shape."""

    def __init__(self, name, mod, sizes):
        self.name, self.mod, self.sizes = name, mod, sizes
        plan = mod.PLAN
        self.width = plan["sites"] * SITE_W
        self.items = []
        self.devices = []
        self.sd = []
        self.pislands = []
        self.gates = {}                  # device -> [(x, l, y0, y1)] of its fingers
        self.diffs = []                  # (row, rect)
        self.pad_licons = []
        for row in ROWS:
            for island in plan["rows"].get(row, []):
                self.island(row, island)
        self.check_devices()
        self.add("met2", 0, S.VREF_TRACK[0], self.width, S.VREF_TRACK[1], "VREF", "track")
        for item in plan.get("wires", []):
            self.wire(item)

    def err(self, msg):
        raise FsError(f"{self.name}: {msg}")

    def x(self, k):
        """nm of quarter site k; a plan speaks in whole grid units only."""
        if not isinstance(k, int) or isinstance(k, bool):
            self.err(f"x {k!r} is not a whole number of quarter sites")
        return S.qx(k)

    def add(self, layer, x0, y0, x1, y1, net, kind="wire"):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        self.items.append((layer, (x0, y0, x1, y1), net, kind))

    # ---- devices ------------------------------------------------------------------------
    def island(self, row, seq):
        if len(seq) < 3 or len(seq) % 2 == 0:
            self.err(f"{row} island {seq}: (x, net), device, (x, net), ... expected")
        sds, devs = seq[0::2], seq[1::2]
        for sd in sds:
            if not (isinstance(sd, tuple) and len(sd) == 2 and isinstance(sd[0], int)):
                self.err(f"{row} island: source/drain {sd!r} is not (x, net)")
        keys = {self.mod.DEVICES[d][4] for d in devs if d in self.mod.DEVICES}
        if len(keys) > 1 and row == "p":
            models = {self.sizes[k]["model"] for k in keys}
            if len(models) > 1:
                self.err(f"PMOS island {devs}: one threshold per island ({', '.join(models)})")
        ws = set()
        for d in devs:
            if d not in self.mod.DEVICES:
                self.err(f"device {d} of the plan is not in DEVICES")
            kind, _, _, _, key = self.mod.DEVICES[d]
            ws.add(self.sizes[key]["w"])
            if (kind == "p") != (row == "p"):
                self.err(f"{d} ({kind}MOS) in row {row}")
        if len(ws) != 1:
            self.err(f"{row} island {devs}: fingers of different widths {sorted(ws)}")
        w = ws.pop()
        if row == "p":
            dy0, dy1 = S.p_diff(w)
        else:
            if w != S.N_DIFF[1] - S.N_DIFF[0]:
                self.err(f"NMOS width {w} nm: the stacked rows hold 590 only")
            dy0, dy1 = S.N_DIFF if row == "lo" else (S.mirror(S.N_DIFF[1]), S.mirror(S.N_DIFF[0]))
        xs = [self.x(x) for x, _ in sds]
        if xs != sorted(xs) or len(set(xs)) != len(xs):
            self.err(f"{row} island {devs}: sources/drains not left to right")
        xa, xb = xs[0] - S.SD_HW, xs[-1] + S.SD_HW
        self.add("diff", xa, dy0, xb, dy1, None, "diff")
        self.diffs.append((row, (xa, dy0, xb, dy1)))
        if row == "p":
            self.pislands.append((xa, xb, self.sizes[self.mod.DEVICES[devs[0]][4]]["model"]
                                  .endswith("_hvt")))
        ls = S.licons(dy0, w)
        for (_, net), x in zip(sds, xs):
            for lb in ls:
                self.add("licon1", x - S.LICON // 2, lb, x + S.LICON // 2, lb + S.LICON, net, "cut")
            sy0, sy1 = ls[0] - S.LI_ENCL_1D, ls[-1] + S.LICON + S.LI_ENCL_1D
            self.add("li1", x - S.LI_HW, sy0, x + S.LI_HW, sy1, net, "strip")
            self.sd.append((net, x, dy0, dy1))
            if net == "VPWR" and row == "p":
                yc, h = S.P_LEVEL, S.MCON_PITCH // 2 + S.MCON // 2
                for b in (yc - h, yc + h - S.MCON):          # two mcons into the rail
                    self.add("mcon", x - S.MCON // 2, b, x + S.MCON // 2, b + S.MCON, net, "cut")
                self.add("met1", x - S.M1_HW, yc - h - S.M1_MCON[0], x + S.M1_HW,
                         yc + h + S.M1_MCON[0], net)
            elif net == "VGND" and row != "p":
                y0, y1 = (0, sy1) if row == "lo" else (sy0, CELL_H)
                self.add("li1", x - S.LI_HW, y0, x + S.LI_HW, y1, net)
            elif net in ("VPWR", "VGND"):
                self.err(f"{row} row: a source/drain on {net} has no rail there")
        for i, d in enumerate(devs):
            kind, dn, g, sn, key = self.mod.DEVICES[d]
            a, b = sds[i][1], sds[i + 1][1]
            if {a, b} != {dn, sn}:
                self.err(f"{d} between {a} and {b}: DEVICES says {dn}/{sn}")
            size = self.sizes[key]
            l = size["l"]
            pitch = xs[i + 1] - xs[i]
            if pitch < S.contact_pitch(l):
                self.err(f"{d}: sources/drains {pitch} nm apart, its L {l} needs "
                         f"{S.contact_pitch(l)}")
            if pitch % 10:
                self.err(f"{d}: gate between {xs[i]} and {xs[i + 1]} off the 5 nm grid")
            xg = (xs[i] + xs[i + 1]) // 2
            gy0, gy1 = dy0 - S.ENDCAP, dy1 + S.ENDCAP
            self.add("poly", xg - l // 2, gy0, xg + l - l // 2, gy1, g, "gate")
            self.gates.setdefault(d, []).append((xg, l, gy0, gy1))
            self.devices.append(Device(d, kind, a, g, b, size["w"], l, size["model"]))

    def check_devices(self):
        for d, (kind, _, _, _, key) in self.mod.DEVICES.items():
            want = self.sizes[key].get("nf", 1)
            got = len(self.gates.get(d, []))
            if got != want:
                self.err(f"{d}: the plan draws {got} finger(s), sizes.yaml asks {want}")

    # ---- wiring -------------------------------------------------------------------------
    def wire(self, item):
        what = item[0]
        try:
            if what == "pad":
                _, net, x, level, how = item
                self.pad(net, self.x(x), level_y(level), how)
            elif what == "gate":
                _, dev, level = item
                self.gate_to(dev, level_y(level))
            elif what in ("poly", "li1", "met1", "met2"):
                _, net, pts = item
                self.path(what, net, pts)
            elif what in ("mcon", "via"):
                _, net, x, level, how = item
                self.cuts(what, net, self.x(x), level_y(level), how)
            else:
                self.err(f"unknown plan item {item!r}")
        except (TypeError, ValueError) as e:
            self.err(f"plan item {item!r}: {e}")

    def pad(self, net, x, yc, how):
        """Two licons with their poly, li1 and npc; stacked ("v") or side by side ("h")."""
        if how not in ("v", "h"):
            self.err(f"pad of {net}: 'v' or 'h', not {how!r}")
        h = S.LICON_PITCH // 2 + S.LICON // 2        # 255: centre to a licon's far edge
        c = S.LICON // 2
        if how == "v":
            cuts = [(x - c, yc - h, x + c, yc - h + S.LICON), (x - c, yc + h - S.LICON, x + c, yc + h)]
            poly = (x - c - S.LICON_POLY_ENCL_1D, yc - h - S.LICON_POLY_ENCL,
                    x + c + S.LICON_POLY_ENCL_1D, yc + h + S.LICON_POLY_ENCL)
            li = (x - c, yc - h - S.LI_ENCL_1D, x + c, yc + h + S.LI_ENCL_1D)
        else:
            cuts = [(x - h, yc - c, x - h + S.LICON, yc + c), (x + h - S.LICON, yc - c, x + h, yc + c)]
            poly = (x - h - S.LICON_POLY_ENCL, yc - c - S.LICON_POLY_ENCL_1D,
                    x + h + S.LICON_POLY_ENCL, yc + c + S.LICON_POLY_ENCL_1D)
            li = (x - h - S.LI_ENCL_1D, yc - c, x + h + S.LI_ENCL_1D, yc + c)
        for cut in cuts:
            self.add("licon1", *cut, net, "cut")
            self.pad_licons.append((cut, net))
        self.add("poly", *poly, net, "pad")
        self.add("li1", *li, net)
        xs = [c[0] for c in cuts] + [c[2] for c in cuts]
        ys = [c[1] for c in cuts] + [c[3] for c in cuts]
        self.add("npc", min(xs) - S.NPC_ENCL, min(ys) - S.NPC_ENCL,
                 max(xs) + S.NPC_ENCL, max(ys) + S.NPC_ENCL, net, "implant")

    def gate_to(self, dev, y):
        """Every finger of dev runs on from its endcap to y (at its own length)."""
        if dev not in self.gates:
            self.err(f"gate of {dev}: no such device in the plan's rows")
        g = self.mod.DEVICES[dev][2]
        for xg, l, gy0, gy1 in self.gates[dev]:
            if y > gy1:
                self.add("poly", xg - l // 2, gy1, xg + l - l // 2, y, g, "pad")
            elif y < gy0:
                self.add("poly", xg - l // 2, y, xg + l - l // 2, gy0, g, "pad")
            else:
                self.err(f"gate of {dev}: level inside its own diffusion's reach")

    def path(self, layer, net, pts):
        hw = {"li1": S.LI_HW, "met1": S.M1_HW, "met2": S.M2_HW, "poly": S.POLY_W // 2}[layer]
        kind = "pad" if layer == "poly" else "wire"
        xy = [(self.x(x), level_y(lv)) for x, lv in pts]
        if len(xy) < 2:
            self.err(f"{layer} path of {net}: two points at least")
        for (x0, y0), (x1, y1) in zip(xy, xy[1:]):
            if x0 != x1 and y0 != y1:
                self.err(f"{layer} path of {net}: {pts} is not Manhattan")
            self.add(layer, min(x0, x1) - hw, min(y0, y1) - hw, max(x0, x1) + hw,
                     max(y0, y1) + hw, net, kind)

    def cuts(self, what, net, x, yc, how):
        """Two mcons (li1 below, met1 above) or two vias (met1 below, met2 above)."""
        size, pitch = (S.MCON, S.MCON_PITCH) if what == "mcon" else (S.VIA, S.VIA_PITCH)
        h = pitch // 2 + size // 2
        if how == "v":
            cuts = [(x - size // 2, yc - h, x + size // 2, yc - h + size),
                    (x - size // 2, yc + h - size, x + size // 2, yc + h)]
        elif how == "h":
            cuts = [(x - h, yc - size // 2, x - h + size, yc + size // 2),
                    (x + h - size, yc - size // 2, x + h, yc + size // 2)]
        else:
            self.err(f"{what} of {net}: 'v' or 'h', not {how!r}")
        for c in cuts:
            self.add(what, *c, net, "cut")
        x0 = min(c[0] for c in cuts)
        x1 = max(c[2] for c in cuts)
        y0 = min(c[1] for c in cuts)
        y1 = max(c[3] for c in cuts)
        if what == "mcon":
            # li1 covers the cuts; met1 0.03 beyond them, 0.06 on the pair's sides
            self.add("li1", x0, y0, x1, y1, net)
            lo, hi = S.M1_MCON
            ex, ey = (hi, lo) if how == "v" else (lo, hi)
            self.add("met1", x0 - ex, y0 - ey, x1 + ex, y1 + ey, net)
        else:
            # met1 and met2 0.055 beyond the vias, 0.085 along the pair
            lo, hi = S.VIA_ENCL
            ex, ey = (lo, hi) if how == "v" else (hi, lo)
            for la in ("met1", "met2"):
                self.add(la, x0 - ex, y0 - ey, x1 + ex, y1 + ey, net)

    def join_npc(self):
        """npc shapes closer than npc.2 allows become one (their bounding box), which
        must not reach a diffusion."""
        npc = [it for it in self.items if it[0] == "npc"]
        rest = [it for it in self.items if it[0] != "npc"]
        boxes = [r for _, r, _, _ in npc]
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    dx, dy = _gap(boxes[i], boxes[j])
                    if dx < S.NPC_SPACE and dy < S.NPC_SPACE:
                        a, b = boxes[i], boxes.pop(j)
                        boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                        merged = True
                        break
                if merged:
                    break
        for b in boxes:
            for _, d in self.diffs:
                dx, dy = _gap(b, d)
                if dx < 0 and dy < 0:
                    self.err(f"npc {b} over diffusion {d}")
        self.items = rest + [("npc", b, None, "implant") for b in boxes]

    # ---- checks ----------------------------------------------------------------------------
    def check(self):
        """The rendered shapes against the template's spacings, MARGIN over each rule."""
        errs = []
        by = {}
        for la, r, n, k in self.items:
            by.setdefault(la, []).append((r, n, k))
        for la, s in S.SPACE.items():
            shapes = by.get(la, [])
            for i, (a, na, _) in enumerate(shapes):
                for b, nb, _ in shapes[i + 1:]:
                    dx, dy = _gap(a, b)
                    if na != nb and dx < s and dy < s:
                        errs.append(f"{la} {na} {a} and {nb} {b}: {max(dx, dy)} nm < {s}")
                    elif na == nb and (0 < dx < s and dy < 0 or 0 < dy < s and dx < 0):
                        g = _between(a, b)
                        if not any(r[0] <= g[0] and r[1] <= g[1] and r[2] >= g[2] and r[3] >= g[3]
                                   for r, n, _ in shapes if n == na):
                            errs.append(f"{la} {na}: a notch between {a} and {b}")
        diffs = [d for _, d in self.diffs]
        for i, (_, a) in enumerate(self.diffs):
            for _, b in self.diffs[i + 1:]:
                dx, dy = _gap(a, b)
                if dx < S.DIFF_SPACE and dy < S.DIFF_SPACE:
                    errs.append(f"diffusions {a} and {b} closer than {S.DIFF_SPACE} nm")
        for r, n, k in by.get("poly", []):
            if k != "pad":
                continue
            for d in diffs:
                dx, dy = _gap(r, d)
                if dx < S.POLY_DIFF and dy < S.POLY_DIFF:
                    errs.append(f"poly of {n} {r} within {S.POLY_DIFF} nm of diffusion {d}")
        for c, n in self.pad_licons:
            for row, d in self.diffs:
                lim = S.PAD_LICON_PDIFF if row == "p" else S.PAD_LICON_DIFF
                dx, dy = _gap(c, d)
                if dx < lim and dy < lim:
                    errs.append(f"pad licon of {n} {c} within {lim} nm of diffusion {d}")
        for la, r, n, k in self.items:
            e = S.EDGE.get(la)
            if e is not None and k != "track" and (r[0] < e or r[2] > self.width - e):
                errs.append(f"{la} of {n} {r} within {e} nm of the cell's edge")
        if errs:
            self.err("plan breaks the template's spacing:\n  " + "\n  ".join(errs[:12]))


def _between(a, b):
    """The gap between two shapes apart along one axis, over their common span."""
    if max(a[0] - b[2], b[0] - a[2]) > 0:
        return (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3]))
    return (max(a[0], b[0]), min(a[3], b[3]), min(a[2], b[2]), max(a[1], b[1]))


def _gap(a, b):
    return max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])


def on_track(r):
    """Does li1 rect r hold a point of the hd li1 track grid?"""
    x = LI_TRACK_X0 + LI_TRACK_PX * -(-(r[0] - LI_TRACK_X0) // LI_TRACK_PX)
    y = LI_TRACK_Y0 + LI_TRACK_PY * -(-(r[1] - LI_TRACK_Y0) // LI_TRACK_PY)
    return x <= r[2] and y <= r[3]


def render(name, mod, sizes):
    """The cell's Canvas from its PLAN: drawn, checked, with pins on li1 on the hd tracks."""
    p = Plan(name, mod, sizes)
    p.join_npc()
    p.check()
    c = Canvas(name, p.width // SITE_W)
    c.frame()
    for la, r, n, k in p.items:
        c.rect(la, *r)
    c.pins.append(("VREF", "met2", (0, S.VREF_TRACK[0], c.width, S.VREF_TRACK[1])))
    for net, kind in mod.PINS.items():
        if kind not in ("input", "output"):
            continue
        li = [r for la, r, n, _ in p.items if la == "li1" and n == net and on_track(r)]
        if not li:
            raise FsError(f"{name}: pin {net} has no li1 on an hd track")
        c.pins.append((net, "li1", max(li, key=lambda r: ((r[3] - r[1]) * (r[2] - r[0]), -r[0]))))
    c.devices.extend(p.devices)
    c.sd.extend(p.sd)
    c.pislands.extend(p.pislands)
    c.plan = p
    return c
