"""dsl_fa_x1: full adder in two stages; load stages on A, B and CIN shared by a P tree
and a carry tree, one more load stage on the internal pair P/P_N (P = A ^ B) feeding
the sum tree. SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) (pin names of the kit's fa_1).

P tree (open drain; a leg is pulled low when its value is 0), depth 2, six devices, as
dsl_xor2_x1's tree with A at the bottom and B on top:
  bottom, A:  MXA (xn1 to VGND, qa), MXAN (xn0 to VGND, qa_n);
  top, B:     MXB1 P-xn1 qb, MXBN0 P-xn0 qb_n (P low when A ^ B = 0),
              MXBN1 P_N-xn1 qb_n, MXB0 P_N-xn0 qb.
P/P_N into a load stage of its own (MPP, MPPN, MCP, MCPN; qp/qp_n follow P/P_N).
Sum tree, depth 2, six devices, the same XOR of qp (bottom) and qcin (top):
  bottom, P:  MSP (sn1 to VGND, qp), MSPN (sn0 to VGND, qp_n);
  top, CIN:   MSC1 SUM-sn1 qcin, MSCN0 SUM-sn0 qcin_n (SUM low when P ^ CIN = 0),
              MSCN1 SUM_N-sn1 qcin_n, MSC0 SUM_N-sn0 qcin.
Carry tree, depth 2, ten devices (as dsl_maj3_x1, CIN in the place of C):
  COUT_N: MKC COUT_N-cm qcin over MKA cm qa || MKB cm qb, and MKA2 COUT_N-cn qa over
          MKB2 cn qb; COUT: the same on the complements (cmn, cnn).
Why two stages: the one-stage depth-3 sum tree (as dsl_xor3_x1) fails the Liberty's
idle-pair accuracy. When its top input toggles, the rising leg joins the two floating
inner nodes of the off half of the tree, which sit at 1.08 V after the pair has idled but
0.75 V 6 ns after an edge, so xor3's A transition is 11.6 % faster from an idle pair at
ss (7.8 % tt); a depth-2 XOR has one floating node under its top input and shows 0.1 %
(dsl_xor2_x1). CIN is on top of the sum and the carry tree: in a ripple adder the carry
is the late input and switches SUM and COUT in one stage, without discharging an inner
node; A and B reach SUM through P (two stages). The carry tree is kept apart from the
other trees (no shared inner node) so that COUT sees depth 2 and its own small inner
nodes.
Described as its transistor netlist (the hand-drawn xschem/dsl_fa_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "SUM = A ^ B ^ CIN; COUT = (A & B) | (A & CIN) | (B & CIN)"
DESCRIPTION = ("DSL full adder: load stages on A/A_N, B/B_N and CIN/CIN_N shared by a P "
               "(A ^ B) and a carry NMOS tree, a load stage on P feeding the sum tree; "
               "open-drain outputs SUM/SUM_N and COUT/COUT_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "CIN": "input",
        "CIN_N": "input", "COUT": "output", "COUT_N": "output", "SUM": "output",
        "SUM_N": "output", "VREF": "bias", "VPWR": "power", "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    **load_stage("CIN", "CIN_N", "qcin", "qcin_n", "CIN"),
    **load_stage("P", "P_N", "qp", "qp_n", "P"),
    # P = A ^ B
    "MXA": ("n", "xn1", "qa", "VGND", "tree_n"),
    "MXAN": ("n", "xn0", "qa_n", "VGND", "tree_n"),
    "MXB1": ("n", "P", "qb", "xn1", "tree_n"),
    "MXBN1": ("n", "P_N", "qb_n", "xn1", "tree_n"),
    "MXB0": ("n", "P_N", "qb", "xn0", "tree_n"),
    "MXBN0": ("n", "P", "qb_n", "xn0", "tree_n"),
    # sum = P ^ CIN
    "MSP": ("n", "sn1", "qp", "VGND", "tree_n"),
    "MSPN": ("n", "sn0", "qp_n", "VGND", "tree_n"),
    "MSC1": ("n", "SUM", "qcin", "sn1", "tree_n"),
    "MSCN1": ("n", "SUM_N", "qcin_n", "sn1", "tree_n"),
    "MSC0": ("n", "SUM_N", "qcin", "sn0", "tree_n"),
    "MSCN0": ("n", "SUM", "qcin_n", "sn0", "tree_n"),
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
# placed as blocks (cells/generator.py, block mode), each tree piece beside the load
# stage that drives it: A stage, P tree's A level (lower row), COUT_N half, B stage, P
# tree's B level, COUT half, P stage, sum tree's P level (lower row), its CIN level, CIN
# stage (89 columns before tap columns). NOT YET ROUTED: in every order of these pieces
# some block boundary is crossed by six nets (the carry halves' q nets, P/P_N, xn0/xn1;
# the routed maj3 and xor3 orders need at most four), and the orders searched leave 3 to
# 5 nets (qa_n, qcin, qb_n, P) unrouted at the exact router's best; see docs/unmet.md
# "first-release cell count"
BLOCK_STACK = False      # blocks side by side
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"lo": ["MXA", "MXAN"]},
          {"hi": ["MKB2", "MKA2", "MKC", "MKA", "MKB"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]},
          {"hi": ["MXB1", "MXBN1", "MXB0", "MXBN0"]},
          {"hi": ["MKBN", "MKAN", "MKCN", "MKA2N", "MKB2N"]},
          {"lo": ["MCP", "MCPN"], "p": ["MPP", "MPPN"]},
          {"lo": ["MSP", "MSPN"]},
          {"hi": ["MSC1", "MSCN1", "MSC0", "MSCN0"]},
          {"lo": ["MCCIN", "MCCINN"], "p": ["MPCIN", "MPCINN"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
