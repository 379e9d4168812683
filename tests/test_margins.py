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
