"""Pieces shared by the DSL cells: the VREF track and the load stage.

Load stage at column offset o (columns o+1 .. o+9):
  PMOS         VPWR | A_N | q | A_N | VPWR | A | q_n | A | VPWR  (two fingers per load;
               the fingers' gates joined by a poly strap, one lower pad each at o+4, o+6)
  lower NMOS   A | VREF | q             q_n | VREF | A_N          (cascodes)
q/q_n are li1 columns at o+3 / o+7 from the cascode drains through the PMOS drains
and on up to the upper pad row, where trees pick them up. A reaches its PMOS gate
(pad o+6) on the lower channel track, A_N (pad o+4) on met2.
"""
from ..tech import template as T

VREF_TRACK = (535, 845)       # met2 0.31 tall, centred on the hd met2 track at y = 0.69; holds a via2 (M2M3_PR_R)


def vref_track(c):
    c.m2_h(0, c.width, *VREF_TRACK)
    c.pin("VREF", "met2", rect=(0, VREF_TRACK[0], c.width, VREF_TRACK[1]))


def vref_gate(c, k):
    """A VREF gate pad in the lower pad row, down to the VREF met2 track."""
    c.pad_m1(k)
    c.m1_col(k, T.N_LANDING_M1[0], T.PAD_M1[1])
    c.via2x(k, 470)


def pmos_source_tab(c, k, strip):
    """A PMOS source joined to the VPWR rail through a met1 tab and two mcons."""
    c.li_col(k, T.TAB_MCON[0], strip[0] + 10)
    c.mcon2(k, T.TAB_MCON[0])


def nmos_source_to_rail(c, k, strip, half):
    """An NMOS source strip run on li1 into its VGND rail."""
    if half == "lo":
        c.li_col(k, 0, strip[0] + 10)
    else:
        c.li_col(k, 0, T.mirror(strip[1]) + 10, half="hi")


def load_stage(c, o, a, a_n, q, q_n, sz):
    """Draw one load stage; returns the li1 strips of its devices by column."""
    casc, load = sz["casc_n"], sz["load_p"]
    na = c.island("n", o + 1, [a, "VREF", q], casc, prefix=f"MC{a}_")
    nb = c.island("n", o + 7, [q_n, "VREF", a_n], casc, prefix=f"MC{a_n}_")
    p = c.island("p", o + 1, ["VPWR", a_n, q, a_n, "VPWR", a, q_n, a, "VPWR"], load,
                 pads=["strap", "lo", "lo", "strap"], prefix=f"MP{a}_", nf=2)
    c.poly_strap(o + 2, o + 4)
    c.poly_strap(o + 6, o + 8)
    vref_gate(c, o + 2)
    vref_gate(c, o + 8)
    for k in (o + 1, o + 5, o + 9):
        pmos_source_tab(c, k, p[k])
    for k, n in ((o + 3, na), (o + 7, nb)):
        c.li_col(k, n[k][1] - 10, p[k][0] + 10)               # cascode drain -> PMOS drain
        c.li_col(k, T.PAD_LI[0], T.mirror(p[k][1]) + 10, half="hi")   # on up to the upper pads
    # a: cascode source -> lower track -> PMOS gate pad
    c.landing(o + 1)
    c.m1_col(o + 1, T.N_LANDING_M1[0], T.TRACK_M1[1])
    c.m1_h(o + 1, o + 6, *T.TRACK_M1)
    c.pad_m1(o + 6)
    c.m1_col(o + 6, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10)
    # a_n: cascode source -> met2 -> PMOS gate pad
    c.landing(o + 9)
    c.m1_col(o + 9, T.N_LANDING_M1[0], T.PAD_M1[1])
    c.via2x(o + 9, 1160)
    c.pad_m1(o + 4)
    c.via2x(o + 4, 1160)
    c.m2_h(c.x(o + 4), c.x(o + 9), 1290, 1480)
    c.pin(a, "li1", o + 1, *na[o + 1])
    c.pin(a_n, "li1", o + 9, *nb[o + 9])
    return {**na, **nb}, p
