"""Faults planted on copies of Liberty text (tests/test_liberty.py and
tests/test_liberty_arcs.py): one table of one timing group set to a chosen value at the
spot point, two tables swapped, one pin capacitance or leakage value replaced. The text
is edited where the writer (flows/liberty.py) put it; values keep its six decimals."""
from __future__ import annotations

import re

from fractionswing.flows import libcheck, liberty

# the spot checks' accuracy is 10 %: a value set to the re-simulated one times each
# factor fails (True) or passes (False)
FACTORS = {1.11: True, 1.09: False, 0.89: True, 0.91: False}


def verdict(errs: list[str], factor: float, head: str) -> None:
    """Past the limit: exactly one error, starting with `head`; inside it: none."""
    if FACTORS[factor]:
        assert len(errs) == 1 and errs[0].startswith(head), errs
    else:
        assert errs == [], errs


def _block(text: str, head: str, close: str, lo: int, hi: int) -> tuple[int, int]:
    """(start, end) of the first block opening with `head` in text[lo:hi], up to the
    line `close` that ends it."""
    a = text.index(head, lo, hi)
    return a, text.index(close, a) + len(close)


def _cell(text: str, cell: str) -> tuple[int, int]:
    a = text.index(f'\n  cell ("{cell}") {{')
    b = text.find("\n  cell (", a + 1)
    return a, (len(text) if b < 0 else b)


def _timing(text: str, cell: str, pin: str, related: str, when: str | None) -> tuple[int, int]:
    """The one timing group of `cell` on output leg `pin` from input leg `related` under
    `when` (None: the group without a condition)."""
    c0, c1 = _cell(text, cell)
    p0, p1 = _block(text, f'\n    pin ("{pin}") {{', "\n    }\n", c0, c1)
    found, k = [], p0
    while (t0 := text.find("\n      timing () {", k, p1)) >= 0:
        t1 = text.index("\n      }\n", t0)
        body = text[t0:t1]
        cond = re.search(r'when : "([^"]*)";', body)
        if f'related_pin : "{related}";' in body and (cond.group(1) if cond else None) == when:
            found.append((t0, t1))
        k = t1
    assert len(found) == 1, (cell, pin, related, when, len(found))
    return found[0]


def _values(text: str, span: tuple[int, int], table: str) -> tuple[int, int]:
    m = re.compile(rf'\n        {table} \("[^"]*"\) \{{\n          values \( \\\n(.*?) \);\n',
                   re.S).search(text, *span)
    assert m, (table, text[span[0]:span[0] + 200])
    return m.start(1), m.end(1)


def _put_rows(chunk: str, rows: list[list[float]]) -> str:
    it = iter(rows)
    return re.sub(r'"[^"]*"', lambda m: f'"{liberty._row(next(it))}"', chunk)


def spot_load(text: str, out_kind: str, wire: float, cload: float) -> float:
    """index_2 of the spot point for an output of `out_kind`: a DSL output's is the
    receiving dsl_term's pin capacitance (mean of its legs, as this text states it) plus
    the wire, a CMOS output's the load."""
    caps = libcheck.cells(text)["dsl_term"].caps
    return (caps["A"] + caps["A_N"]) / 2 + wire if out_kind == "dsl" else cload


def lookup(text: str, arc: tuple, table: str, x: float, y: float) -> float:
    """The bilinear value of `table` of timing group arc = (cell, pin, related, when) at
    (x, y), as libcheck reads the text."""
    i1, i2, vals = _axes(text, arc, table)
    return liberty.bilinear(i1, i2, vals, x, y)


def _axes(text: str, arc: tuple, table: str):
    cell, pin, related, when = arc
    a = [a for a in libcheck.cells(text)[cell].arcs
         if a.pin == pin and a.related == related and a.when == when]
    assert len(a) == 1, (arc, len(a))
    return a[0].tables[table]


def set_at(text: str, arc: tuple, table: str, x: float, y: float, target: float) -> str:
    """A copy of `text` whose `table` of timing group `arc` reads `target` at (x, y): the
    four grid values of the bilinear cell holding the point scaled by one factor (the
    interpolated value scales with them; no other entry or table changes)."""
    i1, i2, vals = _axes(text, arc, table)
    a, b = _values(text, _timing(text, *arc), table)
    rows = [list(r) for r in vals]
    f = target / liberty.bilinear(i1, i2, rows, x, y)
    i, j = liberty.segment(i1, x), liberty.segment(i2, y)
    for ii in (i, i + 1):
        for jj in (j, j + 1):
            rows[ii][jj] *= f
    return text[:a] + _put_rows(text[a:b], rows) + text[b:]


def swap(text: str, arc: tuple, t1: str, t2: str) -> str:
    """A copy of `text` with tables t1 and t2 of timing group `arc` exchanged."""
    span = _timing(text, *arc)
    (a1, b1), (a2, b2) = sorted([_values(text, span, t1), _values(text, span, t2)])
    return text[:a1] + text[a2:b2] + text[b1:a2] + text[a1:b1] + text[b2:]


def set_cap(text: str, cell: str, leg: str, value: float) -> str:
    """A copy of `text` with the `capacitance` of input pin `leg` of `cell` replaced."""
    c0, c1 = _cell(text, cell)
    p0, p1 = _block(text, f'\n    pin ("{leg}") {{', "\n    }\n", c0, c1)
    m = re.compile(r"\n      capacitance : [0-9.eE+-]+;").search(text, p0, p1)
    return text[:m.start()] + f"\n      capacitance : {liberty._f(value)};" + text[m.end():]


def set_leak(text: str, cell: str, value: float, when: str | None = None) -> str:
    """A copy of `text` with `cell`'s cell_leakage_power (when None) or the value of its
    leakage_power group under `when` replaced."""
    c0, c1 = _cell(text, cell)
    if when is None:
        pat = re.compile(r"\n    cell_leakage_power : ([0-9.eE+-]+);")
    else:
        pat = re.compile(r"\n      value : ([0-9.eE+-]+);\n      when : \"" + re.escape(when)
                         + r'";')
    m = pat.search(text, c0, c1)
    assert m, (cell, when)
    return text[:m.start(1)] + liberty._f(value) + text[m.end(1):]
