"""Shared helpers for the circuit-design benches: sizes, SPICE rendering, ngspice runs.

Benches live in spice/ as templates ($name placeholders, string.Template); this module
fills them in, runs ngspice in batch under build/ and parses the `@@ key=value ...`
lines the benches echo.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path
from string import Template

import yaml

from ..errors import FsError
from ..tech.sky130 import models  # noqa: F401  (every deck's model lines)

ROOT = Path(__file__).resolve().parents[3]
SPICE = ROOT / "spice"
SIZES = ROOT / "src" / "fractionswing" / "cells" / "sizes.yaml"
BUILD = ROOT / "build" / "design"
CORNERS = ("tt", "ss", "ff")
VDD = 1.8
# sizes.yaml key -> SPICE parameter prefix used by spice/dsl_lib.spice
CLASSES = {"tree_n": "tree", "casc_n": "casc", "load_p": "load", "drv_n": "drv_n", "drv_p": "drv_p"}
# CVSL reference loads (comparison only, not a library device): best delay of svt/hvt 0.59 x L 0.15..0.50
CVSL_LOAD = {"model": "sky130_fd_pr__pfet_01v8", "w": 0.59, "l": 0.30}
MAX_FINGER = {"n": 0.65, "p": 0.80}  # layout limits (um)


def op_vref(corner: str) -> float:
    """VREF at a design point (process at 1.8 V, 25 C): what vref_gen delivers there."""
    from .. import corners
    return corners.vref(corners.DESIGN_POINTS[check_corner(corner)])


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise FsError(f"unknown corner '{corner}' (choose from {', '.join(CORNERS)})")
    return corner


def load_sizes(path: Path | None = None) -> dict:
    p = Path(path or SIZES)
    try:
        data = yaml.safe_load(p.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise FsError(f"cannot read sizes file {p}: {e}") from None
    for key in list(CLASSES) + ["vref_gen"]:
        if key not in data:
            raise FsError(f"sizes file {p} lacks key '{key}'")
    for key in CLASSES:
        d = data[key]
        nf = int(d.get("nf", 1))
        kind = "p" if "pfet" in d["model"] else "n"
        if d["w"] > MAX_FINGER[kind] + 1e-9:
            raise FsError(f"{key}: finger width {d['w']} um exceeds layout limit {MAX_FINGER[kind]} um")
        if not 0.15 - 1e-9 <= d["l"] <= 0.50 + 1e-9:
            raise FsError(f"{key}: L={d['l']} um outside 0.15..0.50 um")
        if nf < 1:
            raise FsError(f"{key}: nf must be >= 1")
    return data


def device_params(prefix: str, d: dict) -> list[str]:
    """Total W and diffusion geometry (xschem's sky130 formulas, 0.29 um contacted S/D)."""
    wf = float(d["w"])
    nf = int(d.get("nf", 1))
    w = wf * nf
    nd = (nf + 1) // 2   # drain strips
    ns = (nf + 2) // 2   # source strips
    return [
        f".param {prefix}_w={w:.4g} {prefix}_l={d['l']:.4g} {prefix}_nf={nf}",
        f".param {prefix}_ad={nd * wf * 0.29:.4g} {prefix}_as={ns * wf * 0.29:.4g}"
        f" {prefix}_pd={2 * nd * (wf + 0.29):.4g} {prefix}_ps={2 * ns * (wf + 0.29):.4g}",
    ]


def render_lib(sizes: dict, overrides: dict | None = None) -> str:
    """The cell library with sizes as .param lines (overrides: {sizes_key: {w,l,nf,model}})."""
    s = {k: dict(v) if isinstance(v, dict) else v for k, v in sizes.items()}
    for k, v in (overrides or {}).items():
        s[k] = {**s.get(k, {}), **v}
    lines = ["* generated from sizes.yaml"]
    for key, prefix in CLASSES.items():
        lines += device_params(prefix, s[key])
    text = (SPICE / "dsl_lib.spice").read_text()
    text = text.replace("{load_model}", s["load_p"]["model"])
    cv = {**CVSL_LOAD, **s.get("cvsl_p", {})}
    text = text.replace("{cvsl_model}", cv["model"])
    lines.append(f".param cvsl_w={cv['w']:.4g} cvsl_l={cv['l']:.4g}")
    return "\n".join(lines) + "\n" + text


def render(template: str, **kw) -> str:
    try:
        return Template((SPICE / template).read_text()).substitute(**kw)
    except KeyError as e:
        raise FsError(f"bench {template} needs parameter {e}") from None


def write_atomic(path: Path, data: str | bytes) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "wb") as f:
        f.write(data.encode() if isinstance(data, str) else data)
    os.replace(tmp, path)


@contextmanager
def run_dir(tag: str, work: Path | None = None, keep: bool = False, root: Path | None = None):
    """This run's own scratch folder, so that two runs at once never share one: `work`
    when the caller gives it (the caller's: made if missing, never removed), else a fresh
    `<root>/<tag>_XXXXXXXX` (root: build/design), removed at the end. Kept when `keep` is
    set, and when the run fails with an error that names a file in it (ngspice's deck or
    log): the folder is what that error points to."""
    if work is not None:
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
        yield work
        return
    root = Path(root or BUILD)
    root.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=root))
    try:
        yield d
    except BaseException as e:
        if not keep and str(d) not in str(e):
            shutil.rmtree(d, ignore_errors=True)
        raise
    if not keep:
        shutil.rmtree(d, ignore_errors=True)


_ROW = re.compile(r"^@@\s*(.*)$")


def parse_rows(out: str) -> list[dict]:
    rows = []
    for line in out.splitlines():
        m = _ROW.match(line.strip())
        if not m:
            continue
        row = {}
        for tok in m.group(1).split():
            k, _, v = tok.partition("=")
            try:
                row[k] = float(v)
            except ValueError:
                row[k] = v  # failed .meas leaves the vector name or text
        rows.append(row)
    return rows


def start(deck: str, workdir: Path, name: str) -> tuple[subprocess.Popen, Path]:
    if not shutil.which("ngspice"):
        raise FsError("ngspice not found on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    f = workdir / f"{name}.sp"
    write_atomic(f, deck)
    p = subprocess.Popen(["ngspice", "-b", f.name], cwd=workdir, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, env=env())
    return p, f


# ngspice 45 evaluates devices on `num_threads` OpenMP threads, 2 unless a start-up file
# says otherwise, and sets that count itself (OMP_NUM_THREADS is overridden): a session
# kept a second thread busy (vref_island's bench: 41.9 s user for 29.3 s wall; with one
# thread 25.8 s user, 26.2 s wall, the same results). Our pools run one session per core.
SPICEINIT = "* written by fractionswing (design/sim.py): one thread per ngspice session\nset num_threads=1\n"


def env() -> dict:
    """ngspice's environment: HOME is a folder whose .spiceinit holds SPICEINIT, so
    every session runs one thread (ngspice reads $HOME/.spiceinit at start)."""
    home = BUILD / "ngspice_home"
    init = home / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        write_atomic(init, SPICEINIT)
    return {**os.environ, "HOME": str(home)}


def finish(p: subprocess.Popen, f: Path) -> list[dict]:
    out, _ = p.communicate()
    write_atomic(f.with_suffix(".log"), out)
    if p.returncode != 0 or "@@" not in out:
        tail = " | ".join(l for l in out.splitlines() if "rror" in l)[:300]
        raise FsError(f"ngspice failed on {f} (rc={p.returncode}): {tail or 'no results'}")
    return parse_rows(out)


def run(deck: str, workdir: Path, name: str) -> list[dict]:
    return finish(*start(deck, workdir, name))


MAX_SESSIONS = 3     # ngspice sessions at once (the machines are shared)


def run_many(jobs: list[tuple[str, Path, str]]) -> list[list[dict]]:
    """Run several ngspice sessions concurrently (one per corner), MAX_SESSIONS at once."""
    out = []
    for k in range(0, len(jobs), MAX_SESSIONS):
        started = [start(*j) for j in jobs[k:k + MAX_SESSIONS]]
        out += [finish(*s) for s in started]
    return out
