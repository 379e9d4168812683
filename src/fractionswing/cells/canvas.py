"""Drawing primitives on the double-height column template.

A Canvas collects rectangles per layer (integer nm) and pins. Devices, gate pads,
contact pairs and via pairs are drawn here so that every cell gets the same
rule-checked shapes; cell modules only say what goes in which column and how the
nets are wired. `half="hi"` mirrors any lower-half y into the upper half.
"""
from dataclasses import dataclass, field

from ..tech import template as T
from ..tech.sky130 import CELL_H, SITE_W
from ..errors import FsError


def snap(v):
    return int(round(v / 5.0)) * 5


@dataclass
class Device:
    name: str
    kind: str          # "n" or "p"
    d: str
    g: str
    s: str
    w: int
    l: int
    model: str


@dataclass
class Canvas:
    name: str
    ncols: int
    rects: dict = field(default_factory=dict)     # layer -> list of (x0,y0,x1,y1)
    pins: list = field(default_factory=list)      # (net, layer, rect)
    devices: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)      # (half, k) -> net
    pislands: list = field(default_factory=list)  # PMOS islands (xa, xb, hvt)
    sd: list = field(default_factory=list)        # source/drain strips (net, xc, y0, y1)

    @property
    def width(self):
        return self.ncols * SITE_W

    # ---- basic shapes -------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.rects.setdefault(layer, []).append((x0, y0, x1, y1))

    def yy(self, half, y0, y1):
        return (y0, y1) if half == "lo" else (T.mirror(y1), T.mirror(y0))

    def x(self, k):
        if not 1 <= k <= self.ncols - 2:
            raise FsError(f"{self.name}: column {k} outside 1..{self.ncols - 2}")
        return T.col_x(k)

    # ---- template --------------------------------------------------------
    def frame(self):
        w, h = self.width, CELL_H
        for yc in (0, h // 2, h):
            self.rect("met1", 0, yc - T.RAIL_M1_HW, w, yc + T.RAIL_M1_HW)
        for yc in (0, h):                          # li1 VGND rails as in hd rows
            self.rect("li1", 0, yc - T.RAIL_LI_HW, w, yc + T.RAIL_LI_HW)
        for yc in (0, h):                          # mcons tie li1 rails to met1 rails
            for k in range(self.ncols):
                xc = T.col_x(k)
                self.rect("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
        self.rect("nwell", -T.NWELL_X_EXT, T.NWELL[0], w + T.NWELL_X_EXT, T.NWELL[1])
        self.rect("nsdm", 0, -190, w, T.NSDM_TOP)
        self.rect("nsdm", 0, CELL_H - T.NSDM_TOP, w, CELL_H + 190)
        self.rect("psdm", 0, T.PSDM[0], w, T.PSDM[1])
        self.rect("areaid.sc", 0, 0, w, h)
        self.rect("prBoundary", 0, 0, w, h)
        self.pins.append(("VGND", "met1", (0, -T.RAIL_M1_HW, w, T.RAIL_M1_HW)))
        self.pins.append(("VGND", "met1", (0, h - T.RAIL_M1_HW, w, h + T.RAIL_M1_HW)))
        self.pins.append(("VPWR", "met1", (0, h // 2 - T.RAIL_M1_HW, w, h // 2 + T.RAIL_M1_HW)))
        self.pins.append(("VPB", "nwell", (0, T.NWELL[0], w, T.NWELL[1])))
        self.pins.append(("VNB", "pwell", (0, 0, w, T.NSDM_TOP)))

    # ---- devices -----------------------------------------------------------
    def _licons(self, y0, w):
        """Bottoms of the licons on a source/drain of width w starting at y0."""
        n = 1 + max(0, (w - 80 - T.LICON) // T.LICON_PITCH)
        span = T.LICON + (n - 1) * T.LICON_PITCH
        first = snap(y0 + (w - span) / 2)
        return [first + i * T.LICON_PITCH for i in range(n)]

    def island(self, row, k0, seq, size, half="lo", pads=None, prefix="M", nf=1):
        """A diffusion island starting at column k0.

        seq alternates source/drain nets and gate nets: [sd, g, sd, g, sd ...];
        sd at columns k0, k0+2, ...; gates at k0+1, k0+3, ...  row is "n" (NMOS
        row of `half`) or "p" (the PMOS row).  pads gives, per gate, the pad row
        ("lo"/"hi") it is contacted in; NMOS gates use their own half."""
        w, l, model = size["w"], size["l"], size["model"]
        if size.get("nf", 1) != nf:      # the caller's seq must draw every finger
            raise FsError(f"{self.name}: sizes ask nf={size.get('nf', 1)} for {prefix}, "
                          f"the column plan draws {nf}")
        if row == "n" and not 590 <= w <= T.N_W_MAX:
            raise FsError(f"{self.name}: NMOS finger W {w} nm outside 590..{T.N_W_MAX}")
        if row == "p" and not 590 <= w <= T.P_W_MAX:
            raise FsError(f"{self.name}: PMOS finger W {w} nm outside 590..{T.P_W_MAX}")
        if row == "n" and "pfet" in model or row == "p" and "nfet" in model:
            raise FsError(f"{self.name}: {model} in the {row} row")
        if not 150 <= l <= 600:
            raise FsError(f"{self.name}: L {l} nm outside 150..600")
        nsd = (len(seq) + 1) // 2
        ks = [k0 + 2 * i for i in range(nsd)]
        xa, xb = self.x(ks[0]) - 145, self.x(ks[-1]) + 145
        if row == "n":
            dy0, dy1 = self.yy(half, T.N_DIFF_Y0, T.N_DIFF_Y0 + w)
        else:
            dy0 = snap(T.P_CENTER - w / 2)
            dy1 = dy0 + w
        self.rect("diff", xa, dy0, xb, dy1)
        if row == "p":
            self.pislands.append((xa, xb, model.endswith("_hvt")))
        licons = self._licons(dy0, w)
        ly0, ly1 = licons[0] - 80, licons[-1] + T.LICON + 80
        strips = {}
        for i, k in enumerate(ks):
            xc = self.x(k)
            self.sd.append((seq[2 * i], xc, dy0, dy1))
            for lb in licons:
                self.rect("licon1", xc - 85, lb, xc + 85, lb + T.LICON)
            self.rect("li1", xc - 85, ly0, xc + 85, ly1)
            strips[k] = (ly0, ly1)
        for j in range(nsd - 1):
            k = k0 + 1 + 2 * j
            g = seq[2 * j + 1]
            xc = self.x(k)
            prow = half if row == "n" else (pads[j] if pads else "lo")
            if row == "n":
                py0, py1 = self.yy(half, T.N_DIFF_Y0 - 130, T.PAD_POLY[1])
            elif prow == "lo":
                py0, py1 = T.PAD_POLY[0], dy1 + 130
            else:
                py0, py1 = dy0 - 130, T.mirror(T.PAD_POLY[0])
            self.rect("poly", xc - l // 2, py0, xc + l - l // 2, py1)
            self.gate_pad(prow, k, g)
            d, s = seq[2 * j], seq[2 * j + 2]
            self.devices.append(Device(f"{prefix}{len(self.devices)}", row, d, g, s, w, l, model))
        return strips

    def gate_pad(self, half, k, net):
        key = (half, k)
        if key in self.pads:
            if self.pads[key] != net:
                raise FsError(f"{self.name}: pad {key} used by {self.pads[key]} and {net}")
            return
        for dk in (-1, 1):
            if (half, k + dk) in self.pads:
                raise FsError(f"{self.name}: pads at columns {k} and {k + dk} too close")
        self.pads[key] = net
        xc = self.x(k)
        self.rect("poly", xc - T.PAD_POLY_HW, *self.yy(half, *T.PAD_POLY)[:1],
                  xc + T.PAD_POLY_HW, self.yy(half, *T.PAD_POLY)[1])
        for lb in T.PAD_LICON:
            y0, y1 = self.yy(half, lb, lb + T.LICON)
            self.rect("licon1", xc - 85, y0, xc + 85, y1)
        y0, y1 = self.yy(half, *T.PAD_LI)
        self.rect("li1", xc - 85, y0, xc + 85, y1)
        y0, y1 = self.yy(half, T.PAD_LICON[0] - 100, T.PAD_LICON[1] + T.LICON + 100)
        self.rect("npc", xc - 185, y0, xc + 185, y1)

    def finish(self):
        """hvtp over the PMOS rows of hvt islands, as a kit-like band with holes
        around standard-Vt islands; pieces narrower than hvtp.1 are left out."""
        if not any(h for *_, h in self.pislands):
            return
        pieces = [(0, self.width)]
        for xa, xb, hvt in self.pislands:
            if hvt:
                continue
            ha, hb = xa - T.HVTP_MARGIN, xb + T.HVTP_MARGIN
            pieces = [p for a, b in pieces
                      for p in ((a, min(b, ha)), (max(a, hb), b)) if p[1] > p[0]]
        pieces = [(a, b) for a, b in pieces if b - a >= T.HVTP_MIN]
        for xa, xb, hvt in self.pislands:
            if hvt and not any(a <= xa - T.HVTP_MARGIN and xb + T.HVTP_MARGIN <= b
                               for a, b in pieces):
                raise FsError(f"{self.name}: hvt PMOS at x {xa}..{xb} not covered by hvtp")
        for a, b in pieces:
            self.rect("hvtp", a, T.HVTP_Y[0], b, T.HVTP_Y[1])

    # ---- contacts ------------------------------------------------------------
    def mcon2(self, k, yb, half="lo", m1=True):
        """Two mcons stacked on a column at bottoms yb, yb+360 with their met1."""
        xc = self.x(k)
        for b in (yb, yb + T.MCON_PITCH):
            y0, y1 = self.yy(half, b, b + T.MCON)
            self.rect("mcon", xc - 85, y0, xc + 85, y1)
        if m1:
            y0, y1 = self.yy(half, yb - 30, yb + T.MCON_PITCH + T.MCON + 30)
            self.rect("met1", xc - 145, y0, xc + 145, y1)

    def via2x(self, k, yb, half="lo"):
        """Two met1-met2 vias stacked on a column, bottoms yb and yb+320."""
        xc = self.x(k)
        for b in (yb, yb + T.VIA_PITCH):
            y0, y1 = self.yy(half, b, b + T.VIA)
            self.rect("via", xc - 75, y0, xc + 75, y1)
        y0, y1 = self.yy(half, yb - 85, yb + T.VIA_PITCH + T.VIA + 85)
        self.rect("met1", xc - 130, y0, xc + 130, y1)
        self.rect("met2", xc - 130, y0, xc + 130, y1)

    def landing(self, k, half="lo"):
        """met1 landing on an NMOS source/drain strip (two mcons); the strip's li1
        is lengthened to cover the upper mcon."""
        self.mcon2(k, T.N_LANDING_MCON[0], half)
        self.li_col(k, T.N_LANDING_MCON[0], T.N_LANDING_MCON[0] + T.MCON_PITCH + T.MCON, half)

    def pad_m1(self, k, half="lo"):
        """Two mcons on a gate pad, with their met1."""
        self.mcon2(k, T.PAD_MCON[0], half)

    # ---- wires -----------------------------------------------------------------
    def li_col(self, k, y0, y1, half="lo"):
        xc = self.x(k)
        self.rect("li1", xc - 85, *self.yy(half, y0, y1)[:1], xc + 85, self.yy(half, y0, y1)[1])

    def m1_col(self, k, y0, y1, half="lo", hw=145):
        xc = self.x(k)
        y0, y1 = self.yy(half, y0, y1)
        self.rect("met1", xc - hw, y0, xc + hw, y1)

    def m2_h(self, x0, x1, y0, y1, half="lo"):
        y0, y1 = self.yy(half, y0, y1)
        self.rect("met2", x0, y0, x1, y1)

    def m2_col(self, k, y0, y1, half="lo"):
        xc = self.x(k)
        y0, y1 = self.yy(half, y0, y1)
        self.rect("met2", xc - 130, y0, xc + 130, y1)

    def pin(self, net, layer, k=None, y0=None, y1=None, half="lo", rect=None):
        if rect is None:
            xc = self.x(k)
            a, b = self.yy(half, y0, y1)
            rect = (xc - 85, a, xc + 85, b)
        self.pins.append((net, layer, rect))
