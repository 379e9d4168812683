"""Netlist-driven generator on the dense template (tech/dense.py): the search.

A cell module with a PLAN (stacked rows, issue 22) is rendered from its hand-written plan
by cells/stacked.py instead; the cells below are those still described by rows alone.
A cell module describes its circuit, not its geometry:

    DEVICES = {"MPA": ("p", "qa", "A_N", "VPWR", "load_p"), ...}   # kind, d, g, s, size key
    ROWS = {"lo": [...], "p": [...], "hi": [...]}                  # device order per row

Sizes (W, L, nf, model) come from sizes.yaml. The generator

  1. chains each row's devices into diffusion islands, sharing a source/drain between
     neighbours of one net (a device is flipped when that makes it share);
  2. places the rows as laygo2 VirtualInstances on a column placement grid
     (laygo2 Design.place, mn = [column, 0]) and tries row offsets, PMOS pad
     columns and pad bands, the narrowest cell first;
  3. routes every net by name in the two channels (between the lower NMOS row and the
     PMOS row, and between the PMOS row and the upper NMOS row): a net with terminals on
     one column is joined by li1 along the column; a net spread over columns gets a
     trunk, the met1 track T1 or the met2 trunk L2 of its channel, assigned left-edge
     first-fit (the first trunk on which its span clears every other net), with a
     two-cut junction on each of its columns; a net in both channels passes the PMOS
     row on its own PMOS source/drain strip or on an li1 riser beside the PMOS
     diffusion. Route shapes are laygo2 Rects whose x come from the laygo2 li1
     routing grid (column -> track) and whose y are the template's track levels.
     A candidate whose wires come closer to another net than li1/met1/met2/poly
     spacing is dropped and the next one is tried. The nets' choices are searched
     depth first within a budget; where that runs out, an exact search (CP-SAT,
     route_exact) finds a routing whenever one exists among the candidates (within
     ROUTE_CONFLICTS conflicts of one seeded CP-SAT worker), and its pick is
     remembered with the plan;
  4. hands the flattened Design to the Canvas the flows already read.

Block mode (a module with BLOCKS, a list of ROWS-like dicts; ROWS is then their union):
each block is placed on its own like a small cell (block_cands: its row variants and
offsets, pads that fit without sitting on another net's NMOS source/drain column), and
the blocks are put side by side in module order, sharing their empty edge columns; a
block whose rows the blocks before it leave free may start over them (a tree's upper-row
devices over a load stage), up to BLOCK_SHIFT columns right of the first free column.
A beam over the blocks (BLOCK_BEAM partial cells whose pads fit) gives the placements;
pads and routing are those of step 2-3 on the whole cell. A load stage kept in its own
columns puts only its own nets in its lower channel, so the channel carries local nets
plus the few that cross blocks (the q nets into the tree).

No coordinate appears in a cell module; every number lives in tech/dense.py.
"""
from __future__ import annotations

import hashlib
import heapq
import itertools
import json
import os
import sys
import time
from dataclasses import dataclass
from types import SimpleNamespace
from pathlib import Path

import numpy as np
from laygo2.object import database, grid, physical

from ..errors import FsError
from ..tech import dense as D
from ..tech import laygo2_tech
from ..tech.sky130 import CELL_H, SITE_W
from .canvas import Canvas, Device

RAILS = ("VGND", "VPWR")
WIDTH_TRIES = 8          # widths tried beyond the narrowest the rows allow
ROW_CAP = 20000          # row variants x offsets tried per width (stage 1 of plans())
PLACE_CAP = 400          # row placements with pads kept per width
PAD_BEAM = 20            # partial pad choices kept per pad key (stage 2)
PAD_KEEP = 5             # full plans kept per row placement
ROUTE_CAP = 300          # of which the best-scored are routed
BLOCK_WIDTHS = 3         # block mode: widths tried per block variant from its narrowest
BLOCK_KEEP = 6           # row variants kept per block
BLOCK_OFFS = 2           # local placements (width, offsets) kept per variant
BLOCK_WIDTH_COST = 2     # score per column of block width
BLOCK_STACK = True       # a block may start over others whose rows it leaves free
BLOCK_SHIFT = 16         # columns a block may start right of the first free one
BLOCK_BEAM = 100         # partial cells (with pads that fit) kept while blocks are placed
TAP = "tap"              # block mode: a tap column's place in a plan's block list
TAP_MAX = 3              # tap columns tried per cell (one more each time the reach fails)
# Placements routed at most by the search of a cell no committed plan draws (`--placements
# N` of build and cells). Searched from an empty plans folder (issue 31), the small cells
# route at placement 153-770 (iso_d2c_lo_x1 the most; 0.02-0.11 s each), the block cells
# maj3, and3, ao21 at 2, 44, 44 (10-30 s each): 1000 covers both with room, and bounds a
# search that cannot route (dsl_fa_x1: about 3 minutes a placement) where none was.
PLACEMENTS = 1000


# ---------------------------------------------------------------------------------------
# shapes with nets

class Shapes:
    def __init__(self):
        self.items = []                 # (layer, (x0, y0, x1, y1), net)
        self.tags = []                  # the row (laygo2 instance) each shape belongs to
        self.tag = "frame"

    def add(self, layer, x0, y0, x1, y1, net):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        self.items.append((layer, (x0, y0, x1, y1), net))
        self.tags.append(self.tag)

    def extend(self, other):
        self.items.extend(other.items)
        self.tags.extend(other.tags)


def yy(half, y0, y1):
    return (y0, y1) if half == "lo" else (D.mirror(y1), D.mirror(y0))


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    return dx, dy


def _arrays(items):
    """Per checked layer: an (n, 4) box array and the nets."""
    out = {}
    for layer in D.SPACE:
        sel = [(r, n) for la, r, n in items if la == layer]
        if sel:
            out[layer] = (np.array([r for r, _ in sel]), np.array([n for _, n in sel], dtype=object))
    return out


def conflicts(new, old):
    """True when a shape of `new` comes closer to a shape of another net of `old` on
    one layer than that layer's spacing (checked as a square around each shape:
    stricter than the decks' corner rule). `old` may be a list or an _arrays()."""
    old = old if isinstance(old, dict) else _arrays(old)
    for la, ra, na in new:
        s = D.SPACE.get(la)
        if s is None or la not in old:
            continue
        boxes, nets = old[la]
        dx = np.maximum(ra[0] - boxes[:, 2], boxes[:, 0] - ra[2])
        dy = np.maximum(ra[1] - boxes[:, 3], boxes[:, 1] - ra[3])
        if np.any((dx < s) & (dy < s) & (nets != na)):
            return True
    return False


# ---------------------------------------------------------------------------------------
# primitive shapes (x from the laygo2 li1 routing grid, y from the template)

_LI1_X = laygo2_tech.routing_grids()["li1"][0]


def cx(k):
    """Centre x of column k: the k-th track of laygo2's li1 routing grid."""
    x = _CX.get(k)
    if x is None:
        x = _CX[k] = int(np.asarray(_LI1_X[k]).ravel()[0])
    return x


_CX = {}


def li_col(s, k, y0, y1, half, net):
    a, b = yy(half, y0, y1)
    s.add("li1", cx(k) - 85, a, cx(k) + 85, b, net)


def m1_col(s, k, y0, y1, half, net, hw=145):
    a, b = yy(half, y0, y1)
    s.add("met1", cx(k) - hw, a, cx(k) + hw, b, net)


def mcon2(s, k, yb, half, net):
    for b in (yb, yb + D.T.MCON_PITCH):
        y0, y1 = yy(half, b, b + D.T.MCON)
        s.add("mcon", cx(k) - 85, y0, cx(k) + 85, y1, net)
    m1_col(s, k, yb - 30, yb + D.T.MCON_PITCH + D.T.MCON + 30, half, net)


def via2x(s, k, yb, half, net):
    for b in (yb, yb + D.T.VIA_PITCH):
        y0, y1 = yy(half, b, b + D.T.VIA)
        s.add("via", cx(k) - 75, y0, cx(k) + 75, y1, net)
    y0, y1 = yy(half, yb - 85, yb + D.T.VIA_PITCH + D.T.VIA + 85)
    s.add("met1", cx(k) - 130, y0, cx(k) + 130, y1, net)
    s.add("met2", cx(k) - 130, y0, cx(k) + 130, y1, net)


def gate_pad(s, k, half, net):
    """A gate pad on column k: poly, two licons stacked, li1, npc."""
    x = cx(k)
    s.add("poly", x - D.PAD_POLY_HW, *yy(half, *D.PAD_POLY)[:1], x + D.PAD_POLY_HW,
          yy(half, *D.PAD_POLY)[1], net)
    for lb in D.PAD_LICON:
        y0, y1 = yy(half, lb, lb + D.LICON)
        s.add("licon1", x - 85, y0, x + 85, y1, net)
    li_col(s, k, *D.PAD_LI, half, net)
    y0, y1 = yy(half, D.PAD_LICON[0] - 100, D.PAD_LICON[1] + D.LICON + 100)
    s.add("npc", x - 185, y0, x + 185, y1, net)


def pad_m1(s, k, half, net):
    mcon2(s, k, D.PAD_MCON[0], half, net)


def sd_contacts(s, k, dy0, w, net):
    """licons and li1 strip of a source/drain on column k over diffusion dy0..dy0+w
    (absolute y); returns the strip (y0, y1)."""
    ls = D.licons(dy0, w)
    for lb in ls:
        s.add("licon1", cx(k) - 85, lb, cx(k) + 85, lb + D.LICON, net)
    y0, y1 = ls[0] - 80, ls[-1] + D.LICON + 80
    s.add("li1", cx(k) - 85, y0, cx(k) + 85, y1, net)
    return y0, y1


def draw_tap(s, k):
    """A well-tap column on column k (block mode, tech/dense.py): a p-tap into each
    outer VGND rail's li1 (two licons side by side), an n-tap through the PMOS row into
    the VPWR rail (four licons, li1, two mcons and a met1 tab). Implants: Canvas.frame."""
    x = cx(k)
    for half in ("lo", "hi"):
        s.add("tap", x - D.PTAP_HW, *yy(half, *D.PTAP_Y)[:1], x + D.PTAP_HW,
              yy(half, *D.PTAP_Y)[1], "VGND")
        for dx in (-D.PTAP_HW, D.PTAP_HW - D.LICON):
            y0, y1 = yy(half, D.PTAP_LICON_Y, D.PTAP_LICON_Y + D.LICON)
            s.add("licon1", x + dx, y0, x + dx + D.LICON, y1, "VGND")
        y0, y1 = yy(half, 0, D.PTAP_LI_TOP)
        s.add("li1", x - D.PTAP_HW, y0, x + D.PTAP_HW, y1, "VGND")
    s.add("tap", x - D.NTAP_HW, D.NTAP_Y[0], x + D.NTAP_HW, D.NTAP_Y[1], "VPWR")
    for half in ("lo", "hi"):
        for lb in D.NTAP_LICON_Y:
            y0, y1 = yy(half, lb, lb + D.LICON)
            s.add("licon1", x - 85, y0, x + 85, y1, "VPWR")
    s.add("li1", x - 85, D.NTAP_LI[0], x + 85, D.NTAP_LI[1], "VPWR")
    mcon2(s, k, D.TAB_MCON, "lo", "VPWR")


def diff_spans(islands):
    """x extents (nm) of every diffusion island of the installed rows."""
    return [(cx(a) - D.SD_HW, cx(b) + D.SD_HW) for r in ("lo", "p", "hi") for a, b in islands[r]]


def taps_reach(islands, width, tapcols):
    """Whether the cell passes latch-up wherever it sits (tech/dense.py TAP_REACH):
    with no tap of its own, every diffusion within TAP_REACH of both cell edges; with
    tap columns, every diffusion within TAP_REACH of one of them."""
    spans = diff_spans(islands)
    if not tapcols:
        W = width * SITE_W
        return all(a >= W - D.TAP_REACH and b <= D.TAP_REACH for a, b in spans)
    return all(any(max(abs(a - cx(t)), abs(b - cx(t))) <= D.TAP_REACH for t in tapcols)
               for a, b in spans)


# ---------------------------------------------------------------------------------------
# rows

@dataclass
class Gate:
    dev: str
    net: str
    l: int
    w: int
    model: str
    d: str
    s: str
    spread: bool = False   # on a column of its own even when L fits the 0.46 pitch


def chain(devs, order, kind, flips=None, breaks=None, spread=False):
    """Islands of a row: lists alternating source/drain nets and Gates (the fingers
    between two source/drain columns). A device is turned round (flips[i]) as asked,
    and again when that lets it share a source/drain with its left neighbour."""
    islands = []
    for i, name in enumerate(order):
        k, d, g, s, sz = devs[name]
        if k != kind[0]:
            raise FsError(f"{name}: a {k}-device in the {kind} row")
        nf = sz["nf"]
        if kind == "n" and nf != 1:
            raise FsError(f"{name}: NMOS rows take one finger per device (split it)")
        if kind == "p" and nf not in (1, 2):
            raise FsError(f"{name}: PMOS devices take 1 or 2 fingers")
        cur = islands[-1] if islands else None
        if nf == 2:
            seq = [s, d, s]
        else:
            seq = [s, d] if flips and flips[i] else [d, s]
            if cur and cur[-1] != seq[0] and cur[-1] == seq[-1] and \
                    cur[1].model == sz["model"] and cur[1].w == sz["w"] and \
                    not (breaks and i and breaks[i - 1]):
                seq.reverse()
        same = cur and cur[1].model == sz["model"] and cur[1].w == sz["w"] and \
            not (breaks and i and breaks[i - 1])
        if cur and cur[-1] == seq[0] and same:     # one diffusion: one Vt, one W
            body = cur
        else:
            body = [seq[0]]
            islands.append(body)
        for nxt in seq[1:]:
            body.append(Gate(name, g, sz["l"], sz["w"], sz["model"], body[-1], nxt,
                             spread and kind == "n"))
            body.append(nxt)
    return islands


def _layout_key(islands):
    """What a row variant draws: its nets and sizes, not which device sits where. Two
    orders of like NMOS (four parallel ones of one size) draw the same row, so only one
    of them is kept. PMOS fingers keep their device: its fingers share one pad."""
    return repr([[x if isinstance(x, str) else (x.net, x.l, x.w, x.model, x.d, x.s,
                                                 x.dev if "pfet" in x.model else "")
                  for x in isl] for isl in islands])


def gate_step(g):
    """Columns a gate spans: 1 (0.46 um pitch) when its L fits between two contacted
    columns, else 2 (the gate sits on a column of its own). A spread NMOS row puts
    every gate on a column of its own: pads in one band sit two columns apart, so a
    row of many gates needs that room anyway."""
    return 1 if g.l <= D.L_HALF_PITCH_MAX and not g.spread else 2


def row_cols(islands, kind):
    """Relative columns: [(col, net)] source/drains, [(col2, Gate)] gates at
    half-columns (col2 = 2 * column; odd = between two columns), and the row length."""
    sds, gates = [], []
    c = 0
    for isl in islands:
        for i, item in enumerate(isl):
            if i % 2 == 0:
                sds.append((c, item))
            else:
                st = gate_step(item)
                gates.append((2 * c + st, item))
                c += st
        c += 2
    return sds, gates, c - 1


def island_spans(islands, kind):
    """(first, last) relative source/drain column of each island, as row_cols counts."""
    out, c = [], 0
    for isl in islands:
        first = c
        c += sum(gate_step(g) for g in isl[1::2])
        out.append((first, c))
        c += 2
    return out


def pads_fit(gates):
    """Whether an NMOS row's gates can all have their pads in their own band,
    PAD_MIN_COLS apart (greedy left to right over the gates' column choices)."""
    last = None
    for c2, _ in sorted(gates, key=lambda x: x[0]):
        opts = [c2 // 2] if c2 % 2 == 0 else [(c2 - 1) // 2, (c2 + 1) // 2]
        ok = [k for k in opts if last is None or k - last >= D.PAD_MIN_COLS]
        if not ok:
            return False
        last = ok[0]
    return True


def pads_apart(pads):
    """Pads in one band at least PAD_MIN_COLS apart, whatever their nets (two pads of
    one net side by side would leave a poly and npc gap below the rules)."""
    for (b1, k1, n1), (b2, k2, n2) in itertools.combinations(pads, 2):
        if b1 == b2 and abs(k1 - k2) < D.PAD_MIN_COLS:
            return False
    return True


# ---------------------------------------------------------------------------------------

@dataclass
class Plan:
    width: int
    off: dict
    pads: dict        # PMOS device -> (column, band)
    var: dict = None  # row variant (device turns) per row
    blocks: list = None   # block mode: per block [width, variant per row, offset per row]


class Generator:
    def __init__(self, name, mod, sizes):
        self.name, self.mod = name, mod
        self.devs = {}
        for dn, (kind, d, g, s, key) in mod.DEVICES.items():
            sz = sizes[key]
            if kind == "n" and not D.N_W[0] <= sz["w"] <= D.N_W[1]:
                raise FsError(f"{name}: {dn} NMOS finger W {sz['w']} nm outside {D.N_W}")
            if kind == "p" and not D.P_W[0] <= sz["w"] <= D.P_W[1]:
                raise FsError(f"{name}: {dn} PMOS finger W {sz['w']} nm outside {D.P_W}")
            if not D.L_RANGE[0] <= sz["l"] <= D.L_RANGE[1]:
                raise FsError(f"{name}: {dn} L {sz['l']} nm outside {D.L_RANGE}")
            if ("nfet" in sz["model"]) != (kind == "n"):
                raise FsError(f"{name}: {dn} model {sz['model']} in a {kind} row")
            self.devs[dn] = (kind, d, g, s, sz)
        placed = [d for r in mod.ROWS.values() for d in r]
        if sorted(placed) != sorted(self.devs):
            raise FsError(f"{name}: ROWS must place every device once")
        self.variants = {}
        self.unfit = set()
        for r in ("lo", "p", "hi"):
            order = mod.ROWS.get(r, [])
            kind = "n" if r != "p" else "p"
            if len(order) <= 4:
                flips = list(itertools.product((0, 1), repeat=len(order)))
            else:
                flips = [(0,) * len(order), (1,) * len(order)]
            # PMOS: a diffusion may also break between two devices, leaving a column
            # where a net rises through the row on li1
            nb = max(0, len(order) - 1) if r == "p" else 0
            # NMOS: dense (short gates on the 0.46 pitch) or spread (one gate per
            # column pair, for rows whose pads would not fit their band)
            spreads = (False, True) if r != "p" else (False,)
            vs, seen = [], set()
            for sp, rev, f, br in itertools.product(spreads, (0, 1), flips,
                                                    itertools.product((0, 1), repeat=nb)):
                isl = chain(self.devs, order[::-1] if rev else order, kind, f, br, sp)
                key = _layout_key(isl) + repr([gate_step(x) for i in isl for x in i[1::2]])
                if key in seen:
                    continue
                seen.add(key)
                # a variant keeps its index (plans name variants by index); one whose
                # NMOS pads cannot fit its band is only skipped by the search
                if kind == "n" and isl and not pads_fit(row_cols(isl, kind)[1]):
                    self.unfit.add((r, len(vs)))
                vs.append((row_cols(isl, kind), island_spans(isl, kind)) if isl
                          else (([], [], 0), []))
            self.variants[r] = vs
        self.use({r: 0 for r in ("lo", "p", "hi")})
        self.subs = None
        # block mode: whether a block may start over earlier ones whose rows it leaves
        # free (a cell module may say BLOCK_STACK = False: its blocks side by side, each
        # channel carrying its own block's nets, when stacking congests the channels)
        self.stack = getattr(mod, "BLOCK_STACK", BLOCK_STACK)
        self.remembered = None  # (plan, option index per net) from cells/plans
        self.choice = None      # the last route(): option index per net (exact search)
        self.tap_at = ()        # block mode: tap columns before these block indices
        self.tapcols = []
        self.limit, self.tried, self.t0 = PLACEMENTS, 0, time.time()  # the search's count
        if getattr(mod, "BLOCKS", None):
            self.subs = []
            for b in mod.BLOCKS:
                names = [d for r in b.values() for d in r]
                sub = SimpleNamespace(DEVICES={d: mod.DEVICES[d] for d in names},
                                      ROWS={r: list(b.get(r, [])) for r in ("lo", "p", "hi")})
                self.subs.append(Generator(f"{name}[{len(self.subs)}]", sub, sizes))
            if sorted(d for b in mod.BLOCKS for r in b.values() for d in r) != sorted(self.devs):
                raise FsError(f"{name}: BLOCKS must place every device once")
        for _, g in self.rows["p"][1]:
            if g.l > D.L_HALF_PITCH_MAX:
                raise FsError(f"{name}: PMOS L {g.l} too long for the 0.46 um gate pitch")

    def use(self, var):
        self.var = dict(var)
        self.rows = {r: self.variants[r][i][0] for r, i in var.items()}
        self.islands = {r: self.variants[r][i][1] for r, i in var.items()}

    # ---- placement candidates ----------------------------------------------------
    def pad_options(self, offd):
        """Per pad key (row, device or gate): (column, band) choices. A gate on a column
        of its own has its pad there; a gate between two columns (and every finger of
        a PMOS device, which share one pad) has it on one of its device's columns,
        joined by a poly bar (a foreign finger or pad in the bar's way is caught by
        the poly check). PMOS pads go in either band, NMOS pads in their own."""
        out = {}
        for r in ("lo", "hi", "p"):
            o = offd[r]
            bands = ("lo", "hi") if r == "p" else (r,)
            per = {}
            for i, (c2, g) in enumerate(self.rows[r][1]):
                key = (r, g.dev) if r == "p" else (r, i)
                per.setdefault(key, []).append(c2)
            for key, c2s in per.items():
                if any(c2 % 2 == 0 for c2 in c2s):
                    cols = [c2s[0] // 2]
                else:
                    cols = sorted({(c2 - 1) // 2 for c2 in c2s} | {(c2 + 1) // 2 for c2 in c2s})
                out[key] = [(c + o, b) for c in cols for b in bands]
        return out

    def pad_gate_nets(self):
        nets = {}
        for r in ("lo", "hi", "p"):
            for i, (c2, g) in enumerate(self.rows[r][1]):
                nets[(r, g.dev) if r == "p" else (r, i)] = g.net
        return nets

    def row_score(self, offd):
        """score() before pads are chosen: each gate counted at its own column."""
        cols = {}
        for r in ("lo", "p", "hi"):
            o = offd[r]
            for c, net in self.rows[r][0]:
                if net not in RAILS:
                    cols.setdefault(net, []).append(c + o)
            for c2, g in self.rows[r][1]:
                cols.setdefault(g.net, []).append(c2 // 2 + o)
        return sum(max(v) - min(v) for n, v in cols.items() if n != "VREF")

    def plans(self):
        """Candidates, best first, width by width. Two stages keep the search
        polynomial for cells of many devices: (1) every row variant and row offset,
        scored with each gate at its own column (row_score), taken best first (at
        most ROW_CAP of them); (2) for each, the pads chosen by a beam search over pad
        keys (PAD_BEAM partial choices kept per key, scored by score(); a pad, its
        poly bar and its gate fingers clear every other key's in the band), PAD_KEEP
        full plans kept, until PLACE_CAP row placements have pads.
        The ROUTE_CAP best of all are routed."""
        rows = ("lo", "p", "hi")
        combos = list(itertools.product(*(range(len(self.variants[r])) for r in rows)))
        need = min(max(self.variants[r][i][0][2] for r, i in zip(rows, c))
                   for c in combos) + 2
        for width in range(need, need + WIDTH_TRIES):
            stage = []
            for c in combos:
                if any((r, i) in self.unfit for r, i in zip(rows, c)):
                    continue
                self.use(dict(zip(rows, c)))
                lens = {r: self.rows[r][2] for r in rows}
                if any(lens[r] > width - 2 for r in rows):
                    continue
                ranges = [range(1, width - 1 - lens[r] + 1) if lens[r] else [0] for r in rows]
                for off in itertools.product(*ranges):
                    offd = dict(zip(rows, off))
                    stage.append((self.row_score(offd), len(stage), c, offd))
            stage.sort(key=lambda x: x[:2])
            yield from self._ranked(
                (self.use(dict(zip(rows, c))) or width, offd, None, None)
                for _, _, c, offd in stage[:ROW_CAP])

    def _ranked(self, entries):
        """Pads for each (width, offsets, forbidden pad columns, plan wrapper) in turn
        (each entry installs its rows as it is drawn) until PLACE_CAP placements have
        pads; the ROUTE_CAP best-scored plans, best first."""
        cands, placed = [], 0
        for width, offd, forbid, wrap in entries:
            got = [wrap(p) if wrap else p for p in self._pad_beam(width, offd, forbid)]
            for plan in got:
                cands.append((self.score(plan), len(cands), plan))
            placed += bool(got)
            if placed >= PLACE_CAP:
                break
        cands.sort(key=lambda x: x[:2])
        return [plan for *_, plan in cands[:ROUTE_CAP]]

    def _pad_beam(self, width, offd, forbid=None):
        popts = self.pad_options(offd)
        nets = self.pad_gate_nets()
        fingers = {}                    # pad key -> x of the gates it feeds
        for r in ("lo", "hi", "p"):
            for i, (c2, g) in enumerate(self.rows[r][1]):
                key = (r, g.dev) if r == "p" else (r, i)
                fingers.setdefault(key, []).append(cx(0) + (c2 + 2 * offd[r]) * SITE_W // 2)
        hl = {key: max(g.l for c2, g in self.rows[key[0]][1]) // 2 for key in fingers}

        def span(key, k):
            """Poly x-extent of a pad key in its band: pad, gate fingers, poly bar."""
            xs = fingers[key]
            return (min(cx(k) - D.PAD_POLY_HW, min(xs) - hl[key]),
                    max(cx(k) + D.PAD_POLY_HW, max(xs) + hl[key]))

        # a PMOS source/drain strip of a signal leaves the row up or down: a pad of
        # another net on its column closes that side, and one side must stay open
        pstrip = {c + offd["p"]: n for c, n in self.rows["p"][0] if n not in RAILS}

        def strip_closed(pads):
            for k, n in pstrip.items():
                if all(any(pk == k and pb == b and nets[key] != n for key, (pk, pb) in pads.items())
                       for b in ("lo", "hi")):
                    return True
            return False

        beam = [{}]
        for key in sorted(popts, key=lambda k: len(popts[k])):
            nxt = []
            for part in beam:
                for k, b in popts[key]:
                    if forbid and forbid.get((b, k), nets[key]) != nets[key]:
                        continue
                    if any(bb == b and abs(kk - k) < D.PAD_MIN_COLS for kk, bb in part.values()):
                        continue
                    x0, x1 = span(key, k)
                    if any(bb == b and nets[kk2] != nets[key] and
                           max(x0 - sp[1], sp[0] - x1) < D.SPACE["poly"]
                           for kk2, (kk, bb) in part.items() for sp in [span(kk2, kk)]):
                        continue
                    pads = {**part, key: (k, b)}
                    if k in pstrip and strip_closed(pads):
                        continue
                    nxt.append((self.score(Plan(width, offd, pads)), len(nxt), pads))
            beam = [pads for *_, pads in heapq.nsmallest(PAD_BEAM, nxt, key=lambda x: x[:2])]
        for pads in beam[:PAD_KEEP]:
            yield Plan(width, offd, pads, dict(self.var))

    def score(self, plan):
        """Sum over nets of the column span of their terminals (a short net is an
        easy net): orders the candidates of one width before routing."""
        cols = {}
        for r in ("lo", "p", "hi"):
            for c, net in self.rows[r][0]:
                if net not in RAILS:
                    cols.setdefault(net, []).append(c + plan.off[r])
        nets = self.pad_gate_nets()
        at = {}                     # (channel, column) -> nets ending there
        for key, (k, b) in plan.pads.items():
            cols.setdefault(nets[key], []).append(k)
            at.setdefault((b, k), set()).add(nets[key])
        for r in ("lo", "hi"):
            for c, net in self.rows[r][0]:
                if net not in RAILS:
                    at.setdefault((r, c + plan.off[r]), set()).add(net)
        padded = {(b, k) for (r, _), (k, b) in plan.pads.items() if r == "p"}
        for c, net in self.rows["p"][0]:
            if net not in RAILS:
                for b in ("lo", "hi"):
                    if (b, c + plan.off["p"]) not in padded:
                        at.setdefault((b, c + plan.off["p"]), set()).add(net)
        crowded = sum(len(v) - 1 for v in at.values())
        return sum(max(v) - min(v) for n, v in cols.items() if n != "VREF") + 4 * crowded

    # ---- base layout of a plan -----------------------------------------------------
    def base(self, plan):
        if plan.blocks is not None:
            self.install(plan.blocks)
        elif plan.var is not None:
            self.use(plan.var)
        s = Shapes()
        s.tag = "tap"
        for k in (self.tapcols if plan.blocks is not None else ()):
            draw_tap(s, k)
        s.tag = "frame"
        s.sd = []           # source/drain strips (net, xc, y0, y1), read by the audit
        terms = []          # (net, half, col, kind) kind N/G/P; P carries allowed sides
        devices = []
        pads = []           # (band, col, net)
        pislands = []
        W = plan.width
        # frame nets (rails are drawn by Canvas.frame; here only for the checks)
        for yc in (0, CELL_H):
            s.add("li1", 0, yc - 85, W * SITE_W, yc + 85, "VGND")
            s.add("met1", 0, yc - 240, W * SITE_W, yc + 240, "VGND")
        s.add("met1", 0, CELL_H // 2 - 240, W * SITE_W, CELL_H // 2 + 240, "VPWR")
        split = getattr(self.mod, "VREF_SPLIT", None)
        if split:
            # the VREF track cut in two (a switch between them): the left part carries
            # split[0], the right part split[1]; each lower-row source/drain of those
            # nets drops onto its part through two mcons and two vias
            cols = {n: [c + plan.off["lo"] for c, x in self.rows["lo"][0] if x == n]
                    for n in split}
            if not all(cols.values()) or max(cols[split[0]]) >= min(cols[split[1]]):
                return None
            xm = (cx(max(cols[split[0]])) + cx(min(cols[split[1]]))) // 2
            half_gap = D.SPACE["met2"] // 2
            s.add("met2", 0, D.VREF_TRACK[0], xm - half_gap, D.VREF_TRACK[1], split[0])
            s.add("met2", xm + half_gap, D.VREF_TRACK[0], W * SITE_W, D.VREF_TRACK[1], split[1])
            self.vref_cut = xm
            s.tag = "lo"                # drawn with the lower row
            for n, ks in cols.items():
                for k in ks:            # the N junction's li1 and mcons, down to the vias
                    li_col(s, k, D.n_strip(D.N_W[0])[1] - 10, D.NJ_LI_TOP, "lo", n)
                    mcon2(s, k, D.NJ_MCON, "lo", n)
                    via2x(s, k, D.VREF_VIA_Y, "lo", n)
                    m1_col(s, k, D.VREF_VIA_Y, D.NJ_MCON + 10, "lo", n, hw=130)
                    # met2 on up into a trunk junction's via pair, should the net take one
                    # (two met2 pads of one net 50 nm apart are a met2.2 notch)
                    s.add("met2", cx(k) - 130, D.VREF_VIA_Y, cx(k) + 130, D.VIA_Y - 60, n)
            s.tag = "frame"
        else:
            s.add("met2", 0, D.VREF_TRACK[0], W * SITE_W, D.VREF_TRACK[1], "VREF")
        for half in ("lo", "hi"):
            sds, gates, _ = self.rows[half]
            o = plan.off[half]
            s.tag = half
            if not sds:
                continue
            w = D.N_W[0]
            dy = yy(half, D.N_DIFF_Y0, D.N_DIFF_Y0 + w)
            strips = {}
            for c, net in sds:
                k = c + o
                strips[k] = sd_contacts(s, k, dy[0], w, net)
                s.sd.append((net, cx(k), *sorted(dy[:2])))
                if net == "VGND":
                    if half == "lo":
                        li_col(s, k, 0, strips[k][0] + 10, "lo", net)
                    else:
                        s.add("li1", cx(k) - 85, strips[k][1] - 10, cx(k) + 85, CELL_H, net)
                else:
                    terms.append((net, half, k, "N"))
            # diffusion per island: consecutive source/drains two columns apart
            for a, b in self.islands[half]:
                s.add("diff", cx(a + o) - D.SD_HW, dy[0], cx(b + o) + D.SD_HW, dy[1], "")
            for i, (col2, g) in enumerate(gates):
                x = cx(0) + (col2 + 2 * o) * SITE_W // 2
                k, _ = plan.pads[(half, i)]
                py0, py1 = yy(half, D.N_DIFF_Y0 - D.ENDCAP, D.PAD_POLY[1])
                s.add("poly", x - g.l // 2, py0, x + g.l - g.l // 2, py1, g.net)
                if cx(k) != x:
                    bx0 = min(cx(k) - D.PAD_POLY_HW, x - g.l // 2)
                    bx1 = max(cx(k) + D.PAD_POLY_HW, x + g.l - g.l // 2)
                    s.add("poly", bx0, *yy(half, *D.BAR)[:1], bx1, yy(half, *D.BAR)[1], g.net)
                gate_pad(s, k, half, g.net)
                pads.append((half, k, g.net))
                devices.append(Device(g.dev, "n", g.d, g.net, g.s, g.w, g.l, g.model))
                if g.net == "VREF":
                    if half != "lo":
                        raise FsError(f"{self.name}: VREF gates belong in the lower row")
                    pad_m1(s, k, half, "VREF")
                    m1_col(s, k, D.VREF_M1_Y0, D.PAD_M1[1], half, "VREF")
                    via2x(s, k, D.VREF_VIA_Y, half, "VREF")
                else:
                    terms.append((g.net, half, k, "G"))
            self.nstrip = strips
        sds, gates, _ = self.rows["p"]
        o = plan.off["p"]
        s.tag = "p"
        pad_at = {}
        for (r, dev), (k, band) in plan.pads.items():
            if r == "p":
                pad_at[k] = (band, dev)
        pstrips = {}
        for c, net in sds:
            k = c + o
            dy0 = D.p_diff(self._pw(k - o))[0]
            w = self._pw(k - o)
            pstrips[k] = sd_contacts(s, k, dy0, w, net)
            s.sd.append((net, cx(k), dy0, dy0 + w))
            sides = {"lo", "hi"}
            if k in pad_at:
                sides.discard(pad_at[k][0])
            # a pad of another net on a signal's column closes that side too (unless
            # that would close both: then the router finds out)
            shut = {b for b in sides if net not in RAILS and any(
                pb == b and pk == k and pn != net for pb, pk, pn in pads)}
            if sides - shut:
                sides -= shut
            if net == "VPWR":
                side = "lo" if "lo" in sides else "hi"
                if side == "lo":
                    li_col(s, k, D.TAB_MCON, pstrips[k][0] + 10, "lo", net)
                else:
                    s.add("li1", cx(k) - 85, pstrips[k][1] - 10, cx(k) + 85, D.mirror(D.TAB_MCON), net)
                mcon2(s, k, D.TAB_MCON, side, net)
            else:
                terms.append((net, "p", k, tuple(sorted(sides))))
        for isl in self._p_islands(sds, o):
            (a, b), (w, hvt) = isl
            dy0, dy1 = D.p_diff(w)
            s.add("diff", cx(a) - D.SD_HW, dy0, cx(b) + D.SD_HW, dy1, "")
            pislands.append((cx(a) - D.SD_HW, cx(b) + D.SD_HW, hvt))
        for col2, g in gates:
            x = (cx(0) + (col2 + 2 * o) * SITE_W // 2)
            dy0, dy1 = D.p_diff(g.w)
            k, band = plan.pads[("p", g.dev)]
            if band == "lo":
                y0, y1 = D.BAR[0], dy1 + D.ENDCAP
            else:
                y0, y1 = dy0 - D.ENDCAP, D.mirror(D.BAR[0])
            s.add("poly", x - g.l // 2, y0, x + g.l - g.l // 2, y1, g.net)
            bx0 = min(cx(k) - D.PAD_POLY_HW, x - g.l // 2)
            bx1 = max(cx(k) + D.PAD_POLY_HW, x + g.l - g.l // 2)
            s.add("poly", bx0, *yy(band, *D.BAR)[:1], bx1, yy(band, *D.BAR)[1], g.net)
            devices.append(Device(g.dev, "p", g.d, g.net, g.s, g.w, g.l, g.model))
        for (r, dev), (k, band) in plan.pads.items():
            if r != "p":
                continue
            net = self.devs[dev][2]
            gate_pad(s, k, band, net)
            pads.append((band, k, net))
            terms.append((net, band, k, "G"))
        self.pstrips = pstrips
        if not pads_apart(pads):
            return None
        return s, terms, devices, pislands

    def _pw(self, c):
        for col2, g in self.rows["p"][1]:
            if abs(col2 - 2 * c) == 1:
                return g.w
        raise FsError(f"{self.name}: PMOS source/drain at {c} without a gate")

    def _p_islands(self, sds, o):
        out = []
        cols = [c for c, _ in sds]
        start = cols[0]
        for a, b in zip(cols, cols[1:] + [None]):
            if b is None or b != a + 1:
                gs = [g for col2, g in self.rows["p"][1] if 2 * start < col2 < 2 * a]
                w = gs[0].w
                if any(x.w != w for x in gs):
                    raise FsError(f"{self.name}: PMOS widths differ within one diffusion")
                hvt = gs[0].model.endswith("_hvt")
                out.append(((start + o, a + o), (w, hvt)))
                if b is not None:
                    start = b
        return out

    def _diffs(self, s, cols, step, dy):
        start = cols[0]
        for a, b in zip(cols, cols[1:] + [None]):
            if b is None or b != a + step:
                s.add("diff", cx(start) - D.SD_HW, dy[0], cx(a) + D.SD_HW, dy[1], "")
                if b is not None:
                    start = b

    # ---- routing ------------------------------------------------------------------
    def n_top(self, half, k):
        y0, y1 = self.nstrip_of(half, k)
        return y1 if half == "lo" else D.mirror(y0)

    def nstrip_of(self, half, k):
        return D.n_strip(D.N_W[0]) if half == "lo" else yy("hi", *D.n_strip(D.N_W[0]))

    def p_bot(self, half, k):
        y0, y1 = self.pstrips[k]
        return y0 if half == "lo" else D.mirror(y1)

    def column_shapes(self, net, half, k, kinds, trunk):
        """li1 joining the net's terminals on column k of the channel `half` (lower-half
        coordinates, mirrored for the upper channel), and the junction to `trunk`
        (None or a key of dense.TRUNKS). kinds: subset of N, G, P (PMOS strip),
        R (li1 riser), M (met2 riser: touches a met2 trunk only, no junction)."""
        s = Shapes()
        ntop = D.n_strip(D.N_W[0])[1]
        if "R" in kinds:
            pbot = D.PJ_MCON                    # the riser's li1 reaches down to here
        elif "P" in kinds:
            y0, y1 = self.pstrips[k]
            pbot = y0 if half == "lo" else D.mirror(y1)
        else:
            pbot = None
        has = [x for x in "NGP" if x in kinds or (x == "P" and "R" in kinds)]
        if not has:
            return s
        top = {"N": ntop - 10, "G": D.PAD_LI[1] - 10, "P": None}
        bot = {"N": None, "G": D.PAD_LI[0] + 10, "P": (pbot + 10) if pbot is not None else None}
        for a, b in zip(has, has[1:]):
            li_col(s, k, top[a], bot[b], half, net)
        if not trunk:
            return s
        layer, (ty0, ty1) = D.TRUNKS[trunk]
        at = "G" if "G" in kinds else ("N" if "N" in kinds else "P")
        if at == "G":
            pad_m1(s, k, half, net)
            if layer == "met1":
                m1_col(s, k, D.PAD_M1[1] - 10, ty0 + 10, half, net)
        elif at == "N":
            li_col(s, k, ntop - 10, D.NJ_LI_TOP, half, net)
            mcon2(s, k, D.NJ_MCON, half, net)
            if layer == "met1":
                m1_col(s, k, D.NJ_MCON + 500, ty0 + 10, half, net)
        elif layer == "met1":                   # P junction high: mcons over the track
            if pbot > D.PJ_MCON:
                li_col(s, k, D.PJ_MCON, pbot + 10, half, net)
            mcon2(s, k, D.PJ_MCON, half, net)
        else:                                   # P junction low: li1 down to the via pair
            li_col(s, k, D.PAD_MCON[0], pbot + 10, half, net)
            mcon2(s, k, D.PAD_MCON[0], half, net)
        if layer == "met2":
            via2x(s, k, D.VIA_Y, half, net)
            v0, v1 = D.VIA_Y - 85, D.VIA_Y + D.T.VIA_PITCH + D.T.VIA + 85
            if ty1 > v1:                        # a met2 column on to the trunk
                a, b = yy(half, v1 - 10, ty1)
                s.add("met2", cx(k) - 130, a, cx(k) + 130, b, net)
            elif ty0 < v0:
                a, b = yy(half, ty0, v0 + 10)
                s.add("met2", cx(k) - 130, a, cx(k) + 130, b, net)
        return s

    def trunk_shapes(self, net, half, k0, k1, trunk):
        s = Shapes()
        layer, (y0, y1) = D.TRUNKS[trunk]
        a, b = yy(half, y0, y1)
        hw = 145 if layer == "met1" else 130
        s.add(layer, cx(k0) - hw, a, cx(k1) + hw, b, net)
        return s

    def net_options(self, net, terms, plan, parts=None):
        """Every way to route `net`: Shapes, cheapest first. An option is the union of
        parts (a riser, one column's li1 and junction, a trunk span), each drawn once
        and kept in `parts` (key -> Shapes); option.parts names its parts."""
        parts = {} if parts is None else parts

        def part(key, draw):
            key = (net,) + key
            if key not in parts:
                parts[key] = draw()
            return key

        fixed = [(h, k, kd) for n, h, k, kd in terms if n == net and h != "p"]
        strips = [(k, kd) for n, h, k, kd in terms if n == net and h == "p"]
        chans = {h for h, _, _ in fixed}
        strip_choices = []
        for k, sides in strips:
            subsets = [(x,) for x in sides] + ([tuple(sides)] if len(sides) == 2 else [])
            strip_choices.append([(k, sub) for sub in subsets])
        W = plan.width
        pcols = set(self.pstrips)
        ways = []
        for scs in itertools.product(*strip_choices) if strip_choices else [()]:
            sc = tuple((k, x) for k, sub in scs for x in sub)
            ch = set(chans) | {x for _, x in sc}
            through = any(len(sub) == 2 for _, sub in scs)
            risers = [None]
            if ch == {"lo", "hi"} and not through:
                # li1 risers beside the PMOS diffusion, off the edge columns (a kit
                # tap's li1 VPWR rail abuts there). No met2 across the VPWR rail: a
                # block's power grid drops its via stacks onto the rails.
                risers = [r for r in range(1, W - 1) if r not in pcols]
            for r in risers:
                per = {}
                for h, k, kd in fixed:
                    per.setdefault(h, {}).setdefault(k, set()).add(kd)
                for k, x in sc:
                    per.setdefault(x, {}).setdefault(k, set()).add("P")
                if r is not None:
                    for x in ("lo", "hi"):
                        per.setdefault(x, {}).setdefault(r, set()).add("R")
                chs = sorted(per)
                choices = [[t for t in D.TRUNKS if h in D.TRUNK_CHANNELS[t]]
                           if len(per[h]) > 1 else [None] for h in chs]
                for trunks in itertools.product(*choices):
                    keys, cost = [], 0
                    if r is not None:
                        keys.append(part(("R", r), lambda r=r: _riser(r, net)))
                        cost += 3
                    for h, t in zip(chs, trunks):
                        cols = sorted(per[h])
                        for k in cols:
                            kd = "".join(sorted(per[h][k]))
                            keys.append(part(("col", h, k, kd, t), lambda h=h, k=k, kd=kd, t=t:
                                             self.column_shapes(net, h, k, set(kd), t)))
                        if t:
                            keys.append(part(("trunk", h, cols[0], cols[-1], t),
                                             lambda h=h, a=cols[0], b=cols[-1], t=t:
                                             self.trunk_shapes(net, h, a, b, t)))
                            cost += cols[-1] - cols[0] + D.TRUNK_COST[t]
                    ways.append((cost, len(ways), keys))
        ways.sort(key=lambda x: x[:2])
        out = []
        for cost, _, keys in ways:
            s = Shapes()
            for k in keys:
                s.extend(parts[k])
            s.parts, s.cost = keys, cost
            out.append(s)
        return out

    def route(self, plan, base, terms, budget=1500, given=None):
        """One route (Shapes) per net, or None. A depth-first search over the nets'
        options first (the layouts it found stay as they are); where its budget runs
        out, the exact search (route_exact), which finds a routing whenever one exists
        among the options or shows there is none. given: option index per net (a plan's
        remembered routing), used when it still holds. Sets self.choice (net -> index)."""
        nets = sorted({n for n, *_ in terms})
        parts = {}
        opts = {n: self.net_options(n, terms, plan, parts) for n in nets}
        if given is None and self.remembered and self.remembered[0] == plan:
            given = self.remembered[1]
        if any(not o for o in opts.values()):
            return None
        if given is not None and set(given) == set(nets) and \
                all(0 <= given[n] < len(opts[n]) for n in nets):
            got = [opts[n][given[n]] for n in sorted(nets, key=lambda n: len(opts[n]))]
            items = list(base.items)
            for s in got:
                if conflicts(s.items, items):
                    break
                items += s.items
            else:
                self.choice = dict(given)
                return got
        order = sorted(nets, key=lambda n: len(opts[n]))
        chosen = []
        steps = [0]

        def dfs(i, placed):
            if i == len(order):
                return True
            for s in opts[order[i]]:
                steps[0] += 1
                if steps[0] > budget:
                    return False
                if not conflicts(s.items, placed[1]):
                    chosen.append(s)
                    items = placed[0] + s.items
                    if dfs(i + 1, (items, _arrays(items))):
                        return True
                    chosen.pop()
            return False

        if dfs(0, (list(base.items), _arrays(base.items))):
            self.choice = None          # the search finds it again
            return chosen
        pick = route_exact(base, opts, parts)
        if pick is None:
            return None
        self.choice = pick
        return [opts[n][pick[n]] for n in order]

    # ---- block mode ----------------------------------------------------------------
    def block_cands(self, sub):
        """Local placements of one block: (score, width, variant per row, offset per
        row), best first; each block is a cell of its own width whose edge columns
        hold no device (neighbouring blocks share that column)."""
        rows = ("lo", "p", "hi")
        combos = list(itertools.product(*(range(len(sub.variants[r])) for r in rows)))
        out = []
        for c in combos:
            if any((r, i) in sub.unfit for r, i in zip(rows, c)):
                continue
            sub.use(dict(zip(rows, c)))
            lens = {r: sub.rows[r][2] for r in rows}
            need = max(lens.values()) + 2
            for width in range(need, need + BLOCK_WIDTHS):
                ranges = [range(1, width - 1 - lens[r] + 1) if sub.rows[r][0] else [0]
                          for r in rows]
                for off in itertools.product(*ranges):
                    offd = dict(zip(rows, off))
                    out.append((sub.row_score(offd) + BLOCK_WIDTH_COST * width, len(out),
                                width, c, offd))
        out.sort(key=lambda x: x[:2])
        # the best BLOCK_OFFS of each row variant, for the BLOCK_KEEP best variants
        # (a placement whose pads find no columns on their own is dropped)
        per = {}
        for _, _, w, c, o in out:
            if len(per.get(c, [])) < BLOCK_OFFS and (c in per or len(per) < BLOCK_KEEP):
                sub.use(dict(zip(rows, c)))
                forbid = {(r, k + o[r]): n for r in ("lo", "hi") for k, n in sub.rows[r][0]
                          if n not in RAILS}
                if next(sub._pad_beam(w, o, forbid), None) is None:
                    continue
                per.setdefault(c, []).append((w, c, o))
        return [x for v in per.values() for x in v]

    def install(self, blocks):
        """Rows of the whole cell from its blocks (offsets 0). A block [width, variant
        per row, offset per row] sits right of the one before it (sharing its empty
        edge column); one with a fourth item x starts at column x (block_plans stacks
        a block over others whose rows it leaves free). Returns the cell's width."""
        rows = ("lo", "p", "hi")
        merged = {r: ([], [], 0) for r in rows}
        isl = {r: [] for r in rows}
        x, right = 0, 0
        subs = iter(self.subs)
        self.tapcols = []
        for w, c, offd, *at in blocks:
            if at:
                x = at[0]
            right = max(right, x + w - 1)
            if c == TAP:                # a tap column: no device, its middle column
                self.tapcols.append(x + 1)
                x += w - 1
                continue
            sub = next(subs)
            sub.use(dict(zip(rows, c)))
            for r in rows:
                o = offd[r] + x
                sds, gates, n = merged[r]
                sds.extend((k + o, net) for k, net in sub.rows[r][0])
                gates.extend((c2 + 2 * o, g) for c2, g in sub.rows[r][1])
                isl[r].extend((a + o, b + o) for a, b in sub.islands[r])
                if sub.rows[r][0]:
                    n = max(k for k, _ in sds)
                merged[r] = (sds, gates, n)
            x += w - 1
        self.rows, self.islands = merged, isl
        return right + 1

    def _forbid(self):
        """Pad columns closed to other nets: a pad of another net on a signal's NMOS
        source/drain column would leave that source/drain no way into the channel."""
        return {(r, k): n for r in ("lo", "hi") for k, n in self.rows[r][0]
                if n not in RAILS}

    def block_plans(self):
        """Candidates in block mode: blocks placed in module order, each at the first
        column its rows leave free (a block of upper-row devices only stacks over
        load stages, whose upper rows are empty) or up to BLOCK_SHIFT columns further
        right (the width counts in the score); each block's local placements (block_cands)
        tried there, the BLOCK_BEAM best partial cells kept (scored on the whole
        cell so far, width included); pads by the same beam search, best first."""
        rows = ("lo", "p", "hi")
        zero = {r: 0 for r in rows}
        beam = [((), dict(zero))]
        seq = list(self.subs)
        for i in sorted(self.tap_at, reverse=True):
            seq.insert(i, TAP)
        for sub in seq:
            if sub == TAP:              # a tap column spans every row
                used, local = list(rows), [(D.TAP_COLS, TAP, dict(zero))]
            else:
                used = [r for r in rows if sub.mod.ROWS.get(r)] if self.stack else list(rows)
                local = self.block_cands(sub)
            nxt = []
            for part, fr in beam:
                start = max(fr[r] for r in (used if self.stack else rows))
                for w, c, o in local:
                    for x in range(start, start + BLOCK_SHIFT + 1):
                        combo = part + ([w, c, o, x],)
                        width = self.install(list(combo))
                        f2 = dict(fr)
                        f2.update({r: x + w - 1 for r in used})
                        nxt.append((self.row_score(zero) + BLOCK_WIDTH_COST * width,
                                    len(nxt), width, combo, f2))
            nxt.sort(key=lambda x: x[:2])
            beam = []
            for _, _, width, combo, f2 in nxt:      # kept only if its pads fit
                self.install(list(combo))
                if next(self._pad_beam(width, zero, self._forbid()), None) is not None:
                    beam.append((combo, f2))
                    if len(beam) >= BLOCK_BEAM:
                        break
        stage = [(0, i, self.install(list(combo)), combo) for i, (combo, _) in enumerate(beam)]
        # latch-up: only placements whose diffusions its taps (or the neighbours') reach
        if self.tap_at:
            stage = [x for x in stage if self.install(list(x[3])) and
                     taps_reach(self.islands, x[2], self.tapcols)]

        def entries():
            for _, _, width, combo in stage:
                self.install(list(combo))
                yield width, {r: 0 for r in rows}, self._forbid(), \
                    lambda p, combo=combo: Plan(p.width, p.off, p.pads, None,
                                                [list(b) for b in combo])
        yield from self._ranked(entries())

    def placed(self, plan):
        """base(plan) when its shapes keep their spacing among themselves, else None."""
        b = self.base(plan)
        if b is None or conflicts(b[0].items, b[0].items):
            return None
        return b

    def attempt(self, plan, s, terms):
        """route() of one placement the search found, counted against self.limit (every
        run() and tap variant of the cell shares the count), with its progress line."""
        if self.tried >= self.limit:
            raise self.spent()
        self.tried += 1
        routes = self.route(plan, s, terms)
        print(f"{self.name}: placement {self.tried} of {self.limit} ({plan.width} columns) "
              f"{'routes' if routes else 'does not route'} [{time.time() - self.t0:.0f} s]",
              file=sys.stderr, flush=True)
        return routes

    def spent(self):
        return FsError(f"{self.name}: no routed plan in {self.tried} placement"
                       f"{'s' * (self.tried != 1)} (the limit; --placements N searches further)")

    def run(self, first=None):
        if self.tried >= self.limit:
            raise self.spent()
        search = self.block_plans() if self.subs else self.plans()
        for plan in itertools.chain([first] if first else [], search):
            b = self.placed(plan)
            if b is None:
                continue
            s, terms, devices, pislands = b
            # the remembered plan is drawn, not searched: not counted
            routes = self.route(plan, s, terms) if plan is first else self.attempt(plan, s, terms)
            if routes is not None:
                return plan, s, routes, devices, pislands
        raise FsError(f"{self.name}: no routed plan in {self.tried} placement"
                      f"{'s' * (self.tried != 1)} (every one the search offers; limit {self.limit})")


def _riser(k, net):
    """An li1 riser on column k beside the PMOS diffusion, from one channel's P junction
    level to the other's."""
    s = Shapes()
    li_col(s, k, D.PJ_MCON, D.mirror(D.PJ_MCON), "lo", net)
    return s


ROUTE_CONFLICTS = 20000  # the exact search's limit per placement, in CP-SAT conflicts (a
                         # placement it cannot settle within them counts as unrouted): the
                         # committed plans find a routing within 4904, unroutable and3 and
                         # fa placements are proved so within 7543
ROUTE_SEED = 1           # one worker, one seed: the same placement gives the same answer


def clashes(parts):
    """Pairs (i, j), i < j, of the parts (key -> Shapes, key[0] its net) of different
    nets that come closer on one layer than its spacing: conflicts() for every pair at
    once, by a sweep over the boxes sorted by x."""
    keys = list(parts)
    out = set()
    for layer, sp in D.SPACE.items():
        rows = [(r, i, key[0]) for i, key in enumerate(keys)
                for la, r, _ in parts[key].items if la == layer]
        if not rows:
            continue
        rows.sort(key=lambda x: x[0][0])
        b = np.array([r for r, _, _ in rows])
        owner = np.array([i for _, i, _ in rows])
        net = np.unique(np.array([n for _, _, n in rows], dtype=object).astype(str),
                        return_inverse=True)[1]
        ends = np.searchsorted(b[:, 0], b[:, 2] + sp, side="left")
        for i in range(len(b)):
            if ends[i] <= i + 1:
                continue
            c = b[i + 1:ends[i]]
            dx = np.maximum(b[i, 0] - c[:, 2], c[:, 0] - b[i, 2])
            dy = np.maximum(b[i, 1] - c[:, 3], c[:, 1] - b[i, 3])
            for j in owner[i + 1:ends[i]][(dx < sp) & (dy < sp) & (net[i + 1:ends[i]] != net[i])]:
                out.add((min(owner[i], j), max(owner[i], j)))
    return keys, out


def route_exact(base, opts, parts, limit=ROUTE_CONFLICTS):
    """Option index per net such that no two chosen routes (nor a route and `base`)
    come too close, the cheapest such (options are listed cheapest first), or None when
    there is none. A CP-SAT model (OR-Tools): a variable per option and per part, one
    option per net, an option uses its parts, two clashing parts of different nets
    exclude each other."""
    from ortools.sat.python import cp_model
    old = _arrays(base.items)
    bad = {k for k, p in parts.items() if conflicts(p.items, old)}
    ok = {n: [i for i, o in enumerate(v) if not bad.intersection(o.parts)] for n, v in opts.items()}
    if any(not v for v in ok.values()):
        return None
    used = {k: parts[k] for n, v in ok.items() for i in v for k in opts[n][i].parts}
    keys, pairs = clashes(used)
    m = cp_model.CpModel()
    pv = {k: m.NewBoolVar("") for k in keys}
    ov = {}
    for n, idx in ok.items():
        ov[n] = {i: m.NewBoolVar("") for i in idx}
        m.AddExactlyOne(ov[n].values())
        for i, v in ov[n].items():
            for k in opts[n][i].parts:
                m.AddImplication(v, pv[k])
    for a, b in pairs:
        m.AddBoolOr([pv[keys[a]].Not(), pv[keys[b]].Not()])
    m.Minimize(sum(opts[n][i].cost * v for n in ov for i, v in ov[n].items()))
    sv = cp_model.CpSolver()
    sv.parameters.max_number_of_conflicts = limit
    sv.parameters.num_workers = 1
    sv.parameters.random_seed = ROUTE_SEED
    st = sv.Solve(m)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    return {n: next(i for i, v in ov[n].items() if sv.Value(v)) for n in ov}


# ---------------------------------------------------------------------------------------
# laygo2 objects

def column_grid():
    """Placement grid of the generator: one column (0.46 um) by one cell height."""
    return grid.PlacementGrid(
        name="fs_col",
        vgrid=grid.OneDimGrid(name="fs_col_x", scope=[0, SITE_W], elements=[0]),
        hgrid=grid.OneDimGrid(name="fs_col_y", scope=[0, CELL_H], elements=[0]))


def _vinst(name, shapes, dx):
    elems = {}
    for i, (layer, (x0, y0, x1, y1), net) in enumerate(shapes):
        elems[f"{layer}_{i}"] = physical.Rect(xy=np.array([[x0 - dx, y0], [x1 - dx, y1]]),
                                              layer=[layer, "drawing"], netname=net or None)
    return physical.VirtualInstance(name=name, libname="fractionswing", cellname=name,
                                    xy=np.array([0, 0]), native_elements=elems,
                                    unit_size=np.array([SITE_W, CELL_H]))


def landings(g, plan, base, routes, mod):
    """met1 on each output's NMOS source/drain strip (two mcons), as the kit gives a
    router something to land on, where it clears every other net."""
    placed = list(base.items) + [it for r in routes for it in r.items]
    out = []
    for net, kind in mod.PINS.items():
        if kind != "output" or net in getattr(mod, "VREF_SPLIT", ()):
            continue                    # a VREF part's pin is its met2 track
        for half in ("lo", "hi"):
            for c, n in g.rows[half][0]:
                if n != net:
                    continue
                k = c + plan.off[half]
                s = Shapes()
                mcon2(s, k, D.LANDING_MCON, half, net)
                li_col(s, k, D.LANDING_MCON, D.LANDING_MCON + D.T.MCON_PITCH + D.T.MCON, half, net)
                if not conflicts(s.items, placed) and not _cuts_too_close(s.items, placed):
                    out.append(s)
                    placed += s.items
    return out


MCON_SPACE = 190            # ct.2 / mcon.2, between any two mcons (one net or not)


def _cuts_too_close(new, old):
    """True when an mcon of `new` sits closer than MCON_SPACE to an mcon of `old` that
    it does not coincide with (conflicts() checks other nets only; a landing's mcons
    beside a junction's mcons of the same net are a ct.2 error too)."""
    cuts = [r for la, r, _ in old if la == "mcon"]
    for la, r, _ in new:
        if la != "mcon":
            continue
        for q in cuts:
            if q == r:
                continue
            if max(r[0] - q[2], q[0] - r[2], r[1] - q[3], q[1] - r[3]) < MCON_SPACE:
                return True
    return False


# Where committed plans live: cells/plans, or the folder FS_PLANS names (a search's new
# plan is written there too, so an empty FS_PLANS folder searches every cell afresh).
PLANS = Path(os.environ.get("FS_PLANS") or Path(__file__).with_name("plans"))
# Bump when a generator or template change must search every cell again; otherwise a
# remembered plan is placed and routed by today's code (and searched again only if that
# fails), so generator work for new cells leaves the existing cells' layouts alone.
GENERATOR_EPOCH = 1


def _cache_file(name, mod, sizes):
    """cells/plans/<cell>.json, keyed by what the search depends on: the cell's
    description, the sizes and GENERATOR_EPOCH. Committed: the plan is the cell's
    placement decision (a search can take minutes per cell), so a clean clone draws
    every cell without searching."""
    used = {d[4] for d in mod.DEVICES.values()}       # only the sizes this cell draws
    key = repr((sorted(mod.DEVICES.items()), sorted(mod.ROWS.items()), sorted(
        (k, sorted(v.items()) if isinstance(v, dict) else v) for k, v in sizes.items()
        if k in used), getattr(mod, "VREF_SPLIT", None), GENERATOR_EPOCH)
        + ((mod.BLOCKS,) if getattr(mod, "BLOCKS", None) else ()))
    return PLANS / f"{name}.json", hashlib.sha256(key.encode()).hexdigest()


def _tap_sites(g, n):
    """Where n tap columns may go between g's blocks, most even first (by the blocks'
    device counts, a stand-in for their widths)."""
    nb = len(g.subs)
    size = [len(sub.devs) for sub in g.subs]
    total = sum(size)

    def unevenness(at):
        cuts = [sum(size[:i]) for i in at]
        parts = [b - a for a, b in zip([0] + cuts, cuts + [total])]
        return max(parts) - min(parts)
    return sorted(itertools.combinations(range(1, nb), n), key=lambda a: (unevenness(a), a))


def block_spans(blocks):
    """(first column, width) of each entry of a block-mode plan, as install() puts them."""
    out, x = [], 0
    for w, _, _, *at in blocks:
        if at:
            x = at[0]
        out.append((x, w))
        x += w - 1
    return out


def with_taps(plan, at):
    """The plan with a tap column opened before each block index in `at` (where no
    block spans the boundary): blocks and pads right of it move TAP_COLS - 1 columns
    right. None where a block spans a boundary."""
    spans = block_spans(plan.blocks)
    blocks = [list(b[:3]) + [x] for b, (x, _) in zip(plan.blocks, spans)]
    pads = dict(plan.pads)
    width = plan.width
    zero = {r: 0 for r in ("lo", "p", "hi")}
    for i in sorted(at, reverse=True):
        cut = max(b[3] + b[0] - 1 for b in blocks[:i])
        if any(b[3] < cut for b in blocks[i:]):
            return None
        d = D.TAP_COLS - 1
        for b in blocks[i:]:
            b[3] += d
        pads = {k: ((c + d, band) if c > cut else (c, band)) for k, (c, band) in pads.items()}
        blocks.insert(i, [D.TAP_COLS, TAP, dict(zero), cut])
        width += d
    return Plan(width, plan.off, pads, None, blocks)


def _try(g, plan):
    """Place and route one plan (no search): run()'s result or None."""
    b = g.placed(plan)
    if b is None:
        return None
    s, terms, devices, pislands = b
    routes = g.attempt(plan, s, terms)
    return None if routes is None else (plan, s, routes, devices, pislands)


def _run_taps(g, first):
    """g.run(first); in block mode, a plan whose diffusions the taps beside the cell
    would not reach gets tap columns of its own: opened between its blocks (1, 2 ...
    TAP_MAX of them, the placements that reach first, then the most even), else
    searched again with the tap columns placed among the blocks."""
    got = g.run(first)
    if not g.subs:
        return got
    plan = got[0]
    g.install(plan.blocks)
    if taps_reach(g.islands, plan.width, g.tapcols):
        return got
    nb = len(g.subs)
    for n in range(1, TAP_MAX + 1):
        cands = []
        for at in itertools.combinations(range(1, nb), n):
            p = with_taps(plan, at)
            if p is None:
                continue
            g.install(p.blocks)
            if taps_reach(g.islands, p.width, g.tapcols):
                cands.append((p.width, at, p))
        for _, _, p in sorted(cands, key=lambda x: x[:2]):
            r = _try(g, p)
            if r is not None:
                return r
    err = None
    for n in range(1, TAP_MAX + 1):
        for at in _tap_sites(g, n):
            g.tap_at = at
            try:
                return g.run()
            except FsError as e:
                err = e
    raise err


def _tap_frame(c, taps):
    """The frame of a cell with its own tap columns (x centres `taps`): the implant
    bands with the tap columns' swapped in (over TAP_SDM_HW either side of each tap,
    psdm on the p-taps and nsdm on the n-tap, as tech/dense.py sets them), and no
    VPB/VNB pins (the taps tie the wells to VPWR/VGND)."""
    w = c.width
    drop = {("nsdm", (0, -190, w, D.T.NSDM_TOP)),
            ("nsdm", (0, CELL_H - D.T.NSDM_TOP, w, CELL_H + 190)),
            ("psdm", (0, D.T.PSDM[0], w, D.T.PSDM[1]))}
    for layer in ("nsdm", "psdm"):
        c.rects[layer] = [r for r in c.rects.get(layer, []) if (layer, r) not in drop]
    c.pins[:] = [p for p in c.pins if p[0] not in ("VPB", "VNB")]
    cuts = sorted((xc - D.TAP_SDM_HW, xc + D.TAP_SDM_HW) for xc in taps)
    pieces, x = [], 0
    for a, b in cuts:
        if a > x:
            pieces.append((x, a))
        x = max(x, b)
    if x < w:
        pieces.append((x, w))
    c.rect("nsdm", 0, -190, w, D.NSDM_CUT[0])
    c.rect("nsdm", 0, D.mirror(D.NSDM_CUT[0]), w, CELL_H + 190)
    for a, b in pieces:
        c.rect("nsdm", a, D.NSDM_CUT[0], b, D.NSDM_CUT[1])
        c.rect("nsdm", a, D.mirror(D.NSDM_CUT[1]), b, D.mirror(D.NSDM_CUT[0]))
        c.rect("psdm", a, D.PSDM_CUT[0], b, D.PSDM_CUT[1])
    for a, b in cuts:
        c.rect("psdm", a, D.PTAP_PSDM[0], b, D.PTAP_PSDM[1])
        c.rect("psdm", a, D.mirror(D.PTAP_PSDM[1]), b, D.mirror(D.PTAP_PSDM[0]))
        c.rect("nsdm", a, D.NTAP_NSDM[0], b, D.NTAP_NSDM[1])


def remembered(name, mod, sizes):
    """The committed plan of a cell (cells/plans/<cell>.json) if its key is today's,
    and the option index per net its routing took when the exact search routed it
    (else None: the depth-first search finds it again): (plan, routes), or (None, None)."""
    path, key = _cache_file(name, mod, sizes)
    if not path.is_file():
        return None, None
    try:
        got = json.loads(path.read_text())
        if got.get("key") != key:
            return None, None
        p = got["plan"]
        pads = {}
        for k, v in p["pads"].items():
            a, b = k.split("|", 1)
            pads[(a, int(b)) if b.isdigit() else (a, b)] = tuple(v)
        blocks = [[b[0], TAP if b[1] == TAP else tuple(b[1]), b[2], *b[3:]]
                  for b in p["blocks"]] if p.get("blocks") else None
        return Plan(p["width"], p["off"], pads, p["var"], blocks), got.get("routes")
    except (ValueError, KeyError):
        return None, None


def generate(name, mod, sizes, placements=None):
    """The cell as a Canvas (what every flow reads), built through a laygo2 Design.
    The search's result (a Plan) is remembered in cells/plans; a remembered plan is
    placed and routed again like any candidate, and the search runs when it fails,
    routing at most `placements` (default PLACEMENTS) placements."""
    g = Generator(name, mod, sizes)
    g.limit = PLACEMENTS if placements is None else placements
    path, key = _cache_file(name, mod, sizes)
    first, given = remembered(name, mod, sizes)
    if first is not None and given:
        g.remembered = (first, given)
    plan, base, routes, devices, pislands = _run_taps(g, first)
    routes = routes + landings(g, plan, base, routes, mod)
    choice = g.choice           # the exact search's pick, remembered with the plan
    if plan != first or (choice and (g.remembered or (None, None))[1] != choice):
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(json.dumps({"key": key, "plan": {
            "width": plan.width, "off": plan.off, "var": plan.var,
            "pads": {f"{a}|{b}": list(v) for (a, b), v in plan.pads.items()},
            **({"blocks": plan.blocks} if plan.blocks else {})},
            **({"routes": dict(sorted(choice.items()))} if choice else {})}))
        os.replace(tmp, path)
    design = database.Design(name=name, libname="fractionswing")
    pg = column_grid()
    # device rows: one VirtualInstance per row, drawn relative to the row's first
    # column and placed on the column grid at the row's offset
    for rname in ("lo", "p", "hi"):
        off = plan.off[rname]
        mine = [it for it, t in zip(base.items, base.tags) if t == rname]
        if mine:
            design.place(_vinst(f"{rname}_row", mine, off * SITE_W), pg, mn=[off, 0])
    for j, ((layer, (x0, y0, x1, y1), net), t) in enumerate(zip(base.items, base.tags)):
        if t == "tap":                  # the cell's own tap columns
            design.append(physical.Rect(xy=np.array([[x0, y0], [x1, y1]]),
                                        layer=[layer, "drawing"], netname=net, name=f"T{j}"))
    for i, r in enumerate(routes):
        for j, (layer, (x0, y0, x1, y1), net) in enumerate(r.items):
            design.append(physical.Rect(xy=np.array([[x0, y0], [x1, y1]]),
                                        layer=[layer, "drawing"], netname=net,
                                        name=f"R{i}_{j}"))
    c = Canvas(name, plan.width)
    taps = g.tapcols if plan.blocks is not None else []
    body = {"VPB", "VNB"} & set(mod.PINS)
    if taps and body:
        raise FsError(f"{name}: its own tap columns tie the wells to VPWR/VGND: "
                      f"drop {', '.join(sorted(body))} from PINS and the schematic "
                      f"(bodies on VPWR/VGND, as the kit's tap cell)")
    if not taps and body != {"VPB", "VNB"}:
        raise FsError(f"{name}: no tap column of its own: its wells need VPB and VNB pins")
    c.frame()
    if taps:
        _tap_frame(c, [cx(k) for k in taps])
    for vi in design.virtual_instances.values():
        for e in vi.native_elements.values():
            (x0, y0), (x1, y1) = e.xy + vi.xy
            c.rect(e.layer[0], x0, y0, x1, y1)
    for r in design.rects.values():
        (x0, y0), (x1, y1) = r.xy
        c.rect(r.layer[0], x0, y0, x1, y1)
    c.pislands.extend(pislands)
    c.sd.extend(base.sd)
    c.devices.extend(devices)
    c.plan = plan
    c.sd_cols = {}
    for r in ("lo", "p", "hi"):
        for col, net in g.rows[r][0]:
            c.sd_cols.setdefault((r, net), []).append(col + plan.off[r])
    # VREF pin across the width, as every cell (or its two parts, VREF_SPLIT)
    split = getattr(mod, "VREF_SPLIT", None)
    if split:
        hg = D.SPACE["met2"] // 2
        for net, (x0, x1) in zip(split, ((0, g.vref_cut - hg), (g.vref_cut + hg, c.width))):
            c.rect("met2", x0, D.VREF_TRACK[0], x1, D.VREF_TRACK[1])
            c.pins.append((net, "met2", (x0, D.VREF_TRACK[0], x1, D.VREF_TRACK[1])))
    else:
        c.rect("met2", 0, D.VREF_TRACK[0], c.width, D.VREF_TRACK[1])
        c.pins.append(("VREF", "met2", (0, D.VREF_TRACK[0], c.width, D.VREF_TRACK[1])))
    # signal pins on li1: a source/drain strip of the net, else one of its pads
    for net, kind in mod.PINS.items():
        if kind not in ("input", "output") or (split and net in split):
            continue
        rect = _pin_rect(base, net)
        if rect is None:
            raise FsError(f"{name}: pin {net} has no li1 strip or pad")
        c.pins.append((net, "li1", rect))
    return c


def _pin_rect(base, net):
    li = [r for layer, r, n in base.items if layer == "li1" and n == net]
    lic = [r for layer, r, n in base.items if layer == "licon1" and n == net]
    # the tallest li1 strip of the net holding licons (a source/drain or a pad)
    cands = [r for r in li if any(a[0] >= r[0] and a[2] <= r[2] and a[1] >= r[1] and a[3] <= r[3]
                                  for a in lic)]
    if not cands:
        return None
    return max(cands, key=lambda r: (r[3] - r[1], -r[0]))
