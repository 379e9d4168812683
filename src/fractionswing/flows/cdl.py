"""CDL of each cell, netlisted by xschem from its hand-drawn schematic
xschem/<cell>.sch (`python -m fractionswing.flows.cdl [CELL...]` -> build/cdl/).

The schematic is the independent LVS reference: it is drawn by hand with the kit's
sky130_fd_pr symbols, never generated from the layout. xschem runs in batch with
`top_is_subckt` and `lvs_netlist` set, so the top is a real `.subckt` whose ports
are the schematic's pins in drawing order; that order must equal the cell's PINS
dict (the port-order contract of pex.py), or netlisting fails. A schematic xschem
cannot read fails too: xschem exits nonzero on a truncated file, and on a file it
cannot parse at all it writes an empty .subckt, so a netlist without a device is an
error.

The committed view cdl/<cell>.cdl must be exactly what `write` writes (`stale`): no
tolerance, since netgen's 1 % on W and L would let a changed size through LVS.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from .. import BUILD, ROOT
from ..errors import FsError
from ..tech.sky130 import kit
from ..cells import registry
from . import arrays
from .pex import ports, scratch, subckt_ports, tool, write_atomic

SCH_DIR = ROOT / "xschem"
TIMEOUT = 300


def schematic(cell: str) -> Path:
    return SCH_DIR / f"{cell}.sch"


def xschemrc() -> Path:
    rc = kit() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise FsError(f"{rc} not found")
    return rc


def netlist(sch, top: str | None = None) -> str:
    """xschem's LVS netlist of the schematic file `sch` (top = its file stem)."""
    sch = Path(sch).resolve()
    top = top or sch.stem
    if not sch.is_file():
        raise FsError(f"schematic {sch} not found")
    with scratch(f"fs_xschem_{top}_") as d:
        try:
            r = subprocess.run(
                [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
                 "--tcl", "set top_is_subckt 1; set lvs_netlist 1", "-o", d, str(sch)],
                cwd=d, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FsError(f"xschem netlisting of {sch.name} timed out")
        out = Path(d) / f"{sch.stem}.spice"
        log = " | ".join((r.stdout + r.stderr).strip().splitlines()[-3:])
        if not out.is_file():
            raise FsError(f"xschem wrote no netlist for {sch.name}: {log}")
        text = out.read_text()
    # a symbol xschem cannot find is dropped with only a comment in the netlist
    missing = re.findall(r"^\*\s*(.*IS MISSING.*)$", text, re.M)
    if missing:
        raise FsError(f"{sch.name}: symbol missing: {missing[0].strip()}")
    if r.returncode != 0:
        raise FsError(f"xschem exited {r.returncode} netlisting {sch.name}"
                      + (f": {log}" if log else ""))
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", text, re.M | re.I):
        raise FsError(f"{sch.name}: xschem netlist has no .subckt {top}")
    if not re.search(r"^[A-Za-z]", text, re.M):
        raise FsError(f"{sch.name}: xschem netlist has no device (not a readable schematic)")
    return text


def check_ports(text: str, cell: str, top: str | None = None) -> None:
    have, want = subckt_ports(text, top or cell), ports(cell)
    if have != want:
        raise FsError(f"{cell}: schematic pins {' '.join(have)} are not PINS order "
                      f"{' '.join(want)}")


def view(cell: str) -> str:
    """The CDL view of `cell`: xschem's netlist of xschem/<cell>.sch, ports checked.
    Needs the cell's module (its PINS), not its layout: a described cell not yet placed
    has a CDL."""
    registry.get(cell)
    text = netlist(schematic(cell), cell)
    check_ports(text, cell)
    # xschem names the schematic by absolute path; keep the view the same on any checkout
    return text.replace(str(ROOT) + "/", "")


def write(cell: str, path=None) -> Path:
    """Write the view of `cell` to `path` (default build/cdl/<cell>.cdl)."""
    return write_atomic(Path(path or BUILD / "cdl" / f"{cell}.cdl"), view(cell))


CDL_DIR = ROOT / "cdl"          # the committed view (`fractionswing cdl`)


def stale(cell: str, path=None, fresh: str | None = None) -> list[str]:
    """[] if `path` (default cdl/<cell>.cdl) is exactly the view of `cell` (`fresh`,
    default `view(cell)`), else one line naming the first line that differs."""
    path = Path(path or CDL_DIR / f"{cell}.cdl")
    if not path.is_file():
        return [f"{path}: not found"]
    have, want = path.read_text(), view(cell) if fresh is None else fresh
    if have == want:
        return []
    a, b = have.splitlines(), want.splitlines()
    n = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    line = lambda ls: repr(ls[n]) if n < len(ls) else "(end of file)"
    return [f"{path}: line {n + 1} is {line(a)}, xschem/{cell}.sch gives {line(b)}"]


def main(cells: list[str], outdir=None) -> int:
    for c in (cells or arrays.resolve_cells(cells)):
        dest = Path(outdir) / f"{c}.cdl" if outdir else None
        print(f"cdl: {c} -> {write(c, dest)}", flush=True)
    return 0


if __name__ == "__main__":
    arrays.run_cli(lambda argv: main(argv))
