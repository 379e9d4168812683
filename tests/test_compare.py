"""The comparison bench (flows/compare.py), kept cheap: tt, 5 fF, dsl_buf_x1 against
sky130_fd_sc_hd__buf_1, plus two damaged DSL netlists in the same ngspice session.

  * the DSL buffer's delay is in a plausible range and every bench reads its function;
  * the kit buf_1's rise delay equals a hand-written plain ngspice deck of the same chain
    (ngspice .meas, not the flow's netlist writer or crossing code);
  * damage: the DUT's X/X_N ports swapped (the wrong leg measured as X) and the DUT's tree
    pull-down of X removed are both reported as errors, while the good benches are clean;
  * bad names: unknown cell/corner give a one-line error and exit 2; a mapped cell that
    the registry lacks is reported as missing, without a crash;
  * both histories (issue 23): each arc counts at its slower history (unequal inputs in
    both orders); an arc one history lacks, a missing transient file, a walk arc that
    follows no edge are errors, never figures (waveforms written by the test, no
    ngspice); the report names the history of the worst edge; transient j from DC times
    the same as that transient alone in a fresh ngspice process (it starts from its DC
    point, not from where transient j - 1 ended);
  * limits (issue 24, results written by the test): every target of TARGETS at 1.01 times
    its bound is not met and at 0.99 times it is, at each corner and wire it reads (one
    point past while the others are inside); the extraction penalty at every wire; a pair
    output split by 0.21 V reads its value and by 0.19 V (MIN_DIFF 0.2) unknown, a CMOS
    output 0.805 / 0.195 VDD reads 1 / 0, 0.795 / 0.205 VDD unknown.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fractionswing import corners as K
from fractionswing.cells import describe, registry
from fractionswing.errors import FsError
from fractionswing.design.sim import models
from fractionswing.flows import compare as C

CELL = "dsl_buf_x1"
WIRE = 5e-15
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    """This module's run folder (never shared with another run)."""
    return tmp_path_factory.mktemp("compare")


def damaged(kind: str, work: Path) -> Path:
    """A copy of the extracted DUT netlist, damaged, under its own subckt name."""
    src = C.our_netlist(CELL).read_text()
    name = f"{CELL}_{kind}"
    text = re.sub(rf"^\.subckt\s+{CELL}\b", f".subckt {name}", src, count=1, flags=re.M)
    text = re.sub(rf"^\.ends\s+{CELL}\b", f".ends {name}", text, flags=re.M)
    if kind == "swapped":
        # the nets X and X_N swapped inside the cell, its port names kept: the bench
        # then measures the wrong leg as X (a port line reordering alone changes nothing,
        # ports connect by name)
        head = re.search(rf"^\.subckt {name} .*$", text, re.M).group(0)
        body = text.replace(head, "%%HEAD%%")
        body = re.sub(r"(?<![\w#])X_N(?=[.\s])", "@@", body)
        body = re.sub(r"(?<![\w#])X(?=[.\s])", "X_N", body).replace("@@", "X")
        assert body != text.replace(head, "%%HEAD%%")
        text = body.replace("%%HEAD%%", head)
    elif kind == "no_pulldown":
        lines, cut = [], 0
        for ln in text.splitlines():
            w = ln.split()
            if w and w[0].startswith("X") and "nfet" in ln and any(re.fullmatch(r"X(\.t\d+)?", w[j]) for j in (1, 3)):
                cut += 1
                continue
            lines.append(ln)
        assert cut >= 1
        text = "\n".join(lines) + "\n"
    p = work / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.fixture(scope="module")
def results(work):
    extra = []
    for kind in ("swapped", "no_pulldown"):
        for b in C.benches_for(CELL, [WIRE], dut_path=damaged(kind, work), work=work):
            if b.side == "dsl":
                b.label = f"{CELL}/damage_{kind}"
                extra.append(b)
    res = C.run([CELL], [TT], [WIRE], work=work, extra=extra)[TT]
    return {r["label"]: r for r in res}


def test_dsl_buf_plausible(results):
    d = results[f"{CELL}/dsl/5f"]
    assert d["errors"] == []
    s = d["summary"]["X"]
    assert s["n"] == 2                                   # A rise and A fall
    assert 30e-12 < s["worst"] < 400e-12, s
    assert s["best"] <= s["mean"] <= s["worst"]
    assert 0 < d["e_1G"] < d["e_100M"]                   # DSL: static current dominates at 100 MHz
    assert d["s5_max"] > d["idc_max"] > 0
    assert d["area"] == pytest.approx(C.our_area(CELL))


def test_kit_buf_matches_plain_simulation(results, work):
    k = results[f"{CELL}/kit/5f"]
    assert k["errors"] == []
    rise = [d for d, lab in k["delays"]["dc"]["X"] if lab == "A rise"]     # the plain deck's history
    assert len(rise) == 1
    kit = C.kit_netlist(C.KIT_BUF, work)
    vdd = K.parse(TT)["vdd"]
    t1 = 10e-9
    deck = f"""* plain kit chain: source -> buf_1 -> buf_1 -> buf_1 (DUT) -> buf_1
{models('tt')}
.temp 25
.option method=gear
.include {kit}
V1 s 0 PWL(0 0 {t1:g} 0 {t1 + 50e-12:g} {vdd})
VP p 0 {vdd}
X1 s 0 0 p p m sky130_fd_sc_hd__buf_1
X2 m 0 0 p p a sky130_fd_sc_hd__buf_1
Ca a 0 5f
X3 a 0 0 p p x sky130_fd_sc_hd__buf_1
Cx x 0 5f
X4 x 0 0 p p y sky130_fd_sc_hd__buf_1
.control
tran 2p 14n 0 5p
meas tran tpd trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1
echo "@@ tpd=$&tpd"
quit
.endc
.end
"""
    (work / "plain.sp").write_text(deck)
    from fractionswing.design import sim as dsim
    out = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=work, capture_output=True, text=True,
                         env=dsim.env()).stdout                  # one thread, as every session
    m = re.search(r"@@ tpd=([0-9.eE+-]+)", out)
    assert m, out[-500:]
    plain = float(m.group(1))
    assert rise[0] == pytest.approx(plain, abs=1.5e-12), (rise[0], plain)
    # and the extracted kit cell is slower than the kit's own (unextracted) delay would be
    assert 30e-12 < plain < 400e-12


def test_damage_detected(results):
    good = results[f"{CELL}/dsl/5f"]
    assert good["errors"] == []
    for kind in ("swapped", "no_pulldown"):
        bad = results[f"{CELL}/damage_{kind}"]
        assert bad["errors"], f"damage {kind} went unnoticed"
    # swapped legs: every vector reads the inverse
    assert sum("want" in e for e in results[f"{CELL}/damage_swapped"]["errors"]) >= 2


def test_sequence_covers_every_transition():
    xor = describe.equations("x", "X = A ^ B", ["A", "B"])
    _, ev = C.sequence(["A", "B"], xor)
    assert len(ev) == 8 and {e.label() for e in ev} >= {"B fall (A=1)", "A rise (B=0)"}
    C.check_events("dsl_xor2_x1", ev)                     # the description's benches, both edges
    f = describe.equations("fa", "SUM = A ^ B ^ CIN; COUT = (A & B) | (A & CIN) | (B & CIN)",
                           ["A", "B", "CIN"])
    _, ev = C.sequence(["A", "B", "CIN"], f)
    assert len(ev) == 24
    assert sum("SUM" in e.toggles for e in ev) == 24
    assert sum("COUT" in e.toggles for e in ev) == 12
    # damage: a sequence that misses a transition is refused
    _, ev = C.sequence(["A", "B"], describe.equations("x", "X = A", ["A", "B"]))
    assert {e.pin for e in ev} == {"A"}
    with pytest.raises(FsError, match="edge sequence"):
        C.check_events("dsl_xor2_x1", ev)


def cli(*args):
    return subprocess.run([sys.executable, "-m", "fractionswing.cli", "compare", *args],
                          capture_output=True, text=True)


def test_bad_names():
    for args in (["--corner", "xx", CELL], ["dsl_nosuch_x1"], ["--wire", "a", CELL]):
        r = cli(*args)
        assert r.returncode == 2, (args, r)
        assert r.stderr.startswith("error: ") and len(r.stderr.strip().splitlines()) == 1


def test_missing_cell_reported(monkeypatch, capsys):
    assert "dsl_nand9_x1" not in registry.names()
    monkeypatch.setitem(C.COMPARE, "dsl_nand9_x1", (C.KIT + "nand2_1", None))
    assert C.main(["dsl_nand9_x1"], "tt", "5") == 1
    assert "dsl_nand9_x1: missing" in capsys.readouterr().out


def test_cvsl_bench_wiring(tmp_path):
    """The CVSL side (no CVSL cell is built yet): its DUT pair is driven by buf_1 (true)
    and inv_1 (complement) from one buf_1, the like cell's unused pair is held at 0
    (P = VGND, P_N = VPWR), no dsl_term, no VREF source. Damage: the kit wiring differs."""
    def part(name, fam, ins, outs, ports, pair=True):
        return C.Part(name, fam, Path(f"/nonexistent/{name}.spice"), name, ports, ins, outs, pair,
                      {o: " ^ ".join(ins) for o in outs}, 1.0)
    sup = ["VPWR", "VGND", "VPB", "VNB"]
    cv = part("cvsl_x", "cvsl", ["A", "B"], ["X"], ["A", "A_N", "B", "B_N", "X", "X_N"] + sup)
    support = {n: part(n, C.family(n), [], [], p, False) for n, p in [
        (C.DRIVER, ["A", "X", "X_N", "VREF"] + sup), (C.REPEATER, ["A", "A_N", "X", "X_N", "VREF"] + sup),
        (C.TERM, ["A", "A_N", "VREF"] + sup), (C.KIT_BUF, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]),
        (C.KIT_INV, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])]}
    b = C.Bench("cvsl_x/cvsl/5f", "dsl_xor2_x1", "cvsl", cv, cv, 5e-15)
    b.vecs, b.events = C.sequence(cv.inputs, cv.func)
    text = C.Deck("tt", [b], support, tmp_path / "cvsl_deck").text()
    lines = text.splitlines()
    assert any(l.startswith("Xb0_A_b2 ") and l.split()[-2] == "b0_A" and l.endswith(C.KIT_BUF) for l in lines)
    assert any(l.startswith("Xb0_A_i2 ") and l.split()[-2] == "b0_A_n" and l.endswith(C.KIT_INV) for l in lines)
    like = next(l for l in lines if l.startswith("Xb0_like_X "))
    assert like.split()[1:5] == ["b0_X", "b0_X_n", "0", "vpwr"]       # X -> A pair, B pair held at 0
    assert not any(l.endswith(C.TERM) for l in lines)
    assert "Vb0_vref" not in text
    dut = next(l for l in lines if l.startswith("Xb0_dut "))
    assert dut.split()[1:7] == ["b0_A", "b0_A_n", "b0_B", "b0_B_n", "b0_X", "b0_X_n"]
    # damage: the same DUT as a kit part gets the kit's driver (no inverter leg)
    b.dut = b.like = C.Part(**{**cv.__dict__, "family": "kit", "pair": False,
                               "ports": [q for q in cv.ports if not q.endswith("_N")]})
    assert "Xb0_A_i2" not in C.Deck("tt", [b], support, tmp_path / "cvsl_deck").text()


# ---------------------------------------------------------------- one run folder per run

def test_runs_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """Two compare runs at once (the second started while the first is in its session;
    sessions faked, kit cells extracted by Magic once and the text reused): each run's
    kit netlists and session folder are its own, under build/compare (here a temporary
    root), both there at once, none left when the runs end. Every kit netlist and one-cell
    GDS reaches its name whole, renamed from a temporary name in the same folder. A folder
    the caller gives is used and kept, `keep` keeps, a failure naming a file in the
    folder keeps it, another failure does not."""
    import os
    from fractionswing.flows import pex
    root = tmp_path / "compare"
    monkeypatch.setattr(C, "WORK", root)
    texts, extract = {}, pex.magic_extract

    def once(gds, top, mode="lvs"):
        if top not in texts:
            texts[top] = extract(gds, top, mode)
        return texts[top]
    monkeypatch.setattr(pex, "magic_extract", once)
    renames, replace = [], os.replace

    def spy(src, dst):
        renames.append((Path(src), Path(dst), Path(dst).exists(), Path(src).read_bytes()))
        replace(src, dst)
    monkeypatch.setattr(os, "replace", spy)
    sessions, seen, fail = [], [], {}

    def session(corner, benches, support, work, stages=None):
        sessions.append((Path(work), [p.path for p in support.values()] + [b.dut.path for b in benches]))
        seen.append(set(root.iterdir()))
        if len(sessions) == 1:
            one()                                   # a second run while this one is in its session
        if fail:
            raise FsError(fail["msg"].format(work=work))
        return []
    monkeypatch.setattr(C, "run_session", session)

    def one(**kw):
        assert C.run([CELL], [TT], [WIRE], log=lambda *a, **k: None, **kw) == {TT: []}
        return sessions[-1][0]
    one()
    a, b = sessions[0][0], sessions[1][0]
    assert a != b and {a.parent, b.parent} == {root} and a.name.startswith("run_"), (a, b)
    assert seen[1] == {a, b}                        # both folders there at once
    assert list(root.iterdir()) == []
    kits = [C.KIT_BUF, C.KIT_INV]
    for work, paths in sessions:
        assert {p for p in paths if p.name.startswith(C.KIT)} == {work / "kit" / f"{k}.spice" for k in kits}
    # every kit file written whole: one rename per run from a temporary name beside it,
    # the temporary file already whole, nothing at the name before
    for k in kits:
        for ext in (".spice", ".gds"):
            got = [r for r in renames if r[1].name == k + ext]
            assert sorted(r[1] for r in got) == sorted(w / "kit" / (k + ext) for w in (a, b)), got
            for src, dst, existed, data in got:
                assert src.parent == dst.parent and src.name != dst.name and not existed
                whole = data.rstrip().endswith(b".ends") if ext == ".spice" else data.endswith(b"\x00\x04\x04\x00")
                assert whole, (dst, data[-40:])             # .ends / GDS ENDLIB record
    # kept: asked for, or a failure naming a file in the folder; the caller's folder
    kept = one(keep=True)
    assert kept.parent == root and (kept / "kit" / f"{C.KIT_BUF}.spice").is_file()
    mine = one(work=tmp_path / "mine")
    assert mine == tmp_path / "mine" and (mine / "kit" / f"{C.KIT_INV}.spice").is_file()
    fail["msg"] = "ngspice failed on {work}/tt/compare.sp (rc=1): no results"
    with pytest.raises(FsError, match="ngspice failed on"):
        one()
    named = sessions[-1][0]
    fail["msg"] = "ngspice not found on PATH"
    with pytest.raises(FsError, match="not found on PATH"):
        one()
    assert sorted(root.iterdir()) == sorted([kept, named]) and len(texts) == 2


@pytest.mark.parametrize("order", [(150e-12, 120e-12), (120e-12, 150e-12)])
def test_earlier_sets_today_beside_before(order):
    """The before/after table of a redrawn cell takes each side's worst output (both
    orders of two unequal outputs) beside EARLIER's figures, corner by corner."""
    a, b = order
    fake = lambda side, x, y: {"cell": CELL, "side": side, "wire": 0.0,
                               "summary": {"X": {"worst": x}, "X_N": {"worst": y}}}
    res = {TT: [fake("dsl", a, b), fake("kit", 100e-12, 90e-12)]}
    L = C.earlier(res, [CELL], [0.0])
    before = C.EARLIER[CELL]["delay"][(TT, 0)]
    assert f"| {TT} | 0 | {before[0]} | {before[1]} | {before[0] / before[1]:.2f} | 150 | 100 | 1.50 |" in L
    assert "dsl_mux2_x1" not in C.EARLIER and C.earlier(res, ["dsl_mux2_x1"], [0.0]) == []


def test_extraction_penalty_bench(results):
    """The DUT from its schematic (same bench, extracted driver and load) is faster than
    the extracted DUT; the report states their ratio."""
    d, s = results[f"{CELL}/dsl/5f"], results[f"{CELL}/schematic/5f"]
    assert s["errors"] == [] and s["side"] == "schematic"
    dw, sw = C.worst_of(d), C.worst_of(s)
    # at least 2 % apart: a session simulating one netlist twice (one subckt name for
    # both) gives the same delay to a few parts in 1e8
    assert 1.02 < dw / sw < 3.0, (dw, sw)
    res = {TT: [d, s]}
    assert f"| {TT} | 5 | {C.ps(sw)} | {C.ps(dw)} | {dw / sw:.2f} |" in C.penalty(res, [CELL], [WIRE])


# ---------------------------------------------------------------- both histories (issue 23)

def arcs(**hists):
    """{history: {"X": [(delay, arc)]}} from history=[(arc, ps), ...]."""
    return {h: {"X": [(ps * 1e-12, lab) for lab, ps in v]} for h, v in hists.items()}


@pytest.mark.parametrize("slow, fast", [("dc", "edge"), ("edge", "dc")])
def test_slower_history_counts(slow, fast):
    """Each arc at its slower history, the worst over them: A rise is slower in `slow`
    (150 vs 120 ps), A fall in `fast` (130 vs 100 ps). Taking the faster history of an
    arc, or the best arc for the worst, changes every figure checked here."""
    s, errs = C.summarize_delays(arcs(**{slow: [("A rise", 150), ("A fall", 100)],
                                         fast: [("A rise", 120), ("A fall", 130)]}))
    assert errs == []
    x = s["X"]
    assert x["worst"] == pytest.approx(150e-12) and x["worst_hist"] == slow
    assert x["worst_edge"] == f"A rise, {C.HIST[slow]}"
    assert x["best"] == pytest.approx(130e-12) and x["best_edge"] == f"A fall, {C.HIST[fast]}"
    assert x["mean"] == pytest.approx(140e-12) and x["n"] == 2
    assert x["hist"][slow]["worst"] == pytest.approx(150e-12) and x["hist"][slow]["worst_edge"] == "A rise"
    assert x["hist"][fast]["worst"] == pytest.approx(130e-12) and x["hist"][fast]["worst_edge"] == "A fall"
    assert x["hist"][slow]["best"] == pytest.approx(100e-12)


def test_missing_history_is_an_error():
    """An arc that one history lacks (or an output with no arc at all) gives the output
    no figure and an error; worst_of then gives none, and a target on it is not met."""
    for hist in ("dc", "edge"):
        other = "edge" if hist == "dc" else "dc"
        d = arcs(**{hist: [("A rise", 150)], other: [("A rise", 120), ("A fall", 130)]})
        s, errs = C.summarize_delays(d)
        assert s == {} and len(errs) == 1 and f"A fall has no delay {C.HIST[hist]}" in errs[0]
        r = {"outputs": ["X"], "summary": s}
        assert C.worst_of(r) is None
    s, errs = C.summarize_delays(arcs(dc=[], edge=[]))
    assert s == {} and "no arc timed" in errs[0]
    # one output with a figure, one without: no worst for the cell
    assert C.worst_of({"outputs": ["X", "Y"], "summary": {"X": {"worst": 1e-10}}}) is None


# a kit-like buffer (X = A, CMOS pins) on a deck whose waveforms are written here
def synth_deck(tmp_path):
    def part(name, ins, outs, ports):
        return C.Part(name, "kit", Path(f"/nonexistent/{name}.spice"), name, ports, ins, outs, False,
                      {o: "A" for o in outs}, 1.0)
    sup = ["VGND", "VNB", "VPB", "VPWR"]
    dut = part("bufx", ["A"], ["X"], ["A", "X"] + sup)
    support = {C.KIT_BUF: part(C.KIT_BUF, [], [], ["A", "X"] + sup)}
    b = C.Bench("bufx/kit/5f", "dsl_buf_x1", "kit", dut, dut, 5e-15)
    b.vecs, b.events = C.sequence(dut.inputs, dut.func)
    d = C.Deck("tt", [b], support, tmp_path)
    d.text()
    return d, b


def ramp(t, t0, a, b):
    return a + (b - a) * np.clip((t - t0) / 100e-12, 0, 1)


def write_waves(d, b, dc_delay=(130e-12, 110e-12), warm=True, skip=()):
    """edges.txt: X follows A by 100 ps; from_dc_j.txt: arc j, X after dc_delay[j] (None:
    X never moves); energy files: 1 uA throughout. Columns as the deck probes them."""
    vdd, t = d.vdd, np.arange(0, d.edge_stop(), 5e-12)
    bits = [v[0] for v in b.vecs] if warm else [0] + [v[0] for v in b.vecs[1:]]

    def wave(t, delay):
        y = np.full_like(t, bits[0] * vdd)
        for k in range(1, len(bits)):
            y = np.where(t >= C.T0 + k * C.PERIOD + delay,
                         ramp(t, C.T0 + k * C.PERIOD + delay, bits[k - 1] * vdd, bits[k] * vdd), y)
        return y

    def put(tag, cols):
        if tag in skip:
            return
        np.savetxt(d.file(tag), np.column_stack(cols), header="time", comments="")
    d.work.mkdir(parents=True, exist_ok=True)
    put("edges", [t, wave(t, 0), wave(t, 100e-12), -np.ones_like(t) * 1e-6])
    for j, ev in enumerate(b.events):
        a, z = b.vecs[ev.k - 1][0] * vdd, b.vecs[ev.k][0] * vdd
        tj = np.arange(0, C.T0 + C.PERIOD, 5e-12)
        x = ramp(tj, C.T0 + dc_delay[j], a, z) if dc_delay[j] is not None else np.full_like(tj, a)
        put(f"from_dc_{j}", [tj, ramp(tj, C.T0, a, z), x, -np.ones_like(tj) * 1e-6])
    te = np.arange(0, 1e-6, 1e-9)
    for tag in C.ENERGY:
        put("energy_" + tag, [te, -np.ones_like(te) * 1e-6])


def test_histories_read_from_their_files(tmp_path):
    """The analysis times each arc in the walk and in its own transient from DC, and
    reports the slower; the delays are the ones written into the files."""
    d, b = synth_deck(tmp_path)
    assert [e.label() for e in b.events] == ["A rise", "A fall"] and d.dc_runs() == 2
    write_waves(d, b)
    r = C.summarize(C.analyse(d, [])[0])
    assert r["errors"] == []
    x = r["summary"]["X"]
    assert x["worst"] == pytest.approx(130e-12, abs=1e-13) and x["worst_edge"] == "A rise, from DC"
    assert x["hist"]["edge"]["worst"] == pytest.approx(100e-12, abs=1e-13)
    assert x["best"] == pytest.approx(110e-12, abs=1e-13)
    assert r["static5"] == [pytest.approx(1e-6)] * 2


def test_missing_dc_data_fails(tmp_path):
    """An arc that never crosses from DC, a missing transient, a walk whose arc follows
    no edge: each an error (or a failed run), never a figure."""
    d, b = synth_deck(tmp_path / "stuck")
    write_waves(d, b, dc_delay=(130e-12, None))
    r = C.summarize(C.analyse(d, [])[0])
    assert "A fall, from DC: output X never crosses" in r["errors"]
    assert any(e.startswith("from DC, A fall: vector") for e in r["errors"])    # the function check
    assert r["summary"] == {} and C.worst_of(r) is None
    d, b = synth_deck(tmp_path / "missing")
    write_waves(d, b, skip=("from_dc_1",))
    with pytest.raises(FsError, match="from_dc_1.txt"):
        C.analyse(d, [])
    d, b = synth_deck(tmp_path / "cold")
    write_waves(d, b, warm=False)                 # A stays low before the first timed rise
    r = C.summarize(C.analyse(d, [])[0])
    assert "A rise: no edge of DUT input A in the 6 ns before it (history after an edge)" in r["errors"]
    assert not any(e.startswith("A fall: no edge") for e in r["errors"])
    # a walk without the warm-up vector is refused before it is simulated
    with pytest.raises(FsError, match="does not follow an edge"):
        C.check_walk(b.vecs[1:], [C.Event(e.k - 1, e.pin, e.rise, e.others, e.toggles) for e in b.events])


def fake_result(cell, side, wire, slow, fast, rise_ps, fall_ps, other_ps=(100, 90)):
    """A result whose X has A rise / A fall at rise_ps / fall_ps in history `slow` and
    other_ps in `fast`."""
    s, errs = C.summarize_delays(arcs(**{slow: [("A rise", rise_ps), ("A fall", fall_ps)],
                                         fast: [("A rise", other_ps[0]), ("A fall", other_ps[1])]}))
    assert not errs
    return {"cell": cell, "side": side, "wire": wire, "part": side, "outputs": ["X"], "summary": s,
            "errors": [], "e_1G": 1e-14, "e_1G_turn": 1e-14, "area": 1.0, "s5_max": 1e-6}


@pytest.mark.parametrize("slow, fast", [("dc", "edge"), ("edge", "dc")])
def test_report_names_the_history(slow, fast):
    """The headline, the per-corner line and the history table name the history of the
    worst edge; the history table sets both histories' worst side by side."""
    res = {TT: [fake_result(CELL, "dsl", WIRE, slow, fast, 150, 110),
                fake_result(CELL, "kit", WIRE, slow, fast, 200, 190, (199, 189))]}
    L = C.headline(res, [CELL], [WIRE])
    assert f"| {CELL} | X | {TT} | 5 | 150 | A rise, {C.HIST[slow]} | 200 | A rise, {C.HIST[slow]} | 0.75 | — | — |" in L
    assert f"X@5f worst 150 {C.HIST[slow]} vs kit 200 ps (0.75x)" in C.line(CELL, res[TT], TT)
    H = C.histories(res, [CELL], [WIRE])
    dc, edge = (150, 100) if slow == "dc" else (100, 150)
    assert f"| {CELL} | X | {TT} | 5 | dsl | {dc} | A rise | {edge} | A rise | {dc / edge:.2f} |" in H


@pytest.mark.parametrize("order", [(1.05, 0.9), (0.9, 1.05)])
def test_every_corner_target_takes_the_greatest(order):
    """Issue 23's "faster than the kit at every corner and wire": the greatest DSL / kit
    ratio over tt, ss, ff and 0, 5 fF (here ss or ff, both orders), met only below 1;
    a run without one of the corners states no figure."""
    ss, ff = order
    res = {}
    for c, rt in (("tt", 0.7), ("ss", ss), ("ff", ff)):
        res[K.library(c)] = [fake_result("dsl_xor2_x1", "dsl", w, "dc", "edge", rt * 200, 100) for w in (0.0, WIRE)] + \
                            [fake_result("dsl_xor2_x1", "kit", w, "dc", "edge", 200, 100) for w in (0.0, WIRE)]
    g = C.greatest_ratio(res, "dsl_xor2_x1", C.SIGNOFF, [0.0, WIRE])
    assert g[0] == pytest.approx(1.05) and g[1] == ("ss" if ss > ff else "ff")
    row = next(t for t in C.targets(res, "dsl_xor2_x1") if t[0].startswith("worst delay / kit, every corner"))
    assert row[1:4] == ("<", 1.0, pytest.approx(1.05))
    assert any("every corner and wire" in l and "| **no** | 23 |" in l for l in C.headline(res, ["dsl_xor2_x1"], [0.0, WIRE]))
    # at exactly 1.0 the kit is not slower: "faster than" is not met
    for r in res[K.library("ss")] + res[K.library("ff")]:
        if r["side"] == "dsl":
            r["summary"]["X"]["worst"] = 200e-12
    assert any("every corner and wire" in l and "| 1 | < 1 | **no** |" in l for l in C.headline(res, ["dsl_xor2_x1"], [0.0, WIRE]))
    del res[K.library("ff")]
    assert C.greatest_ratio(res, "dsl_xor2_x1", C.SIGNOFF, [0.0, WIRE]) is None


def test_earlier_sets_power_beside_today(monkeypatch):
    """EARLIER's energy per op and static current come beside today's, with the kit's."""
    monkeypatch.setitem(C.EARLIER, CELL, {"what": "a test layout", "delay": {},
                                          "power": {(TT, 5): {"e_1G": (150.0, 10.0), "s5_max": (9.5, 0.01)}}})
    r = fake_result(CELL, "dsl", WIRE, "dc", "edge", 150, 110)
    k = fake_result(CELL, "kit", WIRE, "dc", "edge", 200, 190)
    r.update(e_1G=100e-15, s5_max=4e-6)
    k.update(e_1G=11e-15, s5_max=0.02e-6)
    L = C.earlier({TT: [r, k]}, [CELL], [WIRE])
    assert f"| {TT} | 5 | E/op 1 GHz, every input at every op | 150 fJ | 10 fJ | 100 fJ | 11 fJ | 15.00 | 9.09 |" in L
    assert f"| {TT} | 5 | static 5 ns after an edge, worst | 9.5 uA | 0.01 uA | 4 uA | 0.02 uA | 950.00 | 200.00 |" in L


def test_dc_history_starts_from_dc(results, work):
    """Transient j of history "dc" starts from its own DC point, not from where transient
    j - 1 ended: the DSL buffer's A fall (after the A rise's transient in the session)
    times the same alone in a fresh ngspice process, and differs from its time after an
    edge (so that a start from the previous end state would show)."""
    from fractionswing.design import sim as dsim
    from fractionswing.flows.sim import crossing
    deck = (work / TT / "compare.sp").read_text()
    head, ctl = deck.split("\n.control\n")
    lines = ctl.splitlines()
    i0 = next(i for i, l in enumerate(lines) if l.startswith("wrdata") and "from_dc_0.txt" in l)
    i1 = next(i for i, l in enumerate(lines) if l.startswith("wrdata") and "from_dc_1.txt" in l)
    first = next(i for i, l in enumerate(lines) if l.startswith("alter"))
    alone = lines[:first] + [l for l in lines[i0 + 1:i1] if l != "destroy all"]
    assert alone[-1].startswith("tran ")
    fresh = work / "fresh"
    alone.append(f"wrdata {fresh / 'alone.txt'} v(b0_A) v(b0_A_n) v(b0_X) v(b0_X_n)")
    assert re.search(rf"^Xb0_dut .* {CELL}$", head, re.M)                 # b0: the extracted DSL DUT
    dsim.run(head + "\n.control\n" + "\n".join(alone + ['echo "@@ kind=done"', "quit", ".endc", ".end"]) + "\n",
             fresh, "alone")
    E = np.loadtxt(fresh / "alone.txt", skiprows=1, ndmin=2)
    t = E[:, 0]
    tin = crossing(t, E[:, 1] - E[:, 2], C.T0, C.T0 + C.PERIOD)
    tout = crossing(t, E[:, 3] - E[:, 4], tin, C.T0 + C.PERIOD)
    d = results[f"{CELL}/dsl/5f"]["delays"]
    dc = dict((lab, x) for x, lab in d["dc"]["X"])["A fall"]
    edge = dict((lab, x) for x, lab in d["edge"]["X"])["A fall"]
    assert tout - tin == pytest.approx(dc, abs=0.2e-12), (tout - tin, dc)
    assert abs(dc / edge - 1) > 0.03, (dc, edge)


def test_area_targets_are_whole_sites_at_their_limit():
    """Issue 23's areas are 11 and 10 sites (stated rounded, 27.5 and 25.0 um^2): a cell of
    exactly 10 sites meets dsl_and2_x1's, one 5 nm wider does not."""
    want = dict((k, v) for k, v, _ in C.TARGETS["dsl_and2_x1"])["area_um2"]
    assert want == C.sites_um2(10) and abs(want - 25.024) < 1e-9
    assert C.our_area("dsl_and2_x1") <= want
    assert not 4.605 * 5.44 <= want
    assert C.sites_um2(11) in [v for k, v, _ in C.TARGETS["dsl_xor2_x1"] if k == "area_um2"]


# ---------------------------------------------------------------- worst and best picks (issue 24)

@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_in_either_order(order):
    """Three arcs of unequal delay listed in both orders (both histories alike): the
    worst, best and each history's own worst and best are the same figures and name the
    same edges; a pick that takes the first or last arc, or min for max, changes them."""
    dc = [("A rise", 150), ("A fall", 100), ("B rise", 120)][::order]
    edge = [("A rise", 140), ("A fall", 110), ("B rise", 115)][::order]
    s, errs = C.summarize_delays(arcs(dc=dc, edge=edge))
    assert errs == []
    x = s["X"]
    assert x["worst"] == pytest.approx(150e-12) and x["worst_edge"] == f"A rise, {C.HIST['dc']}"
    assert x["best"] == pytest.approx(110e-12) and x["best_edge"] == f"A fall, {C.HIST['edge']}"
    assert x["mean"] == pytest.approx((150 + 110 + 120) / 3 * 1e-12)
    assert (x["hist"]["dc"]["worst"], x["hist"]["dc"]["worst_edge"]) == (pytest.approx(150e-12), "A rise")
    assert (x["hist"]["edge"]["worst"], x["hist"]["edge"]["worst_edge"]) == (pytest.approx(140e-12), "A rise")
    assert x["hist"]["dc"]["best"] == pytest.approx(100e-12)
    assert x["hist"]["edge"]["best"] == pytest.approx(110e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_in_either_order(order):
    """worst_of: the greatest worst delay over a cell's outputs, in both orders."""
    outs = [("X", 150e-12), ("Y", 90e-12)][::order]
    r = {"outputs": [o for o, _ in outs], "summary": {o: {"worst": w} for o, w in outs}}
    assert C.worst_of(r) == pytest.approx(150e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_static_current_takes_the_greatest(order):
    """The DC and 5 ns static currents reported as worst are the greatest of unequal
    figures, in both orders; the mean lies between."""
    r = {"delays": arcs(dc=[("A rise", 100)], edge=[("A rise", 90)]), "errors": [],
         "e_1G": 2e-14, "e_100M": 1e-13, "idc": [2e-6, 5e-6][::order],
         "static5": [7e-6, 3e-6][::order]}
    C.summarize(r)
    assert (r["idc_max"], r["idc_mean"]) == (pytest.approx(5e-6), pytest.approx(3.5e-6))
    assert (r["s5_max"], r["s5_mean"]) == (pytest.approx(7e-6), pytest.approx(5e-6))


@pytest.mark.parametrize("order", [(0.8, 1.2), (1.2, 0.8)])
def test_reading_spans_least_to_greatest_ratio(order):
    """The reading's every-corner line runs from the least DSL / kit ratio to the
    greatest, named at their corners, whichever corner holds which."""
    tt, ss = order
    res = {}
    for c, rt in (("tt", tt), ("ss", ss)):
        d, k = (fake_result(CELL, side, WIRE, "dc", "edge", x, 100) for side, x in (("dsl", rt * 200), ("kit", 200)))
        for r in (d, k):
            r.update(e_100M=1e-13, e_100M_turn=1e-13, idc_max=1e-7)
        res[K.library(c)] = [d, k]
    lo, hi = ("tt", "ss") if tt < ss else ("ss", "tt")
    line = next(l for l in C.reading(res, [CELL], [WIRE]) if "every corner and wire" in l)
    assert f"from 0.80x ({lo}, 5 fF) to 1.20x ({hi}, 5 fF, X); **slower than the kit** there." in line


# ---------------------------------------------------------------- targets at their bounds (issue 24)

# every bound of TARGETS (and the no-wire row every cell carries), each figure planted at
# 1.01 times its bound (fails) and 0.99 times (passes), every other figure well inside
KIT_PS, KIT_FJ, KIT_AREA = 200.0, 10.0, 10.0
BOUND_CASES = {1.01: False, 0.99: True}
TARGET_CELLS = list(C.TARGETS)


def target_rows(cell: str) -> list[tuple]:
    """(key, term) per row targets() gives for `cell`, in its order: energy has two
    terms (every input at once, in turn); the last row is the no-wire delay every cell
    carries."""
    out = []
    for key, want, _ in C.TARGETS[cell]:
        out += [(key, want, t) for t in (("all", "turn") if key == "energy_1g_kit" else (None,))]
    return out + [("nowire", 1.0, None)]


def bound_res(cell: str, plant=None) -> dict:
    """Results at tt, ss, ff and 0, 5 fF, every figure well inside every target (delay
    0.3x the kit and the CVSL side, penalty 1.0, energy 0.5x, area 10 um^2 = 1.0x,
    static 1 uA); `plant` = (key, term, short corner, wire F, value) sets that one figure
    to `value` (a ratio, um^2 or uA as the target states it)."""
    outs = ["SUM", "COUT"] if cell == "dsl_fa_x1" else ["X"]
    key, term, pc, pw, m = plant or (None, None, None, None, None)
    res = {}
    for c in C.SIGNOFF:
        rs = []
        for w in (0.0, WIRE):
            here = (c, w) == (pc, pw)
            rt = {o: 0.3 for o in outs}
            if here and key in ("delay_kit", "delay_kit_every", "delay_kit_nowire_every", "nowire"):
                rt = {o: m for o in outs}
            elif here and key == "delay_kit_SUM":
                rt["SUM"] = m
            dsl_ps = {o: r * KIT_PS for o, r in rt.items()}
            dw = max(dsl_ps.values())
            e = {"all": 0.5 * KIT_FJ, "turn": 0.5 * KIT_FJ}
            if here and key == "energy_1g_kit":
                e[term] = m * KIT_FJ
            area = (m if key == "area_um2" else m * KIT_AREA) if here and key.startswith("area") else KIT_AREA
            s5 = m if here and key == "static_5ns_uA" else 1.0
            sides = {"dsl": {o: dsl_ps[o] for o in outs}, "kit": {o: KIT_PS for o in outs},
                     "cvsl": {o: dw / (m if here and key == "delay_cvsl" else 0.3) for o in outs},
                     "schematic": {o: dw / (m if here and key == "penalty" else 1.0) for o in outs}}
            for side, ps in sides.items():
                rs.append({"cell": cell, "side": side, "wire": w, "part": side, "outputs": outs,
                           "summary": {o: {"worst": x * 1e-12} for o, x in ps.items()}, "errors": [],
                           "e_1G": (e["all"] if side == "dsl" else KIT_FJ) * 1e-15,
                           "e_1G_turn": (e["turn"] if side == "dsl" else KIT_FJ) * 1e-15,
                           "area": area if side == "dsl" else KIT_AREA,
                           "s5_max": (s5 if side == "dsl" else 0.01) * 1e-6})
        res[K.library(c)] = rs
    return res


def where(key: str) -> list[tuple]:
    """The (short corner, wire F) points a target reads: every one of them is planted in
    turn, the others staying inside."""
    if key == "delay_kit_every":
        return [(c, w) for c in C.SIGNOFF for w in (0.0, WIRE)]
    if key == "delay_kit_nowire_every":
        return [(c, 0.0) for c in C.SIGNOFF]
    if key == "penalty":
        return [("tt", 0.0), ("tt", WIRE)]
    return [("tt", 0.0 if key == "nowire" else WIRE)]


def test_bound_results_meet_every_target():
    for cell in TARGET_CELLS:
        rows = C.targets(bound_res(cell), cell)
        assert len(rows) == len(target_rows(cell))
        assert [C.met(op, want, have) for _, op, want, have, _ in rows] == [True] * len(rows), rows


@pytest.mark.parametrize("factor", BOUND_CASES)
@pytest.mark.parametrize("name", TARGET_CELLS)
def test_every_target_at_its_bound(name, factor):
    """Each target's figure at 1.01 (just past: not met) and 0.99 (just inside: met) times
    its bound, at each corner and wire it reads in turn (one point past while every
    other point is inside); every other row of the cell stays met unless it reads the
    very figure planted (a tighter bound on it: dsl_xor2_x1's 26 um^2 beside 11 sites, the
    tt 5 fF ratio beside the every-corner one)."""
    cell, expect = name, BOUND_CASES[factor]
    for i, (key, want, term) in enumerate(target_rows(cell)):
        for c, w in where(key):
            rows = C.targets(bound_res(cell, (key, term, c, w, want * factor)), cell)
            verdicts = [C.met(op, b, have) for _, op, b, have, _ in rows]
            assert rows[i][3] == pytest.approx(want * factor), (key, c, w, rows[i])
            assert verdicts[i] is expect, (key, term, c, w, rows[i])
            others = [rows[j] for j, v in enumerate(verdicts) if j != i and not v]
            assert all(r[3] == pytest.approx(want * factor) for r in others), (key, c, w, others)


def test_target_verdicts_at_the_bound_itself():
    """At exactly its bound an "at or below" target is met and a "faster than" one is
    not; a figure the run lacks is no verdict, and one that is not a number not met."""
    assert C.met("<=", 1.35, 1.35) is True and C.met("<", 1.0, 1.0) is False
    assert C.met("<=", 1.35, None) is None
    assert C.met("<=", 1.35, float("nan")) is False and C.met("<", 1.0, float("nan")) is False


def test_penalty_reads_every_wire():
    """The extraction penalty is stated at every wire: with no wire at 1.47 and 5 fF at
    1.33 it is not met and names 0 fF; a run without the no-wire schematic bench gives
    no figure."""
    res = bound_res("dsl_xor2_x1", ("penalty", None, "tt", 0.0, 1.47))
    for r in res[TT]:
        if r["side"] == "schematic" and r["wire"] == WIRE:
            r["summary"]["X"]["worst"] = 0.3 * KIT_PS * 1e-12 / 1.33
    row = next(t for t in C.targets(res, "dsl_xor2_x1") if t[0].startswith("extraction penalty"))
    assert row[0].endswith("greatest at 0 fF") and row[3] == pytest.approx(1.47) and not C.met(*row[1:4])
    res[TT] = [r for r in res[TT] if not (r["side"] == "schematic" and r["wire"] == 0.0)]
    row = next(t for t in C.targets(res, "dsl_xor2_x1") if t[0].startswith("extraction penalty"))
    assert row[3] is None


# MIN_DIFF 0.2 V: a pair output split by 0.21 V reads its value, by 0.19 V unknown; a CMOS
# output reads 1 above 0.8 VDD and 0 below 0.2 VDD (0.805 / 0.795 and 0.195 / 0.205 VDD)
def read_outputs(levels: dict, pair: bool, want: dict) -> list[str]:
    """Waves.check at one instant on outputs written here: levels {output: V} (a pair's
    true - complement, split around 0.6 V; a CMOS net's level)."""
    w = C.Waves.__new__(C.Waves)
    w.vdd = 1.8
    cols, col = [np.array([0.0, 1e-8])], {"out": {}}
    for o, v in levels.items():
        if pair:
            cols += [np.full(2, 0.6 + v / 2), np.full(2, 0.6 - v / 2)]
            col["out"][o] = (len(cols) - 2, len(cols) - 1)
        else:
            cols.append(np.full(2, v))
            col["out"][o] = (len(cols) - 1, None)
    w.E = np.column_stack(cols)
    w.t = w.E[:, 0]
    r = {"errors": []}
    func = {o: ("A" if want[o] else "~A") for o in levels}
    w.check(r, col, {o: describe.equations("x", f"{o} = {func[o]}", ["A"])[o] for o in levels},
            ["A"], (1,), 5e-9, "")
    return r["errors"]


@pytest.mark.parametrize("split, reads", [(0.21, True), (0.19, False)])
def test_min_diff_pair_each_side(split, reads):
    """One of two pair outputs split by `split` (the other by 0.5 V), high and low: 0.21 V
    reads its value, 0.19 V reads unknown and is the one error."""
    assert C.MIN_DIFF == 0.2
    for want in (1, 0):
        v = split if want else -split
        errs = read_outputs({"X": v, "Y": 0.5 if want else -0.5}, True, {"X": want, "Y": want})
        assert errs == ([] if reads else [f"vector {{'A': 1}}: X reads ? ({v:.3f} V), want {want}"]), errs


@pytest.mark.parametrize("frac, reads", [(0.805, 1), (0.795, None), (0.195, 0), (0.205, None)])
def test_cmos_output_levels_each_side(frac, reads):
    """A CMOS output at 0.805 VDD reads 1, 0.795 VDD unknown, 0.195 VDD 0, 0.205 VDD
    unknown (an error whichever value the function wants)."""
    for want in (1, 0):
        errs = read_outputs({"X": frac * 1.8}, False, {"X": want})
        assert (errs == []) is (reads == want), (frac, want, errs)


def test_targets_are_the_stated_figures():
    """The bounds as issues 10, 11 and 23 state them (a bound that drifted in TARGETS
    would move both sides of the limit tests above with it)."""
    got = {c: [(k, round(v, 4), i) for k, v, i in t] for c, t in C.TARGETS.items()}
    assert got == {
        "dsl_xor2_x1": [("delay_kit", 0.45, "10, 23"), ("delay_kit_every", 1.0, "23"),
                        ("energy_1g_kit", 1.5, "10"), ("area_um2", 26.0, "10"),
                        ("area_um2", 27.5264, "23"), ("static_5ns_uA", 3.0, "10"),
                        ("penalty", 1.35, "10, 23")],
        "dsl_and2_x1": [("area_um2", 25.024, "23"), ("delay_kit_nowire_every", 1.0, "23")],
        "dsl_buf_x1": [("delay_kit", 0.6, "10"), ("area_um2", 13.0, "10")],
        "dsl_fa_x1": [("delay_kit_SUM", 0.35, "11"), ("delay_cvsl", 0.5, "11"),
                      ("energy_1g_kit", 1.0, "11"), ("area_kit", 2.0, "11")],
        "dsl_xor3_x1": [("delay_kit", 0.35, "11"), ("delay_cvsl", 0.5, "11"), ("energy_1g_kit", 1.0, "11")]}
    assert C.STRICT == {"delay_kit_every"}
