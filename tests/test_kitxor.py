"""No cell of ours, nor either half of one, equals a kit cell; and a fake cell
that carries a kit cell's shapes as one half is reported."""
import math

import gdstk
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
