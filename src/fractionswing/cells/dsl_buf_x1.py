"""dsl_buf_x1: one DSL load stage on A/A_N and an NMOS pair tree; X = A.

Upper NMOS row (tree): X | qa_n | VGND | qa | X_N at columns 1..5. qa (column 3)
reaches its pad on li1; qa_n (column 7) comes over on the upper met1 track.
"""
from ..tech import template as T
from .canvas import Canvas
from .dsl_common import vref_track, load_stage, nmos_source_to_rail

FUNCTION = "X = A"
DESCRIPTION = ("DSL buffer: one load stage on the reduced-swing pair A/A_N and an NMOS "
               "pair tree with open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "X": "output", "X_N": "output",
        "VREF": "bias", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
NCOLS = 11


def draw(sz):
    c = Canvas("dsl_buf_x1", NCOLS)
    c.frame()
    vref_track(c)
    load_stage(c, 0, "A", "A_N", "qa", "qa_n", sz)
    t = c.island("n", 1, ["X", "qa_n", "VGND", "qa", "X_N"], sz["tree_n"], half="hi", prefix="MT")
    nmos_source_to_rail(c, 3, t[3], "hi")
    c.li_link(3, 4, 1300, 1470, half="hi")               # qa -> tree pad
    c.li_col(7, 1700, T.PAD_LI[1], half="hi")
    c.mcon2(7, 1700, half="hi")                          # qa_n -> upper track -> tree pad
    c.m1_h(2, 7, *T.TRACK_M1, half="hi")
    c.pad_m1(2, half="hi")
    c.m1_col(2, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10, half="hi")
    for k in (1, 5):                                     # met1 on the outputs for pin access
        c.landing(k, half="hi")
    c.pin("X", "li1", 1, *t[1])
    c.pin("X_N", "li1", 5, *t[5])
    return c
