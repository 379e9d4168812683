"""The cell list. Each cell module describes its function, pins and the column plan
once; every view is generated from that description plus the drawn layout."""
from importlib import import_module
from pathlib import Path

import yaml

from ..errors import FsError

CELL_MODULES = ["dsl_buf_x1", "dsl_xor2_x1", "dsl_term", "ls_c2d_x1", "ls_d2c_x1",
                "ls_c2d_x2", "ls_d2c_x2", "ls_d2c_x4", "iso_d2c_lo_x1", "iso_d2c_hi_x1",
                "vref_sw", "dsl_and2_x1", "dsl_mux2_x1", "dsl_and3_x1",
                "dsl_ao21_x1", "dsl_maj3_x1"]
# Bias cells: laid out and signed off like the others (build, DRC, LVS, PEX, LEF, audit)
# but without a logic function, so the logic flows (sim, char, Liberty, Verilog) skip them.
SUPPORT_MODULES = ["vref_gen"]
# Described (module, schematic, vectors, Verilog) but not yet placed by the generator:
# known to get() and the schematic/netlist flows, left out of names() (every flow that
# builds or signs off all cells) until their layout passes. Issue 11.
# A cell leaves this list when it joins CELL_MODULES (dsl_and2_x1, dsl_mux2_x1 did), and
# returns to it when its layout fails a library check: dsl_xor3_x1 routes and signs off,
# but its A arcs' Liberty fails the idle-pair accuracy at ss (issue 13; docs/unmet.md).
DESCRIBED_MODULES = ["dsl_xor3_x1", "dsl_ao22_x1", "dsl_fa_x1", "cvsl_xor3_x1", "cvsl_fa_x1"]
SIZES_FILE = Path(__file__).with_name("sizes.yaml")


def names():
    return list(CELL_MODULES)


def layout_names():
    """Every cell with a layout: the logic cells and the bias cells."""
    return list(CELL_MODULES) + list(SUPPORT_MODULES)


def described():
    """Every cell with a module: those with a layout and those awaiting one."""
    return layout_names() + [n for n in DESCRIBED_MODULES if n not in layout_names()]


def get(name):
    if name not in described():
        raise FsError(f"unknown cell '{name}'; known cells: {', '.join(described())}")
    return import_module(f"{__package__}.{name}")


def sizes():
    """Device sizes in integer nm, keyed as in sizes.yaml."""
    raw = yaml.safe_load(SIZES_FILE.read_text())
    out = {}
    for key, v in raw.items():
        if isinstance(v, dict) and "w" in v:
            out[key] = {"model": v["model"], "w": int(round(v["w"] * 1000)),
                        "l": int(round(v["l"] * 1000)), "nf": int(v.get("nf", 1))}
        else:
            out[key] = v
    return out


def draw(name, placements=None):
    """The cell's Canvas; a generated cell with no committed plan is searched, routing
    at most `placements` placements (generator.PLACEMENTS when None)."""
    mod = get(name)
    if hasattr(mod, "PLAN"):             # a netlist and its hand-written stacked plan
        from .stacked import render
        c = render(name, mod, sizes())
    elif hasattr(mod, "DEVICES"):        # described as a netlist: the dense generator
        from .generator import generate
        c = generate(name, mod, sizes(), placements)
    else:                                # drawn column by column (canvas.py)
        c = mod.draw(sizes())
    c.finish()
    return c
