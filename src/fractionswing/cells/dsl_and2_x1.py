"""dsl_and2_x1: load stages on A/A_N and B/B_N and a split NMOS tree; X = A & B.

Tree (open drain; a leg is pulled low when its value is 0):
  X_N: qa over qb in series (low when A & B), depth 2, B at the bottom;
  X:   qa_n and qb_n in parallel to VGND (low when ~A | ~B), depth 1.
The two sides share no node: a shared (DCVS) tree has the same four devices but puts
X's pull-down through the series node as well; split, X falls through one device and
the series node m carries two drains only. A sits on top (next to the output), so a
late A discharges only X_N; B's stage pulls m, which the on qa has already joined to X_N.
Described as its transistor netlist (xschem/dsl_and2_x1.sch) and a device order per row;
cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = A & B"
DESCRIPTION = ("DSL AND2: load stages on A/A_N and B/B_N and an NMOS tree with "
               "open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "X": "output",
        "X_N": "output", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    "MTA": ("n", "X_N", "qa", "m", "tree_n"),
    "MBB": ("n", "m", "qb", "VGND", "tree_n"),
    "MTAN": ("n", "X", "qa_n", "VGND", "tree_n"),
    "MTBN": ("n", "X", "qb_n", "VGND", "tree_n"),
}
# placed as blocks side by side (cells/generator.py, block mode): each load stage with
# its cascodes and loads in columns of its own, the tree between them
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"hi": ["MTA", "MBB", "MTAN", "MTBN"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
