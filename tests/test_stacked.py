"""Stacked rows (issue 22): the hand-written plans, the renderer's checks at their limits,
and the widths the issue asks for."""
import ast
import copy
import inspect
import re
import types

import pytest

from fractionswing import unmet
from fractionswing.cells import registry, stacked
from fractionswing.errors import FsError
from fractionswing.tech import stacked as S
from fractionswing.tech.sky130 import SITE_W

PLANNED = [n for n in registry.names() if hasattr(registry.get(n), "PLAN")]
# issue 22's targets, in sites (today's widths before it: 9 / 11 / 11), and issue 23's
# (dsl_and2_x1 27 sites and dsl_xor2_x1 21 before it)
TARGET_SITES = {"dsl_term": 6, "dsl_buf_x1": 7, "ls_d2c_x1": 8, "dsl_and2_x1": 10, "dsl_xor2_x1": 11}


def test_the_redrawn_cells_are_planned():
    assert set(TARGET_SITES) <= set(PLANNED)


def within_target(name, width_nm):
    return width_nm <= TARGET_SITES[name] * SITE_W


def listed_miss(name, width_nm, rows=None):
    """A width over its target passes only as the docs/unmet.md row that names the cell's
    width and states that very width as its measured figure (the field's first words)."""
    sites, rest = divmod(width_nm, SITE_W)
    return not rest and any(name in r["figure"] and "width" in r["figure"]
                            and re.match(rf"{sites} sites\b", r["measured"])
                            for r in (unmet.rows() if rows is None else rows))


@pytest.mark.parametrize("name", sorted(TARGET_SITES))
def test_width_meets_the_target(name):
    w = registry.draw(name).width
    assert within_target(name, w) or listed_miss(name, w)


def test_width_target_check_fails_one_site_over():
    assert within_target("dsl_term", 6 * SITE_W)
    assert not within_target("dsl_term", 7 * SITE_W)


def test_a_width_miss_passes_only_as_its_listed_row():
    """dsl_xor2_x1's listed width passes; one site wider or narrower (a width the row's
    text names elsewhere, "where 11 sites offer 38"), or with its row gone, fails."""
    w = registry.draw("dsl_xor2_x1").width
    rows = unmet.rows()
    assert not within_target("dsl_xor2_x1", w) and listed_miss("dsl_xor2_x1", w, rows)
    assert not listed_miss("dsl_xor2_x1", w + SITE_W, rows)
    assert not listed_miss("dsl_xor2_x1", w - SITE_W, rows)
    assert not listed_miss("dsl_xor2_x1", w + 5, rows)
    assert not listed_miss("dsl_xor2_x1", w, [r for r in rows if "dsl_xor2_x1" not in r["figure"]])


@pytest.mark.parametrize("name", PLANNED)
def test_numbers_only_in_the_plan_and_whole_grid_units(name):
    """A planned cell module is a netlist and a plan: every number in it sits in PLAN or
    in the plan's pieces (names starting with _) and is a whole grid unit (no nm)."""
    tree = ast.parse(inspect.getsource(registry.get(name)))
    inside, outside = [], []
    for node in tree.body:
        target = isinstance(node, ast.Assign) and [n.id for t in node.targets for n in ast.walk(t)
                                                   if isinstance(n, ast.Name)]
        target = target and all(t == "PLAN" or t.startswith("_") for t in target)
        nums = [n.value for n in ast.walk(node) if isinstance(n, ast.Constant)
                and isinstance(n.value, (int, float)) and not isinstance(n.value, bool)]
        (inside if target else outside).extend(nums)
    assert not outside, f"{name}: numbers outside PLAN: {outside}"
    assert all(isinstance(v, int) for v in inside), inside


@pytest.mark.parametrize("name", PLANNED)
def test_devices_drawn_as_described(name):
    mod, sz = registry.get(name), registry.sizes()
    c = registry.draw(name)
    assert len(c.devices) == sum(sz[key]["nf"] for *_, key in mod.DEVICES.values())
    for x in c.devices:
        kind, d, g, s, key = mod.DEVICES[x.name]
        assert (x.kind, x.g, {x.d, x.s}, x.w, x.l) == (kind, g, {d, s}, sz[key]["w"], sz[key]["l"])


# ---- the renderer's checks, each at its limit ----------------------------------------

def _plan(name="dsl_buf_x1", **edit):
    mod = registry.get(name)
    m = types.SimpleNamespace(DEVICES=dict(mod.DEVICES), PINS=dict(mod.PINS),
                              PLAN=copy.deepcopy(mod.PLAN))
    for k, v in edit.items():
        setattr(m, k, v)
    return m


def _checked(extra):
    """dsl_buf_x1's plan with extra shapes (layer, rect, net, kind) added before the
    check: passes (True) or is refused naming its spacing (False)."""
    p = stacked.Plan("dsl_buf_x1", _plan(), registry.sizes())
    p.join_npc()
    p.items.extend(extra)
    try:
        p.check()
        return True
    except FsError as e:
        assert "spacing" in str(e)
        return False


def _qa_column():
    p = stacked.Plan("dsl_buf_x1", _plan(), registry.sizes())
    x = S.qx(8)
    return [r for la, r, n, k in p.items if la == "li1" and n == "qa" and r[0] == x - 85][0]


@pytest.mark.parametrize("layer, space", [("li1", 170), ("met1", 140), ("met2", 140), ("poly", 210)])
def test_spacing_to_another_net_at_the_limit(layer, space):
    """Another net's shape beside qa's li1 column (for li1; in free room of the lower
    channel for the others): rule + 5 nm passes, the rule alone fails."""
    if layer == "li1":
        r = _qa_column()
        y = (r[1] + 200, r[1] + 400)
        ok = (r[0] - S.SPACE["li1"] - 170, y[0], r[0] - S.SPACE["li1"], y[1])
        bad = (r[0] - space - 170, y[0], r[0] - space, y[1])
        assert _checked([(layer, ok, "zz", "wire")])
        assert not _checked([(layer, bad, "zz", "wire")])
        return
    # two shapes of two new nets in the empty top-left corner of the cell
    a = (200, 4200, 400, 4400)
    ok = (400 + space + 5, 4200, 700, 4400)
    bad = (400 + space, 4200, 700, 4400)
    assert _checked([(layer, a, "zz", "wire"), (layer, ok, "yy", "wire")])
    assert not _checked([(layer, a, "zz", "wire"), (layer, bad, "yy", "wire")])


def test_notch_of_one_net_fails_unless_filled():
    a = (200, 4200, 400, 4400)
    b = (400 + 100, 4200, 700, 4400)
    assert not _checked([("met1", a, "zz", "wire"), ("met1", b, "zz", "wire")])
    fill = (350, 4200, 550, 4400)
    assert _checked([("met1", a, "zz", "wire"), ("met1", b, "zz", "wire"), ("met1", fill, "zz", "wire")])


@pytest.mark.parametrize("axis", ["x", "y"])
def test_notch_at_the_limit(axis):
    """Two met1 shapes of one net side by side, in x or in y: a gap of the spacing
    (S.SPACE, rule + MARGIN) passes, one 5 nm step less is a notch; touching passes."""
    s = S.SPACE["met1"]
    a = (200, 4200, 400, 4400)

    def beside(gap):
        return (400 + gap, 4200, 700, 4400) if axis == "x" else (200, 4400 + gap, 400, 4700)
    for gap, ok in ((s, True), (s - 5, False), (0, True)):
        assert _checked([("met1", a, "zz", "wire"), ("met1", beside(gap), "zz", "wire")]) is ok, gap


def _diff(row="p"):
    p = stacked.Plan("dsl_buf_x1", _plan(), registry.sizes())
    return [d for r, d in p.diffs if r == row][-1]


def test_poly_to_diffusion_at_the_limit():
    d = _diff()                                  # the PMOS band
    ok = (d[2] + 80, d[1], d[2] + 230, d[1] + 200)
    bad = (d[2] + 75, d[1], d[2] + 225, d[1] + 200)
    assert _checked([("poly", ok, "zz", "pad")])
    assert not _checked([("poly", bad, "zz", "pad")])


@pytest.mark.parametrize("row, limit", [("p", 240), ("lo", 195)])
def test_pad_licon_to_diffusion_at_the_limit(row, limit):
    """licon.14 (0.19) to N diffusion, licon.9 + psdm.5a (0.235) to P diffusion, each
    5 nm over."""
    d = _diff(row)
    p = stacked.Plan("dsl_buf_x1", _plan(), registry.sizes())
    base = list(p.pad_licons)
    for gap, ok in ((limit, True), (limit - 5, False)):
        p.pad_licons = base + [((d[2] + gap, d[1], d[2] + gap + 170, d[1] + 170), "zz")]
        if ok:
            p.check()
        else:
            with pytest.raises(FsError, match="pad licon"):
                p.check()


def test_diffusion_spacing_at_the_limit():
    p = stacked.Plan("dsl_buf_x1", _plan(), registry.sizes())
    d = [d for r, d in p.diffs if r == "lo"][-1]
    base = list(p.diffs)
    p.diffs = base + [("lo", (d[2] + 270, d[1], d[2] + 300, d[3]))]
    p.check()
    p.diffs = base + [("lo", (d[2] + 265, d[1], d[2] + 300, d[3]))]
    with pytest.raises(FsError, match="diffusions"):
        p.check()


@pytest.mark.parametrize("side", ["left", "right"])
def test_edge_clearance_at_the_limit(side):
    w = 7 * SITE_W
    at = (lambda e: (e, 3800, e + 170, 4000)) if side == "left" else \
        (lambda e: (w - e - 170, 3800, w - e, 4000))
    assert _checked([("li1", at(90), "zz", "wire")])
    assert not _checked([("li1", at(85), "zz", "wire")])


# ---- the devices against the netlist ---------------------------------------------------

def test_source_drain_nets_must_match_the_netlist():
    m = _plan()
    m.PLAN["rows"]["lo"][0] = [(8, "A"), "MCA", (14, "qa_n")]
    with pytest.raises(FsError, match="MCA between A and qa_n"):
        stacked.render("bad", m, registry.sizes())


def test_every_finger_drawn():
    m = _plan()
    m.PLAN["rows"]["p"][0] = m.PLAN["rows"]["p"][0][:-2]       # MPAN loses a finger
    with pytest.raises(FsError, match="MPAN: the plan draws 1 finger"):
        stacked.render("bad", m, registry.sizes())


def test_contacted_pitch_at_the_limit():
    """The cascode's L 0.30 needs sources/drains 0.59 apart: five quarter sites (0.575)
    are refused, six (0.69) drawn."""
    assert S.contact_pitch(300) == 590
    m = _plan()
    m.PLAN["rows"]["lo"][0] = [(8, "qa"), "MCA", (13, "A")]
    with pytest.raises(FsError, match="MCA: sources/drains 575 nm apart"):
        stacked.Plan("bad", m, registry.sizes())
    m.PLAN["rows"]["lo"][0] = [(8, "qa"), "MCA", (14, "A")]
    stacked.Plan("ok", m, registry.sizes())


@pytest.mark.parametrize("item, msg", [
    (("li1", "qa", [(8, "lo:nowhere"), (8, "p")]), "unknown level"),
    (("li1", "qa", [(8, "lo:n"), (9, "p")]), "not Manhattan"),
    (("pad", "qa", 8, "lo:c", "x"), "'v' or 'h'"),
    (("wire", "qa"), "unknown plan item"),
    (("li1", "qa", [(8, "lo:n")]), "two points"),
])
def test_bad_plan_items_are_refused(item, msg):
    m = _plan()
    m.PLAN["wires"].append(item)
    with pytest.raises(FsError, match=msg):
        stacked.Plan("bad", m, registry.sizes())


def test_gate_off_the_5nm_grid_is_refused():
    """Seven quarter sites (0.805 um) between the cascode's source and drain would put its
    gate's centre on a half nanometre."""
    m = _plan()
    m.PLAN["rows"]["lo"][0] = [(8, "qa"), "MCA", (15, "A")]
    with pytest.raises(FsError, match="MCA: gate between 920 and 1725 off the 5 nm grid"):
        stacked.Plan("bad", m, registry.sizes())


def test_rail_net_in_the_wrong_row_is_refused():
    m = _plan()
    m.PLAN["rows"]["lo"][0] = [(8, "VPWR"), "MCA", (14, "A")]
    with pytest.raises(FsError, match="lo row: a source/drain on VPWR has no rail there"):
        stacked.Plan("bad", m, registry.sizes())


def test_one_threshold_per_pmos_island():
    """ls_d2c_x1's standard-Vt MPI in the island of the hvt loads is refused (hvtp could
    not cover the one without the other)."""
    m = _plan("ls_d2c_x1")
    p = m.PLAN["rows"]["p"]
    m.PLAN["rows"]["p"] = [p[0] + ["MPI", (24, "X")]]
    with pytest.raises(FsError, match="one threshold per island"):
        stacked.Plan("bad", m, registry.sizes())


@pytest.mark.parametrize("w", [585, 595, 650])
def test_nmos_width_off_the_rows_is_refused(w):
    """The stacked rows hold 0.59 um NMOS fingers only: a tree finger one 5 nm step
    narrower or wider (or 0.65 um) is refused; at 0.59 um the plan is drawn."""
    assert registry.sizes()["tree_n"]["w"] == 590
    stacked.Plan("ok", _plan(), registry.sizes())
    sz = copy.deepcopy(registry.sizes())
    sz["tree_n"]["w"] = w
    with pytest.raises(FsError, match=f"NMOS width {w} nm"):
        stacked.Plan("bad", _plan(), sz)


def test_nmos_widths_the_rows_hold():
    """A tree finger of 0.65 um: refused alone (the rows hold 0.59) and beside a 0.59 um
    cascode in one island."""
    sz = copy.deepcopy(registry.sizes())
    sz["tree_n"]["w"] = 650
    with pytest.raises(FsError, match="NMOS width 650 nm"):
        stacked.Plan("bad", _plan(), sz)
    m = _plan()
    m.PLAN["rows"]["lo"] = [[(21, "VGND"), "MTXN", (25, "X_N"), "MCA", (31, "qa")]]
    with pytest.raises(FsError, match="fingers of different widths"):
        stacked.Plan("bad", m, sz)


def test_nmos_in_the_pmos_row_is_refused():
    m = _plan()
    m.PLAN["rows"]["p"].append([(26, "VGND"), "MTX", (30, "X")])
    with pytest.raises(FsError, match=r"MTX \(nMOS\) in row p"):
        stacked.Plan("bad", m, registry.sizes())


def test_x_in_nm_is_refused():
    m = _plan()
    m.PLAN["wires"].append(("li1", "qa", [(8.5, "lo:n"), (8.5, "p")]))
    with pytest.raises(FsError, match="not a whole number of quarter sites"):
        stacked.Plan("bad", m, registry.sizes())
