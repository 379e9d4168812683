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
"""
from __future__ import annotations

import copy
import time
from pathlib import Path

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import char, libcheck, liberty

from conftest import spot_corners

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
