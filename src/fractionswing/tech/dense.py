"""The dense double-height template: every shape the generator (cells/generator.py)
may draw, in integer nanometres, drawn for the lower half and mirrored about
y = 2720 for the upper half. Cell modules never see these numbers.

Columns sit on the hd li1 track grid, x_k = 230 + 460 k (laygo2 routing grid "li1").
Columns 0 and W-1 hold no device (diffusion and poly keep clear of the cell edge so
that any neighbour abuts); they may carry wires.

Rows (bottom to top):
  lower NMOS row     sources/drains on columns, a gate between two columns
                     (0.92 um apart: the gate's two-contact pad sits on its own column
                     and pads of different nets must be two columns apart, poly.2);
  lower band         gate pads (two licons stacked), NMOS and PMOS alike; above them
                     met1 track T1 and below it met2 trunk L2 (channel of the router);
  PMOS row           centred on VPWR; gates on the 0.46 um site pitch between
                     source/drain columns. The fingers of one device run down (or up)
                     to a single pad on one of the device's own columns, joined by a
                     poly bar under the pad top; that column's source/drain then leaves
                     only on the other side;
  upper band, upper NMOS row: the mirror images.

A net reaches a trunk through a junction on its column, each with two cuts:
  N  (NMOS source/drain below): li1 up, two mcons, met1 up to T1 or two vias to L2;
  G  (gate pad):                the pad's two mcons, met1 to T1 or two vias to L2;
  P  (PMOS source/drain above, or a riser through the PMOS row): li1 down, two mcons.
"""
from .sky130 import CELL_H, SITE_W
from . import template as T

X0 = T.X0


def col_x(k):
    return X0 + SITE_W * k


def mirror(y):
    return CELL_H - y


# ---- rows ---------------------------------------------------------------------
N_DIFF_Y0 = T.N_DIFF_Y0          # lower NMOS diffusion bottom
N_W = (590, T.N_W_MAX)           # NMOS finger width: two licons need 590, the row holds 590
P_W = (590, T.P_W_MAX)           # PMOS finger width
L_RANGE = (150, 600)
L_HALF_PITCH_MAX = 175           # a gate between columns 0.46 apart: licon.11 both sides
P_CENTER = T.P_CENTER
SD_HW = 145                      # diffusion beyond a source/drain column centre
LICON, LICON_PITCH = T.LICON, T.LICON_PITCH
ENDCAP = 130                     # poly.8

# ---- pads -------------------------------------------------------------------------
PAD_POLY, PAD_POLY_HW = T.PAD_POLY, T.PAD_POLY_HW
PAD_LICON, PAD_LI, PAD_MCON, PAD_M1, NPC = T.PAD_LICON, T.PAD_LI, T.PAD_MCON, T.PAD_M1, T.NPC
BAR = (PAD_POLY[1] - 150, PAD_POLY[1])   # poly bar joining PMOS fingers to their pad
PAD_MIN_COLS = 2                 # pads of different nets in one band: 0.92 apart

# ---- channel ------------------------------------------------------------------------
T1 = T.TRACK_M1                  # met1 track (1.86..2.12)
L2 = (1290, 1480)                # met2 trunk
NJ_MCON = 970                    # N junction: mcons 970, 1330; li1 up to 1500
NJ_LI_TOP = 1500
PJ_MCON = 1700                   # P junction: mcons 1700, 2060; li1 down from the strip
VIA_Y = 1160                     # two vias 1160, 1480 (met1/met2 1075..1715)
TAB_MCON = T.TAB_MCON[0]         # VPWR tab: mcons 2290, 2650 into the rail

# Trunks of the channel router: (layer, (y0, y1)) in the lower channel's coordinates
# (mirrored for the upper channel). L3 and U1/U2 are reached by a met2 column from the
# junction's via pair; U1/U2 run over the upper NMOS row (the lower one carries VREF).
TRUNKS = {"T1": ("met1", T1), "L2": ("met2", L2), "L3": ("met2", (1900, 2090)),
          "U1": ("met2", (785, 925)), "U2": ("met2", (385, 525))}
TRUNK_CHANNELS = {"T1": ("lo", "hi"), "L2": ("lo", "hi"), "L3": ("lo", "hi"),
                  "U1": ("hi",), "U2": ("hi",)}
TRUNK_COST = {"T1": 0, "L2": 1, "L3": 2, "U1": 2, "U2": 3}

LANDING_MCON = T.N_LANDING_MCON[0]   # output pins: met1 over two mcons on the strip

# ---- VREF ---------------------------------------------------------------------------
VREF_TRACK = (535, 845)
VREF_VIA_Y = 470
VREF_M1_Y0 = T.N_LANDING_M1[0]

# ---- well taps (block mode, cells too wide to rely on the taps beside them) ------------
# A tap column is a block of three columns (its two edge columns shared with the blocks
# beside it, which hold no device there): p-taps into both outer VGND rails, an n-tap
# into the VPWR rail, implants swapped over TAP_SDM_HW either side of the column, drawn
# as the kit's tap cell sets them (psdm 0.38 below the PMOS band's psdm, nsdm 0.38 above
# the NMOS band's nsdm). Two licons side by side on each p-tap, two stacked on the n-tap.
from .sky130 import RULE as _RULE
TAP_COLS = 3
# LU.2/LU.3 distance less the margin the abutment arrays keep (flows/arrays.MAX_RUN / 2:
# any point within 12 um of a tap): a cell needs no tap of its own when every diffusion
# lies within TAP_REACH of both its edges (two copies abutted between taps then pass), a
# tapped cell has every diffusion within TAP_REACH of one of its own tap columns.
TAP_REACH = _RULE["lu.tap_dist"] - 3000
PTAP_Y = (320, 730)               # licons 440..610: tap 0.12 beyond them (licon.7)
PTAP_LICON_Y = 440
PTAP_HW = 255                     # two licons side by side, 0.17 apart
PTAP_LI_TOP = 690                 # li1 0.08 beyond the licons (li.5)
PTAP_PSDM = (190, 975)            # as the kit's tap: 0.38 below the PMOS band's psdm
NTAP_Y = (1525, CELL_H - 1525)    # one n-tap through the PMOS row, across VPWR
NTAP_HW = 85
NTAP_LICON_Y = (1645, 2110)       # licon.7: 0.12 beyond them at the tap's ends
NTAP_LI = (1565, CELL_H - 1565)
NTAP_NSDM = (1395, CELL_H - 1395)  # 0.38 above the NMOS band's nsdm (1015)
TAP_SDM_HW = 460                  # implants swapped over two columns' width
PSDM_CUT = (T.PSDM[0], T.PSDM[1])  # the PMOS band's psdm, cut over the tap column
NSDM_CUT = (190, T.NSDM_TOP)     # the NMOS band's nsdm above the rail's (kit: -0.19..0.19)

# ---- checks the router applies between nets (nm, same layer) ---------------------
SPACE = {"li1": 170, "met1": 140, "met2": 140, "poly": 210}


def licons(y0, w):
    """Bottoms of the licons on a source/drain of width w starting at y0."""
    n = 1 + max(0, (w - 80 - LICON) // LICON_PITCH)
    span = LICON + (n - 1) * LICON_PITCH
    first = 5 * round((y0 + (w - span) / 2) / 5)
    return [first + i * LICON_PITCH for i in range(n)]


def p_diff(w):
    y0 = 5 * round((P_CENTER - w / 2) / 5)
    return y0, y0 + w


def n_strip(w):
    """li1 strip (y0, y1) of a lower-row NMOS source/drain of width w."""
    ls = licons(N_DIFF_Y0, w)
    return ls[0] - 80, ls[-1] + LICON + 80


def p_strip(w):
    y0, _ = p_diff(w)
    ls = licons(y0, w)
    return ls[0] - 80, ls[-1] + LICON + 80
