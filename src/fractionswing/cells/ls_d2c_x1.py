"""ls_d2c_x1: level shifter from a DSL pair A/A_N back to full-swing CMOS: a load
stage rebuilds qa/qa_n and a static inverter on qa_n drives X = A.

  upper NMOS                          VGND | qa_n | X            (inverter NMOS)
  PMOS         (load stage)                          X | qa_n | VPWR  (inverter PMOS)
qa_n (column 7) rises on li1 to the upper channel and runs on the upper met1 track
to both inverter pads (upper row, columns 8 and 10); X is the li1 column 9.
"""
from ..tech import template as T
from .canvas import Canvas
from .dsl_common import vref_track, load_stage, pmos_source_tab, nmos_source_to_rail

FUNCTION = "X = A"
DESCRIPTION = ("Level shifter DSL to CMOS: a load stage on A/A_N and a static inverter "
               "give the full-swing output X.")
PINS = {"A": "input", "A_N": "input", "X": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
NCOLS = 13


def draw(sz):
    c = Canvas("ls_d2c_x1", NCOLS)
    c.frame()
    vref_track(c)
    load_stage(c, 0, "A", "A_N", "qa", "qa_n", sz)
    n = c.island("n", 7, ["VGND", "qa_n", "X"], sz["drv_n"], half="hi", prefix="MNI")
    p = c.island("p", 9, ["X", "qa_n", "VPWR"], sz["drv_p"], pads=["hi"], prefix="MPI")
    nmos_source_to_rail(c, 7, n[7], "hi")
    pmos_source_tab(c, 11, p[11])
    c.li_col(9, T.mirror(n[9][0]) - 10, T.mirror(p[9][1]) + 10, half="hi")   # X
    c.mcon2(7, 1700, half="hi")
    c.m1_h(7, 10, *T.TRACK_M1, half="hi")
    for k in (8, 10):
        c.pad_m1(k, half="hi")
        c.m1_col(k, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10, half="hi")
    c.landing(9, half="hi")                         # met1 on the output for pin access
    c.pin("X", "li1", 9, *n[9])
    return c
