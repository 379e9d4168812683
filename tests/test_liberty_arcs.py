"""The committed Liberty files against independent references (issue 16):

  * every output `function` against the cell's Verilog model run by Icarus, over all
    combinations of the cell's input pins;
  * every arc's `timing_sense` derived from the function under its `when`;
  * a spot point of EVERY arc (and every input cap and leakage value) re-simulated at
    EVERY corner, one ngspice session per corner, the corners in parallel, at the
    VREF the committed characterization data records; compared with the Liberty's
    bilinear lookup within libcheck.ACCURACY.

Damage tests plant the issue's faults in copies: X_N's function written as X's and
regenerated; one arc's sense flipped in the tt data and regenerated; one (not the
first) arc's delays halved in the tt data and regenerated; a Verilog model changed.
Around the accuracy limit (issue 24): each table of one timing group set 11 % over or
under its re-simulated value at the spot point fails, 9 % passes (tests/libtables.py
edits the text), as do the static values; rise and fall swapped fail; a re-simulation
missing a cell, arc, leg or state fails; text cut short or holding a line the parser
cannot read raises FsError.
"""
from __future__ import annotations

import copy
import time
from pathlib import Path

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import char, libcheck, liberty

from conftest import spot_corners

import libtables

CORNERS = list(char.CORNERS)
# every committed corner (sign-off and liberty.EXTRA_DONE): functions, senses and legs are
# checked at each; the spot re-simulation runs at conftest.spot_corners() (CI: the three
# sign-off corners; `make libcheck-all`: every corner)
ALL = liberty.committed_corners()
# off the table grid, between grid points (the grid is char.SLEWS x char.WIRE/CLOAD)
SPOT_SLEW, SPOT_WIRE, SPOT_CLOAD = 0.13, 0.0065, 0.0065
XOR = "dsl_xor2_x1"


def committed(corner) -> str:
    p = liberty.lib_path(corner)
    if not p.is_file():
        pytest.fail(f"{p} not committed")
    return p.read_text()


def timing_groups() -> int:
    """Timing groups the description asks for: every arc (bench, output) from each
    input leg to each output leg (buf 4, xor2 16, c2d 2, d2c 2 ...)."""
    n = 0
    for sp in char.CELLS.values():
        legs = {p: (1 if k == "cmos" else 2) for p, k in sp["inputs"] + sp["outputs"]}
        n += sum(legs[pin] * legs[o] for pin, _, senses in sp["benches"] for o in senses)
    return n


def data(corner) -> dict:
    return char.load(liberty.data_path(corner))


# ---------------------------------------------------------------- functions
@pytest.mark.parametrize("corner", ALL)
def test_functions_match_verilog(corner):
    text = committed(corner)
    cells = libcheck.cells(text)
    assert sorted(cells) == sorted(char.CELLS)
    assert sum(len(c.functions) for c in cells.values()) == sum(len(s["function"]) for s in char.CELLS.values())
    errs = libcheck.function_errors(text)
    assert not errs, "\n".join(errs)


def test_damage_function_x_n_written_as_x(monkeypatch):
    """The issue's fault: X_N of dsl_xor2_x1 given X's function, Liberty regenerated."""
    spec = copy.deepcopy(char.CELLS[XOR])
    spec["function"]["X_N"] = spec["function"]["X"]
    monkeypatch.setitem(char.CELLS, XOR, spec)
    text = liberty.render(data("tt_025C_1v80"))
    assert text != committed("tt_025C_1v80")
    errs = libcheck.function_errors(text)
    assert any(e.startswith(f"{XOR}: X_N function") for e in errs), errs


def test_damage_verilog_model(tmp_path):
    """The other side: a Verilog model copy whose X_N follows X."""
    vd = tmp_path / "verilog"
    vd.mkdir()
    for f in libcheck.VERILOG.glob("*.v"):
        (vd / f.name).write_text(f.read_text())
    v = vd / f"{XOR}.v"
    t = v.read_text()
    assert "assign X_N = ~X;" in t
    v.write_text(t.replace("assign X_N = ~X;", "assign X_N = X;"))
    errs = libcheck.function_errors(committed("tt_025C_1v80"), vd)
    assert errs and all(e.startswith(f"{XOR}: X_N") for e in errs), errs


TRUTH = "@@ 00 0 1\n@@ 01 1 0\n@@ 10 1 0\n@@ 11 0 1\n"


def test_truth_rows_read_whole_rows_only():
    """Two inputs, two outputs: the four rows read; a row one output value short or one
    long, one input bit short or long, a value that is no logic level, a row twice or a
    row missing: an error, never a row read short."""
    got = libcheck.truth_rows(TRUTH, 2, ["X", "X_N"], "t.v")
    assert got == {(0, 0): {"X": "0", "X_N": "1"}, (1, 0): {"X": "1", "X_N": "0"},
                   (0, 1): {"X": "1", "X_N": "0"}, (1, 1): {"X": "0", "X_N": "1"}}
    assert libcheck.truth_rows(TRUTH.replace("@@ 11 0 1", "@@ 11 x z"), 2, ["X", "X_N"], "t.v")[(1, 1)] == \
        {"X": "x", "X_N": "z"}
    for bad in ("@@ 11 0", "@@ 11 0 1 1", "@@ 1 0 1", "@@ 111 0 1", "@@ 11 0 2", "@@ 1x 0 1"):
        with pytest.raises(FsError, match="is not 2 input bits and 2 output value"):
            libcheck.truth_rows(TRUTH.replace("@@ 11 0 1", bad), 2, ["X", "X_N"], "t.v")
    with pytest.raises(FsError, match="input 01 twice"):
        libcheck.truth_rows(TRUTH + "@@ 01 1 0\n", 2, ["X", "X_N"], "t.v")
    with pytest.raises(FsError, match="3 rows for 4 input combinations"):
        libcheck.truth_rows(TRUTH.replace("@@ 11 0 1\n", ""), 2, ["X", "X_N"], "t.v")


@pytest.mark.parametrize("cut", ["short", "long"])
def test_function_check_fails_on_a_garbled_icarus_row(cut, monkeypatch):
    """Icarus's real output for dsl_xor2_x1 with one row's last value cut or one value
    added: the function check raises, it does not compare what is left."""
    from fractionswing.flows import sim
    real = sim.icarus

    def garbled(tb, model, cell, workdir=None):
        out = real(tb, model, cell, workdir)
        i = out.index("@@ ")
        j = out.index("\n", i)
        row = out[i:j]
        return out[:i] + (row.rsplit(" ", 1)[0] if cut == "short" else row + " 0") + out[j:]
    monkeypatch.setattr(sim, "icarus", garbled)
    text = committed("tt_025C_1v80")
    with pytest.raises(FsError, match="Icarus row"):
        libcheck.function_errors(text)


def test_evaluate_liberty_syntax():
    v = {"A": 1, "B": 0, "C": 1}
    for expr, want in (("A B", 0), ("A*C", 1), ("A'", 0), ("!(A^B)", 0), ("B+C", 1),
                       ("A&!B|B", 1), ("(A|B)&B", 0), ("A^C", 0), ("!A'", 1)):
        assert libcheck.evaluate(expr, v) == want, expr
    with pytest.raises(FsError, match="not an input pin"):
        libcheck.evaluate("A&D", v)


# ---------------------------------------------------------------- senses
@pytest.mark.parametrize("corner", ALL)
def test_timing_senses_follow_functions(corner):
    text = committed(corner)
    n = sum(len(c.arcs) for c in libcheck.cells(text).values())
    assert n == timing_groups(), n
    errs = libcheck.sense_errors(text)
    assert not errs, "\n".join(errs)


def test_damage_flipped_sense():
    """The issue's fault: one arc's sense flipped in the tt data, Liberty regenerated."""
    d = data("tt_025C_1v80")
    arc = d["cells"][XOR]["arcs"][2]
    arc["sense"] = -arc["sense"]
    errs = libcheck.sense_errors(liberty.render(d))
    pin = arc["pin"]
    assert errs and all(f"{XOR}: " in e and f"{pin}" in e for e in errs), errs
    assert len(errs) == 4, errs        # the arc's four leg-to-leg timing groups


# ---------------------------------------------------------------- spot re-simulation
@pytest.fixture(scope="module")
def spot(spot_runs):
    """conftest.spot_runs: the CI spot corners (FS_SPOT_CORNERS=all: every corner)."""
    assert spot_runs["point"] == (SPOT_SLEW, SPOT_WIRE, SPOT_CLOAD)
    return spot_runs["res"]


def test_spot_point_is_off_grid():
    assert SPOT_SLEW not in char.SLEWS and SPOT_WIRE not in char.WIRE \
        and SPOT_CLOAD not in char.CLOAD
    assert min(char.SLEWS) < SPOT_SLEW < max(char.SLEWS)
    assert min(char.WIRE) < SPOT_WIRE < max(char.WIRE)


def _check(text, res):
    return libcheck.spot_errors(text, res, SPOT_SLEW, SPOT_WIRE, SPOT_CLOAD)


def test_spot_corners_cover_the_proof_corners():
    """CI re-simulates the kit's first three corners at least; `make libcheck-all` all
    eight (FS_SPOT_CORNERS=all)."""
    from conftest import spot_corners, CI_SPOT_CORNERS
    assert set(CI_SPOT_CORNERS) <= set(spot_corners()) <= set(ALL)
    assert set(CI_SPOT_CORNERS) == set(CORNERS)


@pytest.mark.parametrize("corner", spot_corners())
def test_spot_every_arc_every_corner(spot, corner):
    res = spot[corner]
    assert res["vref"] == data(corner)["vref"]
    assert sorted(res["cells"]) == sorted(char.CELLS)
    errs, rows = _check(committed(corner), res)
    timing = [r for r in rows if r["table"] != "static"]
    assert len(timing) == 4 * timing_groups(), len(timing)     # four tables of every timing group
    worst = max(timing, key=lambda r: abs(r["dev"]))
    print(f"\n{corner}: worst timing deviation {worst['dev']:+.2%} "
          f"({worst['cell']} {worst['arc']} {worst['table']}), worst static "
          f"{max(abs(r['dev']) for r in rows if r['table'] == 'static'):.3%}")
    assert not errs, "\n".join(errs)


def test_damage_halved_delays_of_a_later_arc(spot):
    """The issue's fault: one arc's delays halved in the tt data (not the first arc of
    its cell), Liberty regenerated."""
    d = data("tt_025C_1v80")
    arc = d["cells"][XOR]["arcs"][3]
    for k in ("delay_r", "delay_f"):
        arc[k] = [[v / 2 for v in row] for row in arc[k]]
    errs, _ = _check(liberty.render(d), spot["tt_025C_1v80"])
    when = liberty._when(arc["side"])
    hit = [e for e in errs if e.startswith(f"{XOR} {arc['pin']}") and f"when {when}" in e]
    assert hit, errs
    assert all(f"when {when}" in e for e in errs), errs



# ---------------------------------------------------------------- every leg timed
@pytest.mark.parametrize("corner", ALL)
def test_every_leg_has_arcs(corner):
    """Issue 13 item 3: arcs from every input leg (A and A_N) of every cell."""
    errs = libcheck.leg_errors(committed(corner))
    assert not errs, "\n".join(errs)


def test_damage_a_n_leg_untimed():
    """The issue's fault: ls_d2c_x1 with arcs from A only."""
    text = committed("tt_025C_1v80")
    start = text.index('cell ("ls_d2c_x1")')
    body = text[start:]
    k = body.index('related_pin : "A_N";')
    t0 = body.rfind("timing ()", 0, k)
    depth, i = 0, body.index("{", t0)
    while True:
        depth += {"{": 1, "}": -1}.get(body[i], 0)
        if depth == 0:
            break
        i += 1
    bad = text[:start] + body[:t0] + body[i + 1:]
    own = bad[start:].split('\n  cell (')[0]          # ls_d2c_x1's own group only
    assert 'related_pin : "A_N"' not in own
    errs = libcheck.leg_errors(bad)
    assert errs == ["ls_d2c_x1: no timing group from A_N to X"], errs


# ---------------------------------------------------------------- one history per entry
@pytest.mark.parametrize("corner", spot_corners())
def test_idle_pair_resimulated_within_accuracy(spot, corner):
    """Issue 13 item 2: every arc re-simulated from the idle (DC) state of its pair
    agrees with the Liberty within libcheck.ACCURACY (the tables hold the slower of the
    idle and after-edge histories)."""
    errs, rows = libcheck.spot_errors(committed(corner), spot[corner], SPOT_SLEW, SPOT_WIRE,
                                      SPOT_CLOAD, hist="dc")
    assert len(rows) == 4 * timing_groups(), len(rows)
    worst = max(rows, key=lambda r: abs(r["dev"]))
    print(f"\n{corner}: idle-pair worst deviation {worst['dev']:+.2%} ({worst['cell']} "
          f"{worst['arc']} {worst['table']})")
    assert not errs, "\n".join(errs)


def test_damage_tables_from_the_after_edge_history_only(spot):
    """The issue's fault: tables characterized only shortly after an edge (the idle
    pair's slower edge missing): the idle re-simulation of the xor2 finds them optimistic."""
    d = data("tt_025C_1v80")
    for cd in d["cells"].values():
        for a in cd["arcs"]:
            for k, h in a["hist"].items():
                a[k] = h["edge"]
    errs, _ = libcheck.spot_errors(liberty.render(d), spot["tt_025C_1v80"], SPOT_SLEW,
                                   SPOT_WIRE, SPOT_CLOAD, hist="dc")
    assert any(e.startswith(f"{XOR} A->X") and "cell_fall" in e for e in errs), errs


# ---------------------------------------------------------------- the accuracy limit
# planted table faults at the spot point (tests/libtables.py): the bilinear value of one
# table of one timing group set to the re-simulated value times each factor; within
# libcheck.ACCURACY (10 %) passes, past it fails, on either side
FACTORS = libtables.FACTORS
TT = "tt_025C_1v80"
LATER = (XOR, "X", "B", "A")        # a later timing group of the xor2, under a condition


def _row(rows, cell, arc, when, table):
    key = (cell, arc, when, table)
    r = [r for r in rows if (r["cell"], r["arc"], r["when"], r["table"]) == key]
    assert len(r) == 1, (cell, arc, when, table, len(r))
    return r[0]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition"])
@pytest.mark.parametrize("factor", FACTORS)
def test_spot_limit_each_side_each_table(spot, table, factor):
    """Each of the four tables of one timing group (xor2 B -> X when A), 11 % over or
    under its re-simulated value at the spot point: exactly that group and table fails,
    every other group of every cell passes; 9 % over or under: nothing fails."""
    text, res = committed(TT), spot[TT]
    cell, pin, rel, when = LATER
    sim = _row(_check(text, res)[1], cell, f"{rel}->{pin}", when, table)["sim"]
    y = libtables.spot_load(text, "dsl", SPOT_WIRE, SPOT_CLOAD)
    bad = libtables.set_at(text, LATER, table, SPOT_SLEW, y, sim * factor)
    errs, rows = _check(bad, res)
    assert _row(rows, cell, f"{rel}->{pin}", when, table)["dev"] == \
        pytest.approx(factor - 1, abs=1e-4)
    libtables.verdict(errs, factor, f"{cell} {rel}->{pin} when {when} {table}:")


def test_spot_catches_swapped_rise_and_fall(spot):
    """cell_rise and cell_fall of one timing group exchanged where they differ by over
    20 % at the spot point (and2 B -> X when A): that group's two tables fail, nothing
    else; its transitions are untouched and pass."""
    text, res = committed(TT), spot[TT]
    arc = ("dsl_and2_x1", "X", "B", "A")
    y = libtables.spot_load(text, "dsl", SPOT_WIRE, SPOT_CLOAD)
    r, f = (libtables.lookup(text, arc, t, SPOT_SLEW, y) for t in ("cell_rise", "cell_fall"))
    assert abs(r - f) > 0.2 * min(r, f), (r, f)
    errs, _ = _check(libtables.swap(text, arc, "cell_rise", "cell_fall"), res)
    assert [e.split(":")[0] for e in errs] == ["dsl_and2_x1 B->X when A cell_rise",
                                               "dsl_and2_x1 B->X when A cell_fall"], errs


@pytest.mark.parametrize("factor", FACTORS)
def test_spot_static_limit_each_side(spot, factor):
    """Each static term of the spot check alone: the xor2's A_N pin capacitance, its
    leakage_power when A&B, its cell_leakage_power, each set to the re-simulated value
    times the factor."""
    text, res = committed(TT), spot[TT]
    rows = _check(text, res)[1]
    for what, put in (("A_N capacitance", lambda v: libtables.set_cap(text, XOR, "A_N", v)),
                      ("leakage_power when A&B",
                       lambda v: libtables.set_leak(text, XOR, v, "A&B")),
                      ("cell_leakage_power", lambda v: libtables.set_leak(text, XOR, v))):
        sim = _row(rows, XOR, f"{XOR} {what}", None, "static")["sim"]
        libtables.verdict(_check(put(sim * factor), res)[0], factor, f"{XOR} {what}: Liberty ")


def test_spot_fails_what_was_not_resimulated(spot):
    """A cell, one arc, one input leg's capacitance or one leakage state missing from the
    re-simulation: the Liberty's value that has no re-simulated match fails, never
    skipped."""
    text, res = committed(TT), spot[TT]

    def without(cell, **part):
        return {**res, "cells": {**res["cells"], cell: {**res["cells"][cell], **part}}}
    gone = {**res, "cells": {c: v for c, v in res["cells"].items() if c != "ls_d2c_x1"}}
    assert _check(text, gone)[0] == ["ls_d2c_x1: not re-simulated"]
    arcs = [a for a in res["cells"][XOR]["arcs"] if a["side"] != {"A": 1}]
    errs = _check(text, without(XOR, arcs=arcs))[0]
    assert sorted(errs) == sorted(f"{XOR}: {r} -> {o} when A: 0 re-simulated arcs match (want 1)"
                                  for o in ("X", "X_N") for r in ("B", "B_N")), errs
    cap = {k: v for k, v in res["cells"][XOR]["cap"].items() if k != "B_N"}
    assert _check(text, without(XOR, cap=cap))[0] == [f"{XOR} B_N capacitance: not re-simulated"]
    leak = [l for l in res["cells"][XOR]["leak"] if l["when"] != "A&B"]
    errs = _check(text, without(XOR, leak=leak))[0]
    assert f"{XOR} leakage_power when A&B: not re-simulated" in errs, errs
    assert all(e.startswith(f"{XOR} ") for e in errs), errs


# ---------------------------------------------------------------- garbled Liberty text
def test_parse_fails_on_text_cut_short():
    """The Liberty cut at fifteen places through the file (every sixteenth), inside a
    values row, after an opening brace, after an attribute's name and just before the
    library's closing brace: FsError every time, never a partial library; the whole text
    without its final newline still reads."""
    text = committed(TT)
    libcheck.parse(text.rstrip("\n"))
    k = text.index('cell ("dsl_xor2_x1")')
    cuts = [len(text) * n // 16 for n in range(1, 16)]
    cuts += [text.index('"', text.index("values (", k)) + 8, text.index("{", k) + 1,
             text.index("capacitance", k) + len("capacitance"), text.rindex("}")]
    for c in cuts:
        with pytest.raises(FsError):
            libcheck.parse(text[:c])
    with pytest.raises(FsError):       # through the checks that read it
        _check(text[:cuts[7]], {"cells": {}})


def test_parse_fails_on_a_line_it_cannot_read():
    """A line that is neither an attribute nor a group, an attribute without its ';', a
    stray '}', a capacitance that is no number and a values row one entry short: each
    FsError (the untouched text reads)."""
    text = committed(TT)
    k = text.index('cell ("dsl_xor2_x1")')
    area = text.index("    area : ", k)
    leak = text.index("cell_leakage_power : ", k)
    semi = text.index(";", leak)
    row = text.index('"', text.index("values (", k)) + 1
    bad = [text[:area] + "    this line is not liberty\n" + text[area:],
           text[:semi] + text[semi + 1:],
           text[:area] + "    }\n" + text[area:],
           text.replace("capacitance : 0.006659;", "capacitance : 0.0066x9;", 1),
           text[:row] + text[text.index(",", row) + 2:]]
    assert len(libcheck.cells(text)) == len(char.CELLS)
    for b in bad:
        assert b != text
        with pytest.raises(FsError):
            libcheck.cells(b)
