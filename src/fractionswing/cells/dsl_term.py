"""dsl_term: a DSL load stage alone, to terminate a reduced-swing pair that no
gate reads (it holds the pair's levels as a real receiver would).

Described as its transistor netlist (xschem/dsl_term.sch) and a stacked-row plan in grid
units (dsl_netlists.load_stage_plan; cells/stacked.py renders and checks it)."""
from .dsl_netlists import load_stage, load_stage_plan

FUNCTION = None
DESCRIPTION = "DSL terminator: one load stage on A/A_N with no logic, for an otherwise unread pair."
PINS = {"A": "input", "A_N": "input", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    **load_stage("A", "A_N", "qa", "qa_n"),
}
_ROWS, _WIRES = load_stage_plan("A", "A_N", "qa", "qa_n")
PLAN = {"sites": 6, "rows": _ROWS, "wires": _WIRES}
