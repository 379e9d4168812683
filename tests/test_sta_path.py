"""STA on a real DSL path against ngspice of the same extracted path (issue 13, proof).

ls_c2d_x1 -> dsl_buf_x1 -> dsl_buf_x1 -> dsl_xor2_x1 -> ls_d2c_x1 (flows/pathcheck.py),
0 and 5 fF of wire on every DSL leg, tt and ss (one ngspice session per corner, both in
parallel). OpenSTA, reading the committed Liberty with
the wire as net load, must land within pathcheck.ACCURACY (10 %) of the slower SPICE
history on rise and fall, for the three DSL stages and for the whole path through both
level shifters; a segment past it passes only as the docs/unmet.md row that states it. Damage: the Liberty rendered with the old load axis (index_2 = wire
on top of one receiving load stage) fails the comparison.

Power: OpenSTA report_power (internal + switching + leakage, `in` toggling twice per
clock period) against the SPICE average power of the six cells at 100 MHz and 1 GHz,
within pathcheck.POWER_ACCURACY (20 %) at 5 fF per leg (issue 13's row; 0 fF is
simulated and printed, see POWER_WIRE). Damage: the same data
rendered with the pre-issue-13/4 power model (event energy over a 6 ns window above the
level at its end, the toggled input's load stage counted both in the cell and in its
driver's eterm, leakage at the level 5 ns after an edge) fails it.

Limits (issue 24), on figures written here (pathcheck.judge, no tool run): one segment at
+-10.5 % fails and +-9.5 % passes, one power total at +-20.5 % fails and +-19.5 % passes,
every other item just inside; one corner past fails the run; a listed miss passes only as
its row, and the same miss 0.1 % further, on the other side or at another edge fails.
"""
from __future__ import annotations

import re

import pytest

from fractionswing import unmet
from fractionswing.errors import FsError
from fractionswing.flows import char, liberty, pathcheck

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


@pytest.fixture(scope="module")
def path_spice(tmp_path_factory):
    try:
        return pathcheck.spice(CORNERS, workroot=tmp_path_factory.mktemp("pathcheck"),
                               log=lambda s: None)
    except FsError as e:
        pytest.fail(f"path simulation failed: {e}")


def _lib(tmp_path, corner, text=None):
    p = tmp_path / f"fractionswing__{corner}.lib"
    p.write_text(text if text is not None else liberty.lib_path(corner).read_text())
    return p


def _show(rows):
    for r in rows:
        unit, u = (1e6, "uW") if r["seg"] == "power" else (1e3, "ps")
        print(f"{r['corner']} W={r['wire'] * 1e3:g}fF {r['seg']:5s} {r['edge']:8s} "
              f"STA {r['sta'] * unit:8.2f} SPICE {r['spice'] * unit:8.2f} {u} {r['dev']:+.1%}")


PATH_ROW = "STA vs SPICE on the DSL path"


def unlisted(errs, rows=None):
    """The timing misses that docs/unmet.md does not list: a miss passes only as the row
    (figure starting PATH_ROW) that names its corner, wire, segment and edge as pathcheck
    prints them and states its deviation to the tenth of a percent."""
    rows = [r for r in (unmet.rows() if rows is None else rows) if r["figure"].startswith(PATH_ROW)]
    out = []
    for e in errs:
        m = re.match(r"^(.+?): STA .* \(([+-][\d.]+%)\)$", e)
        if not (m and any(m.group(1) in r["measured"] and f"({m.group(2)})" in r["measured"]
                          for r in rows)):
            out.append(e)
    return out


def test_a_path_miss_passes_only_as_its_listed_row():
    """The listed miss passes; the same segment 0.1 % further, another segment at the same
    figure, or the row gone, fails."""
    miss = "ss_100C_1v60 wire 0 fF dsl3 r: STA 0.4661 ns, SPICE 0.4154 ns (+12.2%)"
    rows = [{"figure": PATH_ROW + " (x)", "measured": f"{miss}; more"}]
    assert unlisted([miss], rows) == []
    further = miss.replace("(+12.2%)", "(+12.3%)")
    other = miss.replace("dsl3 r", "dsl3 f")
    assert unlisted([further, other], rows) == [further, other]
    assert unlisted([miss], []) == [miss]
    assert unlisted([miss], [dict(rows[0], figure="another figure")]) == [miss]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_matches_spice_on_a_dsl_path(path_spice, corner, tmp_path):
    sp = path_spice[corner]
    assert len(sp["timing"]) == 2 * len(pathcheck.WIRES)         # rise and fall per wire
    errs, rows = pathcheck.compare(_lib(tmp_path, corner), corner, sp, tmp_path)
    print()
    _show(rows)
    assert len([r for r in rows if r["seg"] != "power"]) == 4 * len(pathcheck.WIRES)
    timing = [e for e in errs if not e.startswith(f"{corner} power")]
    assert not unlisted(timing), "\n".join(timing)


def test_damage_old_load_axis(path_spice, tmp_path, monkeypatch):
    """Today's (issue 13's) convention: index_2 = wire on top of one receiving stage;
    STA adds the receiver's pin cap again and is pessimistic beyond the accuracy."""
    corner = "tt_025C_1v80"
    d = char.load(liberty.data_path(corner))
    monkeypatch.setattr(liberty, "dsl_axis", lambda data: list(data["index"]["wire"]))
    text = liberty.render(d)
    assert text != liberty.lib_path(corner).read_text()
    errs, rows = pathcheck.compare(_lib(tmp_path, corner, text), corner, path_spice[corner],
                                   tmp_path)
    _show(rows)
    assert any("dsl3" in e for e in errs) and any("path" in e for e in errs), errs


# the wire of issue 13's power row; at 0 fF the path's idle B pair (b held at 0) weighs
# more than the model allows (docs/design.md section 8): printed, not asserted
POWER_WIRE = 0.005


def _power_errors(errs, corner, wire=POWER_WIRE):
    return [e for e in errs if e.startswith(f"{corner} power wire {wire * 1e3:g} fF")]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_power_matches_spice(path_spice, corner, tmp_path):
    sp = path_spice[corner]
    assert len(sp["power"]) == len(pathcheck.WIRES) * len(pathcheck.FREQS)
    errs, rows = pathcheck.compare(_lib(tmp_path, corner), corner, sp, tmp_path)
    print()
    _show(r for r in rows if r["seg"] == "power")
    assert len([r for r in rows if r["seg"] == "power"]) == len(sp["power"])
    assert not _power_errors(errs, corner), "\n".join(errs)


def _old_event_energy(a, e, ax, data):
    """Issue 13's first power model: own energy and eterm over char.HALF above the level
    at its end, the toggled input's load stage not taken out of the cell's energy."""
    en = a[f"energy_half_{e}"]
    if a["out_kind"] != "dsl":
        return en
    et, v2 = a[f"eterm_half_{e}"], data["vdd"] ** 2
    return [[en[i][j] + et[i][j] - ax[j] * v2 for j in range(len(ax))] for i in range(len(en))]


def _old_stage_static_nW(data):
    """... and a load stage's static power read char.T_LEVEL after an edge (iterm)."""
    arc = data["cells"]["dsl_buf_x1"]["arcs"][0]
    wires = data["index"]["wire"]
    j = min(range(len(wires)), key=lambda k: abs(wires[k] - liberty.REF_WIRE))
    v = [row[j] for k in ("iterm_r", "iterm_f") for row in arc[k]]
    return sum(v) / len(v) * data["vdd"] * 1e3


def test_damage_old_power_model(path_spice, tmp_path, monkeypatch):
    corner = "tt_025C_1v80"
    d = char.load(liberty.data_path(corner))
    monkeypatch.setattr(liberty, "event_energy", _old_event_energy)
    monkeypatch.setattr(liberty, "stage_static_nW", _old_stage_static_nW)
    text = liberty.render(d)
    assert text != liberty.lib_path(corner).read_text()
    errs, rows = pathcheck.compare(_lib(tmp_path, corner, text), corner, path_spice[corner],
                                   tmp_path)
    _show(r for r in rows if r["seg"] == "power")
    bad = _power_errors(errs, corner)
    assert any("1000 MHz" in e for e in bad) and any("100 MHz" in e for e in bad), errs


# ---- the slower history of each edge, on rows written here (no ngspice) ----------------
TIMING = [{"tag": "t0", "wire": 0.0, "hist": "lo"}, {"tag": "t1", "wire": 0.0, "hist": "hi"}]


def crossing(e, t0, a, x, o):
    """`in` at t0 ns, the u2 input pair a ns later, the u4 output pair x ns after that,
    `out` o ns after `in`: a row's field as the deck echoes it (seconds)."""
    return f"{e}:{t0 * 1e-9:g}:{(t0 + a) * 1e-9:g}:{(t0 + a + x) * 1e-9:g}:{(t0 + o) * 1e-9:g}"


def timing_rows(swap: bool, reverse: bool) -> list[dict]:
    """Rise: from DC dsl3 0.30 / path 0.60 ns, after an edge 0.25 / 0.70 ns; fall: after an
    edge 0.20 / 0.50 ns, from DC 0.22 / 0.45 ns (`swap`: each edge's two histories trade
    figures; `reverse`: the rows come in the other order). The slower of each segment is
    then rise 0.30 / 0.70 and fall 0.22 / 0.50 ns whichever history holds it."""
    r = [(0.30, 0.60), (0.25, 0.70)]
    f = [(0.20, 0.50), (0.22, 0.45)]
    if swap:
        r, f = r[::-1], f[::-1]
    rows = [{"kind": "t", "tag": "t0", "e0": crossing("r", 1, 0.1, *r[0]),
             "e1": crossing("f", 7, 0.1, *f[0]), "e2": crossing("r", 13, 0.1, *r[1])},
            {"kind": "t", "tag": "t1", "e0": crossing("f", 1, 0.1, *f[1])},
            {"kind": "done"}]
    return rows[:2][::-1] + rows[2:] if reverse else rows


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_history_in_either_order(swap, reverse):
    """Each segment of each edge at its slower history, the two segments picked apart
    (rise: dsl3's worst from one history, path's from the other), in every order of the
    inputs; taking the faster history or the first one changes a figure checked here."""
    got = pathcheck.worst_histories(timing_rows(swap, reverse), TIMING, "tt")
    assert [(t["wire"], t["edge"]) for t in got] == [(0.0, "f"), (0.0, "r")]
    fall, rise = got
    assert (rise["dsl3"], rise["path"]) == (pytest.approx(0.30), pytest.approx(0.70))
    assert (fall["dsl3"], fall["path"]) == (pytest.approx(0.22), pytest.approx(0.50))
    assert len(rise["hists"]) == len(fall["hists"]) == 2


def test_worst_history_refuses_missing_rows():
    """A copy of the deck with no row, an edge timed in one history only, or a crossing
    ngspice did not find: an error, never a figure."""
    rows = timing_rows(False, False)
    with pytest.raises(FsError, match="timing rows for"):
        pathcheck.worst_histories([r for r in rows if r.get("tag") != "t1"], TIMING, "tt")
    cut = [dict(r) for r in rows]
    del cut[0]["e2"]
    with pytest.raises(FsError, match="edge r timed in 1 histories, want 2"):
        pathcheck.worst_histories(cut, TIMING, "tt")
    cut[0]["e2"] = "r:1.3e-08:failed:1.36e-08:1.37e-08"
    with pytest.raises(FsError, match="a crossing was not found"):
        pathcheck.worst_histories(cut, TIMING, "tt")
    with pytest.raises(FsError, match="timing rows for no copy"):
        pathcheck.worst_histories([{"kind": "done"}], TIMING, "tt")


# ---- the verdict at its limits, on figures written here (no ngspice, no OpenSTA) --------
# pathcheck.ACCURACY 10 %: STA at +-10.5 % of SPICE fails, +-9.5 % passes; POWER_ACCURACY
# 20 %: +-20.5 % fails, +-19.5 % passes. Every other item sits just inside (+9 / -9 %,
# +19 / -19 %), so the one planted item is the only error.
EDGES, SEGS = ("f", "r"), ("dsl3", "path")
DELAY_CASES = {0.105: True, -0.105: True, 0.095: False, -0.095: False}
POWER_CASES = {0.205: True, -0.205: True, 0.195: False, -0.195: False}


def synth(plant=None, k=0.0):
    """(sp, sta_t, sta_p) of one corner: SPICE dsl3 0.40 / path 0.90 ns per edge and wire,
    power 80 uW at 0 fF and 100 MHz ... (split unevenly over u1..u6); STA at alternately
    +9 % and -9 % (power +19 / -19 %) of it, except the item `plant` ((wire, edge, seg) or
    (wire, freq)) at 1 + k times its SPICE figure."""
    sp, sta_t, sta_p, n = {"timing": [], "power": []}, {}, {}, 0
    for w in pathcheck.WIRES:
        for e in EDGES:
            t = {"wire": w, "edge": e, "dsl3": 0.40 + w * 20, "path": 0.90 + w * 30}
            sp["timing"].append(t)
            for seg in SEGS:
                n += 1
                f = 1 + (k if plant == (w, e, seg) else 0.09 * (-1) ** n)
                sta_t.setdefault(w, {}).setdefault(e, {})[seg] = t[seg] * f
        for fr in pathcheck.FREQS:
            W = 80e-6 * (1 + w * 100) * (1 + fr / 1e9)
            share = dict(zip(pathcheck.INSTS, (0.30, 0.25, 0.20, 0.15, 0.06, 0.04)))
            sp["power"].append({"freq": fr, "wire": w, "W": W, "inst": {u: W * s for u, s in share.items()}})
            n += 1
            f = 1 + (k if plant == (w, fr) else 0.19 * (-1) ** n)
            sta_p[(w, fr)] = {u: {"internal": W * s * f, "switching": 0.0, "leakage": 0.0,
                                  "total": W * s * f} for u, s in share.items()}
    return sp, sta_t, sta_p


def test_synthetic_figures_all_inside():
    errs, rows = pathcheck.judge("tt", *synth())
    assert errs == [] and len(rows) == len(pathcheck.WIRES) * (4 + len(pathcheck.FREQS))
    devs = sorted(round(r["dev"], 6) for r in rows)
    assert devs[0] == -0.19 and devs[-1] == 0.19 and 0.09 in devs and -0.09 in devs


@pytest.mark.parametrize("k", DELAY_CASES)
def test_delay_accuracy_at_its_limit(k):
    """One segment (each wire, edge and segment in turn) at 1 + k times its SPICE delay,
    STA too pessimistic (k > 0) and too optimistic (k < 0): just past ACCURACY it is the
    one error, named; just inside it passes; the other seven pass either way."""
    assert pathcheck.ACCURACY == 0.10
    for w in pathcheck.WIRES:
        for e in EDGES:
            for seg in SEGS:
                errs, rows = pathcheck.judge("tt", *synth((w, e, seg), k))
                r = next(r for r in rows if (r["wire"], r["edge"], r["seg"]) == (w, e, seg))
                assert r["dev"] == pytest.approx(k)
                if DELAY_CASES[k]:
                    assert len(errs) == 1 and errs[0].startswith(
                        f"tt wire {w * 1e3:g} fF {seg} {e}: STA ") and errs[0].endswith(f"({k:+.1%})"), errs
                else:
                    assert errs == [], errs


@pytest.mark.parametrize("k", POWER_CASES)
def test_power_accuracy_at_its_limit(k):
    """One (wire, frequency) power total at 1 + k times SPICE's, above and below: just
    past POWER_ACCURACY the one error, just inside none; the other three pass."""
    assert pathcheck.POWER_ACCURACY == 0.20
    for w in pathcheck.WIRES:
        for fr in pathcheck.FREQS:
            errs, rows = pathcheck.judge("tt", *synth((w, fr), k))
            want = f"tt power wire {w * 1e3:g} fF at {fr / 1e6:g} MHz: STA "
            assert [r["dev"] for r in rows if r["edge"] == f"{fr / 1e6:g} MHz" and r["wire"] == w] == \
                [pytest.approx(k)]
            if POWER_CASES[k]:
                assert len(errs) == 1 and errs[0].startswith(want), errs
                assert _power_errors(errs, "tt", w) == errs
            else:
                assert errs == [], errs


def test_power_is_the_total_of_every_instance():
    """The verdict sums all six instances: each instance in turn raised by 25 % of the
    total (the others as SPICE's own supply) fails; an instance missing from STA's report
    is an error."""
    sp, sta_t, _ = synth()
    exact = {(p["wire"], p["freq"]): {u: {"total": w} for u, w in p["inst"].items()} for p in sp["power"]}
    assert pathcheck.judge("tt", sp, sta_t, exact)[0] == []
    p = sp["power"][0]
    for u in pathcheck.INSTS:
        more = {k: {v: dict(x) for v, x in ins.items()} for k, ins in exact.items()}
        more[(p["wire"], p["freq"])][u]["total"] += 0.25 * p["W"]
        errs, _ = pathcheck.judge("tt", sp, sta_t, more)
        assert len(errs) == 1 and errs[0].endswith("(+25.0%)"), (u, errs)
    del exact[(p["wire"], p["freq"])]["u6"]
    with pytest.raises(FsError, match="no STA power of every instance"):
        pathcheck.judge("tt", sp, sta_t, exact)


def test_verdict_refuses_missing_or_garbled_figures():
    """An STA segment missing or a power point missing: an error, never a pass; a delay
    that is not a number, or a SPICE figure of 0, fails the comparison."""
    sp, sta_t, sta_p = synth()
    cut = {w: {e: dict(v) for e, v in d.items()} for w, d in sta_t.items()}
    del cut[0.0]["r"]["path"]
    with pytest.raises(FsError, match="no STA path r at wire 0 fF"):
        pathcheck.judge("tt", sp, cut, sta_p)
    with pytest.raises(FsError, match="no STA power"):
        pathcheck.judge("tt", sp, sta_t, {k: v for k, v in sta_p.items() if k[1] != 1e9})
    nan = {w: {e: dict(v) for e, v in d.items()} for w, d in sta_t.items()}
    nan[0.0]["f"]["dsl3"] = float("nan")
    errs, _ = pathcheck.judge("tt", sp, nan, sta_p)
    assert len(errs) == 1 and errs[0].startswith("tt wire 0 fF dsl3 f:"), errs
    zero = {**sp, "timing": [dict(t) for t in sp["timing"]]}
    zero["timing"][0]["path"] = 0.0
    errs, _ = pathcheck.judge("tt", zero, sta_t, sta_p)
    assert len(errs) == 1 and " path " in errs[0], errs


def test_one_corner_fails_the_run(monkeypatch, capsys, tmp_path):
    """Two corners, one segment of one corner just past ACCURACY: the run fails and
    names only that corner; every segment just inside: the run passes."""
    corner, item = "ss_100C_1v60", (0.005, "f", "dsl3")
    for k, rc in ((0.105, 1), (0.095, 0)):
        figs = {c: synth(item if c == corner else None, k) for c in CORNERS}
        monkeypatch.setattr(pathcheck, "spice", lambda cs, workroot=None: {c: figs[c][0] for c in cs})
        monkeypatch.setattr(pathcheck, "compare",
                            lambda lib, c, sp, wd: pathcheck.judge(c, sp, *figs[c][1:]))
        assert pathcheck._main(CORNERS, tmp_path, tmp_path) == rc
        fails = [l for l in capsys.readouterr().out.splitlines() if l.startswith("FAIL")]
        assert len(fails) == rc, fails
        assert all(l.startswith(f"FAIL {corner} wire 5 fF dsl3 f: STA ") for l in fails), fails


def test_a_listed_miss_through_the_verdict():
    """The verdict's own message of a miss passes as the row stating it; the same segment
    0.1 % further, on the other side (STA optimistic by as much), or at another edge fails."""
    def miss(k, edge="r"):
        sp, sta_t, sta_p = synth((0.0, edge, "dsl3"), k)
        errs, _ = pathcheck.judge("ss_100C_1v60", sp, sta_t, sta_p)
        assert len(errs) == 1, errs
        return errs
    listed = miss(0.122)
    rows = [{"figure": PATH_ROW + " (x)", "measured": f"{listed[0]}; more"}]
    assert unlisted(listed, rows) == []
    for other in (miss(0.123), miss(-0.122), miss(0.122, "f")):
        assert unlisted(other, rows) == other
