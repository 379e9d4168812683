"""Every least or greatest value the Liberty writer takes, on unequal inputs given in
both orders (no simulation): min_capacitance of DSL outputs (liberty.min_dsl_pin_cap),
max_capacitance (the load axis), default_max_transition (the slew axis), the wire
nearest REF_WIRE that the stage's static power is read at, and each delay and
transition entry of char.collect: the slower of the idle (DC) and after-edge histories.
A test fails if min and max change places."""
from __future__ import annotations

import copy

import pytest

from fractionswing.flows import char, libcheck, liberty

TT = "tt_025C_1v80"


def _cap(v0: float, v1: float) -> dict:
    return {"0": v0, "1": v1}


@pytest.mark.parametrize("order", [0, 1])
def test_min_dsl_pin_cap_takes_the_smallest_leg(order):
    """Two DSL legs of unequal capacitance (each the mean of its two states), in both
    orders and on either of two cells; a CMOS input's smaller capacitance does not count."""
    small, big = _cap(0.002, 0.006), _cap(0.005, 0.007)      # means 4 fF and 6 fF
    legs = [small, big] if order == 0 else [big, small]
    data = {"cells": {
        "dsl_buf_x1": {"cap": {"A": legs[0], "A_N": legs[1]}},
        "dsl_xor2_x1": {"cap": {p: _cap(0.008, 0.008) for p in ("A", "A_N", "B", "B_N")}},
        "ls_c2d_x1": {"cap": {"A": _cap(0.001, 0.001)}}}}
    assert liberty.min_dsl_pin_cap(data) == pytest.approx(0.004, abs=1e-12)
    # the smallest on the other cell, the buffer's legs both larger
    data["cells"]["dsl_xor2_x1"]["cap"]["B_N" if order else "A"] = _cap(0.003, 0.003)
    assert liberty.min_dsl_pin_cap(data) == pytest.approx(0.003, abs=1e-12)


def _output_pins(text: str) -> list:
    """[(cell, output pin group)] of the Liberty text."""
    return [(c.args[0], p) for c in libcheck.parse(text).sub("cell") for p in c.sub("pin")
            if p.attrs.get("direction") == "output"]


def _is_dsl(cell: str, pin) -> bool:
    kinds = {o + s: k for o, k in char.CELLS[cell]["outputs"] for s in ("", "_N")}
    return kinds[pin.args[0]] == "dsl"


@pytest.mark.parametrize("leg", [("dsl_xor2_x1", "B_N"), ("dsl_and2_x1", "A")])
def test_min_capacitance_written_is_the_smallest(leg):
    """The committed tt data with one DSL leg's capacitance made the library's smallest
    (a leg late in one cell, then an early leg of another): every DSL output's
    min_capacitance is that leg's."""
    d = char.load(liberty.data_path(TT))
    low = min(v for cd in d["cells"].values() for c in cd["cap"].values()
              for v in c.values()) / 2
    cell, pin = leg
    d["cells"][cell]["cap"][pin] = _cap(low, low)
    text = liberty.render(d)
    outs = [p for c, p in _output_pins(text) if _is_dsl(c, p)]
    assert outs and all(float(p.attrs["min_capacitance"]) == pytest.approx(low, abs=1e-6)
                        for p in outs), [p.attrs["min_capacitance"] for p in outs]


def _permuted(ax: list, first: bool) -> list:
    """`ax` out of order, its largest value first or last."""
    big = max(ax)
    rest = sorted((v for v in ax if v != big), reverse=True)
    rest = rest[1::2] + rest[::2]            # neither ascending nor descending
    return [big] + rest if first else rest + [big]


@pytest.mark.parametrize("first", [True, False])
def test_max_capacitance_and_max_transition_are_the_largest(first):
    """The load and slew axes unsorted, the largest first or last: max_capacitance of
    CMOS outputs is the largest load, of DSL outputs the receiver's pin capacitance plus
    the largest wire, default_max_transition the slowest slew."""
    d = char.load(liberty.data_path(TT))
    idx = copy.deepcopy(d["index"])
    for k in ("slew", "wire", "cload"):
        d["index"][k] = _permuted(idx[k], first)
        assert d["index"][k] not in (sorted(idx[k]), sorted(idx[k], reverse=True))
    text = liberty.render(d)
    lib = libcheck.parse(text)
    assert float(lib.attrs["default_max_transition"]) == max(idx["slew"])
    want_dsl = liberty._term_cap(d) + max(idx["wire"])
    for c, p in _output_pins(text):
        want = want_dsl if _is_dsl(c, p) else max(idx["cload"])
        assert float(p.attrs["max_capacitance"]) == pytest.approx(want, abs=2e-6), p.args


@pytest.mark.parametrize("order", [0, 1])
def test_stage_static_reads_the_nearest_wire(order):
    """The wires 4 fF and 6.5 fF around REF_WIRE (5 fF), in both orders, with a far one:
    the static level is read at 4 fF's column (the nearest), not at the farthest."""
    assert liberty.REF_WIRE == 0.005
    wires = [0.0040, 0.0065, 0.03]
    level = {0.0040: 10.0, 0.0065: 20.0, 0.03: 30.0}
    if order:
        wires = wires[::-1]
    row = [level[w] for w in wires]
    data = {"index": {"wire": wires},
            "cells": {"dsl_buf_x1": {"arcs": [{"pterm_r": [row, row], "pterm_f": [row, row]}]}}}
    assert liberty.stage_static_nW(data) == 10.0


# ---------------------------------------------------------------- char: slower history
def _collect(delays: dict, slews: dict) -> dict:
    """char.collect on a synthetic ngspice echo of one cell (ls_c2d_x1, one arc, one
    grid point): delays/slews {(input edge, history): ns}."""
    cc = char.check_corner(TT)
    benches = char.timing_benches(["ls_c2d_x1"])
    sl = 0.1
    info = {"corner": TT, **cc, "vref": 1.0, "vref_source": "test", "sources": {},
            "meta": [{"kind": "leak", "b": "k0", "cell": "ls_c2d_x1", "state": {"A": 0},
                      "made": []}],
            "benches": benches, "points": [(0, 0, sl, 0.005, 0.005)]}
    lines = ["@@ kind=levels vhi=0.7 vlo=0.1", "@@ kind=leak b=k0 ivpwr=1e-9 ivref=0"]
    rt = sl / char.SLEW_FRAC
    for t in benches:
        kv = {}
        for e, t0, _, h in char.EDGES[t["hist"]]:
            kv.update({f"{e}{q}": 1e-12 for q in "esqhg"})
            tin = (t0 + rt / 2) * 1e-9
            kv.update({f"o0{e}{q}": 1e-12 for q in "lmnuv"})
            kv[f"o0{e}x"] = tin + delays[(e, h)] * 1e-9
            kv[f"o0{e}a"] = tin
            kv[f"o0{e}b"] = tin + slews[(e, h)] * 1e-9
        lines.append(f"@@ kind=t i=0 j=0 b={t['b']} "
                     + " ".join(f"{k}={v!r}" for k, v in kv.items()))
    lines.append("@@ kind=done")
    res = char.collect("\n".join(lines), info)
    [arc] = res["cells"]["ls_c2d_x1"]["arcs"]
    return arc


@pytest.mark.parametrize("dc_slower", [True, False])
def test_collect_keeps_the_slower_history(dc_slower):
    """Each delay and transition entry is the larger of its idle-pair (dc) and
    after-edge value: the dc one larger, then the after-edge one, for both input edges."""
    fast, slow = 0.10, 0.25
    delays, slews = {}, {}
    for e in "rf":
        delays[(e, "dc")], delays[(e, "edge")] = (slow, fast) if dc_slower else (fast, slow)
        slews[(e, "dc")], slews[(e, "edge")] = (2 * slow, 2 * fast) if dc_slower \
            else (2 * fast, 2 * slow)
    arc = _collect(delays, slews)
    for e in "rf":
        for h in ("dc", "edge"):
            assert arc["hist"][f"delay_{e}"][h][0][0] == pytest.approx(delays[(e, h)], abs=1e-6)
        assert arc[f"delay_{e}"][0][0] == pytest.approx(slow, abs=1e-6), arc[f"delay_{e}"]
        assert arc[f"slew_{e}"][0][0] == pytest.approx(2 * slow, abs=1e-6), arc[f"slew_{e}"]
