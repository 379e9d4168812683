"""dsl_buf_x1: one DSL load stage on A/A_N and an NMOS pair tree; X = A.

Described as its transistor netlist (the hand-drawn xschem/dsl_buf_x1.sch) and a
device order per row; cells/generator.py places and routes it on the dense template.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = A"
DESCRIPTION = ("DSL buffer: one load stage on the reduced-swing pair A/A_N and an NMOS "
               "pair tree with open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "X": "output", "X_N": "output",
        "VREF": "bias", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
    "MTX": ("n", "X", "qa_n", "VGND", "tree_n"),
    "MTXN": ("n", "X_N", "qa", "VGND", "tree_n"),
}
ROWS = {"lo": ["MCA", "MCAN"],        # cascodes: their VREF gates reach the VREF track
        "p": ["MPA", "MPAN"],          # loads, two fingers each
        "hi": ["MTXN", "MTX"]}         # the tree
