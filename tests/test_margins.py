"""`fractionswing margins`: the reduced set `ci` (margins.SETS["ci"]: sf and fs at -40 and
125 C, VDD -10 % and +10 %, vref_gen's VREF and +-5 %, 8 mismatch samples at tt) over every
cell of CI_CELLS, plus two damaged copies of dsl_buf_x1 in the same sessions:

  * dmg_casc: every cascode (NMOS gated by VREF) drawn with L doubled;
  * dmg_load: every PMOS load (on a cascode's internal node) 3x wider.

Physics: both leave the internal "low" node of the damaged load stage higher (a weaker
cascode pulls it down less against the PMOS; a stronger PMOS holds it up more), so the
tree NMOS it gates stays half on and pulls the output leg that should be high down
against the receiver. That half-on pull-down is strongest with a fast NMOS at 125 C
(lowest Vt) and the cascode weakest at VREF -5 %: the damaged cells must lose their
function at fs 125 C, VREF -5 % (seen first at VDD +10 %), and nowhere else: not at sf
(slow tree NMOS), not cold; the good cells keep their function at every point. The full set is `make margins` (docs/margins.md)."""
from __future__ import annotations

import io
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import simwaves as W
from fractionswing import unmet
from fractionswing import corners as K
from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.flows import margins as M
from fractionswing.flows import sim

DMG_CELL = "dsl_buf_x1"
# CI's budget (under an hour on 2 cores for the whole library) holds the reduced set over
# these: the load stage alone, a one- and a two-level tree and both level shifters, the
# structures every other cell is built of. `make margins` runs the full set over every
# registered cell and is what docs/margins.md and the unmet rows are written from.
CI_CELLS = ("dsl_buf_x1", "dsl_term", "dsl_xor2_x1", "ls_c2d_x1", "ls_d2c_x1")


def _is_device(t):
    return bool(t) and t[0][0] in "xX" and any("sky130_fd_pr__" in x for x in t)


def _scale(t, key, factor):
    out = [re.sub(rf"^{key}=([\d.eE+-]+)$", lambda m: f"{key}={float(m.group(1)) * factor:g}", x) for x in t]
    assert out != t, f"no {key}= on {t[0]}"
    return out


def damaged(cell: str, kind: str, d: Path) -> Path:
    """A copy of the cell's extracted netlist with the damage `kind`, under its own
    subckt name."""
    text = sim.pex_netlist(cell).read_text()
    lines = text.splitlines()
    toks = [ln.split() for ln in lines]
    casc = [i for i, t in enumerate(toks) if _is_device(t) and "nfet" in " ".join(t) and sim.base(t[2]) == "VREF"]
    assert casc, "no cascode (NMOS gated by VREF) found"
    legs = {sim.base(p) for p in registry.get(cell).PINS}
    internal = {sim.base(toks[i][k]) for i in casc for k in (1, 3)} - legs
    hit = 0
    for i, t in enumerate(toks):
        if kind == "casc" and i in casc:
            t = _scale(t, "l", 2)
        elif kind == "load" and _is_device(t) and "pfet" in " ".join(t) and \
                {sim.base(t[1]), sim.base(t[3])} & internal:
            t = _scale(t, "w", 3)
        else:
            continue
        lines[i] = " ".join(t)
        hit += 1
    assert hit >= 2, f"damage {kind} touched {hit} device(s)"
    sub = f"{cell}_dmg_{kind}"
    out = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{sub}", "\n".join(lines) + "\n", flags=re.M | re.I)
    out = re.sub(rf"^(\.ends)\s+{cell}\b", rf"\g<1> {sub}", out, flags=re.M | re.I)
    f = d / f"{sub}.spice"
    f.write_text(out)
    return f


@pytest.fixture(scope="session")
def ci(tmp_path_factory):
    d = tmp_path_factory.mktemp("margins")
    assert set(CI_CELLS) <= set(registry.names())
    good = [sim.make_bench(c) for c in CI_CELLS]
    dmg = [sim.make_bench(DMG_CELL, netlist=damaged(DMG_CELL, k, d), label=f"dmg_{k}")
           for k in ("casc", "load")]
    m = M.run(set_name="ci", benches=good + dmg, work=d / "run", jobs=2)
    for p in m.grid + m.mc["tt"][1]:
        for r in p.results.values():
            print(r.line())
    # mismatch draws: seed 3 twice and seed 4, dsl_term alone
    drv = sim.read_netlist(sim.pex_netlist(sim.DRIVER), sim.DRIVER)
    ld = sim.read_netlist(sim.pex_netlist(sim.LOAD), sim.LOAD)
    rep = M.mc_sessions("rep", "tt_025C_1v80", m.vnom["tt_025C_1v80"], [3, 3, 4])
    M.run_sessions(rep, [good[CI_CELLS.index("dsl_term")]], drv, ld, d / "rep", 2,
                   lambda *a: None)
    return {"m": m, "good": [b.label for b in good], "rep": [p for _, _, p in rep[0].points]}


def test_ci_set_is_named_and_reduced():
    s, f = M.SETS["ci"], M.SETS["full"]
    assert set(s.processes) <= set(f.processes) and set(s.temps) <= set(f.temps)
    assert set(s.vdd_steps) <= set(f.vdd_steps) and s.vref_steps == f.vref_steps
    assert f.processes == K.PROCESSES and f.temps == (-40, 25, 125) and f.mc == 200
    assert f.vdd_steps == (-0.10, 0.0, 0.10) and f.vref_steps == (-0.05, 0.0, 0.05)


def test_every_cell_measured_at_every_point(ci):
    m = ci["m"]
    conds = M.conditions(M.SETS["ci"])
    assert {p.cond for p in m.grid} == set(conds)
    assert len(m.grid) == len(conds) * 3
    for p in m.grid + m.mc["tt"][1]:
        assert set(p.results) >= set(ci["good"])
        for lab in ci["good"]:
            r = p.results[lab]
            io = sim.cell_io(r.cell)
            nets = [q + s for q in io.inputs if io.in_pair[q] for s in ("", "_N")] + \
                   [q + s for q in io.outputs if io.out_pair[q] for s in ("", "_N")]
            assert set(r.levels) == set(nets), (lab, p.label)
            if io.outputs:
                assert r.delay is not None and 0 < r.delay < sim.SAMPLE, (lab, p.label)


def test_vref_comes_from_vref_gen_at_each_condition(ci):
    m = ci["m"]
    for p in m.grid:
        assert p.vref == round(m.vnom[p.cond] * (1 + p.step), 4)
    # simulated per condition: it moves with process, temperature and VDD
    assert len({m.vnom[c] for c in M.conditions(M.SETS["ci"])}) == len(M.conditions(M.SETS["ci"]))
    for c in M.conditions(M.SETS["ci"]):
        vdd = K.parse(c)["vdd"]
        assert vdd / 2 < m.vnom[c] < vdd


def test_good_cells_keep_function_at_every_point(ci):
    m = ci["m"]
    for p in m.grid + m.mc["tt"][1]:
        for lab in ci["good"]:
            assert not p.results[lab].mismatches, p.results[lab].line()


def test_every_failing_point_is_in_the_unmet_list(ci):
    m = ci["m"]
    bad = {k: v for k, v in M.failing(m).items() if k[0] in ci["good"]}
    assert M.unlisted(bad, unmet.rows()) == [], "failing margins not in docs/unmet.md"


def test_unlisted_names_a_failure_without_a_row():
    rows = [{"figure": "margins: dsl_buf_x1 swing over the grid", "issue": "14"}]
    bad = {("dsl_buf_x1", "swing"): [], ("dsl_buf_x1", "func"): [], ("dsl_term", "swing"): []}
    assert M.unlisted(bad, rows) == [("dsl_buf_x1", "func"), ("dsl_term", "swing")]
    rows[0]["issue"] = "13"
    assert ("dsl_buf_x1", "swing") in M.unlisted(bad, rows)


@pytest.mark.parametrize("kind", ["casc", "load"])
def test_damage_fails_where_physics_says(ci, kind):
    """The damaged copy fails the sign-off at fs 125 C, VREF -5 %, VDD +10 % while the
    good cell keeps its function there, with its weakened stage's low internal node above
    the good cell's; it fails at every point the good cell fails; and it loses its function (if anywhere) only at fs 125 C: never at sf,
    never cold. (With the dsl_buf_x1 the staged search placed, the doubled cascode L
    shows there as the weak leg's internal node far above the rails limit and the low
    leg above its band, no longer as a wrong output.)"""
    m = ci["m"]
    lab = f"dmg_{kind}"
    worst = next(p for p in m.grid if p.cond == "fs_125C_1v98" and p.step == -0.05)
    assert not worst.results[lab].ok, worst.results[lab].line()
    assert not worst.results[DMG_CELL].mismatches, worst.results[DMG_CELL].line()
    bad = {p.label for p in m.grid if not p.results[lab].ok}
    good = {p.label for p in m.grid if not p.results[DMG_CELL].ok}
    assert good <= bad, (sorted(good), sorted(bad))
    # and there, the weakened stage's ratioed low internal node sits higher than the
    # good cell's (what the rails check measures)
    def low_node(r):
        return max(v for leg in r.internal.values() for v in leg.get("low", []))
    assert low_node(worst.results[lab]) > low_node(worst.results[DMG_CELL]), \
        (worst.results[lab].internal, worst.results[DMG_CELL].internal)
    func = [p for p in m.grid if p.results[lab].mismatches]
    where = {(K.parse(p.cond)["process"], K.parse(p.cond)["temp"]) for p in func}
    assert where <= {("fs", 125.0)}, [p.label for p in func]


def test_swing_margin_is_signed():
    r = sim.Result("x", "dsl_buf_x1", "c")
    bands, _ = sim.bands_for("dsl_buf_x1")
    lo, hi = bands["A"]["high"]
    r.levels = {"A": {"high": [lo + 0.010, hi - 0.030], "low": [0.0, bands["A"]["low"][1] - 0.020]}}
    assert M.swing_margin(r) == pytest.approx(0.010)
    r.levels["A"]["high"][1] = hi + 0.005
    assert M.swing_margin(r) == pytest.approx(-0.005)


def test_mismatch_samples_differ_and_repeat_by_seed(ci):
    a, b, c = ci["rep"]
    ra, rb, rc = (p.results["dsl_term"] for p in (a, b, c))
    assert ra.levels == rb.levels and ra.internal == rb.internal      # same seed, same circuit
    assert ra.levels != rc.levels                                      # another seed, another draw
    tt = [p.results["dsl_buf_x1"].levels["A"]["high"][0] for p in ci["m"].mc["tt"][1]]
    assert len(set(tt)) == len(tt)


def test_report_names_every_cell(ci):
    m = ci["m"]
    text = M.report(m, None)
    for lab in ci["good"]:
        assert f"| {lab} | " in text
    assert "MC tt" in text


def test_bad_set_and_cell_are_errors():
    with pytest.raises(FsError, match="unknown margins set"):
        M.get_set("nope")
    exe = Path(sys.executable).with_name("fractionswing")
    r = subprocess.run([str(exe), "margins", "--set", "ci", "no_such_cell"], capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.strip().count("\n") == 0 and "unknown cell" in r.stderr


def test_runs_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """Two margins runs at once (a one-point set: tt 25 C 1.80 V at vref_gen's VREF, no
    window, no Monte Carlo; dsl_buf_x1 alone): each ran its sessions and its vref_gen
    table in a folder of its own under build/margins (here a temporary one), gone when
    the run ended; both results are whole and the same. With `keep` the folder stays;
    a caller's folder holds the run in <work>/<set>."""
    monkeypatch.setitem(M.SETS, "one", M.SweepSet("one", ("tt",), (25,), (0.0,), (0.0,), 0, False, False))
    monkeypatch.setattr(M, "WORK", tmp_path / "margins")
    bench = sim.make_bench("dsl_buf_x1")

    def one(**kw):
        return M.run(set_name="one", benches=[bench], jobs=1, out=io.StringIO(), **kw)
    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(lambda _: one(), range(2))
    assert a.work != b.work and a.work.parent == b.work.parent == M.WORK, (a.work, b.work)
    assert a.work.name.startswith("one_") and not a.work.exists() and not b.work.exists()
    assert list(M.WORK.iterdir()) == []
    for m in (a, b):
        assert [p.cond for p in m.grid] == ["tt_025C_1v80"] and list(m.vnom) == ["tt_025C_1v80"]
        r = m.grid[0].results["dsl_buf_x1"]
        assert r.delay is not None and set(r.levels) == {"A", "A_N", "X", "X_N"}, r.line()
    ra, rb = a.grid[0].results["dsl_buf_x1"], b.grid[0].results["dsl_buf_x1"]
    assert a.vnom == b.vnom and (ra.levels, ra.delay) == (rb.levels, rb.delay)
    kept = one(keep=True)
    assert kept.work.is_dir() and (kept.work / "vref_gen" / "gen_tt.log").is_file()
    assert [p.name for p in kept.work.iterdir() if p.name.startswith("tt_025C_1v80")] == ["tt_025C_1v80.0"]
    mine = one(work=tmp_path / "mine")
    assert mine.work == tmp_path / "mine" / "one" and (mine.work / "vref_gen" / "gen_tt.log").is_file()


# ---------------------------------------------------------------- limits (issue 24)
# The verdict of every grid point is flows/sim.py's analyse(); here it runs on levels
# the test writes (tests/simwaves.py, no ngspice) at the point's condition, and the
# margins figures (failing, swing margin, worst point, cell summary, unmet rows, VREF
# windows) are read from Points holding those results.

LIM_POINTS = [("tt_025C_1v80", 0.0, 1.6037), ("fs_125C_1v98", -0.05, 1.62), ("sf_n40C_1v62", 0.05, 1.45)]
STEP = 0.0005


def _grid(tmp_path, fault=None) -> M.Margins:
    """Three grid points, dsl_buf_x1 and dsl_xor2_x1 at each; `fault` = (point index,
    tweak factory taking the deck) applies one tweak at that point."""
    benches = [W.bench("dsl_buf_x1"), W.bench("dsl_xor2_x1")]
    m = M.Margins(M.SETS["ci"], [b.label for b in benches], {})
    for k, (cond, step, vref) in enumerate(LIM_POINTS):
        d = W.deck(benches, tmp_path / f"p{k}", cond, vref=vref)
        tw = fault[1](d) if fault and fault[0] == k else None
        p = M.Point(cond, step, vref, lib=K.parse(cond)["process"])
        p.results = W.analyse(d, tw)
        m.vnom[cond] = vref
        m.grid.append(p)
    return m


def _swing_top(past):
    def make(d):
        hi = sim.bands_for("dsl_xor2_x1")[0]["X"]["high"][1]
        i = W.vectors_where(d, "dsl_xor2_x1", "X", "high")[0]
        return W.at("dsl_xor2_x1", "X", "high", i, hi + (STEP if past else -STEP))
    return make


def _rail_low(past):
    def make(d):
        i = W.vectors_where(d, "dsl_buf_x1", "q:A_N", "low")[0]
        return W.at("dsl_buf_x1", "q:A_N", "low", i, (0.205 if past else 0.195) * d.vdd)
    return make


@pytest.mark.parametrize("k", range(len(LIM_POINTS)))
@pytest.mark.parametrize("check,fault,name", [("swing", _swing_top, "dsl_xor2_x1"),
                                              ("rails", _rail_low, "dsl_buf_x1")])
def test_point_verdict_at_its_limit(tmp_path, k, check, fault, name):
    """At grid point k (its own VDD and VREF) one name's X high leg 0.5 mV above its
    band, or an internal low node at 0.205 VDD: that (name, check) fails at that point
    alone, every other point and name passes, and an unmet row names it as nearest and
    worst; 0.5 mV inside, or 0.195 VDD, every point passes."""
    m = _grid(tmp_path / "past", (k, fault(True)))
    bad = M.failing(m)
    assert list(bad) == [(name, check)] and bad[(name, check)] == [m.grid[k]], \
        {key: [p.label for p in v] for key, v in bad.items()}
    rows = M.unmet_rows(m)
    assert len(rows) == 1 and f"| margins: {name} {check} " in rows[0]
    assert f"1/{len(m.grid)} grid points fail; nearest nominal {m.grid[k].label}; worst {m.grid[k].label}" in rows[0]
    if check == "swing":
        assert M.swing_margin(m.grid[k].results[name]) == pytest.approx(-STEP, abs=1e-9)
    m = _grid(tmp_path / "inside", (k, fault(False)))
    assert M.failing(m) == {}
    if check == "swing":
        assert M.swing_margin(m.grid[k].results[name]) == pytest.approx(STEP, abs=1e-9)


def _res(cell="dsl_xor2_x1", top=0.1, bottom=0.05, fails=False, delay=None, label=None):
    """A result whose X high leg sits `top` below its band's top and `bottom` above its
    bottom (dsl_xor2_x1's comp low leg has a bottom above 0 V: X_N low at `bottom`)."""
    b = sim.bands_for(cell)[0]
    lo, hi = b["X"]["high"]
    r = sim.Result(label or cell, cell, "c", delay=delay)
    r.levels = {"X": {"high": [(lo + hi) / 2, hi - top]},
                "X_N": {"low": [b["X_N"]["low"][0] + bottom, b["X_N"]["low"][0] + bottom]}}
    if fails:
        r.mismatches = [(0, "X", 1, "x")]
    return r


def test_swing_margin_least_in_both_orders():
    """The swing margin is the least distance to a band edge over every leg: the top of
    one leg or the bottom (above 0 V) of another, whichever net comes first; a bottom at
    0 V is no margin."""
    assert M.swing_margin(_res(top=0.02, bottom=0.01)) == pytest.approx(0.01)
    assert M.swing_margin(_res(top=0.01, bottom=0.02)) == pytest.approx(0.01)
    r = _res(top=0.02, bottom=0.01)
    r.levels = dict(reversed(list(r.levels.items())))
    assert M.swing_margin(r) == pytest.approx(0.01)
    r.levels["X_N"]["low"] = [0.0005, 0.0005]          # 0.5 mV below the 1 mV bottom
    assert sim.bands_for("dsl_xor2_x1")[0]["X_N"]["low"][0] == 0.001
    assert M.swing_margin(r) == pytest.approx(-0.0005)
    buf = sim.Result("b", "dsl_buf_x1", "c")
    assert sim.bands_for("dsl_buf_x1")[0]["X_N"]["low"][0] == 0.0
    buf.levels = {"X_N": {"low": [0.0, 0.03]}}          # on a 0 V bottom: only the top counts
    assert M.swing_margin(buf) == pytest.approx(sim.bands_for("dsl_buf_x1")[0]["X_N"]["low"][1] - 0.03)


def _points(specs) -> list[M.Point]:
    """Points at the LIM_POINTS conditions, each {label: Result}."""
    out = []
    for (cond, step, vref), res in zip(LIM_POINTS, specs):
        p = M.Point(cond, step, vref)
        p.results = res
        out.append(p)
    return out


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_in_both_orders(reverse):
    """Most failing cells first, then the least swing margin, whatever the grid order."""
    m = M.Margins(M.SETS["ci"], ["a", "b"], {})
    m.grid = _points([
        {"a": _res(top=0.05, fails=True, label="a"), "b": _res(top=0.10, label="b")},
        {"a": _res(top=0.002, label="a"), "b": _res(top=0.10, label="b")},
        {"a": _res(top=0.03, fails=True, label="a"), "b": _res(top=0.10, label="b")}])
    want = m.grid[2]            # one failing cell, as point 0, and the lesser margin
    if reverse:
        m.grid.reverse()
    assert m.worst_point() is want
    m.grid[0].results["b"] = _res(top=0.10, fails=True, label="b")
    assert m.worst_point() is m.grid[0]          # two failing cells beat any margin


@pytest.mark.parametrize("reverse", [False, True])
def test_cell_summary_worst_and_first_in_both_orders(reverse):
    """A cell's worst delay is the greatest, its worst margin the least, its first
    failure the one nearest nominal (then least margin); the unmet row names nearest
    and worst; an MC block's worst margin is its least; in either order of points."""
    m = M.Margins(M.SETS["ci"], ["a"], {})
    m.grid = _points([{"a": _res(top=0.04, delay=90e-12, label="a")},
                      {"a": _res(top=0.01, delay=150e-12, fails=True, label="a")},
                      {"a": _res(top=0.03, delay=120e-12, fails=True, label="a")}])
    tt, fs, sf = m.grid
    mc = [M.Point("tt_025C_1v80", None, 1.6, f"mc{k}") for k in range(3)]
    for p, top in zip(mc, (0.05, 0.02, 0.04)):
        p.results = {"a": _res(top=top, label="a")}
    if reverse:
        m.grid.reverse()
        mc.reverse()
    m.mc = {"tt": (tt, mc)}
    sm = M.cell_summary(m, "a")
    assert sm["worst_delay"] == (150e-12, fs)
    assert sm["worst_margin"][1] is fs and sm["worst_margin"][0] == pytest.approx(0.01)
    # fs 125 C 1.98 V VREF-5 % and sf -40 C 1.62 V VREF+5 % are each 4 steps from
    # nominal: the one of lesser margin first
    assert fs.distance() == sf.distance() == 4 and sm["first_fail"][0] is fs
    assert sm["mc_tt"]["worst_margin"] == pytest.approx(0.02)
    row = M.unmet_rows(m)
    assert len(row) == 1 and f"nearest nominal {fs.label}; worst {fs.label} (swing margin +10 mV)" in row[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_windows_in_both_orders(reverse):
    """The VREF window: the run of passing points around the library's VREF, its lower
    and upper edge the least and greatest of that run, in either order of points."""
    cond, vr = "tt_025C_1v80", 1.6
    m = M.Margins(M.SETS["window"], ["a"], {cond: vr})
    oks = {1.12: False, 1.28: True, 1.44: True, 1.52: True, 1.6: True, 1.68: True, 1.76: False}
    m.window = []
    for v, ok in oks.items():
        p = M.Point(cond, None, v, f"w{round(v * 1000)}")
        p.results = {"a": _res(top=0.05, fails=not ok, label="a")}
        m.window.append(p)
    if reverse:
        m.window.reverse()
    w = M.windows(m)[("tt", 25.0)]
    assert w["func"] == (1.28, 1.68, True, False, False) and w["all"] == w["func"]
