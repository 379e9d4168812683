"""`fractionswing sim`'s verdicts at their limits (issue 24), on waveforms the test
writes (tests/simwaves.py: real benches and decks, no ngspice). Every limit gets a
level just past it that fails and one just inside that passes, on each side; in a deck
of several benches exactly the one bench (and the one leg, vector or output) holding
the level fails, the rest pass:

  * every band of the band table (swing.yaml, and sim_bands.yaml while it stands in
    for it) that a leg is judged against: bottom and top of low and high, every leg of
    every cell, 0.5 mV past and inside (the tables state bands to the mV);
  * MIN_DIFF 0.2 V on a DSL output pair (0.21 V reads, 0.19 V is unknown; the wrong
    sign is a wrong value), CMOS_HI / CMOS_LO 0.8 / 0.2 VDD on a CMOS output,
    SWITCHED_TOL 2 % on vref_sw's VREF, RAIL_HI / RAIL_LO 10 / 20 % of VDD on a load
    stage's internal nodes, the low band's top on an asleep pair;
  * the least and greatest level of a leg and the greatest delay, with unequal values in
    both orders; and a waveform file missing, cut short or garbled, or a level that is
    not a number, is never a pass."""
from __future__ import annotations

import dataclasses
import math

import numpy as np
import pytest
import yaml

import simwaves as W
from fractionswing.errors import FsError
from fractionswing.flows import sim

STEP = 0.0005          # V: half the mV the band tables are stated to
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
OTHER = "dsl_buf_x1"   # a second cell in every deck: it must keep passing
TABLES = {"swing.yaml": sim.BANDS_DESIGN, "sim_bands.yaml": sim.BANDS_OWN}


@pytest.fixture(scope="module")
def benches():
    return {c: W.bench(c) for c in W.CELLS}


def copies(b: sim.Bench, n: int, bands=None) -> list[sim.Bench]:
    """n copies of a bench in one deck, labelled <cell>#<k> (Icarus ran once)."""
    return [dataclasses.replace(b, label=f"{b.cell}#{k}", bands=bands if bands else b.bands)
            for k in range(n)]


def one_fault(res: dict, label: str) -> sim.Result:
    """The result of `label`; every other bench of the deck passes."""
    bad = [r.line() for lab, r in res.items() if lab != label and not r.ok]
    assert not bad, bad
    return res[label]


def only_swing(r: sim.Result, *words):
    assert not r.mismatches and not r.rail_fail and len(r.swing_fail) == 1, r.line()
    assert all(w in r.swing_fail[0] for w in words), r.line()


# ---------------------------------------------------------------- every band edge

def edge_cases(cell: str, table) -> list[tuple]:
    """(net, low|high, bottom|top, level, fails) for every band edge of every judged leg:
    0.5 mV past it (fails) and inside it (passes)."""
    bands, _ = sim.bands_for(cell, table)
    out = []
    for net, b in sorted(bands.items()):
        for kind in ("low", "high"):
            lo, hi = b[kind]
            out += [(net, kind, "bottom", lo - STEP, True), (net, kind, "bottom", lo + STEP, False),
                    (net, kind, "top", hi + STEP, True), (net, kind, "top", hi - STEP, False)]
    return out


@pytest.mark.parametrize("table", sorted(TABLES))
@pytest.mark.parametrize("name", W.CELLS)
def test_every_band_edge(benches, tmp_path, name, table):
    """Each case is one copy of the cell's bench in one deck (with dsl_buf_x1 beside):
    one leg at one vector 0.5 mV past a band edge is that copy's one failure, a swing
    failure naming the net and the band kind; 0.5 mV inside, the copy passes."""
    path = TABLES[table]
    cases = edge_cases(name, path)
    if not cases:            # no DSL or CVSL pair: nothing to judge by band
        assert not sim.bands_for(name, path)[0] and name in ("vref_sw",)
        return
    mine = copies(benches[name], len(cases), bands=path)
    other = dataclasses.replace(benches[OTHER], label="other", bands=path)
    d = W.deck(mine + [other], tmp_path)
    where, wm = {}, W.where_map(d)
    for b, (net, kind, edge, v, _) in zip(mine, cases):
        vec = wm.get((b.label, net, kind))
        assert vec, (b.label, net, kind)
        # bottom: the first vector where the leg is `kind`; top: the last one
        where[b.label] = (net, kind, vec[0] if edge == "bottom" else vec[-1], v)

    def tweak(lab, net, what, i, v):
        w = where.get(lab)
        return w[3] if w and (net, what, i) == w[:3] else v
    res = W.analyse(d, tweak)
    assert res["other"].ok, res["other"].line()
    for b, (net, kind, edge, v, fails) in zip(mine, cases):
        r = res[b.label]
        if fails:
            only_swing(r, f"{net} {kind} ", f"{sim.net_roles(name)[net][1]}-leg band")
        else:
            assert r.ok, (net, kind, edge, v, r.line())
        lo, hi = r.levels[net][kind]
        assert (lo if edge == "bottom" else hi) == pytest.approx(v, abs=1e-9), (net, kind, r.levels[net])


def test_band_edges_cover_every_leg(benches):
    """The edge cases above reach every leg the sign-off judges: each pair's both legs,
    low and high, bottom and top, in both tables."""
    for name in W.CELLS:
        legs = {n for n, (r, _) in sim.net_roles(name).items() if r != "cmos_out"}
        for path in TABLES.values():
            got = {(n, k, e) for n, k, e, _, _ in edge_cases(name, path)}
            assert got == {(n, k, e) for n in legs for k in ("low", "high") for e in ("bottom", "top")}


# ---------------------------------------------------------------- a DSL output pair

def wide_bands(tmp_path):
    """A roles table wide enough that only the pair's split decides (swing never fails)."""
    band = {"low": [-0.05, 0.95], "high": [0.40, 1.95]}
    data = {"roles": {r: {"true": band, "comp": band} for r in ("dsl_in", "dsl_out", "cvsl")}}
    p = tmp_path / "wide.yaml"
    p.write_text(yaml.safe_dump(data))
    return p


def test_pair_value_at_min_diff():
    assert sim.MIN_DIFF == 0.2
    assert [sim.pair_value(d) for d in (0.21, 0.19, -0.19, -0.21)] == [1, "x", "x", 0]
    assert sim.pair_value(float("nan")) == "x"


# (want, split v(X) - v(X_N) at one vector, what the pair reads)
SPLITS = [(1, 0.21, 1), (1, 0.19, "x"), (1, -0.21, 0), (0, -0.21, 0), (0, -0.19, "x"), (0, 0.21, 1)]


def test_output_pair_split_at_min_diff(benches, tmp_path):
    """dsl_buf_x1's X/X_N split at one vector (the high leg at 0.80 V): 0.21 V reads
    right, 0.19 V is unknown (a mismatch 'x'), the wrong sign a wrong value; only that
    vector of that copy fails, and function alone (no band, no rail)."""
    mine = copies(benches["dsl_buf_x1"], len(SPLITS), bands=wide_bands(tmp_path))
    d = W.deck(mine + [benches["dsl_xor2_x1"]], tmp_path)
    cases = {}
    for b, (want, split, got) in zip(mine, SPLITS):
        i = next(i for i, e in enumerate(b.expect) if e["X"] == want)
        cases[b.label] = (i, 0.80 if want else 0.80 - abs(split), 0.80 - abs(split) if want else 0.80)
        if split * (1 if want else -1) < 0:          # the wrong sign: legs swapped
            i, x, xn = cases[b.label]
            cases[b.label] = (i, xn, x)

    def tweak(lab, net, what, i, v):
        c = cases.get(lab)
        if c and i == c[0] and net in ("X", "X_N"):
            return c[1] if net == "X" else c[2]
        return v
    res = W.analyse(d, tweak)
    for b, (want, split, got) in zip(mine, SPLITS):
        r = res[b.label]
        assert not r.swing_fail and not r.rail_fail, r.line()
        if got == want:
            assert r.ok, (want, split, r.line())
        else:
            assert r.mismatches == [(cases[b.label][0], "X", want, got)], (want, split, r.line())
    assert res["dsl_xor2_x1"].ok


# ---------------------------------------------------------------- CMOS and switched outputs

def test_cmos_value_at_its_levels():
    assert (sim.CMOS_HI, sim.CMOS_LO) == (0.8, 0.2)
    for vdd in (1.8, 1.6):
        assert sim.cmos_value(0.805 * vdd, vdd) == 1 and sim.cmos_value(0.795 * vdd, vdd) == "x"
        assert sim.cmos_value(0.195 * vdd, vdd) == 0 and sim.cmos_value(0.205 * vdd, vdd) == "x"
    assert sim.cmos_value(float("nan"), 1.8) == "x"


def test_switched_value_at_its_tolerance():
    assert sim.SWITCHED_TOL == 0.02
    vref, vdd = 1.6037, 1.8
    assert [sim.switched_value(vref * f, vref, vdd) for f in (1.019, 0.981)] == [1, 1]
    assert [sim.switched_value(vref * f, vref, vdd) for f in (1.021, 0.979)] == ["x", "x"]
    assert sim.switched_value(0.195 * vdd, vref, vdd) == 0
    assert sim.switched_value(0.205 * vdd, vref, vdd) == "x"
    assert sim.switched_value(float("nan"), vref, vdd) == "x"


def _output_cases(benches, tmp_path, name, out, cases, corner=TT):
    """Copies of `name`'s bench, copy k with output `out` at cases[k] = (want,
    level(vdd, vref), reads) at its first vector wanting `want`; each copy fails
    exactly where it should."""
    mine = copies(benches[name], len(cases))
    d = W.deck(mine + [benches[OTHER]], tmp_path, corner)
    at = {}
    for b, (want, level, _) in zip(mine, cases):
        at[b.label] = (next(i for i, e in enumerate(b.expect) if e[out] == want), level(d.vdd, d.vref))

    def tweak(lab, net, what, i, v):
        c = at.get(lab)
        return c[1] if c and net == out and i == c[0] else v
    res = W.analyse(d, tweak)
    assert res[OTHER].ok, res[OTHER].line()
    for b, (want, _, got) in zip(mine, cases):
        r = res[b.label]
        assert not r.swing_fail and not r.rail_fail, r.line()
        assert r.mismatches == ([] if got == want else [(at[b.label][0], out, want, got)]), \
            (want, at[b.label], r.line())


CMOS_CASES = [(1, lambda vdd, vref: 0.805 * vdd, 1), (1, lambda vdd, vref: 0.795 * vdd, "x"),
              (0, lambda vdd, vref: 0.195 * vdd, 0), (0, lambda vdd, vref: 0.205 * vdd, "x")]


@pytest.mark.parametrize("corner", [TT, SS])
def test_cmos_output_levels(benches, tmp_path, corner):
    """ls_d2c_x1's X at 0.805 / 0.795 VDD wanting 1, 0.195 / 0.205 VDD wanting 0."""
    _output_cases(benches, tmp_path, "ls_d2c_x1", "X", CMOS_CASES, corner)


SWITCHED_CASES = [(1, lambda vdd, vref: 1.019 * vref, 1), (1, lambda vdd, vref: 1.021 * vref, "x"),
                  (1, lambda vdd, vref: 0.981 * vref, 1), (1, lambda vdd, vref: 0.979 * vref, "x"),
                  (0, lambda vdd, vref: 0.195 * vdd, 0), (0, lambda vdd, vref: 0.205 * vdd, "x")]


@pytest.mark.parametrize("corner", [TT, SS])
def test_switched_vref_output(benches, tmp_path, corner):
    """vref_sw's VREF: within 1.9 % of the deck's VREF (above and below) reads 1, 2.1 %
    off is unknown; asleep 0.195 VDD reads 0, 0.205 VDD unknown."""
    _output_cases(benches, tmp_path, "vref_sw", "VREF", SWITCHED_CASES, corner)


# ---------------------------------------------------------------- internal rails

def test_rail_limits():
    assert (sim.RAIL_HI, sim.RAIL_LO) == (0.10, 0.20)
    for vdd in (1.8, 1.6):
        assert sim.rail_ok(0.905 * vdd, True, vdd) and not sim.rail_ok(0.895 * vdd, True, vdd)
        assert sim.rail_ok(0.195 * vdd, False, vdd) and not sim.rail_ok(0.205 * vdd, False, vdd)
        assert not sim.rail_ok(float("nan"), True, vdd) and not sim.rail_ok(float("nan"), False, vdd)


@pytest.mark.parametrize("corner", [TT, SS])
def test_internal_rails_per_leg(benches, tmp_path, corner):
    """dsl_xor2_x1's internal node behind one leg (A, A_N, B or B_N) at one vector:
    high 0.895 VDD fails, 0.905 passes; low 0.205 VDD fails, 0.195 passes; the one copy
    fails rails alone, naming that leg; the other legs, copies and cells pass."""
    name = "dsl_xor2_x1"
    cases = [(leg, what, f, f in (0.895, 0.205)) for leg in ("A", "A_N", "B", "B_N")
             for what, fs in (("high", (0.895, 0.905)), ("low", (0.205, 0.195))) for f in fs]
    mine = copies(benches[name], len(cases))
    d = W.deck(mine + [benches[OTHER]], tmp_path, corner)
    wm = W.where_map(d)
    at = {b.label: (f"q:{leg}", what, wm[(b.label, f"q:{leg}", what)][0], f * d.vdd)
          for b, (leg, what, f, _) in zip(mine, cases)}

    def tweak(lab, net, what, i, v):
        c = at.get(lab)
        return c[3] if c and (net, what, i) == c[:3] else v
    res = W.analyse(d, tweak)
    assert res[OTHER].ok, res[OTHER].line()
    for b, (leg, what, f, fails) in zip(mine, cases):
        r = res[b.label]
        assert not r.mismatches and not r.swing_fail, r.line()
        if fails:
            assert len(r.rail_fail) == 1 and f"internal node of {leg} at" in r.rail_fail[0], r.line()
        else:
            assert not r.rail_fail, (leg, what, f, r.line())


# ---------------------------------------------------------------- an asleep pair

def test_asleep_pair_below_the_low_top(benches, tmp_path):
    """iso_d2c_lo_x1 asleep: one leg of the pair at one asleep vector 0.5 mV above the
    low band's top fails swing (that vector, asleep), 0.5 mV below passes; both legs."""
    name = "iso_d2c_lo_x1"
    bands, _ = sim.bands_for(name)
    cases = [(leg, bands[leg]["low"][1] + s, s > 0) for leg in ("A", "A_N") for s in (STEP, -STEP)]
    mine = copies(benches[name], len(cases))
    d = W.deck(mine + [benches[OTHER]], tmp_path)
    wm = W.where_map(d)
    at = {b.label: (leg, wm[(b.label, leg, "asleep")][0], v) for b, (leg, v, _) in zip(mine, cases)}

    def tweak(lab, net, what, i, v):
        c = at.get(lab)
        return c[2] if c and (net, i) == c[:2] else v
    res = W.analyse(d, tweak)
    assert res[OTHER].ok, res[OTHER].line()
    for b, (leg, v, fails) in zip(mine, cases):
        r = res[b.label]
        if fails:
            only_swing(r, f"vector {at[b.label][1]} (asleep): pair A")
        else:
            assert r.ok, r.line()


# ---------------------------------------------------------------- least and greatest

def test_envelope_both_orders():
    assert sim.envelope([0.80, 0.90, 0.85]) == sim.envelope([0.85, 0.90, 0.80]) == [0.80, 0.90]
    assert sim.envelope([0.90, 0.80]) == [0.80, 0.90]
    lo, hi = sim.envelope([0.8, float("nan")])
    assert math.isnan(lo) and math.isnan(hi)
    lo, hi = sim.envelope([float("nan"), 0.8])
    assert math.isnan(lo) and math.isnan(hi)
    assert sim.in_band(0.80, 0.90, (0.80, 0.90))
    assert not sim.in_band(0.7995, 0.90, (0.80, 0.90)) and not sim.in_band(0.80, 0.9005, (0.80, 0.90))
    assert not sim.in_band(float("nan"), 0.85, (0.80, 0.90))


@pytest.mark.parametrize("order", ["first", "last"])
def test_levels_least_and_greatest_in_both_orders(benches, tmp_path, order):
    """dsl_buf_x1's X high at two vectors, 0.80 and 0.95 V, given in one order and the
    other: the level reported is [0.80, 0.95] both times. And the band verdict follows
    the least against the bottom and the greatest against the top: one vector just past
    the bottom (or top) with the other well inside fails, in both orders."""
    b = benches["dsl_buf_x1"]
    lo, hi = sim.bands_for("dsl_buf_x1")[0]["X"]["high"]
    pairs = {"report": (0.80, 0.95), "bottom": (lo - STEP, (lo + hi) / 2), "top": (hi + STEP, (lo + hi) / 2)}
    mine = copies(b, len(pairs))
    d = W.deck(mine, tmp_path)
    vec = W.vectors_where(d, mine[0].label, "X", "high")
    assert len(vec) >= 2
    at = {}
    for c, (k, (a, z)) in zip(mine, pairs.items()):
        first, last = (a, z) if order == "first" else (z, a)
        at[c.label] = {vec[0]: first, vec[-1]: last}

    def tweak(lab, net, what, i, v):
        return at[lab].get(i, v) if net == "X" and what == "high" else v
    res = W.analyse(d, tweak)
    rep, bot, top = (res[c.label] for c in mine)
    assert rep.ok and rep.levels["X"]["high"] == pytest.approx([0.80, 0.95]), rep.line()
    only_swing(bot, "X high ")
    only_swing(top, "X high ")
    assert bot.levels["X"]["high"] == pytest.approx([lo - STEP, (lo + hi) / 2])
    assert top.levels["X"]["high"] == pytest.approx([(lo + hi) / 2, hi + STEP])


def stepped(d: sim.Deck, arr: np.ndarray, switch) -> np.ndarray:
    """The sample levels `arr` (levels()) as piecewise-linear waveforms: column c moves
    from vector i-1's level to vector i's in 20 ps centred on switch(c, i)."""
    n = arr.shape[0] - 2                    # rows: t = 0, n samples, the end
    pts = []
    for c in range(1, arr.shape[1]):
        t, v = [0.0], [arr[1, c]]
        for i in range(1, n):
            s = switch(c, i)
            t += [s - 10e-12, s + 10e-12]
            v += [arr[i, c], arr[i + 1, c]]
        t.append(arr[-1, 0])
        v.append(arr[n, c])
        pts.append((np.array(t), np.array(v)))
    grid = np.unique(np.concatenate([arr[:, 0]] + [t for t, _ in pts]))
    return np.column_stack([grid] + [np.interp(grid, t, v) for t, v in pts])


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_greatest_delay_in_both_orders(benches, tmp_path, order):
    """dsl_buf_x1 with X crossing 60, 90, 150 and 120 ps after A (in that order, and
    reversed): the delay reported is the greatest, 150 ps, either way."""
    b = benches["dsl_buf_x1"]
    d = W.deck([b], tmp_path)
    m = d.meta[0]
    n = len(b.vectors)
    dl = [60e-12, 90e-12, 150e-12, 120e-12][: n - 1]
    if order == "falling":
        dl = dl[::-1]
    sym = {"high": 0.90, "low": 0.03}       # equal legs: each pair crosses mid-ramp
    arr = W.levels(d, lambda lab, net, what, i, v: sym.get(what, v) if not net.startswith("q:") else v)
    outs = set(m["outputs"]["X"][1:])

    def switch(c, i):
        t_in = i * sim.PERIOD + 20e-12
        return t_in + dl[i - 1] if c in outs else t_in
    f = W.write(d, stepped(d, arr, switch))
    r = sim.analyse(d, f)[0]
    assert r.ok, r.line()
    assert r.delay == pytest.approx(max(dl), abs=1e-13), r.delay


# ---------------------------------------------------------------- garbled input

@pytest.fixture
def small(benches, tmp_path):
    d = W.deck([benches["dsl_buf_x1"], benches["dsl_xor2_x1"]], tmp_path)
    return d, W.levels(d)


def test_whole_waveforms_pass(small):
    d, arr = small
    assert all(r.ok for r in sim.analyse(d, W.write(d, arr)))


def test_missing_waveforms_fail(small, tmp_path):
    d, _ = small
    with pytest.raises(FsError, match="cannot read the waveforms"):
        sim.analyse(d, tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["column_dropped", "column_added", "header_only", "garbled_line"])
def test_garbled_waveforms_fail(small, damage):
    d, arr = small
    f = W.write(d, arr)
    lines = f.read_text().splitlines()
    if damage == "column_dropped":
        lines = [" ".join(ln.split()[:-1]) for ln in lines]
    elif damage == "column_added":
        lines = [ln + " 0.0" for ln in lines]
    elif damage == "header_only":
        lines = lines[:1]
    else:
        lines[3] = lines[3].replace(lines[3].split()[2], "1.2.3", 1)
    f.write_text("\n".join(lines) + "\n")
    with pytest.raises(FsError, match=r"waves\.txt"):
        sim.analyse(d, f)


def test_waveforms_cut_short_fail(small):
    """A run that ended before the last vector's SAMPLE (np.interp would hold the last
    level): an error naming the bench whose sample is missing; one sample more passes."""
    d, arr = small
    ends = {len(m["bench"].vectors) for m in d.meta}
    assert len(ends) == 2                      # benches of unequal length
    last = (max(ends) - 1) * sim.PERIOD + sim.SAMPLE
    assert arr[-2, 0] == last                  # rows: t = 0, every sample, the end
    cut = np.delete(arr, -2, axis=0)
    cut[-1, 0] = last - 1e-12                  # the run ends just before the last sample
    with pytest.raises(FsError, match="before dsl_xor2_x1's last sample"):
        sim.analyse(d, W.write(d, cut))
    ok = arr.copy()
    ok[-1, 0] = last + 1e-12                   # just after it
    assert all(r.ok for r in sim.analyse(d, W.write(d, ok)))


@pytest.mark.parametrize("net,check", [("A", "swing"), ("X", "func"), ("q:A", "rails")])
def test_level_not_a_number_fails(small, net, check):
    """ngspice's nan at one vector of dsl_buf_x1: a leg out of every band, a pair that
    reads unknown, an internal node off its rail; never a pass."""
    d, _ = small
    vec = W.vectors_where(d, "dsl_buf_x1", net, "high")[0]
    res = W.analyse(d, W.at("dsl_buf_x1", net, "high", vec, float("nan")))
    r = one_fault(res, "dsl_buf_x1")
    got = {k for k, v in (("func", r.mismatches), ("swing", r.swing_fail), ("rails", r.rail_fail)) if v}
    assert check in got, r.line()


def test_band_table_missing_or_garbled(tmp_path):
    with pytest.raises(FsError, match="cannot read the band table"):
        sim.bands_for("dsl_buf_x1", tmp_path / "none.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("roles: {dsl_in: [\n")
    with pytest.raises(FsError, match="band table is not YAML"):
        sim.bands_for("dsl_buf_x1", bad)
    bad.write_text("- a list\n")
    with pytest.raises(FsError, match="neither 'cells' nor 'roles'"):
        sim.bands_for("dsl_buf_x1", bad)
    flipped = {"low": [0.20, -0.05], "high": [0.45, 1.05]}
    bad.write_text(yaml.safe_dump({"roles": {"dsl_in": {"true": flipped, "comp": flipped},
                                             "dsl_out": {"true": flipped, "comp": flipped}}}))
    with pytest.raises(FsError, match="no valid dsl_in true-leg low band"):
        sim.bands_for("dsl_buf_x1", bad)
