"""Issue 12's sleep cells beyond the per-cell chain: the cut VREF track of vref_sw is
checked part by part (and a damaged cut is caught), and the isolation cells' sim bench
runs every vector awake and asleep (VREF at 0 V, the pair pulled to 0/0)."""
import gdstk
import pytest

from fractionswing.cells import registry
from fractionswing.flows import arrays, rails, sim

from conftest import flat_copy, require, write_cell

SW = "vref_sw"


def _met2(c, box, purposes=(rails.DRAWING,)):
    for dt in purposes:
        c.add(gdstk.rectangle(box[:2], box[2:], layer=rails.LAYER["met2"], datatype=dt))


def _cut(c, box, purposes=(rails.DRAWING, rails.PIN)):
    n = rails.LAYER["met2"]
    cutter = gdstk.rectangle(box[:2], box[2:])
    for dt in purposes:
        mine = [p for p in c.polygons if (p.layer, p.datatype) == (n, dt)]
        c.remove(*mine)
        c.add(*gdstk.boolean(mine, cutter, "not", layer=n, datatype=dt))


def _parts():
    ld = arrays.load_cell(require(SW), SW)
    c = flat_copy(SW)
    labels = {lb.text: lb.origin for lb in c.get_labels()}
    pins = [p for p in c.get_polygons(layer=rails.LAYER["met2"], datatype=rails.PIN)]
    boxes = {}
    for net in registry.get(SW).VREF_SPLIT:
        (x0, y0), (x1, y1) = next(p for p in pins if p.contain(labels[net])).bounding_box()
        boxes[net] = (x0, y0, x1, y1)
    return ld.width, c, boxes


def test_vref_sw_cuts_the_track():
    assert registry.get(SW).VREF_SPLIT == ("VREF_IN", "VREF")
    errs = rails.check(SW)
    assert not errs, errs
    w, _, boxes = _parts()
    a, b = boxes["VREF_IN"], boxes["VREF"]
    assert a[0] == 0 and abs(b[2] - w) < 1e-6 and a[2] < b[0]


def test_damage_track_not_cut(tmp_path):
    """met2 drawn across the cut: both parts one region."""
    w, c, boxes = _parts()
    a, b = boxes["VREF_IN"], boxes["VREF"]
    _met2(c, (a[2] - 0.01, a[1], b[0] + 0.01, a[3]))
    g = write_cell(c, tmp_path / f"{SW}.gds")
    errs = rails.check_gds(g, SW)
    assert any("VREF track is not cut" in e for e in errs), errs


def test_damage_part_short_of_its_edge(tmp_path):
    """The VREF part stops 0.3 um before the right edge (drawn and pin shape)."""
    w, c, boxes = _parts()
    b = boxes["VREF"]
    _cut(c, (w - 0.3, b[1] - 0.001, w + 1, b[3] + 0.001))
    g = write_cell(c, tmp_path / f"{SW}.gds")
    errs = rails.check_gds(g, SW)
    assert any("VREF met2 pin spans" in e and "not from the edge" in e for e in errs), errs
    assert any("not one drawn met2 region" in e for e in errs), errs


@pytest.mark.parametrize("iso", [c for c in ("iso_d2c_lo_x1", "iso_d2c_hi_x1") if c in registry.names()])
def test_iso_vectors_run_awake_then_asleep(iso):
    """Every vector once awake, then again asleep wherever SLEEP = 1; SLEEP and wake
    each happen with A at 0 and at 1, and A changes while asleep."""
    assert sim.sleeps(iso)
    vecs = sim.read_vectors(iso)
    k, a = sim.cell_io(iso).inputs.index("SLEEP"), sim.cell_io(iso).inputs.index("A")
    got, asleep = sim.sleep_vectors(iso, vecs)
    n = len(vecs)
    assert got == vecs + vecs and not any(asleep[:n])
    assert asleep[n:] == [bool(v[k]) for v in vecs]
    edges = [(p, q) for p, q in zip(vecs, vecs[1:]) if p[k] != q[k]]
    assert {(p[k], p[a]) for p, q in edges if q[a] == p[a]} >= {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert any(p[k] == q[k] == 1 and p[a] != q[a] for p, q in zip(vecs, vecs[1:]))


def test_plain_cells_do_not_sleep():
    for c in ("ls_d2c_x1", "dsl_buf_x1", "vref_sw"):
        assert not sim.sleeps(c)


def _cdl_devices(cell):
    """(model, {d, s}, g, total W, L) of each device of the committed CDL."""
    import re
    from fractionswing.flows import cdl
    out = []
    for line in (cdl.CDL_DIR / f"{cell}.cdl").read_text().splitlines():
        t = line.split()
        if t and t[0].startswith("XM"):
            kv = dict(re.findall(r"(\w+)=([\d.]+)", line))
            out.append((t[5], frozenset((t[1], t[3])), t[2], round(float(kv["W"]), 3),
                        round(float(kv["L"]), 3)))
    return sorted(out, key=repr)


def _module_devices(cell):
    sz = registry.sizes()
    out = []
    from importlib import import_module
    mod = import_module(f"fractionswing.cells.{cell}")
    for kind, d, g, s, key in mod.DEVICES.values():
        z = sz[key]
        out.append((z["model"], frozenset((d, s)), g, round(z["w"] * z["nf"] / 1000, 3),
                    round(z["l"] / 1000, 3)))
    return sorted(out, key=repr)


@pytest.mark.parametrize("pending", registry.PENDING)
def test_pending_cell_schematic_matches_its_module(pending):
    """A described cell the generator cannot place yet has no LVS: its hand-drawn
    schematic (committed CDL) and its module's DEVICES must at least agree."""
    assert pending not in registry.names()
    got, want = _cdl_devices(pending), _module_devices(pending)
    assert got == want, (got, want)


def test_damage_pending_check_sees_a_wrong_gate():
    cell = registry.PENDING[0]
    got = _cdl_devices(cell)
    assert got == _module_devices(cell)
    m, ds, g, w, l = got[0]
    bad = [(m, ds, "VGND" if g != "VGND" else "VPWR", w, l)] + got[1:]      # one gate moved
    assert sorted(bad, key=repr) != _module_devices(cell)
