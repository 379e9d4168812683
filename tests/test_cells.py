"""The template's promises for every cell, checked on the drawn shapes."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import pytest

from fractionswing import BUILD, ROOT, unmet
from fractionswing.cells import registry
from fractionswing.cells.canvas import Canvas
from fractionswing.errors import FsError
from fractionswing.tech import laygo2_tech
from fractionswing.tech.sky130 import CELL_H, SITE_W, PIN_LAYERS

CELLS = registry.names()


def pins(c, net):
    return [r for n, layer, r in c.pins if n == net]


RAIL_HW = 240       # half the 0.48 um width of the VGND/VPWR met1 rails


def on_sites(width: int) -> bool:
    return width % SITE_W == 0


def clear_of_rails(r: tuple) -> bool:
    """A shape (x0, y0, x1, y1 nm) clear of the three rails (centres 0, CELL_H / 2, CELL_H):
    wholly above or below each, not touching it."""
    return all(r[3] < yc - RAIL_HW or r[1] > yc + RAIL_HW for yc in (0, CELL_H // 2, CELL_H))


def holds_track_point(r: tuple) -> bool:
    """An li1 rectangle that holds a point of the hd li1 routing grid (5 nm steps)."""
    x0, y0, x1, y1 = r
    return any(laygo2_tech.on_track("li1", x, y)
               for x in range(x0, x1 + 1, 5) for y in range(y0, y1 + 1, 5))


@pytest.mark.parametrize("name", CELLS)
def test_frame(name):
    c = registry.draw(name)
    assert on_sites(c.width)
    mod = registry.get(name)
    assert mod.DESCRIPTION and set(mod.PINS) >= {"VPWR", "VGND", "VREF"}
    # body pins, unless the cell's own tap columns tie its wells to VPWR/VGND
    assert {"VPB", "VNB"} <= set(mod.PINS) or ("tap" in c.rects and not {"VPB", "VNB"} & set(mod.PINS))
    # VGND on both outer met1 rails, VPWR on the middle one, each 0.48 wide
    assert sorted((r[1], r[3]) for r in pins(c, "VGND")) == [(-RAIL_HW, RAIL_HW),
                                                             (CELL_H - RAIL_HW, CELL_H + RAIL_HW)]
    assert [(r[1], r[3]) for r in pins(c, "VPWR")] == [(CELL_H // 2 - RAIL_HW, CELL_H // 2 + RAIL_HW)]
    # VREF: one met2 track across the whole cell, clear of every rail (or its two
    # parts, left and right of the cut, on a cell with VREF_SPLIT)
    split = getattr(mod, "VREF_SPLIT", None)
    parts = [(layer, r) for net in (split or ("VREF",)) for n, layer, r in c.pins if n == net]
    assert len(parts) == (2 if split else 1)
    assert all(layer == "met2" for layer, _ in parts)
    assert parts[0][1][0] == 0 and parts[-1][1][2] == c.width
    assert len({(r[1], r[3]) for _, r in parts}) == 1
    assert all(clear_of_rails(r) for _, r in parts)
    # signal pins on li1, each holding an hd li1 track point
    for net, direction in mod.PINS.items():
        if direction in ("input", "output") and net not in (split or ()):
            rects = [(layer, r) for n, layer, r in c.pins if n == net]
            assert rects, f"{name}: pin {net} not drawn"
            for layer, r in rects:
                assert layer == "li1" and holds_track_point(r), (net, r)


def test_site_multiple_at_the_limit():
    """A width of whole sites passes; one 5 nm grid step more or less fails."""
    assert on_sites(7 * SITE_W)
    assert not on_sites(7 * SITE_W + 5) and not on_sites(7 * SITE_W - 5)


@pytest.mark.parametrize("yc", [0, CELL_H // 2, CELL_H])
def test_rail_clearance_at_the_limit(yc):
    """A 0.14 um VREF-like track beside each rail: one grid step (5 nm) clear passes,
    touching the rail's edge fails, above the rail and below it."""
    def track(y0):
        return (0, y0, 1000, y0 + 140)
    above, below = yc + RAIL_HW, yc - RAIL_HW - 140
    if yc < CELL_H:
        assert clear_of_rails(track(above + 5)) and not clear_of_rails(track(above))
    if yc > 0:
        assert clear_of_rails(track(below - 5)) and not clear_of_rails(track(below))


def test_track_point_at_the_limit():
    """li1 tracks at x 0.23 + 0.46 k, y 0.17 + 0.34 k um: a pin reaching a track point
    by its edge passes; 5 nm short of it on either side, in x or in y, fails."""
    assert holds_track_point((230, 170, 400, 340))
    assert holds_track_point((235, 175, 690, 510))
    assert not holds_track_point((235, 175, 685, 510))       # between x 230 and 690
    assert not holds_track_point((230, 175, 400, 505))       # between y 170 and 510
    assert not holds_track_point((235, 170, 685, 340))
    assert holds_track_point((235, 170, 690, 340))


@pytest.mark.parametrize("name", CELLS)
def test_gds_matches_description(name):
    """The built GDS holds exactly the generator's shapes (build is not stale)."""
    lib = gdstk.read_gds(str(BUILD / "gds" / f"{name}.gds"))
    (cell,) = [x for x in lib.cells if x.name == name]
    c = registry.draw(name)
    assert len(cell.polygons) == sum(len(v) for v in c.rects.values()) + \
        sum(1 for _, layer, _ in c.pins if layer in PIN_LAYERS)
    assert (BUILD / "mag" / f"{name}.mag").exists()


def test_laygo2_template_draws_the_same_device():
    sz = {"w": 590, "l": 150, "model": "sky130_fd_pr__nfet_01v8"}
    inst = laygo2_tech.templates()["nmos"].generate(name="I0", params={"seq": ["D", "G", "S"], **sz})
    c = Canvas("ref", 5)
    c.island("n", 1, ["D", "G", "S"], sz)
    got = sorted((r.layer[0], tuple(r.xy.flatten())) for r in inst.native_elements.values())
    want = sorted((layer, r) for layer, rs in c.rects.items() for r in rs)
    assert got == want and len(got) > 10


def test_placement_grid_is_our_site():
    pg = laygo2_tech.placement_grid()
    assert list(pg.mn([SITE_W * 3, CELL_H])) == [3, 1]


# the template's finger sizes: NMOS W 590 only, PMOS W 590..1200, L 150..600 (nm); one
# 5 nm grid step outside each end is refused, the ends themselves are drawn
SIZE_LIMITS = [("n", 585, 150, "NMOS finger W 585"), ("n", 595, 150, "NMOS finger W 595"),
               ("n", 420, 150, "NMOS finger W 420"), ("p", 585, 150, "PMOS finger W 585"),
               ("p", 1205, 150, "PMOS finger W 1205"), ("p", 1300, 150, "PMOS finger W 1300"),
               ("n", 590, 145, "L 145"), ("n", 590, 605, "L 605"), ("p", 590, 145, "L 145"),
               ("p", 1200, 605, "L 605")]


@pytest.mark.parametrize("kind, w, l, says", SIZE_LIMITS)
def test_sizes_outside_the_template_are_refused(kind, w, l, says):
    c = Canvas("bad", 5)
    with pytest.raises(FsError, match=f"{says} nm outside"):
        c.island(kind, 1, ["D", "G", "S"], {"w": w, "l": l, "model": "m"})


@pytest.mark.parametrize("kind, w, l", [("n", 590, 150), ("n", 590, 600), ("p", 590, 150),
                                        ("p", 1200, 150), ("p", 1200, 600)])
def test_sizes_at_the_template_ends_are_drawn(kind, w, l):
    c = Canvas("ok", 5)
    c.island(kind, 1, ["D", "G", "S"], {"w": w, "l": l, "model": "m"})
    assert [(d.w, d.l) for d in c.devices] == [(w, l)]


def test_adjacent_pads_are_refused():
    """Pads one column apart (either side) or two nets on one pad are refused; two
    columns apart, the same net again, or the other half's row are drawn."""
    c = Canvas("bad", 8)
    c.gate_pad("lo", 2, "A")
    with pytest.raises(FsError, match="pads at columns 3 and 2 too close"):
        c.gate_pad("lo", 3, "B")
    with pytest.raises(FsError, match="pads at columns 1 and 2 too close"):
        c.gate_pad("lo", 1, "B")
    with pytest.raises(FsError, match="used by A and C"):
        c.gate_pad("lo", 2, "C")
    c.gate_pad("lo", 4, "B")
    c.gate_pad("lo", 2, "A")
    c.gate_pad("hi", 3, "C")
    assert c.pads == {("lo", 2): "A", ("lo", 4): "B", ("hi", 3): "C"}


def test_unknown_cell_is_one_line_error():
    r = subprocess.run([sys.executable, "-m", "fractionswing.cli", "build", "no_such_cell"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "no_such_cell" in lines[0] and "dsl_buf_x1" in lines[0]


# ---- `fractionswing build` / `cells` as the README promises (issue 31) ------------------

EXE = str(Path(sys.executable).with_name("fractionswing"))
# searched afresh, ls_c2d_x1 routes at placement 153 (about 6 s) and finds its committed
# plan again, so build/ keeps its layout (vref_sw routes sooner but on another plan)
CHEAP = "ls_c2d_x1"
PROGRESS = re.compile(r"^(\S+): placement (\d+) of (\d+) \((\d+) columns\) "
                      r"(routes|does not route) \[\d+ s\]$")


def fs(*args, env=None, cwd=None):
    return subprocess.run([EXE, *args], capture_output=True, text=True, cwd=cwd,
                          env={**os.environ, **(env or {})})


def test_cli_build_readme_line(tmp_path):
    """README: `fractionswing build dsl_xor2_x1` writes GDS, .mag, PNG, CDL and LEF under
    build/ (each new and non-empty) and nothing into the committed tree."""
    views = [BUILD / d / f"dsl_xor2_x1.{x}" for d, x in
             (("gds", "gds"), ("mag", "mag"), ("png", "png"), ("cdl", "cdl"), ("lef", "lef"))]
    tree = [ROOT / "lef" / "dsl_xor2_x1.lef", ROOT / "cdl" / "dsl_xor2_x1.cdl",
            ROOT / "verilog" / "dsl_xor2_x1.v"]
    before = {p: p.stat().st_mtime_ns for p in tree}
    t0 = time.time()
    r = fs("build", "dsl_xor2_x1", cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == ("dsl_xor2_x1: build/gds, build/mag, build/png, build/cdl, "
                                         "build/lef; Verilog model verilog/dsl_xor2_x1.v"), r.stdout
    for p in views:
        assert p.is_file() and p.stat().st_size > 0 and p.stat().st_mtime >= t0 - 1, p
    assert {p: p.stat().st_mtime_ns for p in tree} == before
    assert not any(tmp_path.iterdir())


def _unmet_row(name):
    word = re.compile(rf"(?<!\w){name}(?!\w)")
    return next(r for r in unmet.rows() if word.search(r["figure"]) or word.search(r["measured"]))


@pytest.mark.parametrize("cmd", [["build"], ["cells", "-j", "1"]])
def test_described_cell_without_plan_refused_at_once(cmd, tmp_path):
    """dsl_fa_x1 is described but has no committed plan: one line naming its docs/unmet.md
    row, exit 2, no search (no progress line; its first placement alone routes for
    minutes)."""
    row = _unmet_row("dsl_fa_x1")
    gds = BUILD / "gds" / "dsl_fa_x1.gds"
    r = fs(*cmd, "dsl_fa_x1", cwd=tmp_path)
    lines = r.stderr.splitlines()
    assert r.returncode == 2 and not r.stdout, r.stdout + r.stderr
    assert len(lines) == 1 and lines[0].startswith("error: dsl_fa_x1: cannot be drawn yet"), lines
    assert f'docs/unmet.md row "{row["figure"]}" (issue {row["issue"]})' in lines[0]
    assert not gds.exists()


def test_undrawn_names_the_row_or_its_absence(tmp_path, monkeypatch):
    """The refusal's two sides: a described cell with a committed plan (dsl_xor3_x1) is
    drawn; hide the plans and it is refused like dsl_fa_x1; with no unmet row naming
    the cell, the refusal says that instead."""
    from fractionswing.cells import generator as G
    from fractionswing.flows import build
    assert "dsl_xor3_x1" in registry.DESCRIBED_MODULES
    assert build.undrawn("dsl_xor3_x1") is None
    assert build.undrawn("dsl_buf_x1") is None          # in the library: searched, never refused
    monkeypatch.setattr(G, "PLANS", tmp_path)
    assert build.undrawn("dsl_buf_x1") is None
    with pytest.raises(FsError, match=r'dsl_xor3_x1: cannot be drawn yet .*docs/unmet.md row "'):
        build.undrawn("dsl_xor3_x1")
    rows = unmet.rows()
    monkeypatch.setattr(unmet, "rows", lambda *a: [r for r in rows if "dsl_xor3_x1" not in
                                                    r["figure"] + r["measured"]])
    with pytest.raises(FsError, match="no row of docs/unmet.md names it"):
        build.undrawn("dsl_xor3_x1")


def test_placement_count_at_its_limit():
    """At least one placement: 1 is a count, 0 (and a negative or a fraction) is not."""
    from fractionswing.flows import build
    assert build.placement_count("1") == 1 and build.placement_count(None) is None
    for bad in ("0", "-1", "1.5"):
        with pytest.raises(FsError, match="whole number of placements >= 1"):
            build.placement_count(bad)


def test_placements_must_be_a_count(tmp_path):
    for bad in ("0", "ten"):
        r = fs("build", "--placements", bad, CHEAP, cwd=tmp_path)
        assert r.returncode == 2 and r.stderr.splitlines() == [
            f"error: --placements takes a whole number of placements >= 1, not '{bad}'"], r.stderr


def _search(tmp_path, n):
    """`fractionswing build --placements n CHEAP` with its committed plan hidden: FS_PLANS
    names an empty folder (the search writes the plan it finds there)."""
    plans = tmp_path / "plans"
    plans.mkdir(exist_ok=True)
    r = fs("build", "--placements", str(n), CHEAP, env={"FS_PLANS": str(plans)}, cwd=tmp_path)
    lines = r.stderr.splitlines()
    got = [PROGRESS.match(ln) for ln in lines]
    return r, lines, got, plans


def test_search_without_plan_stops_at_its_count(tmp_path):
    """Too small a count: progress `placement k of 3` for k = 1..3, none routes, then one
    error line naming the cell and the count, exit 2, nothing written."""
    gds = BUILD / "gds" / f"{CHEAP}.gds"
    t = gds.stat().st_mtime_ns
    r, lines, got, plans = _search(tmp_path, 3)
    assert r.returncode == 2, r.stdout + r.stderr
    assert [(m[1], int(m[2]), int(m[3]), m[5]) for m in got[:-1]] == \
        [(CHEAP, k, 3, "does not route") for k in (1, 2, 3)], lines
    assert got[-1] is None and re.fullmatch(
        rf"error: {CHEAP}: no routed plan in 3 placements \(.+\)", lines[-1]), lines
    assert not any(plans.iterdir()) and gds.stat().st_mtime_ns == t


def test_search_without_plan_routes_with_enough(tmp_path):
    """A sufficient count: the search routes at placement K <= 200 (every one before it
    reported unrouted, counted 1..K) and finds the committed plan again, so build/ gets
    the same layout."""
    r, lines, got, plans = _search(tmp_path, 200)
    assert r.returncode == 0, r.stdout + r.stderr[-2000:]
    assert all(got) and [int(m[2]) for m in got] == list(range(1, len(got) + 1)), lines[-5:]
    assert {m[3] for m in got} == {"200"} and got[-1][5] == "routes"
    assert all(m[5] == "does not route" for m in got[:-1])
    committed = Path(registry.__file__).with_name("plans") / f"{CHEAP}.json"
    assert json.loads((plans / f"{CHEAP}.json").read_text()) == json.loads(committed.read_text())
