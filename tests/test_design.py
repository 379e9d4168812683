"""Circuit-design checks (ngspice at schematic level). Each check has a damage test."""
import math
import re

import pytest

import design_bounds as B
from conftest import fault_copy
from fractionswing.design import sim, vref as V
from fractionswing.errors import FsError
from test_design_limits import chain_row

VREFS = [1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]


@pytest.fixture(scope="module")
def sweep():
    return V.sweep(("tt", "ss"), VREFS, (25,), tag="test_sweep")


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    """The sweep on a copy of spice/ with fault vref_chain_stage2_cascode_cut: stage 2 of
    the chain is a buffer whose load stage has one cascode drain cut."""
    root = fault_copy("vref_chain_stage2_cascode_cut", ["spice/dsl_lib.spice", "spice/chain.sp"],
                      tmp_path_factory.mktemp("fault_chain"))
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(sim, "SPICE", root / "spice")     # library and bench read from the copy
        return V.sweep(("tt",), VREFS, (25,), tag="test_damaged")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sweep_finds_window(sweep, corner):
    rows = sweep[corner]["rows"]
    w = V.window(rows)
    assert w is not None, V.table(corner, rows)
    op = sim.op_vref(corner)
    assert B.inside_window(op, w), f"operating VREF {op} not inside window {w}"
    r = next(r for r in rows if abs(r["vref"] - op) < 0.06)
    assert r["functional"] and B.delay_ok(r["delay"]), V.table(corner, rows)


def test_damaged_chain_not_functional(damaged):
    rows = damaged["tt"]["rows"]
    assert rows and not any(r["functional"] for r in rows), V.table("tt", rows)
    assert V.window(rows) is None
    # the chain breaks where the fault sits: pair x0 still splits, pair x1 (the one the cut
    # load stage of stage 2 terminates) does not
    assert all(r["why"].startswith("stage1-logic") for r in rows), V.table("tt", rows)


def test_law_fit_reports_constants(sweep):
    d = sweep["tt"]
    f = V.fit_law(d["rows"], 25, vt=d["vt"])
    assert f is not None
    assert B.k_ok(f["k"]) and B.vt_sum_ok(f["vt_sum"]) and B.r2_ok(f["r2"]), f
    assert B.number(f["vt_sum_dev"]), f


def test_law_fit_damage():
    # too few points: no fit; points that do not fall with VREF give a poor R^2
    assert V.fit_law([], 25) is None
    rows = [{"temp": 25, "vref": v, "functional": True, "istat": i}
            for v, i in [(1.2, 1e-6), (1.3, 9e-6), (1.4, 2e-6), (1.5, 8e-6), (1.6, 1e-6)]]
    f = V.fit_law(rows, 25)
    assert f["r2"] < 0.5 and not B.r2_ok(f["r2"])


def test_analyse_verdicts():
    assert V.analyse(chain_row())["functional"]
    assert not V.analyse(chain_row(a3=-0.7))["functional"]          # wrong logic at stage 3
    assert not V.analyse(chain_row(fl=0.9))["functional"]           # full-swing low not low
    assert not V.analyse(chain_row(tr4="tr4"))["functional"]        # failed measurement


def test_bad_input_errors():
    with pytest.raises(FsError):
        V.main(["--sweep", "--corner", "xx"])
    with pytest.raises(FsError):
        V.main([])
    with pytest.raises(FsError):
        V.main(["--sweep", "--from", "1.9", "--to", "2.0"])


# ---- cell-family swing (spice/cells.sp) ----
from fractionswing.design import swing as S  # noqa: E402


def test_cells_functional_and_swing_file():
    rows = S.measure(("tt",), (25,), tag="test_swing")
    assert S.check(rows) == []
    lv = S.levels(rows)
    committed = __import__("yaml").safe_load(S.YAML.read_text())["cells"]
    assert set(committed) == set(S.CELLS) | set(S.DESCRIBED) and S.overlaps(committed) == []
    assert set(lv) == set(S.CELLS) and B.outside_committed(lv, committed) == []   # tt/25 C inside


def test_cells_damaged_xor_input_cut():
    sizes = sim.load_sizes()
    text = sim.render_lib(sizes).replace("XLB B B_N BI BI_N", "XLB B B_N BIcut BI_N")
    rows = S.measure(("tt",), (25,), tag="test_swing_damaged", lib_text=text)
    assert any("pair x" in e for e in S.check(rows))


def test_swing_overlap_damage():
    assert S.overlaps({"c": {"dsl_in": {"true": {"low": [0.0, 0.05], "high": [0.8, 0.9]}}}}) == []
    assert S.overlaps({"c": {"dsl_in": {"true": {"low": [0.0, 0.75], "high": [0.8, 0.9]}}}})


# ---- hand-drawn schematics vs simulated SPICE ----
from fractionswing.design import schematics as X  # noqa: E402


def test_schematics_match_spice():
    for name in X.PAIRS:
        assert X.check(name) == [], name


def test_schematic_check_damage():
    lib = sim.render_lib(sim.load_sizes()) + "\n" + (sim.SPICE / "bias.spice").read_text()
    cut = lib.replace("XC2 AI_N VREF A_N VNB", "XC2 AI_N VREF A_X VNB", 1)   # cascode source moved
    assert X.check("dsl_load", cut)


# ---- VREF generator: inside the functional window (sweep lower edges + 0.1 V margin) ----
from fractionswing.design import bias as BI  # noqa: E402

# lower window edges from the committed sweep (docs/design.md), -40/25/125 C
EDGE = {("tt", -40): 1.25, ("tt", 25): 1.30, ("tt", 125): 1.40,
        ("ss", -40): 1.20, ("ss", 25): 1.25, ("ss", 125): 1.40}


GEN_MARGIN, GEN_TOP = 0.1, 1.75      # V: at least 0.1 V above the lower edge, at most 1.75 V


def outside_window(v: dict) -> list[tuple]:
    """(process, temp, VREF) of every EDGE point whose VREF is missing, not a number,
    below its lower edge + GEN_MARGIN or above GEN_TOP."""
    out = []
    for (c, t), edge in EDGE.items():
        x = v.get((c, float(t)))
        if not (isinstance(x, float) and edge + GEN_MARGIN <= x <= GEN_TOP):
            out.append((c, t, x))
    return out


def test_vref_gen_in_window():
    v = BI.gen_dc(("tt", "ss"), (-40, 25, 125))
    assert outside_window(v) == [], v


@pytest.mark.parametrize("point", sorted(EDGE))
def test_vref_gen_window_at_its_limits(point):
    """One point 0.5 mV below its edge + 0.1 V or above 1.75 V is the one named, the
    other points in the window; 0.5 mV inside passes; missing or nan is named too."""
    c, t = point
    good = {(p, float(q)): e + 0.3 for (p, q), e in EDGE.items()}
    key = (c, float(t))
    lo = EDGE[point] + 0.1
    for x, named in ((lo - 0.0005, True), (lo + 0.0005, False), (1.7505, True), (1.7495, False),
                     (float("nan"), True), (None, True)):
        v = {**good, key: x} if x is not None else {k: y for k, y in good.items() if k != key}
        got = outside_window(v)
        assert got == ([(c, t, x)] if named else []), (x, got)


def test_vref_gen_damage():
    # RB 5x shorter (a divider mistake) pulls VREF below the window at tt
    v = BI.gen_dc(("tt",), (25,), gen={"rb_l": 12}, tag="vref_gen_damaged")
    x = v[("tt", 25.0)]
    assert [p for p in outside_window(v) if p[2] is not None] == [("tt", 25, x)], v
    assert x < EDGE[("tt", 25)] + GEN_MARGIN, v          # below the window, not above it


NUM_THREADS_DECK = "* num_threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads=$num_threads\n.endc\n.end\n"


def test_ngspice_runs_one_thread_per_session(tmp_path):
    """Every session starts with sim.env(): ngspice reads num_threads = 1 from the start-up
    file there. Without it (an empty HOME) ngspice keeps its own default, not 1."""
    import os
    import subprocess
    p, f = sim.start(NUM_THREADS_DECK, tmp_path, "threads")
    out = p.communicate()[0]
    assert re.search(r"^threads=1$", out, re.M), out
    bare = subprocess.run(["ngspice", "-b", f.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(tmp_path)}).stdout
    assert not re.search(r"^threads=1$", bare, re.M), bare


# ---- one run folder per run (issue 21) ----
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402


def _spy_starts(monkeypatch, root, prefix):
    """Record every ngspice session's folder, and the run folders under `root` at its start."""
    used, seen, start = [], [], sim.start

    def spy(deck, workdir, name):
        p = start(deck, workdir, name)
        used.append(Path(workdir))
        seen.append({d for d in root.iterdir() if d.name.startswith(prefix)})
        return p
    monkeypatch.setattr(sim, "start", spy)
    return used, seen


def _two_at_once(root, used, seen, run, folder=lambda w: w):
    """Two runs at once: each ran its sessions in a run folder of its own (`folder` of a
    session's folder), both there at once, none left; the two results."""
    used.clear()
    seen.clear()
    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(lambda _: run(), range(2))
    runs = [folder(w) for w in used]
    assert len(runs) == 2 and runs[0] != runs[1] and {p.parent for p in runs} == {root}, used
    assert all(p.name.startswith("test_own_") for p in runs), runs
    assert any(s == set(runs) for s in seen), seen          # both folders there at once
    assert sorted(p.name for p in root.iterdir()) == ["ngspice_home"]
    return a, b


def test_swing_runs_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """The family bench (measure, tt 25 C) twice at once: each run works in a folder of
    its own under build/design (here a temporary root), both results are whole and the
    same, and neither folder is left behind."""
    root = tmp_path / "design"
    monkeypatch.setattr(sim, "BUILD", root)
    used, seen = _spy_starts(monkeypatch, root, "test_own_")
    a, b = _two_at_once(root, used, seen, lambda: S.measure(("tt",), (25,), tag="test_own"))
    assert a == b and len(a) == len(S.TIMES) and S.check(a) == [] and {r["corner"] for r in a} == {"tt"}


def test_swing_described_runs_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """The described cells' bench (measure_described, dsl_and2_x1 at tt 25 C on its
    schematic) twice at once: each run works in a folder of its own under build/design
    (here a temporary root; a session in <folder>/<condition>), both results are whole and
    the same, no folder is left. A folder the caller gives is used and kept, and reuse
    reads the waveforms left there (and needs that folder)."""
    from fractionswing.flows import sim as fsim
    root = tmp_path / "design"
    monkeypatch.setattr(sim, "BUILD", root)
    used, seen = _spy_starts(monkeypatch, root, "test_own_")
    cond = [("tt_025C_1v80", sim.op_vref("tt"))]

    def des(**kw):
        return S.measure_described(("dsl_and2_x1",), cond, tag="test_own", **kw)
    d, e = _two_at_once(root, used, seen, des, lambda w: w.parent)
    assert d == e and d["_errors"] == [] and set(d) == {"dsl_and2_x1", "_errors"}
    nets = d["dsl_and2_x1"]
    assert set(nets) == set(fsim.net_roles("dsl_and2_x1")), nets
    assert all([c for c, _ in obs] == ["tt_025C_1v80"] and set(obs[0][1]) == {"low", "high"}
               for obs in nets.values()), nets
    # the caller's folder: used as given, kept; reuse reads it instead of running again
    kept = tmp_path / "kept"
    assert des(work=kept) == d and used[-1] == kept / "tt_025C_1v80"
    assert {"sim.sp", "sim.log", "waves.txt"} <= {p.name for p in (kept / "tt_025C_1v80").iterdir()}
    n = len(used)
    assert des(work=kept, reuse=True) == d and len(used) == n
    with pytest.raises(FsError, match="reuse reads an earlier run's waveforms"):
        des(reuse=True)
    assert sorted(p.name for p in root.iterdir()) == ["ngspice_home"]


def test_schematic_checks_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """Two schematic checks at once: each netlists in a folder of its own under
    build/design (here a temporary root), both verdicts whole, no folder left; a folder
    the caller gives holds the netlist afterwards."""
    root = tmp_path / "design"
    monkeypatch.setattr(sim, "BUILD", root)
    used, netlist = [], X.netlist

    def spy(name, outdir):
        text = netlist(name, outdir)
        used.append((Path(outdir), (Path(outdir) / f"{name}.spice").is_file()))
        return text
    monkeypatch.setattr(X, "netlist", spy)
    lib = sim.render_lib(sim.load_sizes()) + "\n" + (sim.SPICE / "bias.spice").read_text()
    cut = lib.replace("XC2 AI_N VREF A_N VNB", "XC2 AI_N VREF A_X VNB", 1)
    with ThreadPoolExecutor(2) as ex:
        good, bad = ex.map(lambda t: X.check("dsl_load", t), (lib, cut))
    assert good == [] and bad, (good, bad)
    assert len(used) == 2 and used[0][0] != used[1][0] and all(ok for _, ok in used), used
    assert {p.parent for p, _ in used} == {root} and all(p.name.startswith("xschem_") for p, _ in used)
    assert list(root.iterdir()) == []
    mine = tmp_path / "mine"
    assert X.check("dsl_load", work=mine) == [] and (mine / "dsl_load.spice").is_file()


# ---- sizing on the extracted cell (design/study.py --extracted, issue 23) --------------
from fractionswing.design import study as ST  # noqa: E402

_EXTRACTED = """* three devices as Magic writes them
.subckt dsl_x A X VGND VPWR
X0 a_1# VREF A VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.59 l=0.3
X1 X qa m VNB sky130_fd_pr__nfet_01v8 ad=0.16 pd=1.1 as=0.16 ps=1.1 w=0.59 l=0.15
X2 qa A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.1 as=0.12 ps=1.1 w=0.8 l=0.15
.ends dsl_x
"""


def _params(text, dev):
    line = next(ln for ln in text.splitlines() if ln.startswith(dev + " "))
    return {k: float(v) for k, v in re.findall(r"\b(w|l|ad|as|pd|ps)=([\d.]+)", line)}


def test_study_scales_only_the_named_device_class():
    out = ST.scaled(_EXTRACTED, {"tree": 2.0}, "dsl_x", "dsl_x_tree")
    assert ".subckt dsl_x_tree " in out and ".ends dsl_x_tree" in out
    assert _params(out, "X1") == {"ad": 0.32, "pd": 1.1, "as": 0.32, "ps": 1.1, "w": 1.18, "l": 0.15}
    assert _params(out, "X0") == _params(_EXTRACTED, "X0")          # the cascode as drawn
    assert _params(out, "X2") == _params(_EXTRACTED, "X2")          # the load as drawn
    load = ST.scaled(_EXTRACTED, {"load": 1.5}, "dsl_x", "dsl_x_load")
    assert math.isclose(_params(load, "X2")["w"], 1.2) and _params(load, "X1")["w"] == 0.59
    bare = ST.scaled(_EXTRACTED.replace(".ends dsl_x", ".ends"), {}, "dsl_x", "dsl_x_v")
    assert ".subckt dsl_x_v " in bare and bare.rstrip().endswith(".ends")      # as Magic writes it


def test_study_refuses_what_it_cannot_scale():
    with pytest.raises(FsError, match="unknown device class"):
        ST.scaled(_EXTRACTED, {"trees": 2.0}, "dsl_x", "v")
    with pytest.raises(FsError, match="no device"):
        ST.scaled(".subckt dsl_x A\n.ends dsl_x\n", {"tree": 2.0}, "dsl_x", "v")
    with pytest.raises(FsError, match="not found once"):
        ST.scaled(_EXTRACTED, {"tree": 2.0}, "dsl_y", "v")
    with pytest.raises(FsError, match="no L"):
        ST.device_class("X1 X qa m VNB sky130_fd_pr__nfet_01v8 w=0.59")
    with pytest.raises(FsError, match="usage"):
        ST.main(["--extracted"])
    with pytest.raises(FsError, match="no comparison"):
        ST.main(["--extracted", "dsl_term"])
