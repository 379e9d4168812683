"""Design-rule checks of our cells with both sign-off decks of the kit.

magic_drc   Magic, style drc(full), on the flattened top cell.
klayout_drc KLayout with the kit deck sky130A_mr.drc, FEOL, BEOL and off-grid on.

`fractionswing drc` (main) checks each cell between kit tap cells and the abutment
arrays (see arrays.py), all runs in parallel, and fails on any error of either deck.
Nothing is waived: every error the decks report counts.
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
from ..tech.sky130 import kit
from . import arrays

SCRIPTS = Path(__file__).resolve().parent / "scripts"
TIMEOUT = 3600


def _pdk() -> Path:
    return kit()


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
    rc = _pdk() / "libs.tech" / "magic" / "sky130A.magicrc"
    with tempfile.TemporaryDirectory(prefix="fs_magic_", dir=workdir) as d:
        out = Path(d) / "drc.txt"
        env = dict(os.environ, FS_GDS=str(gds), FS_TOP=top, FS_OUT=str(out))
        r = _run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc),
                  str(SCRIPTS / "magic_drc.tcl")], Path(d), env, f"magic drc {top}")
        if not out.is_file():
            tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
            raise FsError(f"magic drc {top} gave no result: {' | '.join(tail)}")
        lines = out.read_text().splitlines()
    if not lines or lines[-1] != "END" or not lines[0].startswith("COUNT"):
        raise FsError(f"magic drc {top}: truncated result")
    magic_total = lines[0].split(None, 1)[1].strip()
    items = []
    for ln in lines[1:-1]:
        rule, box = ln.split("\t")
        items.append((rule, tuple(float(v) for v in box.split())))
    # Magic's own total must agree that there is (or is not) something wrong
    total = _magic_total(magic_total)
    if total and not items:
        items.append((f"magic reports {total} error(s) with no box", (0, 0, 0, 0)))
    return len(items), items


def _magic_total(s: str) -> int:
    """`drc listall count total` gives a number or a list of {cell count} pairs."""
    nums = [int(t) for t in s.replace("{", " ").replace("}", " ").split()
            if t.lstrip("-").isdigit()]
    return sum(nums[1::2]) if len(nums) > 1 else (nums[0] if nums else 0)


def klayout_drc(gds, top: str, workdir: Path | None = None, threads: int = 1):
    """KLayout DRC with the kit deck, FEOL+BEOL+offgrid. Returns (count, items),
    items = [(rule, cell, first value text)]."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FsError(f"{gds} not found")
    deck = _pdk() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    with tempfile.TemporaryDirectory(prefix="fs_klayout_", dir=workdir) as d:
        rep = Path(d) / "drc.lyrdb"
        r = _run([_tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}",
                  "-rd", f"top_cell={top}", "-rd", f"report={rep}", "-rd", "feol=1",
                  "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
                 Path(d), None, f"klayout drc {top}")
        if r.returncode != 0 or not rep.is_file():
            tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
            raise FsError(f"klayout drc {top} failed (rc {r.returncode}): {' | '.join(tail)}")
        root = ET.parse(rep).getroot()
    items = []
    for it in root.iter("item"):
        vals = [v.text or "" for v in it.iter("value")]
        items.append(((it.findtext("category") or "?").strip("'"),
                      it.findtext("cell") or "", vals[0] if vals else ""))
    return len(items), items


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
    """Run Magic and KLayout on every job, up to `workers` tool processes at once."""
    def one(job, tool):
        t = time.monotonic()
        try:
            if tool == "magic":
                job.magic = magic_drc(job.gds, job.top)
            else:
                job.klayout = klayout_drc(job.gds, job.top)
        except FsError as e:
            job.error += f"{tool}: {e}; "
        job.seconds[tool] = time.monotonic() - t
        return job

    pending = {id(j): 2 for j in jobs}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        # KLayout first: it is the slower of the two
        futs = [ex.submit(one, j, tool) for tool in ("klayout", "magic") for j in jobs]
        for f in as_completed(futs):
            j = f.result()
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
    cells = arrays.resolve_cells(cells)
    workers = jobs or cores()
    outdir = Path(outdir or BUILD / "drc")
    outdir.mkdir(parents=True, exist_ok=True)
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
              f"({max(j.seconds.values()):.1f} s)", flush=True)
        if not j.ok:
            print("\n".join(describe(j)), flush=True)

    run_jobs(todo, workers, done)
    bad = [j for j in todo if not j.ok]
    print(f"drc: {len(todo) - len(bad)}/{len(todo)} layouts clean, "
          f"{time.monotonic() - t0:.1f} s" + (f"; failing: {', '.join(j.name for j in bad)}"
                                              if bad else ""), flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    arrays.run_cli(main)
