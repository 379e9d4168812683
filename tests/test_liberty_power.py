"""Liberty internal_power and the max_transition / max_capacitance limits against a bench
that is not the characterization's own (issue 24; flows/powercheck.py): one ngspice deck
per corner (tt, ss) written by powercheck, both at once in a background job.

Power: ls_c2d_x1, dsl_buf_x1, dsl_xor2_x1 (A, B held at 0) and ls_d2c_x1 in a chain
driven by a real ls_c2d_x1 and loaded by a real dsl_term (3 fF of wire per leg; 3.5 fF on
ls_d2c_x1's CMOS output), output rise and fall each after an edge: the event energy from
every supply within powercheck.TOL (10 %, the spot checks' accuracy) of the Liberty's
internal_power at the measured input slew plus the switching energy its convention
leaves to STA. internal_power is 21 % or more of every event at tt, so x2 moves each
past TOL there; at ss ls_c2d_x1's rise is 9 % internal (its fall 32 %).
A miss passes only as the docs/unmet.md row that states it.
Limits: every cell at default_max_transition and max_capacitance switches to its stated
levels and its delay and transition agree with the table's corner entry within TOL;
OpenSTA flags 1.05x the table's last load and slew and passes 0.95x.
Damage: Liberty text copies with internal_power x2 (every cell, and one cell alone),
rise_power and fall_power swapped, a table moved to 9.5 % and 10.5 % on each side,
max_capacitance halved, doubled and written as the load axis' minimum, and
default_max_transition halved, doubled and written as the slew axis' minimum.
"""
from __future__ import annotations

import copy
import re

import pytest

import background
from fractionswing import unmet
from fractionswing.errors import FsError
from fractionswing.flows import liberty
from fractionswing.flows import powercheck as P

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
DAMAGE = "tt_025C_1v80"          # the corner whose damaged copies are checked
LOAD_CELL = "dsl_xor2_x1"        # the one cell whose max_capacitance is damaged
POWER_ROW = "Liberty internal_power per event vs an independent bench"
LEVEL_ROW = "DSL output levels at max_capacitance"


def committed(corner: str) -> str:
    return liberty.lib_path(corner).read_text()


def damage_points(text: str) -> list[tuple]:
    """The bench points a damaged copy of `text` moves the limits to: LOAD_CELL at half,
    twice and the least of its load axis; every cell at half and the least of the slew
    axis (a check whose point was not simulated fails, but not for the damage)."""
    lib = P.read(text)
    t = lib["cells"][LOAD_CELL]["outs"]["X"]
    i1, i2, _ = t["timing"][("A", "!B")]["cell_rise"]
    cap = t["max_cap"]
    pts = [(LOAD_CELL, lib["max_tran"], c) for c in (cap / 2, cap * 2, min(i2))]
    for cell, _, _ in P.LIMIT_ARCS:
        cc = lib["cells"][cell]["outs"]["X"]["max_cap"]
        pts += [(cell, s, cc) for s in (lib["max_tran"] / 2, min(i1))]
    return pts


def points(text: str) -> list[tuple]:
    lib = P.read(text)
    return [(c, lib["max_tran"], lib["cells"][c]["outs"]["X"]["max_cap"]) for c, _, _ in P.LIMIT_ARCS]


@background.job("power_runs")
def _power_runs(folder):
    texts = {c: committed(c) for c in CORNERS}
    try:
        return P.run(CORNERS, {c: points(texts[c]) for c in CORNERS}, texts, folder,
                     extra={DAMAGE: damage_points(texts[DAMAGE])})
    except FsError as e:
        pytest.fail(f"powercheck bench failed: {e}")


@pytest.fixture(scope="session")
def power_runs(request):
    return background.result(request, "power_runs")


# ---------------------------------------------------------------- listed misses
def unlisted(errs, rows=None):
    """The misses docs/unmet.md does not list: a miss passes only as a row (figure starting
    POWER_ROW or LEVEL_ROW) whose measured field names it as the check prints it, its key
    followed by its deviation to the tenth of a percent, e.g. 'tt_025C_1v80 ls_d2c_x1
    output fall (-15.3%)'."""
    rows = [r for r in (unmet.rows() if rows is None else rows)
            if r["figure"].startswith((POWER_ROW, LEVEL_ROW))]
    out = []
    for e in errs:
        m = re.match(r"^(.+?): .* \(([+-][\d.]+%)(?: of the swing)?\)$", e)
        if not (m and any(f"{m.group(1)} ({m.group(2)})" in r["measured"] for r in rows)):
            out.append(e)
    return out


def test_a_miss_passes_only_as_its_listed_row():
    miss = ("tt_025C_1v80 ls_d2c_x1 output fall: Liberty 4.38 fJ, bench 5.18 fJ at slew 0.1717 "
            "ns, 3.500 fF (-15.3%)")
    rows = [{"figure": POWER_ROW + " (x)", "measured": "tt_025C_1v80 ls_d2c_x1 output fall (-15.3%); y"}]
    assert unlisted([miss], rows) == []
    assert unlisted([miss.replace("(-15.3%)", "(-15.4%)")], rows) != []
    assert unlisted([miss.replace("output fall", "output rise")], rows) != []
    assert unlisted([miss], []) == [miss]
    assert unlisted([miss], [dict(rows[0], figure="another figure")]) == [miss]


# ---------------------------------------------------------------- Liberty text damage
def _end(text: str, i: int) -> int:
    """Index just past the brace that closes the group whose '{' is at or after i."""
    i = text.index("{", i)
    depth = 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise AssertionError("unbalanced Liberty text")


def _span(text: str, head: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    i = text.index(head, lo, hi if hi is not None else len(text))
    return i, _end(text, i)


def _groups(text, kind, lo, hi):
    k = lo
    while True:
        k = text.find(f"{kind} () {{", k, hi)
        if k < 0:
            return
        e = _end(text, k)
        yield k, e
        k = e


def edit_tables(text: str, cell: str, kind: str, fn, related="A", when=None, names=None) -> str:
    """`text` with fn(values) -> values applied to the tables `names` of `cell`'s pin X
    group `kind` (internal_power or timing) related to `related` under `when`."""
    c0, c1 = _span(text, f'cell ("{cell}")')
    p0, p1 = _span(text, 'pin ("X")', c0, c1)
    for g0, g1 in _groups(text, kind, p0, p1):
        body = text[g0:g1]
        if f'related_pin : "{related}";' not in body:
            continue
        w = re.search(r'when : "([^"]+)";', body)
        if (w.group(1) if w else None) != when:
            continue
        tabs = {}
        for m in re.finditer(r'(\w+) \("[^"]+"\) \{\s*values \( \\\n(.*?)\);', body, re.S):
            tabs[m.group(1)] = (m.start(2), m.end(2),
                                [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(2))])
        new = fn({k: v[2] for k, v in tabs.items() if names is None or k in names})
        for k in sorted(new, key=lambda k: -tabs[k][0]):
            a, b, _ = tabs[k]
            rows = ", \\\n".join('        "' + ", ".join(f"{x:.6f}" for x in r) + '"' for r in new[k])
            body = body[:a] + rows + " " + body[b:]
        return text[:g0] + body + text[g1:]
    raise AssertionError(f"no {kind} group of {cell} X related to {related} when {when}")


def scaled(vals, f):
    return [[x * f for x in r] for r in vals]


def every_power(text: str, fn, cells=P.POWER_CELLS) -> str:
    for c in cells:
        text = edit_tables(text, c, "internal_power", fn)
    return text


def set_attr(text: str, attr: str, value: float, cell: str | None = None) -> str:
    """`attr : value;` set on the library (cell None) or on `cell`'s pins X and X_N."""
    if cell is None:
        new, n = re.subn(rf"(\n  {attr} : )[0-9.]+;", rf"\g<1>{value:.6f};", text)
        assert n == 1
        return new
    c0, c1 = _span(text, f'cell ("{cell}")')
    body, n = re.subn(rf"({attr} : )[0-9.]+;", rf"\g<1>{value:.6f};", text[c0:c1])
    assert n >= 1
    return text[:c0] + body + text[c1:]


# ---------------------------------------------------------------- power
def _show_power(rows):
    for r in rows:
        print(f"{r['corner']} {r['cell']:12s} {r['edge']} slew {r['slew']:.4f} ns load "
              f"{r['load'] * 1e3:6.3f} fF  Liberty {r['lib'] * 1e3:7.2f} fJ  bench "
              f"{r['bench'] * 1e3:7.2f} fJ  {r['dev']:+.1%}")


@pytest.mark.parametrize("corner", CORNERS)
def test_internal_power_matches_an_independent_bench(power_runs, corner):
    errs, rows = P.power_errors(committed(corner), power_runs[corner], corner)
    print()
    _show_power(rows)
    assert len(rows) == 2 * len(P.POWER_CELLS)
    assert not unlisted(errs), "\n".join(errs)


def _power(text, power_runs, corner=DAMAGE):
    return P.power_errors(text, power_runs[corner], corner)


def _cells_named(errs):
    return {c for c in P.POWER_CELLS for e in errs if f" {c} " in e}


def test_power_damage_doubled(power_runs):
    """internal_power x2 on every cell: every cell misses; on dsl_xor2_x1 alone: only it."""
    real, _ = _power(committed(DAMAGE), power_runs)
    errs, _ = _power(every_power(committed(DAMAGE), lambda t: {k: scaled(v, 2) for k, v in t.items()}), power_runs)
    assert _cells_named(set(errs) - set(real)) == set(P.POWER_CELLS), errs
    one, _ = _power(every_power(committed(DAMAGE), lambda t: {k: scaled(v, 2) for k, v in t.items()},
                                cells=["dsl_xor2_x1"]), power_runs)
    assert _cells_named(set(one) - set(real)) == {"dsl_xor2_x1"}, one
    assert set(real) <= set(one)


def test_power_damage_swapped_edges(power_runs):
    """rise_power and fall_power swapped: ls_c2d_x1 misses on both edges, ls_d2c_x1 on
    its fall. A DSL pair toggles both legs in every event, so dsl_buf_x1's and
    dsl_xor2_x1's two tables differ by less than TOL of the event at the bench's points:
    the swap cannot be seen there (asserted, so a wider gap is noticed)."""
    real, rows = _power(committed(DAMAGE), power_runs)
    swap = every_power(committed(DAMAGE), lambda t: {"rise_power": t["fall_power"],
                                                     "fall_power": t["rise_power"]})
    errs, _ = _power(swap, power_runs)
    new = set(errs) - set(real)
    assert any("ls_c2d_x1 output rise" in e for e in new) and \
        any("ls_c2d_x1 output fall" in e for e in new), errs
    assert any("ls_d2c_x1 output fall" in e for e in new) or \
        any("ls_d2c_x1 output fall" in e for e in real), errs
    lib = P.read(committed(DAMAGE))
    for r in rows:
        if r["cell"] in ("dsl_buf_x1", "dsl_xor2_x1"):
            other = P.liberty_energy(lib, r["cell"], "f" if r["edge"] == "r" else "r",
                                     r["slew"], r["load"])
            assert abs(other - r["lib"]) / r["bench"] < P.TOL, r


@pytest.mark.parametrize("dev", [0.105, -0.105, 0.095, -0.095])
def test_power_tolerance_edges(power_runs, dev):
    """dsl_buf_x1's rise_power moved so that its event lands dev from the bench: 10.5 %
    either way fails for that event alone, 9.5 % passes (the other events unchanged)."""
    real, rows = _power(committed(DAMAGE), power_runs)
    r = next(r for r in rows if r["cell"] == "dsl_buf_x1" and r["edge"] == "r")
    shift = r["bench"] * (1 + dev) - r["lib"]
    text = edit_tables(committed(DAMAGE), "dsl_buf_x1", "internal_power",
                       lambda t: {"rise_power": [[x + shift for x in row] for row in t["rise_power"]]})
    errs, rows2 = _power(text, power_runs)
    got = next(x for x in rows2 if x["cell"] == "dsl_buf_x1" and x["edge"] == "r")
    assert abs(got["dev"] - dev) < 2e-3, got
    extra = set(errs) - set(real)
    if abs(dev) > P.TOL:
        assert len(extra) == 1 and "dsl_buf_x1 output rise" in extra.pop(), errs
    else:
        assert set(errs) == set(real) - {e for e in real if "dsl_buf_x1 output rise" in e}


def test_power_check_fails_without_its_inputs(power_runs):
    """A cell's bench result missing, a Liberty without a cell's internal_power, or a log
    that did not finish: an error, never a pass."""
    res = copy.deepcopy(power_runs[DAMAGE])
    del res["power"]["ls_d2c_x1"]
    errs, _ = P.power_errors(committed(DAMAGE), res, DAMAGE)
    assert any("ls_d2c_x1: no bench result" in e for e in errs)
    c0, c1 = _span(committed(DAMAGE), 'cell ("dsl_buf_x1")')
    text = committed(DAMAGE)
    body = re.sub(r"internal_power \(\) \{", "internal_power_x () {", text[c0:c1])
    with pytest.raises(FsError, match="internal_power"):
        P.power_errors(text[:c0] + body + text[c1:], power_runs[DAMAGE], DAMAGE)
    with pytest.raises(FsError, match="did not finish"):
        P.collect("@@ kind=p g=p0 fx=1\n", P.read(text), {"power": [], "limits": []}, DAMAGE)


# ---------------------------------------------------------------- limits
@pytest.mark.parametrize("corner", CORNERS)
def test_limits_hold_on_an_independent_bench(power_runs, corner):
    errs, rows = P.limit_errors(committed(corner), power_runs[corner], corner)
    print()
    for r in rows:
        print(f"{r['corner']} {r['cell']:12s} {r['what']:20s} Liberty {r['lib']:.4f} bench "
              f"{r['bench']:.4f} {r['dev']:+.1%}")
    assert len([r for r in rows if "_" in r["what"]]) == 4 * len(P.LIMIT_ARCS)
    assert not unlisted(errs), "\n".join(errs)


def _limit_new(text, power_runs):
    real, _ = P.limit_errors(committed(DAMAGE), power_runs[DAMAGE], DAMAGE)
    errs, _ = P.limit_errors(text, power_runs[DAMAGE], DAMAGE)
    return set(errs) - set(real), errs


@pytest.mark.parametrize("how", ["halved", "doubled", "axis minimum"])
def test_limit_damage_max_capacitance(power_runs, how, tmp_path):
    """dsl_xor2_x1's max_capacitance halved, doubled or written as its load axis' least
    value: the bench at that load leaves the table's corner entry (that cell alone), and
    OpenSTA flags by the damaged limit, not where the tables end."""
    lib = P.read(committed(DAMAGE))
    cap = lib["cells"][LOAD_CELL]["outs"]["X"]["max_cap"]
    i2 = lib["cells"][LOAD_CELL]["outs"]["X"]["timing"][("A", "!B")]["cell_rise"][1]
    to = {"halved": cap / 2, "doubled": cap * 2, "axis minimum": min(i2)}[how]
    text = set_attr(committed(DAMAGE), "max_capacitance", to, LOAD_CELL)
    new, errs = _limit_new(text, power_runs)
    assert new and all(f" {LOAD_CELL} " in e for e in new), errs
    assert any("cell_rise" in e or "transition" in e for e in new), errs
    assert not any("no bench" in e for e in errs), errs
    sta, _ = P.sta_limit_errors(text, tmp_path)
    assert sta and all(LOAD_CELL in e and "max_capacitance" in e for e in sta), sta


@pytest.mark.parametrize("how", ["halved", "doubled", "axis minimum"])
def test_limit_damage_max_transition(power_runs, how, tmp_path):
    """default_max_transition halved, doubled or written as the slew axis' least value:
    OpenSTA flags by it; the bench (where simulated: halved, axis minimum) leaves the
    corner entries; doubled has no bench point and fails as such."""
    lib = P.read(committed(DAMAGE))
    i1 = lib["cells"]["dsl_buf_x1"]["outs"]["X"]["timing"][("A", None)]["cell_rise"][0]
    to = {"halved": lib["max_tran"] / 2, "doubled": lib["max_tran"] * 2, "axis minimum": min(i1)}[how]
    text = set_attr(committed(DAMAGE), "default_max_transition", to)
    new, errs = _limit_new(text, power_runs)
    if how == "doubled":
        assert any("no bench" in e for e in new), errs
    else:
        assert not any("no bench" in e for e in errs), errs
        assert {c for c, _, _ in P.LIMIT_ARCS} <= {c for c, _, _ in P.LIMIT_ARCS for e in new
                                                   if f" {c} " in e}, errs
    sta, _ = P.sta_limit_errors(text, tmp_path)
    assert len(sta) == len(P.LIMIT_ARCS) and all("default_max_transition" in e for e in sta), sta


@pytest.mark.parametrize("dev", [0.105, -0.105, 0.095, -0.095])
def test_limit_tolerance_edges(power_runs, dev):
    """dsl_xor2_x1's cell_rise corner entry moved so that the bench lands dev from it:
    10.5 % either way fails for that entry alone, 9.5 % passes."""
    real, rows = P.limit_errors(committed(DAMAGE), power_runs[DAMAGE], DAMAGE)
    r = next(r for r in rows if r["cell"] == LOAD_CELL and r["what"] == "cell_rise")

    def corner_to(t):
        v = [row[:] for row in t["cell_rise"]]
        v[-1][-1] = r["bench"] / (1 + dev)
        return {"cell_rise": v}
    text = edit_tables(committed(DAMAGE), LOAD_CELL, "timing", corner_to, when="!B",
                       names=["cell_rise"])
    errs, _ = P.limit_errors(text, power_runs[DAMAGE], DAMAGE)
    extra = set(errs) - set(real)
    if abs(dev) > P.TOL:
        assert len(extra) == 1 and f"{LOAD_CELL} cell_rise" in extra.pop(), errs
    else:
        assert set(errs) == set(real), errs


def _at_levels(res, lib, corner, cell=None, leg=None, dev=0.0):
    """A copy of `res` whose legs sit at the stated levels 5 ns after every edge, except
    `cell`'s `leg` (0: high leg, 1: low leg) moved dev of the swing."""
    vlo, vhi = lib["levels"]
    res = copy.deepcopy(res)
    for (c, _, _), v in res["limits"].items():
        for e in "rf":
            legs = []
            for _ in v[e]["legs"]:
                if c == "ls_d2c_x1":
                    legs.append([lib["vdd"] if e == "r" else 0.0])
                    continue
                hi, lo = vhi + (dev * (vhi - vlo) if (c, leg) == (cell, 0) else 0.0), \
                    vlo + (dev * (vhi - vlo) if (c, leg) == (cell, 1) else 0.0)
                legs.append([hi, lo] if e == "r" else [lo, hi])
            v[e]["legs"] = legs
    return res


@pytest.mark.parametrize("leg", [0, 1])
@pytest.mark.parametrize("dev", [0.105, -0.105, 0.095, -0.095])
def test_level_tolerance_edges(power_runs, leg, dev):
    """Every leg at its stated level but dsl_buf_x1's high (or low) leg, dev of the swing
    away: 10.5 % either way fails for that leg alone, 9.5 % passes."""
    text = committed(DAMAGE)
    lib = P.read(text)
    errs, _ = P.limit_errors(text, _at_levels(power_runs[DAMAGE], lib, DAMAGE, "dsl_buf_x1", leg, dev), DAMAGE)
    name = ("high leg", "low leg")[leg]
    if abs(dev) > P.TOL:
        assert len(errs) == 2 and all(f"dsl_buf_x1" in e and name in e for e in errs), errs
    else:
        assert errs == [], errs


def test_slower_history_and_worst_leg_are_taken_in_either_order(power_runs):
    """Unequal histories given in both orders: the slower delay is judged, and the leg
    furthest from its level, never the nearer."""
    text = committed(DAMAGE)
    lib = P.read(text)
    base = _at_levels(power_runs[DAMAGE], lib, DAMAGE)
    _, rows = P.limit_errors(text, base, DAMAGE)
    want = next(r for r in rows if r["cell"] == LOAD_CELL and r["what"] == "cell_rise")["lib"]
    key = next(k for k in base["limits"] if k[0] == LOAD_CELL
               and abs(k[2] - lib["cells"][LOAD_CELL]["outs"]["X"]["max_cap"]) < 1e-12
               and abs(k[1] - lib["max_tran"]) < 1e-12)
    vlo, vhi = lib["levels"]
    for order in ((1.0, 1.2), (1.2, 1.0)):
        res = copy.deepcopy(base)
        res["limits"][key]["r"]["delay"] = [want * f for f in order]
        res["limits"][key]["r"]["legs"] = [[vhi - (0.2 * (vhi - vlo) if f > 1.1 else 0.0), vlo]
                                           for f in order]
        errs, _ = P.limit_errors(text, res, DAMAGE)
        assert any(f"{LOAD_CELL} cell_rise" in e and "(+20.0%)" in e for e in errs), errs
        assert any(f"{LOAD_CELL} rise high leg" in e for e in errs), errs
    assert P.worst([3, -5], abs) == -5 and P.worst([-5, 3], abs) == -5
    asc = ([0.1, 0.2], [1.0, 2.0], [[1, 2], [3, 4]])
    desc = ([0.2, 0.1], [2.0, 1.0], [[4, 3], [2, 1]])
    assert P.extreme(asc) == 4 and P.extreme(desc) == 4


def test_limit_check_fails_without_its_inputs(power_runs, tmp_path, monkeypatch):
    """No bench at the stated limit, a cell without max_capacitance, a Liberty cut short,
    or an OpenSTA run that does not finish: an error, never a pass."""
    res = copy.deepcopy(power_runs[DAMAGE])
    res["limits"] = {k: v for k, v in res["limits"].items() if k[0] != "ls_d2c_x1"}
    errs, _ = P.limit_errors(committed(DAMAGE), res, DAMAGE)
    assert any("ls_d2c_x1: no bench" in e for e in errs), errs
    c0, c1 = _span(committed(DAMAGE), 'cell ("ls_d2c_x1")')
    text = committed(DAMAGE)
    body = re.sub(r"\s*max_capacitance : [0-9.]+;", "", text[c0:c1])
    errs, _ = P.limit_errors(text[:c0] + body + text[c1:], power_runs[DAMAGE], DAMAGE)
    assert any("ls_d2c_x1: no output X with a max_capacitance" in e for e in errs), errs
    with pytest.raises(FsError):
        P.sta_limit_errors(text[:len(text) // 2], tmp_path)
    monkeypatch.setattr(P, "STA_LIMITS", P.STA_LIMITS.replace("link_design", "no_such_command"))
    with pytest.raises(FsError, match="OpenSTA did not finish"):
        P.sta_limit_errors(text, tmp_path / "unfinished")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_flags_just_past_the_limits_and_not_just_inside(corner, tmp_path):
    errs, out = P.sta_limit_errors(committed(corner), tmp_path)
    assert "max capacitance" in out and "max slew" in out, out[-2000:]
    assert errs == [], "\n".join(errs)
