"""A former search description kept as a generator test case: dsl_and2_x1 as the block
search described it before the cell moved to a hand-written stacked-row plan (commit
2459669); the library's dsl_and2_x1 no longer uses it. tests/test_generator.py and
tests/test_generator_taps.py place and route it from its plan as committed then
(tests/cases/plans/search_and2.json, found by pointing generator.PLANS at
tests/cases/plans), and run the block search's pad beam on it. DEVICES, BLOCKS, ROWS,
FUNCTION and PINS are the former module's; DEVICES is written out as load_stage built
it, so the plan's key does not move with the library's netlists.

Load stages on A/A_N and B/B_N and a split NMOS tree; X = A & B.
  X_N: qa over qb in series (low when A & B), depth 2, B at the bottom;
  X:   qa_n and qb_n in parallel to VGND (low when ~A | ~B), depth 1.
"""

FUNCTION = "X = A & B"
PINS = {"A": "input", "A_N": "input", "B": "input", "B_N": "input", "X": "output",
        "X_N": "output", "VREF": "bias", "VPWR": "power", "VGND": "ground",
        "VPB": "nwell", "VNB": "pwell"}

# name: (kind, drain, gate, source, size key in sizes.yaml)
DEVICES = {
    # load_stage("A", "A_N", "qa", "qa_n", "A")
    "MPA": ("p", "qa", "A_N", "VPWR", "load_p"),
    "MPAN": ("p", "qa_n", "A", "VPWR", "load_p"),
    "MCA": ("n", "qa", "VREF", "A", "casc_n"),
    "MCAN": ("n", "qa_n", "VREF", "A_N", "casc_n"),
    # load_stage("B", "B_N", "qb", "qb_n", "B")
    "MPB": ("p", "qb", "B_N", "VPWR", "load_p"),
    "MPBN": ("p", "qb_n", "B", "VPWR", "load_p"),
    "MCB": ("n", "qb", "VREF", "B", "casc_n"),
    "MCBN": ("n", "qb_n", "VREF", "B_N", "casc_n"),
    "MTA": ("n", "X_N", "qa", "m", "tree_n"),
    "MBB": ("n", "m", "qb", "VGND", "tree_n"),
    "MTAN": ("n", "X", "qa_n", "VGND", "tree_n"),
    "MTBN": ("n", "X", "qb_n", "VGND", "tree_n"),
}
# placed as blocks side by side (cells/generator.py, block mode): each load stage with
# its cascodes and loads in columns of its own, the tree between them
BLOCKS = [{"lo": ["MCA", "MCAN"], "p": ["MPA", "MPAN"]},
          {"hi": ["MTA", "MBB", "MTAN", "MTBN"]},
          {"lo": ["MCB", "MCBN"], "p": ["MPB", "MPBN"]}]
ROWS = {r: [d for b in BLOCKS for d in b.get(r, [])] for r in ("lo", "p", "hi")}
