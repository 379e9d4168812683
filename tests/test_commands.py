"""Smoke tests of the README's usage block: each command as printed, through the installed
`fractionswing` (or make), on the smallest input that runs its whole path (one cell, the
fewest corners the line names), checking the exit code and what it prints and writes.
Outputs that the printed line sends into the committed tree go to a scratch folder here
(-o) and are compared with the committed files. SMOKE names the test of every line;
test_every_readme_command_has_a_smoke_test fails on a line the README adds without one."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fractionswing import ROOT, unmet
from fractionswing.cells import registry
from fractionswing.flows import liberty, margins

EXE = str(Path(sys.executable).with_name("fractionswing"))
TESTS = Path(__file__).parent

# README usage line (its key: the command and its first word or flag) -> the test running it
SMOKE = {
    "fractionswing build": "test_cells.py::test_cli_build_readme_line",
    "fractionswing drc": "test_commands.py::test_drc_one_cell",
    "fractionswing audit": "test_commands.py::test_audit_one_cell",
    "fractionswing lvs": "test_lvs.py::test_cli_lvs_readme_line",
    "fractionswing pex": "test_commands.py::test_pex_one_cell",
    "fractionswing sim": "test_commands.py::test_sim_one_cell_two_corners",
    "less docs/cells/dsl_xor2_x1.md": "test_commands.py::test_readme_datasheet_page",
    "fractionswing lef": "test_commands.py::test_lef_as_printed",
    "fractionswing cdl": "test_commands.py::test_cdl_as_printed",
    "fractionswing liberty >": "test_commands.py::test_liberty_to_stdout",
    "fractionswing liberty -o": "test_commands.py::test_liberty_three_corners_to_a_folder",
    "fractionswing datasheet": "test_commands.py::test_datasheet_as_printed",
    "fractionswing vref --sweep": "test_vref_cli.py::test_sweep",
    "fractionswing vref --gen": "test_vref.py::test_gen_writes_only_its_output",
    "fractionswing vref --pvt": "test_vref_cli.py::test_pvt_mc_report",
    "fractionswing vref --law": "test_vref_cli.py::test_law",
    "fractionswing margins": "test_commands.py::test_margins_one_cell",
    "fractionswing unmet": "test_commands.py::test_unmet_prints_every_row",
    "fractionswing pathcheck": "test_commands.py::test_pathcheck_one_corner",
    "fractionswing compare": "test_commands.py::test_compare_one_cell_one_corner",
    "make libcheck-all": "test_commands.py::test_libcheck_all_recipe",
    "fractionswing cells": "test_commands.py::test_cells_one_cell",
    "make block": "test_block.py::test_make_block_slice_as_printed",
    "make bench": "test_bench.py::test_make_bench_smallest_input_exits_0",
    "make release": "test_unmet.py::test_make_release_refuses_and_ci_prints_the_list",
}


def readme_commands(text: str) -> list[str]:
    """The usage block's command lines (indented, between 'Ten minutes with one cell' and
    the corners paragraph), comments cut."""
    i, j = text.index("## Ten minutes with one cell"), text.index("Corners are the kit's")
    return [ln.split("#")[0].strip() for ln in text[i:j].splitlines()
            if ln.startswith("    ") and ln.strip() and not ln.strip().startswith("#")]


def key(line: str) -> str:
    w = line.replace(".venv/bin/", "").split()
    if w[0] == "less":
        return " ".join(w[:2])
    if w[:2] == ["fractionswing", "liberty"]:
        return "fractionswing liberty " + (">" if ">" in w else "-o")
    if w[:2] == ["fractionswing", "vref"]:
        return " ".join(w[:3])
    return " ".join(w[:2])


def test_every_readme_command_has_a_smoke_test():
    lines = readme_commands((ROOT / "README.md").read_text())
    assert len(lines) >= 20, lines
    missing = [ln for ln in lines if key(ln) not in SMOKE]
    assert not missing, f"README lines with no smoke test: {missing}"
    for k, test in SMOKE.items():
        f, name = test.split("::")
        assert re.search(rf"^def {name}\(", (TESTS / f).read_text(), re.M), f"{k}: no {test}"


def test_readme_coverage_check_catches_a_new_line():
    """A command added to the usage block with no smoke test is caught."""
    text = (ROOT / "README.md").read_text().replace(
        "    make release", "    fractionswing nokit_cmd dsl_buf_x1\n    make release", 1)
    assert [ln for ln in readme_commands(text) if key(ln) not in SMOKE] == \
        ["fractionswing nokit_cmd dsl_buf_x1"]


def run(*args, cwd=None) -> subprocess.CompletedProcess:
    return subprocess.run([EXE, *args], capture_output=True, text=True, cwd=cwd or ROOT)


def lines_of(r) -> list[str]:
    return r.stdout.splitlines()


def same_files(made: Path, committed: Path, pattern: str) -> list[str]:
    """Names that differ (or are missing) between a regenerated folder and the tree."""
    names = sorted(p.name for p in committed.glob(pattern))
    assert names, f"nothing committed under {committed}/{pattern}"
    return [n for n in names if not (made / n).is_file()
            or (made / n).read_bytes() != (committed / n).read_bytes()]


# ---------------------------------------------------------------- one cell
def test_drc_one_cell():
    r = run("drc", "dsl_term")
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^ok +dsl_term: magic 0, klayout 0 ", r.stdout, re.M), r.stdout
    assert re.search(r"^drc: (\d+)/\1 layouts clean", r.stdout, re.M), r.stdout


def test_audit_one_cell():
    r = run("audit", "dsl_term")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "audit: 1 cell(s), 0 node(s) with a single contact or none" in r.stdout
    assert re.search(r"^audit: 0 rail problem\(s\)", r.stdout, re.M), r.stdout


def test_pex_one_cell():
    from fractionswing.flows import pex
    r = run("pex", "dsl_term")
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"^ok +dsl_term: (\d+) devices, (\d+) R, (\d+) C \(([\d.]+) fF\)", r.stdout, re.M)
    assert m, r.stdout
    rc = (pex.BUILD / "pex" / "dsl_term.spice").read_text()
    assert pex.subckt_ports(rc, "dsl_term") == list(registry.get("dsl_term").PINS)
    devices = [ln for ln in rc.splitlines() if ln[:1] in "xXmM" and "sky130_fd_pr__" in ln]
    assert len(devices) == int(m.group(1)) >= len(registry.get("dsl_term").DEVICES)
    assert int(m.group(2)) > 0 and int(m.group(3)) > 0 and float(m.group(4)) > 0
    assert (pex.BUILD / "pexc" / "dsl_term.spice").is_file()


def test_sim_one_cell_two_corners():
    r = run("sim", "--corner", "tt,ss", "dsl_buf_x1")
    assert r.returncode == 0, r.stdout + r.stderr
    for c in ("tt_025C_1v80", "ss_100C_1v60"):
        assert re.search(rf"^PASS dsl_buf_x1 +{c} +delay +\d+ps", r.stdout, re.M), r.stdout
    assert "sim: 2/2 cell-corners pass" in r.stdout


def test_readme_datasheet_page():
    """`less docs/cells/dsl_xor2_x1.md`: the page is there, with its picture and the
    sections the README names (picture, swing, delay, energy)."""
    page = ROOT / "docs" / "cells" / "dsl_xor2_x1.md"
    text = page.read_text()
    assert text.startswith("# dsl_xor2_x1")
    pic = re.search(r"\]\((img/dsl_xor2_x1\.png)\)", text)
    assert pic and (page.parent / pic.group(1)).is_file()
    for word in ("Swing", "delay", "nergy"):
        assert word in text, word


def test_cells_one_cell():
    """`fractionswing cells`: one cell rebuilt, GDS and .mag written anew, the same
    layout as before (pex.source_sha: polygons and labels, not the GDS's timestamps)."""
    from fractionswing.flows import arrays, pex
    gds = arrays.cell_gds("dsl_term")
    before, t = pex.source_sha("dsl_term"), gds.stat().st_mtime_ns
    r = run("cells", "-j", "1", "dsl_term")
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^\[1/1\] dsl_term: gds [\d.]+ s, mag [\d.]+ s$", r.stdout, re.M), r.stdout
    assert re.search(r"^built 1 cells in [\d.]+ s$", r.stdout, re.M), r.stdout
    assert gds.stat().st_mtime_ns > t and pex.source_sha("dsl_term") == before


# ---------------------------------------------------------------- library views
def test_lef_as_printed(tmp_path):
    r = run("lef", "-o", str(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    assert same_files(tmp_path, ROOT / "lef", "*.lef") == []


def test_cdl_as_printed(tmp_path):
    """Every library cell's CDL (the described cells' CDL is committed beside them and
    written by `fractionswing cdl CELL`)."""
    r = run("cdl", "-o", str(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    made = sorted(p.stem for p in tmp_path.glob("*.cdl"))
    assert made == sorted(registry.layout_names()), made
    assert same_files(tmp_path, ROOT / "cdl", "*.cdl") == \
        sorted(f"{m}.cdl" for m in registry.DESCRIBED_MODULES)


def test_liberty_to_stdout():
    r = run("liberty", "--corner", "tt_025C_1v80")
    assert r.returncode == 0, r.stderr
    assert r.stdout == (ROOT / "lib" / "tt" / "fractionswing__tt_025C_1v80.lib").read_text()


def test_liberty_three_corners_to_a_folder(tmp_path):
    corners = list(liberty.K.CORNERS)
    r = run("liberty", "--corner", ",".join(corners), "-o", str(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    for c in corners:
        p = liberty.K.parse(c)["process"]
        assert same_files(tmp_path / p, ROOT / "lib" / p, f"fractionswing__{c}.*") == [], c


def test_datasheet_as_printed(tmp_path):
    r = run("datasheet", "-o", str(tmp_path), "dsl_term")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (tmp_path / "dsl_term.md").read_text() == \
        (ROOT / "docs" / "cells" / "dsl_term.md").read_text()
    png = next(tmp_path.rglob("dsl_term.png"))
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------- flows
def test_margins_one_cell(tmp_path):
    """The reduced set on the load stage alone: every failing check it prints is a row of
    docs/unmet.md (the full set's rows), and the exit code says whether any failed."""
    rep = tmp_path / "m.md"
    r = run("margins", "--set", "ci", "--report", str(rep), "dsl_term")
    fails = re.findall(r"^  FAIL dsl_term (\w+): (\d+) point", r.stdout, re.M)
    assert r.returncode == (1 if fails else 0), r.stdout[-2000:] + r.stderr
    m = re.search(r"^margins \(ci\): (\d+)/(\d+) cell-points pass; report (\S+)", r.stdout, re.M)
    assert m and Path(m.group(3)) == rep, r.stdout[-2000:]
    assert int(m.group(1)) <= int(m.group(2)) == 24       # 8 grid sessions x 3 VREFs
    assert "not in docs/unmet.md" not in r.stdout
    listed = {row["figure"] for row in unmet.rows()}
    for check, _ in fails:
        assert any(f.startswith(f"margins: dsl_term {check}") for f in listed), check
    text = rep.read_text()
    assert text.startswith("# ") and "dsl_term" in text
    assert margins.SETS["ci"]


def test_unmet_prints_every_row():
    r = run("unmet")
    assert r.returncode == 0, r.stderr
    rows = unmet.rows()
    assert f"unmet figures (unmet.md): {len(rows)}" in r.stdout
    assert sum(ln.startswith("  [issue ") for ln in lines_of(r)) == len(rows)


def test_pathcheck_one_corner():
    """STA vs SPICE on the DSL path at tt: every delay row within its limit; the one
    failing row is the no-wire 100 MHz power row that docs/unmet.md lists. The run works
    in a folder of its own under build/pathcheck and leaves nothing there."""
    from fractionswing import BUILD
    work = BUILD / "pathcheck"
    before = set(work.iterdir()) if work.is_dir() else set()
    r = run("pathcheck", "--corner", "tt")
    assert (set(work.iterdir()) if work.is_dir() else set()) == before, "a work folder was left"
    delays = re.findall(r"^tt_025C_1v80 W=(\d)fF (\w+) +([rf]) +STA +([\d.]+) SPICE +([\d.]+) ps",
                        r.stdout, re.M)
    assert len(delays) == 8, r.stdout[-2000:]
    power = re.findall(r"^tt_025C_1v80 W=(\d)fF power +(\d+) MHz +STA +([\d.]+) SPICE +([\d.]+) uW",
                       r.stdout, re.M)
    assert len(power) == 4, r.stdout[-2000:]
    fails = re.findall(r"^FAIL (.*)$", r.stdout, re.M)
    assert r.returncode == (1 if fails else 0), r.stderr
    assert all(re.match(r"tt_025C_1v80 power wire 0 fF at 100 MHz", f) for f in fails), fails
    if fails:
        assert any(row["figure"].startswith("Liberty-based power on a toggling DSL path")
                   and "with no wire" in row["figure"] for row in unmet.rows())


def test_compare_one_cell_one_corner(tmp_path):
    rep = tmp_path / "compare.md"
    r = run("compare", "--corner", "tt", "--wire", "5", "--report", str(rep), "dsl_buf_x1")
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"^  tt_025C_1v80 dsl_buf_x1: X@5f worst (\d+) (?:from DC|after an edge) vs kit "
                  r"(\d+) ps \(([\d.]+)x\)", r.stdout, re.M)
    assert m, r.stdout
    ours, kit, ratio = int(m.group(1)), int(m.group(2)), float(m.group(3))
    assert ours > 0 and kit > 0 and abs(ours / kit - ratio) < 0.01
    assert "compare: 1 cell(s) x 1 corner(s), 0 error(s)" in r.stdout
    assert "dsl_buf_x1" in rep.read_text()
    # the page states the command that made it, its own path and the cell named
    assert f"--corner tt --wire 5 --report {rep} dsl_buf_x1`" in rep.read_text()
    assert (tmp_path / "img" / "compare_tt.png").read_bytes()[:4] == b"\x89PNG"


def test_libcheck_all_recipe():
    """`make libcheck-all` runs the Liberty spot tests with FS_SPOT_CORNERS=all, which
    the spot fixture resolves to every committed corner. Checked here: the recipe and that
    corner list; the same two test files and spot fixture run in `make test` at tt, ss
    and ff (conftest.CI_SPOT_CORNERS). The five other committed corners (about 430 CPU-s
    each) are re-simulated only by `make libcheck-all` itself."""
    r = subprocess.run(["make", "-n", "-s", "libcheck-all"], cwd=ROOT, capture_output=True,
                       text=True)
    last = r.stdout.strip().splitlines()[-1].split()
    assert last[0] == "FS_SPOT_CORNERS=all" and last[1].endswith("/pytest"), last
    assert {"tests/test_liberty_arcs.py", "tests/test_liberty.py"} <= set(last)
    from conftest import spot_corners
    old = os.environ.get("FS_SPOT_CORNERS")
    os.environ["FS_SPOT_CORNERS"] = "all"
    try:
        assert spot_corners() == liberty.committed_corners()
    finally:
        if old is None:
            del os.environ["FS_SPOT_CORNERS"]
        else:
            os.environ["FS_SPOT_CORNERS"] = old
    assert len(liberty.committed_corners()) == 8


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("args", [["sim", "--corner", "nokit", "dsl_buf_x1"],
                                  ["liberty", "--corner", "nokit"],
                                  ["pathcheck", "--corner", "nokit"],
                                  ["compare", "--corner", "nokit", "dsl_buf_x1"],
                                  ["drc", "nokit_cell"], ["audit", "nokit_cell"],
                                  ["pex", "nokit_cell"], ["datasheet", "nokit_cell"]])
def test_unknown_corner_or_cell_one_line_exit_2(args, tmp_path):
    r = run(*args, cwd=tmp_path)
    assert r.returncode == 2, (args, r.stdout, r.stderr)
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("error:") and "nokit" in lines[0], r.stderr


@pytest.mark.parametrize("args", [["build", "dsl_buf_x1"], ["cells", "dsl_term"],
                                  ["sim", "dsl_buf_x1"], ["liberty", "--corner", "tt"],
                                  ["unmet"]])
def test_another_kit_is_refused(args, tmp_path):
    """PDK naming a kit the library is not drawn for: one line, exit 2, nothing built."""
    from fractionswing.flows import arrays
    gds = arrays.cell_gds("dsl_buf_x1")
    t = gds.stat().st_mtime_ns
    r = subprocess.run([EXE, *args], capture_output=True, text=True, cwd=tmp_path,
                       env={**os.environ, "PDK": "nokit"})
    assert r.returncode == 2, (args, r.stdout, r.stderr)
    assert not r.stdout
    assert r.stderr.strip() == "error: PDK=nokit: this library is drawn for sky130A only"
    assert gds.stat().st_mtime_ns == t


def test_the_kit_check_passes_the_kit():
    """The same check lets the kit itself through (PDK=sky130A, and PDK unset)."""
    for env in ({**os.environ, "PDK": "sky130A"},
                {k: v for k, v in os.environ.items() if k != "PDK"}):
        r = subprocess.run([EXE, "unmet"], capture_output=True, text=True, env=env)
        assert r.returncode == 0 and r.stdout.startswith("unmet figures"), r.stderr
