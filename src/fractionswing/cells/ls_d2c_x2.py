"""ls_d2c_x2: level shifter from a DSL pair A/A_N back to full-swing CMOS with twice
the drive of ls_d2c_x1: a load stage rebuilds qa/qa_n and a static inverter on qa_n
(PMOS in two fingers, two NMOS in parallel) drives X = A.

Described as its transistor netlist (xschem/ls_d2c_x2.sch) and a device order per row;
cells/generator.py places and routes it on the dense template."""
from .dsl_netlists import load_stage

FUNCTION = "X = A"
SWING_AS = "ls_d2c_x1"     # its inputs hold ls_d2c_x1's levels (sim checks them)
DESCRIPTION = ("Level shifter DSL to CMOS, double drive: a load stage on A/A_N and a "
               "static inverter give the full-swing output X.")
PINS = {"A": "input", "A_N": "input", "X": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
    "MPI": ("p", "X", "qa_n", "VPWR", "drv_p2"),
    "MNI1": ("n", "X", "qa_n", "VGND", "drv_n"),
    "MNI2": ("n", "X", "qa_n", "VGND", "drv_n"),
}
ROWS = {"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN", "MPI"], "hi": ["MNI1", "MNI2"]}
