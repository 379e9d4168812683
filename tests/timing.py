"""Where the test time goes (issue 21): wall and CPU seconds of every test, grouped by
flow, written at the end of every pytest run to build/test-times.md (a short table) and
build/test-times.tsv (every test, as `pytest --durations=0` would list them, with CPU).

CPU is this process's own (user + system) plus that of every child it has waited for
(ngspice, Magic, Netgen, KLayout, OpenROAD, the process pools and the background jobs of
tests/background.py). A session fixture's cost lands on the first test that asks for it,
in its setup phase; the table keeps setup apart so that shared work shows as such."""
from __future__ import annotations

import os
import resource
import subprocess
import time
from pathlib import Path

import pytest

# the flow each test file spends its time in (test_times_cover_every_file fails on a
# test file missing here, so a new file cannot hide its cost in "other")
FLOWS = {
    "DRC": ("test_drc", "test_rails", "test_generator_taps"),
    "LVS": ("test_lvs", "test_audit", "test_audit_nets", "test_cells11"),
    "PEX": ("test_pex",),
    "sim": ("test_sim", "test_sim_limits", "test_design", "test_design_limits", "test_design_bounds",
            "test_sleep_cells", "test_models"),
    "Liberty spot": ("test_liberty", "test_liberty_arcs", "test_liberty_minmax", "test_liberty_power",
                     "test_sta_path", "test_datasheet"),
    "margins": ("test_margins",),
    "block": ("test_block", "test_block_csa4", "test_block_sdc"),
    "compare": ("test_compare", "test_kitxor"),
    "VREF": ("test_vref", "test_vref_cli", "test_vref_gen"),
    "build": ("test_cells", "test_generator", "test_stacked", "test_describe", "test_lef"),
    "commands": ("test_commands", "test_bench"),
    "repository": ("test_faults", "test_tools", "test_unmet", "test_timing", "test_background"),
}
FLOW_OF = {m: f for f, ms in FLOWS.items() for m in ms}
DEFAULT = "build/test-times"


def flow_of(nodeid: str) -> str:
    mod = Path(nodeid.split("::")[0]).stem
    return FLOW_OF.get(mod, "other")


def _cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def pytest_addoption(parser):
    parser.addoption("--times", default=DEFAULT, metavar="STEM",
                     help="write STEM.md (flows) and STEM.tsv (every test); default "
                          f"{DEFAULT}, relative to the repository")


class Timer:
    def __init__(self, config):
        self.config = config
        self.rows: dict[str, dict] = {}      # nodeid -> {setup, call, teardown, cpu_*}
        self.t0 = time.monotonic()
        self.c0 = _cpu()
        self.outcome: dict[str, str] = {}

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_setup(self, item):
        yield from self._phase(item, "setup")

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_call(self, item):
        yield from self._phase(item, "call")

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_teardown(self, item):
        yield from self._phase(item, "teardown")

    def _phase(self, item, phase):
        t, c = time.monotonic(), _cpu()
        yield
        r = self.rows.setdefault(item.nodeid, {})
        r[phase] = r.get(phase, 0.0) + time.monotonic() - t
        r["cpu_" + phase] = r.get("cpu_" + phase, 0.0) + _cpu() - c

    def pytest_runtest_logreport(self, report):
        if report.when == "call" or report.outcome != "passed":
            self.outcome[report.nodeid] = report.outcome

    def table(self) -> tuple[str, str]:
        wall, cpu = time.monotonic() - self.t0, _cpu() - self.c0
        flows: dict[str, list] = {}
        lines = ["test\tflow\toutcome\twall_s\tsetup_s\tcpu_s"]
        rows = []                                     # (wall, CPU, test), every test
        for nid, r in self.rows.items():
            w = r.get("setup", 0) + r.get("call", 0) + r.get("teardown", 0)
            c = r.get("cpu_setup", 0) + r.get("cpu_call", 0) + r.get("cpu_teardown", 0)
            rows.append((w, c, nid))
            f = flow_of(nid)
            lines.append(f"{nid}\t{f}\t{self.outcome.get(nid, '?')}\t{w:.2f}\t"
                         f"{r.get('setup', 0):.2f}\t{c:.2f}")
            a = flows.setdefault(f, [0, 0.0, 0.0, 0.0])
            a[0] += 1
            a[1] += w
            a[2] += r.get("setup", 0)
            a[3] += c
        try:
            rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                 text=True, cwd=self.config.rootpath).stdout.strip() or "?"
            dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                   capture_output=True, text=True,
                                   cwd=self.config.rootpath).stdout.strip()
        except OSError:
            rev, dirty = "?", ""
        from fractionswing import cores
        args = " ".join(self.config.invocation_params.args) or "(none)"
        md = ["# Where the test time goes", "",
              f"Made by `pytest {args}` (what `make test` runs) at commit {rev}"
              + (" with uncommitted changes" if dirty else "")
              + f", {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, on {cores()} cores "
              f"(of {os.cpu_count()} on the host). {len(self.rows)} tests, "
              f"{wall:.0f} s wall, {cpu:.0f} CPU-s (pytest and the children it waited for).",
              "",
              "A session fixture's cost lands on the first test that asks for it, in its setup; "
              "the setup column shows that shared work.", "",
              "| flow | tests | wall s | of which setup s | CPU s | share of wall |",
              "|---|---:|---:|---:|---:|---:|"]
        for f, (n, w, s, c) in sorted(flows.items(), key=lambda kv: -kv[1][1]):
            md.append(f"| {f} | {n} | {w:.0f} | {s:.0f} | {c:.0f} | {100 * w / max(wall, 1e-9):.0f} % |")
        bg = self.config.pluginmanager.get_plugin("fs_background")
        if bg is not None and bg.stats:
            md += ["", "Session fixtures computed beside the tests (tests/background.py), each "
                   "in its own process from the end of collection; the setup of the first test "
                   "that reads one holds what was left of its wall time and all its CPU:", "",
                   "| fixture | its wall s | its CPU s |", "|---|---:|---:|"]
            md += [f"| {n} | {w:.0f} | {c:.0f} |" for n, (w, c) in sorted(bg.stats.items())]
        md += ["", "Slowest tests (wall, setup included):", "",
               "| test | flow | wall s | CPU s |", "|---|---|---:|---:|"]
        for w, c, nid in sorted(rows, reverse=True)[:25]:
            md.append(f"| {nid} | {flow_of(nid)} | {w:.1f} | {c:.1f} |")
        return "\n".join(md) + "\n", "\n".join(lines) + "\n"

    def pytest_sessionfinish(self, session):
        if not self.rows:
            return
        md, tsv = self.table()
        stem = Path(self.config.getoption("times"))
        if not stem.is_absolute():
            stem = Path(self.config.rootpath) / stem
        stem.parent.mkdir(parents=True, exist_ok=True)
        for text, ext in ((md, ".md"), (tsv, ".tsv")):
            out = stem.with_name(stem.name + ext)
            tmp = out.with_name(out.name + ".part")
            tmp.write_text(text)
            tmp.replace(out)
        self.written = stem

    def pytest_terminal_summary(self, terminalreporter):
        stem = getattr(self, "written", None)
        if stem is None:
            return
        md = stem.with_name(stem.name + ".md").read_text().splitlines()
        i = next(k for k, l in enumerate(md) if l.startswith("| flow"))
        terminalreporter.write_sep("-", f"time by flow ({stem}.md, every test in {stem}.tsv)")
        for l in md[i:]:
            if not l.strip():
                break
            terminalreporter.write_line(l)


def pytest_configure(config):
    config.pluginmanager.register(Timer(config), "fs_timer")
