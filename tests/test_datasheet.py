"""Datasheets (docs/cells/<cell>.md, docs/cells/img/<cell>.png): regenerated exactly from
the committed characterization data; their numbers agree with the committed Liberty;
pictures are small PNGs; bad input fails in one line."""
from __future__ import annotations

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


def table_delay(md_text: str, corner: str, cell: str = "dsl_buf_x1") -> tuple[float, float] | None:
    a = first_arc(cell)
    head = re.escape(f"| {a['pin']} -> {a['out']} ({'+' if a['sense'] > 0 else '-'}) |")
    m = re.search(rf"^{head} [^|]+ \| {corner} \| ([0-9.]+) \| ([0-9.]+) \|", md_text, re.M)
    return (float(m.group(1)), float(m.group(2))) if m else None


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
    bad = []
    for corner in char.CORNERS:
        got = table_delay(md_text, corner, cell)
        want = liberty_delay(cell, corner)
        if got is None or any(abs(g - w) > 0.051 for g, w in zip(got, want)):
            bad.append(f"{cell} {corner}: datasheet {got} ps, Liberty {want}")
    return bad


@pytest.mark.parametrize("name", [c for c in CELLS if char.CELLS[c]["benches"]])
def test_datasheet_delays_match_liberty(name):
    cell = name
    md = (datasheet.DOCS / f"{cell}.md").read_text()
    assert not delay_mismatch(md, cell)


def test_delay_check_catches_damage():
    md = (datasheet.DOCS / "dsl_buf_x1.md").read_text()
    rise, _ = table_delay(md, "tt_025C_1v80")
    bad = md.replace(f"| tt_025C_1v80 | {rise:.1f} |", f"| tt_025C_1v80 | {rise * 1.2:.1f} |", 1)
    assert bad != md
    assert delay_mismatch(bad, "dsl_buf_x1")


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
