"""What every view needs to know about a cell's logic, read from its one description
(the cell module's PINS and FUNCTION): which pins are inputs and outputs, which of them
are pairs, the Boolean function of every output leg, and the benches that time it.

FUNCTION is written in Verilog operators over the input pin names (~ & ^ |, with
Verilog's precedence: ~ then & then ^ then |), one equation per output, several
separated by ";":  "SUM = A ^ B ^ CIN; COUT = (A & B) | (A & CIN) | (B & CIN)".
A pin P whose complement P_N is also a pin is a pair; its kind is the cell's PAIRS
("dsl": reduced swing, received by a load stage; "cvsl": full-swing pair). Any other
logic pin is a CMOS pin. The complement leg of an output pair is the inverse of its
true leg; the complement leg of an input pair always carries the inverse of the true.
"""
from __future__ import annotations

import itertools
import re

from ..errors import FsError
from . import registry

_EQ = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$")
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([~&|^()]))")


class _Bit:
    """A logic value whose operators follow Verilog (Python's & ^ | have the same
    precedence order; ~ is redefined as the one-bit inverse)."""
    __slots__ = ("v",)

    def __init__(self, v):
        self.v = int(v) & 1

    def __and__(self, o):
        return _Bit(self.v & o.v)

    def __or__(self, o):
        return _Bit(self.v | o.v)

    def __xor__(self, o):
        return _Bit(self.v ^ o.v)

    def __invert__(self):
        return _Bit(1 - self.v)


def _tokens(expr: str, names: set[str], cell: str) -> list[str]:
    out, pos = [], 0
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            if expr[pos:].strip() == "":
                break
            raise FsError(f"{cell}: cannot read FUNCTION at '{expr[pos:]}'")
        name, op = m.groups()
        if name is not None and name not in names:
            raise FsError(f"{cell}: FUNCTION names '{name}', which is no input pin")
        out.append(name or op)
        pos = m.end()
    return out


def equations(cell: str, function: str, inputs: list[str]) -> dict[str, str]:
    """{output: expression} of a FUNCTION string, every name checked."""
    eqs = {}
    for part in filter(str.strip, function.split(";")):
        m = _EQ.match(part)
        if not m:
            raise FsError(f"{cell}: FUNCTION part '{part.strip()}' is not 'OUT = expression'")
        out, expr = m.groups()
        toks = _tokens(expr, set(inputs), cell)
        if not toks:
            raise FsError(f"{cell}: FUNCTION gives {out} no expression")
        eqs[out] = " ".join(toks)
        try:
            evaluate(eqs[out], {n: 0 for n in inputs})
        except (SyntaxError, TypeError):
            raise FsError(f"{cell}: FUNCTION of {out} is not a complete expression: "
                          f"'{expr}'") from None
    return eqs


def evaluate(expr: str, state: dict[str, int]) -> int:
    return eval(expr, {"__builtins__": {}}, {k: _Bit(v) for k, v in state.items()}).v


def liberty_expr(expr: str) -> str:
    """The same expression in Liberty syntax (! for ~, & ^ | kept, spaces dropped)."""
    return expr.replace("~", "!").replace(" ", "")


def _logic_pins(pins: dict, direction: str) -> list[str]:
    names = [p for p, d in pins.items() if d == direction]
    return [p for p in names if not (p.endswith("_N") and p[:-2] in names)]


def spec(cell: str) -> dict:
    """{"inputs": [(pin, kind)], "outputs": [(pin, kind)], "function": {leg: liberty
    expression}, "expr": {out: expression}, "benches": [(pin, side, {out: sense})]}.

    benches: for every input and every state of the other inputs in which toggling
    that input toggles at least one output, the outputs it toggles and their sense
    (+1: the output follows the input). Every output-toggling single-input transition
    of the function is one bench."""
    mod = registry.get(cell)
    pins = mod.PINS
    pair_kind = getattr(mod, "PAIRS", "dsl")
    if pair_kind not in ("dsl", "cvsl"):
        raise FsError(f"{cell}: PAIRS must be 'dsl' or 'cvsl', not {pair_kind!r}")
    kinds = {}
    for direction in ("input", "output"):
        for p in _logic_pins(pins, direction):
            kinds[p] = pair_kind if f"{p}_N" in pins else "cmos"
    ins = [(p, kinds[p]) for p in _logic_pins(pins, "input")]
    outs = [(p, kinds[p]) for p in _logic_pins(pins, "output")]
    names = [p for p, _ in ins]
    expr = equations(cell, getattr(mod, "FUNCTION", ""), names) if outs else {}
    if sorted(expr) != sorted(p for p, _ in outs):
        raise FsError(f"{cell}: FUNCTION defines {sorted(expr)} but the output pins are "
                      f"{sorted(p for p, _ in outs)}")
    function = {}
    for p, kind in outs:
        function[p] = liberty_expr(expr[p])
        if kind != "cmos":
            e = liberty_expr(expr[p])
            function[p + "_N"] = f"!{e}" if re.fullmatch(r"\w+", e) else f"!({e})"
    benches = []
    for pin in names:
        others = [q for q in names if q != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            senses = {}
            for out, _ in outs:
                lo = evaluate(expr[out], {**side, pin: 0})
                hi = evaluate(expr[out], {**side, pin: 1})
                if lo != hi:
                    senses[out] = +1 if hi else -1
            if senses:
                benches.append((pin, side, senses))
    # a bias cell (registry.SUPPORT_MODULES) makes its bias pins (vref_gen's VREF); every
    # other cell receives them
    bias = [p for p, d in pins.items() if d == "bias"] if cell in registry.SUPPORT_MODULES else []
    return {"inputs": ins, "outputs": outs, "function": function, "expr": expr,
            "benches": benches, "pairs": pair_kind, "bias": bias}


def all_specs() -> dict[str, dict]:
    """Every laid-out cell: the logic cells and the bias cells (spec["bias"]: the bias
    pins a bias cell makes; it has no logic pin, so no arc, only its static power)."""
    return {c: spec(c) for c in registry.layout_names()}
