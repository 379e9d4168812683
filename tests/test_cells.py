"""The template's promises for every cell, checked on the drawn shapes."""
import subprocess
import sys

import gdstk
import pytest

from fractionswing import BUILD
from fractionswing.cells import registry
from fractionswing.cells.canvas import Canvas
from fractionswing.errors import FsError
from fractionswing.tech import laygo2_tech
from fractionswing.tech.sky130 import CELL_H, SITE_W, PIN_LAYERS

CELLS = registry.names()


def pins(c, net):
    return [r for n, layer, r in c.pins if n == net]


@pytest.mark.parametrize("name", CELLS)
def test_frame(name):
    c = registry.draw(name)
    assert c.width % SITE_W == 0
    mod = registry.get(name)
    assert mod.DESCRIPTION and set(mod.PINS) >= {"VPWR", "VGND", "VREF"}
    # body pins, unless the cell's own tap columns tie its wells to VPWR/VGND
    assert {"VPB", "VNB"} <= set(mod.PINS) or ("tap" in c.rects and not {"VPB", "VNB"} & set(mod.PINS))
    # VGND on both outer met1 rails, VPWR on the middle one, each 0.48 wide
    assert sorted((r[1], r[3]) for r in pins(c, "VGND")) == [(-240, 240), (CELL_H - 240, CELL_H + 240)]
    assert [(r[1], r[3]) for r in pins(c, "VPWR")] == [(CELL_H // 2 - 240, CELL_H // 2 + 240)]
    # VREF: one met2 track across the whole cell, clear of every rail (or its two
    # parts, left and right of the cut, on a cell with VREF_SPLIT)
    split = getattr(mod, "VREF_SPLIT", None)
    parts = [(layer, r) for net in (split or ("VREF",)) for n, layer, r in c.pins if n == net]
    assert len(parts) == (2 if split else 1)
    assert all(layer == "met2" for layer, _ in parts)
    assert parts[0][1][0] == 0 and parts[-1][1][2] == c.width
    assert len({(r[1], r[3]) for _, r in parts}) == 1
    for yc in (0, CELL_H // 2, CELL_H):
        assert all(r[3] < yc - 240 or r[1] > yc + 240 for _, r in parts)
    # signal pins on li1, each holding an hd li1 track point
    for net, direction in mod.PINS.items():
        if direction in ("input", "output") and net not in (split or ()):
            rects = [(layer, r) for n, layer, r in c.pins if n == net]
            assert rects, f"{name}: pin {net} not drawn"
            for layer, (x0, y0, x1, y1) in rects:
                assert layer == "li1"
                assert any(laygo2_tech.on_track("li1", x, y)
                           for x in range(x0, x1 + 1, 5) for y in range(y0, y1 + 1, 5))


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


@pytest.mark.parametrize("w,kind", [(420, "n"), (650, "n"), (1300, "p")])
def test_sizes_outside_the_template_are_refused(w, kind):
    c = Canvas("bad", 5)
    with pytest.raises(FsError):
        c.island(kind, 1, ["D", "G", "S"], {"w": w, "l": 150, "model": "m"})


def test_adjacent_pads_are_refused():
    c = Canvas("bad", 8)
    c.gate_pad("lo", 2, "A")
    with pytest.raises(FsError):
        c.gate_pad("lo", 3, "B")
    with pytest.raises(FsError):
        c.gate_pad("lo", 2, "C")


def test_unknown_cell_is_one_line_error():
    r = subprocess.run([sys.executable, "-m", "fractionswing.cli", "build", "no_such_cell"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "no_such_cell" in lines[0] and "dsl_buf_x1" in lines[0]
