"""Datasheets (docs/cells/<cell>.md, docs/cells/img/<cell>.png): regenerated exactly from
the committed characterization data; their numbers agree with the committed Liberty;
pictures are small PNGs; bad input fails in one line."""
from __future__ import annotations

import functools
import re
import struct
import subprocess
import sys

import pytest

from fractionswing.flows import libcheck, char, datasheet, liberty

CELLS = list(char.CELLS)


@pytest.fixture(scope="module")
def data():
    return datasheet.corner_data()


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_regenerates_exactly(name, data):
    cell = name
    md = datasheet.DOCS / f"{cell}.md"
    assert md.is_file(), f"{md} not committed"
    assert datasheet.render(cell, data) == md.read_text(), \
        f"{md} differs from its regeneration: run `fractionswing datasheet {cell}`"


def first_arc(cell: str) -> dict:
    return liberty.char.load(liberty.data_path("tt_025C_1v80"))["cells"][cell]["arcs"][0]


DELAY_ROW = r"^{head} [^|]+ \| {corner} \| ([0-9.]+) \| ([0-9.]+) \|"
# ps: the datasheet prints delays to 0.1 ps, so a true value is within 0.05 of the print
TOL_PS = 0.051
TERMS = ("rise", "fall")


def _row(md_text: str, corner: str, cell: str):
    a = first_arc(cell)
    head = re.escape(f"| {a['pin']} -> {a['out']} ({'+' if a['sense'] > 0 else '-'}) |")
    return re.search(DELAY_ROW.format(head=head, corner=corner), md_text, re.M)


def table_delay(md_text: str, corner: str, cell: str = "dsl_buf_x1") -> tuple[float, float] | None:
    m = _row(md_text, corner, cell)
    return (float(m.group(1)), float(m.group(2))) if m else None


@functools.lru_cache(maxsize=None)
def liberty_delay(cell: str, corner: str) -> tuple[float, float]:
    """The datasheet's first row from the committed Liberty text: the first arc, its
    output's rise and fall as the datasheet names them (rise/fall of the output)."""
    text = liberty.lib_path(corner).read_text()
    tabs = liberty.parse_tables(text)
    a = first_arc(cell)
    when = liberty._when(a["side"]) if a["side"] else None
    # the datasheet's load is REF_WIRE per leg on one receiving dsl_term; the Liberty's
    # DSL load axis is the total: dsl_term's pin capacitance (as the Liberty states it) + wire
    term = libcheck.cells(text)["dsl_term"].caps
    rx = (term["A"] + term["A_N"]) / 2
    y = rx + datasheet.REF_WIRE if a["out_kind"] != "cmos" else datasheet.REF_CLOAD
    out = []
    for name in ("cell_rise", "cell_fall"):
        i1, i2, v = tabs[(cell, a["out"], a["pin"], when, name)]
        out.append(1000 * liberty.bilinear(i1, i2, v, datasheet.REF_SLEW, y))
    return tuple(out)


def delay_mismatch(md_text: str, cell: str) -> list[str]:
    """One line per corner whose delay row is missing and per delay (rise, fall) further
    than TOL_PS from the committed Liberty's."""
    bad = []
    for corner in char.CORNERS:
        got = table_delay(md_text, corner, cell)
        if got is None:
            bad.append(f"{cell} {corner}: no delay row in the datasheet")
            continue
        for term, g, w in zip(TERMS, got, liberty_delay(cell, corner)):
            if abs(g - w) > TOL_PS:
                bad.append(f"{cell} {corner} {term}: datasheet {g} ps, Liberty {w:.4f} ps")
    return bad


@pytest.mark.parametrize("name", [c for c in CELLS if char.CELLS[c]["benches"]])
def test_datasheet_delays_match_liberty(name):
    cell = name
    md = (datasheet.DOCS / f"{cell}.md").read_text()
    assert not delay_mismatch(md, cell)


def planted(md_text: str, cell: str, corner: str, term: str, ps: float) -> str:
    """The datasheet text with one delay of one corner's row written as `ps`."""
    m = _row(md_text, corner, cell)
    g = 1 + TERMS.index(term)
    return md_text[:m.start(g)] + f"{ps:.4f}" + md_text[m.end(g):]


# a DSL output and a CMOS output
DAMAGED = ["dsl_buf_x1", "ls_d2c_x1"]


@pytest.mark.parametrize("name", DAMAGED)
@pytest.mark.parametrize("corner", list(char.CORNERS))
@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_delay_check_at_its_tolerance(name, corner, term, sign):
    """One delay of one corner written 0.052 ps from the Liberty's (just past TOL_PS,
    too high and too low) is the one mismatch, the other corners and the other delay
    passing; 0.050 ps from it (just inside) passes."""
    cell = name
    md = (datasheet.DOCS / f"{cell}.md").read_text()
    want = liberty_delay(cell, corner)[TERMS.index(term)]
    past = planted(md, cell, corner, term, want + sign * 0.052)
    got = delay_mismatch(past, cell)
    assert len(got) == 1 and got[0].startswith(f"{cell} {corner} {term}: "), got
    assert delay_mismatch(planted(md, cell, corner, term, want + sign * 0.050), cell) == []


@pytest.mark.parametrize("corner", list(char.CORNERS))
def test_delay_check_a_missing_row_fails(corner):
    md = (datasheet.DOCS / "dsl_buf_x1.md").read_text()
    m = _row(md, corner, "dsl_buf_x1")
    cut = md[:m.start()] + md[md.index("\n", m.end()) + 1:]
    assert delay_mismatch(cut, "dsl_buf_x1") == [f"dsl_buf_x1 {corner}: no delay row in the datasheet"]


def png_size(path) -> tuple[int, int]:
    b = path.read_bytes()
    assert b[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", b[16:24])


@pytest.mark.parametrize("name", CELLS)
def test_picture_small_png(name):
    cell = name
    p = datasheet.DOCS / "img" / f"{cell}.png"
    assert p.is_file(), f"{p} not committed"
    w, h = png_size(p)
    assert 100 <= w <= 1000 and 100 <= h <= 1000, (w, h)
    assert p.stat().st_size < 100_000
    assert f"](img/{cell}.png)" in (datasheet.DOCS / f"{cell}.md").read_text()


def test_png_check_catches_damage(tmp_path):
    p = tmp_path / "x.png"
    p.write_bytes(b"GIF89a" + b"\0" * 40)
    with pytest.raises(AssertionError):
        png_size(p)


@pytest.mark.parametrize("args", [["datasheet", "no_such_cell"],
                                  ["liberty", "--corner", "tt_099C_9v99"],
                                  ["liberty", "--corner", "tt_025C_1v80", "--data", "/nonexistent.json"]])
def test_bad_input_one_line_error(args, tmp_path):
    r = subprocess.run([sys.executable, "-m", "fractionswing.cli", *args, "-o", str(tmp_path)]
                       if args[0] == "datasheet" else [sys.executable, "-m", "fractionswing.cli", *args],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("error:"), r.stderr
    assert not r.stdout
