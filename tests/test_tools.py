"""A missing tool is a broken machine: the tests that need it fail, never skip."""
import os
import subprocess
import sys
from pathlib import Path
import shutil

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


def test_missing_ngspice_fails_not_skips(tmp_path):
    env = {**os.environ, "PATH": path_without("ngspice", tmp_path)}
    assert shutil.which("ngspice", path=env["PATH"]) is None
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA",
                        "tests/test_design.py::test_vref_gen_damage"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode != 0, out
    assert "1 failed" in out and "skipped" not in out, out
    assert "ngspice" in out, out


SKIPS = ("pytest." + "skip", "skip" + "if", "importor" + "skip", "mark." + "xfail")


def skips_in(folder: Path) -> list[str]:
    return [f"{p.name}:{i}" for p in sorted(folder.rglob("*.py"))
            for i, line in enumerate(p.read_text().splitlines(), 1) if any(s in line for s in SKIPS)]


def test_no_test_skips():
    assert skips_in(ROOT / "tests") == []


def test_no_test_skips_damage(tmp_path):
    (tmp_path / "test_x.py").write_text("import pytest\n\n@pytest.mark.skip" + "if(True, reason='x')\ndef test_a():\n    pass\n")
    assert skips_in(tmp_path) == ["test_x.py:3"]
