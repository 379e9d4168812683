"""`fractionswing vref` as the README's usage block types it, run through the installed
command on the smallest input that takes each line's whole path, outputs in a temporary
folder; what it prints and writes is read back. `vref --gen` is run by tests/test_vref.py
(its output is the re-simulated VREF table checked there).

The VREF windows that --pvt/--mc and --law read come from a saved margins run
(`fractionswing margins --set window`: every cell, process and temperature, VREF stepped
across each window); here a small window run is written with the same classes (two cells,
every process and temperature at 1.8 V) and given with --windows, so the outcome does not
hang on what build/margins holds."""
from __future__ import annotations

import json
import pickle
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import design_bounds as B
from fractionswing import corners as K
from fractionswing.flows import margins as M
from fractionswing.flows import sim as fsim

EXE = Path(sys.executable).with_name("fractionswing")
PNG = b"\x89PNG\r\n\x1a\n"
# window lower edges (V) of the small window run, at every process and temperature
LOW = {"dsl_buf_x1": 1.20, "ls_d2c_x1": 1.30}
GRID = (1.10, 1.20, 1.30, 1.40, 1.60, 1.80)


def vref(*args) -> subprocess.CompletedProcess:
    return subprocess.run([str(EXE), "vref", *map(str, args)], capture_output=True, text=True)


def write_windows(folder: Path, low: dict, grid=GRID, conds=None) -> Path:
    """folder/margins_window.pkl: a window run where each cell works from low[cell] up."""
    conds = conds or [K.name_of(p, t, 1.8) for p in K.PROCESSES for t in (-40, 25, 125)]
    m = M.Margins(set=M.SETS["window"], cells=list(low), vnom={})
    for cond in conds:
        m.vnom[cond] = 1.6
        for v in sorted(set(grid) | set(low.values())):
            p = M.Point(cond, None, v, tag=f"w{round(v * 1000)}")
            for cell, lo in low.items():
                bad = [] if v >= lo - 1e-9 else [(0, "X", 1, 0)]
                p.results[cell] = fsim.Result(cell, cell, cond, mismatches=bad)
            m.window.append(p)
    m.done.append("window")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "margins_window.pkl").write_bytes(pickle.dumps(m))
    return folder


def num(s: str) -> float | None:
    return None if s == "-" else float(s)


def is_png(p: Path) -> bool:
    return p.is_file() and p.stat().st_size > 1000 and p.read_bytes()[:8] == PNG


@pytest.fixture(scope="module")
def windows(tmp_path_factory) -> Path:
    return write_windows(tmp_path_factory.mktemp("windows"), LOW)


# ---------------------------------------------------------------- vref --sweep
SWEEP_ROW = re.compile(r"^\s+25\s+(\d\.\d\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+?)\*?\s+(\S+)\s+"
                       r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(yes|no \(.*\))$")


def sweep_tables(out: str) -> dict:
    """{corner: [(vref, Istat uA, functional)]} from the printed tables."""
    got, corner = {}, None
    for line in out.splitlines():
        if line.startswith("corner "):
            corner = line.split()[1]
            got[corner] = []
        elif corner and (m := SWEEP_ROW.match(line)):
            got[corner].append((float(m.group(1)), num(m.group(5)), m.group(11) == "yes"))
    return got


def test_sweep(tmp_path):
    """README: vref --sweep [--corner tt,ss,ff], on three VREF points at tt (a second
    corner costs another 15 CPU-s; tests/test_design.py sweeps tt and ss)."""
    png = tmp_path / "sweep.png"
    r = vref("--sweep", "--corner", "tt", "--from", 1.5, "--to", 1.7, "--step", 0.1, "--plot", png)
    assert r.returncode == 0, r.stderr
    tables = sweep_tables(r.stdout)
    assert list(tables) == ["tt"], r.stdout
    for c, rows in tables.items():
        assert [v for v, _, _ in rows] == [1.5, 1.6, 1.7], r.stdout
        assert all(ok for _, _, ok in rows), r.stdout           # inside the window at 25 C
        i = [x for _, x, _ in rows]
        assert i[0] > i[1] > i[2] > 0, r.stdout                  # the static current falls with VREF
        assert f"  {c} 25C: functional window 1.50..1.70 V;" in r.stdout
        m = re.search(rf"  law {c} 25C: .* R\^2 = (\d\.\d+) over 3 points", r.stdout)
        assert m and B.r2_ok(float(m.group(1))), r.stdout
    assert f"plot: {png}" in r.stdout and is_png(png)


def test_sweep_without_a_window_exits_1(tmp_path):
    """The sweep's verdict: no functional point (tt, VREF 1.0 V, below the window) is exit 1."""
    png = tmp_path / "sweep.png"
    r = vref("--sweep", "--corner", "tt", "--from", 1.0, "--to", 1.0, "--plot", png)
    assert r.returncode == 1, r.stdout + r.stderr
    rows = sweep_tables(r.stdout)["tt"]
    assert [(v, ok) for v, _, ok in rows] == [(1.0, False)], r.stdout
    assert "  tt 25C: functional window none;" in r.stdout and "law tt: too few" in r.stdout
    assert is_png(png)


# ---------------------------------------------------------------- vref --pvt --mc --report
@pytest.fixture(scope="module")
def proof(windows, tmp_path_factory):
    """README: vref --pvt --mc --report docs/vref.md, with 2 Monte Carlo samples at
    tt_025C_1v80 and at the worst PVT point; the PVT part is the README's whole
    45-point grid (one DC operating point each, extracted, and 15 of the schematic)."""
    d = tmp_path_factory.mktemp("proof")
    r = vref("--pvt", "--mc", "--samples", 2, "--mc-corner", "tt_025C_1v80,worst",
             "--report", d / "vref.md", "--windows", windows, "--data", d / "proof.json")
    return {"run": r, "dir": d}


def test_pvt_mc_report(proof):
    r, d = proof["run"], proof["dir"]
    assert r.returncode == 0, r.stderr
    out = r.stdout.splitlines()
    worst = re.match(r"worst PVT point \(window measured there\): (\w+), ls_d2c_x1, margin", out[0])
    assert worst, r.stdout
    worst = worst.group(1)
    assert re.match(r"PVT: VREF \d\.\d{4}\.\.\d\.\d{4} V; smallest margin \d+ mV \(ls_d2c_x1 ", out[1]), r.stdout
    for line, cond in zip(out[2:4], ("tt_025C_1v80", worst)):
        assert re.match(rf"MC {cond}: mean \d\.\d{{4}} V sigma [\d.]+ mV worst margin \d+ mV "
                        r"\(ls_d2c_x1\), 0 outside$", line), r.stdout
    assert out[4] == f"wrote {d / 'vref.md'} and {d / 'vref.png'}" and len(out) == 5
    assert is_png(d / "vref.png")
    # the saved data: the whole grid, extracted and schematic, and the samples
    data = json.loads((d / "proof.json").read_text())
    pvt = {(p, t, v): x for p, t, v, x in data["pvt"]}
    assert len(pvt) == 45 and len(data["sch"]) == 15
    assert {c: len(s) for c, s in data["mc"].items()} == {"tt_025C_1v80": 2, worst: 2}
    # the extracted cell at every point that is a condition of the committed table
    # (tt, ss and ff at 25 C, 1.80 V) gives the table's VREF
    assert sorted(shared(pvt, K.load_table())) == ["ff_025C_1v80", "ss_025C_1v80", "tt_025C_1v80"]
    assert pvt_vs_table(pvt, K.load_table()) == []
    # the worst point is the 1.80 V point of least VREF (one lower edge at every condition)
    low = min((x, p, t) for (p, t, v), x in pvt.items() if v == 1.8)
    assert worst == K.name_of(low[1], low[2], 1.8)
    rep = (d / "vref.md").read_text()
    heads = [line for line in rep.splitlines() if line.startswith("#")]
    assert heads == ["# vref_gen: VREF over process, temperature, supply and mismatch",
                     "## Process x temperature x supply (45 points)",
                     "## Monte Carlo mismatch (2 samples per condition)", "## Run time"]
    assert "![vref_gen over PVT and mismatch](vref.png)" in rep
    assert "Every point inside every cell's window." in rep
    body = [line for line in rep.splitlines()
            if re.match(r"\| (tt|ss|ff|sf|fs) \| -?\d+ \| \d\.\d{4} / \d\.\d{4} / \d\.\d{4} \| ", line)]
    assert len(body) == 15                                   # process x temperature rows
    wins = [line for line in rep.splitlines() if re.match(r"\| \w\w \| -?\d+ \| 1\.80 \| ", line)]
    assert len(wins) == 15 and all("| 1.200..>=1.800 | 1.300..>=1.800 |" in w for w in wins)
    mc = [line for line in rep.splitlines() if re.match(r"\| \w+_\w+C_\dv\d\d \| ", line)]
    assert [line.split(" | ")[0][2:] for line in mc] == ["tt_025C_1v80", worst]


def shared(pvt: dict, table: dict) -> dict:
    """{condition: VREF} of the PVT points that are conditions of the table."""
    named = {K.name_of(p, t, v): x for (p, t, v), x in pvt.items()}
    return {c: x for c, x in named.items() if c in table}


def pvt_vs_table(pvt: dict, table: dict) -> list[str]:
    """Differences (tests/test_vref.py's diffs) between the table and the PVT run at
    the conditions they share."""
    from test_vref import diffs
    got = shared(pvt, table)
    return diffs({c: table[c] for c in got}, got)


@pytest.mark.parametrize("cond", ["tt_025C_1v80", "ss_025C_1v80", "ff_025C_1v80"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_pvt_vs_table_at_its_tolerance(cond, sign):
    """A PVT grid whose point at `cond` is 0.21 mV from the table (above or below) and
    the other shared points on it: that condition alone differs; 0.19 mV passes."""
    table = K.load_table()
    grid = {(p, float(t), v): 1.5 for p in K.PROCESSES for t in (-40, 25, 125) for v in (1.62, 1.8, 1.98)}
    for c in ("tt_025C_1v80", "ss_025C_1v80", "ff_025C_1v80"):
        q = K.parse(c)
        grid[(q["process"], q["temp"], q["vdd"])] = table[c]
    q = K.parse(cond)
    key = (q["process"], q["temp"], q["vdd"])
    got = pvt_vs_table({**grid, key: table[cond] + sign * 0.00021}, table)
    assert len(got) == 1 and got[0].startswith(f"{cond}: table "), got
    assert pvt_vs_table({**grid, key: table[cond] + sign * 0.00019}, table) == []
    assert pvt_vs_table({**grid, key: float("nan")}, table)


def test_render_writes_the_same_report(proof, windows, tmp_path):
    """vref --render --report: the report again from the saved data, byte for byte."""
    d = proof["dir"]
    assert proof["run"].returncode == 0, proof["run"].stderr
    r = vref("--render", "--report", tmp_path / "vref.md", "--data", d / "proof.json", "--windows", windows)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "vref.md").read_text() == (d / "vref.md").read_text()
    assert is_png(tmp_path / "vref.png")


@pytest.mark.parametrize("past", [False, True])
def test_mc_outside_a_window_exits_1(proof, tmp_path, past):
    """The --mc verdict at its limit: the lower window edge 0.5 mV above the lowest of the
    two samples at tt_025C_1v80 (the same seeds as the run above) puts it outside, exit 1;
    0.5 mV below it, exit 0."""
    assert proof["run"].returncode == 0, proof["run"].stderr
    lowest = min(json.loads((proof["dir"] / "proof.json").read_text())["mc"]["tt_025C_1v80"].values())
    edge = round(lowest + (0.0005 if past else -0.0005), 6)
    w = write_windows(tmp_path / "w", {"dsl_buf_x1": edge}, conds=["tt_025C_1v80"])
    r = vref("--mc", "--samples", 2, "--mc-corner", "tt_025C_1v80", "--windows", w,
             "--data", tmp_path / "mc.json")
    assert r.returncode == (1 if past else 0), r.stdout + r.stderr
    assert r.stdout.strip().endswith(f"(dsl_buf_x1), {1 if past else 0} outside"), r.stdout


# ---------------------------------------------------------------- vref --law
LAW_ROW = re.compile(r"^\s+25\s+(\d\.\d\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(yes|no)$")


def law_rows(out: str) -> list[tuple[float, float, bool]]:
    return [(float(m.group(1)), num(m.group(2)), m.group(6) == "yes")
            for m in map(LAW_ROW.match, out.splitlines()) if m]


def test_law(windows, tmp_path):
    """README: vref --law --corner ..., at tt on four points, the lowest below the window
    (1.30 V, the small window run's edge): three points fitted."""
    png, data = tmp_path / "law.png", tmp_path / "law.json"
    r = vref("--law", "--corner", "tt", "--from", 1.2, "--to", 1.5, "--step", 0.1, "--plot", png,
             "--data", data, "--windows", windows)
    assert r.returncode == 0, r.stderr
    assert "fit range from the library's functional window at 25 C (margins --set window): " \
           "tt >= 1.300 V" in r.stdout
    rows = law_rows(r.stdout)
    assert [(v, ok) for v, _, ok in rows] == [(1.2, False), (1.3, True), (1.4, True), (1.5, True)], r.stdout
    i = [x for _, x, _ in rows]
    assert all(a > b > 0 for a, b in zip(i, i[1:])), r.stdout
    m = re.search(r"^\| tt \| 25 \| (\d+) \| ([-+]\d\.\d{3}) \| (\d\.\d{4}) \| .* \| 3 \|$", r.stdout, re.M)
    assert m and B.k_ok(int(m.group(1))) and B.r2_ok(float(m.group(3))), r.stdout
    assert f"plot: {png}" in r.stdout and is_png(png) and f"data: {data}" in r.stdout
    saved = json.loads(data.read_text())["tt"]["rows"]
    assert [x["why"] for x in saved] == ["below-window", "ok", "ok", "ok"]


def test_law_with_two_points_exits_1(windows, tmp_path):
    """The --law verdict at its limit: two functional points (one fewer than a fit needs)."""
    r = vref("--law", "--corner", "tt", "--from", 1.2, "--to", 1.4, "--step", 0.1,
             "--plot", tmp_path / "law.png", "--data", tmp_path / "law.json", "--windows", windows)
    assert r.returncode == 1, r.stdout + r.stderr
    assert [ok for _, _, ok in law_rows(r.stdout)] == [False, True, True], r.stdout
    assert "| tt | 25 | - | - | - | - | no fit (fewer than 3 functional points) | 0 |" in r.stdout


# ---------------------------------------------------------------- bad input
BAD = [
    (["--sweep", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["--law", "--corner", "tt,nokit"], "unknown corner 'nokit'"),
    (["--mc", "--mc-corner", "nokit"], "bad corner name 'nokit'"),
    (["--gen", "--sweep", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["--sweep", "--corner", ","], "empty corner list"),
    (["--sweep", "--temp", "2x,25"], "bad temperature list '2x,25'"),
    (["--law", "--temp", "200"], "temperatures must be within"),
    (["--sweep", "--from", "abc"], "argument --from: invalid float value: 'abc'"),
    (["--law", "--from", "1.9", "--to", "2.0"], "VREF range must satisfy"),
    (["--mc", "--samples", "1"], "--samples must be at least 2"),
    (["--mc", "--mc-corner", ","], "empty --mc-corner list"),
    (["--render"], "--render needs --report"),
    (["--sweep", "--damage"], "unrecognized arguments: --damage"),
    ([], "nothing to do"),
]


def test_bad_input_one_line_exit_2(tmp_path):
    """Every bad-input path: one line on stderr, nothing on stdout, exit 2; also a window
    folder without a saved run (--pvt) and a saved proof run that is not there (--render)."""
    cases = BAD + [
        (["--pvt", "--windows", tmp_path / "none"], f"no saved margins run {tmp_path / 'none'}"),
        (["--render", "--report", tmp_path / "r.md", "--data", tmp_path / "none.json"], "no saved proof run"),
    ]
    with ThreadPoolExecutor(4) as ex:
        runs = list(ex.map(lambda c: vref(*c[0]), cases))
    for (args, want), r in zip(cases, runs):
        lines = r.stderr.splitlines()
        assert (r.returncode, r.stdout, len(lines)) == (2, "", 1), (args, r.stdout, r.stderr)
        assert lines[0].startswith("error: ") and want in lines[0], (args, lines)
    assert not (tmp_path / "r.md").exists()
