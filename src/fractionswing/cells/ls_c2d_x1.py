"""ls_c2d_x1: level shifter from a full-swing CMOS input A onto a DSL open-drain
pair X/X_N (X_N pulled low when A = 1, X pulled low when A = 0).

  upper NMOS   X | ab | VGND                    (pull-down of X, gate ab)
  PMOS                  VPWR | A | ab           (inverter)
  lower NMOS   X_N | A | VGND | A | ab          (pull-down of X_N, inverter NMOS)
A is one li1 net across the lower pads 2 and 4 (the input pin); ab is the li1
column 5 from the inverter drains up to the upper pad row.
"""
from ..tech import template as T
from .canvas import Canvas
from .dsl_common import vref_track, pmos_source_tab, nmos_source_to_rail

FUNCTION = "X = A"
DESCRIPTION = ("Level shifter CMOS to DSL: full-swing input A drives the open-drain "
               "reduced-swing pair X/X_N.")
PINS = {"A": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
NCOLS = 7


def draw(sz):
    c = Canvas("ls_c2d_x1", NCOLS)
    c.frame()
    vref_track(c)                                   # passes through so neighbours join
    lo = c.island("n", 1, ["X_N", "A", "VGND", "A", "ab"], {**sz["drv_n"]}, prefix="MNL")
    p = c.island("p", 3, ["VPWR", "A", "ab"], sz["drv_p"], pads=["lo"], prefix="MPI")
    hi = c.island("n", 1, ["X", "ab", "VGND"], sz["tree_n"], half="hi", prefix="MNH")
    nmos_source_to_rail(c, 3, lo[3], "lo")
    nmos_source_to_rail(c, 3, hi[3], "hi")
    pmos_source_tab(c, 3, p[3])
    c.li_link(2, 4, 1300, 1470)                     # A: both lower pads
    c.li_col(5, lo[5][1] - 10, p[5][0] + 10)        # ab: inverter drains
    c.li_col(5, T.PAD_LI[0], T.mirror(p[5][1]) + 10, half="hi")
    c.li_link(2, 5, 1300, 1470, half="hi")          # ab -> upper pad
    c.pad_m1(2)                                     # met1 on every pin for access
    c.landing(1)
    c.landing(1, half="hi")
    c.pin("A", "li1", 2, *T.PAD_LI)
    c.pin("X_N", "li1", 1, *lo[1])
    c.pin("X", "li1", 1, *hi[1])
    return c
