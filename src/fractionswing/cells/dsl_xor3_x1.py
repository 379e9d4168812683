"""dsl_xor3_x1: load stages on A, B, C and a shared differential NMOS tree;
X = A ^ B ^ C.

Tree (open drain; a leg is pulled low when its value is 0), depth 3, ten devices:
  bottom, C:  MBC (n1 to VGND, gate qc), MBCN (n0 to VGND, gate qc_n);
  middle, B:  node u is reached when B ^ C = 1, node v when B ^ C = 0:
              MMB1 v-n1 qb, MMBN1 u-n1 qb_n, MMB0 u-n0 qb, MMBN0 v-n0 qb_n;
  top, A:     MTAV X_N-v qa, MTANU X_N-u qa_n, MTAU X-u qa, MTANV X-v qa_n.
An XOR of three needs depth 3 in a differential tree; sharing every level (2 + 4 + 4)
keeps the device count and the inner-node capacitance lowest. A is on top, next to the
outputs: the fastest input (the carry-like late arrival); C at the bottom has the
longest path (it discharges n, u/v and the output).
Described as its transistor netlist (the hand-drawn xschem/dsl_xor3_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = A ^ B ^ C"
DESCRIPTION = ("DSL XOR3: load stages on A/A_N, B/B_N and C/C_N and a differential NMOS "
               "tree with open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "C": "input",
        "C_N": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    **load_stage("C", "C_N", "qc", "qc_n", "C"),
    "MBC": ("n", "n1", "qc", "VGND", "tree_n"),
    "MBCN": ("n", "n0", "qc_n", "VGND", "tree_n"),
    "MMB1": ("n", "v", "qb", "n1", "tree_n"),
    "MMBN1": ("n", "u", "qb_n", "n1", "tree_n"),
    "MMB0": ("n", "u", "qb", "n0", "tree_n"),
    "MMBN0": ("n", "v", "qb_n", "n0", "tree_n"),
    "MTAV": ("n", "X_N", "qa", "v", "tree_n"),
    "MTANU": ("n", "X_N", "qa_n", "u", "tree_n"),
    "MTAU": ("n", "X", "qa", "u", "tree_n"),
    "MTANV": ("n", "X", "qa_n", "v", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode), each tree level beside the load
# stage that drives it: A stage, A level (upper row), B level (upper row), B stage,
# C level (lower row, qc/qc_n from the C stage beside it), C stage; u/v and n0/n1 are
# the only nets between levels (the tree in one block between the stages did not route
# in 85 placements: every q net crossed it); two tap columns of its own (55 sites), so
# the wells are tied inside (no VPB/VNB)
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"hi": ["MTAV", "MTANU", "MTAU", "MTANV"]},
          {"hi": ["MMB1", "MMBN1", "MMB0", "MMBN0"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]},
          {"lo": ["MBC", "MBCN"]},
          {"lo": ["MCC", "MCCN"], "p": ["MPC", "MPCN"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
