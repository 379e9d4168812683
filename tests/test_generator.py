"""The netlist-driven generator (cells/generator.py) on the dense template: what it
refuses, the spacing check it routes by, and the promises its cells keep."""
import ast
import inspect
import shutil
import types
from pathlib import Path

import pytest

from cases import search_and2
from fractionswing.cells import generator as G
from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.tech import dense as D

# The searched cell of the exact-router and block tests: dsl_and2_x1's former block-search
# description, kept as a test case (tests/cases/search_and2.py) with its plan as committed
# then (tests/cases/plans/search_and2.json); the library's dsl_and2_x1 is drawn from a
# stacked-row plan now and is no longer searched.
AND2 = "search_and2"
CASE_PLANS = Path(__file__).parent / "cases" / "plans"

# the cells the search draws (a netlist and rows; the planned ones: tests/test_stacked.py)
DENSE = [n for n in registry.names() if hasattr(registry.get(n), "DEVICES")
         and not hasattr(registry.get(n), "PLAN")]


def test_some_cells_are_generated():
    assert "ls_c2d_x1" in DENSE


@pytest.mark.parametrize("name", DENSE)
def test_cell_module_has_no_coordinates(name):
    """A dense cell module is a netlist and a device order: no number in it at all."""
    tree = ast.parse(inspect.getsource(registry.get(name)))
    nums = [n.value for n in ast.walk(tree) if isinstance(n, ast.Constant)
            and isinstance(n.value, (int, float)) and not isinstance(n.value, bool)]
    assert not nums, f"{name}: numbers {nums}"


@pytest.mark.parametrize("name", DENSE)
def test_devices_drawn_as_described(name):
    """One drawn finger per finger of the netlist, on the netlist's gate and
    source/drain nets."""
    mod = registry.get(name)
    sz = registry.sizes()
    c = registry.draw(name)
    assert len(c.devices) == sum(sz[key]["nf"] for *_, key in mod.DEVICES.values())
    for x in c.devices:
        kind, d, g, s, key = mod.DEVICES[x.name]
        assert (x.kind, x.g, {x.d, x.s}, x.w, x.l) == (kind, g, {d, s}, sz[key]["w"], sz[key]["l"])


@pytest.mark.parametrize("name", DENSE)
def test_routes_keep_their_spacing(name):
    """Every routed shape clears every other net's shapes by the layer's spacing."""
    mod = registry.get(name)
    g = G.Generator(name, mod, registry.sizes())
    _routes_clear(g, registry.draw(name).plan)


def _routes_clear(g, plan, **kw):
    """Routes the plan (with its committed routing, if the exact search made it) and
    checks every route against the base and the routes before it; returns them."""
    s, terms, _, _ = g.base(plan)
    _, given = G.remembered(g.name, g.mod, registry.sizes())
    routes = g.route(plan, s, terms, given=given, **kw)
    assert routes is not None
    items = list(s.items)
    for r in routes:
        assert not G.conflicts(r.items, items)
        items += r.items
    return routes


def _case_plans(monkeypatch, tmp_path):
    """generator.PLANS on a copy of tests/cases/plans: the test case's plan is found
    there, and a search that writes a plan writes it to the copy."""
    shutil.copytree(CASE_PLANS, tmp_path / "plans")
    monkeypatch.setattr(G, "PLANS", tmp_path / "plans")


def _and2():
    """The test case search_and2 and its committed plan (tests/cases/plans)."""
    sz = registry.sizes()
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(G, "PLANS", CASE_PLANS)
        plan = G.remembered(AND2, search_and2, sz)[0]
    assert plan is not None, f"{CASE_PLANS / AND2}.json: missing, or its key is not today's"
    return G.Generator(AND2, search_and2, sz), plan


def test_exact_router_routes_a_cell_alone():
    """With no depth-first budget the exact search (CP-SAT) routes the plan of the test
    case search_and2 (dsl_and2_x1's former search description) on its own: one route
    per net, every route at its spacing."""
    g, plan = _and2()
    s, terms, _, _ = g.base(plan)
    routes = g.route(plan, s, terms, budget=0)
    assert routes is not None and g.choice is not None
    assert len(routes) == len({n for n, *_ in terms}) == len(g.choice)
    items = list(s.items)
    for r in routes:
        assert not G.conflicts(r.items, items)
        items += r.items


def test_exact_router_says_when_nothing_routes(monkeypatch):
    """Damage: with the met1 track T1 as the only trunk, search_and2 cannot route; the
    exact search says so (None) instead of returning crossing wires."""
    monkeypatch.setattr(D, "TRUNKS", {"T1": D.TRUNKS["T1"]})
    g, plan = _and2()
    s, terms, _, _ = g.base(plan)
    assert g.route(plan, s, terms, budget=0) is None


def test_exact_router_needs_its_clash_constraints(monkeypatch):
    """Damage: without the pairwise clashes (generator.clashes) the model is satisfied
    by routes that come too close, and the spacing check sees it."""
    monkeypatch.setattr(G, "clashes", lambda parts: (list(parts), set()))
    g, plan = _and2()
    s, terms, _, _ = g.base(plan)
    routes = g.route(plan, s, terms, budget=0)
    assert routes is not None
    items = list(s.items)
    hit = False
    for r in routes:
        hit |= G.conflicts(r.items, items)
        items += r.items
    assert hit


def test_conflict_check_catches_a_spacing_cut():
    a = [("li1", (0, 0, 170, 500), "a")]
    assert G.conflicts([("li1", (340, 0, 510, 500), "b")], a) is False
    assert G.conflicts([("li1", (335, 0, 505, 500), "b")], a) is True       # 0.165 < 0.17
    assert G.conflicts([("li1", (335, 0, 505, 500), "a")], a) is False      # one net
    assert G.conflicts([("met1", (335, 0, 505, 500), "b")], a) is False     # other layer
    assert G.conflicts([("poly", (0, 700, 150, 900), "b")],
                       [("poly", (0, 0, 150, 500), "a")]) is True           # 0.20 < 0.21


def test_pads_two_columns_apart():
    assert G.pads_apart([("lo", 2, "A"), ("lo", 4, "B"), ("hi", 3, "C")])
    assert not G.pads_apart([("lo", 2, "A"), ("lo", 3, "B")])
    assert not G.pads_apart([("lo", 2, "A"), ("lo", 3, "A")])   # one net: still a poly gap


def _mod(**kw):
    base = dict(PINS={"A": "input"}, DEVICES={"M1": ("n", "X", "A", "VGND", "tree_n")},
                ROWS={"lo": ["M1"]})
    base.update(kw)
    return types.SimpleNamespace(**base)


@pytest.mark.parametrize("mod,msg", [
    (_mod(ROWS={"lo": []}), "every device"),
    (_mod(DEVICES={"M1": ("n", "X", "VREF", "VGND", "casc_n")}, ROWS={"hi": ["M1"]}), "VREF"),
    (_mod(DEVICES={"M1": ("p", "X", "A", "VPWR", "tree_n")}, ROWS={"p": ["M1"]}), "model"),
    (_mod(ROWS={"p": ["M1"]}), "row"),
])
def test_bad_descriptions_are_refused(mod, msg):
    with pytest.raises(FsError, match=msg):
        G.generate("bad", mod, registry.sizes())


def test_width_outside_template_is_refused():
    sz = registry.sizes()
    sz["tree_n"] = {**sz["tree_n"], "w": 420}
    with pytest.raises(FsError, match="W 420"):
        G.Generator("bad", _mod(), sz)


def _gates(steps):
    """Gates of one island at the given column steps (1: 0.46 pitch, 2: own column)."""
    out, c2 = [], 0
    for st in steps:
        out.append((c2 + st, None))
        c2 += 2 * st
    return out


def test_pads_fit_their_band():
    """Two dense gates fit (pads on the outer columns), three do not; spread gates do."""
    assert G.pads_fit(_gates([1, 1]))
    assert not G.pads_fit(_gates([1, 1, 1]))
    assert G.pads_fit(_gates([2, 2, 2, 2, 2, 2]))


def test_a_long_nmos_row_is_offered_spread():
    """Six series-shared NMOS in one diffusion: dense, the row cannot hold its pads and
    the search skips it; spread (every gate on a column of its own), it is offered."""
    devs = {f"M{i}": ("n", f"n{i}", f"g{i}", f"n{i + 1}", "tree_n") for i in range(6)}
    g = G.Generator("t", _mod(PINS={}, DEVICES=devs, ROWS={"hi": list(devs)}), registry.sizes())
    one = [i for i, v in enumerate(g.variants["hi"]) if len(v[1]) == 1]   # one island
    steps = {i: {G.gate_step(x) for _, x in g.variants["hi"][i][0][1]} for i in one}
    dense = [i for i in one if steps[i] == {1}]
    spread = [i for i in one if steps[i] == {2}]
    assert dense and all(("hi", i) in g.unfit for i in dense)
    assert spread and all(("hi", i) not in g.unfit for i in spread)


# ---- block mode (BLOCKS: load stages and trees side by side) -------------------------

def _case_plan_file():
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(G, "PLANS", CASE_PLANS)
        return G._cache_file(AND2, search_and2, registry.sizes())[0]


# the library's block cells with a committed plan, and the test case search_and2 with its
BLOCKED = [n for n in registry.described()
           if getattr(registry.get(n), "BLOCKS", None) and G._cache_file(
               n, registry.get(n), registry.sizes())[0].is_file()] + (
    [AND2] if _case_plan_file().is_file() else [])


def test_some_cells_are_placed_in_blocks():
    assert "dsl_mux2_x1" in BLOCKED and AND2 in BLOCKED


@pytest.mark.parametrize("name", BLOCKED)
def test_block_cell_draws_from_its_committed_plan(name, monkeypatch, tmp_path):
    """The committed plan places and routes with no search, every device as described,
    each block's devices within its own columns, routes at their spacing (the test
    case search_and2: its plan in tests/cases/plans)."""
    def no_search(self):
        raise AssertionError("searched: the committed plan did not route")
        yield
    monkeypatch.setattr(G.Generator, "block_plans", no_search)
    if name == AND2:
        _case_plans(monkeypatch, tmp_path)
    mod, sz = search_and2 if name == AND2 else registry.get(name), registry.sizes()
    c = G.generate(name, mod, sz)
    assert len(c.devices) == sum(sz[key]["nf"] for *_, key in mod.DEVICES.values())
    for x in c.devices:
        kind, d, g, s, key = mod.DEVICES[x.name]
        assert (x.kind, x.g, {x.d, x.s}) == (kind, g, {d, s})
    g = G.Generator(name, mod, sz)
    g.base(c.plan)
    x0 = 0
    blocks = iter(mod.BLOCKS)
    for w, what, _, *at in c.plan.blocks:
        if at:
            x0 = at[0]
        if what == G.TAP:               # a tap column: no device of the cell
            x0 += w - 1
            continue
        blk = next(blocks)
        mine = {d for r in blk.values() for d in r}
        for r in ("lo", "p", "hi"):
            cols = [c2 / 2 for c2, gt in g.rows[r][1] if gt.dev in mine]
            assert all(x0 < k < x0 + w - 1 for k in cols), (name, r, cols, x0, w)
        x0 += w - 1
    assert x0 + 1 == c.plan.width
    _routes_clear(g, c.plan)


def test_blocks_must_place_every_device():
    devs = {"M1": ("n", "X", "A", "VGND", "tree_n"), "M2": ("n", "Y", "A", "VGND", "tree_n")}
    mod = _mod(DEVICES=devs, ROWS={"hi": ["M1", "M2"]}, BLOCKS=[{"hi": ["M1"]}])
    with pytest.raises(FsError, match="every device"):
        G.Generator("bad", mod, registry.sizes())


def test_block_search_keeps_pads_off_signal_columns():
    """A pad of another net on an NMOS source/drain column would leave that
    source/drain no way into its channel: with the block search's `forbid`, no pad of
    the and2 tree (the test case search_and2) lands there; without it, the dense tree
    row puts pads there."""
    g = G.Generator(AND2, search_and2, registry.sizes())
    sub = g.subs[1]                             # the tree block
    seen = {True: 0, False: 0}
    for i in range(len(sub.variants["hi"])):
        sub.use({"lo": 0, "p": 0, "hi": i})
        o = {"lo": 0, "p": 0, "hi": 1}
        w = sub.rows["hi"][2] + 2
        forbid = {(r, k + o[r]): n for r in ("lo", "hi") for k, n in sub.rows[r][0]
                  if n not in G.RAILS}
        nets = sub.pad_gate_nets()
        for use in (True, False):
            for p in sub._pad_beam(w, o, forbid if use else None):
                seen[use] += sum(forbid.get((b, k), nets[key]) != nets[key]
                                 for key, (k, b) in p.pads.items())
    assert seen[True] == 0 and seen[False] > 0


# ---- the exact router's work is a count (issue 31) -------------------------------------

def _and2_exact(limit):
    g, plan = _and2()
    s, terms, _, _ = g.base(plan)
    nets = sorted({n for n, *_ in terms})
    parts = {}
    opts = {n: g.net_options(n, terms, plan, parts) for n in nets}
    return G.route_exact(s, opts, parts, limit=limit)


def test_exact_router_is_bounded_by_conflicts_and_repeats():
    """One seeded CP-SAT worker with a conflict limit: the plan of the test case
    search_and2 finds its first routing after 45 conflicts (it routes within 46, not
    within 45), so within 100 it routes, to the same pick every time; within 10 it does
    not (the placement counts as unrouted: None), whatever the machine's speed.
    (test_exact_router_routes_a_cell_alone: within ROUTE_CONFLICTS.)"""
    pick = _and2_exact(100)
    assert pick is not None and _and2_exact(100) == pick
    assert _and2_exact(10) is None
