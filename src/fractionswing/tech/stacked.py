"""The stacked-row template (issue 22): every length a stacked plan (cells/stacked.py)
is rendered with, in integer nanometres. Plans never see these numbers: they give x in
quarter sites (the laygo2 grid QGRID) and y as names of LEVELS.

Rows, bottom to top (the upper half is the mirror image of the lower about y = 2720):
  lo    NMOS next to the bottom VGND rail (cascodes), under the VREF met2 track;
  p     one PMOS band across the VPWR rail;
  hi    NMOS next to the top VGND rail (trees), in the same columns as the cascodes.
A source or drain sits on any quarter site; the gates between them are on the contacted
poly pitch of their length (contact_pitch) or wider. A gate reaches its pad through poly:
a pad (two licons) sits beyond its row in the channel, at one of the pad levels.
"""
import numpy as np
from laygo2.object import grid

from .sky130 import CELL_H, RULE, SITE_W
from . import dense as D
from . import template as T

QX = SITE_W // 4                  # plan x unit: a quarter site, 115 nm
QGRID = grid.OneDimGrid(name="fs_quarter_x", scope=[0, QX], elements=[0])
MARGIN = 5                        # every different-net spacing this far over its minimum


def qx(k):
    """x (nm) of quarter site k, read from the laygo2 grid."""
    return int(np.asarray(QGRID[k]).ravel()[0])


def mirror(y):
    return CELL_H - y


# ---- devices ----------------------------------------------------------------------
N_DIFF = (D.N_DIFF_Y0, D.N_DIFF_Y0 + 590)        # lower NMOS row (W 0.59 only)
SD_HW = D.SD_HW                                  # diffusion beyond a source/drain centre
ENDCAP = RULE["poly.endcap"]
LICON = RULE["licon.size"]
LICON_PITCH = D.LICON_PITCH
MCON, MCON_PITCH, VIA, VIA_PITCH = T.MCON, T.MCON_PITCH, T.VIA, T.VIA_PITCH


def contact_pitch(l):
    """Least source/drain spacing around a gate of length l: licon.11 on both sides,
    MARGIN over it."""
    return l + LICON + 2 * (RULE["licon.gate_space"] + MARGIN)


licons = D.licons
p_diff = D.p_diff

# ---- levels: y points (lower half) ---------------------------------------------------
# "lo:NAME" is the level, "hi:NAME" its mirror image; "p" is the PMOS row's centre.
# Pads: two licons stacked ("V") around the level, or side by side ("H").
LEVELS = {
    "n": 595,        # an NMOS source/drain strip's centre (li1 260..930)
    "vref": 690,     # the VREF met2 track's centre
    "vp": 800,       # a pad in a gap of the NMOS row, on the VREF track, its poly up to cv
    "cv": 1100,      # a via pair beside a c pad, clear of met1 across the channel
    "c": 1340,       # pad just beyond a gate of the NMOS row (licon.14 from its diffusion)
    "m": 1440,       # pad beyond the row clear of its source/drain strips by li1 spacing
    "ph": 1995,      # H pad just under the PMOS row (licon.9 + psdm.5a from its diffusion)
    "k": 1935,       # cuts side by side or met1 across the channel above a c pad
    "r": 2100,       # li1 along the channel under the PMOS row, clear of its strips and of m pads
    "pb": 2165,      # poly bar joining PMOS fingers, poly.diff_space under their diffusion
    "pv": 1825,      # V pad under the PMOS row, its poly reaching a bar (licon.9 + psdm.5a)
    "mp": 1510,      # two cuts stacked on an m pad (met1 clear of a strap over the NMOS row)
    "s1": 535,       # met2 strap over the NMOS row, next to the rail (via pair side by side)
    "s2": 940,       # met2 strap over the NMOS row, inner, m1.2/m2.2 from s1
}
P_LEVEL = D.P_CENTER
VREF_TRACK = D.VREF_TRACK       # met2, across the cell: the VREF pin

# ---- shapes around a point -------------------------------------------------------------
LI_HW = 85
M1_HW = 145                       # met1 over a pair of mcons (0.06 beyond them sideways)
M2_HW = 130
POLY_W = 150
SPACE = {k: v + MARGIN for k, v in D.SPACE.items()}      # li1, met1, met2, poly
POLY_DIFF = RULE["poly.diff_space"] + MARGIN             # poly that is no gate, to diffusion
PAD_LICON_DIFF = RULE["licon.poly_to_diff"] + MARGIN     # licon.14
PAD_LICON_PDIFF = RULE["licon.poly_to_pdiff"] + MARGIN   # the same to P diffusion
DIFF_SPACE = RULE["diff.space"]
# Half the spacing kept from the cell's left and right edges, so that any neighbour abuts.
EDGE = {"li1": 90, "met1": 75, "met2": 75, "poly": 110, "diff": 135, "npc": 135}
LICON_POLY_ENCL = RULE["licon.poly_encl"]                # 0.05 beyond the licons
LICON_POLY_ENCL_1D = RULE["licon.poly_encl_1d"]          # 0.08 on one pair of sides
LI_ENCL_1D = RULE["li.licon_encl_1d"]
M1_MCON = (RULE["m1.mcon_encl"], RULE["m1.mcon_encl_1d"])  # met1 beyond mcons: 0.03, 0.06 one way
VIA_ENCL = (RULE["m1.via_encl"], RULE["m1.via_encl_1d"])   # met1 and met2 beyond vias (m2 alike)
NPC_ENCL = RULE["npc.licon_encl"]
NPC_SPACE = 270                   # npc.2: npc shapes closer than this are drawn as one
