"""dsl_maj3_x1: load stages on A, B, C and a mirrored NMOS tree; X = AB + BC + CA.

Tree (open drain; a leg is pulled low when its value is 0), depth 2, ten devices:
  X_N (low when the majority is 1): MTC X_N-m qc over MBA m qa || MBB m qb (C & (A | B)),
        and MTA X_N-n qa over MBB2 n qb (A & B);
  X   (low when the majority is 0): the same with qa_n, qb_n, qc_n (majority is
        self-dual: ~maj(A, B, C) = maj(~A, ~B, ~C)).
Depth 2 rather than the depth-3 shared (DCVS) form of a carry: every path to an output
crosses two devices. C sits on top only (next to the outputs, no inner node of its own
to discharge): the fast input, as the carry input of dsl_fa_x1.
Described as its transistor netlist (the hand-drawn xschem/dsl_maj3_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = (A & B) | (B & C) | (A & C)"
DESCRIPTION = ("DSL MAJ3: load stages on A/A_N, B/B_N and C/C_N and an NMOS tree with "
               "open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "C": "input",
        "C_N": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    **load_stage("C", "C_N", "qc", "qc_n", "C"),
    "MTC": ("n", "X_N", "qc", "m", "tree_n"),
    "MBA": ("n", "m", "qa", "VGND", "tree_n"),
    "MBB": ("n", "m", "qb", "VGND", "tree_n"),
    "MTA": ("n", "X_N", "qa", "n", "tree_n"),
    "MBB2": ("n", "n", "qb", "VGND", "tree_n"),
    "MTCN": ("n", "X", "qc_n", "mn", "tree_n"),
    "MBAN": ("n", "mn", "qa_n", "VGND", "tree_n"),
    "MBBN": ("n", "mn", "qb_n", "VGND", "tree_n"),
    "MTAN": ("n", "X", "qa_n", "nn", "tree_n"),
    "MBB2N": ("n", "nn", "qb_n", "VGND", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode): each load stage with its cascodes
# and loads in columns of its own, the tree in the upper row in two halves, one per
# output leg, each between two load stages (A, X_N half, B, X half, C): a half takes
# all three q nets of one polarity, so every q net reaches a half beside its stage or
# one stage further (stages first, then the two halves, did not route in 29 placements);
# two tap columns of its own (53 sites), so the wells are tied inside (no VPB/VNB)
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"hi": ["MBB2", "MTA", "MTC", "MBA", "MBB"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]},
          {"hi": ["MBBN", "MBAN", "MTCN", "MTAN", "MBB2N"]},
          {"lo": ["MCC", "MCCN"], "p": ["MPC", "MPCN"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
