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
