"""dsl_buf_x1: one DSL load stage on A/A_N and an NMOS pair tree; X = A.

Column plan (c1..c9, 11 sites):
  upper NMOS   X | qa_n | VGND | qa | X_N              (tree, pads in the upper row)
  PMOS              qa | A_N | VPWR | A | qa_n          (cross-coupled loads, lower pads)
  lower NMOS   A | VREF | qa           qa_n | VREF | A_N (cascodes)
qa/qa_n are li1 columns from cascode drain through the PMOS drain; A reaches its
PMOS gate on the lower channel track, A_N on met2, qa_n the tree on the upper track.
"""
from ..tech import template as T
from .canvas import Canvas

FUNCTION = "X = A"
DESCRIPTION = "DSL buffer: one load stage on the reduced-swing pair A/A_N and an NMOS pair tree with open-drain outputs X/X_N."
PINS = {"A": "input", "A_N": "input", "X": "output", "X_N": "output",
        "VREF": "bias", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
NCOLS = 11
VREF_TRACK = (560, 820)       # met2, centred on the hd met2 track at y = 0.69


def vref_track(c):
    c.m2_h(0, c.width, *VREF_TRACK)
    c.pin("VREF", "met2", rect=(0, VREF_TRACK[0], c.width, VREF_TRACK[1]))


def vref_gate(c, k):
    """A VREF gate pad in the lower pad row down to the VREF met2 track."""
    c.pad_m1(k)
    c.m1_col(k, T.N_LANDING_M1[0], T.PAD_M1[1])
    c.via2x(k, 470)


def pmos_source_tab(c, k, strip):
    """A PMOS source joined to the VPWR rail through a met1 tab and two mcons."""
    c.li_col(k, T.TAB_MCON[0], strip[0] + 10)
    c.mcon2(k, T.TAB_MCON[0])


def draw(sz):
    c = Canvas("dsl_buf_x1", NCOLS)
    c.frame()
    casc, load, tree = sz["casc_n"], sz["load_p"], sz["tree_n"]
    na = c.island("n", 1, ["A", "VREF", "qa"], casc, prefix="MNA")
    nb = c.island("n", 7, ["qa_n", "VREF", "A_N"], casc, prefix="MNB")
    p = c.island("p", 3, ["qa", "A_N", "VPWR", "A", "qa_n"], load, pads=["lo", "lo"], prefix="MP")
    t = c.island("n", 1, ["X", "qa_n", "VGND", "qa", "X_N"], tree, half="hi", prefix="MT")

    vref_track(c)
    vref_gate(c, 2)
    vref_gate(c, 8)
    pmos_source_tab(c, 5, p[5])
    c.li_col(3, 0, 300, half="hi")                       # tree source to upper VGND rail

    # qa, qa_n: li1 columns from the cascode drains through the PMOS drains
    for k in (3, 7):
        c.li_col(k, na.get(k, nb.get(k))[1] - 10, p[k][0] + 10)
    c.li_col(3, T.PAD_LI[0], T.mirror(p[3][1]) + 10, half="hi")
    c.li_link(3, 4, 1300, 1470, half="hi")               # qa -> tree gate pad
    c.li_col(7, 1700, T.mirror(p[7][1]) + 10, half="hi")
    c.mcon2(7, 1700, half="hi")                          # qa_n -> upper track
    c.m1_h(2, 7, *T.TRACK_M1, half="hi")
    c.pad_m1(2, half="hi")
    c.m1_col(2, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10, half="hi")

    # A: cascode source -> lower track -> PMOS gate pad at c6
    c.landing(1)
    c.m1_col(1, T.N_LANDING_M1[0], T.TRACK_M1[1])
    c.m1_h(1, 6, *T.TRACK_M1)
    c.pad_m1(6)
    c.m1_col(6, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10)

    # A_N: cascode source at c9 -> met2 -> PMOS gate pad at c4
    c.landing(9)
    c.m1_col(9, T.N_LANDING_M1[0], T.PAD_M1[1])
    c.via2x(9, 1145)
    c.pad_m1(4)
    c.via2x(4, 1145)
    c.m2_h(c.x(4), c.x(9), 1290, 1480)

    c.pin("A", "li1", 1, *na[1])
    c.pin("A_N", "li1", 9, *nb[9])
    c.pin("X", "li1", 1, *t[1], half="lo")
    c.pin("X_N", "li1", 5, *t[5], half="lo")
    return c
