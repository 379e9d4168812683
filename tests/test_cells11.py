"""Issue 11's cells: each module's transistor netlist implements its FUNCTION (a
switch-level check, cheap enough for every cell), its hand-drawn schematic netlists to
the same devices, and the damage the issue names is caught."""
import itertools

import pytest

from fractionswing.cells import describe, registry

CELLS11 = ["dsl_and2_x1", "dsl_mux2_x1", "dsl_xor3_x1", "dsl_maj3_x1", "dsl_fa_x1",
           "dsl_ao21_x1", "dsl_and3_x1", "dsl_ao22_x1", "cvsl_xor3_x1", "cvsl_fa_x1"]


def pulled_low(devices, on):
    """Nets joined to VGND through NMOS whose gate net is in `on` (switch level)."""
    low, grow = {"VGND"}, True
    while grow:
        grow = False
        for kind, d, g, s, _ in devices.values():
            if kind == "n" and g in on and (d in low) != (s in low):
                low |= {d, s}
                grow = True
    return low


def gates_high(mod, state):
    """Gate nets that are high for an input state: a DSL load stage's q (q_n) follows
    its pin's true (complement) leg; a CVSL tree is gated by the pins themselves."""
    on = set()
    for p, v in state.items():
        on.add(p if v else f"{p}_N")
    for name, (kind, d, g, s, key) in mod.DEVICES.items():
        if key == "casc_n" and s in on:
            on.add(d)            # cascode from the high leg: its drain q is held high
    return on


def switch_errors(cell, mod=None):
    mod = mod or registry.get(cell)
    sp = describe.spec(cell)
    ins = [p for p, _ in sp["inputs"]]
    errs = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        state = dict(zip(ins, bits))
        low = pulled_low(mod.DEVICES, gates_high(mod, state))
        for out, _ in sp["outputs"]:
            want = describe.evaluate(sp["expr"][out], state)
            got = (f"{out}_N" in low, out in low)
            if got != ((True, False) if want else (False, True)):
                errs.append(f"{state}: {out}={want} but pulled low: {out}_N {got[0]}, {out} {got[1]}")
    return errs


@pytest.mark.parametrize("name", CELLS11)
def test_tree_implements_function(name):
    assert switch_errors(name) == []


def test_switch_check_catches_swapped_legs():
    """Damage: the true and complement legs of S swapped in dsl_mux2_x1's netlist."""
    import types
    mod = registry.get("dsl_mux2_x1")
    swap = {"S": "S_N", "S_N": "S"}
    bad = types.SimpleNamespace(**{k: getattr(mod, k) for k in ("PINS", "FUNCTION")})
    bad.DEVICES = {n: (k, d, swap.get(g, g), swap.get(s, s), key)
                   for n, (k, d, g, s, key) in mod.DEVICES.items()}
    assert switch_errors("dsl_mux2_x1", bad)


@pytest.mark.parametrize("name", CELLS11)
def test_rows_place_every_device(name):
    mod = registry.get(name)
    placed = [d for r in mod.ROWS.values() for d in r]
    assert sorted(placed) == sorted(mod.DEVICES)
