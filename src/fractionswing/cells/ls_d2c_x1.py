"""ls_d2c_x1: level shifter from a DSL pair A/A_N back to full-swing CMOS: a load
stage rebuilds qa/qa_n and a static inverter on qa_n drives X = A.

  upper NMOS                          VGND | qa_n | X              (inverter NMOS, 9-11)
  PMOS         (load stage, 1-9)                    X | qa_n | VPWR    (inverter PMOS, 11-13)
qa_n (column 7) rises on li1 to the upper channel and runs on the upper met1 track
to both inverter pads (upper row, columns 10 and 12); X is the li1 column 11.
"""
from ..tech import template as T
from .canvas import Canvas
from .dsl_common import vref_track, load_stage, pmos_source_tab, nmos_source_to_rail

FUNCTION = "X = A"
DESCRIPTION = ("Level shifter DSL to CMOS: a load stage on A/A_N and a static inverter "
               "give the full-swing output X.")
PINS = {"A": "input", "A_N": "input", "X": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
NCOLS = 15


def draw(sz):
    c = Canvas("ls_d2c_x1", NCOLS)
    c.frame()
    vref_track(c)
    load_stage(c, 0, "A", "A_N", "qa", "qa_n", sz)
    n = c.island("n", 9, ["VGND", "qa_n", "X"], sz["drv_n"], half="hi", prefix="MNI")
    p = c.island("p", 11, ["X", "qa_n", "VPWR"], sz["drv_p"], pads=["hi"], prefix="MPI")
    nmos_source_to_rail(c, 9, n[9], "hi")
    pmos_source_tab(c, 13, p[13])
    c.li_col(11, T.mirror(n[11][0]) - 10, T.mirror(p[11][1]) + 10, half="hi")   # X
    c.mcon2(7, 1700, half="hi")
    c.m1_h(7, 12, *T.TRACK_M1, half="hi")
    for k in (10, 12):
        c.pad_m1(k, half="hi")
        c.m1_col(k, T.PAD_M1[1] - 10, T.TRACK_M1[0] + 10, half="hi")
    c.landing(11, half="hi")                        # met1 on the output for pin access
    c.pin("X", "li1", 11, *n[11])
    return c
