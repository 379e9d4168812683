"""Datasheets (docs/cells/<cell>.md, docs/cells/img/<cell>.png): regenerated exactly from
the committed characterization data; every delay, transition and energy they print agrees
with the committed Liberty within half a step of the two prints (TOL_PS 0.051 ps, TOL_FJ
0.0056 fJ: 0.052 / 0.0057 off fails, 0.050 / 0.0055 passes, on each side, one figure off
while the rest pass); pictures are small PNGs; bad input fails in one line."""
from __future__ import annotations

import functools
import re
import struct
import subprocess
import sys

import pytest

from fractionswing.flows import libcheck, char, datasheet, liberty
from fractionswing.errors import FsError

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


# The "Delay and energy" table against the committed Liberty, every arc and corner it
# prints: delay and transition (rise, fall) read from the Liberty's cell_rise / cell_fall
# / rise_transition / fall_transition at the datasheet's point; energy through the
# Liberty's internal_power, which states one table per input pin and output (the mean of
# its arcs' events, with the toggled input's load stage taken out, the receiving one put in
# and STA's C V^2 of the two legs taken out: liberty.event_energy), so the datasheet's
# energies of a pin's arcs are put in those terms (the characterization's eself / eterm at
# the same point) and their mean compared.
ROW = re.compile(r"^\| (\w+) -> (\w+) \(([+-])\) \| ([^|]+?) \| (\w+) \| "
                 + r" \| ".join([r"([-0-9.]+)"] * 6) + r" \|$", re.M)
COLS = ("delay rise", "delay fall", "trans rise", "trans fall", "energy rise", "energy fall")
LIB_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the datasheet prints delays and transitions to 0.1 ps and energies to 0.01 fJ; the
# Liberty holds ns and pJ to 6 decimals (0.001 ps, 0.001 fJ): a true value is within
# half of each step of both prints
TOL_PS = 0.051
TOL_FJ = 0.0056


def printed(md_text: str) -> tuple[dict, list]:
    """({(pin, out, sign, when, corner): [the six figures]}, keys printed more than once)."""
    got, twice = {}, []
    for m in ROW.finditer(md_text):
        k = m.groups()[:5]
        if k in got:
            twice.append(k)
        got[k] = [float(x) for x in m.groups()[5:]]
    return got, twice


def arc_key(a: dict, corner: str) -> tuple:
    return (a["pin"], a["out"], "+" if a["sense"] > 0 else "-",
            liberty._when(a["side"]) if a["side"] else "-", corner)


@functools.lru_cache(maxsize=None)
def corner_figures(corner: str) -> tuple:
    """(the committed Liberty's tables, its characterization data, its dsl_term load
    per leg) of one corner."""
    text = liberty.lib_path(corner).read_text()
    term = libcheck.cells(text)["dsl_term"].caps
    return liberty.parse_tables(text), liberty.char.load(liberty.data_path(corner)), \
        (term["A"] + term["A_N"]) / 2


def _point(a: dict, corner: str):
    """(slew axis, load axis, load) of the datasheet's point on arc `a`'s tables: a DSL
    output's load is REF_WIRE per leg on one receiving dsl_term (the Liberty's load axis is
    the total per leg), a CMOS output's REF_CLOAD."""
    _, d, rx = corner_figures(corner)
    if a["out_kind"] == "cmos":
        return d["index"]["slew"], d["index"]["cload"], datasheet.REF_CLOAD
    return d["index"]["slew"], liberty.dsl_axis(d), rx + datasheet.REF_WIRE


def liberty_arc(cell: str, a: dict, corner: str) -> list[float] | None:
    """Delay rise / fall and transition rise / fall (ps) of arc `a` from the Liberty at the
    datasheet's point; None when the Liberty has no such timing group."""
    tabs = corner_figures(corner)[0]
    when = liberty._when(a["side"]) if a["side"] else None
    _, _, y = _point(a, corner)
    out = []
    for name in LIB_TABLES:
        t = tabs.get((cell, a["out"], a["pin"], when, name))
        if t is None:
            return None
        out.append(1000 * liberty.bilinear(*t, datasheet.REF_SLEW, y))
    return out


def energy_offset(a: dict, corner: str, col: int) -> float:
    """fJ to take from the datasheet's own energy of arc `a` (col 0: output rise, 1: fall)
    to put it in the Liberty's internal_power terms: eself less eterm, and for a DSL
    output plus STA's C V^2 of the two legs at the point."""
    i1, i2, y = _point(a, corner)
    d = corner_figures(corner)[1]
    e = ("r" if a["sense"] > 0 else "f") if col == 0 else ("f" if a["sense"] > 0 else "r")
    off = liberty.bilinear(i1, i2, a[f"eself_{e}"], datasheet.REF_SLEW, y)
    if a["out_kind"] == "dsl":
        off += y * d["vdd"] ** 2 - liberty.bilinear(i1, i2, a[f"eterm_{e}"], datasheet.REF_SLEW, y)
    return 1000 * off


def mismatch(md_text: str, cell: str) -> list[str]:
    """One line per arc and corner the datasheet lacks or prints twice, per row no Liberty
    arc stands behind, per delay or transition further than TOL_PS from the Liberty's and
    per pin, output and corner whose energies (in the Liberty's terms, their mean) are
    further than TOL_FJ from its internal_power."""
    got, twice = printed(md_text)
    bad = [f"{cell} {' '.join(k)}: printed twice" for k in twice]
    want = {}
    for corner in char.CORNERS:
        for a in corner_figures(corner)[1]["cells"][cell]["arcs"]:
            want[arc_key(a, corner)] = a
    bad += [f"{cell} {' '.join(k)}: a row with no arc in the Liberty" for k in sorted(set(got) - set(want))]
    groups, short = {}, set()
    for k, a in want.items():
        corner, arc = k[4], " ".join(k[:4])
        if k not in got:            # its pin's energies are not compared without it
            bad.append(f"{cell} {corner} {arc}: no row in the datasheet")
            short.add((a["pin"], a["out"], corner))
            continue
        lib = liberty_arc(cell, a, corner)
        if lib is None:
            bad.append(f"{cell} {corner} {arc}: no timing group in the Liberty")
            continue
        for col, g, w in zip(COLS, got[k], lib):
            if not abs(g - w) <= TOL_PS:
                bad.append(f"{cell} {corner} {arc} {col}: datasheet {g} ps, Liberty {w:.4f} ps")
        groups.setdefault((a["pin"], a["out"], corner), []).append((a, got[k][4:]))
    for (pin, out, corner), arcs in groups.items():
        if (pin, out, corner) in short:
            continue
        tabs = corner_figures(corner)[0]
        for col, name in enumerate(("rise_power", "fall_power")):
            t = tabs.get((cell, out, pin, None, name))
            if t is None:
                bad.append(f"{cell} {corner} {pin} -> {out}: no {name} in the Liberty")
                continue
            w = 1000 * liberty.bilinear(*t, datasheet.REF_SLEW, _point(arcs[0][0], corner)[2])
            g = sum(e[col] - energy_offset(a, corner, col) for a, e in arcs) / len(arcs)
            if not abs(g - w) <= TOL_FJ:
                bad.append(f"{cell} {corner} {pin} -> {out} {COLS[4 + col]}: datasheet {g:.4f} fJ "
                           f"(mean of {len(arcs)} arc(s) in the Liberty's terms), Liberty {w:.4f} fJ")
    return bad


BENCHED = [c for c in CELLS if char.CELLS[c]["benches"]]


@functools.lru_cache(maxsize=None)
def committed_md(cell: str) -> str:
    return (datasheet.DOCS / f"{cell}.md").read_text()


@pytest.mark.parametrize("name", BENCHED)
def test_datasheet_matches_liberty(name):
    """Every arc the datasheet prints, at every corner, all six figures."""
    md = committed_md(name)
    assert len(printed(md)[0]) == len(char.CORNERS) * len(corner_figures(C0)[1]["cells"][name]["arcs"])
    assert mismatch(md, name) == []


C0 = next(iter(char.CORNERS))


def planted(md_text: str, key: tuple, col: int, value: float) -> str:
    """The datasheet text with one figure of one row written as `value`."""
    m = next(m for m in ROW.finditer(md_text) if m.groups()[:5] == key)
    g = 6 + col
    return md_text[:m.start(g)] + f"{value:.4f}" + md_text[m.end(g):]


# a DSL output, a CMOS output and a cell whose pins have two arcs each
DAMAGED = ["dsl_buf_x1", "ls_d2c_x1", "dsl_xor2_x1"]
# past and inside each tolerance: 0.052 / 0.050 ps, 0.0057 / 0.0055 fJ
STEPS = {"ps": (0.052, 0.050), "fJ": (0.0057, 0.0055)}


@pytest.mark.parametrize("name", DAMAGED)
@pytest.mark.parametrize("col", range(4))
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_timing_check_at_its_tolerance(name, col, sign):
    """One delay or transition of one arc at one corner (every arc and corner in turn)
    written 0.052 ps from the Liberty's (just past TOL_PS, too high and too low) is the
    one mismatch, every other figure passing; 0.050 ps from it (just inside) passes."""
    cell, md = name, committed_md(name)
    for corner in char.CORNERS:
        for a in corner_figures(corner)[1]["cells"][cell]["arcs"]:
            k = arc_key(a, corner)
            want = liberty_arc(cell, a, corner)[col]
            past, inside = (want + sign * x for x in STEPS["ps"])
            got = mismatch(planted(md, k, col, past), cell)
            assert len(got) == 1 and got[0].startswith(f"{cell} {corner} {' '.join(k[:4])} {COLS[col]}: "), got
            assert mismatch(planted(md, k, col, inside), cell) == []


@pytest.mark.parametrize("name", DAMAGED)
@pytest.mark.parametrize("col", [0, 1])
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_energy_check_at_its_tolerance(name, col, sign):
    """The energies of one pin's arcs at one corner (every pin and corner in turn) written
    so that their mean in the Liberty's terms is 0.0057 fJ from its internal_power (just
    past TOL_FJ, above and below): the one mismatch; 0.0055 fJ (just inside): passes.
    Where a pin has one arc (dsl_buf_x1, ls_d2c_x1) that is one printed figure."""
    cell, md = name, committed_md(name)
    for corner in char.CORNERS:
        tabs = corner_figures(corner)[0]
        arcs = corner_figures(corner)[1]["cells"][cell]["arcs"]
        for pin, out in dict.fromkeys((a["pin"], a["out"]) for a in arcs):
            mine = [a for a in arcs if (a["pin"], a["out"]) == (pin, out)]
            t = tabs[(cell, out, pin, None, ("rise_power", "fall_power")[col])]
            w = 1000 * liberty.bilinear(*t, datasheet.REF_SLEW, _point(mine[0], corner)[2])
            for step, fails in zip(STEPS["fJ"], (True, False)):
                text = md
                for a in mine:       # each arc's figure such that the mean lands at w + step
                    text = planted(text, arc_key(a, corner), 4 + col,
                                   w + sign * step + energy_offset(a, corner, col))
                got = mismatch(text, cell)
                if fails:
                    assert len(got) == 1 and got[0].startswith(
                        f"{cell} {corner} {pin} -> {out} {COLS[4 + col]}: "), got
                else:
                    assert got == [], got


def test_every_arc_is_compared():
    """dsl_xor2_x1's last arc at its last corner: a delay 1 ps off fails (a check of the
    first arc alone would pass it); its row gone, or printed twice, or a row of an arc
    the Liberty lacks, each the one mismatch."""
    cell, md = "dsl_xor2_x1", committed_md("dsl_xor2_x1")
    corner = list(char.CORNERS)[-1]
    a = corner_figures(corner)[1]["cells"][cell]["arcs"][-1]
    k = arc_key(a, corner)
    assert a is not corner_figures(corner)[1]["cells"][cell]["arcs"][0]
    got = mismatch(planted(md, k, 1, liberty_arc(cell, a, corner)[1] + 1.0), cell)
    assert len(got) == 1 and got[0].startswith(f"{cell} {corner} {' '.join(k[:4])} delay fall"), got
    m = next(m for m in ROW.finditer(md) if m.groups()[:5] == k)
    line = md[m.start():m.end() + 1]
    cut = md.replace(line, "")
    assert mismatch(cut, cell) == [f"{cell} {corner} {' '.join(k[:4])}: no row in the datasheet"]
    assert mismatch(md.replace(line, line + line), cell) == [f"{cell} {' '.join(k)}: printed twice"]
    alien = line.replace(f"| {a['pin']} -> ", "| C -> ", 1)
    got = mismatch(md.replace(line, line + alien), cell)
    assert len(got) == 1 and got[0].endswith(": a row with no arc in the Liberty"), got


def test_a_table_missing_from_the_liberty_fails(monkeypatch):
    """The Liberty's rise_transition of one arc, or the internal_power of a pin, gone:
    a mismatch naming it, never a pass."""
    cell, whole = "dsl_buf_x1", corner_figures
    tabs, d, rx = whole(C0)
    for gone, what in (("rise_transition", "no timing group in the Liberty"),
                       ("rise_power", "no rise_power in the Liberty")):
        cut = {k: v for k, v in tabs.items() if not (k[0] == cell and k[4] == gone)}
        monkeypatch.setitem(globals(), "corner_figures",
                            lambda c, cut=cut: (cut, d, rx) if c == C0 else whole(c))
        got = mismatch(committed_md(cell), cell)
        assert got and all(what in e and e.startswith(f"{cell} {C0} ") for e in got), got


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


def test_no_page_without_its_picture(tmp_path, monkeypatch):
    """A datasheet run that cannot draw the picture (klayout missing) writes no page."""
    def no_picture(cell, out):
        raise FsError("required tool 'klayout' not found on PATH")
    monkeypatch.setattr(datasheet, "picture", no_picture)
    with pytest.raises(FsError, match="klayout"):
        datasheet.main(["dsl_buf_x1"], outdir=tmp_path)
    assert not list(tmp_path.rglob("*.md"))
