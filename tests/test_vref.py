"""One VREF per corner: what vref_gen delivers there (vref.yaml), re-simulated here by
`fractionswing vref --gen` (the installed command, written to a temporary file); every
flow reads it from corners.py and nowhere else states a VREF value."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from fractionswing import corners as K
from fractionswing.design import bias, sim
from fractionswing.errors import FsError

SRC = Path(K.__file__).parent
TOL = 0.0002     # V: the table is rounded to 0.1 mV; a re-simulation lands within that


def diffs(committed: dict, simulated: dict, tol=TOL) -> list[str]:
    out = [f"{c}: missing from the table" for c in simulated if c not in committed]
    out += [f"{c}: in the table, not simulated" for c in committed if c not in simulated]
    out += [f"{c}: table {committed[c]:.4f} V, vref_gen gives {v:.4f} V"
            for c, v in simulated.items() if c in committed and not abs(committed[c] - v) <= tol]
    return out


def recorded_netlist() -> str:
    """The vref_gen netlist the table was simulated on (extracted cell or schematic)."""
    return yaml.safe_load(K.TABLE.read_text())["generator"].get("netlist", "schematic")


EXE = Path(sys.executable).with_name("fractionswing")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """`fractionswing vref --gen -o <tmp>` on the netlist the committed table records."""
    out = tmp_path_factory.mktemp("vref_gen") / "vref.yaml"
    before = K.TABLE.read_bytes()
    cmd = [str(EXE), "vref", "--gen", "-o", str(out)]
    if recorded_netlist() == "schematic":
        cmd.append("--schematic")
    r = subprocess.run(cmd, capture_output=True, text=True)
    return {"run": r, "out": out, "before": before}


@pytest.fixture(scope="module")
def simulated(generated):
    r = generated["run"]
    if r.returncode != 0:
        pytest.fail(f"vref --gen exited {r.returncode}: {r.stderr.strip()}")
    return K.load_table(generated["out"])


def test_table_is_what_vref_gen_delivers(simulated):
    assert set(simulated) == set(K.conditions())
    assert diffs(K.load_table(), simulated) == []


def test_gen_writes_only_its_output(generated, simulated):
    """--gen prints every condition's VREF, writes -o and leaves the committed table alone;
    the file it writes records the same generator (parameters, netlist, fingerprint)."""
    assert K.TABLE.read_bytes() == generated["before"]
    lines = generated["run"].stdout.splitlines()
    assert lines[-1] == f"wrote {generated['out']}"
    printed = {}
    for line in lines[:-1]:
        m = re.fullmatch(r"  (\w+): VREF (\d\.\d{4}) V", line)
        assert m, f"unexpected line {line!r}"
        printed[m.group(1)] = float(m.group(2))
    assert printed == simulated
    mine = yaml.safe_load(generated["out"].read_text())
    assert mine["generator"] == yaml.safe_load(K.TABLE.read_text())["generator"]


def test_table_damage_detected():
    """A divider mistake (RB 5x shorter) moves VREF: the table no longer matches."""
    bad = bias.vref_table(["tt_025C_1v80"], gen={"rb_l": 12}, tag="test_vref_damaged")
    assert diffs(K.load_table(), bad)


@pytest.mark.parametrize("cond", K.conditions())
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_table_check_at_its_tolerance(cond, sign):
    """One condition re-simulated 0.21 mV from the table (just past TOL, above and
    below) is the one difference, the other conditions agreeing; 0.19 mV passes."""
    table = K.load_table()
    assert set(table) == set(K.conditions())
    past = dict(table, **{cond: table[cond] + sign * 0.00021})
    got = diffs(table, past)
    assert len(got) == 1 and got[0].startswith(f"{cond}: table "), got
    assert diffs(table, dict(table, **{cond: table[cond] + sign * 0.00019})) == []


def test_table_check_fails_a_vref_not_a_number():
    table = K.load_table()
    got = diffs(table, dict(table, tt_025C_1v80=float("nan")))
    assert len(got) == 1 and got[0].startswith("tt_025C_1v80: table "), got


@pytest.mark.parametrize("cond", K.conditions())
def test_table_check_sees_a_condition_on_one_side_only(cond):
    table = K.load_table()
    fewer = {c: v for c, v in table.items() if c != cond}
    assert diffs(fewer, table) == [f"{cond}: missing from the table"]
    assert diffs(table, fewer) == [f"{cond}: in the table, not simulated"]


def test_fingerprint_current():
    data = yaml.safe_load(K.TABLE.read_text())
    net = recorded_netlist()
    assert data["generator"]["fingerprint"] == bias.fingerprint(netlist=net), "run `fractionswing vref --gen`"
    assert data["generator"]["params"] == bias.GEN
    assert bias.fingerprint({"ra_l": 301}, netlist=net) != bias.fingerprint(netlist=net)
    assert bias.fingerprint(netlist="extracted") != bias.fingerprint(netlist="schematic")


def test_every_corner_has_its_vref():
    for c in K.conditions():
        v = K.vref(c)
        vdd = K.parse(c)["vdd"]
        assert vdd / 2 < v < vdd, (c, v)


def test_flows_read_the_one_vref():
    from fractionswing.flows import char
    from fractionswing.flows import sim as fsim
    for c in K.CORNERS:
        assert char.CORNERS[c] == K.parse(c)
        assert fsim.CORNERS[c] == tuple(K.parse(c)[k] for k in ("process", "temp", "vdd"))
    for p in sim.CORNERS:
        assert sim.op_vref(p) == K.vref(K.DESIGN_POINTS[p])


# a VREF typed as a number (vref = 1.6, "vref": 1.50, vref: {tt: 1.60})
TYPED = re.compile(r"vref\w*['\"]?\s*[:=]\s*[{(\[]?\s*(\w+\s*:\s*)?\d\.\d", re.I)


def typed_vrefs(folder: Path) -> list[str]:
    return [f"{p.relative_to(folder)}:{i}" for p in sorted(folder.rglob("*"))
            if p.suffix in (".py", ".yaml") and p.name != "vref.yaml"
            for i, line in enumerate(p.read_text().splitlines(), 1) if TYPED.search(line)]


def test_no_vref_typed_anywhere_else():
    assert typed_vrefs(SRC) == []
    assert "vref" not in yaml.safe_load((SRC / "cells" / "sizes.yaml").read_text())


def test_typed_vref_damage(tmp_path):
    (tmp_path / "sizes.yaml").write_text("tree_n: {w: 1}\nvref:    {tt: 1.60, ss: 1.60}\n")
    (tmp_path / "x.py").write_text("VREF = 1.5\n")
    assert typed_vrefs(tmp_path) == ["sizes.yaml:2", "x.py:1"]


@pytest.mark.parametrize("bad", ["tt_25C_1v80", "xx_025C_1v80", "tt_n040C_1v80", "tt_025C_180"])
def test_bad_corner_name(bad):
    with pytest.raises(FsError, match="bad corner name"):
        K.vref(bad)


def test_corner_without_vref(tmp_path):
    with pytest.raises(FsError, match="no VREF for corner sf_125C_1v60"):
        K.vref("sf_125C_1v60")
    with pytest.raises(FsError, match="cannot read the VREF table"):
        K.vref("tt_025C_1v80", path=tmp_path / "none.yaml")


def test_runs_at_once_use_their_own_folders(monkeypatch, tmp_path):
    """`vref --gen`'s simulation (bias.vref_table, here one condition) twice at once: each
    run works in a folder of its own under build/design (here a temporary root), both
    results are whole and the same, and neither folder is left behind. A folder the
    caller gives is used and kept; a run that fails keeps its folder when its error names
    a file there (ngspice's deck), and only then."""
    root = tmp_path / "design"
    monkeypatch.setattr(sim, "BUILD", root)
    used, seen = [], []
    start = sim.start

    def spy(deck, workdir, name):
        p = start(deck, workdir, name)
        used.append(Path(workdir))
        seen.append({d for d in root.iterdir() if d.name.startswith("test_own_")})
        return p
    monkeypatch.setattr(sim, "start", spy)
    cond = "tt_025C_1v80"
    with ThreadPoolExecutor(2) as ex:
        got = list(ex.map(lambda _: bias.vref_table([cond], tag="test_own"), range(2)))
    assert len(used) == 2 and used[0] != used[1] and {p.parent for p in used} == {root}, used
    assert any(s == set(used) for s in seen), seen          # both folders there at once
    assert got[0] == got[1] and set(got[0]) == {cond} and 0.9 < got[0][cond] < 1.8
    assert sorted(p.name for p in root.iterdir()) == ["ngspice_home"]
    # the caller's folder: used as given, kept
    mine = tmp_path / "mine"
    assert bias.vref_table([cond], tag="test_own", work=mine) == got[0]
    assert used[-1] == mine and {"cells.spice", "gen_tt.sp", "gen_tt.log"} <= {p.name for p in mine.iterdir()}
    # a failed run (a netlist ngspice refuses) keeps the deck its error names
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt vref_gen VREF VPWR VGND\nX1 VREF VGND nokit_device\n.ends\n")
    with pytest.raises(FsError, match="ngspice failed on ") as e:
        bias.gen_dc(("tt",), (25,), vdds=(1.8,), netlist=str(bad), tag="test_own")
    deck = Path(str(e.value).split("ngspice failed on ")[1].split(" (rc=")[0])
    assert deck.is_file() and deck.parent.parent == root and deck.parent.name.startswith("test_own_")
    with pytest.raises(FsError, match="no extracted vref_gen netlist"):
        bias.gen_dc(("tt",), (25,), vdds=(1.8,), netlist=str(tmp_path / "none.spice"), tag="test_own")
    assert sorted(p.name for p in root.iterdir()) == sorted(["ngspice_home", deck.parent.name])
