"""The routed block flow on block/slice: DRC, LVS with power ports, antennas, one
driver per net, STA with parasitics at three corners, exhaustive gate-level
function, transistor-level delay beside STA, DSL pair legs, picture; and damage
tests proving each check can fail."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import block, lvs

from conftest import fault_copy, fault_folder

D = "slice"
OUT = block.OUTROOT / D
TB = "tests/cases/slice_tb.v"


# The README's `make block DESIGN=slice` runs this command line (its recipe, checked
# below), with the picture sent to a scratch folder instead of docs/img; every test here
# reads what that one run found (block.result), so the slice is routed once.
def block_cmd(pictures) -> list[str]:
    return [str(Path(sys.executable).with_name("fractionswing")), "block", "--picture",
            str(pictures), D]


@pytest.fixture(scope="session")
def routed_cli(tmp_path_factory):
    pics = tmp_path_factory.mktemp("block_pictures")
    (OUT / block.RESULT).unlink(missing_ok=True)
    r = subprocess.run(block_cmd(pics), capture_output=True, text=True)
    return r, pics


@pytest.fixture(scope="session")
def routed(routed_cli):
    return block.result(D)


def test_make_block_slice_as_printed(routed_cli):
    """`make block DESIGN=slice`: the recipe is the command line the fixture ran; that
    run exits 0, prints each step and the PASS line, and leaves the picture it names."""
    recipe = subprocess.run(["make", "-n", "-s", "block", "DESIGN=slice", "PICTURES=PICS"],
                            cwd=block.ROOT, capture_output=True, text=True).stdout.splitlines()
    exe, *args = recipe[-1].split()
    assert exe.endswith("/fractionswing") and args == ["block", "--picture", "PICS", D], recipe
    r, pics = routed_cli
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    for step in ("openroad ", "sta ", "drc       magic 0, klayout 0", "lvs       match",
                 "sim       PASS", "pair ", "spice "):
        assert any(ln.startswith(step) for ln in r.stdout.splitlines()), step
    assert re.search(rf"^block {D}: PASS, .* total [\d.]+ s$", r.stdout, re.M), r.stdout[-1500:]
    png = pics / f"block_{D}.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert (OUT / "report.md").read_text().startswith(f"# block {D}")


def test_routed_result_missing_is_an_error(tmp_path, monkeypatch):
    """A test reading a run that never happened fails with one line, never a pass."""
    monkeypatch.setattr(block, "OUTROOT", tmp_path)
    with pytest.raises(FsError, match="no routed result"):
        block.result(D)


def test_block_is_routed_clean(routed):
    r = routed["openroad"]
    assert r["router_violations"] == 0 and r["area"] > 0
    assert routed["magic"][0] == 0, routed["magic"][1][:5]
    assert routed["klayout"][0] == 0, routed["klayout"][1][:5]
    assert r["antenna"] == 0
    assert routed["ok"]


def test_block_lvs_matches_with_power_ports(routed):
    assert routed["lvs"].ok, routed["lvs"].final
    lay = (OUT / f"{D}_lay.spice").read_text()
    ports = block.pex.subckt_ports(lay, D)
    assert "VPWR" in ports and "VGND" in ports
    ref = (OUT / f"{D}_ref.spice").read_text()
    assert {"VPWR", "VGND"} <= set(block.pex.subckt_ports(ref, D))
    # both are block pins in the DEF
    text = (OUT / f"{D}.def").read_text()
    assert re.search(r"^\s*- VPWR \+ NET VPWR .*\+ USE POWER", text, re.M)
    assert re.search(r"^\s*- VGND \+ NET VGND .*\+ USE GROUND", text, re.M)


def test_block_gate_level_function_exhaustive(routed):
    verdict, n = routed["sim"]
    assert verdict == "PASS" and int(n) == 128


def test_vref_is_its_own_net_with_a_pin(routed):
    text = (OUT / f"{D}.def").read_text()
    assert re.search(r"^\s*- VREF \+ NET VREF .*\+ USE POWER", text, re.M)
    vref = text[text.index("- VREF ( PIN VREF )"):]
    vref = vref[:vref.index(";")]
    assert "met3" in vref and "met4" in vref and "met1" not in vref


def test_sta_with_parasitics_three_corners(routed):
    s = routed["sta"]
    assert list(s) == list(block.STA_CORNERS)
    for c, v in s.items():
        assert v["wns"] is not None and v["spice_path"] > 0, c
    # slower at ss than tt than ff
    assert s["ss_100C_1v60"]["spice_path"] > s["tt_025C_1v80"]["spice_path"] \
        > s["ff_n40C_1v95"]["spice_path"]
    assert "*D_NET" in (OUT / f"{D}.spef").read_text()
    assert "read_spef" in (block.BLOCKS / "sta.tcl").read_text()


def test_sta_refuses_to_run_without_parasitics(routed, tmp_path):
    shutil.copy(OUT / f"{D}.odb", tmp_path)
    with pytest.raises(FsError, match="no parasitics"):
        block.sta(block.load(D), tmp_path)


def test_sta_catches_a_missed_period(routed, tmp_path):
    """The same block at 0.3 ns (fault block_slice_period_0p3): negative slack, and the
    block fails."""
    d = block.load(D)
    sdc = f"block/{D}/{D}.sdc"
    d["sdc"] = fault_copy("block_slice_period_0p3", [sdc], tmp_path / "src") / sdc
    for f in (f"{D}.odb", f"{D}.spef", "openroad.log"):     # the routed run's own files kept
        shutil.copy(OUT / f, tmp_path)
    s = block.sta(d, tmp_path)
    assert all(v["wns"] < 0 for v in s.values())
    assert not block.ok(dict(routed, sta=s))


def test_block_lef_has_power_pins(routed):
    lef = (OUT / f"{D}.lef").read_text()
    for pin, use in (("VPWR", "POWER"), ("VGND", "GROUND")):
        body = lef[lef.index(f"PIN {pin}"):lef.index(f"END {pin}")]
        assert f"USE {use}" in body and "met4" in body
    assert "PIN clk" in lef and "PIN y" in lef


@pytest.mark.parametrize("gap,caught", [(0.135, True), (0.14, False)])
def test_damaged_layout_is_caught_by_block_drc(gap, caught, routed, tmp_path):
    """Two met1 bars `gap` um apart added in an empty corner of the routed block's top
    cell: just past m1.2 (0.135 < 0.14 um) both decks flag them; at the rule (0.14 um) both
    decks read the block clean, as it is without them (test_block_is_routed_clean)."""
    bad = tmp_path / f"{D}.gds"
    s = tmp_path / "damage.py"
    s.write_text("import pya\nly = pya.Layout()\n"
                 f"ly.read({str(OUT / f'{D}.gds')!r})\n"
                 "top = ly.top_cell()\nm1 = ly.layer(68, 20)\n"
                 "top.shapes(m1).insert(pya.DBox(1.0, 1.0, 3.0, 1.5))\n"
                 f"top.shapes(m1).insert(pya.DBox(1.0, {1.5 + gap:.3f}, 3.0, {2.0 + gap:.3f}))\n"
                 f"ly.write({str(bad)!r})\n")
    block.run([block.pex.tool("klayout"), "-zz", "-r", str(s)], tmp_path / "damage.log")
    magic = block.drc.magic_drc(bad, D, tmp_path)[0]
    klayout = block.drc.klayout_drc(bad, D, tmp_path)[0]
    assert (magic > 0, klayout > 0) == (caught, caught), (gap, magic, klayout)


def test_spice_delay_beside_sta(routed):
    s = routed["spice"]
    assert s["rise_ns"] > 0 and s["fall_ns"] > 0
    assert abs(s["error"]) <= block.SPICE_TOL, s


@pytest.mark.parametrize("sta_ns, passes", [(1.155, False), (0.845, False), (1.145, True),
                                             (0.855, True), (None, False)])
def test_spice_tolerance_is_enforced(routed, sta_ns, passes):
    """SPICE_TOL is 15 %: STA's arrival 15.5 % above or below ngspice's 1.0 ns fails, 14.5 %
    either side passes (no arrival fails), every other term of the slice's verdict
    passing."""
    assert block.SPICE_TOL == 0.15 and block.ok(routed)
    spice = dict(routed["spice"], spice_ns=1.0)
    sta = {c: dict(v, spice_path=sta_ns) for c, v in routed["sta"].items()}
    s = block.beside_sta(spice, sta)
    assert block.spice_ok(s["error"]) is passes, s["error"]
    assert block.ok(dict(routed, spice=s)) is passes
    assert not block.ok(dict(routed, openroad=dict(routed["openroad"], antenna=1)))


@pytest.mark.parametrize("corner", block.STA_CORNERS)
@pytest.mark.parametrize("wns, passes", [(-0.001, False), (0.0, True)])
def test_slack_verdict_at_each_corner(routed, corner, wns, passes):
    """Worst slack >= 0 at every corner: 1 ps short at one corner fails while the other
    two pass; exactly 0 passes."""
    sta = {c: dict(v, wns=wns if c == corner else v["wns"]) for c, v in routed["sta"].items()}
    assert all(v["wns"] > 0 for c, v in routed["sta"].items() if c != corner)
    assert block.ok(dict(routed, sta=sta)) is passes


@pytest.mark.parametrize("rise, fall", [("9.0e-10", "7.0e-10"), ("7.0e-10", "9.0e-10")])
def test_spice_takes_the_slower_edge(rise, fall):
    """The spice path's figure is the slower of its rising and falling delay, in either
    order; a crossing ngspice did not find is no figure."""
    d = block.spice_delays(f"x\nDELAY {rise} {fall}\n", "log")
    assert (d["rise_ns"], d["fall_ns"]) == (pytest.approx(float(rise) * 1e9), pytest.approx(float(fall) * 1e9))
    assert d["spice_ns"] == pytest.approx(0.9)
    with pytest.raises(FsError, match="measured no delay"):
        block.spice_delays(f"DELAY failed {fall}\n", "log")
    with pytest.raises(FsError, match="measured no delay"):
        block.spice_delays("", "log")


def test_report_names_the_rc_corner_at_every_corner(routed):
    """Each process corner's row names the RC corner the one SPEF was extracted at: the
    platform's OpenRCX rules, model 0, read from this run's openroad.log."""
    rc = block.rc_corner((OUT / "openroad.log").read_text())
    assert rc == "OpenRCX sky130hd/rcx_patterns.rules model 0 (its only model, nominal)"
    rep = (OUT / "report.md").read_text()
    for c in block.STA_CORNERS:
        assert routed["sta"][c]["rc"] == rc
        assert re.search(rf"^\| {c} \| {re.escape(rc)} \| ", rep, re.M), c


def test_sta_log_missing_a_section_fails(routed):
    """The slice's own STA log with one corner's worst slack, spice path or a port path
    taken out: an error, never a pass or a zero."""
    log = (OUT / "sta.log").read_text()
    cs = [(c, True) for c in block.STA_CORNERS]
    good = block.sta_results(log, cs, [], "rc")
    assert {c: v["wns"] for c, v in good.items()} == {c: v["wns"] for c, v in routed["sta"].items()}
    for line, msg in (("WNS ss_100C_1v60 ", "0 worst slack lines at ss_100C_1v60"),
                      ("SPICEPATH ff_n40C_1v95 ", "no spice path arrival at ff_n40C_1v95")):
        cut = re.sub(rf"^{line}.*\n", "", log, flags=re.M)
        assert cut != log
        with pytest.raises(FsError, match=msg):
            block.sta_results(cut, cs, [], "rc")
    with pytest.raises(FsError, match="no path report at tt_025C_1v80 for a -> y"):
        block.sta_results(log, cs, [("a", "y")], "rc")
    garbled = re.sub(r"^(WNS tt_025C_1v80) \S+", r"\1 8..6", log, flags=re.M)
    with pytest.raises(FsError, match="worst slack lines at tt_025C_1v80"):
        block.sta_results(garbled, cs, [], "rc")


def test_pair_legs_are_reported(routed):
    pairs = {p["net"]: p for p in routed["pairs"]}
    assert set(pairs) == {"pa", "pb", "pc", "pa2", "px"}
    for p in pairs.values():
        assert p["true_um"] > 0 and p["comp_um"] > 0
        assert p["mismatch_um"] == pytest.approx(abs(p["true_um"] - p["comp_um"]))
        assert p["true_fF"] > 0 and p["comp_fF"] > 0
    assert "mismatch" in (OUT / "report.md").read_text()


def test_pair_length_reads_the_def():
    text = ("UNITS DISTANCE MICRONS 1000 ;\nNETS 2 ;\n"
            "- p ( u1 X ) ( u2 A ) + ROUTED met1 ( 0 0 ) ( 3000 * ) ( * 2000 ) ;\n"
            "- p_n ( u1 X_N ) ( u2 A_N ) + ROUTED met2 ( 0 0 ) ( 0 1000 )\n"
            "  NEW met1 ( 0 1000 ) ( 500 1000 ) ;\nEND NETS\n")
    insts = [("u1", "ls_c2d_x1", {"A": "a", "X": "p", "X_N": "p_n"})]
    (p,) = block.pair_lengths(insts, text)
    assert (p["true_um"], p["comp_um"], p["mismatch_um"]) == (5.0, 1.5, 3.5)
    spef = ("*C_UNIT 1 PF\n*NAME_MAP\n*1 p\n*2 p_n\n*D_NET *1 0.0012\n*CONN\n*END\n"
            "*D_NET *2 0.0004\n*END\n")
    (p,) = block.pair_lengths(insts, text, spef)
    assert p["true_fF"] == pytest.approx(1.2) and p["comp_fF"] == pytest.approx(0.4)


def test_picture_is_small(routed):
    png = OUT / f"{D}.png"
    assert png.read_bytes()[:4] == b"\x89PNG" and png.stat().st_size < 200_000


def test_damaged_reference_is_caught(routed, tmp_path):
    """Two inputs of the XOR instance swapped in the reference netlist."""
    ref = (OUT / f"{D}_ref.spice").read_text()
    line = next(l for l in ref.splitlines() if l.startswith("Xuxor "))
    n = line.split()
    # ports A A_N B B_N ...: swap the A and B legs
    n[1], n[3] = n[3], n[1]
    n[2], n[4] = n[4], n[2]
    bad = tmp_path / "ref.spice"
    bad.write_text(ref.replace(line, " ".join(n)))
    assert not lvs.compare(OUT / f"{D}_lay.spice", bad, D).ok


def test_gate_level_log_cut_short_fails(routed):
    """The slice's own vvp log passes only whole: cut before its SIM line or before
    vvp's $finish, a run of fewer (or more) vectors than the testbench's 128, or two
    verdict lines, each fails."""
    log = (OUT / "vvp.log").read_text()
    want = block.tb_vectors(block.load(D)["testbench"])
    assert want == 128 and block.sim_verdict(log, want) == ("PASS", "128")
    fin = re.search(r"^.+: \$finish called", log, re.M).start()
    for bad in (log[:log.index("SIM PASS")], log[:fin], log.replace("PASS 128", "PASS 127"),
                log.replace("PASS 128", "PASS 129"), log + "SIM PASS 128 vectors\n", ""):
        assert block.sim_verdict(bad, want)[0] == "FAIL", bad[-200:]


def test_testbench_without_its_count_is_refused(routed, tmp_path):
    """A testbench that states no vector count (fault block_slice_tb_no_count) cannot be
    judged: an error."""
    d = block.load(D)
    tb = fault_copy("block_slice_tb_no_count", [TB], tmp_path / "src") / TB
    with pytest.raises(FsError, match="states 0 vector counts"):
        block.simulate(D, OUT / f"{D}.v", tb, tmp_path, d["cells"])


def test_damaged_model_is_caught_by_gate_level_check(routed, tmp_path):
    """An XOR model turned into XNOR must make the block's gate-level check fail."""
    vdir = tmp_path / "verilog"
    shutil.copytree(block.ROOT / "verilog", vdir)
    src = (vdir / "dsl_xor2_x1.v").read_text()
    assert "A ^ B" in src
    (vdir / "dsl_xor2_x1.v").write_text(src.replace("A ^ B", "~(A ^ B)"))
    d = block.load(D)
    _, (verdict, _) = block.simulate(D, OUT / f"{D}.v", d["testbench"], tmp_path, d["cells"],
                                     vdir)
    assert verdict == "FAIL"


def test_antenna_check_counts(routed, tmp_path, monkeypatch):
    """The same block, routed by a copy of flow.tcl with no antenna repair (fault
    block_no_antenna_repair), our cells' LEF gate areas cut to 0.001 um^2 (every wire
    then over the ratio): check_antennas must count violations."""
    d = block.load(D)
    root = tmp_path / "root"
    shutil.copytree(block.ROOT / "lef", root / "lef")
    for f in (root / "lef").glob("*.lef"):
        f.write_text(re.sub(r"ANTENNAGATEAREA [\d.]+ ;", "ANTENNAGATEAREA 0.001 ;", f.read_text()))
    fault_copy("block_no_antenna_repair", ["block/flow.tcl"], root)
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(OUT / f"{D}_in.v", out)
    monkeypatch.setattr(block, "ROOT", root)
    monkeypatch.setattr(block, "BLOCKS", root / "block")
    r = block.openroad(d, out)
    assert r["diodes"] == 0 and r["antenna"] > 0


# ---- one driver per net -------------------------------------------------------
KIT = {"sky130_fd_sc_hd__dfxtp_1": ["Q"], "sky130_fd_sc_hd__inv_1": ["Y"]}


def test_slice_has_one_driver_per_net():
    d = block.load(D)
    assert block.driver_errors(block.port_bits(d), block.instances(d)) == []


def test_two_drivers_on_a_net_are_caught():
    ports = {"a": "input", "y": "output"}
    good = [("i1", "sky130_fd_sc_hd__inv_1", {"A": "a", "Y": "y"})]
    assert block.driver_errors(ports, good, KIT) == []
    tied = good + [("i2", "sky130_fd_sc_hd__inv_1", {"A": "a", "Y": "y"})]
    (e,) = block.driver_errors(ports, tied, KIT)
    assert "y has 2 drivers" in e
    # a DSL leg tied to another cell's output, and a cell driving a top input
    dsl = [("u1", "ls_c2d_x1", {"A": "a", "X": "p", "X_N": "p_n"}),
           ("u2", "ls_c2d_x1", {"A": "a", "X": "p", "X_N": "q_n"}),
           ("u3", "ls_d2c_x1", {"A": "p", "A_N": "p_n", "X": "a"})]
    errs = block.driver_errors(ports, dsl, KIT)
    assert any("net p has 2" in e for e in errs) and any("net a has 2" in e for e in errs)
    assert any("y has no driver" in e for e in errs)


def test_damaged_design_is_refused(tmp_path):
    """design.yaml with two outputs tied (fault block_slice_two_drivers): the flow stops
    before routing."""
    folder = fault_folder("block_slice_two_drivers", block.BLOCKS / D, tmp_path / "src")
    d = block.load(D, folder)
    (folder / f"{D}.v").write_text(block.netlist(d))
    with pytest.raises(FsError, match="net pa has 2 drivers"):
        block.check_netlist(d)


# ---- the description -------------------------------------------------------------
def test_committed_netlist_is_the_generated_one(tmp_path):
    d = block.load(D)
    assert block.check_netlist(d) == (block.BLOCKS / D / f"{D}.v").read_text()
    folder = tmp_path / D
    shutil.copytree(block.BLOCKS / D, folder)
    v = folder / f"{D}.v"
    v.write_text(v.read_text().replace(".D(a)", ".D(b)"))
    with pytest.raises(FsError, match="differs from what design.yaml generates"):
        block.check_netlist(block.load(D, folder))


def test_description_loops_and_pairs():
    d = {"top": "t", "inputs": ["a[1:0]"], "outputs": ["y[1:0]"], "instances": [
        {"for": ["i", 0, 1], "instances": [
            ["c{i}", "ls_c2d_x1", {"A": "a[{i}]", "X": "p[{i}]"}],
            ["d{i}", "ls_d2c_x1", {"A": "p[{i}]", "X": "y[{1 - i}]"}]]}]}
    insts = block.instances(d)
    assert insts[0] == ("c0", "ls_c2d_x1", {"A": "a[0]", "X": "p[0]", "X_N": "p_n[0]"})
    assert insts[3] == ("d1", "ls_d2c_x1", {"A": "p[1]", "A_N": "p_n[1]", "X": "y[0]"})
    v = block.netlist(d)
    assert "input [1:0] a;" in v and "output [1:0] y;" in v
    assert "wire [1:0] p;" in v and "wire [1:0] p_n;" in v
    assert block.driver_errors(block.port_bits(d), insts, KIT) == []


def test_bus_ports_are_read_bit_by_bit():
    text = ("module t (a, y, b);\n input a;\n output y;\n input [1:0] b;\n inout VPWR;\n"
            " sky130_fd_sc_hd__inv_1 i1 (.A(b[1]), .Y(y));\nendmodule\n")
    ports, insts = block.parse_verilog(text)
    assert ports == ["a", "y", "b[0]", "b[1]", "VPWR"]
    assert insts == [("sky130_fd_sc_hd__inv_1", "i1", {"A": "b[1]", "Y": "y"})]


def test_spice_bench_without_a_clock(tmp_path):
    """A combinational path: the delay counted from the toggled port; a probe on a
    top port is read outside the block."""
    d = {"top": "t", "inputs": ["a", "b[1:0]"], "outputs": ["y"],
         "spice": {"from": "a", "to": "u/X", "toggle": "a", "hold": {"b[1]": 1},
                   "period_ns": 3}}
    b = block.spice_bench(d, tmp_path / "x.spice", ["a", "b[0]", "b[1]", "y", "VPWR", "VGND",
                                                   "VREF"], "tt_025C_1v80", "y")
    assert "trig v(a) val=0.9 rise=1 targ v(y)" in b and "trig v(a) val=0.9 fall=1" in b
    assert "Vb_1_ b[1] 0 1.8" in b and "Xb a b[0] b[1] y VPWR VGND VREF t" in b
    d["spice"]["hold"] = {"c": 1}
    with pytest.raises(FsError, match="not input ports"):
        block.spice_bench(d, tmp_path / "x.spice", [], "tt_025C_1v80", "y")


def test_bad_descriptions_get_clear_errors(tmp_path):
    with pytest.raises(FsError, match="no design 'nosuch'"):
        block.load("nosuch")
    with pytest.raises(FsError, match="unconnected"):
        block.instances({"instances": [["u", "ls_c2d_x1", {"A": "a"}]]})
    with pytest.raises(FsError, match="has no pin"):
        block.instances({"instances": [["u", "ls_c2d_x1", {"A": "a", "X": "p", "Q": "q"}]]})
    folder = fault_folder("block_slice_floorplan_utilization_2", block.BLOCKS / D,
                          tmp_path / "src")
    with pytest.raises(FsError, match="floorplan"):
        block.load(D, folder)


def test_router_violation_count_reads_the_report(tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    assert block.router_violations(rpt) == 0
    rpt.write_text("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
                   "violation type: Metal Spacing\n\tsrcs: net3\n")
    assert block.router_violations(rpt) == 2
    with pytest.raises(FsError):
        block.router_violations(tmp_path / "none.rpt")
