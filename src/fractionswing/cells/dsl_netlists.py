"""Transistor netlists shared by the generated DSL cells (cells/generator.py)."""


def load_stage(a, a_n, q, q_n, tag="A"):
    """One DSL load stage on the pair a/a_n: cascodes at VREF from the inputs to q/q_n
    and PMOS loads each gated by the opposite input (as xschem/dsl_load.sch).
    Devices as (kind, drain, gate, source, size key)."""
    return {
        f"MP{tag}": ("p", q, a_n, "VPWR", "load_p"),
        f"MP{tag}N": ("p", q_n, a, "VPWR", "load_p"),
        f"MC{tag}": ("n", q, "VREF", a, "casc_n"),
        f"MC{tag}N": ("n", q_n, "VREF", a_n, "casc_n"),
    }


def cvsl_load(x, x_n, tag="X"):
    """The load of a CVSL output pair: two cross-coupled PMOS from VPWR, each gated by
    the other leg, so the leg that the tree does not pull down is held at VPWR.
    Devices as (kind, drain, gate, source, size key)."""
    return {
        f"MP{tag}": ("p", x, x_n, "VPWR", "cvsl_p"),
        f"MP{tag}N": ("p", x_n, x, "VPWR", "cvsl_p"),
    }


def load_stage_plan(a, a_n, q, q_n, tag="A", o=0):
    """The stacked-row plan (cells/stacked.py) of load_stage(a, a_n, q, q_n, tag), six
    sites wide from quarter site o: a's cascode next to the bottom rail, a_n's next to
    the top one, the four load fingers across VPWR between them. Each input reaches the
    fingers it gates in its own channel (a below the PMOS band, a_n above), so the inputs
    never cross; VREF climbs from its track to the upper cascode on met2. q is reached in
    the lower channel left of a's column, q_n in the upper one right of a_n's.
    Returns (rows, wires)."""
    mc, mcn, mp, mpn = f"MC{tag}", f"MC{tag}N", f"MP{tag}", f"MP{tag}N"
    rows = {
        "lo": [[(o + 8, q), mc, (o + 14, a)]],
        "p": [[(o + 4, "VPWR"), mp, (o + 8, q), mp, (o + 12, "VPWR"),
               mpn, (o + 16, q_n), mpn, (o + 20, "VPWR")]],
        "hi": [[(o + 10, a_n), mcn, (o + 16, q_n)]],
    }
    wires = [
        # VREF: from its track up to the lower cascode's pad, on to the upper one's
        ("gate", mc, "lo:c"), ("pad", "VREF", o + 11, "lo:c", "v"),
        ("mcon", "VREF", o + 11, "lo:c", "v"), ("via", "VREF", o + 11, "lo:cv", "v"),
        ("gate", mcn, "hi:c"), ("pad", "VREF", o + 13, "hi:c", "v"),
        ("mcon", "VREF", o + 13, "hi:c", "v"), ("via", "VREF", o + 13, "hi:cv", "v"),
        ("met2", "VREF", [(o + 12, "lo:vref"), (o + 12, "hi:cv"), (o + 13, "hi:cv")]),
        # the cascode drains up (q) and down (q_n) to the load drains
        ("li1", q, [(o + 8, "lo:n"), (o + 8, "p")]),
        ("li1", q_n, [(o + 16, "hi:n"), (o + 16, "p")]),
        # each input from its cascode's source to the pad under (over) its load fingers
        ("li1", a, [(o + 14, "lo:n"), (o + 14, "lo:ph")]),
        ("pad", a, o + 17, "lo:ph", "h"), ("gate", mpn, "lo:ph"),
        ("li1", a_n, [(o + 10, "hi:n"), (o + 10, "hi:ph")]),
        ("pad", a_n, o + 7, "hi:ph", "h"), ("gate", mp, "hi:ph"),
    ]
    return rows, wires
