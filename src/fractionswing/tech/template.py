"""The double-height column template.

A cell is a row of columns on the hd li1 track grid, x_k = 230 + 460 k. Each column
holds, from bottom to top: the lower NMOS row, the lower gate-pad row, the lower
channel, the PMOS row (centred on the VPWR rail), the upper channel, the upper pad
row and the upper NMOS row. Sources, drains and gates all sit on columns: a gate
spans two columns of source/drain pitch (920 nm), which is what leaves room for a
gate pad with two contacts stacked vertically and for li1 column wires beside it.

Numbers are nanometres for the lower half; the upper half is the mirror image about
y = 2720 (see `mirror`). Every spacing below is at or above the sky130 minimum; the
comments name the rule that sets each value.
"""
from .sky130 import CELL_H, HALF_H, SITE_W

X0 = 230                      # first li1 track (tracks.info: li1 X 0.23 0.46)


def col_x(k):
    return X0 + SITE_W * k


def mirror(y):
    return CELL_H - y


# Rails (met1 0.48 wide, kit-compatible li1 VGND rail 0.17 wide)
RAIL_M1_HW = 240
RAIL_LI_HW = 85

# Lower NMOS row: bottom of diffusion fixed, W grows upward to N_W_MAX.
N_DIFF_Y0 = 300               # li1 strip bottom 260 >= VGND li1 rail top 85 + 170 (li.3)
N_W_MAX = 590                 # top 890 keeps nsdm (to 1015, as the kit's) enclosing by 125
N_LANDING_MCON = (415, 760)   # two mcons on a drain/source strip; met1 385..960 (m1.2 to rail)
N_LANDING_M1 = (385, 975)

# Gate pad row: two poly licons stacked vertically.
PAD_LICON = (1195, 1535)      # bottoms; 1195 - 890 = 305 >= licon.14 190
PAD_POLY = (1145, 1755)
PAD_POLY_HW = 165             # licon 170 + 2 * 80 (licon.8a) -> 330
PAD_LI = (1115, 1785)         # li.5: 80 beyond the licons; 170 above a landing strip (945)
PAD_MCON = (1150, 1510)
PAD_M1 = (1120, 1710)         # 145 above the NMOS landing (m1.2)
NPC = (1095, 1805)            # licon.6 and npc.1; spacing to diffusion licons >= 90 (licon.4)

# Lower channel: one met1 track plus li1 wiring.
TRACK_M1 = (1860, 2120)       # 150 above pad met1; 260 tall holds a via pair across it
CHAN_LI = (1940, None)        # li1 must stay 170 above pad li1

# PMOS row, centred on the VPWR rail; sources reach the rail through a met1 tab.
P_CENTER = 2720
P_W_MAX = 1200
TAB_M1_Y0 = 2260              # 140 above the channel track
TAB_MCON = (2290, 2650)

# hvtp for pfet_01v8_hvt: the kit's band over the PMOS region; 180 beyond any hvt
# gate (Magic grows pfethvt by 180 into hvtp) and 180 clear of standard-Vt islands.
HVTP_Y = (1250, CELL_H - 1250)
HVTP_MARGIN = 180
HVTP_MIN = 380

# Implants and wells, kit-compatible at the cell edge (tapvpwrvgnd_1 beside us).
NWELL = (1305, CELL_H - 1305)
NWELL_X_EXT = 190
NSDM_TOP = 1015
PSDM = (1355, CELL_H - 1355)

# Contacts and cuts
LICON = 170
LICON_PITCH = 340
MCON = 170
MCON_PITCH = 360              # 170 + ct.2 190
VIA = 150
VIA_PITCH = 320               # 150 + via.2 170
