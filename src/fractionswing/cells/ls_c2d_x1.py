"""ls_c2d_x1: level shifter from a full-swing CMOS input A onto a DSL open-drain
pair X/X_N (X_N pulled low when A = 1, X pulled low when A = 0 through the inverter
output ab).

Described as its transistor netlist (xschem/ls_c2d_x1.sch) and a device order per row;
cells/generator.py places and routes it on the dense template."""

FUNCTION = "X = A"
DESCRIPTION = ("Level shifter CMOS to DSL: full-swing input A drives the open-drain "
               "reduced-swing pair X/X_N.")
PINS = {"A": "input", "X": "output", "X_N": "output", "VREF": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    "MPI": ("p", "ab", "A", "VPWR", "drv_p"),
    "MNI": ("n", "ab", "A", "VGND", "drv_n"),
    "MNXN": ("n", "X_N", "A", "VGND", "tree_n"),
    "MNX": ("n", "X", "ab", "VGND", "tree_n"),
}
ROWS = {"lo": ["MNXN", "MNI"],      # share VGND
        "p": ["MPI"],
        "hi": ["MNX"]}
