"""dsl_mux2_x1: load stages on A0, A1, S and a shared differential NMOS tree;
X = S ? A1 : A0.

Tree (open drain; a leg is pulled low when its value is 0), depth 2 everywhere:
  bottom, S:  MBS (m1 to VGND, gate qs), MBSN (m0 to VGND, gate qs_n);
  top, data:  MTA1 X_N-m1 qa1, MTA1N X-m1 qa1_n, MTA0 X_N-m0 qa0, MTA0N X-m0 qa0_n.
S at the bottom: a select normally settles before the data, and one S pair steers both
data pairs, so the data inputs (the usual late arrivals) sit next to the outputs and
switch them without an inner node to discharge. Six tree devices, the fewest a
differential mux needs.
Described as its transistor netlist (the hand-drawn xschem/dsl_mux2_x1.sch) and a device
order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = (S & A1) | (~S & A0)"
DESCRIPTION = ("DSL MUX2: load stages on A0/A0_N, A1/A1_N and S/S_N and a differential "
               "NMOS tree with open-drain outputs X/X_N.")
# no VPB/VNB: the cell is wide enough to carry its own tap columns (generator block
# mode), which tie the nwell to VPWR and the pwell to VGND, as the kit's tap cell
PINS = {"A0": "input", "A0_N": "input", "A1": "input", "A1_N": "input", "S": "input",
        "S_N": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A0", "A0_N", "qa0", "qa0_n", "A0"),
    **load_stage("A1", "A1_N", "qa1", "qa1_n", "A1"),
    **load_stage("S", "S_N", "qs", "qs_n", "S"),
    "MBS": ("n", "m1", "qs", "VGND", "tree_n"),
    "MBSN": ("n", "m0", "qs_n", "VGND", "tree_n"),
    "MTA1": ("n", "X_N", "qa1", "m1", "tree_n"),
    "MTA1N": ("n", "X", "qa1_n", "m1", "tree_n"),
    "MTA0": ("n", "X_N", "qa0", "m0", "tree_n"),
    "MTA0N": ("n", "X", "qa0_n", "m0", "tree_n"),
}
# placed as blocks side by side (cells/generator.py, block mode): each load stage with
# its cascodes and loads in columns of its own; the tree's S pair in the lower row under
# the tree block (qs/qs_n stay in the lower channel from the S stage beside it), the data
# devices in the upper row. Routed and LVS-clean at 35 sites, but too wide to sign off:
# two such cells abutted between taps leave diffusion beyond the latch-up distance
# (LU.2 in the abutment arrays); a narrower placement is still to be found
BLOCKS = [{"lo": ["MCA0", "MCA0N"], "p": ["MPA0", "MPA0N"]},
          {"lo": ["MCS", "MCSN"], "p": ["MPS", "MPSN"]},
          {"lo": ["MBS", "MBSN"], "hi": ["MTA1N", "MTA1", "MTA0", "MTA0N"]},
          {"lo": ["MCA1", "MCA1N"], "p": ["MPA1", "MPA1N"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
