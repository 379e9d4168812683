"""Parasitic extraction: both views of every cell exist with the PINS port order, the
schematic's transistors (model, W, L) and nonzero parasitic caps (and resistors in
the R+C view); each check has a damage test on a copy of a netlist. Limits: repeated
extractions must agree to the last printed digit of every value (one capacitance 1 in
its last digit off differs, Magic's line order, names and capacitor ends do not); a
resistor segment 1e-4 um off the schematic's summed length differs, 0.4e-4 um does not
(the sum is kept to 4 decimals)."""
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
    from fractionswing.flows import arrays
    gds = arrays.cell_gds("dsl_and2_x1")
    with ThreadPoolExecutor(2) as ex:
        texts = list(ex.map(lambda _: pex.magic_extract(gds, "dsl_and2_x1", "rc"), range(6)))
    prints = fingerprints(texts, tmp_path)
    assert len(prints) == 1, f"{len(prints)} different R+C netlists from 6 extractions"


def fingerprints(texts, tmp_path) -> set:
    """char.sha of each netlist text (written to a file of its own)."""
    from fractionswing.flows import char
    out = set()
    for i, t in enumerate(texts):
        f = tmp_path / f"run{i}.spice"
        f.write_text(t)
        out.add(char.sha(f))
    return out


# ---- limits (issue 24) -----------------------------------------------------------------

def test_repeatability_fingerprint_at_its_limit(pex_dir, tmp_path):
    """The repeatability check allows no difference in any value: an extracted netlist
    with what Magic varies from run to run changed (its parasitic lines in reverse order,
    renumbered, each capacitor's and resistor's ends swapped) has the same fingerprint;
    the same netlist with one capacitance 1 in its last printed digit higher (each of
    the first three whose last digit is not 9, in turn) has another."""
    text = (pex_dir / "pex" / "dsl_buf_x1.spice").read_text()
    lines = text.splitlines()
    par = [i for i, l in enumerate(lines) if l[:1] in "CR" and len(l.split()) >= 4]
    assert len(par) > 10
    shuffled = list(lines)
    for n, (i, j) in enumerate(zip(par, reversed(par))):
        w = lines[j].split()
        shuffled[i] = " ".join([f"{w[0][0]}{n + 1000}", w[2], w[1]] + w[3:])
    assert "\n".join(shuffled) != text
    assert len(fingerprints([text, "\n".join(shuffled) + "\n"], tmp_path)) == 1
    caps = [i for i in par if lines[i][0] == "C" and not re.match(r"[0-9.]*9[a-zA-Z]*$", lines[i].split()[3])]
    assert len(caps) >= 3
    for i in caps[:3]:
        w = lines[i].split()
        m = re.fullmatch(r"([0-9.]+?)(\d)([a-zA-Z]*)", w[3])
        assert m, w
        last = f"{m.group(1)}{int(m.group(2)) + 1}{m.group(3)}"
        bumped = list(lines)
        bumped[i] = " ".join(w[:3] + [last] + w[4:])
        assert len(fingerprints([text, "\n".join(bumped) + "\n"], tmp_path)) == 2, (lines[i], last)


@pytest.mark.parametrize("dl, differs", [(1e-4, True), (-1e-4, True), (0.4e-4, False), (-0.4e-4, False)])
def test_resistor_length_at_its_limit(pex_dir, schematic_resistors, schematic_devices, tmp_path, dl, differs):
    """pex.resistors sums each model's lengths to 4 decimals (um) and the check wants the
    schematic's sum exactly: one segment of vref_gen's extracted resistors (each in turn)
    1e-4 um longer or shorter differs; 0.4e-4 um (below the fourth decimal) does not."""
    c = "vref_gen"
    src = pex_dir / "pex" / f"{c}.spice"
    text = src.read_text()
    segs = [m for m in re.finditer(r"^X\S+ .*sky130_fd_pr__res_\S+ l=([0-9.]+)$", text, re.M)]
    assert len(segs) >= 3 and pex.check(src, c, schematic_devices[c], schematic_resistors[c]) == []
    for m in segs:
        new = f"{float(m.group(1)) + dl:.5f}"
        p = tmp_path / f"{c}.spice"
        p.write_text(text[:m.start(1)] + new + text[m.end(1):])
        errs = pex.check(p, c, schematic_devices[c], schematic_resistors[c])
        assert errs == ([f"resistor lengths differ from the schematic: extracted {pex.resistors(p.read_text())}, "
                         f"schematic {schematic_resistors[c]}"] if differs else []), (m.group(0), errs)


def test_resistor_count_and_garble():
    """A segment of mult=2 counts twice; a resistor line without a length is an error."""
    one = "X0 a b VGND sky130_fd_pr__res_xhigh_po_0p35 l=60\n"
    assert pex.resistors(one.replace("l=60", "l=60 mult=2")) == {"sky130_fd_pr__res_xhigh_po_0p35": 120.0}
    with pytest.raises(FsError, match="resistor without a length"):
        pex.resistors(one.replace(" l=60", ""))
