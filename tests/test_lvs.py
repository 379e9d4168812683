"""LVS of every cell against its hand-drawn schematic, and damage tests: each damage
is made on a copy (a flattened GDS copy, a copy of a committed CDL view, or a schematic
copy in a temp dir) and each asserts which check caught it (netgen's topology, swap,
pin or property verdict, the schematic's port order, or the contact audit). All LVS
runs, real and damaged, happen once, in parallel (lvs_runs). The schematic faults are
planted patches (tests/cases/faults/lvs_*.patch) applied to a copy of
xschem/<cell>.sch. test_cell_matches_schematic is one test per cell, so a damaged cell
fails its own case alone; `fractionswing lvs` over several cells is checked with one
cell damaged and one intact (test_main_fails_one_cell_on_a_bad_report_or_schematic)."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.flows import audit, cdl, lvs
from fractionswing.tech import template as T

from conftest import fault_copy, fault_patch, first_on_path, flat_copy, write_cell
from fractionswing import cores

XOR = "dsl_xor2_x1"
BUF = "dsl_buf_x1"
MUX = "dsl_mux2_x1"
LI1_LABEL = (67, 5)
# the cascode drain qa of the buffer's load stage: its source/drain in the lower NMOS row,
# as the plan placed it
QA_COL = min((y0, x) for net, x, y0, _ in registry.draw(BUF).sd if net == "qa")[1] / 1000.0
QA_Y = (T.N_DIFF_Y0 + 590 / 2) / 1000.0


def _swap_labels(c, *pairs):
    """Exchange the li1 pin labels of each pair (a, b) in layout copy `c`."""
    swap = {a: b for a, b in pairs} | {b: a for a, b in pairs}
    seen = Counter()
    for lab in c.labels:
        if (lab.layer, lab.texttype) == LI1_LABEL and lab.text in swap:
            seen[lab.text] += 1
            lab.text = swap[lab.text]
    assert set(seen) == set(swap), f"labels {sorted(swap)} not all found in {c.name}: {seen}"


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


# ---------------------------------------------------------------- planted schematic faults
# name: (cell, fault patch or None for a plain copy), each LVS'd against the cell's layout
SCH_FAULTS = {"xor2_copy": (XOR, None), "xor2_port_swap": (XOR, "lvs_xor2_port_swap"),
              "mux2_copy": (MUX, None), "mux2_port_swap": (MUX, "lvs_mux2_port_swap"),
              "w_past": (XOR, "lvs_xor2_w_past"), "w_inside": (XOR, "lvs_xor2_w_inside"),
              "l_past": (XOR, "lvs_xor2_l_past"), "l_inside": (XOR, "lvs_xor2_l_inside"),
              "w_low_past": (XOR, "lvs_xor2_w_low_past"),
              "w_low_inside": (XOR, "lvs_xor2_w_low_inside"),
              "l_low_past": (XOR, "lvs_xor2_l_low_past"),
              "l_low_inside": (XOR, "lvs_xor2_l_low_inside"),
              "xor2_swap_ab": (XOR, "lvs_xor2_swap_ab"),
              "xor2_swap_a_legs": (XOR, "lvs_xor2_swap_a_legs"),
              "mux2_swap_s_legs": (MUX, "lvs_mux2_swap_s_legs"),
              "mux2_swap_s_a0": (MUX, "lvs_mux2_swap_s_a0")}
# the two ports each port swap exchanges in the .subckt line
SWAPS = {"xor2_port_swap": ("A", "A_N"), "mux2_port_swap": ("A0", "A1")}
# the committed CDL view of the buffer, copied, with MTX's W=0.59 changed (None: as is)
CDL_W = {"cdl_copy": None, "cdl_w_past": "0.596", "cdl_w_inside": "0.5955"}


def _sch_path(cell):
    return f"xschem/{cell}.sch"


def _cdl_copy(d: Path, w: str | None) -> Path:
    """A copy of cdl/dsl_buf_x1.cdl under `d`, with device MTX's W=0.59 set to `w`."""
    text = (cdl.CDL_DIR / f"{BUF}.cdl").read_text()
    if w is not None:
        new = re.sub(r"^(XMTX .* W=)0\.59 ", rf"\g<1>{w} ", text, count=1, flags=re.M)
        assert new != text, "MTX W=0.59 not found in the committed CDL"
        text = new
    d.mkdir(parents=True)
    out = d / f"{BUF}.cdl"
    out.write_text(text)
    return out


@pytest.fixture(scope="session")
def lvs_runs(tmp_path_factory, cells):
    """{name: Result or FsError}: every real cell and every damage, in parallel."""
    d = tmp_path_factory.mktemp("lvs")
    jobs = {c: dict(cell=c) for c in cells}

    # (a) true and complement of input A swapped in a layout copy of the XOR
    c = flat_copy(XOR, "xor_swap_a")
    _swap_labels(c, ("A", "A_N"))
    jobs["swap_a_layout"] = dict(cell=XOR, gds=write_cell(c, d / "a.gds"), top=c.name)
    # the MUX2's select legs S <-> S_N, and its inputs S <-> A0 (pair for pair), in
    # layout copies
    for tag, pairs in (("mux2_swap_s_legs_layout", [("S", "S_N")]),
                       ("mux2_swap_s_a0_layout", [("S", "A0"), ("S_N", "A0_N")])):
        c = flat_copy(MUX, tag)
        _swap_labels(c, *pairs)
        jobs[tag] = dict(cell=MUX, gds=write_cell(c, d / f"{tag}.gds"), top=c.name)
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
    # schematic copies, plain or with a planted fault
    for name, (cell, patch) in SCH_FAULTS.items():
        root = d / name
        if patch:
            fault_copy(patch, [_sch_path(cell)], root)
        else:
            (root / "xschem").mkdir(parents=True)
            shutil.copy2(cdl.schematic(cell), root / _sch_path(cell))
        jobs[name] = dict(cell=cell, sch=root / _sch_path(cell))
    # the buffer's layout against copies of its committed CDL view
    for name, w in CDL_W.items():
        jobs[name] = dict(cell=BUF, sch=_cdl_copy(d / name, w))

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


def _result(runs, name):
    r = runs[name]
    if isinstance(r, Exception):
        pytest.fail(f"{name}: {r}")
    return r


def test_cell_matches_schematic(cell, lvs_runs):
    r = _result(lvs_runs, cell)
    assert r.final == lvs.MATCH and not r.property_errors and r.ok, lvs.short_report(r)
    assert r.counts["layout"] == r.counts["schematic"] and r.counts["layout"][0] > 0


def _implicated(r):
    """The schematic nets netgen names where the two graphs part."""
    return sorted({b for _, b in r.nets})


@pytest.mark.parametrize("name,nets", [
    ("swap_a_layout", ["m1", "m2"]), ("xor2_swap_a_legs", ["m1", "m2"]),
    ("mux2_swap_s_legs_layout", ["m0", "m1"]), ("mux2_swap_s_legs", ["m0", "m1"])])
def test_damage_a_swapped_pair_fails(name, nets, lvs_runs):
    """A <-> A_N of the XOR, or S <-> S_N of the MUX2, in a layout copy (labels) or a
    schematic copy (patch): same graph, but the port names pin it down, and netgen
    finds connections swapped ("match locally but not globally") at the tree nodes the
    swapped pair's stage drives (the XOR's A stage gates the top devices on m1/m2; the
    MUX2's S stage gates MBS/MBSN, the drains m1/m0)."""
    if name in SCH_FAULTS:
        _schematic_only(name)
    r = _result(lvs_runs, name)
    assert not r.ok and r.reason == "swapped", lvs.short_report(r)
    assert "match locally but not globally" in r.report and not r.pins, lvs.short_report(r)
    assert _implicated(r) == nets, lvs.short_report(r)


S_A0 = sorted([("S", "A0"), ("A0", "S"), ("S_N", "A0_N"), ("A0_N", "S_N")])


@pytest.mark.parametrize("name", ["mux2_swap_s_a0_layout", "mux2_swap_s_a0"])
def test_mux2_inputs_exchanged_fail_pin_matching(name, lvs_runs):
    """Two inputs of an asymmetric cell exchanged: the MUX2's pair S/S_N with its pair
    A0/A0_N, in a layout copy (labels) or a schematic copy (patch). The graph is the
    same (every input has the same load stage), so netgen matches the netlists uniquely,
    then fails pin matching: each of the four pins lands on the other input's net."""
    if name in SCH_FAULTS:
        _schematic_only(name)
    r = _result(lvs_runs, name)
    assert not r.ok and r.reason == "pins", lvs.short_report(r)
    assert r.final == "Top level cell failed pin matching.", lvs.short_report(r)
    assert "Netlists match uniquely." in r.report and not r.property_errors
    assert sorted(r.pins) == S_A0, lvs.short_report(r)
    rpt = lvs.short_report(r)
    assert "verdict   FAIL (pins)" in rpt and "pin       layout S is schematic A0" in rpt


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
    _schematic_only("xor2_swap_ab")
    r = _result(lvs_runs, "xor2_swap_ab")
    assert not r.ok and r.reason == "topology", lvs.short_report(r)


def test_parse_needs_the_last_final_result():
    ok = "Final result: Circuits match uniquely.\n"
    assert lvs.parse(ok, "c").ok
    assert not lvs.parse("Final result: Circuits match uniquely\n", "c").ok
    assert lvs.parse(ok + "Final result: Netlists do not match.\n", "c").reason == "topology"
    assert lvs.parse("", "c").reason == "other"
    assert lvs.parse(ok + "Property errors were found.\n", "c").reason == "property"
    assert lvs.parse("Final result: Top level cell failed pin matching.\n", "c").reason == "pins"


def test_parse_reads_pin_mismatches_and_implicated_nets():
    rep = ("Net: a_1_2#      |Net: m0\nNet: a_3_4#      |\n"
           "S                |A0 **Mismatch**\nA0               |S **Mismatch**\n"
           "X                |X\nFinal result: Top level cell failed pin matching.\n")
    r = lvs.parse(rep, "c")
    assert r.reason == "pins" and r.pins == [("S", "A0"), ("A0", "S")]
    assert r.nets == [("a_1_2#", "m0"), ("a_3_4#", "")]


def buf_schematic_fault(fault: str, tmp_path: Path) -> Path:
    """A copy of dsl_buf_x1's schematic with the static-source fault `fault` applied."""
    return fault_copy(fault, [_sch_path(BUF)], tmp_path) / _sch_path(BUF)


def test_schematic_pins_must_be_in_pins_order(tmp_path):
    """Pins A and A_N drawn in swapped order (fault lvs_buf_pins_out_of_order)."""
    assert cdl.check_ports(cdl.netlist(cdl.schematic(BUF)), BUF) is None
    p = buf_schematic_fault("lvs_buf_pins_out_of_order", tmp_path)
    with pytest.raises(FsError, match="not PINS order"):
        cdl.check_ports(cdl.netlist(p), BUF)


def test_missing_symbol_is_an_error(tmp_path):
    """Its nfets drawn with a symbol that does not exist (fault lvs_buf_missing_symbol)."""
    p = buf_schematic_fault("lvs_buf_missing_symbol", tmp_path)
    with pytest.raises(FsError, match="symbol missing"):
        cdl.netlist(p)


def test_main_exit_codes(cells, tmp_path, capsys):
    with pytest.raises(FsError, match="unknown cell"):
        lvs.main(["no_such_cell"])
    assert lvs.main([cells[0]], 1, outdir=tmp_path) == 0
    assert "PASS" in (tmp_path / f"{cells[0]}.rpt").read_text()


# a damaged netgen: the real one, then the report of dsl_buf_x1 (the layout's top,
# argv[3] "<netlist> <top>") removed, cut before its "Final result:" line, or emptied
FAKE_NETGEN = """#!{python}
import subprocess, sys
from pathlib import Path
rc = subprocess.run([{real!r}, *sys.argv[1:]]).returncode
rep = Path(sys.argv[-1])
if sys.argv[3].split()[-1] == {cell!r}:
    {damage}
sys.exit(rc)
"""
REPORT_DAMAGE = {
    "report_missing": "rep.unlink()",
    "report_cut": "t = rep.read_text(); rep.write_text(t[:t.index('\\nFinal result:') + 1])",
    "report_empty": "rep.write_text('')"}


# planted faults on a copy of xschem/dsl_buf_x1.sch: cut inside its fifth instance line,
# one line of text that is not a schematic, emptied, removed
SCH_DAMAGE = {"sch_cut": "lvs_buf_sch_cut", "sch_garbage": "lvs_buf_sch_garbage",
              "sch_empty": "lvs_buf_sch_empty", "sch_missing": "lvs_buf_sch_missing"}
# what dsl_buf_x1's short report says for each damage: (verdict, a line)
BAD_INPUT = {
    "report_missing": ("error", f"netgen wrote no report for {BUF}"),
    "report_cut": ("other", "final     (no final result)"),
    "report_empty": ("other", "final     (no final result)"),
    "sch_cut": ("error", f"xschem exited 10 netlisting {BUF}.sch"),
    "sch_garbage": ("error", f"{BUF}.sch: xschem netlist has no device"),
    "sch_empty": ("error", f"{BUF}.sch: xschem netlist has no device"),
    "sch_missing": ("error", f"{BUF}.sch not found")}


@pytest.mark.parametrize("damage", list(BAD_INPUT))
def test_main_fails_one_cell_on_a_bad_report_or_schematic(damage, tmp_path, monkeypatch,
                                                          capsys):
    """`fractionswing lvs dsl_buf_x1 dsl_xor2_x1` (lvs.main) with one input of the
    buffer's check missing or garbled: netgen's report removed, cut before its "Final
    result:" line or emptied (by a wrapper around the real netgen), or the schematic
    cut inside an instance line (xschem exits 10), made text xschem cannot parse or
    empty (xschem writes an empty .subckt), or removed. The buffer fails, the intact
    XOR beside it passes, and the run exits 1 naming the buffer alone."""
    if damage in REPORT_DAMAGE:
        first_on_path(tmp_path / "bin", "netgen", FAKE_NETGEN.format(
            python=sys.executable, real=shutil.which("netgen"), cell=BUF,
            damage=REPORT_DAMAGE[damage]), monkeypatch)
    else:
        root = fault_copy(SCH_DAMAGE[damage], [_sch_path(c) for c in (BUF, XOR)],
                          tmp_path / "copy")
        monkeypatch.setattr(cdl, "SCH_DIR", root / "xschem")
    out = tmp_path / "out"
    assert lvs.main([BUF, XOR], 2, outdir=out) == 1
    printed = capsys.readouterr().out
    assert f"lvs: 1/2 match" in printed and printed.rstrip().endswith(f"; failing: {BUF}"), \
        printed
    assert "verdict   PASS (match)" in (out / f"{XOR}.rpt").read_text()
    verdict, line = BAD_INPUT[damage]
    rpt = (out / f"{BUF}.rpt").read_text()
    assert f"verdict   FAIL ({verdict})" in rpt and line in rpt, rpt
    if damage == "report_cut":
        cut = (out / f"{BUF}.netgen.out").read_text()
        assert "Subcircuit summary" in cut and "Final result" not in cut, cut
    if damage == "report_empty":
        assert (out / f"{BUF}.netgen.out").read_text() == ""


def test_committed_cdl_is_regenerated_exactly(cell, tmp_path):
    """cdl/<cell>.cdl is the xschem netlist of the hand-drawn schematic, as committed."""
    fresh = cdl.write(cell, tmp_path / f"{cell}.cdl").read_text()
    assert cdl.stale(cell, fresh=fresh) == []


def test_damaged_cdl_fails_the_regeneration_check(lvs_runs, tmp_path):
    """The committed view's gate is exact text (cdl.stale): a copy of cdl/dsl_buf_x1.cdl
    with MTX's W=0.59 changed by one digit fails it, both to 0.596 (netgen delta 1.01 %,
    past the kit's 1 % W tolerance) and to 0.5955 (0.93 %, inside it); the identical
    copy passes. LVS of the buffer's layout against the same copies shows why the gate
    is exact: it fails 0.596 but passes 0.5955, so a size changed within netgen's
    tolerance is caught by the regeneration check alone. (At 0.596 netgen resolves the
    buffer's A/A_N symmetry by property value, so it reports the W property error and
    then fails pin matching: verdict "pins".) A missing or empty view fails too."""
    fresh = cdl.view(BUF)
    d = tmp_path / "copies"
    copies = {name: _cdl_copy(d / name, w) for name, w in CDL_W.items()}
    assert cdl.stale(BUF, copies["cdl_copy"], fresh) == []
    line = next(n for n, ln in enumerate(fresh.splitlines(), 1) if ln.startswith("XMTX "))
    for name in ("cdl_w_past", "cdl_w_inside"):
        w = CDL_W[name]
        err = cdl.stale(BUF, copies[name], fresh)
        assert len(err) == 1 and f": line {line} is 'XMTX " in err[0] \
            and f" W={w} " in err[0] and " W=0.59 " in err[0].split(" gives ")[1], err
    assert cdl.stale(BUF, d / "nokit.cdl", fresh) == [f"{d / 'nokit.cdl'}: not found"]
    (d / "empty.cdl").write_text("")
    assert cdl.stale(BUF, d / "empty.cdl", fresh)[0].endswith(
        "line 1 is (end of file), xschem/dsl_buf_x1.sch gives '** sch_path: "
        "xschem/dsl_buf_x1.sch'")
    ok = _result(lvs_runs, "cdl_copy")
    assert ok.ok, lvs.short_report(ok)
    past = _result(lvs_runs, "cdl_w_past")
    assert not past.ok and past.reason == "pins", lvs.short_report(past)
    assert [p.split() for p in past.property_errors] == [
        ["w", "circuit1:", "0.59", "circuit2:", "0.596", "(delta=1.01%,", "cutoff=1%)"]], \
        past.property_errors
    inside = _result(lvs_runs, "cdl_w_inside")
    assert inside.ok, lvs.short_report(inside)


def _schematic_only(name):
    """The fault patch changes the cell's schematic and nothing else."""
    cell, patch = SCH_FAULTS[name]
    changed = re.findall(r"^\+\+\+ b/(\S+)", fault_patch(patch).read_text(), re.M)
    assert changed == [_sch_path(cell)], f"{patch} changes {changed}"


@pytest.mark.parametrize("name", ["xor2_copy", "mux2_copy"])
def test_schematic_copy_matches(name, lvs_runs):
    """The unpatched copy, the control for the faults below: same path, same flow."""
    r = _result(lvs_runs, name)
    assert r.ok and not r.port_errors, lvs.short_report(r)


@pytest.mark.parametrize("name", sorted(SWAPS))
def test_ports_swapped_in_schematic_fail_lvs(name, lvs_runs):
    """Two ports exchanged in the schematic's .subckt line: netgen pairs pins by name
    and matches uniquely, so only LVS's port-order check against PINS catches it.
    The patch changes only xschem/<cell>.sch (checked here): the layout, and so its
    DRC, is untouched, and the fault fails LVS alone."""
    _schematic_only(name)
    cell = SCH_FAULTS[name][0]
    r = _result(lvs_runs, name)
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


@pytest.mark.parametrize("key,name,fails", [
    ("W", "w_past", True), ("W", "w_inside", False), ("L", "l_past", True),
    ("L", "l_inside", False), ("W", "w_low_past", True), ("W", "w_low_inside", False),
    ("L", "l_low_past", True), ("L", "l_low_inside", False)])
def test_device_size_at_the_netgen_tolerance(key, name, fails, lvs_runs):
    """MT1's W (0.59) or L (0.15) changed in a schematic copy, too high and too low,
    just past and just inside the kit's 1 % tolerance (sky130A_setup.tcl: tolerance
    {w 0.01} {l 0.01}, delta = 2|a-b|/(a+b)): W 0.596 / 0.5955 and 0.5841 / 0.5842,
    L 0.1516 / 0.1515 and 0.1485 / 0.1486; past is a property error, inside matches.
    The patch changes only xschem/dsl_xor2_x1.sch (checked here): the layout, and so
    its DRC, is untouched, and the fault past the tolerance fails LVS alone."""
    _schematic_only(name)
    old, new, delta = _sizes(SCH_FAULTS[name][1], key)
    assert (delta > 0.01) == fails and 0.009 < delta < 0.011, (old, new, delta)
    r = _result(lvs_runs, name)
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
