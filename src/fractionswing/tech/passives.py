"""Drawing templates for the bias cells' passive devices and their frame, in integer
nanometres (sky130A rules). Cell modules (cells/vref_gen.py) say which resistors,
capacitor and transistors a cell holds and in which order; every dimension is here.

Resistor: sky130_fd_pr__res_xhigh_po_0p35 (P+ poly, about 2 kohm/sq, 0.35 um wide, the
narrowest width the kit's models know; its 2 kohm/sq keeps a megohm divider to about
400 um of strip). A resistor of any length is drawn as horizontal segments on ROWS
strips; each segment is a complete kit-style device: body between two contact heads
(one 0.19 x 2.0 um licon slot each, poly 0.08 beyond the slot, li1 over it), the body
marked with poly.res (66/13) exactly between the slots, so Magic extracts each segment
as res_xhigh_po_0p35 with l = the marked length. Segments of one resistor join head to
head on li1 (in a row across GAP, between rows by a vertical li1 jumper at the row
end); netgen merges such series segments (sky130A_setup.tcl: series, l add), so the
layout matches the schematic's single device of the summed length. The whole block
sits under one urpm (79/20), psdm and npc rectangle (the kit's own enclosures: 0.20,
0.125, 0.095 um beyond the poly).

Capacitor: an NMOS gate capacitor (nfet_01v8, gate on the node, source, drain and body
on VGND), W along x, L along y, one finger spanning nearly the cell height; contacted
source/drain bands at the bottom and top run into the VGND li1 rails, the gate is
contacted on a poly tab right of the diffusion.

Substrate tap: a p+ tap column run on li1 into the lower VGND rail.
"""
from __future__ import annotations

from ..errors import FsError
from . import template as T
from .sky130 import CELL_H, SITE_W

# ---- resistor (xhigh_po, 0.35 um) ------------------------------------------
RES_W = 350
SLOT = (2000, 190)            # licon slot: along the strip, across it (kit's contact head)
SLOT_INSET = 80               # slot inside the poly across the strip: (350 - 190) / 2
HEAD = 2080                   # poly beyond the body at each end: slot + 80 (licon.1c)
HEAD_LI = (80, 2080)          # li1 over the head: from 80 inside the body to the poly end
GAP = 400                     # poly space between two segments of a row (poly.2 0.21, xpc 0.21)
ROWS = 7
ROW_PITCH = 600               # strip 350 + 250: li1 jumpers of different nets 250 apart (li.3)
ROW_Y0 = 745                  # first strip's bottom: ((5440 - (6*600 + 350)) / 2), poly 0.745 from
                              # the cell edge (>= poly.9 0.48 to a neighbour's poly at 0.17)
MIN_BODY = 1000               # no segment shorter than this
URPM_M, PSDM_M, NPC_M = 200, 125, 95   # enclosures of the poly (kit's generator)
EDGE = 650                    # poly to the cell's left edge: urpm 0.45 from it, so the cell
                              # mirrored beside itself keeps urpm.2 (0.84) and poly.9 (0.48)
RES_TO_DEV = 900              # resistor poly to any diffusion / transistor poly (poly.9 0.48,
                              # rpm.3 + nsd.5a 0.525, plus the urpm/psdm margins)
DEV_SPACE = 450               # capacitor gate tab to the next transistor's diffusion
COL_M1_HW = 145               # half width of a column's met1 (cells/canvas.py landings)
# terminal on a head: two mcons along the strip, met1 over them
MCON = 170
M1_ENC, M1_ENC_1D = 30, 60
# two met1-met2 vias side by side (no node held by a single cut)
VIA, VIA_SP = 150, 170
VIA_ENC_1D = 85


def strip_y(row: int) -> tuple[int, int]:
    if not 0 <= row < ROWS:
        raise FsError(f"resistor row {row} outside 0..{ROWS - 1}")
    y0 = ROW_Y0 + row * ROW_PITCH
    return y0, y0 + RES_W


def pack(chain, span: int, counts=None):
    """Lay a chain of resistors [(name, length nm)] as a snake of segments on ROWS rows
    whose poly spans `span` nm. Each resistor is cut into counts[i] segments of equal
    length (netgen merges equal series segments into one device of the summed length;
    unequal ones it reports as a different series network). Row 0 runs right to left
    from the block's right end, row 1 left to right, and so on. Returns
    [(row, name, body_x0, body_x1)] in chain order (relative to the block's left poly
    edge), or None when the chain does not fit."""
    counts = counts or [1] * len(chain)
    segs, row, used = [], 0, 0
    for (name, length), n in zip(chain, counts):
        if length % (5 * n):
            return None
        body = length // n
        if body < MIN_BODY:
            return None
        for _ in range(n):
            gap = GAP if used else 0
            if span - used - gap - 2 * HEAD < body:
                row, used, gap = row + 1, 0, 0
                if row >= ROWS or span - 2 * HEAD < body:
                    return None
            a = used + gap + HEAD                          # distance from the row's start
            x0, x1 = (span - a - body, span - a) if row % 2 == 0 else (a, a + body)
            segs.append((row, name, x0, x1))
            used += gap + 2 * HEAD + body
    return segs


def plan_resistors(chain, step: int = SITE_W):
    """(span, counts): the smallest poly span (a whole number of `step`) that holds the
    chain, and the number of equal segments of each resistor."""
    import itertools
    total = sum(l for _, l in chain)
    span = step * max(1, (total // ROWS) // step)
    while span <= total + ROWS * 2 * HEAD + step:
        base = [max(1, -(-l // (span - 2 * HEAD))) for _, l in chain]
        for extra in itertools.product(range(4), repeat=len(chain)):
            counts = [b + e for b, e in zip(base, extra)]
            if pack(chain, span, counts) is not None:
                return span, counts
        span += step
    raise FsError("resistor chain does not fit in the rows")


def _slots(row, b0, b1):
    """(entering, leaving) head slot x ranges of a segment along the snake."""
    left, right = (b0 - SLOT[0], b0), (b1, b1 + SLOT[0])
    return (right, left) if row % 2 == 0 else (left, right)


def draw_resistors(c, x0: int, chain, span: int, counts):
    """Draw the packed chain with its left poly edge at x0 on canvas c.
    chain: [(name, length nm, node_from, node_to)], consecutive (node_to of one is
    node_from of the next). Returns ({node: (x0, y0, x1, y1, row)}: the head slot where
    each node is reached, and the segments [(row, name, body_x0, body_x1)])."""
    segs = pack([(n, l) for n, l, *_ in chain], span, counts)
    if segs is None:
        raise FsError("resistor chain does not fit")
    for row, name, b0, b1 in segs:
        y0, y1 = strip_y(row)
        c.rect("poly", x0 + b0 - HEAD, y0, x0 + b1 + HEAD, y1)
        c.rect("poly.res", x0 + b0, y0, x0 + b1, y1)
        for sx0, sx1 in ((b0 - SLOT[0], b0), (b1, b1 + SLOT[0])):
            c.rect("licon1", x0 + sx0, y0 + SLOT_INSET, x0 + sx1, y0 + SLOT_INSET + SLOT[1])
        c.rect("li1", x0 + b0 - HEAD_LI[1], y0, x0 + b0 + HEAD_LI[0], y1)
        c.rect("li1", x0 + b1 - HEAD_LI[0], y0, x0 + b1 + HEAD_LI[1], y1)
    # joints between consecutive segments: same row -> li1 across the gap; next row ->
    # li1 along the strip to the row end, then a vertical jumper at that end
    for (ra, _, a0, a1), (rb, _, c0, c1) in zip(segs, segs[1:]):
        la = _slots(ra, a0, a1)[1]
        fb = _slots(rb, c0, c1)[0]
        if ra == rb:
            lo, hi = min(la[0], fb[0]), max(la[1], fb[1])
            y0, y1 = strip_y(ra)
            c.rect("li1", x0 + lo, y0, x0 + hi, y1)
            continue
        if rb != ra + 1:
            raise FsError("resistor segment skips a row")
        end = 0 if ra % 2 == 0 else span
        jx0, jx1 = (0, HEAD) if end == 0 else (span - HEAD, span)
        c.rect("li1", x0 + jx0, strip_y(ra)[0], x0 + jx1, strip_y(rb)[1])
        for r, sl in ((ra, la), (rb, fb)):
            y0, y1 = strip_y(r)
            lo, hi = (0, sl[1]) if end == 0 else (sl[0], span)
            c.rect("li1", x0 + lo, y0, x0 + hi, y1)
    ys = [strip_y(r) for r, *_ in segs]
    px0, px1 = x0, x0 + span
    py0, py1 = min(y for y, _ in ys), max(y for _, y in ys)
    c.rect("urpm", px0 - URPM_M, py0 - URPM_M, px1 + URPM_M, py1 + URPM_M)
    c.rect("psdm", px0 - PSDM_M, py0 - PSDM_M, px1 + PSDM_M, py1 + PSDM_M)
    c.rect("npc", px0 - NPC_M, py0 - NPC_M, px1 + NPC_M, py1 + NPC_M)
    nodes = {}
    for name, _l, nf, nt in chain:
        mine = [s for s in segs if s[1] == name]
        (r0, _, a0, b0), (r1, _, a1, b1) = mine[0], mine[-1]
        for node, row, sl in ((nf, r0, _slots(r0, a0, b0)[0]), (nt, r1, _slots(r1, a1, b1)[1])):
            y0, y1 = strip_y(row)
            nodes.setdefault(node, (x0 + sl[0], y0, x0 + sl[1], y1, row))
    return nodes, segs


def head_term(c, head):
    """Two mcons on a head's li1 (centred on the slot) with met1 over them; returns
    the met1 rect."""
    hx0, y0, hx1, y1, _row = head
    yc = (y0 + y1) // 2
    xa = hx0 + (hx1 - hx0 - MCON - 360) // 2
    xa -= xa % 5
    xs = (xa, xa + 360)
    for x in xs:
        c.rect("mcon", x, yc - MCON // 2, x + MCON, yc + MCON // 2)
    m = (xs[0] - M1_ENC_1D, yc - MCON // 2 - M1_ENC, xs[1] + MCON + M1_ENC_1D, yc + MCON // 2 + M1_ENC)
    c.rect("met1", *m)
    return m


def via_pair(c, xc: int, y0: int, y1: int):
    """Two met1-met2 vias side by side centred on xc inside the band y0..y1 (a met2
    track); met1 and met2 over both with 85 / 55 enclosure."""
    yc = (y0 + y1) // 2
    xa = xc - VIA - VIA_SP // 2
    xb = xc + VIA_SP // 2
    for x in (xa, xb):
        c.rect("via", x, yc - VIA // 2, x + VIA, yc + VIA // 2)
    c.rect("met1", xa - VIA_ENC_1D, yc - VIA // 2 - 55, xb + VIA + VIA_ENC_1D, yc + VIA // 2 + 55)
    c.rect("met2", xa - VIA_ENC_1D, yc - VIA // 2 - 55, xb + VIA + VIA_ENC_1D, yc + VIA // 2 + 55)
    return (xa - VIA_ENC_1D, yc - VIA // 2 - 55, xb + VIA + VIA_ENC_1D, yc + VIA // 2 + 55)


# ---- MOS capacitor ----------------------------------------------------------------
CAP_DIFF_Y0 = T.N_DIFF_Y0     # 0.30 from the cell edge, as every NMOS of the library
CAP_SD = 400                  # source/drain band: diff encl 115, licon 170, 115 to the gate
CAP_DIFF_Y1_MAX = CELL_H - T.N_DIFF_Y0
CAP_W_RANGE = (1000, 7000)    # the kit's nfet_01v8 bins
ENDCAP = 130                  # poly.8
LICON, LICON_PITCH = T.LICON, T.LICON_PITCH
CAP_TAB_LICON_X = 190         # gate contacts 0.19 from the diffusion (licon.14)
CAP_TAB_POLY = 440            # poly beyond the diffusion: 190 + 170 + 80 (licon.8a)
SDM = 125                     # nsdm/psdm beyond diffusion and tap
NPC_ENC = 100                 # npc around poly licons
NSDM_EXT = 190                # nsdm beyond the cell edge, as the logic cells' bands (canvas.frame)


def moscap_width(w: int) -> int:
    """x extent of a MOS capacitor of width w: the diffusion plus the gate tab."""
    return w + CAP_TAB_POLY


def draw_moscap(c, x0: int, w: int, l: int):
    """NMOS capacitor at diffusion left edge x0: W = w (x), L = l (y). Returns the gate
    tab's li1 rect (x0, y0, x1, y1). Source/drain bands run into both VGND li1 rails."""
    if not CAP_W_RANGE[0] <= w <= CAP_W_RANGE[1]:
        raise FsError(f"MOS capacitor W {w} nm outside {CAP_W_RANGE[0]}..{CAP_W_RANGE[1]}")
    dy1 = CAP_DIFF_Y0 + 2 * CAP_SD + l
    if dy1 > CAP_DIFF_Y1_MAX or l < 150:
        raise FsError(f"MOS capacitor L {l} nm does not fit the cell height")
    g0, g1 = CAP_DIFF_Y0 + CAP_SD, CAP_DIFF_Y0 + CAP_SD + l
    c.rect("diff", x0, CAP_DIFF_Y0, x0 + w, dy1)
    c.rect("nsdm", x0 - SDM, -NSDM_EXT, x0 + w + SDM, CELL_H + NSDM_EXT)
    c.rect("poly", x0 - ENDCAP, g0, x0 + w + CAP_TAB_POLY, g1)
    n = max(1, (w - 2 * 115 - LICON) // LICON_PITCH + 1)
    span = LICON + (n - 1) * LICON_PITCH
    lx = x0 + (w - span) // 2
    lx -= lx % 5
    for ya, yb, rail in ((CAP_DIFF_Y0, g0, 0), (g1, dy1, CELL_H)):
        c.sd.append(("VGND", x0 + w // 2, ya, yb))     # both bands run into VGND rails
        lc = (ya + yb) // 2 - LICON // 2
        lc -= lc % 5
        for i in range(n):
            c.rect("licon1", lx + i * LICON_PITCH, lc, lx + i * LICON_PITCH + LICON, lc + LICON)
        if rail == 0:
            c.rect("li1", lx - 80, 0, lx + span + 80, lc + LICON + 80)
        else:
            c.rect("li1", lx - 80, lc - 80, lx + span + 80, CELL_H)
    # gate tab: a column of licons right of the diffusion
    tx = x0 + w + CAP_TAB_LICON_X
    m = max(1, (l - 2 * 80 - LICON) // LICON_PITCH + 1)
    m = min(m, 4)
    ty0 = g0 + 80
    for i in range(m):
        c.rect("licon1", tx, ty0 + i * LICON_PITCH, tx + LICON, ty0 + i * LICON_PITCH + LICON)
    ty1 = ty0 + (m - 1) * LICON_PITCH + LICON
    c.rect("npc", tx - NPC_ENC, ty0 - NPC_ENC, tx + LICON + NPC_ENC, ty1 + NPC_ENC)
    li = (tx, g0, tx + LICON, ty1 + 80)
    c.rect("li1", *li)
    return li


# ---- substrate tap -------------------------------------------------------------------
TAP_Y = (400, 1150)           # licon.7: tap 0.12 beyond its licons in one direction; psdm
                              # 0.275 from the edge, clear of a neighbour's nsdm (0.19 beyond it)
TAP_HW = 145
TAP_LICON_ENC = 120


def draw_ptap(c, xc: int):
    """A p+ tap column (two licons) at xc in the lower NMOS row, run on li1 into the
    lower VGND rail."""
    y0, y1 = TAP_Y
    c.rect("tap", xc - TAP_HW, y0, xc + TAP_HW, y1)
    c.rect("psdm", xc - TAP_HW - SDM, y0 - SDM, xc + TAP_HW + SDM, y1 + SDM)
    lb = [y0 + TAP_LICON_ENC]
    lb.append(lb[0] + LICON_PITCH)
    for b in lb:
        b -= b % 5
        c.rect("licon1", xc - 85, b, xc + 85, b + LICON)
    c.rect("li1", xc - 85, 0, xc + 85, lb[-1] - lb[-1] % 5 + LICON + 80)


# ---- frame ------------------------------------------------------------------------------
def bias_frame(c):
    """Rails (met1 VGND / VPWR / VGND, li1 VGND rails tied by mcons), cell boundary and
    the rail pins, as the logic cells' frame but with no well and no implant band: a
    bias cell without PMOS has no nwell (a neighbour's nwell edge stays in its own
    cell) and draws its implants around its own devices."""
    w, h = c.width, CELL_H
    for yc in (0, h // 2, h):
        c.rect("met1", 0, yc - T.RAIL_M1_HW, w, yc + T.RAIL_M1_HW)
    for yc in (0, h):
        c.rect("li1", 0, yc - T.RAIL_LI_HW, w, yc + T.RAIL_LI_HW)
        for k in range(c.ncols):
            xc = T.col_x(k)
            c.rect("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
    # full-width nsdm bands 0.19 um either side of both VGND edges: whatever sits in the
    # row above or below (its own band reaches 0.19 um across the edge), the implants
    # there overlap over the whole width, as two logic cells' bands do; partial-width
    # pieces across the edge met a flipped neighbour's 0.19 um apart (nsdm.1/nsdm.2)
    for yc in (0, h):
        c.rect("nsdm", 0, yc - NSDM_EXT, w, yc + NSDM_EXT)
    c.rect("areaid.sc", 0, 0, w, h)
    c.rect("prBoundary", 0, 0, w, h)
    c.pins.append(("VGND", "met1", (0, -T.RAIL_M1_HW, w, T.RAIL_M1_HW)))
    c.pins.append(("VGND", "met1", (0, h - T.RAIL_M1_HW, w, h + T.RAIL_M1_HW)))
    c.pins.append(("VPWR", "met1", (0, h // 2 - T.RAIL_M1_HW, w, h // 2 + T.RAIL_M1_HW)))
