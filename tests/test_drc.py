"""Both sign-off decks find nothing in our cells beside kit taps and in the
abutment arrays, and both catch a spacing cut below the rule."""
import pytest

from conftest import flat_copy, met1_spacing_damage, write_cell
from fractionswing.errors import FsError
from fractionswing.flows import arrays, drc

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


# ---------------------------------------------------------------- the KLayout batch
# run_jobs checks every layout in one KLayout run (drc.klayout_batch) and gives each
# error back to the layout(s) it lies in.

def test_batch_gives_the_damage_to_its_layout_alone(drc_runs):
    dmg = drc_runs["DAMAGE"]
    others = [j for n, j in drc_runs.items() if n != "DAMAGE"]
    assert others and all(j.klayout == (0, []) for j in others), \
        [j.name for j in others if j.klayout != (0, [])]
    # the error is the cut's: in the damaged cell, between the square and the rail
    x0, y0, x1, y1 = dmg.box
    pts = [p for r, c, v in dmg.klayout[1] if r == "m1.2" for p in drc._points(v)]
    assert pts and all(x0 - 0.15 <= x <= x1 + 0.15 and y0 - 0.15 <= y <= y1 + 0.15 for x, y in pts), \
        (dmg.box, dmg.klayout)


def test_batch_keeps_two_cells_of_one_name_apart(tmp_path):
    """Two layouts whose cell has the same name but not the same shapes: the batch keeps
    both, and the damaged one's error goes to it alone, whichever comes first."""
    from fractionswing.flows import arrays
    jobs = []
    for name, damaged_first in (("fs_same_a", False), ("fs_same_b", True)):
        for dmg in ((True, False) if damaged_first else (False, True)):
            c = flat_copy("dsl_term", name)
            if dmg:
                met1_spacing_damage(c)
            d = tmp_path / f"{name}_{int(dmg)}"
            g = write_cell(c, d / f"{name}.gds")
            tg, tt = arrays.between_taps(name, d / f"{name}__taps.gds", gds=g)
            jobs.append(drc.Job(f"{name}_{'bad' if dmg else 'good'}", tg, tt))
    drc.klayout_batch(jobs, tmp_path)
    got = {j.name: {r for r, _, _ in j.klayout[1]} for j in jobs}
    assert got == {"fs_same_a_good": set(), "fs_same_a_bad": {"m1.2"},
                   "fs_same_b_bad": {"m1.2"}, "fs_same_b_good": set()}, got


def _fake_batch(monkeypatch, tmp_path, item):
    from fractionswing.flows import arrays
    jobs = [drc.Job(c, *arrays.between_taps(c, tmp_path / f"{c}__taps.gds"))
            for c in ("dsl_buf_x1", "dsl_term")]
    monkeypatch.setattr(drc, "klayout_drc", lambda *a, **k: (1, [item]))
    drc.klayout_batch(jobs, tmp_path)
    return jobs


def test_batch_attribution_by_cell_and_by_place(monkeypatch, tmp_path):
    jobs = _fake_batch(monkeypatch, tmp_path, ("x.1", "dsl_term__taps", "v", ["v"]))
    assert [j.klayout[0] for j in jobs] == [0, 1]
    # an error in the top cell goes to the layout under it: the second one sits higher
    y = drc.arrays.HEIGHT + drc.BATCH_GAP + 1.0
    jobs = _fake_batch(monkeypatch, tmp_path, ("x.1", "fs_drc_batch", "v", [f"box: (1,{y};2,{y + 1})"]))
    assert [j.klayout[0] for j in jobs] == [0, 1]
    jobs = _fake_batch(monkeypatch, tmp_path, ("x.1", "fs_drc_batch", "v", ["box: (1,1;2,2)"]))
    assert [j.klayout[0] for j in jobs] == [1, 0]


@pytest.mark.parametrize("item,why", [
    (("x.1", "no_such_cell", "v", ["v"]), "lies in none"),
    (("x.1", "fs_drc_batch", "v", ["no coordinates"]), "no coordinates"),
    (("x.1", "fs_drc_batch", "v", ["box: (1,-30;2,-29)"]), "lies in none")])
def test_batch_error_it_cannot_place_fails(monkeypatch, tmp_path, item, why):
    with pytest.raises(FsError, match=why):
        _fake_batch(monkeypatch, tmp_path, item)


def test_batch_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(FsError, match="not found"):
        drc.klayout_batch([drc.Job("x", tmp_path / "absent.gds", "x")], tmp_path)


# ---------------------------------------------------------------- abutment joints
# The abutment layouts put each side of every cell against each side of every cell
# (itself included) once: arrays.joint_trails.

def _all_joints(n):
    return {arrays.joint(u, v) for u in [(i, m) for i in range(n) for m in (False, True)]
            for v in [(i, m) for i in range(n) for m in (False, True)]}


@pytest.mark.parametrize("n", [1, 2, 5, 17])
def test_joint_trails_place_every_joint_once(n):
    trails = arrays.joint_trails(n)
    got = [arrays.joint(a, b) for t in trails for a, b in zip(t, t[1:])]
    assert len(got) == len(set(got)) == 2 * n * (2 * n + 1) // 2
    assert set(got) == _all_joints(n)


def test_joint_is_the_two_sides_that_meet():
    a, b = (0, False), (1, False)
    mirror = lambda u: (u[0], not u[1])                      # noqa: E731
    assert arrays.joint(a, b) == ((0, "R"), (1, "L"))
    assert arrays.joint(mirror(b), mirror(a)) == arrays.joint(a, b)    # the pair mirrored
    assert arrays.joint(b, a) == ((0, "L"), (1, "R")) != arrays.joint(a, b)
    assert arrays.joint(a, mirror(b)) == ((0, "R"), (1, "R"))
    assert arrays.joint(mirror(a), a) == ((0, "L"), (0, "L"))


def _row_joints(gds, top, names):
    """The joints of the first row of an abutment layout, read back from its GDS."""
    import math
    import gdstk
    lib = gdstk.read_gds(str(gds))
    row = next(c for c in lib.cells if c.name == f"{top}_row0")
    refs = sorted((r for r in row.references if r.origin[1] == 0), key=lambda r: r.origin[0])
    out, prev = set(), None
    for r in refs:
        name = r.cell.name
        if name == arrays.TAP:
            prev = None
            continue
        mirrored = bool(r.x_reflection) and abs(r.rotation - math.pi) < 1e-9
        node = (names.index(name), mirrored)
        if prev is not None:
            out.add(arrays.joint(prev, node))
        prev = node
    return out


def test_abutment_layouts_hold_every_joint(cells, tmp_path):
    outs = arrays.abutment(cells, tmp_path)
    got = set().union(*(_row_joints(g, t, cells) for g, t in outs))
    missing = _all_joints(len(cells)) - got
    assert not missing, [((cells[a[0]], a[1]), (cells[b[0]], b[1])) for a, b in sorted(missing)][:10]


def test_joint_check_sees_a_missing_joint(cells, tmp_path, monkeypatch):
    """Damage: trails that leave out one joint give layouts the check above rejects."""
    real = arrays.joint_trails
    monkeypatch.setattr(arrays, "joint_trails", lambda n: [t[:-1] if k == 0 else t
                                                            for k, t in enumerate(real(n))])
    outs = arrays.abutment(cells[:3], tmp_path)
    got = set().union(*(_row_joints(g, t, cells[:3]) for g, t in outs))
    assert len(_all_joints(3) - got) == 1


def test_runs_at_once_use_their_own_folders(drc_runs, tmp_path, monkeypatch, capsys):
    """`fractionswing drc` without a folder: each run writes its layouts in a folder of
    its own under build/drc; a clean run leaves nothing, a failing one keeps its folder
    and names it."""
    import re
    import shutil
    import threading
    from fractionswing import BUILD
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(drc_runs["DAMAGE"].gds.parent / "fs_damage.gds", gds / "fs_damage.gds")
    shutil.copy(arrays.cell_gds("dsl_term"), gds / "dsl_term.gds")
    monkeypatch.setattr(arrays, "gds_dir", lambda: gds)
    monkeypatch.setattr(arrays, "cell_names", lambda: ["fs_damage", "dsl_term"])
    before = set((BUILD / "drc").glob("run_*"))
    rc = {}
    ts = [threading.Thread(target=lambda c=c: rc.__setitem__(c, drc.main([c], 1)))
          for c in ("fs_damage", "dsl_term")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert rc == {"fs_damage": 1, "dsl_term": 0}, rc
    kept = set((BUILD / "drc").glob("run_*")) - before
    named = re.findall(r"^drc: the layouts are kept in (\S+)$", capsys.readouterr().out, re.M)
    try:
        assert len(kept) == 1 and [str(k) for k in kept] == named, (kept, named)
        assert (next(iter(kept)) / "fs_damage__taps.gds").is_file()
    finally:
        for k in kept:
            shutil.rmtree(k, ignore_errors=True)
