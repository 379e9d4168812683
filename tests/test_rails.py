"""Rails and tracks that join the neighbour (VPWR/VGND met1, VREF met2) are checked on
the drawn metal of a row of abutted copies, not on the pin shapes (issue 16), and the
committed LEF's rail ports span the cell. Damage: the issue's fault, a VREF met2 cut
0.56 um short of the right edge of dsl_xor2_x1 with the pin shape left full width and
the LEF regenerated from the damaged layout; a cut met1 rail; a cut pin shape too."""
import gdstk
import pytest

from fractionswing.flows import arrays, audit, lef, rails

from conftest import flat_copy, require, write_cell

SHORT = 0.56


def test_cell_rails_join(cell):
    require(cell)
    errs = rails.check(cell)
    assert not errs, "\n".join(errs)


def test_every_rail_net_has_a_band(cells):
    for c in cells:
        ld = arrays.load_cell(require(c), c)
        split = rails.split_of(c)
        found, errs = rails.bands(ld.top, ld.width, split)
        assert not errs, errs
        nets = sorted(n for n, *_ in found)
        # a cell that cuts the VREF track has its two parts checked by split_errors
        want = ["VGND", "VGND", "VPWR"] + ([] if split else ["VREF"])
        assert nets == want, (c, found)


def _cut(c: gdstk.Cell, layer: str, box, purposes=(rails.DRAWING,)):
    """Remove `box` from the cell's shapes on `layer` (the given purposes)."""
    n = rails.LAYER[layer]
    cutter = gdstk.rectangle(box[:2], box[2:])
    for dt in purposes:
        mine = [p for p in c.polygons if (p.layer, p.datatype) == (n, dt)]
        if not mine:
            continue
        c.remove(*mine)
        c.add(*gdstk.boolean(mine, cutter, "not", layer=n, datatype=dt))


def _band(cell, net):
    ld = arrays.load_cell(require(cell), cell)
    found, _ = rails.bands(ld.top, ld.width)
    return ld.width, [(y0, y1) for n, _, y0, y1 in found if n == net]


def _damaged(cell, layer, net, tmp_path, right=True, purposes=(rails.DRAWING,), band=0):
    w, bands = _band(cell, net)
    y0, y1 = bands[band]
    c = flat_copy(cell)
    x0, x1 = (w - SHORT, w + 1) if right else (-1, SHORT)
    _cut(c, layer, (x0, y0 - 0.001, x1, y1 + 0.001), purposes)
    return write_cell(c, tmp_path / f"{cell}.gds")


def test_damage_vref_short_of_right_edge(tmp_path):
    """The issue's fault: LEF regenerated from the damaged layout, pin shape full width."""
    cell = "dsl_xor2_x1"
    g = _damaged(cell, "met2", "VREF", tmp_path)
    lef_text = lef.macro(cell, g)
    errs = rails.check_gds(g, cell, lef_text)
    strip = [e for e in errs if "VREF met2 rail" in e and "not one net" in e]
    assert strip, errs
    assert "copy 1 right edge" in strip[0] or "copy 2 left edge" in strip[0], strip
    assert any("pin shape without drawn met2" in e for e in errs), errs
    assert any("LEF pin VREF" in e for e in errs), errs
    # the committed LEF would not show it; the drawn-metal strip check alone does
    only = rails.check_gds(g, cell)
    assert any("VREF met2 rail" in e for e in only), only


def test_damage_pin_shape_cut_too_is_caught(tmp_path):
    """Drawn metal and pin shape both cut: the band and strip checks still fail."""
    cell = "dsl_xor2_x1"
    g = _damaged(cell, "met2", "VREF", tmp_path, purposes=(rails.DRAWING, rails.PIN))
    errs = rails.check_gds(g, cell)
    assert any("VREF met2 pin shape spans" in e for e in errs), errs
    assert any("VREF met2 rail" in e and "not one net" in e for e in errs), errs


@pytest.mark.parametrize("net,band,right", [("VPWR", 0, False), ("VGND", 1, True)])
def test_damage_met1_rail_cut(net, band, right, tmp_path):
    cell = "dsl_buf_x1"
    g = _damaged(cell, "met1", net, tmp_path, right=right, band=band)
    errs = rails.check_gds(g, cell)
    assert any(f"{net} met1 rail" in e and "not one net" in e for e in errs), errs


def test_audit_main_reports_rail_damage(tmp_path, monkeypatch, capsys):
    cell = "dsl_xor2_x1"
    _damaged(cell, "met2", "VREF", tmp_path / "gds")
    monkeypatch.setattr(arrays, "gds_dir", lambda: tmp_path / "gds")
    assert audit.main([cell]) != 0
    out = capsys.readouterr().out
    assert "VREF met2 rail" in out, out
    assert "audit: 0 rail problem" not in out, out


# ---------------------------------------------------------------- limits (issue 24)
# The rail checks on cells the test draws (one grid step, 1 nm, is the least damage a
# layout can hold): a pin shape 1 nm short of an edge, a pin shape 1 nm off its drawn
# metal, a drawn rail cut by a 1 nm gap, a LEF rectangle 1 nm short, a cut VREF track
# whose parts touch: each fails; the same shapes exactly at the edge, on the metal,
# joined by 1 nm of metal, full width or 1 nm apart pass. The other rails of the cell
# stay whole and are not named.

W_ = 3.22
RAIL_Y = {"VGND": ("met1", -0.24, 0.24), "VPWR": ("met1", 2.48, 2.96), "VREF": ("met2", 1.2, 1.5)}


def _rail_cell(name="fs_rails", pin=None, drawn=None, extra=()):
    """Every rail drawn and pinned from x 0 to W_; pin / drawn: {net: [(x0, x1, y0, y1)]}
    replace that net's shapes; extra: (layer, datatype, box) added."""
    c = gdstk.Cell(name)
    for net, (layer, y0, y1) in RAIL_Y.items():
        n = rails.LAYER[layer]
        for dt, table in ((rails.DRAWING, drawn), (rails.PIN, pin)):
            for x0, x1, a, b in (table or {}).get(net, [(0.0, W_, y0, y1)]):
                c.add(gdstk.rectangle((x0, a), (x1, b), layer=n, datatype=dt))
        c.add(gdstk.Label(net, (W_ / 2, (y0 + y1) / 2), layer=n, texttype=rails.LABEL))
    for layer, dt, (x0, y0, x1, y1) in extra:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=rails.LAYER[layer], datatype=dt))
    return c


def _named(errs, net):
    return [e for e in errs if f" {net} " in e]


def test_whole_drawn_rails_pass():
    c = _rail_cell()
    found, errs = rails.bands(c, W_)
    assert errs == [] and sorted(n for n, *_ in found) == ["VGND", "VPWR", "VREF"]
    assert rails.unbacked(c) == [] and rails.strip_errors(c, W_, found) == []


@pytest.mark.parametrize("net", sorted(RAIL_Y))
@pytest.mark.parametrize("side", ["left", "right"])
def test_pin_shape_span_at_the_edge(net, side):
    """A rail's pin shape 1 nm short of the left or right edge fails (that net alone);
    reaching it exactly passes."""
    _, y0, y1 = RAIL_Y[net]
    box = (0.001, W_, y0, y1) if side == "left" else (0.0, W_ - 0.001, y0, y1)
    _, errs = rails.bands(_rail_cell(pin={net: [box]}), W_)
    assert len(errs) == 1 and _named(errs, net) and "pin shape spans" in errs[0], errs
    _, errs = rails.bands(_rail_cell(pin={net: [(0.0, W_, y0, y1)]}), W_)
    assert errs == []


@pytest.mark.parametrize("net", sorted(RAIL_Y))
def test_pin_shape_on_drawn_metal(net):
    """A pin shape reaching 1 nm above its drawn metal is a pin without drawn metal;
    flush with it passes."""
    layer, y0, y1 = RAIL_Y[net]
    errs = rails.unbacked(_rail_cell(pin={net: [(0.0, W_, y0, y1 + 0.001)]}))
    assert len(errs) == 1 and f"{layer} pin shape without drawn {layer}" in errs[0], errs
    assert rails.unbacked(_rail_cell(pin={net: [(0.0, W_, y0, y1)]})) == []


@pytest.mark.parametrize("net", sorted(RAIL_Y))
@pytest.mark.parametrize("where", ["middle", "right_edge"])
def test_drawn_rail_gap(net, where):
    """The drawn rail cut across by a 1 nm gap (in the cell's middle, or 1 nm short of
    its right edge) is not one net in the row, that rail alone; the same cut leaving 1
    nm of metal across (or the rail reaching the edge) is one net."""
    layer, y0, y1 = RAIL_Y[net]
    x = W_ / 2 + 0.3 if where == "middle" else W_ - 0.001

    def cell(keep):
        parts = [(0.0, x, y0, y1)] + ([(x + 0.001, W_, y0, y1)] if where == "middle" else [])
        bridge = [(x - 0.01, W_ if where == "right_edge" else x + 0.01, y1 - 0.001, y1)] if keep else []
        return _rail_cell(drawn={net: parts + bridge})
    c = cell(False)
    found, _ = rails.bands(c, W_)
    errs = rails.strip_errors(c, W_, found)
    assert len(errs) == 1 and errs[0].startswith(f"fs_rails: {net} {layer} rail") and "not one net" in errs[0], errs
    c = cell(True)
    assert rails.strip_errors(c, W_, rails.bands(c, W_)[0]) == []


def _lef_with(cell, net, old, new):
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    block = text[text.index(f"  PIN {net}\n"):text.index(f"  END {net}\n")]
    assert old in block, block
    return text.replace(block, block.replace(old, new, 1))


@pytest.mark.parametrize("side", ["left", "right"])
def test_lef_rail_port_at_the_edge(side):
    """dsl_buf_x1's committed LEF with its VGND port's rail rectangle 1 nm short of an
    edge fails (VGND alone); the committed rectangle passes."""
    cell = "dsl_buf_x1"
    ld = arrays.load_cell(require(cell), cell)
    found, _ = rails.bands(ld.top, ld.width)
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    assert rails.lef_errors(cell, text, ld.width, found) == []
    old = "RECT 0.000 -0.240 3.220 0.240 ;"
    new = "RECT 0.001 -0.240 3.220 0.240 ;" if side == "left" else "RECT 0.000 -0.240 3.219 0.240 ;"
    errs = rails.lef_errors(cell, _lef_with(cell, "VGND", old, new), ld.width, found)
    assert len(errs) == 1 and "LEF pin VGND has no met1 rectangle" in errs[0], errs


@pytest.mark.parametrize("gap,cut", [(0.0, False), (0.001, True)])
def test_split_track_parts_apart(gap, cut):
    """A VREF track cut into VREF_IN (from x 0) and VREF (to the right edge): parts that
    touch are not cut; 1 nm apart they are."""
    layer, y0, y1 = RAIL_Y["VREF"]
    x = 1.0
    c = _rail_cell("fs_split", pin={"VREF": [(x + gap, W_, y0, y1)]}, drawn={"VREF": [(x + gap, W_, y0, y1)]},
                   extra=[("met2", rails.DRAWING, (0.0, y0, x, y1)), ("met2", rails.PIN, (0.0, y0, x, y1))])
    c.add(gdstk.Label("VREF_IN", (x / 2, (y0 + y1) / 2), layer=rails.LAYER["met2"], texttype=rails.LABEL))
    errs = rails.split_errors(c, W_, ("VREF_IN", "VREF"))
    assert errs == (["fs_split: the VREF track is not cut between VREF_IN and VREF"] if not cut else []), errs


@pytest.mark.parametrize("gap,cut", [(0.0, False), (0.001, True)])
def test_split_track_parts_apart_along_x(gap, cut):
    """The same parts not joined (VREF 0.4 um lower, its own metal): ending where the
    other begins along the track is not cut, 1 nm further along is."""
    layer, y0, y1 = RAIL_Y["VREF"]
    x, dy = 1.0, 0.4
    part = [(x + gap, W_, y0 - dy, y1 - dy)]
    c = _rail_cell("fs_split", pin={"VREF": part}, drawn={"VREF": part},
                   extra=[("met2", rails.DRAWING, (0.0, y0, x, y1)), ("met2", rails.PIN, (0.0, y0, x, y1))])
    c.remove(*[lb for lb in c.labels if lb.text == "VREF"])
    c.add(gdstk.Label("VREF", (W_ / 2, (y0 + y1) / 2 - dy), layer=rails.LAYER["met2"], texttype=rails.LABEL))
    c.add(gdstk.Label("VREF_IN", (x / 2, (y0 + y1) / 2), layer=rails.LAYER["met2"], texttype=rails.LABEL))
    errs = rails.split_errors(c, W_, ("VREF_IN", "VREF"))
    assert errs == (["fs_split: the VREF track is not cut between VREF_IN and VREF"] if not cut else []), errs
