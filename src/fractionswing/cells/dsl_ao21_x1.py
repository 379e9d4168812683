"""dsl_ao21_x1: load stages on A1, A2, B1 and a split NMOS tree; X = (A1 & A2) | B1.

Tree (open drain; a leg is pulled low when its value is 0), depth 2, six devices:
  X_N (low when X = 1): MTA1 X_N-n qa1 over MBA2 n qa2, in parallel with MTB1 X_N qb1;
  X   (low when X = 0): MTB1N X-m qb1_n over MBA1N m qa1_n || MBA2N m qa2_n.
B1 is on top on both sides (depth 1 on X_N, next to the output on X): the fast input,
as B1 of the kit's a21o; A2 at the bottom of the AND stack.
Described as its transistor netlist (the hand-drawn xschem/dsl_ao21_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = (A1 & A2) | B1"
DESCRIPTION = ("DSL AO21: load stages on A1/A1_N, A2/A2_N and B1/B1_N and an NMOS tree "
               "with open-drain outputs X/X_N.")
PINS = {"A1": "input", "A1_N": "input", "A2": "input", "A2_N": "input", "B1": "input",
        "B1_N": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A1", "A1_N", "qa1", "qa1_n", "A1"),
    **load_stage("A2", "A2_N", "qa2", "qa2_n", "A2"),
    **load_stage("B1", "B1_N", "qb1", "qb1_n", "B1"),
    "MTA1": ("n", "X_N", "qa1", "n", "tree_n"),
    "MBA2": ("n", "n", "qa2", "VGND", "tree_n"),
    "MTB1": ("n", "X_N", "qb1", "VGND", "tree_n"),
    "MTB1N": ("n", "X", "qb1_n", "m", "tree_n"),
    "MBA1N": ("n", "m", "qa1_n", "VGND", "tree_n"),
    "MBA2N": ("n", "m", "qa2_n", "VGND", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode): each load stage with its cascodes
# and loads in columns of its own, the tree in the upper row; one tap column of its own
# (43 sites), so the wells are tied inside (no VPB/VNB)
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA1", "MCA1N"], "p": ["MPA1", "MPA1N"]},
          {"lo": ["MCA2", "MCA2N"], "p": ["MPA2", "MPA2N"]},
          {"hi": ["MBA2", "MTA1", "MTB1", "MBA1N", "MTB1N", "MBA2N"]},
          {"lo": ["MCB1", "MCB1N"], "p": ["MPB1", "MPB1N"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
