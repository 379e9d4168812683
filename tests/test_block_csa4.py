"""Issue 15: the csa4 description (generated, every first-release cell, one driver per
net, terminated pairs), its exhaustive gate-level check, the refusal to route it while
cells lack a layout, and the kit-only comparison block csa4_kit routed and timed; with
damage tests proving each check can fail."""
import importlib.util
import re
import shutil

import pytest

from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing import unmet
from fractionswing.flows import block

from conftest import fault_folder

D, K = "csa4", "csa4_kit"
FIRST_RELEASE = registry.CELL_MODULES + registry.SUPPORT_MODULES + registry.DESCRIBED_MODULES


def make_design():
    spec = importlib.util.spec_from_file_location("make_design", block.BLOCKS / D / "make_design.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def unused_cells(insts) -> list[str]:
    used = {c for _, c, _ in insts}
    return [c for c in FIRST_RELEASE if c not in used]


# ---- the description ---------------------------------------------------------------
def test_design_is_the_generated_one(tmp_path):
    md = make_design()
    d = md.terminate(md.description())
    assert (block.BLOCKS / D / "design.yaml").read_text() == md.render(d)
    assert block.check_netlist(block.load(D)) == (block.BLOCKS / D / f"{D}.v").read_text()
    # damage: an edited design.yaml is no longer what the script writes
    shutil.copytree(block.BLOCKS / D, tmp_path / D)
    y = tmp_path / D / "design.yaml"
    y.write_text(y.read_text().replace('"usel3", dsl_ao22_x1', '"usel3", dsl_and2_x1'))
    assert y.read_text() != md.render(d)


def test_every_first_release_cell_is_used():
    assert len(FIRST_RELEASE) == len(set(FIRST_RELEASE)) == 22
    insts = block.instances(block.load(D))
    assert unused_cells(insts) == []
    # damage: without its one dsl_buf_x1 (and one of its iso_d2c_hi_x1) the check names them
    cut = [i for i in insts if i[1] != "dsl_buf_x1" and i[0] != "uso1" and i[0] != "uso3"]
    assert unused_cells(cut) == ["dsl_buf_x1", "iso_d2c_hi_x1"]


def test_one_driver_per_net_and_vref_inside():
    d = block.load(D)
    assert block.driver_errors(block.port_bits(d), block.instances(d)) == []
    assert "VREF" not in block.port_bits(d)
    conns = {n: c for n, _, c in block.instances(d)}
    assert conns["ugen"] == {"VREF": "vref_in"}
    assert conns["usw"]["VREF_IN"] == "vref_in" and conns["usw"]["SLEEP"] == "SLEEP"
    # damage: vref_gen left out, vref_in has no driver
    insts = [i for i in block.instances(d) if i[0] != "ugen"]
    assert any("vref_in has no driver" in e for e in block.driver_errors(block.port_bits(d), insts))


def test_every_dsl_pair_has_a_load_stage():
    md = make_design()
    raw = block.instances(md.description())
    assert md.unterminated(raw) == [("c1[3]", "c1_n[3]")]     # chain 1's carry out
    d = block.load(D)
    insts = block.instances(d)
    assert md.unterminated(insts) == []
    assert [n for n, c, _ in insts if c == "dsl_term"] == ["uterm_c13"]


def test_gate_level_exhaustive_with_sleep():
    _, (verdict, n) = block.gate_level(D)
    assert (verdict, int(n)) == ("PASS", 1024)


def test_gate_level_catches_a_damaged_model(tmp_path):
    """The mux model with its select inverted: csa4's gate-level check must fail."""
    vdir = tmp_path / "verilog"
    shutil.copytree(block.ROOT / "verilog", vdir)
    f = vdir / "dsl_mux2_x1.v"
    src = f.read_text()
    assert "( S & A1 ) | ( ~ S & A0 )" in src
    f.write_text(src.replace("( S & A1 ) | ( ~ S & A0 )", "( ~ S & A1 ) | ( S & A0 )"))
    _, (verdict, _) = block.gate_level(D, vdir)
    assert verdict == "FAIL"


def test_gate_level_catches_a_damaged_netlist(tmp_path):
    """The a0 | b0 carry with its output legs not swapped (an AND where an OR belongs)."""
    d = block.load(D)
    v = tmp_path / "bad.v"
    text = (block.BLOCKS / D / f"{D}.v").read_text()
    good = ".X(c1_n[0]), .X_N(c1[0])"
    assert good in text
    v.write_text(text.replace(good, ".X(c1[0]), .X_N(c1_n[0])"))
    _, (verdict, _) = block.simulate(D, v, d["testbench"], tmp_path, block.our_cells(d))
    assert verdict == "FAIL"


def test_logic_only_drops_bias_pins():
    text = ("  vref_gen ugen (.VREF(vref_in));\n  vref_sw usw (.SLEEP(SLEEP), .VREF(VREF), "
            ".VREF_IN(vref_in));\n  sky130_fd_sc_hd__inv_1 i (.A(a), .Y(y));\n")
    out = block.logic_only(text)
    assert "vref_gen ugen ();" in out and "vref_sw usw (.SLEEP(SLEEP), .VREF(VREF));" in out
    assert "sky130_fd_sc_hd__inv_1 i (.A(a), .Y(y));" in out


# ---- until the issue-11 cells have a layout ------------------------------------------
def test_csa4_is_refused_or_routable_by_the_registry():
    d = block.load(D)
    wait = [c for c in registry.DESCRIBED_MODULES if c not in registry.layout_names()]
    assert block.waiting_for(d) == sorted(wait)
    ready, notes = block.default_set(block.designs())
    assert {"slice", K} <= set(ready)
    if wait:
        assert D not in ready and len(notes) == 1 and all(c in notes[0] for c in wait)
        with pytest.raises(FsError, match=r"csa4 cannot be routed: no layout yet for cvsl_fa_x1") as e:
            block.run_all(D, log=lambda m: None)
        assert "\n" not in str(e.value)
        assert not (block.OUTROOT / D / "openroad.log").exists()
    else:
        assert D in ready and notes == []


def test_refusal_names_the_cells():
    d = {"top": "t", "instances": [["u", "dsl_fa_x1", {"A": "a", "B": "b", "CIN": "c",
                                                        "SUM": "s", "COUT": "o"}]]}
    if "dsl_fa_x1" in registry.layout_names():
        assert block.waiting_for(d) == []
    else:
        with pytest.raises(FsError, match="no layout yet for dsl_fa_x1"):
            block.refuse_unplaced(d)
    assert block.waiting_for({"top": "t", "instances": [["u", "dsl_buf_x1", {"A": "a", "X": "x"}]]}) == []


# ---- the kit-only comparison ----------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    # without its ngspice run (35 s; `make block` does it): CI's transistor-level run
    # is vref_island's, with the sleep/wake cycle
    return block.run_all(K, log=lambda m: None, spice=False)


def test_kit_block_routed_and_checked(kit):
    r = kit["openroad"]
    assert kit["ok"], block.OUTROOT / K / "report.md"
    assert r["router_violations"] == 0 and r["antenna"] == 0
    assert kit["magic"][0] == 0 and kit["klayout"][0] == 0 and kit["lvs"].ok
    assert kit["sim"] == ("PASS", "1024")
    v = (block.OUTROOT / K / f"{K}_in.v").read_text()
    assert "sky130_fd_sc_hd__" in v and not re.search(r"\b(dsl|ls|iso|vref|cvsl)_\w+ ", v)
    # no VREF stripe, via or pin (the global connection leaves an empty net only)
    text = (block.OUTROOT / K / f"{K}.def").read_text()
    assert "PIN VREF" not in text and not re.search(r"^\s*- VREF .*(ROUTED|met3)", text, re.M)


def test_kit_block_delay_and_energy(kit):
    s = kit["sta"]
    for c in block.STA_CORNERS:
        assert set(s[c]["paths"]) == {("A[0]", "CO"), ("A[0]", "S[3]"), ("CI", "CO"), ("CI", "S[3]")}
        assert all(x > 0 for x in s[c]["paths"].values())
        assert s[c]["power"]["total"] > s[c]["power"]["leakage"] > 0
    tt, ss = s["tt_025C_1v80"], s["ss_100C_1v60"]
    assert ss["paths"][("A[0]", "CO")] > tt["paths"][("A[0]", "CO")]
    assert tt["spice_path"] == pytest.approx(tt["paths"][("A[0]", "CO")], abs=1e-3)
    rep = (block.OUTROOT / K / "report.md").read_text()
    assert "energy per operation" in rep and "A[0] -> CO" in rep


def test_kit_testbench_count_is_read_through_its_include(tmp_path):
    """csa4_kit's testbench is csa4's, included: its vector count (1024) is read there; a
    testbench whose include is missing states none, an error."""
    assert block.tb_vectors(block.load(K)["testbench"]) == 1024
    tb = tmp_path / "tb.v"
    tb.write_text('`define CSA4_KIT\n`include "missing_tb.v"\n')
    with pytest.raises(FsError, match="missing_tb.v not found"):
        block.tb_vectors(tb)


def test_kit_synthesis_is_refused_when_broken(tmp_path):
    """An RTL that does not parse (fault block_csa4_kit_rtl_no_endmodule) stops the flow
    with Yosys named."""
    d = block.load(K, fault_folder("block_csa4_kit_rtl_no_endmodule", block.BLOCKS / K,
                                    tmp_path / "src"))
    with pytest.raises(FsError, match="yosys failed"):
        block.check_netlist(d, tmp_path)


POWER_LOG = ("POWER tt\nGroup Internal Switching Leakage Total\n"
             "Total                1.0e-05 2.0e-05 1.0e-10 3.0e-05 100.0%\nEND POWER tt\n")


@pytest.mark.parametrize("first, second", [("1.2000", "0.9000"), ("0.9000", "1.2000")])
def test_port_path_takes_the_worst_in_either_order(first, second):
    """Two paths between one pair of ports, unequal, in both orders: the slower counts;
    negative figures are kept as they are."""
    paths = [("A[0]", "CO"), ("CI", "S[3]")]
    log = (f"PORTPATH tt A[0] CO {first}\nPORTPATH tt CI S[3] -{second}\n"
           f"PORTPATH tt A[0] CO {second}\nPORTPATH tt CI S[3] -{first}\n")
    assert block.port_paths(log, "tt", paths) == {("A[0]", "CO"): 1.2, ("CI", "S[3]"): -0.9}


def test_port_path_missing_from_the_log_fails():
    """A log without the path report (or without one of the design's paths) fails."""
    with pytest.raises(FsError, match=r"no path report at tt for A\[0\] -> CO, CI -> CO"):
        block.port_paths(POWER_LOG, "tt", [("A[0]", "CO"), ("CI", "CO")])
    with pytest.raises(FsError, match=r"no path report at tt for CI -> CO$"):
        block.port_paths("PORTPATH tt A[0] CO 1.2\nPORTPATH ss CI CO 1.0\n", "tt",
                         [("A[0]", "CO"), ("CI", "CO")])


@pytest.mark.parametrize("first, second", [("0.8000", "0.6000"), ("0.6000", "0.8000")])
def test_spice_path_arrival_takes_the_worst(first, second):
    log = f"SPICEPATH tt {first}\nSPICEPATH tt {second}\nWNS tt 1.0\n"
    assert block.sta_results(log, [("tt", True)], [], "rc")["tt"]["spice_path"] == 0.8


def test_power_and_paths_are_read_from_the_log():
    log = "PORTPATH tt A[0] CO 1.2000\nPORTPATH tt A[0] CO 0.9000\n" + POWER_LOG
    assert block.port_paths(log, "tt", [("A[0]", "CO")]) == {("A[0]", "CO"): 1.2}
    assert block.power_total(log, "tt")["total"] == pytest.approx(3e-5)
    assert block.power_total(log, "ss") is None
    assert block.power_total(log.replace("Total       ", "Tot"), "tt") is None
    d = {"sdc": block.BLOCKS / K / "csa4_kit.sdc"}
    assert block.energy_fj({"total": 3e-5}, d) == pytest.approx(300.0)


# ---- a block that makes its own VREF (csa4's scheme, on laid-out cells) -----------------
V = "vref_island"
VF = block.ROOT / "tests/cases" / V


@pytest.fixture(scope="module")
def island():
    return block.run_all(V, folder=VF, log=lambda m: None)


def spice_within_or_listed(res):
    """STA within block.SPICE_TOL of ngspice on the island's path, or the miss listed in
    docs/unmet.md with the figure this run measured."""
    e = res["spice"]["error"]
    if e is not None and abs(e) <= block.SPICE_TOL:
        return True
    return e is not None and any(
        r["figure"].startswith(f"{V} block: STA vs ngspice") and f"{100 * e:+.1f} %" in r["measured"]
        for r in unmet.rows())


def test_vref_made_inside_routes_clean(island):
    """Clean in every check; STA against ngspice on its path within SPICE_TOL, or the miss
    docs/unmet.md lists at the measured figure (then block.ok says FAIL for that term
    alone)."""
    assert spice_within_or_listed(island), block.OUTROOT / V / "report.md"
    assert block.ok(dict(island, spice=dict(island["spice"], error=0.0)))
    assert island["magic"][0] == 0 and island["klayout"][0] == 0 and island["lvs"].ok
    assert island["sim"] == ("PASS", "32")
    text = (block.OUTROOT / V / f"{V}.def").read_text()
    assert "PIN VREF" not in text          # VREF is made inside: no block pin
    place = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in
             re.finditer(r"^\s*- (ugen|usw) \S+ \+ \w+ \( (\d+) (\d+) \)", text, re.M)}
    gx, sx = place["ugen"][0], place["usw"][0]
    gen_w = 74980
    assert sx == gx + gen_w and place["ugen"][1] == place["usw"][1]    # abutting
    spec = text[text.index("\nSPECIALNETS"):text.index("END SPECIALNETS")]
    vref = spec[spec.index("- VREF "):]
    vref = vref[:vref.index(";")]
    # the via2 in vref_gen's row (its VREF track at 0.69 um, the row unflipped)
    yc = place["ugen"][1] + 690
    vias = [int(x) for x, y in re.findall(r"\( (\d+) (\d+) \) M2M3_PR_R", vref) if int(y) == yc]
    # none over vref_gen, and on vref_sw only over its VREF part (x 2.14..3.68 um)
    assert not [x for x in vias if gx <= x < gx + gen_w]
    on_sw = [x - sx for x in vias if sx <= x < sx + 3680]
    assert on_sw and all(2140 < x < 3680 for x in on_sw)
    assert re.search(r"^\s*- vref_in \+ USE POWER ;", spec, re.M)   # joined by abutment


def test_vref_island_sleeps_and_wakes_in_spice(island):
    """Extracted block, vref_gen included: y clamped to 0 asleep, valid again after wake."""
    s = island["spice"]
    assert spice_within_or_listed(island)
    z = s["sleep"]
    assert z["ok"] and abs(z["level_V"]) < 0.18 and 0 < z["wake_ns"] < 6
    assert "sleep/wake" in (block.OUTROOT / V / "report.md").read_text()


def test_sleep_bench_and_its_verdict(tmp_path):
    d = {"top": "t", "inputs": ["a", "SLEEP"], "outputs": ["y"],
         "spice": {"from": "a", "to": "u/X", "toggle": "a", "period_ns": 4,
                   "sleep": {"pin": "SLEEP", "asleep": 0}}}
    b = block.spice_bench(d, tmp_path / "x.spice", ["a", "SLEEP", "y"], "tt_025C_1v80", "y")
    assert "VSLEEP SLEEP 0 PWL(0 0 12.0n 0 12.1n 1.8 18.0n 1.8 18.1n 0)" in b
    assert "Va a 0 PWL(0 0 4.0n 0 4.1n 1.8 8.0n 1.8 8.1n 0 10.0n 0 10.1n 1.8)" in b
    assert ".tran 10p 24.0n 0 50p" in b
    assert "trig v(SLEEP) val=0.9 fall=1 targ v(y) val=0.9 td=18.0n" in b
    good = block.sleep_result("SLEEP 1.2e-08 2.7e-09\n", {"asleep": 0}, 1.8)
    assert good["ok"] and good["wake_ns"] == pytest.approx(2.7)
    # damage: not clamped, never wakes, or the wrong clamp stated
    assert not block.sleep_result("SLEEP 0.9 2.7e-09\n", {"asleep": 0}, 1.8)["ok"]
    assert not block.sleep_result("SLEEP 1.2e-08 failed\n", {"asleep": 0}, 1.8)["ok"]
    assert not block.sleep_result("SLEEP 1.2e-08 2.7e-09\n", {"asleep": 1}, 1.8)["ok"]
    d["spice"]["sleep"]["pin"] = "NAP"
    with pytest.raises(FsError, match="sleep pin NAP"):
        block.spice_bench(d, tmp_path / "x.spice", [], "tt_025C_1v80", "y")


@pytest.mark.parametrize("asleep, level, wake, ok", [
    (0, 0.171, 2.7e-09, True), (0, 0.189, 2.7e-09, False), (0, -0.171, 2.7e-09, True),
    (0, -0.189, 2.7e-09, False), (1, 1.629, 2.7e-09, True), (1, 1.611, 2.7e-09, False),
    (1, 1.971, 2.7e-09, True), (1, 1.989, 2.7e-09, False),
    (0, 0.0, 1e-12, True), (0, 0.0, 0.0, False), (0, 0.0, -1e-12, False)])
def test_sleep_verdict_at_its_limits(asleep, level, wake, ok):
    """The clamp within 10 % of VDD (0.18 V at 1.8 V): 9.5 % off either side of the stated
    level passes, 10.5 % fails; the wake delay must be above 0."""
    assert block.sleep_result(f"SLEEP {level} {wake}\n", {"asleep": asleep}, 1.8)["ok"] is ok


def test_block_fails_when_sleep_fails(island):
    """The verdict's sleep term: the island with STA on ngspice's figure passes, and fails
    once its sleep/wake cycle does."""
    good = dict(island, spice=dict(island["spice"], error=0.0))
    bad = dict(good, spice=dict(good["spice"], sleep=dict(good["spice"]["sleep"], ok=False)))
    assert block.ok(good) and not block.ok(bad)


@pytest.mark.parametrize("e, listed, ok", [(0.145, False, True), (-0.145, False, True),
                                           (0.155, False, False), (-0.155, False, False),
                                           (0.155, True, True)])
def test_spice_miss_passes_only_listed(island, monkeypatch, e, listed, ok):
    """STA vs ngspice just inside SPICE_TOL passes either way, just past it only with
    docs/unmet.md's row at that figure."""
    rows = [r for r in unmet.rows() if not r["figure"].startswith(f"{V} block: STA vs ngspice")]
    if listed:
        rows.append({"figure": f"{V} block: STA vs ngspice", "measured": f"{100 * e:+.1f} % at x"})
    monkeypatch.setattr(unmet, "rows", lambda *a: rows)
    assert spice_within_or_listed(dict(island, spice=dict(island["spice"], error=e))) == ok


@pytest.mark.parametrize("fault, msg", [
    ("vref_island_gen_on_vref", "vref_gen's VREF must be on a net of its own"),
    ("vref_island_no_vref_sw", "one vref_gen and one vref_sw"),
])
def test_vref_inside_damage_is_refused(tmp_path, fault, msg):
    """vref_gen on the island's VREF, or vref_sw left out: the flow stops."""
    d = block.load(V, fault_folder(fault, VF, tmp_path / "src"))
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{V}_in.v").write_text(block.netlist(d))
    with pytest.raises(FsError, match=msg):
        block.openroad(d, out)
