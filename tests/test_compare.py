"""The comparison bench (flows/compare.py), kept cheap: tt, 5 fF, dsl_buf_x1 against
sky130_fd_sc_hd__buf_1, plus two damaged DSL netlists in the same ngspice session.

  * the DSL buffer's delay is in a plausible range and every bench reads its function;
  * the kit buf_1's rise delay equals a hand-written plain ngspice deck of the same chain
    (ngspice .meas, not the flow's netlist writer or crossing code);
  * damage: the DUT's X/X_N ports swapped (the wrong leg measured as X) and the DUT's tree
    pull-down of X removed are both reported as errors, while the good benches are clean;
  * bad names: unknown cell/corner give a one-line error and exit 2; a mapped cell that
    the registry lacks is reported as missing, without a crash.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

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
    assert C.earlier(res, ["dsl_xor2_x1"], [0.0]) == []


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
