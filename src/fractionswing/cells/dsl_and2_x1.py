"""dsl_and2_x1: load stages on A/A_N and B/B_N and a split NMOS tree; X = A & B.

Tree (open drain; a leg is pulled low when its value is 0):
  X_N: qa over qb in series (low when A & B), depth 2, B at the bottom;
  X:   qa_n and qb_n in parallel to VGND (low when ~A | ~B), depth 1.
The two sides share no node: a shared (DCVS) tree has the same four devices but puts
X's pull-down through the series node as well; split, X falls through one device and
the series node m carries two drains only. A sits on top (next to the output), so a
late A discharges only X_N; B's stage pulls m, which the on qa has already joined to X_N.

Described as its transistor netlist (xschem/dsl_and2_x1.sch) and a stacked-row plan in
grid units (cells/stacked.py renders and checks it), ten sites wide:
  lower row   MCA | series half of the tree (X_N) | MCB
  PMOS band   MPAN MPA MPB MPBN, one island, VPWR shared between the devices
  upper row   parallel half of the tree (X) | MCAN | MCBN
Each PMOS device reaches its gate pad through a poly bar just under (over) the band and
a stem to a pad beside its own fingers, so that a pad never sits under a drain: qa and qb
rise through the lower channel, qa_n through the upper one, each on li1 along the band.
qb_n crosses the upper channel on met1 to MTBN at the far end.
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


def _pmos_pad(net, dev, x, half, fingers):
    """A v pad at x beside dev's fingers, a stem to the bar and the bar across them."""
    first, last = fingers
    return [("pad", net, x, f"{half}:c", "v"), ("poly", net, [(x, f"{half}:c"), (x, f"{half}:pb")]),
            ("poly", net, [(first, f"{half}:pb"), (last, f"{half}:pb")]),
            ("gate", dev, f"{half}:pb")]


def _vref(dev, x, half):
    return [("gate", dev, f"{half}:c"), ("pad", "VREF", x, f"{half}:c", "v"),
            ("mcon", "VREF", x, f"{half}:c", "v"), ("via", "VREF", x, f"{half}:cv", "v")]


PLAN = {
    "sites": 10,
    "rows": {
        "lo": [[(3, "qa"), "MCA", (9, "A")],
               [(14, "X_N"), "MTA", (18, "m"), "MBB", (22, "VGND")],
               [(27, "qb"), "MCB", (33, "B")]],
        "p": [[(5, "VPWR"), "MPAN", (9, "qa_n"), "MPAN", (13, "VPWR"), "MPA", (17, "qa"), "MPA",
               (21, "VPWR"), "MPB", (25, "qb"), "MPB", (29, "VPWR"), "MPBN", (33, "qb_n"), "MPBN",
               (37, "VPWR")]],
        "hi": [[(3, "VGND"), "MTBN", (7, "X"), "MTAN", (11, "VGND")],
               [(18, "A_N"), "MCAN", (24, "qa_n")],
               [(31, "B_N"), "MCBN", (37, "qb_n")]],
    },
    "wires": [
        # VREF: the lower cascodes drop onto the track, the upper ones share a met2 climb
        *_vref("MCA", 6, "lo"), *_vref("MCB", 30, "lo"),
        *_vref("MCAN", 21, "hi"), *_vref("MCBN", 34, "hi"),
        ("met2", "VREF", [(30, "lo:vref"), (30, "hi:cv")]),
        ("met2", "VREF", [(21, "hi:cv"), (34, "hi:cv")]),
        # inputs: from each cascode's source to the pad of the loads it gates
        ("li1", "A", [(9, "lo:n"), (10, "lo:n"), (10, "lo:c"), (11, "lo:c")]), *_pmos_pad("A", "MPAN", 11, "lo", (7, 11)),
        ("li1", "B", [(33, "lo:n"), (34, "lo:n"), (34, "lo:c"), (35, "lo:c")]), *_pmos_pad("B", "MPBN", 35, "lo", (31, 35)),
        ("li1", "A_N", [(18, "hi:n"), (18, "hi:c"), (15, "hi:c")]), *_pmos_pad("A_N", "MPA", 15, "hi", (15, 19)),
        ("li1", "B_N", [(31, "hi:n"), (31, "hi:c"), (27, "hi:c")]), *_pmos_pad("B_N", "MPB", 27, "hi", (23, 27)),
        # the loads' outputs: cascode drain to load drain, and on to the tree's gates
        ("li1", "qa", [(3, "lo:n"), (3, "lo:r"), (17, "lo:r"), (17, "p")]),
        ("li1", "qa", [(16, "lo:m"), (16, "lo:r")]), ("gate", "MTA", "lo:m"), ("pad", "qa", 16, "lo:m", "v"),
        ("li1", "qb", [(27, "lo:n"), (27, "lo:r"), (25, "lo:r"), (25, "p")]),
        ("li1", "qb", [(21, "lo:m"), (21, "lo:r"), (25, "lo:r")]), ("gate", "MBB", "lo:m"),
        ("pad", "qb", 21, "lo:m", "v"),
        ("li1", "qa_n", [(24, "hi:n"), (24, "hi:r"), (9, "hi:r"), (9, "p")]),
        ("li1", "qa_n", [(10, "hi:m"), (10, "hi:r")]), ("gate", "MTAN", "hi:m"),
        ("pad", "qa_n", 10, "hi:m", "v"),
        ("li1", "qb_n", [(37, "hi:n"), (37, "hi:r"), (33, "hi:r"), (33, "p")]),
        ("mcon", "qb_n", 35, "hi:r", "h"), ("met1", "qb_n", [(35, "hi:r"), (4, "hi:r"), (4, "hi:m")]),
        ("mcon", "qb_n", 4, "hi:m", "v"), ("gate", "MTBN", "hi:m"), ("pad", "qb_n", 4, "hi:m", "v"),
        # pins off the hd tracks reach one
        ("li1", "B_N", [(31, "hi:n"), (30, "hi:n")]), ("li1", "X", [(7, "hi:n"), (6, "hi:n")]),
    ],
}
