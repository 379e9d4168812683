"""The routed demonstrator block: DRC, LVS and gate-level function, and damage
tests proving the block's own checks (reference netlist, gate-level check) can fail."""
import re
import shutil

import pytest

from fractionswing.flows import block, lvs


@pytest.fixture(scope="session")
def routed():
    return block.run_all(log=lambda m: None)


def test_block_is_routed_clean(routed):
    r = routed["openroad"]
    assert r["router_violations"] == 0 and r["area"] and r["slack"] is not None
    assert routed["magic"][0] == 0, routed["magic"][1][:5]
    assert routed["klayout"][0] == 0, routed["klayout"][1][:5]


def test_block_lvs_matches(routed):
    assert routed["lvs"].ok, routed["lvs"].final


def test_block_gate_level_function(routed):
    verdict, n = routed["sim"]
    assert verdict == "PASS" and int(n) > 100


def test_vref_is_its_own_net_with_a_pin(routed):
    text = (block.OUT / "slice.def").read_text()
    assert re.search(r"^\s*- VREF \+ NET VREF .*\+ USE POWER", text, re.M)
    vref = text[text.index("- VREF ( PIN VREF )"):]
    vref = vref[:vref.index(";")]
    assert "met3" in vref and "met4" in vref and "met1" not in vref


def test_damaged_reference_is_caught(routed, tmp_path):
    """Two inputs of the XOR instance swapped in the reference netlist."""
    ref = (block.OUT / "slice_ref.spice").read_text()
    line = next(l for l in ref.splitlines() if l.startswith("Xuxor "))
    n = line.split()
    # ports A A_N B B_N ...: swap the A and B legs
    n[1], n[3] = n[3], n[1]
    n[2], n[4] = n[4], n[2]
    bad = tmp_path / "ref.spice"
    bad.write_text(ref.replace(line, " ".join(n)))
    res = lvs.compare(block.OUT / "slice_lay.spice", bad, "slice")
    assert not res.ok


def test_damaged_model_is_caught_by_gate_level_check(routed, tmp_path, monkeypatch):
    """An XOR model turned into XNOR must make the block's gate-level check fail."""
    src = block.ROOT / "verilog" / "dsl_xor2_x1.v"
    vdir = tmp_path / "verilog"
    shutil.copytree(block.ROOT / "verilog", vdir)
    (vdir / "dsl_xor2_x1.v").write_text(src.read_text().replace("A ^ B", "~(A ^ B)"))
    monkeypatch.setattr(block, "ROOT", tmp_path)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(block.SRC.parents[1] / "tests/cases/slice_tb.v", tmp_path / "tests/cases")
    _, (verdict, n) = block.simulate(block.OUT / "slice.v")
    assert verdict == "FAIL"


def test_router_violation_count_reads_the_report(tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    assert block.router_violations(rpt) == 0
    rpt.write_text("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
                   "violation type: Metal Spacing\n\tsrcs: net3\n")
    assert block.router_violations(rpt) == 2
    with pytest.raises(Exception):
        block.router_violations(tmp_path / "none.rpt")
