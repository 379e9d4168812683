"""Parasitic extraction: both views of every cell exist with the PINS port order, the
schematic's transistors (model, W, L) and nonzero parasitic caps (and resistors in
the R+C view); each check has a damage test on a copy of a netlist."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import cdl, pex
from fractionswing import cores


@pytest.fixture(scope="session")
def pex_dir(tmp_path_factory, cells):
    """Every cell extracted once (R+C and C only), in parallel, under a temp dir."""
    d = tmp_path_factory.mktemp("pex")
    assert pex.main(cells, cores(), outdir=d) == 0
    return d


@pytest.fixture(scope="session")
def schematic_devices(cells):
    with ThreadPoolExecutor(max_workers=cores()) as ex:
        nets = dict(zip(cells, ex.map(lambda c: cdl.netlist(cdl.schematic(c)), cells)))
    return {c: pex.devices(t) for c, t in nets.items()}


@pytest.fixture(scope="session")
def schematic_resistors(cells):
    return {c: pex.resistors(cdl.netlist(cdl.schematic(c))) for c in cells}


@pytest.mark.parametrize("view", ["pex", "pexc"])
def test_extracted_view(cell, view, pex_dir, schematic_devices, schematic_resistors):
    path = pex_dir / view / f"{cell}.spice"
    assert pex.check(path, cell, schematic_devices[cell], schematic_resistors[cell]) == []
    s = pex.summary(path)
    assert s["devices"] == len(schematic_devices[cell]) > 0
    assert s["cap_fF"] > 0.5           # a cell's wiring holds at least some fF
    if view == "pex":
        assert s["resistors"] > 0
    else:
        assert s["resistors"] == 0


def _copy(src, dst, edit):
    text = src.read_text()
    new = edit(text)
    assert new != text
    dst.write_text(new)
    return dst


def test_damage_device_removed(pex_dir, schematic_devices, tmp_path, cells):
    c = cells[0]
    p = _copy(pex_dir / "pex" / f"{c}.spice", tmp_path / "x.spice",
              lambda t: re.sub(r"^X\S+ .*\n", "", t, count=1, flags=re.M))
    assert any("transistors differ" in e for e in pex.check(p, c, schematic_devices[c]))


def test_damage_wrong_length(pex_dir, schematic_devices, tmp_path, cells):
    c = cells[0]
    p = _copy(pex_dir / "pex" / f"{c}.spice", tmp_path / "x.spice",
              lambda t: re.sub(r"(^X.* l=)0\.15\b", r"\g<1>0.18", t, count=1, flags=re.M))
    assert any("transistors differ" in e for e in pex.check(p, c, schematic_devices[c]))


def test_damage_caps_removed(pex_dir, schematic_devices, tmp_path, cells):
    c = cells[0]
    p = _copy(pex_dir / "pexc" / f"{c}.spice", tmp_path / "x.spice",
              lambda t: re.sub(r"^C\S+ .*\n", "", t, flags=re.M))
    assert pex.check(p, c, schematic_devices[c]) == ["no parasitic capacitance"]


def test_damage_port_order(pex_dir, schematic_devices, tmp_path, cells):
    c = cells[0]
    first, second = pex.ports(c)[:2]
    p = _copy(pex_dir / "pex" / f"{c}.spice", tmp_path / "x.spice",
              lambda t: t.replace(f".subckt {c} {first} {second} ",
                                  f".subckt {c} {second} {first} ", 1))
    assert any(e.startswith("ports ") for e in pex.check(p, c, schematic_devices[c]))


def test_missing_port_is_an_error(cells):
    c = cells[0]
    order = pex.ports(c)
    text = f".subckt {c} " + " ".join(order[:-1]) + "\n.ends\n"
    with pytest.raises(FsError, match=f"missing {order[-1]}"):
        pex.reorder_ports(text, c, order)


def test_reorder_ports_follows_pins(cells):
    c = cells[0]
    order = pex.ports(c)
    text = f"* x\n.subckt {c} " + " ".join(reversed(order[:3])) + "\n+ " + \
        " ".join(reversed(order[3:])) + "\nX0 a b c d m\n.ends\n"
    assert pex.subckt_ports(pex.reorder_ports(text, c, order), c) == order


def test_damage_resistor_length(tmp_path):
    """A resistor segment of the wrong length: the summed length differs."""
    net = ("X0 a b VGND sky130_fd_pr__res_xhigh_po_0p35 l=60\n"
           "X1 b c VGND sky130_fd_pr__res_xhigh_po_0p35 l=60\n")
    assert pex.resistors(net) == {"sky130_fd_pr__res_xhigh_po_0p35": 120.0}
    assert pex.resistors(net.replace("l=60\nX1", "l=59\nX1")) != pex.resistors(net)


def test_unknown_cell(cells):
    with pytest.raises(FsError, match="unknown cell"):
        pex.main(["no_such_cell"])


def test_rc_extraction_is_repeatable(tmp_path):
    """The same GDS extracts to the same netlist fingerprint every time on one host
    (char.sha): with address randomization, half of the runs of dsl_and2_x1 differed
    in one capacitance's last digit (pex.no_aslr)."""
    from fractionswing.flows import arrays, char
    gds = arrays.cell_gds("dsl_and2_x1")
    with ThreadPoolExecutor(2) as ex:
        texts = list(ex.map(lambda _: pex.magic_extract(gds, "dsl_and2_x1", "rc"), range(6)))
    prints = set()
    for i, t in enumerate(texts):
        f = tmp_path / f"run{i}.spice"
        f.write_text(t)
        prints.add(char.sha(f))
    assert len(prints) == 1, f"{len(prints)} different R+C netlists from 6 extractions"
