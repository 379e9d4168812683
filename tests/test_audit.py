"""Contact audit: our cells have no single-contact or open node, and the audit
catches a node whose contacts were removed from a copy."""
import pytest

from fractionswing.errors import FsError
from fractionswing.flows import arrays, audit

from conftest import flat_copy, require, write_cell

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
        pytest.skip(f"no {kind} node in any cell")
    cell, node = found[kind]
    nodes = _without(cell, node.contacts[1:], tmp_path, "single")
    hit = [n for n in _at(nodes, kind, node.where, tol=max(0.3, _spread(node)))
           if n.problem == "single"]
    assert hit, f"leaving one of {node.count} contacts of {node} was not reported"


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


def test_series_nodes_come_from_the_netlist():
    from pathlib import Path
    nand = (Path(__file__).parent / "cases" / "audit" / "nand2_series.cdl").read_text()
    assert audit.series_nodes(nand) == 1
    # n1 on a third source/drain is no series node any more
    assert audit.series_nodes(nand + "XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8\n") == 0
    # our cells have none: xor2's m1/m2 join three sources/drains
    for c in ("dsl_buf_x1", "dsl_xor2_x1"):
        assert audit.allowed_series(c) == 0


def test_damage_uncontacted_inner_node_is_open_unless_the_netlist_has_it(cells, tmp_path):
    """A source/drain between two channels stripped of its licons: reported open for a
    cell whose netlist has no series node, accepted where one series node is allowed."""
    for c in cells:
        for n in audit.audit_gds(require(c), c):
            if n.kind == "source/drain" and n.channels == 2 and n.count >= 2:
                cell, node = c, n
                break
        else:
            continue
        break
    else:
        pytest.fail("no source/drain between two channels in any cell: damage untested")
    copy = flat_copy(cell, f"{cell}_inner")
    keys = {_key(p) for p in node.contacts}
    gone = [p for p in copy.polygons if (p.layer, p.datatype) == audit.L["licon"]
            and _key(p) in keys]
    assert len(gone) == node.count
    copy.remove(*gone)
    g = write_cell(copy, tmp_path / f"{copy.name}.gds")
    strict = [n for n in _at(audit.audit_gds(g, copy.name), "source/drain", node.where, 0.01)]
    assert strict and strict[0].problem == "open", f"{node} without licons not reported"
    allowed = [n for n in _at(audit.audit_gds(g, copy.name, series=1), "source/drain",
                              node.where, 0.01)]
    assert allowed and allowed[0].problem == "", "a series node the netlist allows was reported"
