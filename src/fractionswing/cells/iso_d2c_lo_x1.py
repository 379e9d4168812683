"""iso_d2c_lo_x1: isolating level shifter from a DSL pair A/A_N to full-swing CMOS,
X = A & ~SLEEP: a load stage rebuilds qa/qa_n and a NOR2 of qa_n and SLEEP drives X.
While SLEEP = 1 the NOR's SLEEP NMOS holds X at 0 and its SLEEP PMOS (in series) is
off, so X stays clamped whatever the pair does, the 0/0 pair of a sleeping island
(both legs low, qa/qa_n wherever the switched-off load stage leaves them) included.

Described as its transistor netlist (xschem/iso_d2c_lo_x1.sch) and a device order per
row; cells/generator.py places and routes it on the dense template."""
from .dsl_netlists import load_stage

FUNCTION = "X = A & ~SLEEP"
SWING_AS = "ls_d2c_x1"     # its inputs hold ls_d2c_x1's levels (sim checks them)
DESCRIPTION = ("Isolation level shifter DSL to CMOS, clamp low: X = A while SLEEP = 0, "
               "X = 0 while SLEEP = 1 whatever the pair does.")
PINS = {"A": "input", "A_N": "input", "SLEEP": "input", "X": "output", "VREF": "bias",
        "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
    "MPS": ("p", "ns", "SLEEP", "VPWR", "drv_p"),
    "MPQ": ("p", "X", "qa_n", "ns", "drv_p"),
    "MNQ": ("n", "X", "qa_n", "VGND", "drv_n"),
    "MNS": ("n", "X", "SLEEP", "VGND", "drv_n"),
}
ROWS = {"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN", "MPS", "MPQ"], "hi": ["MNQ", "MNS"]}
