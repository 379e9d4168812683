"""ls_d2c_x1: level shifter from a DSL pair A/A_N back to full-swing CMOS: a load
stage rebuilds qa/qa_n and a static inverter on qa_n drives X = A.

Described as its transistor netlist (xschem/ls_d2c_x1.sch) and a stacked-row plan in grid
units (cells/stacked.py renders and checks it): the load stage of dsl_term one quarter
site left of its place there (the inverter's standard-Vt PMOS keeps hvtp's distance from
the load fingers), the inverter to its right, one gate line from MPI up into MNI with
qa_n's pad between them."""
from .dsl_netlists import load_stage, load_stage_plan

FUNCTION = "X = A"
DESCRIPTION = ("Level shifter DSL to CMOS: a load stage on A/A_N and a static inverter "
               "give the full-swing output X.")
PINS = {"A": "input", "A_N": "input", "X": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
    "MPI": ("p", "X", "qa_n", "VPWR", "drv_p"),
    "MNI": ("n", "X", "qa_n", "VGND", "drv_n"),
}
_ROWS, _WIRES = load_stage_plan("A", "A_N", "qa", "qa_n", o=-1)
PLAN = {
    "sites": 8,
    "rows": {"lo": _ROWS["lo"],
             "p": _ROWS["p"] + [[(25, "VPWR"), "MPI", (29, "X")]],
             "hi": _ROWS["hi"] + [[(25, "VGND"), "MNI", (29, "X")]]},
    "wires": _WIRES + [
        ("gate", "MPI", "hi:m"), ("gate", "MNI", "hi:m"), ("pad", "qa_n", 26, "hi:m", "v"),
        ("li1", "qa_n", [(15, "hi:m"), (26, "hi:m")]),
        ("li1", "X", [(29, "p"), (29, "hi:n"), (30, "hi:n")]),
        # the inputs' columns reach the hd track beside them
        ("li1", "A", [(13, "lo:n"), (14, "lo:n")]),
        ("li1", "A_N", [(9, "hi:n"), (10, "hi:n")]),
    ],
}
