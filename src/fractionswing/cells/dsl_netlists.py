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
