"""dsl_buf_x1: one DSL load stage on A/A_N and an NMOS pair tree; X = A.

Described as its transistor netlist (the hand-drawn xschem/dsl_buf_x1.sch) and a
stacked-row plan in grid units (cells/stacked.py renders and checks it): the load stage
of dsl_term, and beside it the tree's two devices one over the other, each next to its
rail. MTX's gate qa_n is reached on li1 in the upper channel; MTXN's gate qa crosses the
lower channel on met1 (qa's li1 column stands left of A's).
"""
from .dsl_netlists import load_stage, load_stage_plan

FUNCTION = "X = A"
DESCRIPTION = ("DSL buffer: one load stage on the reduced-swing pair A/A_N and an NMOS "
               "pair tree with open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "X": "output", "X_N": "output",
        "VREF": "bias", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
    "MTX": ("n", "X", "qa_n", "VGND", "tree_n"),
    "MTXN": ("n", "X_N", "qa", "VGND", "tree_n"),
}
_ROWS, _WIRES = load_stage_plan("A", "A_N", "qa", "qa_n")
PLAN = {
    "sites": 7,
    "rows": {"lo": _ROWS["lo"] + [[(21, "VGND"), "MTXN", (25, "X_N")]],
             "p": _ROWS["p"],
             "hi": _ROWS["hi"] + [[(21, "VGND"), "MTX", (25, "X")]]},
    "wires": _WIRES + [
        ("gate", "MTX", "hi:m"), ("pad", "qa_n", 23, "hi:m", "v"),
        ("li1", "qa_n", [(16, "hi:m"), (23, "hi:m")]),
        ("gate", "MTXN", "lo:m"), ("pad", "qa", 23, "lo:m", "v"),
        ("mcon", "qa", 23, "lo:m", "v"), ("mcon", "qa", 8, "lo:k", "h"),
        ("met1", "qa", [(8, "lo:k"), (23, "lo:k"), (23, "lo:m")]),
        # the outputs' strips reach the hd track beside them
        ("li1", "X", [(25, "hi:n"), (26, "hi:n")]),
        ("li1", "X_N", [(25, "lo:n"), (26, "lo:n")]),
    ],
}
