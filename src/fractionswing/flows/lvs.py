"""Layout versus schematic (`fractionswing lvs [CELL...]`).

Per cell, in a scratch folder under build/: Magic extracts the layout
(build/gds/<cell>.gds; `ext2spice lvs`), xschem netlists the hand-drawn schematic
xschem/<cell>.sch (cdl.py), and netgen compares the two with the kit's
sky130A_setup.tcl. Netgen always exits 0, so the verdict is read from its report:

  pass  the last "Final result:" is "Circuits match uniquely.", the report
        has no property error (a wrong W or L still "matches uniquely"), and the
        schematic's .subckt lists its ports in the cell's PINS order.

Netgen pairs top-level pins by name, so a schematic whose .subckt line has two ports
swapped still matches; but the CDL view is instantiated by position, so lvs() checks
the order itself (cdl.check_ports). The layout's port order is Magic's (a GDS holds
none; the extracted views are put in PINS order by pex.reorder_ports), so only its
port names count, and netgen's pin matching checks those.

Anything else fails, and `Result.reason` says which check caught it:
  "topology"  "Netlists do not match" (devices or nets differ; netgen may then
              end on "failed pin matching", the cause is still the graph)
  "swapped"   netlists do not match, but "match locally but not globally": the same
              graph up to connections swapped between symmetric nets (e.g. a pair's
              true and complement legs exchanged), told apart by the port names
  "pins"      the graphs match but ports land on other nets ("failed pin matching")
  "property"  matched with property errors (W, L, nf, m)
  "ports"     netgen matched, but the schematic's ports are not in PINS order
              (`Result.port_errors` names the cell and both orders)
  "other"     any other final result (or none: a report cut short or empty)
A missing report, or a schematic xschem cannot netlist, is an FsError; main() writes
it as a FAIL and exits 1, as it does for any verdict but a pass.
`Result.pins` lists netgen's pin mismatches (layout pin, schematic pin it landed on)
and `Result.nets` the nets it implicates when the graphs differ (layout, schematic).
The schematic side is xschem/<cell>.sch, or a copy of it, or a netlist (a file whose
suffix is not .sch, e.g. the committed cdl/<cell>.cdl), read as it is.
Writes build/lvs/<cell>.rpt (short verdict) and build/lvs/<cell>.netgen.out (netgen's
full report), each atomically; cells run in parallel.
"""
from __future__ import annotations

import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, cores
from ..errors import FsError
from ..tech.sky130 import KIT, kit
from . import arrays, cdl, pex

TIMEOUT = 600
MATCH = "Circuits match uniquely."


@dataclass
class Result:
    cell: str
    final: str = ""                 # text after the last "Final result:"
    reason: str = "other"           # match | topology | swapped | pins | property | ports | other
    property_errors: list = field(default_factory=list)
    port_errors: list = field(default_factory=list)   # schematic port order vs PINS
    pins: list = field(default_factory=list)     # [(layout pin, schematic pin)] mismatched
    nets: list = field(default_factory=list)     # [(layout net, schematic net)] implicated
    counts: dict = field(default_factory=dict)   # {"layout": (dev, nets), "schematic": ...}
    report: str = ""                # netgen's full report
    seconds: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return self.reason == "match" and not self.port_errors


def setup_file() -> Path:
    p = kit() / "libs.tech" / "netgen" / f"{KIT}_setup.tcl"
    if not p.is_file():
        raise FsError(f"{p} not found")
    return p


def parse(report: str, cell: str) -> Result:
    """The verdict of a netgen report (see the module docstring)."""
    res = Result(cell, report=report)
    finals = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    res.final = finals[-1].strip() if finals else ""
    res.property_errors = [m.group(0).strip() for m in re.finditer(
        r"^\s*\w+ circuit1: .* circuit2: .*$", report, re.M)]
    prop = bool(res.property_errors) or bool(re.search(
        r"Property errors were found|match uniquely with property errors|had property errors",
        report))
    if prop and not res.property_errors:
        res.property_errors = ["netgen reports property errors"]
    res.pins = re.findall(r"^(\S+)\s+\|(\S+) \*\*Mismatch\*\*", report, re.M)
    res.nets = [tuple(m.group(1) if m else "" for m in
                      (re.search(r"Net: (\S+)", s) for s in ln.split("|", 1)))
                for ln in report.splitlines() if "|" in ln and ln.startswith("Net: ")]
    m = re.findall(r"Number of devices:\s*(\d+)[^|\n]*\|Number of devices:\s*(\d+)", report)
    n = re.findall(r"Number of nets:\s*(\d+)[^|\n]*\|Number of nets:\s*(\d+)", report)
    if m and n:
        res.counts = {"layout": (int(m[-1][0]), int(n[-1][0])),
                      "schematic": (int(m[-1][1]), int(n[-1][1]))}
    if res.final == MATCH and not prop:
        res.reason = "match"
    elif "Netlists do not match" in report:
        # netgen then often ends on "failed pin matching": the cause is the graph
        res.reason = "swapped" if "match locally but not globally" in report else "topology"
    elif "pin matching" in res.final:
        res.reason = "pins"
    elif prop:
        res.reason = "property"
    return res


def compare(lay: Path, sch: Path, top: str, sch_top: str | None = None) -> Result:
    """netgen LVS of subckt `top` in `lay` against `sch_top` (default top) in `sch`."""
    with pex.scratch(f"fs_netgen_{top}_") as d:
        rep = Path(d) / "lvs.out"
        try:
            r = subprocess.run(
                [pex.tool("netgen"), "-batch", "lvs", f"{Path(lay).resolve()} {top}",
                 f"{Path(sch).resolve()} {sch_top or top}", str(setup_file()), str(rep)],
                cwd=d, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FsError(f"netgen on {top} timed out after {TIMEOUT} s")
        if not rep.is_file():
            tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
            raise FsError(f"netgen wrote no report for {top}: {' | '.join(tail)}")
        return parse(rep.read_text(), top)


def port_order(text: str, cell: str, top: str | None = None) -> list[str]:
    """[] if subckt `top` (default `cell`) of netlist `text` lists its ports in the
    cell's PINS order, else one line naming the cell and both orders. A check that
    cannot run (no such subckt, unknown cell) is a failure line too."""
    try:
        cdl.check_ports(text, cell, top)
    except FsError as e:
        return [str(e)]
    return []


def lvs(cell: str, gds: Path | None = None, sch: Path | None = None,
        top: str | None = None) -> Result:
    """LVS of one cell, or of a changed copy of it: `gds` holding cell `top`, and/or
    a schematic copy or netlist `sch` (its subckt named after its file stem); the result
    is named `cell`, and the schematic's port order is checked against `cell`'s PINS."""
    top = top or cell
    t = {}
    with pex.scratch(f"fs_lvs_{top}_") as d:
        t0 = time.monotonic()
        lay = Path(d) / "layout.spice"
        lay.write_text(pex.magic_extract(gds or arrays.cell_gds(cell), top, "lvs"))
        t["extract"] = time.monotonic() - t0
        t0 = time.monotonic()
        sch = Path(sch or cdl.schematic(cell))
        schnet = Path(d) / "schematic.spice"
        if sch.suffix == ".sch":
            text = cdl.netlist(sch)
        elif sch.is_file():
            text = sch.read_text()
        else:
            raise FsError(f"schematic netlist {sch} not found")
        schnet.write_text(text)
        t["netlist"] = time.monotonic() - t0
        t0 = time.monotonic()
        res = compare(lay, schnet, top, sch.stem)
        t["netgen"] = time.monotonic() - t0
    res.cell, res.seconds = cell, t
    res.port_errors = port_order(text, cell, sch.stem)
    if res.port_errors and res.reason == "match":
        res.reason = "ports"
    return res


def short_report(r: Result) -> str:
    lines = [f"cell      {r.cell}",
             f"verdict   {'PASS' if r.ok else 'FAIL'} ({r.reason})",
             f"final     {r.final or '(no final result)'}"]
    for side in ("layout", "schematic"):
        if side in r.counts:
            lines.append(f"{side:<10}{r.counts[side][0]} devices, {r.counts[side][1]} nets")
    lines += [f"property  {p}" for p in r.property_errors]
    lines += [f"ports     {p}" for p in r.port_errors]
    lines += [f"pin       layout {a} is schematic {b}" for a, b in r.pins]
    lines += [f"net       layout {a or '-'} is schematic {b or '-'}" for a, b in r.nets]
    lines.append("seconds   " + ", ".join(f"{k} {v:.2f}" for k, v in r.seconds.items()))
    return "\n".join(lines) + "\n"


def main(cells: list[str], jobs: int = 0, outdir: Path | None = None) -> int:
    cells = arrays.resolve_cells(cells)
    for t in ("magic", "xschem", "netgen"):
        pex.tool(t)
    outdir = Path(outdir or BUILD / "lvs")
    workers = jobs or cores()
    print(f"lvs: {len(cells)} cell(s), {workers} job(s)", flush=True)
    t0 = time.monotonic()
    bad = []
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(lvs, c): c for c in cells}
        for f in as_completed(futs):
            c = futs[f]
            try:
                r = f.result()
            except FsError as e:
                bad.append(c)
                pex.write_atomic(outdir / f"{c}.rpt", f"cell      {c}\nverdict   FAIL (error)\n"
                                 f"error     {e}\n")
                print(f"FAIL {c}: {e}", flush=True)
                continue
            pex.write_atomic(outdir / f"{c}.netgen.out", r.report)
            pex.write_atomic(outdir / f"{c}.rpt", short_report(r))
            if not r.ok:
                bad.append(c)
            print(f"{'ok  ' if r.ok else 'FAIL'} {c}: {r.final or 'no final result'}"
                  + ("" if r.ok else f" [{r.reason}]")
                  + "".join(f"\n  {p}" for p in r.port_errors + r.property_errors[:10])
                  + f" ({sum(r.seconds.values()):.1f} s)", flush=True)
    print(f"lvs: {len(cells) - len(bad)}/{len(cells)} match, {time.monotonic() - t0:.1f} s"
          + (f"; failing: {', '.join(sorted(bad))}" if bad else ""), flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    arrays.run_cli(lambda argv: main(argv))
