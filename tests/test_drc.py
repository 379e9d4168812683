"""Both sign-off decks find nothing in our cells beside kit taps and in the
abutment arrays, and both catch a spacing cut below the rule."""
import pytest

from fractionswing.errors import FsError
from fractionswing.flows import drc

pytestmark = pytest.mark.slow


def _report(job):
    return "\n".join(drc.describe(job, limit=30))


def test_cell_between_taps_clean(cell, drc_runs):
    job = drc_runs.get(cell)
    assert job is not None, f"no DRC run for {cell}"
    assert not job.error, job.error
    assert job.magic[0] == 0, f"Magic DRC errors:\n{_report(job)}"
    assert job.klayout[0] == 0, f"KLayout DRC errors:\n{_report(job)}"


def test_abutment_arrays_clean(drc_runs, cells):
    arrays_ = [j for n, j in drc_runs.items() if n.startswith("fs_abut")]
    assert arrays_, "no abutment layout was built"
    bad = [j for j in arrays_ if not j.ok]
    assert not bad, "\n".join(f"{j.name}:\n{_report(j)}" for j in bad)


def test_damage_spacing_caught_by_both_decks(drc_runs):
    job = drc_runs["DAMAGE"]
    assert not job.error, job.error
    rules_m = {r for r, _ in job.magic[1]}
    rules_k = {r for r, _, _ in job.klayout[1]}
    assert any("met1.2" in r for r in rules_m), f"Magic missed it: {sorted(rules_m)}"
    assert "m1.2" in rules_k, f"KLayout missed it: {sorted(rules_k)}"
    # the Magic error sits at the damage (the cell is placed after one 0.46 tap)
    x0, y0, x1, y1 = job.box
    assert any(b[0] <= x1 + 0.46 + 0.15 and b[2] >= x0 + 0.46 - 0.15 and
               b[1] <= y1 + 0.15 and b[3] >= y0 - 0.15
               for r, b in job.magic[1] if "met1.2" in r)


def test_unknown_cell_is_an_error():
    with pytest.raises(FsError, match="unknown cell"):
        drc.main(["no_such_cell_xyz"], 1)


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(FsError):
        drc.magic_drc(tmp_path / "absent.gds", "x")
    with pytest.raises(FsError):
        drc.klayout_drc(tmp_path / "absent.gds", "x")


def test_main_nonzero_on_damage(drc_runs, tmp_path, monkeypatch, capsys):
    """`fractionswing drc` on the damaged copy alone fails and names the rule."""
    import shutil
    from fractionswing.flows import arrays
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(drc_runs["DAMAGE"].gds.parent / "fs_damage.gds", gds / "fs_damage.gds")
    monkeypatch.setattr(arrays, "gds_dir", lambda: gds)
    monkeypatch.setattr(arrays, "cell_names", lambda: ["fs_damage"])
    assert drc.main(["fs_damage"], 2, tmp_path / "out") != 0
    out = capsys.readouterr().out
    assert "FAIL fs_damage" in out and "met1.2" in out and "m1.2" in out
