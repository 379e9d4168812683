"""CDL of each cell, netlisted by xschem from its hand-drawn schematic
xschem/<cell>.sch (`python -m fractionswing.flows.cdl [CELL...]` -> build/cdl/).

The schematic is the independent LVS reference: it is drawn by hand with the kit's
sky130_fd_pr symbols, never generated from the layout. xschem runs in batch with
`top_is_subckt` and `lvs_netlist` set, so the top is a real `.subckt` whose ports
are the schematic's pins in drawing order; that order must equal the cell's PINS
dict (the port-order contract of pex.py), or netlisting fails.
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
        if not out.is_file():
            log = (r.stdout + r.stderr).strip().splitlines()[-3:]
            raise FsError(f"xschem wrote no netlist for {sch.name}: {' | '.join(log)}")
        text = out.read_text()
    # a symbol xschem cannot find is dropped with only a comment in the netlist
    missing = re.findall(r"^\*\s*(.*IS MISSING.*)$", text, re.M)
    if missing:
        raise FsError(f"{sch.name}: symbol missing: {missing[0].strip()}")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", text, re.M | re.I):
        raise FsError(f"{sch.name}: xschem netlist has no .subckt {top}")
    return text


def check_ports(text: str, cell: str, top: str | None = None) -> None:
    have, want = subckt_ports(text, top or cell), ports(cell)
    if have != want:
        raise FsError(f"{cell}: schematic pins {' '.join(have)} are not PINS order "
                      f"{' '.join(want)}")


def write(cell: str, path=None) -> Path:
    """Netlist xschem/<cell>.sch to `path` (default build/cdl/<cell>.cdl). Needs the
    cell's module (its PINS), not its layout: a described cell not yet placed has a CDL."""
    registry.get(cell)
    text = netlist(schematic(cell), cell)
    check_ports(text, cell)
    # xschem names the schematic by absolute path; keep the view the same on any checkout
    text = text.replace(str(ROOT) + "/", "")
    return write_atomic(Path(path or BUILD / "cdl" / f"{cell}.cdl"), text)


CDL_DIR = ROOT / "cdl"          # the committed view (`fractionswing cdl`)


def main(cells: list[str], outdir=None) -> int:
    for c in (cells or arrays.resolve_cells(cells)):
        dest = Path(outdir) / f"{c}.cdl" if outdir else None
        print(f"cdl: {c} -> {write(c, dest)}", flush=True)
    return 0


if __name__ == "__main__":
    arrays.run_cli(lambda argv: main(argv))
