"""Well-tap columns of the block-mode generator (issue 11): the latch-up distance comes
from the kit's rule deck, cells that need taps get them, cells that do not stay as they
were, and an abutment array of a tapped cell is clean in Magic's LU.2/LU.3 only because
of its own taps (damage: the same cell drawn without them fails)."""
import os
import re
import shutil
from pathlib import Path

import pytest

from cases import search_and2
from fractionswing.cells import generator as G
from fractionswing.cells import registry
from fractionswing.flows import arrays, build, drc
from fractionswing.tech import dense as D
from fractionswing.tech.sky130 import RULE

TAPPED = "dsl_mux2_x1"          # 16 um without taps: two abutted exceed the distance
# narrow enough to rely on the taps beside it: the test case search_and2 (dsl_and2_x1's
# former block-search description, 27 columns, its plan in tests/cases/plans)
UNTAPPED = "search_and2"


def test_latchup_distance_is_the_kits():
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech"
    text = tech.read_text()
    got = {r: float(v) for v, r in re.findall(r"must be < ([\d.]+)um \((LU\.[23])\)", text)}
    assert got == {"LU.2": RULE["lu.tap_dist"] / 1000, "LU.3": RULE["lu.tap_dist"] / 1000}
    assert D.TAP_REACH < RULE["lu.tap_dist"]


def _plan(name):
    mod, sz = search_and2 if name == UNTAPPED else registry.get(name), registry.sizes()
    c = G.generate(name, mod, sz)
    g = G.Generator(name, mod, sz)
    g.base(c.plan)
    return c, g


def test_tapped_cell_has_its_taps_where_needed():
    c, g = _plan(TAPPED)
    assert g.tapcols, "the wide cell got no tap column"
    assert G.taps_reach(g.islands, c.plan.width, g.tapcols)
    # without them its diffusions are out of reach of the taps beside it
    assert not G.taps_reach(g.islands, c.plan.width, [])
    taps = c.rects["tap"]
    assert len(taps) == 3 * len(g.tapcols)          # two p-taps and one n-tap each
    # implants swapped, never overlapping
    for a in c.rects["nsdm"]:
        for b in c.rects["psdm"]:
            assert min(a[2], b[2]) <= max(a[0], b[0]) or min(a[3], b[3]) <= max(a[1], b[1])


def test_narrow_cell_gets_no_tap(monkeypatch, tmp_path):
    # the test case's plan from a copy of tests/cases/plans (a search writes to the copy)
    shutil.copytree(Path(__file__).parent / "cases" / "plans", tmp_path / "plans")
    monkeypatch.setattr(G, "PLANS", tmp_path / "plans")
    c, g = _plan(UNTAPPED)
    assert g.tapcols == [] and "tap" not in c.rects
    assert G.taps_reach(g.islands, c.plan.width, [])


def test_reach_fails_beyond_the_distance():
    """Damage: a diffusion one column beyond TAP_REACH from the only tap."""
    far = D.TAP_REACH // 460 + 2
    islands = {"lo": [(far, far)], "p": [], "hi": []}
    assert G.taps_reach(islands, far + 4, [1]) is False
    assert G.taps_reach({"lo": [(3, 3)], "p": [], "hi": []}, far + 4, [1]) is True


@pytest.mark.slow
def test_abutted_tapped_cells_pass_latchup_and_fail_without_taps(tmp_path, monkeypatch):
    """Two copies of the tapped cell abutted (each also mirrored) between kit taps:
    Magic finds no LU error; drawn without its tap columns, LU.2 fires."""
    mod, sz = registry.get(TAPPED), registry.sizes()
    good = build.write_gds(G.generate(TAPPED, mod, sz), tmp_path / "good" / f"{TAPPED}.gds")
    good = tmp_path / "good" / f"{TAPPED}.gds"
    monkeypatch.setattr(G, "draw_tap", lambda s, k: None)
    monkeypatch.setattr(G, "_tap_frame", lambda c, taps: None)
    build.write_gds(G.generate(TAPPED, mod, sz), tmp_path / "bad" / f"{TAPPED}.gds")
    bad = tmp_path / "bad" / f"{TAPPED}.gds"
    for gds, want in ((good, False), (bad, True)):
        outs = arrays.abutment([TAPPED], gds.parent, gds={TAPPED: gds})
        rules = [r for g_, top in outs for r, _ in drc.magic_drc(g_, top, tmp_path)[1]]
        lu = [r for r in rules if "LU." in r]
        assert bool(lu) == want, (gds, sorted(set(rules)))
        if not want:
            assert rules == [], sorted(set(rules))
