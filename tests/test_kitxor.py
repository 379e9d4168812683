"""No cell of ours, nor either half of one, equals a kit cell; and a fake cell
that carries a kit cell's shapes as one half is reported. Limits: the area prefilter
passes a layer 0.95e-4 um^2 off and stops one 1.05e-4 um^2 off (TOL 1e-4); the XOR then
tells one 5 nm grid square or a 5 nm shift from an equal copy."""
import math

import gdstk
import numpy as np
import pytest

from fractionswing.flows import arrays, kitxor

from conftest import flat_copy, require, write_cell


@pytest.fixture(scope="session")
def kit():
    k = kitxor.load_kit()
    libs = {c.name.split("__")[0] for c in k}
    assert {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"} <= libs, f"kit libraries read: {libs}"
    return k


def test_cell_is_no_kit_cell(cell, kit):
    m = kitxor.compare_cell(cell, require(cell), kit)
    assert not m, "\n".join(map(str, m))


def _fake(cells, kit_name, upper, offset_sites, mirror_y, tmp_path):
    """One of our cells with the kit cell's shapes pasted as one half (the
    other half's shapes kept), at a site offset, R0/MX (+MY)."""
    c = flat_copy(cells[0], "fs_fake")
    w = arrays.cell_width(c)
    kc = arrays.kit_cell(kit_name)
    y0, y1 = (arrays.HALF, arrays.HEIGHT) if upper else (0.0, arrays.HALF)
    ld = [(65, 20), (66, 20), (67, 20), (68, 20)]
    # drop our shapes of the compared layers inside this half
    keep = []
    for p in c.polygons:
        if (p.layer, p.datatype) in ld:
            rest = gdstk.boolean(p, gdstk.rectangle((-1, y0), (w + 1, y1)), "not",
                                 layer=p.layer, datatype=p.datatype)
            keep.extend(rest)
        else:
            keep.append(p)
    c.remove(*c.polygons)
    c.add(*keep)
    area = kc.get_polygons(layer=81, datatype=4)[0].bounding_box()
    kwid = area[1][0] - area[0][0]
    total = max(w, (offset_sites * arrays.SITE + kwid))
    if total > w:
        c.remove(*[p for p in c.polygons if (p.layer, p.datatype) == arrays.PR_BOUNDARY])
        c.add(gdstk.rectangle((0, 0), (total, arrays.HEIGHT), *arrays.PR_BOUNDARY))
    x = offset_sites * arrays.SITE
    # the kit cell, flipped MX when it is the upper half, optionally MY
    if upper and mirror_y:
        ref = gdstk.Reference(kc, (x + kwid, arrays.HEIGHT), rotation=math.pi)
    elif upper:
        ref = gdstk.Reference(kc, (x, arrays.HEIGHT), x_reflection=True)
    elif mirror_y:
        ref = gdstk.Reference(kc, (x + kwid, 0), rotation=math.pi, x_reflection=True)
    else:
        ref = gdstk.Reference(kc, (x, 0))
    tmp = gdstk.Cell("tmp")
    tmp.add(ref)
    tmp.flatten()
    for p in tmp.get_polygons():
        if (p.layer, p.datatype) in ld:
            c.add(*gdstk.boolean(p, gdstk.rectangle((x, y0), (x + kwid, y1)), "and",
                                 layer=p.layer, datatype=p.datatype))
    return write_cell(c, tmp_path / "fs_fake.gds")


@pytest.mark.parametrize("kit_name,upper,offset,mirror", [
    ("sky130_fd_sc_hd__nand2_1", False, 0, False),
    ("sky130_fd_sc_hd__inv_1", True, 1, True),
    ("sky130_fd_sc_hdll__inv_1", True, 0, False),
    ("sky130_fd_sc_hdll__nand2_1", False, 1, True),
])
def test_damage_embedded_kit_cell_is_reported(cells, kit, tmp_path, kit_name, upper,
                                              offset, mirror):
    g = _fake(cells, kit_name, upper, offset, mirror, tmp_path)
    m = kitxor.compare_cell("fs_fake", g, kit)
    half = "upper half" if upper else "lower half"
    assert any(x.kit == kit_name and x.window == half for x in m), \
        f"{kit_name} pasted in the {half} not found: {[str(x) for x in m]}"


def test_main_nonzero_on_damage(cells, tmp_path, monkeypatch, capsys):
    g = _fake(cells, "sky130_fd_sc_hd__nand2_1", False, 0, False, tmp_path)
    monkeypatch.setattr(arrays, "gds_dir", lambda: tmp_path)
    monkeypatch.setattr(arrays, "cell_names", lambda: ["fs_fake"])
    assert g == tmp_path / "fs_fake.gds"
    assert kitxor.main(["fs_fake"]) != 0
    assert "EQUAL fs_fake" in capsys.readouterr().out


# ---- limits (issue 24): the area prefilter's TOL and the XOR's one grid square ---------
PREFILTER_CASES = {1.05e-4: False, -1.05e-4: False, 0.95e-4: True, -0.95e-4: True}


@pytest.mark.parametrize("d", PREFILTER_CASES)
def test_area_prefilter_at_its_limit(d):
    """One layer's area (each in turn) 1.05e-4 um^2 off the kit cell's, the other three
    equal: not passed on to the XOR; 0.95e-4 um^2 off: passed on (TOL 1e-4 um^2)."""
    assert kitxor.TOL == 1e-4
    kit = np.array([1.2345, 0.8765, 2.3456, 3.4567])
    for k in range(len(kitxor.LAYERS)):
        ours = kit.copy()
        ours[k] += d
        assert kitxor.areas_agree(ours, kit) is PREFILTER_CASES[d], (k, d)
        assert kitxor.areas_agree(kit, ours) is PREFILTER_CASES[d], (k, d)


def _kit_like(shapes: dict) -> kitxor.KitCell:
    layers = {k: kitxor._merged([gdstk.rectangle(*r) for r in shapes.get(k, [])]) for k in kitxor.LAYERS}
    areas = np.array([kitxor._area(layers[k]) for k in kitxor.LAYERS])
    return kitxor.KitCell("kit_like", 1.38, 2.72, 3, layers, areas, True)


SHAPES = {"diff": [((0.2, 0.3), (1.1, 0.9))], "poly": [((0.5, 0.1), (0.65, 2.5))],
          "li1": [((0.1, 1.0), (0.3, 2.0))], "met1": [((0.0, 0.0), (1.38, 0.48))]}


def test_xor_sees_one_grid_square():
    """The XOR decides after the prefilter: the same shapes are equal; one 5 nm x 5 nm
    square added on one layer (each in turn: 2.5e-5 um^2, inside the prefilter's TOL) or
    one shape moved by 5 nm (equal areas) is not."""
    kc = _kit_like(SHAPES)
    assert kitxor._xor_empty(_kit_like(SHAPES).layers, kc)
    for k in kitxor.LAYERS:
        more = {**SHAPES, k: SHAPES[k] + [((1.2, 2.6), (1.205, 2.605))]}
        ours = _kit_like(more)
        assert kitxor.areas_agree(ours.areas, kc.areas), k
        assert not kitxor._xor_empty(ours.layers, kc), k
        (x0, y0), (x1, y1) = SHAPES[k][0]
        moved = _kit_like({**SHAPES, k: [((x0 + 0.005, y0), (x1 + 0.005, y1))]})
        assert kitxor.areas_agree(moved.areas, kc.areas) and not kitxor._xor_empty(moved.layers, kc), k
    gone = _kit_like({k: v for k, v in SHAPES.items() if k != "li1"})
    assert not kitxor._xor_empty(gone.layers, kc)
