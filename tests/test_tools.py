"""A missing tool is a broken machine: the tests that need it fail, never skip."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import shutil

import pytest

from fractionswing import cores

ROOT = Path(__file__).resolve().parents[1]


def path_without(tool: str, tmp: Path) -> str:
    """PATH with `tool` gone: each folder that holds it is replaced by a folder of links
    to everything else in it."""
    out = []
    for i, d in enumerate(os.environ["PATH"].split(os.pathsep)):
        if not (Path(d) / tool).exists():
            out.append(d)
            continue
        shadow = tmp / f"bin{i}"
        shadow.mkdir()
        for f in Path(d).iterdir():
            if f.name != tool:
                (shadow / f.name).symlink_to(f)
        out.append(str(shadow))
    return os.pathsep.join(out)


# a cheap test that needs each required tool; with the tool gone it must fail, naming it
NEEDS = {
    "ngspice": "tests/test_design.py::test_vref_gen_damage",
    "magic": "tests/test_commands.py::test_drc_one_cell",
    "klayout": "tests/test_drc.py::test_batch_keeps_two_cells_of_one_name_apart",
    "netgen": "tests/test_lvs.py::test_cli_lvs_readme_line",
    "xschem": "tests/test_lvs.py::test_committed_cdl_is_regenerated_exactly[dsl_term]",
    "iverilog": "tests/test_sim.py::test_icarus_gives_the_model_on_the_vectors",
    "vvp": "tests/test_sim.py::test_icarus_gives_the_model_on_the_vectors",
    "openroad": "tests/test_lef.py::test_openroad_reads_the_lef",
    "sta": "tests/test_liberty.py::test_sta_reads_and_times[tt_025C_1v80]",
    "yosys": "tests/test_block_csa4.py::test_kit_synthesis_is_refused_when_broken",
}
# how a flow or test says a tool is missing: "required tool 'magic' not found on PATH",
# "vvp not found on PATH", "OpenSTA `sta` not on PATH"
MISSING = r"{tool}\W* not (found )?on PATH"


def run_without(tool: str, target: str, tmp: Path) -> subprocess.CompletedProcess:
    """`pytest target` with `tool` gone from PATH (its time table written under tmp)."""
    tmp.mkdir()
    env = {**os.environ, "PATH": path_without(tool, tmp)}
    assert shutil.which(tool, path=env["PATH"]) is None
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA",
                           "--times", str(tmp / "times"), target],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def outcome(stdout: str) -> dict[str, int]:
    """{'failed': n, 'passed': n, ...} from pytest's last line (warnings left out)."""
    last = stdout.strip().splitlines()[-1] if stdout.strip() else ""
    got = {k: int(n) for n, k in re.findall(r"(\d+) (\w+)", last.split(" in ")[0])}
    got.pop("warning", None)
    got.pop("warnings", None)
    return got


@pytest.fixture(scope="module")
def without(tmp_path_factory):
    """Each tool's target run with that tool gone, all runs at once."""
    root = tmp_path_factory.mktemp("without")
    with ThreadPoolExecutor(cores()) as ex:
        runs = {t: ex.submit(run_without, t, target, root / t) for t, target in NEEDS.items()}
        return {t: f.result() for t, f in runs.items()}


@pytest.mark.parametrize("tool", sorted(NEEDS))
def test_missing_tool_fails_not_skips(tool, without):
    r = without[tool]
    out = r.stdout + r.stderr
    assert r.returncode == 1, out
    assert outcome(r.stdout) == {"failed": 1}, out
    said = [ln for ln in out.splitlines() if ln.startswith(("E ", "FAILED "))]
    assert any(re.search(MISSING.format(tool=tool), ln) for ln in said), out


def test_outcome_reads_the_summary_line():
    assert outcome("F\n1 failed, 1 warning in 6.03s\n") == {"failed": 1}
    assert outcome(".\n1 passed in 0.2s\n") == {"passed": 1}
    assert outcome("s\n1 skipped in 0.2s\n") == {"skipped": 1}
    assert outcome("x\n1 failed, 2 xfailed in 1.0s\n") == {"failed": 1, "xfailed": 2}
    assert outcome("") == {}


SKIPS = ("pytest." + "skip", "skip" + "if", "importor" + "skip", "mark." + "xfail")


def skips_in(folder: Path) -> list[str]:
    return [f"{p.name}:{i}" for p in sorted(folder.rglob("*.py"))
            for i, line in enumerate(p.read_text().splitlines(), 1) if any(s in line for s in SKIPS)]


def test_no_test_skips():
    assert skips_in(ROOT / "tests") == []


def test_no_test_skips_damage(tmp_path):
    (tmp_path / "test_x.py").write_text("import pytest\n\n@pytest.mark.skip" + "if(True, reason='x')\ndef test_a():\n    pass\n")
    assert skips_in(tmp_path) == ["test_x.py:3"]
