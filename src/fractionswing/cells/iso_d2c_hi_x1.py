"""iso_d2c_hi_x1: isolating level shifter from a DSL pair A/A_N to full-swing CMOS,
X = A | SLEEP: a load stage rebuilds qa/qa_n, an inverter makes sb = ~SLEEP and a
NAND2 of qa_n and sb drives X. While SLEEP = 1, sb = 0 turns the NAND's sb PMOS on and
its series sb NMOS off, so X stays clamped at 1 whatever the pair does, the 0/0 pair
of a sleeping island included.

Described as its transistor netlist (xschem/iso_d2c_hi_x1.sch) and a device order per
row; cells/generator.py places and routes it on the dense template."""
from .dsl_netlists import load_stage

FUNCTION = "X = A | SLEEP"
SWING_AS = "ls_d2c_x1"     # its inputs hold ls_d2c_x1's levels (sim checks them)
DESCRIPTION = ("Isolation level shifter DSL to CMOS, clamp high: X = A while SLEEP = 0, "
               "X = 1 while SLEEP = 1 whatever the pair does.")
PINS = {"A": "input", "A_N": "input", "SLEEP": "input", "X": "output", "VREF": "bias",
        "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
    "MPSI": ("p", "sb", "SLEEP", "VPWR", "drv_p"),
    "MNSI": ("n", "sb", "SLEEP", "VGND", "drv_n"),
    "MPQ": ("p", "X", "qa_n", "VPWR", "drv_p"),
    "MPB": ("p", "X", "sb", "VPWR", "drv_p"),
    "MNQ": ("n", "X", "qa_n", "nb", "drv_n"),
    "MNB": ("n", "nb", "sb", "VGND", "drv_n"),
}
ROWS = {"lo": ["MCA", "MCAN", "MNSI"], "p": ["MPA", "MPAN", "MPSI", "MPQ", "MPB"],
        "hi": ["MNQ", "MNB"]}
