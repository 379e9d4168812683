"""`fractionswing sim` on the extracted R+C netlists (build/pex, from flows/pex.py).

One session fixture runs, all ngspice sessions in parallel: every cell at tt and ss, and
the damaged benches at tt (each damaged copy under its own subckt name, in its own
session, so a damage cannot disturb the good benches). Each damage test asserts which
check caught it."""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.flows import sim

from conftest import first_on_path

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
XOR = "dsl_xor2_x1"
ISO = "iso_d2c_lo_x1"
MUX = "dsl_mux2_x1"
CVSL = "cvsl_xor3_x1"
# issue-11 cells with a layout (block mode): registered, so simulated as every library cell
ISSUE11_LAID_OUT = ["dsl_and2_x1", "dsl_mux2_x1"]


# ---------------------------------------------------------------- damaged copies

def _rename(text: str, cell: str, new: str) -> str:
    out, n = re.subn(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{new}", text, count=1, flags=re.M | re.I)
    assert n == 1
    out, n = re.subn(rf"^(\.ends)\s+{cell}\b", rf"\g<1> {new}", out, flags=re.M | re.I)
    return out


def _devices(text: str):
    """(line index, tokens) of each transistor line."""
    for i, line in enumerate(text.splitlines()):
        t = line.split()
        if t and t[0][0] in "xX" and any("sky130_fd_pr__" in x for x in t):
            yield i, t


def _edit(text: str, pick, change, fingers: int = 1) -> str:
    """Apply `change(tokens)` to the device where `pick(tokens)` holds: exactly
    `fingers` lines (a multi-finger device is one line per finger)."""
    lines = text.splitlines()
    hits = [(i, t) for i, t in _devices(text) if pick(t)]
    assert len(hits) == fingers, f"damage site not unique: {[h[1][0] for h in hits]}"
    for i, t in hits:
        lines[i] = " ".join(change(list(t)))
    return "\n".join(lines) + "\n"


def _is_casc_on(leg):
    return lambda t: "nfet" in " ".join(t) and sim.base(t[2]) == "VREF" and \
        leg in (sim.base(t[1]), sim.base(t[3]))


def _casc_drain_idx(t, leg):
    return 3 if sim.base(t[1]) == leg else 1      # the terminal that is not the leg


def _internal(text, leg):
    """Base name of the internal node behind the cascode on `leg`."""
    hits = {sim.base(t[_casc_drain_idx(t, leg)]) for _, t in _devices(text) if _is_casc_on(leg)(t)}
    assert len(hits) == 1, hits
    return hits.pop()


def swap_ports(text):
    """(a) A and A_N legs swapped at the ports: the port list stays (names, PINS order)
    while every net of the body named A (or A.t<k>/A.n<k>) becomes A_N and back, so the
    port A now reaches what was the cell's A_N leg."""
    head, sep, body = text.partition("\n.subckt")
    line, nl, rest = body.partition("\n")
    swap = {"A": "A_N", "A_N": "A"}
    rest2 = re.sub(r"(?<![\w.#])(A_N|A)(?=(\.[tn]\d+)?(\s|$))",
                   lambda m: swap[m.group(1)], rest, flags=re.M)
    assert rest2 != rest
    return head + sep + line + nl + rest2


def cut_cascode(text):
    """(b) drain of the A-leg cascode disconnected from its PMOS load node."""
    def ch(t):
        t[_casc_drain_idx(t, "A")] = "fs_cut_node"
        return t
    return _edit(text, _is_casc_on("A"), ch)


def weak_tree(text):
    """swing damage: the tree NMOS from X gated by the A-side internal node drawn with
    L = 5.0 instead of 0.15, so it pulls X only to a higher low level against the
    receiving load's current; the pair still reads right."""
    qa = _internal(text, "A")

    def pick(t):
        return "nfet" in " ".join(t) and sim.base(t[2]) == qa and "X" in (sim.base(t[1]), sim.base(t[3]))

    def ch(t):
        out = [re.sub(r"^l=.*", "l=5.0", x) for x in t]
        assert out != t
        return out
    return _edit(text, pick, ch)


def cut_pmos(text):
    """rails damage: the PMOS load gated by A (which pulls the A_N-side internal node
    up) has its drain cut, so that node can no longer rise to VPWR."""
    qn = _internal(text, "A_N")

    def pick(t):
        return "pfet" in " ".join(t) and sim.base(t[2]) == "A" and qn in (sim.base(t[1]), sim.base(t[3]))

    def ch(t):
        t[1 if sim.base(t[1]) == qn else 3] = "fs_cut_node"
        return t
    return _edit(text, pick, ch, fingers=registry.sizes()["load_p"]["nf"])


NETLIST_DAMAGE = {"swap": swap_ports, "cut": cut_cascode, "weak": weak_tree,
                  "pmos": cut_pmos}


def damaged_netlist(d: Path, name: str) -> Path:
    src = sim.pex_netlist(XOR)
    text = NETLIST_DAMAGE[name](src.read_text())
    sub = f"{XOR}_dmg_{name}"
    out = d / f"{sub}.spice"
    out.write_text(_rename(text, XOR, sub))
    assert out.read_text() != src.read_text()
    return out


def iso_without_clamp(d: Path) -> Path:
    """(d) iso_d2c_lo_x1 without its SLEEP NMOS on X: nothing holds X at 0 while SLEEP = 1
    and the pair says 1."""
    src = sim.pex_netlist(ISO).read_text()
    lines = src.splitlines()
    hits = [i for i, t in _devices(src) if "nfet" in " ".join(t) and sim.base(t[2]) == "SLEEP"
            and "X" in (sim.base(t[1]), sim.base(t[3]))]
    assert len(hits) == 1, hits
    lines[hits[0]] = "* removed: " + lines[hits[0]]
    sub = f"{ISO}_dmg_noclamp"
    out = d / f"{sub}.spice"
    out.write_text(_rename("\n".join(lines) + "\n", ISO, sub))
    return out


def damaged_verilog(d: Path) -> Path:
    """(c) the XOR model turned into an OR, in a temp copy."""
    text = (sim.VERILOG / f"{XOR}.v").read_text()
    bad = text.replace("assign X   = A ^ B;", "assign X   = A | B;")
    assert bad != text
    out = d / f"{XOR}.v"
    out.write_text(bad)
    return out


# ---------------------------------------------------------------- the run

def narrow_bands(d: Path, cell: str, role: str, leg: str, high) -> Path:
    """A copy of swing.yaml whose `cell` (or its SWING_AS) `role` `leg` high band is
    `high` (None: the role's band removed)."""
    import yaml
    data = yaml.safe_load(sim.BANDS_DESIGN.read_text())
    entry = data["cells"][cell]
    if high is None:
        del entry[role]
    else:
        entry[role][leg]["high"] = list(high)
    out = d / f"bands_{cell}_{role}_{leg}.yaml"
    out.write_text(yaml.safe_dump(data))
    return out


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("sim")
    good = [sim.make_bench(c) for c in registry.names()]
    dmg = [sim.make_bench(XOR, netlist=damaged_netlist(d, n), label=f"dmg_{n}")
           for n in NETLIST_DAMAGE]
    dmg.append(sim.make_bench(XOR, verilog=damaged_verilog(d), label="dmg_verilog"))
    dmg.append(sim.make_bench(ISO, netlist=iso_without_clamp(d), label="dmg_noclamp"))
    # the output role's band of the mux (looked up by role, not by pin name) narrowed
    # below what its X leg reaches: a swing failure naming the role
    dmg.append(sim.make_bench(MUX, label="dmg_narrow_out",
                              bands=narrow_bands(d, MUX, "dsl_out", "true", [0.45, 0.60])))
    # a CVSL cell on its schematic: full-swing pairs from ideal sources, no load stage;
    # good, then with the CVSL true-leg high band above any level it can reach
    dmg.append(sim.make_bench(CVSL, netlist=sim.ROOT / "cdl" / f"{CVSL}.cdl", label="cvsl_sch"))
    dmg.append(sim.make_bench(CVSL, netlist=sim.ROOT / "cdl" / f"{CVSL}.cdl", label="dmg_cvsl_band",
                              bands=narrow_bands(d, CVSL, "cvsl", "true", [1.90, 2.00])))
    with ThreadPoolExecutor(2) as ex:
        fg = ex.submit(sim.run_corners, good, CORNERS, d / "good")
        fd = ex.submit(sim.run_corners, dmg, ["tt_025C_1v80"], d / "damage")
        res, dres = fg.result(), fd.result()
    for c in CORNERS:
        for r in res[c]:
            print(r.line())
    for r in dres["tt_025C_1v80"]:
        print(r.line())
    return {"good": {(r.label, c): r for c in CORNERS for r in res[c]},
            "damage": {r.label: r for r in dres["tt_025C_1v80"]}}


def test_issue11_layouts_are_simulated():
    assert set(ISSUE11_LAID_OUT) <= set(registry.names())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", registry.names())
def test_cell_functional_and_swing(runs, name, corner):
    r = runs["good"][(name, corner)]
    assert not r.mismatches, r.line()
    assert not r.swing_fail, r.line()
    assert not r.rail_fail, r.line()
    io = sim.cell_io(name)
    # every DSL net was measured at both levels, and the vectors were all applied
    nets = [p + s for p in io.inputs if io.in_pair[p] for s in ("", "_N")] + \
           [p + s for p in io.outputs if io.out_pair[p] for s in ("", "_N")]
    assert set(r.levels) == set(nets)
    assert nets or io.outputs          # no DSL pin (vref_sw): its CMOS output was read
    for n in nets:
        assert set(r.levels[n]) == {"low", "high"}
    if io.outputs:
        assert r.delay is not None and 0 < r.delay < sim.SAMPLE


def test_term_internal_nodes_reach_rails(runs):
    """dsl_term's stated test: driven by ls_c2d_x1 through both values, both legs sit
    in their bands (above) and the internal full-swing pair reaches the rails."""
    for c in CORNERS:
        r = runs["good"][("dsl_term", c)]
        vdd = sim.CORNERS[c][2]
        assert set(r.internal) == {"A", "A_N"}
        for leg, d in r.internal.items():
            assert d["high"] and min(d["high"]) > (1 - sim.RAIL_HI) * vdd
            assert d["low"] and max(d["low"]) < sim.RAIL_LO * vdd
        assert not r.rail_fail and not r.swing_fail


def test_damage_swapped_ports_is_a_mismatch(runs):
    r = runs["damage"]["dmg_swap"]
    # X = !A ^ B: every vector mismatches
    assert sorted({i for i, *_ in r.mismatches}) == list(range(len(sim.read_vectors(XOR)))), r.line()


def test_damage_cut_cascode(runs):
    r = runs["damage"]["dmg_cut"]
    assert r.mismatches or r.swing_fail, r.line()


def test_damage_weak_tree_is_a_swing_failure(runs):
    r = runs["damage"]["dmg_weak"]
    assert any(f.startswith("X low") for f in r.swing_fail), r.line()
    assert not r.mismatches and not r.rail_fail, r.line()     # swing alone caught it


def test_damage_pmos_cut_is_a_rail_failure(runs):
    r = runs["damage"]["dmg_pmos"]
    assert any("internal node of A_N" in f for f in r.rail_fail), r.line()


def test_damage_verilog_expected_values_come_from_icarus(runs):
    r = runs["damage"]["dmg_verilog"]
    vecs = sim.read_vectors(XOR)
    # the circuit is the good one: only the vectors where A | B differs from A ^ B fail
    assert sorted({i for i, *_ in r.mismatches}) == [i for i, v in enumerate(vecs) if v == (1, 1)]
    assert not r.swing_fail and not r.rail_fail, r.line()


# ---------------------------------------------------------------- Icarus output

def test_icarus_gives_the_model_on_the_vectors():
    """The gate-level expectations: verilog/dsl_xor2_x1.v on its 13 vectors, by Icarus."""
    vecs = sim.read_vectors(XOR)
    assert sim.expected(XOR, vecs) == [{"X": a ^ b} for a, b in vecs]


def fake_vvp(folder: Path, monkeypatch, sed: str) -> None:
    """A vvp first on PATH: the real one, its output passed through the sed script `sed`
    (its exit code sed's, 0), as a vvp whose output was cut or garbled would give it."""
    real = shutil.which("vvp")
    assert real, "vvp not on PATH"
    folder.mkdir()
    (folder / "edit.sed").write_text(sed + "\n")
    first_on_path(folder, "vvp", f'#!/bin/sh\n"{real}" "$@" | sed -f "{folder / "edit.sed"}"\n',
                  monkeypatch)


# vvp's output on dsl_xor2_x1's 13 vectors: lines 1-13 '@@ X X_N', line 14 '... $finish ...'
SHORT_ICARUS = {
    "first_rows_only": ("5q", "ends before the testbench's \\$finish"),
    "no_finish_line": ("$d", "ends before the testbench's \\$finish"),
    "nothing": ("d", "ends before the testbench's \\$finish"),
    "a_row_dropped": ("7d", "Icarus gave 12 rows for 13 vectors"),
    "an_unparsed_line": ("7i\\\nwarning: x", "line 7 is not a result row"),
    "a_row_without_its_tag": ("7s/^@@ //", "line 7 is not a result row"),
    "a_value_short": ("7s/ [01]$//", "row 7 .* holds 1 values for the 2 outputs X X_N"),
    "a_value_more": ("7s/$/ 1/", "row 7 .* holds 3 values for the 2 outputs X X_N"),
    "a_row_cut_after_its_tag": ("7s/ .*//", "line 7 is not a result row"),
}


@pytest.mark.parametrize("kind", sorted(SHORT_ICARUS))
def test_short_or_garbled_icarus_output_fails(kind, tmp_path, monkeypatch):
    sed, msg = SHORT_ICARUS[kind]
    fake_vvp(tmp_path / "bin", monkeypatch, sed)
    with pytest.raises(FsError, match=msg):
        sim.expected(XOR, sim.read_vectors(XOR))


def test_icarus_output_passed_through_whole_passes(tmp_path, monkeypatch):
    """The same fake vvp with nothing edited: the output is whole and read as before."""
    fake_vvp(tmp_path / "bin", monkeypatch, "")
    vecs = sim.read_vectors(XOR)
    assert sim.expected(XOR, vecs) == [{"X": a ^ b} for a, b in vecs]


# ---------------------------------------------------------------- inputs

def test_bad_corner_and_cell_are_errors():
    with pytest.raises(FsError, match="unknown corner"):
        sim.main(["dsl_buf_x1"], "tt,xx")
    with pytest.raises(FsError, match="unknown cell"):
        sim.main(["no_such_cell"], "tt")
    assert sim.parse_corners("tt,ss,ff_n40C_1v95,tt") == ["tt_025C_1v80", "ss_100C_1v60",
                                                          "ff_n40C_1v95"]


def test_vectors_must_hold_every_combination(tmp_path):
    p = tmp_path / "x.vec"
    p.write_text("A B\n0 0\n0 1\n1 1\n")
    with pytest.raises(FsError, match="missing"):
        sim.read_vectors(XOR, p)
    p.write_text("A B\n0 0\n0 1\n1 0\n1 1\n")
    assert len(sim.read_vectors(XOR, p)) == 4


def test_cli_exit_codes():
    import subprocess, sys
    exe = Path(sys.executable).with_name("fractionswing")
    r = subprocess.run([str(exe), "sim", "--corner", "zz", "dsl_buf_x1"], capture_output=True, text=True)
    assert r.returncode != 0 and r.stderr.strip().count("\n") == 0 and "unknown corner" in r.stderr


def test_damage_iso_without_clamp(runs):
    """Only vectors with SLEEP = 1 can go wrong, and in the awake pass (pair still live,
    A = 1) they do. Asleep the switched-off load stage lifts qa_n and MNQ pulls X to 0
    anyway, so the lo clamp's own NMOS is what holds X while the island is still live
    (ISO before SLEEP, wake-up, the invalid cycle)."""
    r = runs["damage"]["dmg_noclamp"]
    vecs, asleep = sim.sleep_vectors(ISO, sim.read_vectors(ISO))
    k = sim.cell_io(ISO).inputs.index("SLEEP")
    bad = {i for i, *_ in r.mismatches}
    assert bad, r.line()
    assert all(vecs[i][k] == 1 for i in bad), r.line()
    assert any(not asleep[i] for i in bad), r.line()


# ---------------------------------------------------------------- bands by role

def test_roles_come_from_the_description():
    """Every issue-11 cell's pairs get a band role from describe.spec, never from a pin
    name: mux2's A0/A1/S are DSL inputs, the full adder's SUM and COUT DSL outputs, the
    CVSL cells' pairs CVSL; no issue-11 module borrows another cell's bands."""
    roles = sim.net_roles(MUX)
    assert {n: r for n, r in roles.items()} == {
        "A0": ("dsl_in", "true"), "A0_N": ("dsl_in", "comp"), "A1": ("dsl_in", "true"),
        "A1_N": ("dsl_in", "comp"), "S": ("dsl_in", "true"), "S_N": ("dsl_in", "comp"),
        "X": ("dsl_out", "true"), "X_N": ("dsl_out", "comp")}
    fa = sim.net_roles("dsl_fa_x1")
    assert fa["SUM"] == fa["COUT"] == ("dsl_out", "true") and fa["CIN_N"] == ("dsl_in", "comp")
    assert set(sim.net_roles("cvsl_fa_x1").values()) == {("cvsl", "true"), ("cvsl", "comp")}
    assert sim.net_roles("ls_d2c_x1")["X"] == ("cmos_out", "true")
    for cell in registry.DESCRIBED_MODULES:
        assert not hasattr(registry.get(cell), "SWING_AS"), cell
        bands, src = sim.bands_for(cell)
        pairs = [n for n, (r, _) in sim.net_roles(cell).items() if r != "cmos_out"]
        assert sorted(bands) == sorted(pairs), cell
        # a band of its own, measured (design/swing.py), in the committed table
        assert src.endswith("swing.yaml")
    # the CVSL pairs are full swing, the DSL ones are not
    cv, _ = sim.bands_for(CVSL)
    dl, _ = sim.bands_for(MUX)
    assert cv["X"]["high"][0] > 1.5 > dl["X"]["high"][1]
    # the reasoned table (sim_bands.yaml) answers for every cell by role too
    for cell in registry.DESCRIBED_MODULES + registry.names():
        b, _ = sim.bands_for(cell, sim.BANDS_OWN)
        assert sorted(b) == sorted(n for n, (r, _) in sim.net_roles(cell).items() if r != "cmos_out")


def test_damage_missing_role_band_is_a_clear_error(tmp_path):
    """A table whose output role's band is missing, or keyed by pin name (the old
    schema), stops with one clear message naming cell, role, leg and net."""
    p = narrow_bands(tmp_path, MUX, "dsl_out", "true", None)
    with pytest.raises(FsError, match=r"no valid dsl_out true-leg low band for dsl_mux2_x1 net X"):
        sim.bands_for(MUX, p)
    old = tmp_path / "by_pin.yaml"
    old.write_text("dsl_mux2_x1:\n  A0: {low: [0, 0.1], high: [0.7, 1.0]}\n")
    with pytest.raises(FsError, match="neither 'cells' nor 'roles'"):
        sim.bands_for(MUX, old)
    unknown = tmp_path / "no_cell.yaml"
    unknown.write_text("cells: {dsl_buf_x1: {}}\n")
    with pytest.raises(FsError, match="no swing bands for dsl_mux2_x1"):
        sim.bands_for(MUX, unknown)


def test_damage_narrow_output_band_fails_swing(runs):
    r = runs["damage"]["dmg_narrow_out"]
    assert not r.mismatches and not r.rail_fail, r.line()
    assert r.swing_fail and all(f.startswith("X high") and "dsl_out true-leg band" in f
                                for f in r.swing_fail), r.line()


def test_cvsl_pairs_full_swing(runs):
    r = runs["damage"]["cvsl_sch"]
    assert r.ok, r.line()
    assert set(r.levels) == {"A", "A_N", "B", "B_N", "C", "C_N", "X", "X_N"}
    assert r.levels["X"]["high"][0] > 0.95 * sim.CORNERS["tt_025C_1v80"][2]
    assert not r.internal                       # no load stage on a CVSL pair
    d = runs["damage"]["dmg_cvsl_band"]
    assert not d.mismatches and d.swing_fail, d.line()
    assert all("cvsl true-leg band" in f for f in d.swing_fail), d.line()


# ---------------------------------------------------------------- one run folder per run

def test_runs_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """`fractionswing sim`'s run (run_corners, dsl_buf_x1 at tt) twice at once: each run
    works in a folder of its own under build/sim (here a temporary one), both there at
    once and gone when the runs end; both results are whole and the same. With `keep`
    the folder stays; a folder the caller gives is used and kept."""
    from fractionswing.design import sim as dsim
    root = tmp_path / "sim"
    monkeypatch.setattr(sim, "WORK", root)
    used, seen, start = [], [], dsim.start

    def spy(deck, workdir, name):
        p = start(deck, workdir, name)
        used.append(Path(workdir))
        seen.append(set(root.iterdir()))
        return p
    monkeypatch.setattr(dsim, "start", spy)
    tt = "tt_025C_1v80"

    def one(**kw):
        return sim.run_corners([sim.make_bench("dsl_buf_x1")], ["tt"], **kw)
    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(lambda _: one(), range(2))
    runs = [a["_work"], b["_work"]]
    assert runs[0] != runs[1] and {p.parent for p in runs} == {root}, runs
    assert all(p.name.startswith("run_") for p in runs) and sorted(used) == sorted(p / tt for p in runs)
    assert any(s == set(runs) for s in seen), seen              # both folders there at once
    assert list(root.iterdir()) == []
    for res in (a, b):
        assert list(res) == [tt, "_time", "_vref", "_work"] and len(res[tt]) == 1
        r = res[tt][0]
        assert r.ok and set(r.levels) == {"A", "A_N", "X", "X_N"} and r.delay is not None, r.line()
    assert a[tt][0].line() == b[tt][0].line() and a[tt][0].levels == b[tt][0].levels
    kept = one(keep=True)["_work"]
    assert kept.parent == root and {"sim.sp", "sim.log", "waves.txt"} <= {p.name for p in (kept / tt).iterdir()}
    mine = one(work=tmp_path / "mine")["_work"]
    assert mine == tmp_path / "mine" and (mine / tt / "waves.txt").is_file()
