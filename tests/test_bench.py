"""`make bench` (the README's usage block) on the smallest input that runs every bench's
whole path (issue 31): one cell, one corner, the slice, the margins set `ci`. Run once;
exit 0, every bench's figures parsed (times finite and positive), the narrowing honoured,
nothing written outside build/ and temporary folders. Bad input stops `make bench` with
one line `error: ...` and exit 2, and every bench refuses an unknown cell, corner, design
or set the same way. A run that fails after its input was accepted (a tool not on PATH,
a child that refuses the kit) exits 1 with one `error: ...` line or its FAIL lines, and
`make bench` runs on past it and names it at the end.

The run is `make -s -o cells bench ...`: `make test` has just built the cells (test:
cells), and building all of them again would double the run and rewrite build/ under
the tests that read it; bench_cells.py itself rebuilds the one cell it times."""
from __future__ import annotations

import ast
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import importlib.util
import shutil

import pytest

ROOT = Path(__file__).resolve().parents[1]
BIN = ROOT / ".venv" / "bin"
BENCHES = sorted(p.name for p in (ROOT / "bench").glob("bench_*.py"))
CELL, CORNER, FULL, DESIGN, SET = "dsl_buf_x1", "tt", "tt_025C_1v80", "slice", "ci"
SMOKE = [f"CELLS={CELL}", f"CORNERS={CORNER}", f"DESIGN={DESIGN}", f"MARGINS_SET={SET}", "JOBS=2"]
# build/ folders a bench must leave alone: what `make block` routed (tests read it), the
# characterization's own work and the sleep bench's old work folder
KEEP_OUT = ("block", "char", "design/sleep")
# what Python and the project's install leave in the tree, ignored by git
PY_LITTER = ("__pycache__/", ".egg-info/", ".pytest_cache/")


def env(tmp: Path | None = None) -> dict:
    # `make test` runs this under make: the outer make's level and flags must not reach
    # the make started here (it would print make[1] and share the outer jobserver)
    e = {k: v for k, v in os.environ.items() if k not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")}
    e.update(PATH=f"{BIN}{os.pathsep}{os.environ.get('PATH', '')}", FS_JOBS="2")
    if tmp is not None:
        e["TMPDIR"] = str(tmp)
    return e


def tree_state(root: Path) -> set[str]:
    """git's view of the tree, ignored files included: a path a bench adds or changes
    outside build/ shows up here (Python's caches and the venv do not count)."""
    r = subprocess.run(["git", "status", "--porcelain", "--ignored=matching", "--untracked-files=all"],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = set()
    for line in r.stdout.splitlines():
        path = line[3:]
        if path.startswith(("build/", ".venv/")) or any(x in path for x in PY_LITTER):
            continue
        out.add(line)
    return out


def touched(folder: Path, since: float) -> list[str]:
    return sorted(str(p.relative_to(ROOT)) for p in folder.rglob("*")
                  if p.is_file() and p.stat().st_mtime >= since) if folder.is_dir() else []


# ---------------------------------------------------------------- figures

def grab(text: str, pattern: str) -> tuple:
    m = re.search(pattern, text, re.M)
    assert m, f"no line matching {pattern!r} in:\n{text}"
    return m.groups()


def pos(*xs) -> list[float]:
    """Times: finite and above zero."""
    v = [float(x) for x in xs]
    assert v and all(math.isfinite(x) and x > 0 for x in v), xs
    return v


def nonneg(*xs) -> list[float]:
    """Times printed rounded (a fast step may print 0.0): finite and not below zero."""
    v = [float(x) for x in xs]
    assert v and all(math.isfinite(x) and x >= 0 for x in v), xs
    return v


def finite(*xs) -> list[float]:
    v = [float(x) for x in xs]
    assert v and all(math.isfinite(x) for x in v), xs
    return v


def one_cell_table(text: str, head: str, n: int) -> list[str]:
    """The rows under a table header: exactly one, the cell's, with n figures."""
    rows = text.split(head, 1)[1].strip().splitlines() if head in text else []
    rows = [r for r in rows if r.split() and not r.startswith(("  ", "fractionswing"))]
    assert rows and rows[0].split()[0] == CELL, f"no {CELL} row after {head!r} in:\n{text}"
    assert len(rows[0].split()) == n + 1, rows[0]
    return rows[0].split()[1:]


def fig_block(t):
    steps = ast.literal_eval(grab(t, rf"^{DESIGN} steps \(s\): (\{{.*\}})$")[0])
    assert {"openroad", "sta", "lvs", "spice"} <= set(steps), steps
    pos(*steps.values())
    ors = ast.literal_eval(grab(t, rf"^{DESIGN} openroad steps \(s\): (\{{.*\}})$")[0])
    assert "route" in ors and sum(nonneg(*ors.values())) > 0, ors
    area, slack = grab(t, rf"^{DESIGN} area (\S+) um\^2, worst slack per corner \(ns\): (\{{.*\}})$")
    pos(area)
    finite(*ast.literal_eval(slack).values())
    assert len(re.findall(r"^\S+ steps \(s\):", t, re.M)) == 1, "routed more than the one design"


def fig_cells(t):
    rows = re.findall(r"^(\S+)\s+draw\s+(\S+) ms\s+gds\s+(\S+) ms$", t, re.M)
    assert [r[0] for r in rows] == [CELL], rows
    pos(*rows[0][1:])
    pos(grab(t, r"^fractionswing cells \(1 cell\(s\), \d+ cores\): (\S+) s wall$")[0])


def fig_char(t):
    grab(t, r"^grid 7x7 = 49 points per arc bench; \d+ sessions at once$")
    pos(grab(t, r"^all 1 cell\(s\), 1 corner\(s\), one session per cell and corner: (\S+) s wall$")[0])
    pos(grab(t, rf"^  {FULL}\s+sessions summed:\s+(\S+) s$")[0])
    row = one_cell_table(t, "(s, one session each)", 2)
    assert int(row[0]) >= 1, row
    pos(row[1])


def fig_compare(t):
    n, wall = grab(t, rf"^1 cell\(s\) \({CELL}\), (\d+) benches, 1 corner\(s\), at most \d+ "
                      r"sessions at once: (\S+) s wall$")
    assert int(n) >= 4, n                   # DSL and kit sides, two wires each
    pos(wall)
    line = grab(t, rf"^  ({FULL} .*)$")[0]
    stages = dict(re.findall(r"(\w+)\s+(\S+) s", line))
    assert {"edges", "dc", "total"} <= set(stages), line
    nonneg(*stages.values())
    pos(stages["edges"], stages["total"])


def fig_drc(t):
    rows = re.findall(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", t.split("klayout err", 1)[-1], re.M)
    assert rows and rows[0][0] == CELL, t
    for name, ms, me, ke in rows:
        pos(ms)
        assert me.isdigit() and ke.isdigit(), f"{name}: a DRC tool did not report ({me}, {ke})"
    n_k, ks = grab(t, r"^klayout: one run over (\d+) layouts: (\S+) s$")
    pos(ks)
    assert int(n_k) == len(rows), t
    built, n, runs, wall, jobs, summed = grab(
        t, r"^layouts built in (\S+) s; (\d+) layouts, (\d+) tool runs: (\S+) s wall with (\d+) "
           r"jobs \((\S+) s summed\)$")
    nonneg(built)
    pos(wall, summed)
    assert int(n) == len(rows) and int(runs) == len(rows) + 1 and jobs == "2", t


def fig_margins(t):
    grid, mc = grab(t, rf"^margins set {SET}: 1 cells, (\d+) grid points, 0 window runs, (\d+) MC "
                       r"samples; 2 sessions at once$")
    assert int(grid) > 0 and int(mc) > 0, t
    pos(*grab(t, r"^  wall (\S+) s \(vref_gen table (\S+) s, ngspice (\S+) s\)$"))
    for kind in ("grid", "mc_tt"):
        n, summed, longest = grab(t, rf"^  {kind}\s+sessions:\s+(\d+),\s+(\S+) s summed, longest\s+(\S+) s$")
        assert int(n) > 0, t
        pos(summed, longest)
    ok, n = grab(t, r"^  grid: (\d+)/(\d+) cell-points pass$")
    assert int(n) == int(grid) and int(ok) <= int(n), t


def fig_signoff(t):
    row = one_cell_table(t, "pex C s", 6)
    assert row[0] == "ok", f"LVS of {CELL}: {row[0]}"
    nonneg(*row[1:])
    pos(row[4], row[5])                      # the extractions take Magic a while
    pos(*grab(t, r"^1 cells: (\S+) s wall with 2 jobs \((\S+) s summed\)$"))


def fig_sim(t):
    pos(grab(t, r"^all 1 cell\(s\), 1 corner\(s\) in parallel: (\S+) s wall$")[0])
    pos(grab(t, rf"^  {FULL}\s+one session:\s+(\S+) s$")[0])
    pos(*one_cell_table(t, "(s, one session each)", 1))


def fig_sleep(t):
    assert re.findall(r"^## (\S+)$", t, re.M) == [FULL], t
    for a in (0, 1):
        aw, sl, factor = grab(t, rf"^static A={a}: island\+iso awake (\S+) uA, asleep (\S+) nA, factor (\S+);")
        pos(aw, sl, factor)
    assert len(re.findall(r"^after release t=", t, re.M)) == 5, t
    pos(grab(t, r"^\((\S+) s\)$")[0])


def fig_vref(t):
    lines = re.findall(r"^vref sweep: corners=(\S+) temps=(\d+) points/corner=(\d+) wall=(\S+) s "
                       r"\((\S+) ms per point per corner\)$", t, re.M)
    assert [x[:3] for x in lines] == [(CORNER, "1", "19")], t
    pos(*lines[0][3:])


FLOWS = ("drc", "lvs", "pex", "sim", "spot", "margins")


def fig_flows(t):
    """The table head, the one cell's row (every flow's CPU-s finite and above zero, the
    total their sum), the summary line and the columns line, and nothing else."""
    lines = t.strip("\n").splitlines()
    head = [i for i, x in enumerate(lines) if x.split() == ["cell", *FLOWS, "total"]]
    assert len(head) == 1, t
    rest = lines[head[0] + 1:]
    assert len(rest) == 3, f"want one row, the summary and the columns line after the head:\n{t}"
    row = rest[0].split()
    assert row[0] == CELL and len(row) == len(FLOWS) + 2, rest[0]
    assert all(re.fullmatch(r"\d+\.\d", x) for x in row[1:]), f"not a figure in {rest[0]!r}"
    figs = pos(*row[1:])
    # each figure is rounded to 0.1 s, the total from the unrounded ones
    assert abs(sum(figs[:-1]) - figs[-1]) <= 0.05 * (len(FLOWS) + 1), rest[0]
    wall, total = pos(*grab(rest[1], r"^1 cell\(s\): (\d+\.\d) s wall, (\d+\.\d) CPU-s$"))
    assert abs(total - figs[-1]) <= 0.1, (rest[0], rest[1])
    assert rest[2].startswith("columns (CPU-s, each flow alone): drc ") and \
        f"sim {FULL};" in rest[2] and f"spot {FULL};" in rest[2] and rest[2].endswith(f"margins set {SET}"), rest[2]


FIGURES = {"bench_block.py": fig_block, "bench_cells.py": fig_cells, "bench_char.py": fig_char,
           "bench_compare.py": fig_compare, "bench_drc.py": fig_drc, "bench_margins.py": fig_margins,
           "bench_signoff.py": fig_signoff, "bench_sim.py": fig_sim, "bench_sleep.py": fig_sleep,
           "bench_vref.py": fig_vref, "bench_flows.py": fig_flows}


def sections(stdout: str) -> dict[str, str]:
    """What each bench printed, under the `== bench/<file>` line make bench puts first."""
    out, name = {}, None
    for line in stdout.splitlines():
        m = re.match(r"^== bench/(bench_\w+\.py)$", line)
        if m:
            name = m.group(1)
            assert name not in out, f"{name} ran twice"
            out[name] = []
        elif name:
            out[name].append(line)
    return {k: "\n".join(v) + "\n" for k, v in out.items()}


# ---------------------------------------------------------------- the smoke run

@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("bench_tmp")
    before = tree_state(ROOT)
    t0 = time.time() - 1                      # mtimes may be coarse
    r = subprocess.run(["make", "-s", "-o", "cells", "bench", *SMOKE], cwd=ROOT, env=env(tmp),
                       capture_output=True, text=True)
    # the run's output stays readable in the test log whatever fails
    sys.stdout.write(r.stdout)
    sys.stdout.write(r.stderr)
    after = tree_state(ROOT)
    return {"run": r, "tree": sorted(after - before), "tmp": tmp, "since": t0}


def test_every_bench_has_its_figures_checked():
    assert sorted(FIGURES) == BENCHES


def test_make_bench_smallest_input_exits_0(smoke):
    r = smoke["run"]
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    assert list(sections(r.stdout)) == BENCHES, r.stdout[:2000]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_printed_its_figures(smoke, bench):
    out = sections(smoke["run"].stdout)
    assert bench in out, f"{bench} did not run:\n{smoke['run'].stderr[-2000:]}"
    FIGURES[bench](out[bench])


def test_benches_write_only_in_build_and_temporary_folders(smoke):
    assert smoke["tree"] == [], f"written outside build/: {smoke['tree']}"
    for sub in KEEP_OUT:
        assert touched(ROOT / "build" / sub, smoke["since"]) == [], f"build/{sub} written"
    left = sorted(p.name for p in smoke["tmp"].iterdir())
    assert left == [], f"temporary folders left behind: {left}"


# ---------------------------------------------------------------- bad input

def one_error_line(r, word: str, make: bool = False) -> None:
    lines = r.stderr.splitlines()
    if make:                                  # make's own closing line is make's
        lines = [x for x in lines if not re.match(r"make(\[\d+\])?: \*\*\*", x)]
    assert r.returncode == 2, (r.returncode, r.stdout[-1000:], r.stderr[-1000:])
    assert len(lines) == 1 and lines[0].startswith("error: ") and word in lines[0], r.stderr


def test_make_bench_bad_input_stops_at_once_with_one_line():
    args = [a for a in SMOKE if not a.startswith("DESIGN=")] + ["DESIGN=nokit"]
    r = subprocess.run(["make", "-s", "-o", "cells", "bench", *args], cwd=ROOT, env=env(),
                       capture_output=True, text=True)
    one_error_line(r, "nokit", make=True)
    assert r.stdout == "== bench/bench_block.py\n", r.stdout


BAD = [("bench_block.py", ["nokit"]), ("bench_cells.py", ["nokit_cell"]),
       ("bench_char.py", ["nokit_cell"]), ("bench_char.py", ["--corner", "nokit"]),
       ("bench_compare.py", ["nokit_cell"]), ("bench_compare.py", ["--corner", "nokit"]),
       ("bench_drc.py", ["nokit_cell"]), ("bench_margins.py", ["nokit"]),
       ("bench_margins.py", [SET, "--cells", "nokit_cell"]), ("bench_signoff.py", ["nokit_cell"]),
       ("bench_sim.py", ["nokit_cell"]), ("bench_sim.py", ["--corner", "nokit"]),
       ("bench_sleep.py", ["--corner", "nokit"]), ("bench_vref.py", ["--corner", "nokit"]),
       ("bench_vref.py", ["--nokit"]), ("bench_flows.py", ["nokit_cell"]),
       ("bench_flows.py", ["--corner", "nokit"])]


@pytest.mark.parametrize("bench,args", BAD, ids=[f"{b}-{'-'.join(a)}" for b, a in BAD])
def test_bench_refuses_bad_input_with_one_line(bench, args):
    r = subprocess.run([str(BIN / "python"), f"bench/{bench}", *args], cwd=ROOT, env=env(),
                       capture_output=True, text=True)
    one_error_line(r, "nokit")
    assert r.stdout == "", r.stdout


def test_every_bench_has_a_bad_input_case():
    assert sorted({b for b, _ in BAD}) == BENCHES


# ---------------------------------------------------------------- a run that fails: exit 1

def path_without(tools, tmp: Path) -> str:
    """env()'s PATH with `tools` taken out: each folder holding one of them is replaced
    by a folder of links to everything else in it (the tools share /usr/local/bin with
    the rest of what the benches start)."""
    dirs = []
    for i, d in enumerate(env()["PATH"].split(os.pathsep)):
        p = Path(d)
        if not (p.is_dir() and any((p / t).exists() for t in tools)):
            dirs.append(d)
            continue
        shim = tmp / f"path{i}"
        shim.mkdir()
        for f in p.iterdir():
            if f.name not in tools:
                (shim / f.name).symlink_to(f)
        dirs.append(str(shim))
    path = os.pathsep.join(dirs)
    assert not [t for t in tools if shutil.which(t, path=path)], path
    return path


# (bench, arguments, tools taken off PATH, extra environment): good input, and a run
# that fails at its first tool start. Magic goes too where a netlist may be refreshed
# first (an extraction would make the case slow, not different). bench_cells starts no
# EDA tool: its `fractionswing cells` child refuses the kit `nokit` at once.
RUN_FAIL = [("bench_block.py", [DESIGN], ("openroad",), {}),
            ("bench_cells.py", [CELL], (), {"PDK": "nokit"}),
            ("bench_char.py", ["--corner", CORNER, CELL], ("magic", "ngspice"), {}),
            ("bench_compare.py", ["--corner", CORNER, CELL], ("magic", "ngspice"), {}),
            ("bench_drc.py", ["-j", "2", CELL], ("magic", "klayout"), {}),
            ("bench_flows.py", ["--corner", CORNER, CELL], ("magic", "klayout", "netgen", "ngspice"), {}),
            ("bench_margins.py", [SET, "2", "--cells", CELL], ("magic", "ngspice"), {}),
            ("bench_signoff.py", ["-j", "2", CELL], ("magic", "netgen"), {}),
            ("bench_sim.py", ["--corner", CORNER, CELL], ("magic", "ngspice"), {}),
            ("bench_sleep.py", ["--corner", CORNER], ("magic", "ngspice"), {}),
            ("bench_vref.py", ["--corner", CORNER], ("ngspice",), {})]
# benches that report a failed flow or layout in their own FAIL lines, not `error:`
FAIL_LINES = ("bench_drc.py", "bench_flows.py")


def failure_named(line: str, tools) -> bool:
    if not tools:
        return "nokit" in line
    return re.search(rf"\b({'|'.join(tools)})'? not found on PATH", line) is not None


@pytest.mark.parametrize("bench,args,tools,extra", RUN_FAIL, ids=[b for b, *_ in RUN_FAIL])
def test_bench_run_failure_exits_1(tmp_path, bench, args, tools, extra):
    e = env(tmp_path)
    e.update(extra)
    if tools:
        e["PATH"] = path_without(tools, tmp_path)
    r = subprocess.run([str(BIN / "python"), f"bench/{bench}", *args], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    report = (r.returncode, r.stdout[-1500:], r.stderr[-1500:])
    assert r.returncode == 1, report
    errors = [x for x in r.stderr.splitlines() if x.startswith("error: ")]
    fails = [x for x in r.stdout.splitlines() if x.startswith("FAIL ")]
    assert "Traceback" not in r.stderr, report
    if bench in FAIL_LINES:
        assert fails and not errors, report
        assert all(failure_named(x, tools) for x in fails), report
    else:
        assert len(errors) == 1 and r.stderr.splitlines()[-1] == errors[0] and not fails, report
        assert failure_named(errors[0], tools), report


def test_every_bench_has_a_run_failure_case():
    assert sorted(b for b, *_ in RUN_FAIL) == BENCHES


def test_make_bench_runs_past_a_failed_run_and_names_it(tmp_path):
    """No tool on PATH and the kit refused: every bench fails at once with exit 1, so
    make runs every one of them and names them all at the end (make's own exit: 2)."""
    e = env(tmp_path)
    e.update(PATH=path_without(("magic", "klayout", "ngspice", "openroad", "netgen"), tmp_path),
             PDK="nokit")
    r = subprocess.run(["make", "-s", "-o", "cells", "bench", *SMOKE], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    report = (r.returncode, r.stdout[-2000:], r.stderr[-2000:])
    assert r.returncode == 2 and list(sections(r.stdout)) == BENCHES, report
    last = [x for x in r.stderr.splitlines() if not re.match(r"make(\[\d+\])?: \*\*\*", x)][-1]
    assert last == "bench: failed: " + " ".join(f"bench/{b}" for b in BENCHES), report


def load_common():
    spec = importlib.util.spec_from_file_location("bench_common", ROOT / "bench" / "common.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_bench_runner_tells_bad_input_from_a_failed_run(monkeypatch, capsys):
    from fractionswing.errors import FsError
    c = load_common()
    monkeypatch.setattr(sys, "argv", ["bench_x.py"])

    def code(fn):
        with pytest.raises(SystemExit) as e:
            c.run_bench(fn)
        return e.value.code

    def raises(exc):
        def main(argv):
            raise exc
        return main

    def named(argv):
        with c.check_input():
            raise FsError("unknown cell 'nokit_cell'")

    def flow(argv):
        with c.check_input():
            pass
        raise FsError("ngspice not found on PATH")

    def parser(argv):
        c.Parser(prog="bench_x.py").parse_args(["--nokit"])

    assert code(lambda argv: 0) == 0 and code(lambda argv: 1) == 1
    for fn in (named, parser, raises(c.BadInput("empty list ','"))):
        assert code(fn) == 2
    for fn in (flow, raises(FsError("magic failed")), raises(FileNotFoundError("ngspice")),
               raises(subprocess.TimeoutExpired("ngspice", 1))):
        assert code(fn) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 7 and all(x.startswith("error: ") for x in lines), lines
    assert lines[0] == "error: unknown cell 'nokit_cell'" and lines[3] == "error: ngspice not found on PATH"
    for bad in ("0", "x"):
        with pytest.raises(c.BadInput):
            c.count(bad)
    with pytest.raises(c.BadInput):
        c.names(" , ")


# ---------------------------------------------------------------- the checks themselves

def test_time_checks_reject_what_is_not_a_time():
    assert pos("0.01", "3") == [0.01, 3.0]
    assert nonneg("0.0") == [0.0]
    for bad in ("0.0", "nan", "inf", "-1"):
        with pytest.raises(AssertionError):
            pos(bad)
    for bad in ("nan", "-0.1"):
        with pytest.raises(AssertionError):
            nonneg(bad)
    with pytest.raises(AssertionError):
        grab("fractionswing cells (1 cell(s), 8 cores): 2.38 s\n", r"^fractionswing cells .*: (\S+) s wall$")


def test_figure_parsers_reject_a_changed_line():
    good = ("vref sweep: corners=tt temps=1 points/corner=19 wall=40.8 s (2149 ms per point per corner)\n")
    fig_vref(good)
    for bad in (good.replace("40.8", "nan"), good.replace("corners=tt", "corners=tt,ss,ff"),
                good + good, ""):
        with pytest.raises(AssertionError):
            fig_vref(bad)
    head = "cell             lvs  extract s  xschem s  netgen s  pex R+C s  pex C s\n"
    tail = "1 cells: 1.9 s wall with 2 jobs (1.9 s summed)\n"
    fig_signoff(head + f"{CELL}        ok       0.55      0.13      0.03       0.58     0.56\n" + tail)
    for row in (f"{CELL}        FAIL     0.55      0.13      0.03       0.58     0.56\n",
                f"{CELL}        ok       0.55      0.13      0.03       0.00     0.56\n",
                "dsl_term          ok       0.55      0.13      0.03       0.58     0.56\n"):
        with pytest.raises(AssertionError):
            fig_signoff(head + row + tail)


def test_flows_figure_parser_rejects_a_changed_line():
    head = "cell                  drc      lvs      pex      sim     spot  margins    total\n"
    row = f"{CELL:<16}     21.3      1.6      2.3      9.8     31.0    290.4    356.4\n"
    tail = ("1 cell(s): 380.2 s wall, 356.4 CPU-s\n"
            f"columns (CPU-s, each flow alone): drc Magic+KLayout between taps and abutted; "
            f"lvs extract+xschem+netgen; pex R+C and C; sim {FULL}; spot {FULL}; margins set {SET}\n")
    fig_flows(head + row + tail)
    for bad in (head + row.replace("290.4", "nan") + tail,
                head + row.replace("  1.6", "  0.0") + tail,
                head + row.replace("  9.8", "FAIL") + tail,
                head + row.replace("  9.8", "   -") + tail,
                head + row.replace("356.4", "999.9") + tail,
                head + row.replace(CELL, "dsl_term  ") + tail,
                head + row + row + tail,
                head.replace("spot", "spt ") + row + tail,
                head + row + tail.replace("1 cell(s)", "2 cell(s)"),
                head + row + tail.replace("356.4 CPU-s", "35.4 CPU-s"),
                head + row + tail.replace("356.4 CPU-s", "3x6.4 CPU-s"),
                head + row + tail.replace(f"sim {FULL}", "sim tt_025C_1v80,ss_100C_1v60"),
                head + row + tail + "FAIL dsl_term drc: magic 1, klayout 0 error(s)\n",
                head + row + tail.splitlines(keepends=True)[0], row + tail, ""):
        with pytest.raises(AssertionError):
            fig_flows(bad)


def test_tree_check_sees_a_file_written_outside_build(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / ".gitignore").write_text("build/\n*.gds\n__pycache__/\n")
    (tmp_path / "build").mkdir()
    before = tree_state(tmp_path)
    (tmp_path / "build" / "x.gds").write_text("in build: allowed\n")
    (tmp_path / "__pycache__").mkdir()
    (tmp_path / "__pycache__" / "m.pyc").write_text("cache\n")
    assert tree_state(tmp_path) - before == set()
    (tmp_path / "cell.gds").write_text("ignored by git, still in the tree\n")
    (tmp_path / "notes.md").write_text("untracked\n")
    assert {x[3:] for x in tree_state(tmp_path) - before} == {"cell.gds", "notes.md"}


def test_drc_figure_parser_rejects_a_changed_line():
    good = ("layout                    magic s  magic err  klayout err\n"
            f"{CELL}                    1.1          0            0\n"
            "fs_abut0                      1.5          0            0\n"
            "klayout: one run over 2 layouts: 4.7 s\n"
            "layouts built in 0.1 s; 2 layouts, 3 tool runs: 4.7 s wall with 2 jobs (7.3 s summed)\n")
    fig_drc(good)
    for bad in (good.replace("one run over 2", "one run over 3"),       # a layout not in the batch
                good.replace("0            0\nfs", "?            0\nfs"),  # Magic did not report
                good.replace("4.7 s\nlayouts", "0.0 s\nlayouts"),        # KLayout took no time
                good.replace("3 tool runs", "4 tool runs"),
                good.replace("klayout: one run over 2 layouts: 4.7 s\n", "")):
        with pytest.raises(AssertionError):
            fig_drc(bad)
