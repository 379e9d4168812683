"""The audit exempts an uncontacted source/drain between channels only where the cell's
netlist (cdl/<cell>.cdl) says it is a series-stack internal net held entirely by that
region (issue 16). Damage: the issue's fault, the drain shared by two PMOS fingers of
dsl_xor2_x1 with both its contacts removed; a piece of the XOR tree's stack node m2
(which continues in the other island) with its contacts removed."""
import gdstk
import pytest

from fractionswing.errors import FsError
from fractionswing.flows import audit
from fractionswing.flows.cdl import CDL_DIR

from conftest import flat_copy, require, write_cell


def _strip(cell, net, channels, tmp_path):
    """Copy of `cell` (same name) without the licons of the first source/drain of
    `net` that touches `channels` channels; its audit nodes and the node."""
    nodes = audit.audit_gds(require(cell), cell)
    node = next((n for n in nodes if n.kind == "source/drain" and n.net == net
                 and n.channels == channels and n.count >= 1), None)
    assert node, f"{cell}: no contacted {net} source/drain between {channels} channels"
    c = flat_copy(cell)
    keys = {tuple(round(v, 4) for xy in p.bounding_box() for v in xy) for p in node.contacts}
    gone = [p for p in c.polygons if (p.layer, p.datatype) == audit.L["licon"]
            and tuple(round(v, 4) for xy in p.bounding_box() for v in xy) in keys]
    assert len(gone) == node.count
    c.remove(*gone)
    g = write_cell(c, tmp_path / f"{cell}.gds")
    return audit.audit_gds(g, cell), node


def _open_at(nodes, node):
    return [n for n in nodes if n.kind == "source/drain" and n.problem == "open"
            and abs(n.where[0] - node.where[0]) < 0.01 and abs(n.where[1] - node.where[1]) < 0.01]


def test_every_cell_source_drain_is_named(cells):
    """Every source/drain region gets exactly one net from the generator."""
    for c in cells:
        for n in audit.audit_gds(require(c), c):
            if n.kind == "source/drain":
                assert n.net and "/" not in n.net, (c, str(n))


def test_stack_nets_of_the_xor():
    """m1 and m2 of the XOR tree: on no port and no gate, three finger sides each."""
    assert audit.stack_nets(CDL_DIR / "dsl_xor2_x1.cdl") == {"m1": 3, "m2": 3}
    assert audit.stack_nets(CDL_DIR / "dsl_buf_x1.cdl") == {}


def test_damage_shared_finger_drain_uncontacted(tmp_path):
    """The issue's fault: qa, the drain of two PMOS fingers (a gate net elsewhere)."""
    nodes, node = _strip("dsl_xor2_x1", "qa", 2, tmp_path)
    hit = _open_at(nodes, node)
    assert hit, f"{node} with its contacts removed was not reported"
    assert "net qa" in str(hit[0])


def test_damage_stack_node_piece_uncontacted(tmp_path):
    """m2 is a stack node, but this region touches 2 of its 3 finger sides: the rest
    is in the other island, so the region must be contacted."""
    nodes, node = _strip("dsl_xor2_x1", "m2", 2, tmp_path)
    assert _open_at(nodes, node), f"{node} with its contacts removed was not reported"


def _stack_layout():
    """A diffusion crossed by two poly gates: contacts on the outer regions only."""
    c = gdstk.Cell("fs_stack")
    c.add(gdstk.rectangle((0, 0), (2.0, 0.6), *audit.L["diff"]))
    for x in (0.5, 1.35):
        c.add(gdstk.rectangle((x, -0.2), (x + 0.15, 0.8), *audit.L["poly"]))
        c.add(gdstk.rectangle((x - 0.1, 0.8), (x + 0.25, 1.2), *audit.L["poly"]))
        for y in (0.85, 1.0):
            c.add(gdstk.rectangle((x, y), (x + 0.15, y + 0.1), *audit.L["licon"]))
    for x in (0.1, 1.75):
        for y in (0.1, 0.4):
            c.add(gdstk.rectangle((x, y), (x + 0.15, y + 0.1), *audit.L["licon"]))
    return c


SD = [("a", 0.2, 0.3), ("n1", 1.1, 0.3), ("b", 1.8, 0.3)]


@pytest.mark.parametrize("stacks,open_", [({"n1": 2}, False), ({}, True), ({"n1": 3}, True),
                                          ({"n1": 1}, True)])
def test_exemption_follows_the_netlist(stacks, open_):
    """Exempt only when the netlist says n1 is a stack node with exactly the finger
    sides this region touches; without netlist facts, with a third side elsewhere or
    with one side fewer, the uncontacted middle region is open."""
    nodes = audit.nodes_of(_stack_layout(), "fs_stack", 2.0, SD, stacks)
    mid = [n for n in nodes if n.kind == "source/drain" and n.net == "n1"]
    assert len(mid) == 1 and mid[0].channels == 2 and mid[0].count == 0, [str(n) for n in nodes]
    assert (mid[0].problem == "open") == open_, str(mid[0])


def test_exemption_needs_two_channels():
    """An uncontacted region beside one channel is an open end, even when the netlist
    gives its net one finger side; beside two (test above) it may be a stack node."""
    c = _stack_layout()
    c.remove(*[p for p in c.polygons if (p.layer, p.datatype) == audit.L["licon"]
               and p.bounding_box()[0][0] > 1.7])
    nodes = audit.nodes_of(c, "fs_stack", 2.0, [("a", 0.2, 0.3), ("n0", 1.1, 0.3),
                                                 ("n1", 1.8, 0.3)], {"n0": 2, "n1": 1})
    got = {n.net: (n.channels, n.count, n.problem) for n in nodes if n.kind == "source/drain"}
    assert got == {"a": (1, 2, ""), "n0": (2, 0, ""), "n1": (1, 0, "open")}, got


STACK_CDL = """* fs_stack
.subckt fs_stack a b g1 g2 VNB
XM1 a g1 n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.59 nf=1 m=1
XM2 n1 g2 b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.59 nf=1 m=1
XM3 b n1 a VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.59 nf=1 m=1
.ends
"""


@pytest.mark.parametrize("text,why", [
    (STACK_CDL[:STACK_CDL.index("XM3")], "cut short"),
    (STACK_CDL.replace(STACK_CDL.split("\n")[4], "XM3 b n1"), "unparsed device line"),
    (STACK_CDL + STACK_CDL, "more than one .subckt"),
    (STACK_CDL.replace(".subckt", "*.subckt"), "no .subckt")])
def test_netlist_cut_short_or_garbled_fails(text, why, tmp_path):
    """n1 is XM3's gate, so it is no stack node: the middle region is open. Without
    XM3 (the file cut short, or its line garbled) n1 would look like one."""
    good = tmp_path / "good.cdl"
    good.write_text(STACK_CDL)
    assert audit.stack_nets(good) == {}
    mid = [n for n in audit.nodes_of(_stack_layout(), "fs_stack", 2.0, SD,
                                     audit.stack_nets(good)) if n.net == "n1"]
    assert [n.problem for n in mid] == ["open"]
    bad = tmp_path / "bad.cdl"
    bad.write_text(text)
    with pytest.raises(FsError, match=why):
        audit.stack_nets(bad)
