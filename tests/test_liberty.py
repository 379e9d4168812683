"""Checks of the committed Liberty files (lib/<p>/fractionswing__<corner>.lib).

Cost: no full characterization is re-run. Regeneration is checked by rendering the
Liberty again from the committed characterization data (lib/*/*.char.json) and the LEF;
the physics is checked by re-simulating every arc of every cell on the extracted netlists
at an input slew and load that are NOT on the table grid (tests/conftest.py spot_runs: one
ngspice session per corner and cell; 183 s on 8 cores, about 1300 CPU-s for the three
sign-off corners), compared with the Liberty's bilinear interpolation.
OpenSTA reads every Liberty and times a path through all five cells.
"""
from __future__ import annotations

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import char, libcheck, liberty

import libtables

CORNERS = list(char.CORNERS)
# every committed corner: the sign-off ones and those of corners.EXTRA (the kit's other
# temperature ends and 125 C) in liberty.EXTRA_DONE. Each is read by OpenSTA, regenerated exactly, current and complete;
# the per-arc re-simulation of EXTRA is `make libcheck-all` only (keeps CI lean)
ALL = liberty.committed_corners()
# the kit Liberty read beside ours in the STA test: the same corner, or (125 C, which the
# kit does not characterize) the kit's hottest at that process and VDD
KIT = {c: c for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_100C_1v80",
                       "ss_n40C_1v60", "ff_100C_1v95")}     # K.CORNERS and K.EXTRA
KIT.update({"ss_125C_1v60": "ss_100C_1v60", "ff_125C_1v95": "ff_100C_1v95"})
# the spot point: off the grid, near the grid point (0.1 ns, 5 fF) so that point weighs
# about half of the bilinear value (the damage test halves it)
SPOT_SLEW, SPOT_WIRE, SPOT_CLOAD = 0.13, 0.0065, 0.0065
TOL = 0.10
# a committed file over 1 MiB is flagged as generated output (shared/hooks/before-stop)
DATA_MAX = 1 << 20

VERILOG = """module fs_path (in, b, out, outn);
  input in, b;
  output out, outn;
  wire i1, b1, a, a_n, bb, bb_n, y, y_n, z, z_n;
  sky130_fd_sc_hd__buf_1 k1 (.A(in), .X(i1));
  sky130_fd_sc_hd__buf_1 k2 (.A(b), .X(b1));
  ls_c2d_x1 u1 (.A(i1), .X(a), .X_N(a_n));
  ls_c2d_x1 u2 (.A(b1), .X(bb), .X_N(bb_n));
  dsl_buf_x1 u3 (.A(a), .A_N(a_n), .X(y), .X_N(y_n));
  dsl_xor2_x1 u4 (.A(y), .A_N(y_n), .B(bb), .B_N(bb_n), .X(z), .X_N(z_n));
  ls_d2c_x1 u5 (.A(z), .A_N(z_n), .X(out));
  dsl_term u6 (.A(z), .A_N(z_n));
  sky130_fd_sc_hd__buf_1 k3 (.A(out), .X(outn));
  vref_gen u7 ();
endmodule
"""

STA = """read_liberty {kit}
read_liberty {lib}
read_verilog {v}
link_design fs_path
create_clock -name vclk -period 5
set_input_delay 0 -clock vclk [get_ports {{in b}}]
set_output_delay 0 -clock vclk [get_ports {{out outn}}]
set_input_transition 0.1 [get_ports {{in b}}]
set_load 0.005 [get_ports {{out outn}}]
report_checks -path_delay max -through [get_pins u3/X_N] -format full -digits 4
report_checks -path_delay max -through [get_pins u4/X] -through [get_pins u5/A] -digits 4
report_edges -from [get_pins u3/A] -to [get_pins u3/X]
report_edges -from [get_pins u3/A_N] -to [get_pins u3/X]
report_edges -from [get_pins u4/B] -to [get_pins u4/X_N]
set_power_activity -input -activity 0.2
report_power -instances [get_cells u*] -digits 6
"""

# what OpenSTA prints when it drops or misreads something of a Liberty file
BAD = re.compile(r"warning|error|ignored|not supported|unsupported|skipp|unknown", re.I)


def committed(corner) -> Path:
    p = liberty.lib_path(corner)
    if not p.is_file():
        pytest.fail(f"{p} not committed")
    return p


def run_sta(lib: Path, corner: str, tmp: Path) -> str:
    if not shutil.which("sta"):
        pytest.fail("OpenSTA `sta` not on PATH")
    kit = (char.os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
           f"sky130_fd_sc_hd__{KIT[corner]}.lib")
    v = tmp / "fs_path.v"
    v.write_text(VERILOG)
    s = tmp / "sta.tcl"
    s.write_text(STA.format(kit=kit, lib=lib, v=v))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(s)], capture_output=True,
                       text=True, timeout=300, cwd=tmp)
    return r.stdout + r.stderr


def our_warnings(out: str, lib: Path) -> list[str]:
    """Warnings or errors OpenSTA printed about our Liberty (or about our cells)."""
    bad = []
    for ln in out.splitlines():
        if BAD.search(ln) and (lib.name in ln or re.search(r"dsl_|ls_c2d|ls_d2c|vref_|fs_path", ln)):
            bad.append(ln)
    return bad


@pytest.mark.parametrize("corner", ALL)
def test_sta_reads_and_times(corner, tmp_path):
    lib = committed(corner)
    out = run_sta(lib, corner, tmp_path)
    assert not our_warnings(out, lib), "\n".join(our_warnings(out, lib))
    # a full path from the CMOS input through every kind of cell, timed (through either
    # leg of u1's pair: the worst edge decides which)
    for inst in ("u1/X", "u3/X_N", "u4/", "u5/X", "k3/X"):
        assert inst in out, f"path does not go through {inst}:\n{out[-3000:]}"
    slack = re.findall(r"^\s*(-?[0-9.]+)\s+slack", out, re.M)
    assert len(slack) >= 2, out[-3000:]
    assert arrival_errors(out) == [], out[-3000:]
    # arcs from each leg were loaded with the right sense (and the xor's conditions)
    edges = out[out.index("A -> X combinational"):]
    assert re.search(r"A -> X combinational\n  \^ -> \^ [0-9.]+:[0-9.]+\n  v -> v", edges), edges
    assert re.search(r"A_N -> X combinational\n  \^ -> v [0-9.]+:[0-9.]+\n  v -> \^", edges), edges
    assert re.search(r"B -> X_N combinational\n  Condition: A\n  \^ -> \^", edges), edges
    assert re.search(r"B -> X_N combinational\n  Condition: !A\n  \^ -> v", edges), edges
    # power: leakage of every DSL receiver, internal power of switching cells
    pw = {m.group(5): [float(m.group(k)) for k in (1, 2, 3)] for m in re.finditer(
        r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(u\d)$", out, re.M)}
    assert set(pw) == {f"u{k}" for k in range(1, 8)}, out[-2000:]
    # each DSL receiver's leakage is its load stages' static current as characterized
    # (cell_leakage_power, nW), and STA adds exactly that
    leak = leakages(lib.read_text())
    # the bias cell (u7, vref_gen): its static power, and nothing else
    assert pw["u7"][:2] == [0.0, 0.0], pw["u7"]
    assert sta_leak_errors(pw, leak, STA_CELLS) == []
    assert pw["u1"][2] > 0, pw["u1"]
    # internal power was read and used; its sign is not fixed: it is the event energy
    # less the C_total*VDD^2 STA adds as switching (the legs swing VSW < VDD)
    for u in ("u1", "u3", "u4", "u5"):
        assert pw[u][0] != 0, (u, pw[u])


# the two paths' arrivals (report_checks) lie within ARRIVAL ns: a path through five of our
# cells and three kit buffers at 0.1 ns input slew; an arc read as 0 or a unit slip (ps as
# ns) falls outside
ARRIVAL = (0.1, 5.0)
PATHS = 2


def arrivals(out: str) -> list[float | None]:
    """The data arrival time (ns) of each path report of run_sta, None where a report has
    none."""
    reps = re.split(r"(?m)^(?=Startpoint: )", out)[1:]
    out = []
    for rep in reps:
        m = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", rep, re.M)
        out.append(float(m.group(1)) if m else None)
    return out


def arrival_errors(out: str) -> list[str]:
    arr = arrivals(out)
    if len(arr) != PATHS:
        return [f"{len(arr)} path reports, want {PATHS}"]
    lo, hi = ARRIVAL
    return [f"path {k}: " + ("no data arrival time" if a is None else f"arrival {a} ns outside {lo}..{hi} ns")
            for k, a in enumerate(arr, 1) if a is None or not lo < a < hi]


# STA's leakage of each instance is the cell's cell_leakage_power to this part (it prints
# 7 digits; the Liberty states nW to 6 decimals)
STA_LEAK_REL = 1e-3
# the instances of run_sta's netlist whose leakage is checked, and their cells
STA_CELLS = {"u3": "dsl_buf_x1", "u4": "dsl_xor2_x1", "u5": "ls_d2c_x1", "u6": "dsl_term",
             "u7": "vref_gen"}


def sta_leak_errors(pw: dict, leak: dict, cells: dict) -> list[str]:
    """pw {instance: [internal, switching, leakage] W} from report_power, leak {cell: W}:
    each instance of `cells` {instance: cell} leaks its cell's figure within STA_LEAK_REL."""
    errs = []
    for u, cell in cells.items():
        if u not in pw or cell not in leak:
            errs.append(f"{u} ({cell}): no leakage reported or stated")
        elif not abs(pw[u][2] - leak[cell]) <= STA_LEAK_REL * abs(leak[cell]):
            errs.append(f"{u} ({cell}): STA leakage {pw[u][2]:.6g} W, Liberty {leak[cell]:.6g} W")
    return errs


def leakages(text: str) -> dict:
    """{cell: W} from a Liberty's cell_leakage_power (nW)."""
    # within the cell's own group: a cell without the line has no value (it never takes
    # the next cell's)
    return {c: float(v) * 1e-9 for c, v in re.findall(
        r'cell \("(\w+)"\) \{\n(?:(?!  cell \().*\n)*?\s*cell_leakage_power : ([0-9.eE+-]+);',
        text)}


# Leakage bounds from the design's own figure: a DSL receiver leaks what its idle load
# stages draw. docs/design.md section 3, "idle power per load stage at the sign-off
# corners", is bias.idle(): the schematic-level DC power of one load stage at the
# corner's VDD, temperature and VREF, recomputed here.
# - Per stage: every receiver's leakage / its load stages equals a bare load stage's
#   (dsl_term) within STAGE_TOL: the stages are the same circuit; the rest of a cell
#   (trees, the ls_d2c inverter) is CMOS with no static path. One stage too few or too
#   many (xor2) is a factor 2.
# - Magnitude: dsl_term within a factor LEAK_BAND of the design figure. The idle level is
#   sub-threshold and so exponential in small differences: extracted/schematic measured
#   1.10 (tt), 1.01 (ss), 0.57 (ff, -40 C; the schematic's nf=2 load alone draws 1.24x
#   two extracted nf=1 fingers at Vsg 0.7 V there). A dropped VPWR or VREF term, a unit
#   slip or a wrong VREF is far outside.
# - The CMOS level shifter has no static path: it leaks less than one idle load stage.
STAGE_TOL = 0.15
LEAK_BAND = 2.0


@pytest.fixture(scope="module")
def design_idle():
    from fractionswing.design import bias
    return bias.idle(tag="test_liberty_idle")


def dc_leakages(data: dict) -> dict:
    """{cell: W}: DC leakage of every cell in a corner's characterization data (inputs
    driven by real ls_c2d_x1 cells, mean of the states)."""
    return {c: sum(l["power_nW"] for l in cd["leak"]) / len(cd["leak"]) * 1e-9
            for c, cd in data["cells"].items()}


def leak_errors(leak: dict, corner: str, idle: float, band: bool = True) -> list[str]:
    """leak: {cell: W}. band: also hold dsl_term within LEAK_BAND of the design's idle
    stage and the CMOS level shifter below it (DC values only: the Liberty's leakage is
    the after-edge static power, see liberty.leakage_nW)."""
    missing = [c for c in char.CELLS if c not in leak]
    if missing:
        return [f"{c}: no cell_leakage_power" for c in missing]
    errs = []
    stage = leak["dsl_term"]
    r = stage / idle
    if band and not 1 / LEAK_BAND <= r <= LEAK_BAND:
        errs.append(f"{corner} dsl_term: leakage {stage * 1e9:.2f} nW is {r:.2f}x the design's idle "
                    f"load stage ({idle * 1e9:.2f} nW)")
    for cell, d in char.CELLS.items():
        stages = sum(1 for _, kind in d["inputs"] if kind == "dsl")
        if d["bias"]:
            # a bias cell (by its description) has no load stage and no logic: its leakage
            # is its own static power, held to its data by libcheck.made_errors and to a
            # re-simulation by the spot checks; here only that it draws some
            if not leak[cell] > 0:
                errs.append(f"{corner} {cell}: bias cell with leakage {leak[cell]} W")
        elif stages:
            r = leak[cell] / (stages * stage)
            if abs(r - 1) > STAGE_TOL:
                errs.append(f"{corner} {cell}: leakage {leak[cell] * 1e9:.2f} nW is {r:.2f}x its "
                            f"{stages} load stage(s) ({stage * 1e9:.2f} nW each, dsl_term)")
        elif band and not 0 < leak[cell] < idle:
            errs.append(f"{corner} {cell}: CMOS leakage {leak[cell] * 1e9:.3f} nW not below one "
                        f"idle load stage ({idle * 1e9:.2f} nW)")
    return errs


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_is_the_load_stages(corner, design_idle):
    """The DC leakage in the committed data: the design's idle load stages; the Liberty's
    (after-edge) leakage: still one stage's worth per load stage."""
    d = char.load(liberty.data_path(corner))
    assert leak_errors(dc_leakages(d), corner, design_idle[corner]) == []
    assert leak_errors(leakages(committed(corner).read_text()), corner, design_idle[corner],
                       band=False) == []


def test_liberty_leakage_is_the_after_edge_static():
    """Liberty leakage of dsl_term = one load stage's mean power 0.5..5 ns after an edge
    (char.W_EVENT..W_STATIC), far above its DC level (the reason it is written, issue 13
    item 4)."""
    assert after_edge_errors(after_edge_figures()) == []


# the Liberty's dsl_term leakage is stage_static_nW to AFTER_EDGE_REL (6 decimals of nW),
# and more than AFTER_EDGE_DC times the DC level of the stage
AFTER_EDGE_REL = 1e-4
AFTER_EDGE_DC = 3.0


def after_edge_figures() -> dict:
    """{corner: (the Liberty's dsl_term leakage, stage_static_nW, DC leakage)} (W)."""
    out = {}
    for corner in CORNERS:
        d = char.load(liberty.data_path(corner))
        out[corner] = (leakages(committed(corner).read_text())["dsl_term"],
                       liberty.stage_static_nW(d) * 1e-9, dc_leakages(d)["dsl_term"])
    return out


def after_edge_errors(figs: dict) -> list[str]:
    errs = []
    for corner, (lk, st, dc) in figs.items():
        if not abs(lk - st) <= AFTER_EDGE_REL * st:
            errs.append(f"{corner}: dsl_term leakage {lk:.6g} W, after-edge static {st:.6g} W")
        if not lk > AFTER_EDGE_DC * dc:
            errs.append(f"{corner}: dsl_term leakage {lk:.6g} W not above {AFTER_EDGE_DC:g}x DC {dc:.6g} W")
    return errs


def test_leakage_bound_damage(design_idle):
    """Damage: xor2 characterized as if it had one load stage; ls_c2d leaking like one;
    the load stage's VREF or VPWR current dropped (a third of it left)."""
    c = "tt_025C_1v80"
    leak = dc_leakages(char.load(liberty.data_path(c)))

    def scaled(cell, f):
        return {**leak, cell: leak[cell] * f}
    errs = leak_errors(scaled("dsl_xor2_x1", 0.5), c, design_idle[c])
    assert any("dsl_xor2_x1" in e for e in errs), errs
    f = design_idle[c] * 1.01 / leak["ls_c2d_x1"]
    errs = leak_errors(scaled("ls_c2d_x1", f), c, design_idle[c])
    assert any("ls_c2d_x1" in e for e in errs), errs
    errs = leak_errors(scaled("dsl_term", 0.33), c, design_idle[c])
    assert any("dsl_term" in e for e in errs), errs
    lib = leakages(committed(c).read_text())
    errs = leak_errors({**lib, "dsl_xor2_x1": lib["dsl_xor2_x1"] * 0.5}, c, design_idle[c],
                       band=False)
    assert any("dsl_xor2_x1" in e for e in errs), errs


# planted leakage values around each limit of leak_errors, at tt: just past each limit
# (fails, naming that one cell) and just inside it (passes), on each side, every other
# cell as committed. STAGE_TOL 0.15: ratios 1.155 / 1.145 and 0.845 / 0.855; LEAK_BAND 2:
# 2.02 / 1.98 and 1 / 2.02 / 1 / 1.98; the CMOS band (0, one idle stage): 1.01 / 0.99 of
# the idle stage, and -1 fW, 0 / +1 fW; a bias cell's (0, inf): -1 fW, 0 / +1 fW.
STAGE_CASES = {1.155: True, 1.145: False, 0.845: True, 0.855: False}
BAND_CASES = {2.02: True, 1.98: False, 1 / 2.02: True, 1 / 1.98: False}
LOW_CASES = {-1e-15: True, 0.0: True, 1e-15: False}     # W
C0 = "tt_025C_1v80"


def _stages(cell: str) -> int:
    return sum(1 for _, kind in char.CELLS[cell]["inputs"] if kind == "dsl")


def _one_each(errs: list, fails: bool, cell: str):
    if fails:
        assert len(errs) == 1 and errs[0].startswith(f"{C0} {cell}: "), errs
    else:
        assert errs == [], errs


def _tt_leak(source: str) -> dict:
    return (dc_leakages(char.load(liberty.data_path(C0))) if source == "dc"
            else leakages(committed(C0).read_text()))


# one cell of each load-stage count (dsl_term itself is the reference stage)
BY_STAGES = {k: next(c for c, d in char.CELLS.items() if c != "dsl_term" and not d["bias"]
                     and _stages(c) == k)
             for k in sorted({_stages(c) for c in char.CELLS} - {0})}


@pytest.mark.parametrize("source", ["dc", "lib"])
@pytest.mark.parametrize("stages", BY_STAGES)
@pytest.mark.parametrize("ratio", STAGE_CASES)
def test_leakage_stage_limit_each_side(design_idle, source, stages, ratio):
    """A DSL cell of each load-stage count leaking `ratio` times its stages' worth of
    dsl_term, in the DC data and in the Liberty (band=False)."""
    leak = _tt_leak(source)
    cell = BY_STAGES[stages]
    leak[cell] = ratio * stages * leak["dsl_term"]
    errs = leak_errors(leak, C0, design_idle[C0], band=source == "dc")
    _one_each(errs, STAGE_CASES[ratio], cell)


@pytest.mark.parametrize("ratio", BAND_CASES)
def test_leakage_band_limit_each_side(design_idle, ratio):
    """dsl_term at `ratio` times the design's idle load stage, every cell with load
    stages scaled with it (their per-stage ratios kept): only dsl_term's band decides."""
    leak = _tt_leak("dc")
    f = ratio * design_idle[C0] / leak["dsl_term"]
    leak.update({c: leak[c] * f for c in char.CELLS if _stages(c)})
    assert leak["dsl_term"] / design_idle[C0] == pytest.approx(ratio, rel=1e-12)
    _one_each(leak_errors(leak, C0, design_idle[C0]), BAND_CASES[ratio], "dsl_term")


CMOS = [c for c, d in char.CELLS.items() if not d["bias"] and not _stages(c)]


@pytest.mark.parametrize("cmos", CMOS)
def test_leakage_cmos_band_each_side(design_idle, cmos):
    """A CMOS-input cell (no load stage): 1.01 and 0.99 of one idle load stage, then
    -1 fW, 0 and +1 fW."""
    assert len(CMOS) >= 2, CMOS
    for v, fails in [(1.01 * design_idle[C0], True), (0.99 * design_idle[C0], False),
                     *LOW_CASES.items()]:
        leak = {**_tt_leak("dc"), cmos: v}
        _one_each(leak_errors(leak, C0, design_idle[C0]), fails, cmos)


@pytest.mark.parametrize("source", ["dc", "lib"])
def test_leakage_bias_cell_above_zero(design_idle, source):
    """A bias cell's leakage at -1 fW, 0 and +1 fW (its only term here: above 0)."""
    cells = [c for c, d in char.CELLS.items() if d["bias"]]
    assert cells
    for cell in cells:
        for v, fails in LOW_CASES.items():
            leak = {**_tt_leak(source), cell: v}
            _one_each(leak_errors(leak, C0, design_idle[C0], band=source == "dc"), fails, cell)


def test_leakage_check_fails_a_missing_value(design_idle):
    """One cell's cell_leakage_power line gone from the Liberty, or garbled: that cell
    has no leakage, and leak_errors names it (not the next cell's value read instead)."""
    text = committed(C0).read_text()
    k = text.index('cell ("ls_c2d_x1")')
    line = re.compile(r"\n    cell_leakage_power : [0-9.]+;").search(text, k)
    for bad in (text[:line.start()] + text[line.end():],
                text[:line.start()] + "\n    cell_leakage_power : 1..0x;" + text[line.end():]):
        lk = leakages(bad)
        assert "ls_c2d_x1" not in lk and len(lk) == len(char.CELLS) - 1, sorted(lk)
        assert leak_errors(lk, C0, design_idle[C0], band=False) == \
            ["ls_c2d_x1: no cell_leakage_power"]


@pytest.mark.parametrize("corner", ALL)
def test_bias_cells_as_described(corner):
    """Bias cells (describe: spec["bias"]) in the Liberty: the bias they make is an output
    pg_pin, no signal pin or arc, dont_use; their static bench made vref.yaml's VREF and
    its leakage is VDD * I(VPWR), which the Liberty states."""
    assert any(s["bias"] for s in char.CELLS.values())      # vref_gen is characterized
    text = committed(corner).read_text()
    assert libcheck.bias_errors(text) == []
    d = char.load(liberty.data_path(corner))
    assert libcheck.made_errors(d) == []
    lk = leakages(text)
    for cell, s in char.CELLS.items():
        if s["bias"]:
            l = d["cells"][cell]["leak"][0]
            assert lk[cell] == pytest.approx(l["i_vpwr_uA"] * 1e-6 * d["vdd"], rel=1e-4), cell


def test_bias_check_catches_damage():
    """Damage: VREF of vref_gen written as a primary_power input, as a signal output pin
    (the earlier attempt), dont_use dropped; a logic cell sourcing VREF; the made level
    off vref.yaml; the VREF source's current left in its static power."""
    text = committed("tt_025C_1v80").read_text()
    gen = text.index('cell ("vref_gen")')
    head, body = text[:gen], text[gen:]
    bad = head + body.replace('      direction : "output";\n', "", 1)
    assert any("vref_gen: pg_pins with direction output []" in e
               for e in libcheck.bias_errors(bad)), libcheck.bias_errors(bad)
    bad = head + body.replace('    dont_use : true;\n', "", 1)
    assert libcheck.bias_errors(bad) == ["vref_gen: bias cell without dont_use : true"]
    pin = ('    pin ("VREF") {\n      direction : "output";\n      related_power_pin : "VPWR";\n'
           '      related_ground_pin : "VGND";\n    }\n')
    bad = head + body.replace('    pg_pin ("VPWR")', pin + '    pg_pin ("VPWR")', 1)
    assert any("vref_gen: a bias cell with signal pins" in e for e in libcheck.bias_errors(bad))
    assert libcheck.function_errors(bad) == ["vref_gen: output VREF has no function"]
    sw = text.index('cell ("vref_sw")')
    bad = text[:sw] + text[sw:].replace('pg_type : "primary_ground";',
                                        'pg_type : "primary_ground";\n      direction : "output";', 1)
    assert any(e.startswith("vref_sw: pg_pins with direction output") for e in
               libcheck.bias_errors(bad)), libcheck.bias_errors(bad)
    d = char.load(liberty.data_path("tt_025C_1v80"))
    d["cells"]["vref_gen"]["leak"][0]["v_made"]["VREF"] += 0.002
    assert any("makes VREF" in e for e in libcheck.made_errors(d))
    d = char.load(liberty.data_path("tt_025C_1v80"))
    d["cells"]["vref_gen"]["leak"][0]["power_nW"] *= 1.01
    assert any("is not VDD * I(VPWR)" in e for e in libcheck.made_errors(d))


# libcheck.made_errors' limits: the made level within 1 mV of vref.yaml's, the static
# power within 0.1 % of VDD * I(VPWR), at most 1e-5 uA out of the unloaded bias pin; each
# set 5 % of the limit past it (fails) or inside it (passes), on each side
MADE_CASES = {1.05: True, 0.95: False, -1.05: True, -0.95: False}


@pytest.mark.parametrize("k", MADE_CASES)
def test_made_check_limit_each_side(k):
    from fractionswing import corners as K
    d0 = char.load(liberty.data_path(C0))
    cells = [c for c, s in char.CELLS.items() if s["bias"]]
    for cell in cells:
        for what in ("v_made", "power_nW", "i_vref_uA"):
            d = copy.deepcopy(d0)
            l = d["cells"][cell]["leak"][0]
            if what == "v_made":
                for p in l["v_made"]:
                    l["v_made"][p] = K.vref(C0) + k * 0.001
            elif what == "power_nW":
                l["power_nW"] = l["i_vpwr_uA"] * d["vdd"] * 1e3 * (1 + k * 1e-3)
            else:
                l["i_vref_uA"] = k * 1e-5
            errs = libcheck.made_errors(d)
            if MADE_CASES[k]:
                assert len(errs) == 1 and errs[0].startswith(f"{cell} {C0}: "), (what, errs)
            else:
                assert errs == [], (what, errs)


def test_sta_warning_check_catches_damage(tmp_path):
    """Damage: a Liberty copy with a table template OpenSTA cannot read."""
    lib = committed("tt_025C_1v80")
    bad = tmp_path / lib.name
    text = lib.read_text()
    text = text.replace('variable_2 : "total_output_net_capacitance";',
                        'variable_2 : "bogus_axis";', 1)
    bad.write_text(text)
    out = run_sta(bad, "tt_025C_1v80", tmp_path)
    assert our_warnings(out, bad)


def extra_errors(unmet: str, have=None) -> list[str]:
    """Every corner of corners.EXTRA has a committed Liberty (and char data) exactly when
    liberty.EXTRA_DONE names it; each one without is named in docs/unmet.md's row
    "Liberty corners"."""
    have = have if have is not None else {c: liberty.lib_path(c).is_file() and
                                          liberty.data_path(c).is_file() for c in char.K.EXTRA}
    row = next((l for l in unmet.splitlines() if l.startswith("| Liberty corners |")), "")
    errs = []
    for c in char.K.EXTRA:
        if have[c] != (c in liberty.EXTRA_DONE):
            errs.append(f"{c}: Liberty committed {have[c]}, liberty.EXTRA_DONE says "
                        f"{c in liberty.EXTRA_DONE}")
        if c not in liberty.EXTRA_DONE and c not in row.split("|")[3]:
            errs.append(f"{c}: no Liberty and not in docs/unmet.md's 'Liberty corners' measured")
    return errs


def test_extra_corners_committed_or_unmet():
    from fractionswing import ROOT
    assert extra_errors((ROOT / "docs" / "unmet.md").read_text()) == []


def test_extra_corners_check_catches_damage():
    from fractionswing import ROOT
    unmet = (ROOT / "docs" / "unmet.md").read_text()
    have = {c: c in liberty.EXTRA_DONE for c in char.K.EXTRA}
    assert extra_errors(unmet, have) == []
    gone = liberty.EXTRA_DONE[0]
    assert extra_errors(unmet, {**have, gone: False})      # a committed corner removed
    missing = [c for c in char.K.EXTRA if c not in liberty.EXTRA_DONE]
    if missing:     # an uncommitted corner dropped from the unmet row
        assert extra_errors(unmet.replace(missing[0], "x"), have)


@pytest.mark.parametrize("corner", ALL)
def test_liberty_regenerates_exactly(corner):
    lib = committed(corner)
    data = char.load(liberty.data_path(corner))
    assert liberty.render(data) == lib.read_text(), \
        f"{lib} differs from its regeneration: run `fractionswing liberty --outdir lib --corner {corner} --data ...`"


def test_regeneration_check_catches_damage():
    corner = "tt_025C_1v80"
    data = char.load(liberty.data_path(corner))
    arc = data["cells"]["dsl_buf_x1"]["arcs"][0]
    arc["delay_r"][3][3] *= 1.01
    assert liberty.render(data) != committed(corner).read_text()


def data_file_errors(text: str) -> list[str]:
    """The committed data is as char.save writes it and small enough to commit."""
    errs = []
    if text != char.dumps(json.loads(text)):
        errs.append("not in char.save's format (one line per cell)")
    if len(text.encode()) > DATA_MAX:
        errs.append(f"{len(text.encode())} bytes, over {DATA_MAX}")
    return errs


@pytest.mark.parametrize("corner", ALL)
def test_data_file_small_and_canonical(corner):
    errs = data_file_errors(liberty.data_path(corner).read_text())
    assert not errs, f"{corner}: " + "; ".join(errs)


def test_data_file_check_catches_damage():
    """The indented form the data had before is over the limit and not canonical."""
    data = char.load(liberty.data_path("tt_025C_1v80"))
    errs = data_file_errors(json.dumps(data, indent=1, sort_keys=True) + "\n")
    assert len(errs) == 2, errs


@pytest.mark.parametrize("extra", [1, 0])
def test_data_file_size_limit(extra):
    """Canonical data of DATA_MAX + 1 bytes (a padding key added to the tt data) is over
    the limit and nothing else; of exactly DATA_MAX bytes it passes."""
    d = json.loads(liberty.data_path("tt_025C_1v80").read_text())
    d["pad"] = ""
    n = DATA_MAX + extra - len(char.dumps(d).encode())
    d["pad"] = "x" * n
    text = char.dumps(d)
    assert len(text.encode()) == DATA_MAX + extra
    assert data_file_errors(text) == ([f"{DATA_MAX + 1} bytes, over {DATA_MAX}"] if extra else [])


@pytest.mark.parametrize("corner", ALL)
def test_liberty_is_current(corner):
    """The committed data was characterized with today's VREF, layouts and extraction deck."""
    why = liberty.staleness(char.load(liberty.data_path(corner)))
    assert not why, f"{corner}: " + "; ".join(why) + " (regenerate the Liberty)"


def test_currency_check_catches_damage():
    data = char.load(liberty.data_path("tt_025C_1v80"))
    data["sources"]["dsl_buf_x1"] = "0" * 16
    data["vref"] = -1.0
    why = liberty.staleness(data)
    assert any("dsl_buf_x1" in w for w in why) and any("VREF -1.0" in w for w in why), why


@pytest.mark.parametrize("corner", ALL)
def test_liberty_content(corner):
    """Header, units, pg pins, areas from the LEF, functions, arcs of each leg."""
    text = committed(corner).read_text()
    cc = char.check_corner(corner)
    assert f"nom_voltage : {cc['vdd']:.6f};" in text
    assert f"nom_temperature : {cc['temp']:.6f};" in text
    assert f'operating_conditions ("{corner}")' in text
    assert "is the TOTAL capacitance per leg as STA" in text
    assert "HISTORY: every delay and transition entry is the larger of two" in text
    for cell in char.CELLS:
        m = re.search(rf'cell \("{cell}"\) \{{\s*area : ([0-9.]+);', text)
        assert m and abs(float(m.group(1)) - liberty.lef_width(cell) * 5.44) < 1e-4
        body = text[m.end():].split('\n  cell (')[0]
        # every supply pin the cell describes (vref_sw drives VREF: a signal pin there)
        pgs = [n for n, _, _ in liberty.pg_pins(cell)]
        assert {"VPWR", "VGND"} <= set(pgs), (cell, pgs)
        for pg in pgs:
            assert f'pg_pin ("{pg}")' in body, (cell, pg)
    tabs = liberty.parse_tables(text)
    senses = dict(re.findall(r'related_pin : "(\w+)";\s*timing_sense : "(\w+)"', text))
    assert senses  # parsed
    keys = {(c, p, r) for (c, p, r, w, n) in tabs}
    for c, p, r in [("dsl_buf_x1", "X", "A"), ("dsl_buf_x1", "X", "A_N"), ("dsl_buf_x1", "X_N", "A"),
                    ("dsl_buf_x1", "X_N", "A_N"), ("dsl_xor2_x1", "X", "B_N"),
                    ("ls_c2d_x1", "X_N", "A"), ("ls_d2c_x1", "X", "A_N")]:
        assert (c, p, r) in keys, (c, p, r)


# ---------------------------------------------------------------- spot re-simulation
@pytest.fixture(scope="module")
def spot(spot_runs):
    """tt from the session's spot re-simulation (conftest.spot_runs, shared with
    tests/test_liberty_arcs.py: one ngspice session per corner for both files)."""
    assert (spot_runs["point"] == (SPOT_SLEW, SPOT_WIRE, SPOT_CLOAD))
    return spot_runs["res"]["tt_025C_1v80"]


def test_spot_point_is_off_grid():
    assert SPOT_SLEW not in char.SLEWS and SPOT_WIRE not in char.WIRE and SPOT_CLOAD not in char.CLOAD


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _pin_cap(lib_text: str, cell: str, leg: str) -> float | None:
    m = re.search(rf'cell \("{cell}"\) \{{(?:(?!\n  cell \().)*?pin \("{leg}"\) \{{\s*'
                  r'direction : "input";\s*capacitance : ([0-9.]+);', lib_text, re.S)
    return float(m.group(1)) if m else None


def spot_errors(lib_text: str, spot: dict) -> list[str]:
    """Every timing group of the Liberty (liberty.parse_tables) against its re-simulated
    arc in `spot` (bilinear at the spot point); cells without arcs (dsl_term, vref_gen):
    input caps and leakage. Every cell of the Liberty must be in the spot and every timing
    group must find exactly one re-simulated arc (and every re-simulated arc its groups):
    one that was not re-simulated is an error, never skipped."""
    tabs = liberty.parse_tables(lib_text)
    errs = []
    rx = [_pin_cap(lib_text, "dsl_term", leg) for leg in ("A", "A_N")]
    if None in rx:
        return ["dsl_term: no pin capacitance of A and A_N in the Liberty"]
    rx = sum(rx) / 2
    used = set()
    libcells = re.findall(r'^  cell \("(\w+)"\)', lib_text, re.M)
    errs += [f"{c}: re-simulated, not in the Liberty" for c in spot["cells"] if c not in libcells]
    for cell in libcells:
        cd = spot["cells"].get(cell)
        if cd is None:
            errs.append(f"{cell}: in the Liberty, not re-simulated")
            continue
        groups = sorted({k[1:4] for k in tabs if k[0] == cell and k[4] in DELAY_TABLES},
                        key=str)
        if not cd["arcs"]:
            errs += [f"{cell}: timing group {g} not re-simulated" for g in groups]
            errs += _static_errors(lib_text, cell, cd, spot)
            continue
        for oleg, rleg, when in groups:
            # the char arc of this group: its output and input pairs, its side inputs
            match = [a for a in cd["arcs"] if oleg in (a["out"], a["out"] + "_N")
                     and rleg in (a["pin"], a["pin"] + "_N")
                     and ("&".join(p if v else f"!{p}" for p, v in a["side"].items()) or None)
                     == when]
            if len(match) != 1:
                errs.append(f"{cell} {rleg}->{oleg} when {when}: {len(match)} re-simulated "
                            "arcs (want 1)")
                continue
            a = match[0]
            used.add(id(a))
            # the output leg's rise: the true output follows the sense, X_N the other way
            po = 1 if oleg == a["out"] else -1
            er = "r" if a["sense"] * po > 0 else "f"
            ef = "f" if er == "r" else "r"
            x, y = SPOT_SLEW, (rx + SPOT_WIRE) if a["out_kind"] == "dsl" else SPOT_CLOAD
            for name, key in (("cell_rise", f"delay_{er}"), ("cell_fall", f"delay_{ef}"),
                              ("rise_transition", f"slew_{er}"),
                              ("fall_transition", f"slew_{ef}")):
                t = tabs.get((cell, oleg, rleg, when, name))
                if t is None:
                    errs.append(f"{cell} {rleg}->{oleg} when {when}: no {name}")
                    continue
                tab = liberty.bilinear(*t, x, y)
                sim = a[key][0][0]
                if abs(tab - sim) > TOL * sim:
                    errs.append(f"{cell} {rleg}->{oleg} when {when} {name}: table {tab:.4f} ns, "
                                f"simulated {sim:.4f} ns at slew {x} ns, load {y} pF")
    for cell, cd in spot["cells"].items():
        for a in cd["arcs"] if cell in libcells else []:
            if id(a) not in used:
                errs.append(f"{cell} {a['pin']}->{a['out']} {a['side']}: re-simulated, no "
                            "timing group in the Liberty")
    return errs


def _static_errors(lib_text: str, cell: str, cd: dict, spot: dict) -> list[str]:
    """Input caps and cell_leakage_power of a cell without arcs against the spot."""
    errs = []
    body = lib_text[lib_text.index(f'\n  cell ("{cell}")'):].split("\n  cell (")[1]
    ins = re.findall(r'pin \("(\w+)"\) \{\s*direction : "input";', body)
    for leg in dict.fromkeys(ins + list(cd["cap"])):     # either side's legs, none skipped
        c = cd["cap"].get(leg)
        sim = sum(c.values()) / len(c) if c else None
        tab = _pin_cap(lib_text, cell, leg)
        if tab is None or sim is None or abs(tab - sim) > TOL * sim:
            errs.append(f"{cell} {leg} cap {tab} vs {sim}")
    lk = liberty.leakage_nW(cell, spot)
    sim = sum(lk.values()) / len(lk)
    m = re.search(rf'cell \("{cell}"\) \{{[^}}]*?cell_leakage_power : ([0-9.]+);', lib_text)
    if m is None or abs(float(m.group(1)) - sim) > TOL * sim:
        errs.append(f"{cell} leakage {m and m.group(1)} vs {sim}")
    return errs


def test_spot_resimulation_matches_tables(spot):
    lib = committed("tt_025C_1v80")
    assert sorted(spot["cells"]) == sorted(char.CELLS)
    errs = spot_errors(lib.read_text(), spot)
    assert not errs, "\n".join(errs)


# planted table faults at the spot point: the bilinear value set to the re-simulated one
# times each factor; TOL is 10 %: 11 % off on either side fails, 9 % passes
FACTORS = libtables.FACTORS
# (cell, output leg, input leg, when, table, char arc key): a DSL and a CMOS output
SPOT_ARCS = [("dsl_buf_x1", "X", "A", None, "cell_rise", "delay_r"),
             ("ls_d2c_x1", "X", "A_N", None, "fall_transition", "slew_f")]


def _spot_y(text: str, out_kind: str) -> float:
    return libtables.spot_load(text, out_kind, SPOT_WIRE, SPOT_CLOAD)


@pytest.mark.parametrize("arc", SPOT_ARCS, ids=lambda a: f"{a[0]}-{a[4]}")
@pytest.mark.parametrize("factor", FACTORS)
def test_spot_check_limit_each_side(spot, arc, factor):
    """One table of one timing group off the re-simulation by 11 % high or low: one error,
    naming that group and table; 9 % high or low: none."""
    cell, oleg, rleg, when, table, key = arc
    text = committed("tt_025C_1v80").read_text()
    sa = next(a for a in spot["cells"][cell]["arcs"] if a["pin"] == rleg.removesuffix("_N")
              and a["out"] == oleg.removesuffix("_N") and not a["side"])
    y = _spot_y(text, sa["out_kind"])
    sim = sa[key][0][0]
    bad = libtables.set_at(text, (cell, oleg, rleg, when), table, SPOT_SLEW, y, sim * factor)
    got = libtables.lookup(bad, (cell, oleg, rleg, when), table, SPOT_SLEW, y)
    assert got / sim == pytest.approx(factor, abs=1e-4)
    libtables.verdict(spot_errors(bad, spot), factor, f"{cell} {rleg}->{oleg} when {when} {table}:")


def test_spot_check_catches_swapped_rise_and_fall(spot):
    """cell_rise and cell_fall of one timing group exchanged (they differ by over 20 % at
    the spot point): that group's two tables fail, nothing else."""
    text = committed("tt_025C_1v80").read_text()
    arc = ("dsl_and2_x1", "X", "B", "A")
    y = _spot_y(text, "dsl")
    r, f = (libtables.lookup(text, arc, t, SPOT_SLEW, y) for t in ("cell_rise", "cell_fall"))
    assert abs(r - f) > 0.2 * min(r, f), (r, f)
    errs = spot_errors(libtables.swap(text, arc, "cell_rise", "cell_fall"), spot)
    assert [e.split(":")[0] for e in errs] == [f"dsl_and2_x1 B->X when A {t}"
                                               for t in ("cell_rise", "cell_fall")], errs


@pytest.mark.parametrize("factor", FACTORS)
def test_spot_check_static_limit_each_side(spot, factor):
    """dsl_term (no arcs): its A capacitance, then its cell_leakage_power, set to the
    re-simulated value times the factor."""
    text = committed("tt_025C_1v80").read_text()
    cap = spot["cells"]["dsl_term"]["cap"]["A"]
    lk = liberty.leakage_nW("dsl_term", spot)
    for bad, what in ((libtables.set_cap(text, "dsl_term", "A",
                                         sum(cap.values()) / len(cap) * factor), "A cap"),
                      (libtables.set_leak(text, "dsl_term",
                                          sum(lk.values()) / len(lk) * factor), "leakage")):
        libtables.verdict(spot_errors(bad, spot), factor, f"dsl_term {what} ")


def test_spot_check_fails_what_was_not_resimulated(spot):
    """A spot without one cell, or without one arc of a cell: the Liberty's groups that
    have no re-simulation fail; none is skipped."""
    text = committed("tt_025C_1v80").read_text()
    gone = {**spot, "cells": {c: v for c, v in spot["cells"].items() if c != "ls_d2c_x1"}}
    assert spot_errors(text, gone) == ["ls_d2c_x1: in the Liberty, not re-simulated"]
    cells = dict(spot["cells"])
    xor = cells["dsl_xor2_x1"]
    cells["dsl_xor2_x1"] = {**xor, "arcs": [a for a in xor["arcs"] if a["side"] != {"A": 1}]}
    errs = spot_errors(text, {**spot, "cells": cells})
    # B (and B_N) to X and X_N when A: four groups
    assert sorted(errs) == sorted(f"dsl_xor2_x1 {r}->{o} when A: 0 re-simulated arcs (want 1)"
                                  for r in ("B", "B_N") for o in ("X", "X_N")), errs
    cells = dict(spot["cells"])
    cells["dsl_term"] = {**cells["dsl_term"], "cap": {"A": cells["dsl_term"]["cap"]["A"]}}
    errs = spot_errors(text, {**spot, "cells": cells})
    assert len(errs) == 1 and errs[0].startswith("dsl_term A_N cap ") and \
        errs[0].endswith(" vs None"), errs


def test_spot_check_fails_on_text_cut_short(spot):
    """The Liberty cut inside a table: FsError; cut just before a cell's group: that cell
    and every later one (the groups are in name order) fail, arcs or not."""
    text = committed("tt_025C_1v80").read_text()
    k = text.index('\n  cell ("ls_d2c_x1")')
    with pytest.raises(FsError):
        spot_errors(text[:text.index("values (", k) + 30], spot)
    errs = spot_errors(text[:k], spot)
    lost = [c for c in sorted(char.CELLS) if c >= "ls_d2c_x1"]
    assert "vref_gen" in lost and sorted({e.split()[0].rstrip(":") for e in errs}) == lost, errs


def test_layout_fingerprint_sees_one_moved_shape_and_not_the_path(tmp_path):
    """pex.source_sha, which the currency check compares: the same GDS copied elsewhere
    (CI clones to another folder) keeps it; one rectangle moved by 5 nm changes it."""
    import shutil
    import gdstk
    from fractionswing.flows import arrays, pex
    cell = "dsl_buf_x1"
    ref = pex.source_sha(cell)
    copy = tmp_path / "elsewhere" / f"{cell}.gds"
    copy.parent.mkdir()
    shutil.copy(arrays.cell_gds(cell), copy)
    assert pex.source_sha(cell, copy) == ref
    lib = gdstk.read_gds(str(copy))
    top = next(c for c in lib.top_level() if c.name == cell)
    top.polygons[0].translate(0.005, 0)
    lib.write_gds(str(copy))
    assert pex.source_sha(cell, copy) != ref


# ---------------------------------------------------------------- limits of the STA run and of the after-edge leakage (issue 24)

def sta_text(a1, a2) -> str:
    """run_sta's two path reports as OpenSTA prints them, with arrivals a1, a2 (ns; None:
    the report has no arrival line)."""
    def rep(a):
        body = "" if a is None else f"            {a:.4f}   data arrival time\n"
        return (f"Startpoint: in (input port clocked by vclk)\nEndpoint: out\n{body}"
                f"             5.0000   data required time\n" +
                ("" if a is None else f"            {-a:.4f}   data arrival time\n"))
    return rep(a1) + rep(a2) + "A -> X combinational\n"


ARRIVAL_CASES = {0.0995: True, 0.1005: False, 5.025: True, 4.975: False}


@pytest.mark.parametrize("a", ARRIVAL_CASES)
def test_arrival_bounds_each_side(a):
    """One path's arrival just past 0.1 or 5 ns (0.0995, 5.025: the one error, naming that
    path) or just inside (0.1005, 4.975: passes), the other path at 0.8 ns, in either
    place."""
    assert ARRIVAL == (0.1, 5.0)
    for first in (True, False):
        out = sta_text(a, 0.8) if first else sta_text(0.8, a)
        errs = arrival_errors(out)
        if ARRIVAL_CASES[a]:
            assert errs == [f"path {1 if first else 2}: arrival {a} ns outside 0.1..5.0 ns"], errs
        else:
            assert errs == [], errs


def test_arrival_check_fails_without_its_figures():
    """A path report gone, one without its arrival, a negative arrival: errors."""
    assert arrival_errors(sta_text(0.8, 0.8).split("Startpoint:", 2)[0] + "x") == \
        ["0 path reports, want 2"]
    one = sta_text(0.8, 0.8)
    one = one[:one.index("Startpoint", 10)]
    assert arrival_errors(one) == ["1 path reports, want 2"]
    assert arrival_errors(sta_text(None, 0.8)) == ["path 1: no data arrival time"]
    assert arrival_errors(sta_text(0.8, -0.8)) == ["path 2: arrival -0.8 ns outside 0.1..5.0 ns"]


STA_LEAK_CASES = {1.0015: True, 0.9985: True, 1.0005: False, 0.9995: False}


@pytest.mark.parametrize("f", STA_LEAK_CASES)
def test_sta_leakage_match_each_side(f):
    """One instance's STA leakage (each in turn) at 1 +- 1.5e-3 of its cell's
    cell_leakage_power fails, naming it; at 1 +- 0.5e-3 passes; the rest as stated."""
    leak = leakages(committed(C0).read_text())
    for u in STA_CELLS:
        pw = {v: [0.0, 0.0, leak[c] * (f if v == u else 1.0)] for v, c in STA_CELLS.items()}
        errs = sta_leak_errors(pw, leak, STA_CELLS)
        if STA_LEAK_CASES[f]:
            assert len(errs) == 1 and errs[0].startswith(f"{u} ({STA_CELLS[u]}): STA leakage"), errs
        else:
            assert errs == [], errs
    pw = {v: [0.0, 0.0, leak[c]] for v, c in STA_CELLS.items() if v != "u6"}
    assert sta_leak_errors(pw, leak, STA_CELLS) == ["u6 (dsl_term): no leakage reported or stated"]


AFTER_EDGE_CASES = {("rel", 1 + 1.05e-4): True, ("rel", 1 - 1.05e-4): True,
                    ("rel", 1 + 0.95e-4): False, ("rel", 1 - 0.95e-4): False,
                    ("dc", 2.985): True, ("dc", 3.015): False}


@pytest.mark.parametrize("case", AFTER_EDGE_CASES, ids=lambda c: f"{c[0]}-{c[1]:.6g}")
def test_after_edge_leakage_each_side(case):
    """At one corner (each in turn, the others as committed): the Liberty's dsl_term
    leakage at 1 +- 1.05e-4 of stage_static_nW fails and at 1 +- 0.95e-4 passes; the DC
    level set so that the leakage is 2.985x it fails (not above 3x), 3.015x passes."""
    what, k = case
    figs = after_edge_figures()
    assert after_edge_errors(figs) == []
    for corner in figs:
        lk, st, dc = figs[corner]
        planted = (st * k, st, dc) if what == "rel" else (lk, st, lk / k)
        errs = after_edge_errors({**figs, corner: planted})
        if AFTER_EDGE_CASES[case]:
            assert len(errs) == 1 and errs[0].startswith(f"{corner}: dsl_term leakage"), errs
        else:
            assert errs == [], errs
