"""dsl_xor2_x1: load stages on A/A_N and B/B_N and a six-NMOS differential XOR tree
with open-drain outputs; X = A ^ B.

Tree: the bottom pair MB1 (qb) / MB2 (qb_n) from VGND to m1 / m2; on m1, MT1 (qa) to X
and MT2 (qa_n) to X_N; on m2, MT3 (qa) to X_N and MT4 (qa_n) to X.

Described as its transistor netlist (xschem/dsl_xor2_x1.sch) and a stacked-row plan in
grid units (cells/stacked.py renders and checks it), twelve sites wide:
  lower row   the four cascodes, B's stage left and A's right, VREF's pad between them
  PMOS band   one island per stage; every load reaches its pad in the lower channel
  upper row   the whole tree in one island: m1 VGND m2 X m1 X_N m2
All four inputs are in the lower channel, so the loads' drains are free upwards and the
tree's gates take them straight from the band. In each stage the drains cross once: one
cascode drain leaves on met1 from its own strip to a riser under its load. The cascode
gates share one poly bar just over the row; its pad stands in the row between the
stages, on the VREF track.
m1 and m2 are strapped on met2 over the upper row at two heights; qa joins its second
pad on met1 over qa_n's, which share li1 along the band.
"""
from .dsl_netlists import load_stage

FUNCTION = "X = A ^ B"
DESCRIPTION = ("DSL XOR2: load stages on A/A_N and B/B_N and a differential NMOS tree "
               "with open-drain outputs X/X_N.")
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "X": "output",
        "X_N": "output", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n", "A"),
    **load_stage("B", "B_N", "qb", "qb_n", "B"),
    "MT1": ("n", "X", "qa", "m1", "tree_n"),
    "MT2": ("n", "X_N", "qa_n", "m1", "tree_n"),
    "MT3": ("n", "X_N", "qa", "m2", "tree_n"),
    "MT4": ("n", "X", "qa_n", "m2", "tree_n"),
    "MB1": ("n", "m1", "qb", "VGND", "tree_n"),
    "MB2": ("n", "m2", "qb_n", "VGND", "tree_n"),
}


def _load_pad(net, dev, pad, fingers):
    """A v pad under the band, its poly on a bar joining dev's fingers."""
    first, last = fingers
    return [("gate", dev, "lo:pb"),
            ("poly", net, [(min(pad, first), "lo:pb"), (max(pad, last), "lo:pb")]),
            ("pad", net, pad, "lo:pv", "v")]


def _strap(net, xs, level):
    """Two cut pairs on each strip and a met2 strap over the upper row between them."""
    out = []
    for x in xs:
        out += [("mcon", net, x, "hi:vref", "v"), ("via", net, x, f"hi:{level}", "h")]
    a, b = xs
    return out + [("met2", net, [(a, f"hi:{level}"), (b, f"hi:{level}")])]


PLAN = {
    "sites": 12,
    "rows": {
        "lo": [[(3, "B_N"), "MCBN", (9, "qb_n")], [(14, "qb"), "MCB", (20, "B")],
               [(28, "A"), "MCA", (34, "qa")], [(39, "qa_n"), "MCAN", (45, "A_N")]],
        "p": [[(5, "VPWR"), "MPB", (9, "qb"), "MPB", (13, "VPWR"), "MPBN", (17, "qb_n"), "MPBN",
               (21, "VPWR")],
              [(27, "VPWR"), "MPAN", (31, "qa_n"), "MPAN", (35, "VPWR"), "MPA", (39, "qa"), "MPA",
               (43, "VPWR")]],
        "hi": [[(4, "m1"), "MB1", (10, "VGND"), "MB2", (16, "m2"), "MT4", (22, "X"), "MT1",
                (30, "m1"), "MT2", (38, "X_N"), "MT3", (44, "m2")]],
    },
    "wires": [
        # VREF: one bar over the lower row joins the cascode gates; its pad stands in the
        # row between the stages, on the track
        ("gate", "MCBN", "lo:cv"), ("gate", "MCB", "lo:cv"), ("gate", "MCA", "lo:cv"),
        ("gate", "MCAN", "lo:cv"), ("poly", "VREF", [(6, "lo:cv"), (42, "lo:cv")]),
        ("pad", "VREF", 24, "lo:vp", "v"), ("mcon", "VREF", 24, "lo:vp", "v"),
        ("via", "VREF", 24, "lo:vp", "v"),
        # the loads' pads, each beside its own fingers
        *_load_pad("B_N", "MPB", 4, (7, 11)), *_load_pad("B", "MPBN", 21, (15, 19)),
        *_load_pad("A", "MPAN", 27, (29, 33)), *_load_pad("A_N", "MPA", 44, (37, 41)),
        # inputs from the cascode sources to those pads
        ("li1", "B_N", [(2, "lo:n"), (3, "lo:n"), (3, "lo:pv")]),
        ("li1", "B", [(18, "lo:n"), (21, "lo:n"), (21, "lo:pv")]),
        ("li1", "A", [(30, "lo:n"), (27, "lo:n"), (27, "lo:pv")]),
        ("li1", "A_N", [(46, "lo:n"), (45, "lo:n"), (45, "lo:pv")]),
        # the cascode drains to the load drains: one on li1, one on met1 from its strip
        ("li1", "qb", [(14, "lo:n"), (14, "lo:c"), (9, "lo:c"), (9, "p")]),
        ("mcon", "qb_n", 9, "lo:vref", "v"), ("met1", "qb_n", [(9, "lo:vref"), (9, "lo:m"), (17, "lo:m")]),
        ("mcon", "qb_n", 17, "lo:m", "v"), ("li1", "qb_n", [(17, "lo:m"), (17, "p")]),
        ("li1", "qa", [(34, "lo:n"), (34, "lo:c"), (39, "lo:c"), (39, "p")]),
        ("mcon", "qa_n", 39, "lo:vref", "v"), ("met1", "qa_n", [(39, "lo:vref"), (39, "lo:m"), (31, "lo:m")]),
        ("mcon", "qa_n", 31, "lo:m", "v"), ("li1", "qa_n", [(31, "lo:m"), (31, "p")]),
        # the load drains up to the tree's gates, each turning along the band to its pad
        ("gate", "MB1", "hi:m"), ("pad", "qb", 7, "hi:m", "v"),
        ("li1", "qb", [(9, "p"), (9, "hi:r"), (7, "hi:r"), (7, "hi:m")]),
        ("gate", "MB2", "hi:m"), ("pad", "qb_n", 13, "hi:m", "v"),
        ("li1", "qb_n", [(17, "p"), (17, "hi:r"), (13, "hi:r"), (13, "hi:m")]),
        ("gate", "MT4", "hi:m"), ("pad", "qa_n", 20, "hi:m", "v"),
        ("gate", "MT2", "hi:m"), ("pad", "qa_n", 34, "hi:m", "v"),
        ("li1", "qa_n", [(31, "p"), (31, "hi:r")]),
        ("li1", "qa_n", [(20, "hi:m"), (20, "hi:r"), (34, "hi:r"), (34, "hi:m")]),
        ("gate", "MT1", "hi:m"), ("pad", "qa", 26, "hi:m", "v"),
        ("gate", "MT3", "hi:m"), ("pad", "qa", 41, "hi:m", "v"),
        ("li1", "qa", [(39, "p"), (39, "hi:r"), (41, "hi:r"), (41, "hi:m")]),
        ("mcon", "qa", 26, "hi:mp", "v"), ("mcon", "qa", 41, "hi:mp", "v"),
        ("met1", "qa", [(26, "hi:mp"), (41, "hi:mp")]),
        # the tree's inner nodes on met2 over the row: m1 (over X) next to the rail, m2 (over
        # X and X_N) inner; X leaves down its channel between m2's landing and qa's contact,
        # X_N up over m2's strap
        *_strap("m1", (4, 30), "s1"), *_strap("m2", (16, 44), "s2"),
    ],
}
