"""Design-rule checks of our cells with both sign-off decks of the kit.

magic_drc   Magic, style drc(full), on the flattened top cell.
klayout_drc KLayout with the kit deck sky130A_mr.drc, FEOL, BEOL and off-grid on.

`fractionswing drc` (main) checks each cell between kit tap cells and the abutment
arrays (see arrays.py), all runs in parallel, and fails on any error of either deck.
Nothing is waived: every error the decks report counts.

KLayout pays about 4 s of deck start-up per run whatever the layout's size, so run_jobs
checks every layout in ONE KLayout run (klayout_batch): the layouts side by side,
BATCH_GAP apart, in one top cell, each error given back to the layout(s) it lies in.
Magic's time grows with the layout, so Magic still runs once per layout, in parallel.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, cores
from ..errors import FsError
from ..tech.sky130 import kit_file, magicrc
from . import arrays

SCRIPTS = Path(__file__).resolve().parent / "scripts"
TIMEOUT = 3600


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise FsError(f"required tool '{name}' not found on PATH")
    return p


def _run(cmd, cwd: Path, env=None, what=""):
    try:
        r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                           timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FsError(f"{what}: timed out after {TIMEOUT} s")
    return r


def magic_drc(gds, top: str, workdir: Path | None = None):
    """Magic full DRC of `top` in `gds`, flattened. Returns (count, [(rule, box)])
    with box = (x1, y1, x2, y2) in um. count is the number of error boxes."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FsError(f"{gds} not found")
    rc = magicrc()
    with tempfile.TemporaryDirectory(prefix="fs_magic_", dir=workdir) as d:
        out = Path(d) / "drc.txt"
        env = dict(os.environ, FS_GDS=str(gds), FS_TOP=top, FS_OUT=str(out))
        r = _run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc),
                  str(SCRIPTS / "magic_drc.tcl")], Path(d), env, f"magic drc {top}")
        if not out.is_file():
            tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
            raise FsError(f"magic drc {top} gave no result: {' | '.join(tail)}")
        lines = out.read_text().splitlines()
    if not lines or lines[-1] != "END" or not lines[0].startswith("COUNT "):
        raise FsError(f"magic drc {top}: truncated result")
    total = _magic_total(lines[0][len("COUNT "):], top)
    items = []
    for ln in lines[1:-1]:
        rule, _, box = ln.partition("\t")
        try:
            xy = tuple(float(v) for v in box.split())
        except ValueError:
            xy = ()
        if len(xy) != 4 or not rule.strip() or "\t" in box:
            raise FsError(f"magic drc {top}: unparsed line '{ln}'")
        items.append((rule, xy))
    # Magic's own total must agree that there is (or is not) something wrong
    if total and not items:
        items.append((f"magic reports {total} error(s) with no box", (0, 0, 0, 0)))
    return len(items), items


def _magic_total(s: str, top: str) -> int:
    """`drc listall count total` gives a number or a list of {cell count} pairs;
    anything else is a broken run, never a zero."""
    t = s.replace("{", " ").replace("}", " ").split()
    if len(t) == 1 and t[0].isdigit():
        return int(t[0])
    if t and len(t) % 2 == 0 and all(n.isdigit() for n in t[1::2]):
        return sum(int(n) for n in t[1::2])
    raise FsError(f"magic drc {top}: unparsed error count '{s}'")


def klayout_drc(gds, top: str, workdir: Path | None = None, threads: int = 1,
                with_values: bool = False):
    """KLayout DRC with the kit deck, FEOL+BEOL+offgrid. Returns (count, items),
    items = [(rule, cell, first value text)] (with_values: a fourth member, every
    value text)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FsError(f"{gds} not found")
    deck = kit_file("libs.tech/klayout/drc/sky130A_mr.drc")
    with tempfile.TemporaryDirectory(prefix="fs_klayout_", dir=workdir) as d:
        rep = Path(d) / "drc.lyrdb"
        r = _run([_tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}",
                  "-rd", f"top_cell={top}", "-rd", f"report={rep}", "-rd", "feol=1",
                  "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
                 Path(d), None, f"klayout drc {top}")
        if r.returncode != 0 or not rep.is_file():
            tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
            raise FsError(f"klayout drc {top} failed (rc {r.returncode}): {' | '.join(tail)}")
        items = _lyrdb_items(rep, top, with_values)
    return len(items), items


def _lyrdb_items(rep: Path, top: str, with_values: bool) -> list[tuple]:
    """The items of a KLayout report database. A report that is not whole (no XML, not
    this run's top cell, no <items> section) or an item it cannot read (no category or
    cell the report declares, no value) is an error, never a clean result."""
    try:
        root = ET.parse(rep).getroot()
    except ET.ParseError as e:
        raise FsError(f"klayout drc {top}: unreadable report: {e}") from None
    found = root.find("items")
    if root.tag != "report-database" or root.findtext("top-cell") != top or found is None:
        raise FsError(f"klayout drc {top}: not a whole report of {top} (no <items> "
                      f"or another top cell)")
    rules = {c.findtext("name") for c in root.iter("category")}
    cells = set()
    for c in root.iter("cell"):
        if c.find("name") is not None:
            v = c.findtext("variant") or ""
            cells.add(c.findtext("name") + (f":{v}" if v else ""))
    items = []
    for it in found.iter("item"):
        rule, cell = (it.findtext("category") or "").strip("'"), it.findtext("cell") or ""
        vals = [v.text or "" for v in it.iter("value")]
        if rule not in rules or cell not in cells or not any(vals):
            raise FsError(f"klayout drc {top}: unparsed report item (category '{rule}', "
                          f"cell '{cell}', {len(vals)} value(s))")
        row = (rule, cell, vals[0])
        items.append(row + (vals,) if with_values else row)
    return items


# Room between the layouts of one KLayout batch: far beyond the reach of every rule of the
# deck (the widest spacing, dnwell.2, is 6.3 um), so no rule sees two layouts at once.
BATCH_GAP = 50.0


def _fingerprint(c) -> tuple:
    """A cell's own content (shapes, labels, placements by cell name), to tell two cells
    of one name apart when layouts from several files share a batch."""
    polys = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
                   for p in c.get_polygons(depth=0))
    labels = sorted((lb.layer, lb.texttype, lb.text, tuple(round(v, 4) for v in lb.origin))
                    for lb in c.labels)
    refs = sorted((r.cell.name if hasattr(r.cell, "name") else str(r.cell),
                   tuple(round(v, 4) for v in r.origin), round(r.rotation, 6),
                   r.magnification, r.x_reflection, repr(r.repetition)) for r in c.references)
    return polys, labels, refs


def batch_layout(jobs, out: Path, top: str = "fs_drc_batch"):
    """Every job's layout placed side by side in one top cell, written to `out`.
    Returns (gds, top, owners, boxes): owners {cell name: {job index}} says which layouts
    hold each cell; boxes[k] is job k's box in the top cell (um)."""
    import gdstk
    lib = gdstk.Library("fs_drc_batch", unit=1e-6, precision=1e-9)
    kept: dict[str, tuple] = {}            # name -> fingerprint of the cell kept
    owners: dict[str, set[int]] = {}
    boxes = []
    batch = gdstk.Cell(top)
    y = 0.0
    for k, job in enumerate(jobs):
        if not Path(job.gds).is_file():
            raise FsError(f"{job.gds} not found")
        src = gdstk.read_gds(str(job.gds))
        by = {c.name: c for c in src.cells}
        if job.top not in by:
            raise FsError(f"{job.gds}: no top cell {job.top}")
        t = by[job.top]
        # children before parents: a renamed child changes its parents' fingerprints
        order, seen = [], set()

        def visit(c):
            if c.name in seen:
                return
            seen.add(c.name)
            for r in c.references:
                if hasattr(r.cell, "name"):
                    visit(r.cell)
            order.append(c)
        visit(t)
        for c in order:
            fp = _fingerprint(c)
            if c.name in kept and kept[c.name] != fp:
                c.name = f"{c.name}__j{k}"   # same name, other content: its own cell
            if c.name not in kept:
                kept[c.name] = fp
                lib.add(c)
            owners.setdefault(c.name, set()).add(k)
        bb = t.bounding_box()
        if bb is None:
            raise FsError(f"{job.gds}: {job.top} is empty")
        (x0, y0), (x1, y1) = bb
        batch.add(gdstk.Reference(t, (-x0, y - y0)))
        boxes.append((0.0, y, x1 - x0, y + y1 - y0))
        y += (y1 - y0) + BATCH_GAP
    if top in kept:
        raise FsError(f"a layout already holds a cell named {top}")
    lib.add(batch)
    arrays.write_atomic(lib, out)
    return Path(out), top, owners, boxes


def _points(value: str) -> list[tuple[float, float]]:
    """The coordinates in a report value ('edge-pair: (x,y;x,y)/(x,y;x,y)', 'polygon:
    (x,y;...)', 'box: (x,y;x,y)', 'edge: ...')."""
    import re
    return [(float(a), float(b)) for a, b in
            re.findall(r"(-?\d+(?:\.\d*)?(?:e-?\d+)?),(-?\d+(?:\.\d*)?(?:e-?\d+)?)", value)]


def klayout_batch(jobs, workdir: Path | None = None, threads: int = 1) -> None:
    """KLayout DRC of every job in one run; sets each job's .klayout to (count, items) of
    the errors in its own layout. An error inside a cell counts for every layout that
    holds the cell; one in the batch's top cell goes to the layout whose box it lies
    in. An error that cannot be given to a layout fails the whole batch."""
    if not jobs:
        return
    with tempfile.TemporaryDirectory(prefix="fs_klayout_batch_", dir=workdir) as d:
        gds, top, owners, boxes = batch_layout(jobs, Path(d) / "batch.gds")
        _, items = klayout_drc(gds, top, Path(d), threads, with_values=True)
    got: list[list] = [[] for _ in jobs]
    for rule, cell, val, values in items:
        if cell == top:
            pts = [p for v in values for p in _points(v)]
            if not pts:
                raise FsError(f"klayout batch: {rule} in the top cell has no coordinates: {values}")
            hit = {k for k, (x0, y0, x1, y1) in enumerate(boxes)
                   if any(x0 - 1 <= x <= x1 + 1 and y0 - 1 <= y <= y1 + 1 for x, y in pts)}
        else:
            hit = owners.get(cell, set())
        if not hit:
            raise FsError(f"klayout batch: {rule} in {cell} lies in none of the layouts")
        for k in hit:
            got[k].append((rule, cell, val))
    for job, its in zip(jobs, got):
        job.klayout = (len(its), its)


@dataclass
class Job:
    name: str          # what is checked: a cell name or an abutment layout
    gds: Path
    top: str
    magic: tuple | None = None
    klayout: tuple | None = None
    error: str = ""
    seconds: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.error and self.magic[0] == 0 and self.klayout[0] == 0


def layouts(cells: list[str], outdir: Path) -> list[Job]:
    """Build the test layouts: each cell between taps, then the abutment arrays."""
    jobs = []
    for c in cells:
        g, t = arrays.between_taps(c, outdir / f"{c}__taps.gds")
        jobs.append(Job(c, g, t))
    for g, t in arrays.abutment(cells, outdir):
        jobs.append(Job(t, g, t))
    return jobs


def run_jobs(jobs: list[Job], workers: int, on_done=None) -> list[Job]:
    """Run Magic on every job and KLayout on all of them in one batch, up to `workers`
    tool processes at once. job.seconds: Magic's time for the job, and the batch's
    whole KLayout time (shared by all jobs)."""
    def magic(job):
        t = time.monotonic()
        try:
            job.magic = magic_drc(job.gds, job.top)
        except FsError as e:
            job.error += f"magic: {e}; "
        job.seconds["magic"] = time.monotonic() - t
        return [job]

    def klayout():
        t = time.monotonic()
        try:
            klayout_batch(jobs)
        except FsError as e:
            for j in jobs:
                j.error += f"klayout: {e}; "
        for j in jobs:
            j.seconds["klayout"] = time.monotonic() - t
        return jobs

    pending = {id(j): 2 for j in jobs}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        # the KLayout batch first: it is the longest single run
        futs = [ex.submit(klayout)] + [ex.submit(magic, j) for j in jobs]
        for f in as_completed(futs):
            for j in f.result():
                pending[id(j)] -= 1
                if pending[id(j)] == 0 and on_done:
                    on_done(j)
    return jobs


def describe(job: Job, limit: int = 20) -> list[str]:
    lines = []
    if job.error:
        lines.append(f"  error: {job.error}")
    for rule, box in (job.magic[1] if job.magic else [])[:limit]:
        lines.append(f"  magic   {rule} at ({box[0]:.3f},{box[1]:.3f})-({box[2]:.3f},{box[3]:.3f})")
    for rule, cell, val in (job.klayout[1] if job.klayout else [])[:limit]:
        lines.append(f"  klayout {rule} in {cell}: {val}")
    return lines


def main(cells: list[str], jobs: int = 0, outdir: Path | None = None) -> int:
    """outdir: where the checked layouts are written (kept); by default a folder of this
    run's own under build/drc, kept only when a layout fails (its errors point into it)."""
    from ..design.sim import run_dir
    cells = arrays.resolve_cells(cells)
    try:
        with run_dir("run", work=outdir, root=BUILD / "drc") as d:
            if _main(cells, jobs, d):
                print(f"drc: the layouts are kept in {d}", flush=True)
                raise _Failed(str(d))       # run_dir keeps a folder its error names
            return 0
    except _Failed:
        return 1


class _Failed(Exception):
    """Some layout failed; the message names the run's folder."""


def _main(cells: list[str], jobs: int, outdir: Path) -> int:
    workers = jobs or cores()
    t0 = time.monotonic()
    todo = layouts(cells, outdir)
    print(f"drc: {len(cells)} cell(s) between taps, {len(todo) - len(cells)} abutment "
          f"layout(s), {workers} job(s)", flush=True)

    def done(j: Job):
        if j.error:
            status = "FAIL"
        else:
            status = "ok  " if j.ok else "FAIL"
        m = j.magic[0] if j.magic else "?"
        k = j.klayout[0] if j.klayout else "?"
        print(f"{status} {j.name}: magic {m}, klayout {k} "
              f"(magic {j.seconds.get('magic', 0):.1f} s)", flush=True)
        if not j.ok:
            print("\n".join(describe(j)), flush=True)

    run_jobs(todo, workers, done)
    bad = [j for j in todo if not j.ok]
    print(f"drc: KLayout, one run over the {len(todo)} layouts: "
          f"{todo[0].seconds.get('klayout', 0):.1f} s", flush=True)
    print(f"drc: {len(todo) - len(bad)}/{len(todo)} layouts clean, "
          f"{time.monotonic() - t0:.1f} s" + (f"; failing: {', '.join(j.name for j in bad)}"
                                              if bad else ""), flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    arrays.run_cli(main)
