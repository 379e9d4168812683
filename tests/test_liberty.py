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

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fractionswing.flows import char, libcheck, liberty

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
    arr = re.findall(r"^\s*([0-9.]+)\s+data arrival time", out, re.M)
    assert arr and all(0.1 < float(a) < 5 for a in arr), out[-3000:]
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
    cells = {"u3": "dsl_buf_x1", "u4": "dsl_xor2_x1", "u5": "ls_d2c_x1", "u6": "dsl_term",
             "u7": "vref_gen"}
    assert pw["u7"][:2] == [0.0, 0.0], pw["u7"]
    for u, cell in cells.items():
        assert pw[u][2] == pytest.approx(leak[cell], rel=1e-3), (u, pw[u], leak[cell])
    assert pw["u1"][2] > 0, pw["u1"]
    # internal power was read and used; its sign is not fixed: it is the event energy
    # less the C_total*VDD^2 STA adds as switching (the legs swing VSW < VDD)
    for u in ("u1", "u3", "u4", "u5"):
        assert pw[u][0] != 0, (u, pw[u])


def leakages(text: str) -> dict:
    """{cell: W} from a Liberty's cell_leakage_power (nW)."""
    return {c: float(v) * 1e-9 for c, v in re.findall(
        r'cell \("(\w+)"\) \{\n(?:.*\n)*?\s*cell_leakage_power : ([0-9.eE+-]+);', text)}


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
    for corner in CORNERS:
        d = char.load(liberty.data_path(corner))
        lk = leakages(committed(corner).read_text())
        st = liberty.stage_static_nW(d) * 1e-9
        assert lk["dsl_term"] == pytest.approx(st, rel=1e-4), corner
        assert lk["dsl_term"] > 3 * dc_leakages(d)["dsl_term"], corner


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


def spot_errors(lib_text: str, spot: dict) -> list[str]:
    """Table values (bilinear) vs the re-simulated spot for one arc per cell; dsl_term
    (no arcs): input caps and leakage (single values)."""
    tabs = liberty.parse_tables(lib_text)
    errs = []
    rx = sum(float(m) for m in re.findall(
        r'cell \("dsl_term"\).*?pin \("A"\) \{\s*direction : "input";\s*capacitance : ([0-9.]+);'
        r'.*?pin \("A_N"\) \{\s*direction : "input";\s*capacitance : ([0-9.]+);',
        lib_text, re.S)[0]) / 2
    for cell, cd in spot["cells"].items():
        if not cd["arcs"]:
            for leg, c in cd["cap"].items():
                sim = sum(c.values()) / len(c)
                m = re.search(rf'cell \("{cell}"\).*?pin \("{leg}"\) \{{\s*direction : "input";\s*'
                              r"capacitance : ([0-9.]+);", lib_text, re.S)
                tab = float(m.group(1))
                if abs(tab - sim) > TOL * sim:
                    errs.append(f"{cell} {leg} cap {tab} vs {sim}")
            lk = liberty.leakage_nW(cell, spot)
            sim = sum(lk.values()) / len(lk)
            m = re.search(rf'cell \("{cell}"\).*?cell_leakage_power : ([0-9.]+);', lib_text, re.S)
            if abs(float(m.group(1)) - sim) > TOL * sim:
                errs.append(f"{cell} leakage {m.group(1)} vs {sim}")
            continue
        a = cd["arcs"][0]
        kind = a["out_kind"]
        # a DSL output's index_2 is the total cap: the receiver's pin cap plus wire
        x, y = SPOT_SLEW, (rx + SPOT_WIRE) if kind == "dsl" else SPOT_CLOAD
        when = "&".join(p if v else f"!{p}" for p, v in a["side"].items()) or None
        er = "r" if a["sense"] > 0 else "f"
        ef = "f" if er == "r" else "r"
        for name, key in (("cell_rise", f"delay_{er}"), ("cell_fall", f"delay_{ef}"),
                          ("rise_transition", f"slew_{er}"), ("fall_transition", f"slew_{ef}")):
            i1, i2, vals = tabs[(cell, a["out"], a["pin"], when, name)]
            tab = liberty.bilinear(i1, i2, vals, x, y)
            sim = a[key][0][0]
            if abs(tab - sim) > TOL * sim:
                errs.append(f"{cell} {a['pin']}->{a['out']} {name}: table {tab:.4f} ns, "
                            f"simulated {sim:.4f} ns at slew {x} ns, load {y} pF")
    return errs


def test_spot_resimulation_matches_tables(spot):
    lib = committed("tt_025C_1v80")
    assert sorted(spot["cells"]) == sorted(char.CELLS)
    errs = spot_errors(lib.read_text(), spot)
    assert not errs, "\n".join(errs)


def _nearest_grid(text: str) -> str:
    """Halve the cell_rise of dsl_buf_x1 X<-A at the grid point next to the spot point."""
    i = char.SLEWS.index(0.1)
    j = char.WIRE.index(0.005)
    m = re.search(r'cell \("dsl_buf_x1"\).*?pin \("X"\).*?related_pin : "A";.*?cell_rise \([^)]*\) \{\s*'
                  r'values \( \\\n((?:\s*"[^"]*"(?:, \\\n)?)+)', text, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    vals = [r.split(", ") for r in rows]
    vals[i][j] = f"{float(vals[i][j]) / 2:.6f}"
    new = m.group(1)
    for old, nv in zip(rows, vals):
        new = new.replace(f'"{old}"', f'"{", ".join(nv)}"', 1)
    return text[:m.start(1)] + new + text[m.end(1):]


def test_spot_check_catches_halved_delay(spot):
    lib = committed("tt_025C_1v80")
    text = lib.read_text()
    bad = _nearest_grid(text)
    assert bad != text
    errs = spot_errors(bad, spot)
    assert any("dsl_buf_x1" in e and "cell_rise" in e for e in errs), errs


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
