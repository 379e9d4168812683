"""dsl_ao22_x1: load stages on A1, A2, B1, B2 and a split NMOS tree;
X = (A1 & A2) | (B1 & B2).

Tree (open drain; a leg is pulled low when its value is 0), depth 2, eight devices:
  X_N (low when X = 1): MTA1 X_N-na qa1 over MBA2 na qa2, || MTB1 X_N-nb qb1 over MBB2 nb qb2;
  X   (low when X = 0): (MTA1N qa1_n || MTA2N qa2_n) from X to m over
                        (MBB1N qb1_n || MBB2N qb2_n) from m to VGND.
Depth 2 on both sides, the least a function of two AND terms allows. A1 and B1 are the
top (fast) inputs on X_N; on X the A pair is on top.
Described as its transistor netlist (the hand-drawn xschem/dsl_ao22_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = (A1 & A2) | (B1 & B2)"
DESCRIPTION = ("DSL AO22: load stages on A1, A2, B1 and B2 (each with its _N leg) and an "
               "NMOS tree with open-drain outputs X/X_N.")
PINS = {"A1": "input", "A1_N": "input", "A2": "input", "A2_N": "input", "B1": "input",
        "B1_N": "input", "B2": "input", "B2_N": "input", "X": "output", "X_N": "output",
        "VREF": "bias", "VPWR": "power", "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A1", "A1_N", "qa1", "qa1_n", "A1"),
    **load_stage("A2", "A2_N", "qa2", "qa2_n", "A2"),
    **load_stage("B1", "B1_N", "qb1", "qb1_n", "B1"),
    **load_stage("B2", "B2_N", "qb2", "qb2_n", "B2"),
    "MTA1": ("n", "X_N", "qa1", "na", "tree_n"),
    "MBA2": ("n", "na", "qa2", "VGND", "tree_n"),
    "MTB1": ("n", "X_N", "qb1", "nb", "tree_n"),
    "MBB2": ("n", "nb", "qb2", "VGND", "tree_n"),
    "MTA1N": ("n", "X", "qa1_n", "m", "tree_n"),
    "MTA2N": ("n", "X", "qa2_n", "m", "tree_n"),
    "MBB1N": ("n", "m", "qb1_n", "VGND", "tree_n"),
    "MBB2N": ("n", "m", "qb2_n", "VGND", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode), each half of the tree between the
# two load stages that drive it: A1 stage, the A devices (upper row: MTA1, MBA2 of X_N
# and MTA1N, MTA2N of X), A2 stage, B1 stage, the B devices, B2 stage; X_N and m are the
# only nets between the halves (one half per output leg, between the stages, did not
# route); two tap columns of its own (59 sites), so the wells are tied inside (no
# VPB/VNB)
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA1", "MCA1N"], "p": ["MPA1", "MPA1N"]},
          {"hi": ["MTA1", "MBA2", "MTA1N", "MTA2N"]},
          {"lo": ["MCA2", "MCA2N"], "p": ["MPA2", "MPA2N"]},
          {"lo": ["MCB1", "MCB1N"], "p": ["MPB1", "MPB1N"]},
          {"hi": ["MTB1", "MBB2", "MBB1N", "MBB2N"]},
          {"lo": ["MCB2", "MCB2N"], "p": ["MPB2", "MPB2N"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
