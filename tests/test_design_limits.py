"""The circuit-design checks at their limits (issue 24), on numbers the test writes (no
ngspice): design/swing.py (pair split MIN_DIFF 0.10 V, ls_d2c out 0.9 / 0.1 VDD, band
overlap, bands from levels) and design/vref.py (per-stage split MIN_DIFF 0.10 V,
full-swing 0.8 / 0.2 VDD, SETTLE_TOL 5 %, the law's 10 % residual, the window, the
operating VREF, window margins). Each limit: just past fails, just inside passes, on
each side; one item failing while the rest pass; every least or greatest value on
unequal inputs in both orders; a missing or non-number input fails."""
from __future__ import annotations

import math

import numpy as np
import pytest

from fractionswing.design import swing as S
from fractionswing.design import vref as V
from fractionswing.errors import FsError

NAN = float("nan")


# ================================================================ design/swing.py

def family_row(k: int, vdd: float = 1.8, **levels) -> dict:
    """A family-bench row at TIMES[k]: every pair split 0.6 V the right way, out on
    its rail; `levels` override single nodes."""
    p, q = S.STATES[k]
    r = {"k": float(k), "corner": "tt", "temp": 25.0, "vdd": vdd}
    for pair, f in S.LOGIC.items():
        v = f(p, q)
        r[pair], r[pair + "_n"] = (0.7, 0.1) if v else (0.1, 0.7)
    r["out"] = vdd if S.LOGIC["x"](p, q) else 0.0
    r.update(levels)
    return r


def rows_with(k: int, **levels) -> list[dict]:
    return [family_row(j, **(levels if j == k else {})) for j in range(len(S.STATES))]


def test_swing_check_passes_whole_rows():
    assert S.check(rows_with(0)) == []


@pytest.mark.parametrize("k", range(len(S.STATES)))
@pytest.mark.parametrize("pair", sorted(S.LOGIC))
def test_swing_pair_split_at_min_diff(pair, k):
    """One pair at one time split 0.095 V the right way fails, 0.105 V passes; 0.105 V
    the wrong way fails; only that row and pair is named."""
    assert S.MIN_DIFF == 0.10
    p, q = S.STATES[k]
    right = S.LOGIC[pair](p, q)

    def split(d):          # the pair's legs for split d (positive: the right way)
        hi, lo = 0.6 + d, 0.6
        return {pair: hi, pair + "_n": lo} if right else {pair: lo, pair + "_n": hi}
    assert S.check(rows_with(k, **split(0.105))) == []
    for d in (0.095, -0.105):
        errs = S.check(rows_with(k, **split(d)))
        assert len(errs) == 1 and f"t={S.TIMES[k]}ns: pair {pair} wrong or too small" in errs[0], errs


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_swing_out_full_swing(vdd):
    """ls_d2c's out: wanting 1, 0.895 VDD fails and 0.905 passes; wanting 0, 0.105 VDD
    fails and 0.095 passes (at the row's own VDD)."""
    assert (S.OUT_HI, S.OUT_LO) == (0.9, 0.1)
    one = next(k for k, (p, q) in enumerate(S.STATES) if S.LOGIC["x"](p, q))
    zero = next(k for k, (p, q) in enumerate(S.STATES) if not S.LOGIC["x"](p, q))

    def rows(k, f):
        return [family_row(j, vdd, **({"out": f * vdd} if j == k else {})) for j in range(len(S.STATES))]
    assert S.check(rows(one, 0.905)) == [] and S.check(rows(zero, 0.095)) == []
    for k, f in ((one, 0.895), (zero, 0.105)):
        errs = S.check(rows(k, f))
        assert len(errs) == 1 and "ls_d2c out" in errs[0], errs


@pytest.mark.parametrize("bad", [NAN, "v(x)", None])
def test_swing_check_fails_a_level_not_measured(bad):
    """A pair leg or the out that is nan, a failed .meas (text) or missing is an error."""
    for node in ("x", "a_n", "out"):
        rows = rows_with(3)
        if bad is None:
            del rows[3][node]
        else:
            rows[3][node] = bad
        errs = S.check(rows)
        assert len(errs) == 1 and ("not measured" in errs[0] or "ls_d2c out" in errs[0]), (node, errs)


def test_band_rounds_outward_in_both_orders():
    assert S.band([0.1234, 0.5678, 0.3]) == S.band([0.5678, 0.3, 0.1234]) == [0.123, 0.568]
    assert S.band([-0.0004, 0.0011]) == [-0.001, 0.002]
    for bad in ([0.1, NAN], [NAN, 0.1], [], ["v(x)"]):
        with pytest.raises(FsError, match="not all numbers"):
            S.band(bad)


def test_levels_least_and_greatest_in_both_orders():
    """The family levels (S.levels) of rows in one order and reversed, with one leg at
    unequal values: the same [least, greatest] either way."""
    rows = [family_row(k) for k in range(len(S.STATES))]
    rows[1]["x"], rows[5]["x"] = 0.62, 0.81           # x high at (1, 0): two values
    a, b = S.levels(rows), S.levels(rows[::-1])
    assert a == b
    assert a["dsl_xor2_x1"]["dsl_out"]["true"]["high"] == [0.62, 0.81]


def lv(high_min, low_max, cells=("c1", "c2"), bad="c2"):
    """Band tables where only `bad`'s dsl_out true leg has the given edges."""
    ok = {"low": [0.0, 0.05], "high": [0.8, 0.9]}
    return {c: {"dsl_out": {"true": {"low": [0.0, low_max], "high": [high_min, 0.9]} if c == bad else ok,
                            "comp": ok}} for c in cells}


def test_overlap_at_its_margin():
    """High's least minus low's greatest 0.095 V fails, 0.105 V passes (margin
    MIN_DIFF); only that cell, role and leg is named; nan fails."""
    assert S.overlaps(lv(0.705, 0.6)) == []
    got = S.overlaps(lv(0.695, 0.6))
    assert len(got) == 1 and got[0].startswith("c2.dsl_out.true:"), got
    assert S.overlaps(lv(NAN, 0.6)) and S.overlaps(lv(0.8, NAN))


def test_input_excess_at_the_band_edges():
    """Described cells' input legs against the family's dsl_in: 0.5 mV past either edge
    of either kind is named (that one), 0.5 mV inside is not."""
    fam = {"dsl_xor2_x1": {"dsl_in": {"true": {"low": [0.0, 0.121], "high": [0.751, 1.033]},
                                      "comp": {"low": [0.0, 0.121], "high": [0.752, 1.287]}}}}
    base = {"low": [0.01, 0.1], "high": [0.8, 0.9]}
    for kind, edge, lim in (("low", 0, 0.0), ("low", 1, 0.121), ("high", 0, 0.751), ("high", 1, 1.033)):
        for step, named in ((0.0005, True), (-0.0005, False)):
            v = lim + (step if edge else -step)
            got = dict(base, **{kind: [v, base[kind][1]] if edge == 0 else [base[kind][0], v]})
            meas = {"dsl_and2_x1": {"A": [("c0", base), ("c1", got)], "A_N": [("c0", base)]}}
            out = S.input_excess(meas, fam)
            assert len(out) == named and (not named or out[0].startswith(f"dsl_and2_x1 A {kind} ")), \
                (kind, edge, v, out)


def test_described_levels_in_both_orders():
    """A described cell's output band is the envelope over its conditions, whatever
    their order."""
    fam = {"dsl_xor2_x1": {"dsl_in": {"true": {"low": [0.0, 0.1], "high": [0.7, 1.0]},
                                      "comp": {"low": [0.0, 0.1], "high": [0.7, 1.2]}}}}
    obs = [("c0", {"low": [0.01, 0.05], "high": [0.80, 0.90]}),
           ("c1", {"low": [0.002, 0.07], "high": [0.78, 0.95]})]

    def meas(o):
        return {"dsl_and2_x1": {"X": o, "X_N": o}}
    a = S.described_levels(meas(obs), fam)
    b = S.described_levels(meas(obs[::-1]), fam)
    assert a == b
    assert a["dsl_and2_x1"]["dsl_out"]["true"] == {"low": [0.002, 0.07], "high": [0.78, 0.95]}


# ================================================================ design/vref.py

def chain_row(**kw) -> dict:
    """A raw chain-bench row that passes every check of V.analyse."""
    r = {"temp": 25.0, "vref": 1.5, "tr2": 1e-9, "tr4": 1.2e-9, "tf2": 6e-9, "tf4": 6.2e-9,
         "i0": -1e-7, "i1": -5e-6, "i2": -5e-6, "i1e": -5e-6, "i2e": -5e-6,
         "rh": 0.8, "rl": 0.01, "rh2": 0.8, "rl2": 0.01,
         "fh": 1.8, "fl": 0.02, "fh2": 1.8, "fl2": 0.02}
    for k in range(V.N_STAGES + 1):
        r[f"a{k}"], r[f"b{k}"] = 0.7, -0.7
    r.update(kw)
    return r


@pytest.mark.parametrize("k", range(V.N_STAGES + 1))
def test_chain_stage_split_at_min_diff(k):
    """One stage's pair in one state: 0.105 V the right way passes, 0.095 V fails
    (either state), and the verdict names that stage."""
    assert V.MIN_DIFF == 0.10
    assert V.analyse(chain_row(**{f"a{k}": 0.105, f"b{k}": -0.105}))["functional"]
    for bad in ({f"a{k}": 0.095}, {f"b{k}": -0.095}, {f"a{k}": -0.7}, {f"b{k}": NAN}, {f"a{k}": "a3"}):
        r = V.analyse(chain_row(**bad))
        assert not r["functional"] and r["why"] == f"stage{k}-logic", (bad, r["why"])


@pytest.mark.parametrize("first", [True, False])
def test_chain_full_swing_least_and_greatest(first):
    """The full-swing high is the lesser of its two reads and must be >= 0.8 VDD
    (1.44 V): 1.435 fails and 1.445 passes, whichever read is the low one; the
    full-swing low is the greater of its two, <= 0.2 VDD (0.36 V): 0.365 fails, 0.355
    passes, in both orders."""
    assert (V.FULL_HI, V.FULL_LO) == pytest.approx((1.44, 0.36))

    def two(a, b):
        return (a, b) if first else (b, a)
    for v, ok in ((1.445, True), (1.435, False)):
        fh, fh2 = two(v, 1.8)
        r = V.analyse(chain_row(fh=fh, fh2=fh2))
        assert r["functional"] == ok and r["full_hi"] == v and (ok or r["why"] == "full-high"), r
    for v, ok in ((0.355, True), (0.365, False)):
        fl, fl2 = two(v, 0.02)
        r = V.analyse(chain_row(fl=fl, fl2=fl2))
        assert r["functional"] == ok and r["full_lo"] == v and (ok or r["why"] == "full-low"), r


@pytest.mark.parametrize("key,why", [("rh", "levels"), ("fl2", "levels"), ("tr4", "no-crossing"),
                                     ("tf2", "no-crossing"), ("i1", "no-current"), ("i2e", "no-current")])
def test_chain_measure_missing_or_nan_fails(key, why):
    for bad in (NAN, "tr4", None):
        row = chain_row(**{key: bad})
        if bad is None:
            del row[key]
        r = V.analyse(row)
        assert not r["functional"] and why in r["why"].split(","), (key, bad, r["why"])


def test_chain_delay_sign():
    """A stage delay that is not positive (crossings out of order) is no crossing."""
    assert V.analyse(chain_row(tr4=1e-9 + 2e-15))["functional"]
    assert V.analyse(chain_row(tr4=1e-9 - 2e-15))["why"] == "no-crossing"


@pytest.mark.parametrize("side", [1, -1])
def test_settled_at_its_tolerance(side):
    """Istat 1 ns earlier within 4.5 % of Istat is settled, 5.5 % off is not (SETTLE_TOL
    5 %), above and below; the law bench's rows alike."""
    assert V.SETTLE_TOL == 0.05
    for f, settled in ((0.045, True), (0.055, False)):
        e = -5e-6 * (1 + side * f)
        assert V.analyse(chain_row(i1e=e, i2e=e))["settled"] is settled, f
        law = {"temp": 25.0, "vref": 1.5, "i1": -5e-6, "i2": -5e-6, "i1e": e, "i2e": e,
               "a1": 0.5, "b1": -0.5, "ah": 0.8}
        assert V.law_rows(law)["settled"] is settled, f


def law_row(**kw):
    r = {"temp": 25.0, "vref": 1.5, "i1": -5e-6, "i2": -5e-6, "i1e": -5e-6, "i2e": -5e-6,
         "a1": 0.5, "b1": -0.5, "ah": 0.8, "idc": -1e-6}
    r.update(kw)
    return r


def test_law_split_at_min_diff():
    """The law bench's pair: 0.105 V the right way in both states is functional, 0.095
    V in either is not; no current is not functional either."""
    assert V.law_rows(law_row(a1=0.105, b1=-0.105))["functional"]
    for bad in ({"a1": 0.095}, {"b1": -0.095}, {"a1": NAN}, {"i1": 5e-6, "i2": 5e-6}, {"i2": "i2"}):
        assert not V.law_rows(law_row(**bad))["functional"], bad


def test_law_holds_at_ten_percent():
    """The range where the law holds: a residual of 9.5 % (either sign) is inside it,
    10.5 % ends it; points in any order give the same runs; nan ends it."""
    assert V.LAW_TOL == 0.10
    v = np.array([1.3, 1.4, 1.5, 1.6, 1.7])
    for s in (1, -1):
        assert V.holds(v, s * np.array([0.0, 0.095, 0.0, 0.0, 0.0])) == [(1.3, 1.7)]
        assert V.holds(v, s * np.array([0.0, 0.0, 0.105, 0.0, 0.0])) == [(1.3, 1.4), (1.6, 1.7)]
    rel = np.array([0.0, 0.02, 0.3, 0.01, 0.0])
    k = np.array([4, 2, 0, 3, 1])
    assert V.holds(v[k], rel[k]) == V.holds(v, rel) == [(1.3, 1.4), (1.6, 1.7)]
    assert V.holds(v, np.array([0.0, 0.0, NAN, 0.0, 0.0])) == [(1.3, 1.4), (1.6, 1.7)]


def test_law_fit_needs_three_points():
    rows = [{"temp": 25, "vref": x, "functional": True, "istat": 2e-5 * (1.8 - x + 0.1) ** 2}
            for x in (1.3, 1.4, 1.5)]
    f = V.fit_law(rows, 25)
    assert f and f["n"] == 3 and f["r2"] == pytest.approx(1.0) and f["holds"] == [(1.3, 1.5)]
    assert V.fit_law(rows[:2], 25) is None
    rows[0]["functional"] = False
    assert V.fit_law(rows, 25) is None


def swept(ok: list[bool], vrefs=None, red_hi=None) -> list[dict]:
    vrefs = vrefs or [round(1.0 + 0.05 * i, 2) for i in range(len(ok))]
    return [{"temp": 25.0, "vref": v, "functional": f, "red_hi": (red_hi or {}).get(v, 0.8)}
            for v, f in zip(vrefs, ok)]


@pytest.mark.parametrize("reverse", [False, True])
def test_window_is_the_widest_run_in_both_orders(reverse):
    """Two functional runs of unequal width, the wider first or last: the window is the
    wider; rows in either order."""
    for ok, want in (([1, 1, 1, 0, 1, 1, 0], (1.0, 1.1)), ([1, 1, 0, 1, 1, 1, 1], (1.15, 1.3))):
        rows = swept([bool(x) for x in ok])
        assert V.window(rows[::-1] if reverse else rows) == want
    assert V.window(swept([False, False])) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_operating_vref_at_half_vdd(reverse):
    """The operating VREF is the highest functional point (both neighbours functional)
    whose reduced-swing high is <= VDD / 2: 0.905 V excludes a point, 0.895 V keeps it;
    rows in either order."""
    vrefs = [1.2, 1.3, 1.4, 1.5, 1.6, 1.7]
    for hi15, want in ((0.895, 1.5), (0.905, 1.4)):
        rows = swept([True] * 6, vrefs, {1.2: 0.7, 1.3: 0.8, 1.4: 0.85, 1.5: hi15, 1.6: 0.95, 1.7: 1.0})
        assert V.choose_vref(rows[::-1] if reverse else rows) == want
    rows = swept([True, True, True, False, True, True], vrefs, {v: 0.8 for v in vrefs})
    assert V.choose_vref(rows) == 1.3          # 1.4's neighbour fails: one step of margin


WIN = (1.30, 1.75, False, False)     # measured at both ends


def test_window_margin_at_its_edges():
    """0.5 mV inside either measured edge is a margin of +0.5 mV, 0.5 mV past is -0.5
    mV; an upper edge at the sweep's end is no limit; nan or no window is -inf."""
    for v, m in ((1.3005, 0.0005), (1.2995, -0.0005), (1.7495, 0.0005), (1.7505, -0.0005)):
        assert V.margin(v, WIN) == pytest.approx(m, abs=1e-9), v
    assert V.margin(1.7505, (1.30, 1.75, False, True)) > 0
    assert V.margin(NAN, WIN) == float("-inf") and V.margin(1.5, None) == float("-inf")


WINS = {"a": {("tt", 25.0, 1.8): (1.30, 1.75, False, False), ("ss", 25.0, 1.8): (1.25, 1.75, False, False)},
        "b": {("tt", 25.0, 1.8): (1.20, 1.76, False, False), ("ss", 25.0, 1.8): (1.25, 1.70, False, False)}}


@pytest.mark.parametrize("reverse", [False, True])
def test_pvt_check_worst_first_in_both_orders(reverse):
    """Every (point, cell): one point 0.5 mV past cell a's lower edge is the one
    negative margin and comes first, however the points are given."""
    pvt = {("tt", 25.0, 1.8): 1.2995, ("ss", 25.0, 1.8): 1.60, ("tt", 25.0, 1.62): 1.50}
    if reverse:
        pvt = dict(reversed(list(pvt.items())))
    rows = V.check_pvt(pvt, WINS)
    assert [r["margin"] < 0 for r in rows].count(True) == 1
    assert (rows[0]["cell"], rows[0]["process"], rows[0]["vdd"]) == ("a", "tt", 1.8)
    assert rows[0]["margin"] == pytest.approx(-0.0005)
    assert [r["margin"] for r in rows] == sorted(r["margin"] for r in rows)
    pvt[("tt", 25.0, 1.8)] = 1.3005
    assert all(r["margin"] > 0 for r in V.check_pvt(pvt, WINS))


@pytest.mark.parametrize("reverse", [False, True])
def test_mc_worst_sample_and_stats_in_both_orders(reverse):
    """The worst Monte Carlo sample is the one of least margin, the statistics' min and
    max are the least and greatest, in either order of the samples; 0.5 mV past an edge
    is one sample outside, 0.5 mV inside none."""
    s = {1: 1.40, 2: 1.3005, 3: 1.60, 4: 1.7490}
    if reverse:
        s = dict(reversed(list(s.items())))
    st = V.mc_stats(s)
    assert (st["min"], st["max"], st["n"]) == (1.3005, 1.7490, 4)
    rows = {r["cell"]: r for r in V.check_mc("tt_025C_1v80", s, WINS)}
    assert rows["a"]["worst"] == 1.3005 and rows["a"]["outside"] == 0
    assert rows["a"]["margin"] == pytest.approx(0.0005)
    past = {**s, 2: 1.2995}
    rows = {r["cell"]: r for r in V.check_mc("tt_025C_1v80", past, WINS)}
    assert rows["a"]["worst"] == 1.2995 and rows["a"]["outside"] == 1 and rows["b"]["outside"] == 0
    nan = {**s, 3: NAN}
    assert {r["cell"]: r["outside"] for r in V.check_mc("tt_025C_1v80", nan, WINS)} == {"a": 1, "b": 1}
    assert math.isnan(V.mc_stats(nan)["mean"])


@pytest.mark.parametrize("reverse", [False, True])
def test_cell_windows_least_and_greatest_in_both_orders(reverse):
    """A cell's window from a margins window run: the least and greatest VREF of the
    passing run around vref_gen's VREF, the ends flagged, whatever the order of the
    points."""
    from fractionswing.flows import margins as M
    from fractionswing.flows import sim as fsim
    cond = "tt_025C_1v80"
    m = M.Margins(M.SETS["window"], ["c"], {cond: 1.6})
    for v in (1.12, 1.28, 1.44, 1.6, 1.68, 1.76, 1.84):
        p = M.Point(cond, None, v, f"w{round(v * 1000)}")
        bad = [(0, "X", 1, 0)] if v in (1.12, 1.84) else []
        p.results["c"] = fsim.Result("c", "c", cond, mismatches=bad)
        m.window.append(p)
    if reverse:
        m.window.reverse()
    assert V.cell_windows(m) == {"c": {("tt", 25.0, 1.8): (1.28, 1.76, False, False)}}
