"""The unmet list: well-formed, printed by CI, and it blocks a release while it holds a row."""
import subprocess
from pathlib import Path

import pytest

from fractionswing import unmet
from fractionswing.errors import FsError

ROOT = Path(__file__).resolve().parents[1]
HEAD = "| " + " | ".join(unmet.COLUMNS) + " |\n|" + "---|" * len(unmet.COLUMNS) + "\n"


def test_committed_list_is_well_formed():
    rs = unmet.rows()
    assert all(r["issue"] for r in rs)


def test_release_refused_while_rows(tmp_path, capsys):
    p = tmp_path / "unmet.md"
    p.write_text("# x\n\n" + HEAD + "| area | <= 1 | 2 | here | 10 |\n")
    assert unmet.main(release=True, path=p) == 1
    assert "release refused: 1" in capsys.readouterr().out
    assert unmet.main(release=False, path=p) == 0
    p.write_text("# x\n\n" + HEAD)
    assert unmet.main(release=True, path=p) == 0


@pytest.mark.parametrize("bad", ["| figure | target |\n|---|---|\n",
                                 HEAD + "| area | <= 1 | | here | 10 |\n",
                                 HEAD + "| area | <= 1 | 2 | here |\n", "no table\n"])
def test_malformed_list_is_an_error(tmp_path, bad):
    p = tmp_path / "unmet.md"
    p.write_text(bad)
    with pytest.raises(FsError):
        unmet.rows(p)


def test_make_release_refuses_and_ci_prints_the_list():
    n = len(unmet.rows())
    r = subprocess.run(["make", "-s", "release"], cwd=ROOT, capture_output=True, text=True)
    assert (r.returncode != 0) == (n > 0), r.stdout + r.stderr
    ci = (ROOT / ".ci" / "run").read_text()
    assert ci.rstrip().splitlines()[-2].startswith("if ! make unmet"), ci
