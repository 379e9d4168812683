"""ls_c2d_x2: level shifter from a full-swing CMOS input A onto a DSL open-drain pair
X/X_N with twice the pull-down of ls_c2d_x1 (two NMOS in parallel on each leg), for a
fan-out of two to four load stages.

Described as its transistor netlist (xschem/ls_c2d_x2.sch) and a device order per row;
cells/generator.py places and routes it on the dense template."""

FUNCTION = "X = A"
SWING_AS = "ls_c2d_x1"     # its pair holds ls_c2d_x1's levels (sim checks them)
DESCRIPTION = ("Level shifter CMOS to DSL, double drive: full-swing input A drives the "
               "open-drain reduced-swing pair X/X_N through two pull-downs per leg.")
PINS = {"A": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    "MPI": ("p", "ab", "A", "VPWR", "drv_p"),
    "MNI": ("n", "ab", "A", "VGND", "drv_n"),
    "MNXN1": ("n", "X_N", "A", "VGND", "drv_n"),
    "MNXN2": ("n", "X_N", "A", "VGND", "drv_n"),
    "MNX1": ("n", "X", "ab", "VGND", "tree_n"),
    "MNX2": ("n", "X", "ab", "VGND", "tree_n"),
}
ROWS = {"lo": ["MNI", "MNXN1", "MNXN2"], "p": ["MPI"], "hi": ["MNX1", "MNX2"]}
