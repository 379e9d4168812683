"""dsl_and3_x1: load stages on A, B, C and a split NMOS tree; X = A & B & C.

Tree (open drain; a leg is pulled low when its value is 0):
  X_N: qa over qb over qc in series (low when A & B & C), depth 3, C at the bottom;
  X:   qa_n, qb_n, qc_n in parallel to VGND (low when any input is 0), depth 1.
Split sides as in dsl_and2_x1: X falls through one device whichever input falls, and
the series nodes m1, m2 carry two source/drains each. A is on top (the fast input: it
alone switches the output node without an inner node to discharge), C at the bottom.
Described as its transistor netlist (the hand-drawn xschem/dsl_and3_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = A & B & C"
DESCRIPTION = ("DSL AND3: load stages on A/A_N, B/B_N and C/C_N and an NMOS tree with "
               "open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "C": "input",
        "C_N": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    **load_stage("C", "C_N", "qc", "qc_n", "C"),
    "MTA": ("n", "X_N", "qa", "m1", "tree_n"),
    "MMB": ("n", "m1", "qb", "m2", "tree_n"),
    "MBC": ("n", "m2", "qc", "VGND", "tree_n"),
    "MTAN": ("n", "X", "qa_n", "VGND", "tree_n"),
    "MTBN": ("n", "X", "qb_n", "VGND", "tree_n"),
    "MTCN": ("n", "X", "qc_n", "VGND", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode): each load stage with its cascodes
# and loads in columns of its own, the tree in the upper row; one tap column of its own
# (41 sites), so the wells are tied inside (no VPB/VNB)
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]},
          {"hi": ["MTA", "MMB", "MBC", "MTAN", "MTBN", "MTCN"]},
          {"lo": ["MCC", "MCCN"], "p": ["MPC", "MPCN"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
