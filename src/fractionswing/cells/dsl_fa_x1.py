"""dsl_fa_x1: full adder; one load stage each on A, B, CIN shared by a sum tree and a
carry tree. SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) (pin names of the kit's fa_1).

Sum tree (open drain; a leg is pulled low when its value is 0), depth 3, ten devices:
  bottom, A:  MSA (sn1 to VGND, qa), MSAN (sn0 to VGND, qa_n);
  middle, B:  su reached when A ^ B = 1, sv when A ^ B = 0:
              MSB1 sv-sn1 qb, MSBN1 su-sn1 qb_n, MSB0 su-sn0 qb, MSBN0 sv-sn0 qb_n;
  top, CIN:   MSCV SUM_N-sv qcin, MSCNU SUM_N-su qcin_n, MSCU SUM-su qcin, MSCNV SUM-sv qcin_n.
Carry tree, depth 2, ten devices (as dsl_maj3_x1, CIN in the place of C):
  COUT_N: MKC COUT_N-cm qcin over MKA cm qa || MKB cm qb, and MKA2 COUT_N-cn qa over
          MKB2 cn qb; COUT: the same on the complements (cmn, cnn).
CIN is on top in both trees: in a ripple adder the carry is the late input, and on top
it switches SUM and COUT without discharging an inner node; A is at the bottom of the
sum tree. The carry tree is kept apart from the sum tree (no shared inner node) so that
COUT sees depth 2 and its own small inner nodes.
Described as its transistor netlist (the hand-drawn xschem/dsl_fa_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "SUM = A ^ B ^ CIN; COUT = (A & B) | (A & CIN) | (B & CIN)"
DESCRIPTION = ("DSL full adder: load stages on A/A_N, B/B_N and CIN/CIN_N shared by a sum "
               "and a carry NMOS tree with open-drain outputs SUM/SUM_N and COUT/COUT_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "CIN": "input",
        "CIN_N": "input", "COUT": "output", "COUT_N": "output", "SUM": "output",
        "SUM_N": "output", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    **load_stage("CIN", "CIN_N", "qcin", "qcin_n", "CIN"),
    # sum
    "MSA": ("n", "sn1", "qa", "VGND", "tree_n"),
    "MSAN": ("n", "sn0", "qa_n", "VGND", "tree_n"),
    "MSB1": ("n", "sv", "qb", "sn1", "tree_n"),
    "MSBN1": ("n", "su", "qb_n", "sn1", "tree_n"),
    "MSB0": ("n", "su", "qb", "sn0", "tree_n"),
    "MSBN0": ("n", "sv", "qb_n", "sn0", "tree_n"),
    "MSCV": ("n", "SUM_N", "qcin", "sv", "tree_n"),
    "MSCNU": ("n", "SUM_N", "qcin_n", "su", "tree_n"),
    "MSCU": ("n", "SUM", "qcin", "su", "tree_n"),
    "MSCNV": ("n", "SUM", "qcin_n", "sv", "tree_n"),
    # carry
    "MKC": ("n", "COUT_N", "qcin", "cm", "tree_n"),
    "MKA": ("n", "cm", "qa", "VGND", "tree_n"),
    "MKB": ("n", "cm", "qb", "VGND", "tree_n"),
    "MKA2": ("n", "COUT_N", "qa", "cn", "tree_n"),
    "MKB2": ("n", "cn", "qb", "VGND", "tree_n"),
    "MKCN": ("n", "COUT", "qcin_n", "cmn", "tree_n"),
    "MKAN": ("n", "cmn", "qa_n", "VGND", "tree_n"),
    "MKBN": ("n", "cmn", "qb_n", "VGND", "tree_n"),
    "MKA2N": ("n", "COUT", "qa_n", "cnn", "tree_n"),
    "MKB2N": ("n", "cnn", "qb_n", "VGND", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode): each load stage with its cascodes
# and loads in columns of its own; the sum tree (its A pair in the lower row) and the
# carry tree in two halves, one per output leg, in the upper row; tap columns where
# the cell needs its own
# NOT YET ROUTED: these blocks are not yet searched to the end (the other 3-input cells' did
# not route); see
# docs/unmet.md "first-release cell count"
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"lo": ["MSA", "MSAN"], "hi": ["MSCV", "MSB1", "MSBN1", "MSCNU", "MSCU", "MSB0",
                                         "MSBN0", "MSCNV"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]},
          {"hi": ["MKB2", "MKA2", "MKC", "MKA", "MKB"]},
          {"lo": ["MCCIN", "MCCINN"], "p": ["MPCIN", "MPCINN"]},
          {"hi": ["MKBN", "MKAN", "MKCN", "MKA2N", "MKB2N"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
