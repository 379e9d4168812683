"""Both sign-off decks find nothing in our cells beside kit taps and in the
abutment arrays; both catch a spacing or width just below the rule and pass one at it;
a tool's output cut short or garbled fails."""
import re

import pytest

from conftest import DRC_DAMAGES, first_on_path, flat_copy, spacing_damage, write_cell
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


# What each deck gave each damaged copy of tests/conftest.py's DRC_DAMAGES (run in the
# drc_runs batch): (Magic's rules, KLayout's rules).
DECKS = {
    "DAMAGE m1.2 0.135": ({"met1.2"}, {"m1.2"}),
    "DAMAGE m1.2 0.14": (set(), set()),
    "DAMAGE m1.2 0.139": (set(), {"m1.2", "m1_OFFGRID"}),
    "DAMAGE li.3 0.165": ({"li.3"}, {"li.3"}),
    "DAMAGE li.3 0.17": (set(), set()),
    "DAMAGE m1.1 0.135": ({"met1.1"}, {"m1.1"}),
    "DAMAGE m1.1 0.14": (set(), set()),
    "DAMAGE no taps": ({"nwell.4", "LU.2", "LU.3"}, set()),
    "DAMAGE LU.2 14.915": (set(), set()),
    "DAMAGE LU.2 14.92": ({"LU.2"}, set()),
    "DAMAGE LU.3 14.915": (set(), set()),
    "DAMAGE LU.3 14.92": ({"LU.3"}, set()),
}
SPACING = "DAMAGE m1.2 0.135"


def test_every_damage_has_its_verdict():
    assert set(DECKS) == set(DRC_DAMAGES)


def _magic_rule(text):
    """'Metal1 spacing < 0.14um (met1.2)' -> 'met1.2'."""
    m = re.search(r"\(([^()]+)\)$", text)
    return m[1] if m else text


@pytest.mark.parametrize("name", list(DECKS))
def test_damage_each_deck_at_the_rule(drc_runs, name):
    """Each deck's verdict on a copy with one shape just past a rule or exactly at it.
    Just past (met1 gap 0.135 um against m1.2's 0.14, li1 gap 0.165 against li.3's
    0.17, met1 width 0.135 against m1.1's 0.14) both decks flag that rule and nothing
    else: the one layer fails, the others pass. At the rule (0.14, 0.17, 0.14) both
    are clean. A met1 gap of 0.139, off the 5 nm grid: KLayout flags m1.2 and
    m1_OFFGRID; Magic's GDS reader snaps the square onto its grid ("Input off lambda
    grid ... snapped to grid"; Magic then holds it at 0.380-0.680 over a rail edge at
    0.240: a 0.14 gap) and finds nothing; the verdict, which needs both decks clean,
    fails. The other way round, the cell alone without the tap cells beside it: Magic
    flags nwell.4, LU.2 and LU.3 (no tap), KLayout's deck nothing; the verdict fails.
    Latch-up, with one tap column on the cell's left: the farthest n-diffusion (LU.2) or
    p-diffusion (LU.3) at 14.915 um from the tap contacts, the reach of the kit's Magic
    deck (its grow total, 85 nm inside the rules' 15 um), is clean; 5 nm farther Magic
    flags that rule alone. KLayout's deck has no latch-up rule: Magic alone holds it."""
    job = drc_runs[name]
    assert not job.error, job.error
    magic, klayout = DECKS[name]
    assert {_magic_rule(r) for r, _ in job.magic[1]} == magic, _report(job)
    assert {r for r, _, _ in job.klayout[1]} == klayout, _report(job)
    assert job.ok == (not magic and not klayout)


def _near(box, x, y, dx=0.0, margin=0.2):
    """(x, y) within `margin` of `box` moved right by dx (a cell placed after a tap)."""
    x0, y0, x1, y1 = box
    return x0 + dx - margin <= x <= x1 + dx + margin and y0 - margin <= y <= y1 + margin


@pytest.mark.parametrize("name", [n for n, (m, k) in DECKS.items() if m and k])
def test_damage_errors_lie_at_the_damage(drc_runs, name):
    """Every error of both decks lies at the added shape (Magic's boxes in the layout
    with the taps, the cell placed after one tap; KLayout's in the cell or that layout)."""
    job = drc_runs[name]
    assert all(_near(job.box, *xy, dx=arrays.TAP_W) for _, b in job.magic[1]
               for xy in (b[:2], b[2:])), _report(job)
    for _, cell, val in job.klayout[1]:
        assert cell in (job.cell, job.top), _report(job)
        dx = arrays.TAP_W if cell == job.top else 0.0
        assert all(_near(job.box, x, y, dx) for x, y in drc._points(val)), _report(job)


@pytest.mark.parametrize("magic,klayout,error,ok", [
    (0, 0, "", True), (1, 0, "", False), (0, 1, "", False), (1, 1, "", False),
    (0, 0, "klayout: broken; ", False)])
def test_verdict_needs_both_decks_clean(magic, klayout, error, ok):
    """One deck alone failing (or a run that broke) fails the layout."""
    item = lambda n: (n, [("x.1", None)] * n)                 # noqa: E731
    assert drc.Job("x", "x.gds", "x", item(magic), item(klayout), error).ok is ok


def test_unknown_cell_is_an_error():
    with pytest.raises(FsError, match="unknown cell"):
        drc.main(["no_such_cell_xyz"], 1)


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(FsError):
        drc.magic_drc(tmp_path / "absent.gds", "x")
    with pytest.raises(FsError):
        drc.klayout_drc(tmp_path / "absent.gds", "x")


def _damage_gds(drc_runs, tmp_path, monkeypatch, *more):
    """A gds folder holding the just-past m1.2 copy (and `more` of our cells), set as
    the library's; returns the copy's cell name."""
    import shutil
    dmg = drc_runs[SPACING]
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(dmg.gds.parent / f"{dmg.cell}.gds", gds / f"{dmg.cell}.gds")
    for c in more:
        shutil.copy(arrays.cell_gds(c), gds / f"{c}.gds")
    monkeypatch.setattr(arrays, "gds_dir", lambda: gds)
    monkeypatch.setattr(arrays, "cell_names", lambda: [dmg.cell, *more])
    return dmg.cell


def test_main_nonzero_on_damage(drc_runs, tmp_path, monkeypatch, capsys):
    """`fractionswing drc` on the damaged copy alone fails and names the rule."""
    cell = _damage_gds(drc_runs, tmp_path, monkeypatch)
    assert drc.main([cell], 2, tmp_path / "out") != 0
    out = capsys.readouterr().out
    assert f"FAIL {cell}" in out and "met1.2" in out and "m1.2" in out


# ---------------------------------------------------------------- broken tool output
# A fake tool first on PATH writes a given text where the real one writes its result
# (Magic: $FS_OUT; KLayout: its -rd report=...). Cut short, garbled or missing, it must
# give an error, never a clean count.

def _fake_tool(tmp_path, monkeypatch, name, text):
    """A fake `name` that writes `text` as its result (None: writes nothing)."""
    import sys
    b = tmp_path / "bin"
    src = b / f"{name}.result"
    first_on_path(b, name, f"""#!{sys.executable}
import os, shutil, sys
out = os.environ.get("FS_OUT") or next(a[7:] for a in sys.argv if a.startswith("report="))
if os.path.exists({str(src)!r}):
    shutil.copy({str(src)!r}, out)
""", monkeypatch)
    if text is not None:
        src.write_text(text)


MAGIC_BOX = "Metal1 spacing < 0.14um (met1.2)\t0.620 0.235 0.760 0.240"


@pytest.mark.parametrize("text,count", [(f"COUNT 2\n{MAGIC_BOX}\n{MAGIC_BOX}\nEND\n", 2),
                                        ("COUNT 0\nEND\n", 0), ("COUNT 3\nEND\n", 1)])
def test_magic_result_read(tmp_path, monkeypatch, text, count):
    """The fake's whole results read as Magic's: boxes, none, or a total with no box."""
    _fake_tool(tmp_path, monkeypatch, "magic", text)
    assert drc.magic_drc(arrays.cell_gds("dsl_term"), "dsl_term", tmp_path)[0] == count


@pytest.mark.parametrize("text,why", [
    (None, "gave no result"),
    ("", "truncated"),
    (f"COUNT 1\n{MAGIC_BOX}\n", "truncated"),                 # cut before END
    ("COUNT 0\n", "truncated"),
    (f"{MAGIC_BOX}\nEND\n", "truncated"),                      # no count line
    ("COUNT\nEND\n", "truncated"),
    ("COUNT \nEND\n", "unparsed error count"),
    ("COUNT x\nEND\n", "unparsed error count"),
    (f"COUNT 1\n{MAGIC_BOX[:-12]}\nEND\n", "unparsed line"),    # a box cut short
    (f"COUNT 1\n{MAGIC_BOX.replace(chr(9), ' ')}\nEND\n", "unparsed line"),
    (f"COUNT 1\n{MAGIC_BOX}\t1\nEND\n", "unparsed line")])
def test_magic_broken_result_fails(tmp_path, monkeypatch, text, why):
    _fake_tool(tmp_path, monkeypatch, "magic", text)
    with pytest.raises(FsError, match=why):
        drc.magic_drc(arrays.cell_gds("dsl_term"), "dsl_term", tmp_path)


LYRDB_ITEM = """<item><tags/><category>'m1.2'</category><cell>dsl_term</cell>
<visited>false</visited><multiplicity>1</multiplicity><values>
<value>edge-pair: (0.263,0.24;0.637,0.24)/(0.6,0.375;0.3,0.375)</value></values></item>"""


def _lyrdb(items=LYRDB_ITEM, top="dsl_term"):
    """A report database as the kit deck writes it (categories and cells trimmed)."""
    return f"""<?xml version="1.0" encoding="utf-8"?>
<report-database><description>SKY130 DRC runset</description><top-cell>{top}</top-cell>
<categories><category><name>m1.2</name><description>m1.2</description><categories>
</categories></category></categories>
<cells><cell><name>{top}</name><variant/><layout-name/><references/></cell></cells>
<items>{items}</items></report-database>
"""


@pytest.mark.parametrize("text,count", [(_lyrdb(), 1), (_lyrdb(LYRDB_ITEM * 2), 2),
                                        (_lyrdb(""), 0)])
def test_klayout_report_read(tmp_path, monkeypatch, text, count):
    _fake_tool(tmp_path, monkeypatch, "klayout", text)
    assert drc.klayout_drc(arrays.cell_gds("dsl_term"), "dsl_term", tmp_path)[0] == count


@pytest.mark.parametrize("text,why", [
    (None, "failed"),                                            # no report
    ("", "unreadable report"),
    (_lyrdb()[:_lyrdb().index("</items>")], "unreadable report"),   # cut short
    (_lyrdb().replace("<items>", "<itemz>").replace("</items>", "</itemz>"), "not a whole"),
    (_lyrdb(top="other"), "not a whole"),
    (_lyrdb(LYRDB_ITEM.replace("'m1.2'", "'m1.2x'")), "unparsed report item"),
    (_lyrdb(LYRDB_ITEM.replace("<category>'m1.2'</category>", "")), "unparsed report item"),
    (_lyrdb(LYRDB_ITEM.replace("<cell>dsl_term</cell>", "")), "unparsed report item"),
    (_lyrdb(LYRDB_ITEM.split("<values>")[0] + "</item>"), "unparsed report item")])
def test_klayout_broken_report_fails(tmp_path, monkeypatch, text, why):
    _fake_tool(tmp_path, monkeypatch, "klayout", text)
    with pytest.raises(FsError, match=why):
        drc.klayout_drc(arrays.cell_gds("dsl_term"), "dsl_term", tmp_path)


@pytest.mark.parametrize("magic,klayout,why", [
    ("COUNT 0\n", _lyrdb("", "fs_drc_batch"), "magic: magic drc .* truncated"),
    ("COUNT 0\nEND\n", "", "klayout: klayout drc .* unreadable report")])
def test_main_fails_on_a_broken_deck(tmp_path, monkeypatch, capsys, magic, klayout, why):
    """`fractionswing drc`: one deck's result cut short, the other's clean, fails every
    layout and says why."""
    _fake_tool(tmp_path, monkeypatch, "magic", magic)
    _fake_tool(tmp_path, monkeypatch, "klayout", klayout)
    assert drc.main(["dsl_term"], 1, tmp_path / "out") == 1
    out = capsys.readouterr().out
    fails = re.findall(r"^FAIL (\S+):", out, re.M)
    assert "dsl_term" in fails and not re.search(r"^ok ", out, re.M), out
    assert re.search(r"error: " + why, out), out


# ---------------------------------------------------------------- the KLayout batch
# run_jobs checks every layout in one KLayout run (drc.klayout_batch) and gives each
# error back to the layout(s) it lies in.

def test_batch_gives_the_damage_to_its_layout_alone(drc_runs):
    """In the one KLayout run over every cell, array and damaged copy, each copy gets
    its own rule's errors (test_damage_errors_lie_at_the_damage: where) and nothing
    else; the cells, the arrays and the copies at the rule get none."""
    assert set(DECKS) < set(drc_runs)
    for name, job in drc_runs.items():
        want = DECKS.get(name, (set(), set()))[1]
        assert {r for r, _, _ in job.klayout[1]} == want, (name, job.klayout)
        assert job.klayout[0] == len(job.klayout[1]), (name, job.klayout)


def test_batch_keeps_two_cells_of_one_name_apart(tmp_path):
    """Two layouts whose cell has the same name but not the same shapes: the batch keeps
    both, and the damaged one's error goes to it alone, whichever comes first."""
    from fractionswing.flows import arrays
    jobs = []
    for name, damaged_first in (("fs_same_a", False), ("fs_same_b", True)):
        for dmg in ((True, False) if damaged_first else (False, True)):
            c = flat_copy("dsl_term", name)
            if dmg:
                spacing_damage(c)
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
    import shutil
    import threading
    from fractionswing import BUILD
    cell = _damage_gds(drc_runs, tmp_path, monkeypatch, "dsl_term")
    before = set((BUILD / "drc").glob("run_*"))
    rc = {}
    ts = [threading.Thread(target=lambda c=c: rc.__setitem__(c, drc.main([c], 1)))
          for c in (cell, "dsl_term")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert rc == {cell: 1, "dsl_term": 0}, rc
    kept = set((BUILD / "drc").glob("run_*")) - before
    named = re.findall(r"^drc: the layouts are kept in (\S+)$", capsys.readouterr().out, re.M)
    try:
        assert len(kept) == 1 and [str(k) for k in kept] == named, (kept, named)
        assert (next(iter(kept)) / f"{cell}__taps.gds").is_file()
    finally:
        for k in kept:
            shutil.rmtree(k, ignore_errors=True)
