"""dsl_xor2_x1: two DSL load stages (A at columns 1-9, B at 11-19) and a six-NMOS
differential XOR tree; X = A ^ B.

Upper NMOS row:
  m1 | qa | X | qa_n | m2 | qa | X_N | qa_n | m1      (columns 1..9, top of the tree)
  m1 | qb | VGND | qb_n | m2                         (columns 11..15, bottom)
Gate signals: qa (column 3) on li1 to pad 2 and from there on met2 to pad 6; qa_n (column 7)
on li1 to pad 8 and on the upper met1 track to pad 4; qb (13) on li1 to pad 12;
qb_n (17) on met2 to pad 14. The tree's inner nodes: m1 (1, 9, 11) on met2 low over
the NMOS row plus li1 from 9 to 11; m2 (5, 15) on met2 high over the NMOS row.
"""
from ..tech import template as T
from .canvas import Canvas
from .dsl_common import vref_track, load_stage, nmos_source_to_rail

FUNCTION = "X = A ^ B"
DESCRIPTION = ("DSL XOR2: load stages on A/A_N and B/B_N and a differential NMOS tree "
               "with open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "X": "output",
        "X_N": "output", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}
NCOLS = 21
PADROW_VIA = 1165             # via pair on a pad's met1, 140 below the upper track


def pad_via(c, k):
    c.pad_m1(k, half="hi")
    c.via2x(k, PADROW_VIA, half="hi")


def column_via(c, k):
    """A gate signal rising on its li1 column: two mcons and two vias in the pad row."""
    c.mcon2(k, T.PAD_MCON[0], half="hi")
    c.via2x(k, PADROW_VIA, half="hi")


def draw(sz):
    c = Canvas("dsl_xor2_x1", NCOLS)
    c.frame()
    vref_track(c)
    load_stage(c, 0, "A", "A_N", "qa", "qa_n", sz)
    load_stage(c, 10, "B", "B_N", "qb", "qb_n", sz)
    tree = sz["tree_n"]
    t1 = c.island("n", 1, ["m1", "qa", "X", "qa_n", "m2", "qa", "X_N", "qa_n", "m1"], tree,
                  half="hi", prefix="MT")
    t2 = c.island("n", 11, ["m1", "qb", "VGND", "qb_n", "m2"], tree, half="hi", prefix="MB")
    nmos_source_to_rail(c, 13, t2[13], "hi")

    c.li_link(3, 2, 1300, 1470, half="hi")           # qa -> pad 2
    c.li_link(7, 8, 1300, 1470, half="hi")           # qa_n -> pad 8
    c.li_link(13, 12, 1300, 1470, half="hi")         # qb -> pad 12
    pad_via(c, 2)                                    # qa -> pad 2 -> met2 -> pad 6
    pad_via(c, 6)
    c.m2_h(c.x(2), c.x(6), 1290, 1480, half="hi")
    c.li_col(7, 1700, T.PAD_LI[1], half="hi")        # qa_n -> upper track -> pad 4
    c.mcon2(7, 1700, half="hi")
    c.m1_h(4, 7, *T.TRACK_M1, half="hi")
    c.pad_m1(4, half="hi")
    c.m1_col(4, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10, half="hi")
    column_via(c, 17)                                # qb_n -> met2 -> pad 14
    pad_via(c, 14)
    c.m2_h(c.x(14), c.x(17), 1290, 1480, half="hi")

    # m1: columns 1 and 9 on met2 low, 9 to 11 on li1
    for k in (1, 9):
        c.landing(k, half="hi")
        c.via2h(k, 440, half="hi")
    c.m2_h(c.x(1), c.x(9), 385, 525, half="hi")
    c.li_link(9, 11, 480, 650, half="hi")
    # m2: columns 5 and 15 on met2 high
    c.landing(5, half="hi")
    c.via2h(5, 720, half="hi", dx=-175)
    c.landing(15, half="hi")
    c.via2h(15, 720, half="hi", dx=175)
    c.m2_h(c.x(5), c.x(15), 785, 925, half="hi")

    for k in (3, 7):                                 # met1 on the outputs for pin access
        c.landing(k, half="hi")
    c.pin("X", "li1", 3, *t1[3])
    c.pin("X_N", "li1", 7, *t1[7])
    return c
