"""Contact audit: our cells have no single-contact or open node, and the audit
catches a node whose contacts were removed from a copy."""
import pytest

from fractionswing.errors import FsError
from fractionswing.flows import arrays, audit

from conftest import flat_copy, require, write_cell
from cases import via2_stack

CONTACT_LAYER = {"source/drain": audit.L["licon"], "gate": audit.L["licon"],
                 "li1-met1": audit.L["mcon"], "met1-met2": audit.L["via"],
                 "met2-met3": audit.L["via2"]}


def test_cell_passes_audit(cell):
    nodes = audit.audit_gds(require(cell), cell)
    assert nodes, f"{cell}: no nodes found at all"
    probs = [str(n) for n in nodes if n.problem]
    assert not probs, "\n".join(probs)


def _without(cell, contacts, tmp_path, tag):
    """Copy of `cell` with the given contact polygons removed; its audit nodes."""
    c = flat_copy(cell, f"{cell}_{tag}")
    boxes = {_key(p) for p in contacts}
    layers = {(p.layer, p.datatype) for p in contacts}
    gone = [p for p in c.polygons if (p.layer, p.datatype) in layers and _key(p) in boxes]
    assert len(gone) == len(contacts), "could not find the contacts to remove"
    c.remove(*gone)
    g = write_cell(c, tmp_path / f"{c.name}.gds")
    return audit.audit_gds(g, c.name)


def _key(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(v, 4) for v in (x0, y0, x1, y1))


def _at(nodes, kind, where, tol=0.3):
    return [n for n in nodes if n.kind == kind and abs(n.where[0] - where[0]) < tol
            and abs(n.where[1] - where[1]) < tol]


def _pick(cells, kinds, min_count):
    """The first node of each kind, over all cells, with at least min_count contacts."""
    found = {}
    for c in cells:
        for n in audit.audit_gds(require(c), c):
            if n.kind in kinds and n.kind not in found and n.count >= min_count \
                    and not (n.kind == "source/drain" and n.channels >= 2):
                found[n.kind] = (c, n)
    return found


@pytest.mark.parametrize("kind", ["source/drain", "gate"])
def test_damage_all_contacts_removed_is_open(kind, cells, tmp_path):
    found = _pick(cells, [kind], 1)
    assert kind in found, f"no {kind} node with a contact in any cell"
    cell, node = found[kind]
    nodes = _without(cell, node.contacts, tmp_path, "open")
    hit = [n for n in _at(nodes, kind, node.where) if n.problem == "open"]
    assert hit, f"removing all {node.count} contacts of {node} was not reported"


def test_damage_all_cuts_removed_is_floating(cells, tmp_path):
    """A met1 region (not a feed-through rail) with every mcon and via on it
    removed is reported floating."""
    for c in cells:
        cell = arrays.load_cell(require(c), c)
        met1 = audit._regions(cell.top.get_polygons(layer=68, datatype=20))
        cuts = [p for ld in (audit.L["mcon"], audit.L["via"])
                for p in cell.top.get_polygons(layer=ld[0], datatype=ld[1])]
        for r in met1:
            (x0, _), (x1, _) = r.bounding_box()
            if x0 <= 1e-6 and x1 >= cell.width - 1e-6:
                continue
            mine = [p for p, inside in zip(cuts, r.contain(*[audit._centre(p) for p in cuts]))
                    if inside]
            if not mine:
                continue
            nodes = _without(c, mine, tmp_path, "float")
            where = audit._centre(r)
            hit = [n for n in _at(nodes, "floating met1", where, tol=0.01)]
            assert hit, f"{c}: met1 at {where} without its {len(mine)} cuts not reported"
            return
    pytest.fail("no met1 region with cuts that is not a feed-through: damage untested")


@pytest.mark.parametrize("kind", list(CONTACT_LAYER))
def test_damage_one_of_pair_removed_is_single(kind, cells, tmp_path):
    found = _pick(cells, [kind], 2)
    if kind not in found:
        present = any(n.kind == kind for c in cells for n in audit.audit_gds(require(c), c))
        assert not present, f"{kind} nodes exist but none has two contacts"
        assert kind in CASE_KINDS, f"no {kind} node with two contacts in any cell nor in a case"
        _damage_case(kind)
        return
    cell, node = found[kind]
    nodes = _without(cell, node.contacts[1:], tmp_path, "single")
    hit = [n for n in _at(nodes, kind, node.where, tol=max(0.3, _spread(node)))
           if n.problem == "single"]
    assert hit, f"leaving one of {node.count} contacts of {node} was not reported"


# kinds no cell has yet, checked on a case drawn in tests/cases/
CASE_KINDS = {"met2-met3"}


def _damage_case(kind):
    """The case is clean as drawn; with one of its two cuts removed it is 'single'."""
    c = via2_stack.draw()
    clean = [n for n in audit.nodes_of(c, c.name, via2_stack.WIDTH) if n.kind == kind]
    assert len(clean) == 1 and clean[0].count == 2 and not clean[0].problem, clean
    gone = [p for p in c.polygons if (p.layer, p.datatype) == audit.L["via2"]
            and _key(p) == _key(clean[0].contacts[1])]
    assert len(gone) == 1
    c.remove(*gone)
    nodes = [n for n in audit.nodes_of(c, c.name, via2_stack.WIDTH) if n.kind == kind]
    assert [n.problem for n in nodes] == ["single"], [str(n) for n in nodes]


def _spread(node):
    xs = [x for p in node.contacts for x, _ in p.points]
    ys = [y for p in node.contacts for _, y in p.points]
    return max(max(xs) - min(xs), max(ys) - min(ys)) + 0.1


def test_unknown_cell_lists_known(cells):
    with pytest.raises(FsError, match="known cells: .*" + cells[0]):
        audit.main(["no_such_cell_xyz"])


def test_main_nonzero_on_damage(cells, tmp_path, monkeypatch, capsys):
    found = _pick(cells, ["gate"], 1)
    cell, node = found["gate"]
    c = flat_copy(cell, cell)
    keys = {_key(q) for q in node.contacts}
    gone = [p for p in c.polygons if (p.layer, p.datatype) == audit.L["licon"]
            and _key(p) in keys]
    assert len(gone) == node.count
    c.remove(*gone)
    write_cell(c, tmp_path / "gds" / f"{cell}.gds")
    monkeypatch.setattr(arrays, "gds_dir", lambda: tmp_path / "gds")
    assert audit.main([cell]) != 0
    assert "open gate" in capsys.readouterr().out


# ---------------------------------------------------------------- feed-through rails
# A metal region that no contact touches is floating, unless it runs from the cell's left
# edge to its right one (a rail joined by abutment). One such rail on each metal layer,
# one of them a grid step (5 nm) short of an edge, or past both edges.
RAIL_LAYERS = ["li1", "met1", "met2", "met3"]
RAIL_W = 2.76


def _rails(short: str, x0: float, x1: float) -> list[str]:
    """The layers the audit reports floating when every layer has a rail from 0 to
    RAIL_W except `short`, drawn from x0 to x1."""
    import gdstk
    c = gdstk.Cell("fs_rails")
    for k, ld in enumerate(RAIL_LAYERS):
        a, b = (x0, x1) if ld == short else (0.0, RAIL_W)
        c.add(gdstk.rectangle((a, 1.0 + k), (b, 1.5 + k), *audit.L[ld]))
    nodes = audit.nodes_of(c, c.name, RAIL_W)
    assert all(n.kind.startswith("floating") for n in nodes), [str(n) for n in nodes]
    return [n.kind.split()[1] for n in nodes if n.problem == "open"]


@pytest.mark.parametrize("short", RAIL_LAYERS)
@pytest.mark.parametrize("x0,x1,floating", [
    (0.0, RAIL_W, False), (-0.005, RAIL_W + 0.005, False),
    (0.005, RAIL_W, True), (0.0, RAIL_W - 0.005, True)])
def test_feed_through_reaches_both_edges(short, x0, x1, floating):
    """A rail that reaches both edges is a feed-through; 5 nm short of either one it is
    floating, and only that layer is reported."""
    assert _rails(short, x0, x1) == ([short] if floating else [])


# ---------------------------------------------------------------- missing input
def _cli(monkeypatch, capsys, *args):
    """`fractionswing ARGS` in this process: (exit code, stdout, stderr lines)."""
    import sys
    from fractionswing import cli
    monkeypatch.setattr(sys, "argv", ["fractionswing", *args])
    with pytest.raises(SystemExit) as e:
        cli.main()
    out = capsys.readouterr()
    return e.value.code, out.out, out.err.splitlines()


@pytest.mark.parametrize("gone,why", [("gds", "not found"), ("cdl", "cannot read")])
def test_missing_input_is_one_line_exit_2(gone, why, cells, tmp_path, monkeypatch, capsys):
    """A cell's GDS or its netlist (cdl/<cell>.cdl) missing: one-line error, exit 2."""
    from fractionswing.flows import cdl
    cell = cells[0]
    assert not [n for n in audit.audit_gds(require(cell), cell) if n.problem]
    empty = tmp_path / "empty"
    empty.mkdir()
    if gone == "gds":
        monkeypatch.setattr(arrays, "gds_dir", lambda: empty)
    else:
        monkeypatch.setattr(cdl, "CDL_DIR", empty)
    with pytest.raises(FsError, match=why) as e:
        audit.audit_gds(arrays.cell_gds(cell), cell)
    assert "\n" not in str(e.value)
    code, out, err = _cli(monkeypatch, capsys, "audit", cell)
    assert code == 2 and err == [f"error: {e.value}"], (code, out, err)
