"""vref_gen: makes VREF from VPWR (docs/design.md section 4). A divider RA/RB sets node
M near VDD/2; a diode-connected replica MR of the load-stage cascode (casc_n, body on
VGND) sits on M and is fed from VPWR by R1, so VREF = M + Vgs(casc): the cascodes of the
load stages it feeds hold their reduced-swing high near M in every corner. CD, an NMOS
gate capacitor, decouples VREF.

Netlist (xschem/vref_gen.sch, spice/bias.spice):
  R1  VPWR - VREF    res_xhigh_po_0p35, l = r1_l
  RA  VPWR - M       res_xhigh_po_0p35, l = ra_l
  RB  M    - VGND    res_xhigh_po_0p35, l = rb_l
  MR  D VREF, G VREF, S M, B VGND         casc_n
  CD  D VGND, G VREF, S VGND, B VGND      nfet_01v8 W = cd_w, L = cd_l
Resistor bodies on VGND: the cell has no nwell, and its own substrate tap ties the pwell
to VGND (so it has no VNB pin, like the kit's tap cells, and needs no tap beside it:
a placer must not cut it with a tap column; it is wider than the 14 um tap pitch).

Arrangement, left to right: the resistor block (one snake VREF -R1- VPWR -RA- M -RB-
VGND on the rows of tech/passives.py), the MOS capacitor (its gate tab right of it),
then three columns: MR in the upper NMOS row (source M, gate pad, drain VREF) and a
substrate tap in the lower row. VREF leaves on the library's met2 VREF track (the
resistor's VREF head, the capacitor's gate tab and MR's gate/drain all drop onto it),
VPWR is the middle rail (met1 from the R1/RA joint), M runs on met1 from the RA/RB
joint to MR's source over the upper part of the cell, VGND is the end of the snake
run on li1 into the upper rail.
"""
from ..errors import FsError
from ..tech import passives as P
from ..tech import template as T
from ..tech.sky130 import CELL_H, MODELS, SITE_W
from .canvas import Canvas, Device
from .dsl_common import VREF_TRACK, vref_track

FUNCTION = None
DESCRIPTION = ("VREF generator: resistor divider plus a diode-connected cascode replica, "
               "with an NMOS decoupling capacitor; drives the met2 VREF track.")
PINS = {"VREF": "bias", "VPWR": "power", "VGND": "ground"}   # pwell tied to VGND by its own tap

# resistors along the snake: (name, size key, node it starts at, node it ends at)
CHAIN = [("R1", "r1_l", "VREF", "VPWR"), ("RA", "ra_l", "VPWR", "M"), ("RB", "rb_l", "M", "VGND")]
REPLICA = ("MR", "VREF", "VREF", "M", "casc_n")      # name, drain, gate, source, size key
CAP = ("CD", "VREF", "VGND", "cd_w", "cd_l")        # name, gate, source/drain, size keys
NFET_COLS = 3                                        # MR: source, gate, drain columns


def _um(v):
    return int(round(float(v) * 1000))


def chain(sz):
    g = sz["vref_gen"]
    return [(n, _um(g[k]), a, b) for n, k, a, b in CHAIN]


def plan(sz):
    """x positions: (ncols, resistor span and segment counts, capacitor x0, first
    replica column)."""
    span, counts = P.plan_resistors([(n, l) for n, l, *_ in chain(sz)])
    cap_x0 = P.EDGE + span + P.RES_TO_DEV
    cap_x1 = cap_x0 + P.moscap_width(_um(sz["vref_gen"]["cd_w"]))
    k0 = 1
    while T.col_x(k0) - P.TAP_HW < cap_x1 + P.DEV_SPACE:
        k0 += 1
    ncols = k0 + NFET_COLS + 1
    return ncols, (span, counts), cap_x0, k0


def draw(sz):
    ncols, (span, counts), cap_x0, k0 = plan(sz)
    c = Canvas("vref_gen", ncols)
    P.bias_frame(c)
    vref_track(c)
    # resistor snake
    nodes, _ = P.draw_resistors(c, P.EDGE, chain(sz), span, counts)
    # MOS capacitor
    name, gate, sd, kw, kl = CAP
    w, l = _um(sz["vref_gen"][kw]), _um(sz["vref_gen"][kl])
    tab = P.draw_moscap(c, cap_x0, w, l)
    c.devices.append(Device(name, "n", sd, gate, sd, w, l, MODELS["n"]))
    # replica in the upper NMOS row: source k0, gate k0+1, drain k0+2
    rname, d, g, s, key = REPLICA
    c.island("n", k0, [s, g, d], sz[key], half="hi", prefix=rname)
    xa, xb = T.col_x(k0) - P.TAP_HW, T.col_x(k0 + 2) + P.TAP_HW
    c.rect("nsdm", xa - P.SDM, T.mirror(T.N_DIFF_Y0 + sz[key]["w"]) - P.SDM,
           xb + P.SDM, CELL_H + P.NSDM_EXT)
    P.draw_ptap(c, T.col_x(k0 + 1))

    # VREF: resistor head, capacitor tab and MR gate/drain onto the met2 track
    m = P.head_term(c, nodes["VREF"])
    v = P.via_pair(c, (m[0] + m[2]) // 2, *VREF_TRACK)
    c.rect("met1", m[0], v[1], m[2], m[3])
    tx0, ty0, tx1, _ = tab
    for b in (ty0 + P.LICON // 2, ty0 + P.LICON // 2 + T.MCON_PITCH):
        c.rect("mcon", tx0, b, tx1, b + T.MCON)
    v = P.via_pair(c, (tx0 + tx1) // 2, *VREF_TRACK)
    c.rect("met1", tx0 - P.M1_ENC, v[1], tx1 + P.M1_ENC,
           ty0 + P.LICON // 2 + T.MCON_PITCH + T.MCON + P.M1_ENC_1D)
    c.pad_m1(k0 + 1, "hi")
    c.landing(k0 + 2, "hi")
    c.landing(k0, "hi")
    pad = c.yy("hi", *T.PAD_M1)
    land = c.yy("hi", *T.N_LANDING_M1)
    c.rect("met1", T.col_x(k0 + 1) - P.COL_M1_HW, pad[0], T.col_x(k0 + 2) + P.COL_M1_HW, pad[1])
    c.rect("met1", T.col_x(k0 + 2) - P.COL_M1_HW, pad[0], T.col_x(k0 + 2) + P.COL_M1_HW, land[1])
    yb = pad[0] - T.VIA_PITCH // 4 - T.VIA
    yb -= yb % 5
    c.via2x(k0 + 2, yb)
    c.m2_col(k0 + 2, VREF_TRACK[0], yb + T.VIA_PITCH + T.VIA)

    # VPWR: the R1/RA joint up (or down) to the middle rail
    m = P.head_term(c, nodes["VPWR"])
    mid = CELL_H // 2
    c.rect("met1", m[0], min(m[1], mid), m[2], max(m[3], mid))

    # M: the RA/RB joint to MR's source landing, on met1 over the upper half
    hd = nodes["M"]
    if hd[1] < mid:
        raise FsError("vref_gen: the M joint fell below the VPWR rail; its met1 would cross it")
    m = P.head_term(c, hd)
    band = (land[0], land[0] + (T.PAD_M1[1] - T.PAD_M1[0]) // 2)
    c.rect("met1", m[0], min(m[1], band[0]), m[2], max(m[3], band[1]))
    c.rect("met1", m[0], band[0], T.col_x(k0) + P.COL_M1_HW, band[1])

    # VGND: the end of the snake on li1 into the upper rail
    hx0, hy0, hx1, _, row = nodes["VGND"]
    if row != max(r for r, *_ in P.pack([(n, l) for n, l, *_ in chain(sz)], span, counts)):
        raise FsError("vref_gen: the snake does not end in its top row")
    c.rect("li1", hx0, hy0, hx1, CELL_H)
    if c.width % SITE_W:
        raise FsError("vref_gen: width is not a whole number of sites")
    return c
