"""vref_sw: the VREF switch of a sleep island. SLEEP = 0: a transmission gate (MPP,
MNP) passes VREF_IN (from vref_gen, the always-on side) onto VREF (the island's
track). SLEEP = 1: the gate opens and MNC clamps VREF to VGND, so every cascode of the
island turns off and its load stages stop drawing current (every pair of the island
then ends at 0/0; iso_d2c_* cells read them).

In a row the VREF met2 track is cut inside this cell: its left part is VREF_IN, its
right part VREF (mirrored placement swaps the sides). Cells abutting on the VREF_IN
side share the generator's VREF, cells on the VREF side the island's.

Described as its transistor netlist (xschem/vref_sw.sch) and a device order per row;
cells/generator.py places and routes it on the dense template."""

FUNCTION = "VREF = ~SLEEP"     # 1: VREF follows VREF_IN; 0: VREF clamped to VGND
DESCRIPTION = ("VREF switch: passes VREF_IN onto the island's VREF while SLEEP = 0, "
               "disconnects and clamps VREF to VGND while SLEEP = 1.")
PINS = {"SLEEP": "input", "VREF": "output", "VREF_IN": "bias", "VPWR": "power",
        "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
VREF_SPLIT = ("VREF_IN", "VREF")     # the track's left part, right part

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    "MPI": ("p", "sb", "SLEEP", "VPWR", "sw_p"),
    "MNI": ("n", "sb", "SLEEP", "VGND", "drv_n"),
    "MPP": ("p", "VREF", "SLEEP", "VREF_IN", "sw_p"),
    "MNP": ("n", "VREF", "sb", "VREF_IN", "casc_n"),   # L 0.30: its gate on a column of its own
    "MNC": ("n", "VREF", "SLEEP", "VGND", "drv_n"),
}
ROWS = {"lo": ["MNP", "MNC"], "p": ["MPP", "MPI"], "hi": ["MNI"]}
