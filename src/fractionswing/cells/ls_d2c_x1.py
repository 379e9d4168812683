"""ls_d2c_x1: level shifter from a DSL pair A/A_N back to full-swing CMOS: a load
stage rebuilds qa/qa_n and a static inverter on qa_n drives X = A.

Described as its transistor netlist (xschem/ls_d2c_x1.sch) and a device order per row;
cells/generator.py places and routes it on the dense template."""
from .dsl_netlists import load_stage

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
ROWS = {"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN", "MPI"], "hi": ["MNI"]}
