"""The time table `make test` writes (tests/timing.py, issue 21): every test file is
given a flow, and the table adds each test's wall and CPU to its own flow."""
from pathlib import Path

import pytest

import timing

TESTS = Path(__file__).parent


def test_times_cover_every_file():
    files = sorted(p.stem for p in TESTS.glob("test_*.py"))
    missing = [f for f in files if f not in timing.FLOW_OF]
    assert not missing, f"test files with no flow in tests/timing.py FLOWS: {missing}"
    gone = [m for m in timing.FLOW_OF if m not in files]
    assert not gone, f"FLOWS names test files that do not exist: {gone}"


def _timer(rows, tmp_path):
    class Cfg:
        rootpath = TESTS.parent
        invocation_params = type("P", (), {"args": ("-q",)})()
        pluginmanager = type("M", (), {"get_plugin": staticmethod(lambda name: None)})()

        def getoption(self, name):
            return str(tmp_path / "times")
    t = timing.Timer(Cfg())
    t.rows = rows
    return t


def test_table_adds_each_test_to_its_flow(tmp_path):
    # unequal figures, so that a swapped column or a flow mixed up shows
    rows = {"tests/test_drc.py::a": {"setup": 30.0, "call": 1.0, "cpu_setup": 50.0, "cpu_call": 2.0},
            "tests/test_drc.py::b": {"call": 4.0, "cpu_call": 3.0},
            "tests/test_sim.py::c": {"call": 7.0, "teardown": 0.5, "cpu_call": 11.0}}
    t = _timer(rows, tmp_path)
    md, tsv = t.table()
    drc = next(l for l in md.splitlines() if l.startswith("| DRC |"))
    sim = next(l for l in md.splitlines() if l.startswith("| sim |"))
    assert [c.strip() for c in drc.split("|")[2:6]] == ["2", "35", "30", "55"], drc
    assert [c.strip() for c in sim.split("|")[2:6]] == ["1", "8", "0", "11"], sim
    # the slowest test is listed first, flows are ordered by wall
    assert md.index("| DRC |") < md.index("| sim |")
    slow = [l for l in md.splitlines() if l.startswith("| tests/")]
    assert slow[0].startswith("| tests/test_drc.py::a ") and slow[-1].startswith("| tests/test_drc.py::b ")
    assert len(tsv.splitlines()) == 4


def test_unknown_file_counts_as_other():
    assert timing.flow_of("tests/test_new_flow.py::x") == "other"
    assert timing.flow_of("tests/test_drc.py::test_x[dsl_buf_x1]") == "DRC"


def report_problems(text: str) -> list[str]:
    """What docs/test-times.md lacks: a 'Made by ... at commit ... on 2 cores' line naming
    a commit of this repository, the CI command with its pinning, a row for every flow."""
    import re
    import subprocess
    m = re.search(r"^Made by `pytest[^`]*` \(what `make test` runs\) at commit ([0-9a-f]{7,40})"
                  r".*?on (\d+) cores", text, re.M | re.S)
    if not m:
        return ["no 'Made by ... at commit ... on N cores' line"]
    bad = []
    if m.group(2) != "2":
        bad.append("the committed table is not a two-core run's")
    r = subprocess.run(["git", "cat-file", "-e", f"{m.group(1)}^{{commit}}"], cwd=TESTS.parent,
                       capture_output=True)
    if r.returncode != 0:
        bad.append(f"commit {m.group(1)} is not in this repository")
    if not re.search(r"`bash \.ci/run` on a clean\s+clone of [0-9a-f]{7,40} under\s+`taskset -c 0,1`",
                     text):
        bad.append("the CI command, its commit and its pinning are not named")
    rows = {ln.split("|")[1].strip() for ln in text.splitlines() if re.match(r"^\| [^-t|]", ln)}
    missing = set(timing.FLOWS) - rows
    if missing:
        bad.append(f"no row for {sorted(missing)}")
    return bad


def test_committed_report_names_its_run():
    """docs/test-times.md: a table that `make test` wrote on two cores, naming the command
    and a commit of this repository, with a row for every flow."""
    text = (TESTS.parent / "docs" / "test-times.md").read_text()
    assert report_problems(text) == []


def test_report_check_sees_what_is_missing():
    text = (TESTS.parent / "docs" / "test-times.md").read_text()
    import re
    sha = re.search(r"at commit ([0-9a-f]{7,40})", text).group(1)
    for garbled, why in ((text.replace("on 2 cores", "on 6 cores"), "two-core"),
                         (text.replace(f"at commit {sha}", "at commit 0000000"), "not in this"),
                         (text.replace("`taskset -c 0,1`", "`taskset -c 0-5`"), "pinning"),
                         (re.sub(r"^\| margins \|.*$", "", text, flags=re.M), "margins"),
                         ("", "Made by")):
        got = report_problems(garbled)
        assert any(why in g for g in got), (why, got)
