"""cvsl_xor3_x1: the comparison cell of dsl_xor3_x1 (the paper's CVSL reference): the
same ten-device differential XOR3 tree, gated directly by full-swing input pairs, under
cross-coupled PMOS loads on the outputs; X = A ^ B ^ C. No VREF, no load stages.

Tree as dsl_xor3_x1 (C at the bottom, B in the middle, A on top; u reached when
B ^ C = 1, v when B ^ C = 0); X_N is pulled to VGND when X = 1 and the PMOS gated by
X_N then holds X at VPWR.
Described as its transistor netlist (the hand-drawn xschem/cvsl_xor3_x1.sch) and a
device order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import cvsl_load

FUNCTION = "X = A ^ B ^ C"
DESCRIPTION = ("CVSL XOR3 (comparison): a differential NMOS tree on full-swing pairs "
               "A/A_N, B/B_N, C/C_N under cross-coupled PMOS loads on X/X_N.")
PAIRS = "cvsl"
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "C": "input",
        "C_N": "input", "X": "output", "X_N": "output", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **cvsl_load("X", "X_N", "X"),
    "MBC": ("n", "n1", "C", "VGND", "tree_n"),
    "MBCN": ("n", "n0", "C_N", "VGND", "tree_n"),
    "MMB1": ("n", "v", "B", "n1", "tree_n"),
    "MMBN1": ("n", "u", "B_N", "n1", "tree_n"),
    "MMB0": ("n", "u", "B", "n0", "tree_n"),
    "MMBN0": ("n", "v", "B_N", "n0", "tree_n"),
    "MTAV": ("n", "X_N", "A", "v", "tree_n"),
    "MTANU": ("n", "X_N", "A_N", "u", "tree_n"),
    "MTAU": ("n", "X", "A", "u", "tree_n"),
    "MTANV": ("n", "X", "A_N", "v", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode): the tree in two halves (the C
# and B devices in the lower row, A in the upper) on either side of the cross-coupled
# loads; tap columns where the cell needs its own
# NOT YET ROUTED: no placement of these blocks routes (stacked or side by side); see
# docs/unmet.md "first-release cell count"
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MMB1", "MBC", "MMBN1"], "hi": ["MTAV", "MTANU"]},
          {"p": ["MPX", "MPXN"]},
          {"lo": ["MMB0", "MBCN", "MMBN0"], "hi": ["MTAU", "MTANV"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
