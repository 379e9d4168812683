"""cvsl_fa_x1: the comparison cell of dsl_fa_x1 (the paper's CVSL reference): the same
sum and carry trees, gated directly by full-swing input pairs, under cross-coupled PMOS
loads on SUM/SUM_N and COUT/COUT_N. SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN).
No VREF, no load stages.

Trees as dsl_fa_x1: sum depth 3 (A bottom, B middle, CIN top), carry depth 2 with CIN
on top; a leg is pulled to VGND when its value is 0 and the PMOS gated by it then
holds the other leg at VPWR.
Described as its transistor netlist (the hand-drawn xschem/cvsl_fa_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import cvsl_load

FUNCTION = "SUM = A ^ B ^ CIN; COUT = (A & B) | (A & CIN) | (B & CIN)"
DESCRIPTION = ("CVSL full adder (comparison): sum and carry NMOS trees on full-swing pairs "
               "A, B, CIN under cross-coupled PMOS loads on SUM/SUM_N and COUT/COUT_N.")
PAIRS = "cvsl"
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "CIN": "input",
        "CIN_N": "input", "COUT": "output", "COUT_N": "output", "SUM": "output",
        "SUM_N": "output", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **cvsl_load("SUM", "SUM_N", "S"),
    **cvsl_load("COUT", "COUT_N", "K"),
    # sum
    "MSA": ("n", "sn1", "A", "VGND", "tree_n"),
    "MSAN": ("n", "sn0", "A_N", "VGND", "tree_n"),
    "MSB1": ("n", "sv", "B", "sn1", "tree_n"),
    "MSBN1": ("n", "su", "B_N", "sn1", "tree_n"),
    "MSB0": ("n", "su", "B", "sn0", "tree_n"),
    "MSBN0": ("n", "sv", "B_N", "sn0", "tree_n"),
    "MSCV": ("n", "SUM_N", "CIN", "sv", "tree_n"),
    "MSCNU": ("n", "SUM_N", "CIN_N", "su", "tree_n"),
    "MSCU": ("n", "SUM", "CIN", "su", "tree_n"),
    "MSCNV": ("n", "SUM", "CIN_N", "sv", "tree_n"),
    # carry
    "MKC": ("n", "COUT_N", "CIN", "cm", "tree_n"),
    "MKA": ("n", "cm", "A", "VGND", "tree_n"),
    "MKB": ("n", "cm", "B", "VGND", "tree_n"),
    "MKA2": ("n", "COUT_N", "A", "cn", "tree_n"),
    "MKB2": ("n", "cn", "B", "VGND", "tree_n"),
    "MKCN": ("n", "COUT", "CIN_N", "cmn", "tree_n"),
    "MKAN": ("n", "cmn", "A_N", "VGND", "tree_n"),
    "MKBN": ("n", "cmn", "B_N", "VGND", "tree_n"),
    "MKA2N": ("n", "COUT", "A_N", "cnn", "tree_n"),
    "MKB2N": ("n", "cnn", "B_N", "VGND", "tree_n"),
}
# placed as blocks (cells/generator.py, block mode): the sum tree (A and B devices in
# the lower row, CIN in the upper) beside its loads, then the carry tree's two legs
# (one per row) on either side of theirs; tap columns where the cell needs its own
# NOT YET ROUTED: these blocks are not yet searched to the end (the other 3-input cells' did
# not route); see
# docs/unmet.md "first-release cell count"
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MSB1", "MSA", "MSBN1", "MSB0", "MSAN", "MSBN0"],
           "hi": ["MSCV", "MSCNU", "MSCU", "MSCNV"]},
          {"p": ["MPS", "MPSN"]},
          {"lo": ["MKB2", "MKA2", "MKC", "MKA", "MKB"]},
          {"p": ["MPK", "MPKN"]},
          {"hi": ["MKBN", "MKAN", "MKCN", "MKA2N", "MKB2N"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
