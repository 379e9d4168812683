"""LVS of every cell against its hand-drawn schematic, and damage tests: each damage
is made on a copy (a flattened GDS copy or a schematic copy in a temp dir) and each
asserts which check caught it (netgen's topology, pin or property verdict, the
schematic's port order, or the contact audit). All LVS runs, real and damaged, happen
once, in parallel. The schematic faults at the end are planted patches
(tests/cases/faults/lvs_*.patch) applied to a copy of xschem/<cell>.sch."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.flows import audit, cdl, lvs
from fractionswing.tech import template as T

from conftest import fault_copy, fault_patch, flat_copy, write_cell
from fractionswing import cores

XOR = "dsl_xor2_x1"
BUF = "dsl_buf_x1"
LI1_LABEL = (67, 5)
# the cascode drain qa of the buffer's load stage: its source/drain in the lower NMOS row,
# as the plan placed it
QA_COL = min((y0, x) for net, x, y0, _ in registry.draw(BUF).sd if net == "qa")[1] / 1000.0
QA_Y = (T.N_DIFF_Y0 + 590 / 2) / 1000.0


def _swap_labels(c, a, b):
    n = 0
    for lab in c.labels:
        if (lab.layer, lab.texttype) == LI1_LABEL and lab.text in (a, b):
            lab.text = b if lab.text == a else a
            n += 1
    assert n >= 2, f"labels {a}/{b} not found in {c.name}"


def _remove(c, polys):
    keys = {_key(p) for p in polys}
    layers = {(p.layer, p.datatype) for p in polys}
    gone = [p for p in c.polygons if (p.layer, p.datatype) in layers and _key(p) in keys]
    assert len(gone) == len(polys), "could not find the shapes to remove"
    c.remove(*gone)


def _key(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(v, 4) for v in (x0, y0, x1, y1))


def _cascode_drain(cell, gds):
    """The audit's source/drain node of the cascode drain qa (two licons)."""
    nodes = [n for n in audit.audit_gds(gds, cell) if n.kind == "source/drain"
             and abs(n.where[0] - QA_COL) < 0.2 and abs(n.where[1] - QA_Y) < 0.2]
    assert len(nodes) == 1 and nodes[0].count >= 2, f"cascode drain of {cell}: {nodes}"
    return nodes[0]


def _cascode_link(c):
    """The li1 that leaves the cascode drain strip upward (to the PMOS drain above): qa's
    only way out of the lower row."""
    hits = []
    for p in c.get_polygons(layer=67, datatype=20):
        (x0, y0), (x1, y1) = p.bounding_box()
        if abs((x0 + x1) / 2 - QA_COL) < 1e-3 and y0 < 1.0 < y1 <= T.P_CENTER / 1000 + 0.1:
            hits.append(p)
    assert len(hits) == 1, f"cascode-to-PMOS li1 link not found uniquely: {len(hits)}"
    return hits


def _sch_copy(src: Path, out: Path, edit) -> Path:
    text = src.read_text()
    new = edit(text)
    assert new != text, "schematic edit changed nothing"
    out.write_text(new)
    return out


def _gate(name, net):
    """Edit: the gate lab_pin of instance `name` (the one at the G terminal) -> net."""
    def edit(text):
        m = re.search(rf"^C \{{sky130_fd_pr/\w+\.sym\}} (-?\d+) (-?\d+) 0 0 \{{name={name} ",
                      text, re.M)
        assert m, f"instance {name} not found"
        x, y = int(m.group(1)) - 20, int(m.group(2))
        return re.sub(rf"^(C \{{lab_pin\.sym\}} {x} {y} .*lab=)\w+\}}$", rf"\g<1>{net}}}",
                      text, count=1, flags=re.M)
    return edit


@pytest.fixture(scope="session")
def lvs_runs(tmp_path_factory, cells):
    """{name: Result or FsError}: every real cell and every damage, in parallel."""
    d = tmp_path_factory.mktemp("lvs")
    jobs = {c: dict(cell=c) for c in cells}

    # (a) true and complement of input A swapped in a layout copy of the XOR
    c = flat_copy(XOR, "xor_swap_a")
    _swap_labels(c, "A", "A_N")
    jobs["swap_a_layout"] = dict(cell=XOR, gds=write_cell(c, d / "a.gds"), top=c.name)
    # (b) the cascode node cut: the li1 from cascode drain to PMOS drain opened just above
    # the cascode's strip (its part from 1.0 um up stays: qa's other branches keep it)
    c = flat_copy(BUF, "buf_cut")
    link = _cascode_link(c)
    _remove(c, link)
    (x0, y0), (x1, y1) = link[0].bounding_box()
    c.add(gdstk.rectangle((x0, 1.0), (x1, y1), layer=67, datatype=20))
    jobs["cascode_cut"] = dict(cell=BUF, gds=write_cell(c, d / "b.gds"), top=c.name)
    # (c) every licon of the cascode drain removed; and one of its pair removed
    node = _cascode_drain(BUF, flat_write(BUF, d))
    for tag, polys in (("drain_open", node.contacts), ("drain_single", node.contacts[1:])):
        c = flat_copy(BUF, f"buf_{tag}")
        _remove(c, polys)
        g = write_cell(c, d / f"{tag}.gds")
        jobs[tag] = dict(cell=BUF, gds=g, top=c.name)
        jobs[tag + ":audit"] = (g, c.name, node.where)
    # (d) schematic copy: inputs A and B swapped in one branch of the XOR tree
    src = cdl.schematic(XOR)
    jobs["swap_ab_sch"] = dict(cell=XOR, sch=_sch_copy(
        src, d / f"{XOR}.sch", lambda t: _gate("MB1", "qa")(_gate("MT1", "qb")(t))))
    # (a') the same swap as (a) in a schematic copy (A <-> A_N on the cascodes and loads)
    (d / "swapa").mkdir()
    jobs["swap_a_sch"] = dict(cell=XOR, sch=_sch_copy(src, d / "swapa" / f"{XOR}.sch",
                                                      _swap_pins_a))
    # a wrong W in a schematic copy: matches uniquely but with a property error
    (d / "w").mkdir()
    jobs["wrong_w"] = dict(cell=XOR, sch=_sch_copy(
        src, d / "w" / f"{XOR}.sch",
        lambda t: t.replace("{name=MT1 W=0.59 ", "{name=MT1 W=0.80 ", 1)))

    def run(job):
        if isinstance(job, tuple):
            return audit.audit_gds(job[0], job[1])
        try:
            return lvs.lvs(**job)
        except FsError as e:
            return e
    with ThreadPoolExecutor(max_workers=cores()) as ex:
        results = dict(zip(jobs, ex.map(run, jobs.values())))
    results["_drain_where"] = node.where
    return results


def flat_write(cell, d):
    return write_cell(flat_copy(cell, cell), d / "flat" / f"{cell}.gds")


def _swap_pins_a(text):
    """A <-> A_N on every lab_pin of the schematic (ipins untouched)."""
    return re.sub(r"lab=(A_N|A)\}$", lambda m: "lab=" + ("A" if m.group(1) == "A_N" else "A_N")
                  + "}", text, flags=re.M)


def _result(runs, name):
    r = runs[name]
    if isinstance(r, Exception):
        pytest.fail(f"{name}: {r}")
    return r


def test_cell_matches_schematic(cell, lvs_runs):
    r = _result(lvs_runs, cell)
    assert r.final == lvs.MATCH and not r.property_errors and r.ok, lvs.short_report(r)
    assert r.counts["layout"] == r.counts["schematic"] and r.counts["layout"][0] > 0


@pytest.mark.parametrize("name", ["swap_a_layout", "swap_a_sch"])
def test_damage_a_swapped_pair_fails(name, lvs_runs):
    """A <-> A_N in a layout copy (labels) or a schematic copy: same graph, but the
    port names pin it down, and netgen finds connections swapped."""
    r = _result(lvs_runs, name)
    assert not r.ok and r.reason == "swapped", lvs.short_report(r)


def test_damage_b_cascode_node_cut_fails(lvs_runs):
    r = _result(lvs_runs, "cascode_cut")
    assert not r.ok and r.reason == "topology", lvs.short_report(r)
    assert r.counts["layout"][1] == r.counts["schematic"][1] + 1   # qa split in two


def _audit_flags(runs, tag, problem):
    where = runs["_drain_where"]
    return [n for n in runs[tag + ":audit"] if n.problem == problem
            and n.kind == "source/drain" and abs(n.where[0] - where[0]) < 0.01
            and abs(n.where[1] - where[1]) < 0.01]


def test_damage_c_all_drain_contacts_removed_fails(lvs_runs):
    r = _result(lvs_runs, "drain_open")
    assert not r.ok and r.reason == "topology", lvs.short_report(r)
    assert _audit_flags(lvs_runs, "drain_open", "open"), "audit missed the open drain"


def test_damage_c_one_of_pair_removed_audit_flags_lvs_passes(lvs_runs):
    r = _result(lvs_runs, "drain_single")
    assert r.ok, lvs.short_report(r)
    assert _audit_flags(lvs_runs, "drain_single", "single"), \
        "audit did not flag the drain left with one licon"


def test_damage_d_inputs_swapped_in_schematic_fails(lvs_runs):
    r = _result(lvs_runs, "swap_ab_sch")
    assert not r.ok and r.reason == "topology", lvs.short_report(r)


def test_damage_wrong_width_is_a_property_error(lvs_runs):
    r = _result(lvs_runs, "wrong_w")
    assert not r.ok and r.reason == "property", lvs.short_report(r)
    assert any("0.8" in p for p in r.property_errors)


def test_parse_needs_the_last_final_result():
    ok = "Final result: Circuits match uniquely.\n"
    assert lvs.parse(ok, "c").ok
    assert lvs.parse(ok + "Final result: Netlists do not match.\n", "c").reason == "topology"
    assert lvs.parse("", "c").reason == "other"
    assert lvs.parse(ok + "Property errors were found.\n", "c").reason == "property"
    assert lvs.parse("Final result: Top level cell failed pin matching.\n", "c").reason == "pins"


def test_schematic_pins_must_be_in_pins_order(tmp_path):
    src = cdl.schematic(BUF).read_text()
    bad = src.replace("{name=p1 lab=A}", "{name=p1 lab=TMP}").replace(
        "{name=p2 lab=A_N}", "{name=p2 lab=A}").replace("{name=p1 lab=TMP}", "{name=p1 lab=A_N}")
    assert bad != src
    p = tmp_path / f"{BUF}.sch"
    p.write_text(bad)
    with pytest.raises(FsError, match="not PINS order"):
        cdl.check_ports(cdl.netlist(p), BUF)


def test_missing_symbol_is_an_error(tmp_path):
    p = tmp_path / f"{BUF}.sch"
    p.write_text(cdl.schematic(BUF).read_text().replace("nfet_01v8.sym", "nfet_nosuch.sym"))
    with pytest.raises(FsError, match="symbol missing"):
        cdl.netlist(p)


def test_main_exit_codes(cells, tmp_path, capsys):
    with pytest.raises(FsError, match="unknown cell"):
        lvs.main(["no_such_cell"])
    assert lvs.main([cells[0]], 1, outdir=tmp_path) == 0
    assert "PASS" in (tmp_path / f"{cells[0]}.rpt").read_text()


def test_committed_cdl_is_regenerated_exactly(cell, tmp_path):
    """cdl/<cell>.cdl is the xschem netlist of the hand-drawn schematic, as committed."""
    fresh = cdl.write(cell, tmp_path / f"{cell}.cdl").read_text()
    assert (cdl.CDL_DIR / f"{cell}.cdl").read_text() == fresh


def test_damaged_cdl_differs_from_the_schematic(tmp_path):
    fresh = cdl.write("dsl_buf_x1", tmp_path / "x.cdl").read_text()
    damaged = (cdl.CDL_DIR / "dsl_buf_x1.cdl").read_text().replace("W=0.59", "W=0.60", 1)
    assert damaged != (cdl.CDL_DIR / "dsl_buf_x1.cdl").read_text() and damaged != fresh


# ---------------------------------------------------------------- planted schematic faults
MUX = "dsl_mux2_x1"
# name: (cell, fault patch or None for a plain copy)
SCH_FAULTS = {"xor2_copy": (XOR, None), "xor2_port_swap": (XOR, "lvs_xor2_port_swap"),
              "mux2_copy": (MUX, None), "mux2_port_swap": (MUX, "lvs_mux2_port_swap"),
              "w_past": (XOR, "lvs_xor2_w_past"), "w_inside": (XOR, "lvs_xor2_w_inside"),
              "l_past": (XOR, "lvs_xor2_l_past"), "l_inside": (XOR, "lvs_xor2_l_inside")}
# the two ports each swap exchanges in the .subckt line
SWAPS = {"xor2_port_swap": ("A", "A_N"), "mux2_port_swap": ("A0", "A1")}


def _sch_path(cell):
    return f"xschem/{cell}.sch"


@pytest.fixture(scope="module")
def sch_fault_runs(tmp_path_factory):
    """{name: Result or FsError}: LVS of each cell's real layout against a copy of its
    schematic, plain or with a fault patch applied, in parallel."""
    d = tmp_path_factory.mktemp("lvs_faults")
    jobs = {}
    for name, (cell, patch) in SCH_FAULTS.items():
        root = d / name
        if patch:
            fault_copy(patch, [_sch_path(cell)], root)
        else:
            (root / "xschem").mkdir(parents=True)
            shutil.copy2(cdl.schematic(cell), root / _sch_path(cell))
        jobs[name] = dict(cell=cell, sch=root / _sch_path(cell))

    def run(job):
        try:
            return lvs.lvs(**job)
        except FsError as e:
            return e
    with ThreadPoolExecutor(max_workers=cores()) as ex:
        return dict(zip(jobs, ex.map(run, jobs.values())))


def _schematic_only(name):
    """The fault patch changes the cell's schematic and nothing else."""
    cell, patch = SCH_FAULTS[name]
    changed = re.findall(r"^\+\+\+ b/(\S+)", fault_patch(patch).read_text(), re.M)
    assert changed == [_sch_path(cell)], f"{patch} changes {changed}"


@pytest.mark.parametrize("name", ["xor2_copy", "mux2_copy"])
def test_schematic_copy_matches(name, sch_fault_runs):
    """The unpatched copy, the control for the faults below: same path, same flow."""
    r = _result(sch_fault_runs, name)
    assert r.ok and not r.port_errors, lvs.short_report(r)


@pytest.mark.parametrize("name", sorted(SWAPS))
def test_ports_swapped_in_schematic_fail_lvs(name, sch_fault_runs):
    """Two ports exchanged in the schematic's .subckt line: netgen pairs pins by name
    and matches uniquely, so only LVS's port-order check against PINS catches it.
    The patch changes only xschem/<cell>.sch (checked here): the layout, and so its
    DRC, is untouched, and the fault fails LVS alone."""
    _schematic_only(name)
    cell = SCH_FAULTS[name][0]
    r = _result(sch_fault_runs, name)
    want = list(registry.get(cell).PINS)
    a, b = SWAPS[name]
    have = [b if p == a else a if p == b else p for p in want]
    assert r.final == lvs.MATCH and not r.property_errors, lvs.short_report(r)
    assert not r.ok and r.reason == "ports", lvs.short_report(r)
    assert len(r.port_errors) == 1, r.port_errors
    line = r.port_errors[0]
    assert line.startswith(f"{cell}:") and " ".join(have) in line and " ".join(want) in line
    rpt = lvs.short_report(r)
    assert "verdict   FAIL (ports)" in rpt and f"ports     {line}" in rpt


def _sizes(patch, key):
    """(old, new, netgen's delta 2|a-b|/(a+b)) of the device value `key` a patch changes."""
    text = fault_patch(patch).read_text()
    old, new = (float(re.search(rf"^{s}C .* {key}=([\d.]+) ", text, re.M).group(1))
                for s in ("-", r"\+"))
    return old, new, 2 * abs(new - old) / (new + old)


@pytest.mark.parametrize("key,name,fails", [("W", "w_past", True), ("W", "w_inside", False),
                                            ("L", "l_past", True), ("L", "l_inside", False)])
def test_device_size_at_the_netgen_tolerance(key, name, fails, sch_fault_runs):
    """MT1's W (0.59) or L (0.15) changed in a schematic copy, just past and just inside
    the kit's 1 % tolerance (sky130A_setup.tcl: tolerance {w 0.01} {l 0.01}, delta =
    2|a-b|/(a+b)): past is a property error, inside matches. The patch changes only
    xschem/dsl_xor2_x1.sch (checked here): the layout, and so its DRC, is untouched,
    and the fault past the tolerance fails LVS alone."""
    _schematic_only(name)
    old, new, delta = _sizes(SCH_FAULTS[name][1], key)
    assert (delta > 0.01) == fails and 0.009 < delta < 0.011, (old, new, delta)
    r = _result(sch_fault_runs, name)
    if not fails:
        assert r.ok, lvs.short_report(r)
        return
    assert not r.ok and r.reason == "property", lvs.short_report(r)
    assert any(p.startswith(f"{key.lower()} circuit1: {old:g} ") and f"circuit2: {new:g} " in p
               for p in r.property_errors), r.property_errors


def _fractionswing(*args, cwd):
    exe = Path(sys.executable).with_name("fractionswing")
    assert exe.is_file(), f"{exe} not installed"
    return subprocess.run([str(exe), *args], cwd=cwd, capture_output=True, text=True,
                          timeout=600)


def test_cli_lvs_readme_line(tmp_path):
    """README's `fractionswing lvs dsl_xor2_x1` through the installed command (it writes
    build/lvs/dsl_xor2_x1.rpt, as that command does)."""
    r = _fractionswing("lvs", XOR, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(rf"^ok   {XOR}: {re.escape(lvs.MATCH)} \(", r.stdout, re.M), r.stdout
    assert "lvs: 1/1 match" in r.stdout, r.stdout


def test_cli_lvs_unknown_cell_is_one_line_exit_2(tmp_path):
    r = _fractionswing("lvs", "nokit_cell", cwd=tmp_path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stdout == "" and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert r.stderr.startswith("error: unknown cell nokit_cell"), r.stderr
