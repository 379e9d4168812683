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
