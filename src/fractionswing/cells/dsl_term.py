"""dsl_term: a DSL load stage alone, to terminate a reduced-swing pair that no
gate reads (it holds the pair's levels as a real receiver would)."""
from .canvas import Canvas
from .dsl_common import vref_track, load_stage

FUNCTION = None
DESCRIPTION = "DSL terminator: one load stage on A/A_N with no logic, for an otherwise unread pair."
PINS = {"A": "input", "A_N": "input", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}
NCOLS = 11


def draw(sz):
    c = Canvas("dsl_term", NCOLS)
    c.frame()
    vref_track(c)
    load_stage(c, 0, "A", "A_N", "qa", "qa_n", sz)
    return c
