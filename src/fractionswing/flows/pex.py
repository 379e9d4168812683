"""Parasitic extraction of our cells with Magic (`fractionswing pex [CELL...]`).

Views written, atomically, from build/gds/<cell>.gds:

  build/pex/<cell>.spice    R and C: `extresist` on every net (tolerance 10), all
                            coupling and ground caps (cthresh 0, rthresh 0)
  build/pexc/<cell>.spice   C only (no resistors), same devices and caps

PORT ORDER CONTRACT (what the simulation flow may rely on)
  Each file holds one `.subckt <cell> P1 P2 ...` whose ports are exactly the keys
  of the cell module's PINS dict, in that order (fractionswing.cells.<cell>.PINS,
  also `pex.ports(cell)`), e.g.
      dsl_buf_x1:  A A_N X X_N VREF VPWR VGND VPB VNB
      dsl_xor2_x1: A A_N B B_N X X_N VREF VPWR VGND VPB VNB
  The hand-drawn schematics (xschem/<cell>.sch) draw their pins in the same order,
  so the schematic netlist (build/cdl/<cell>.cdl) and both extracted netlists can
  be swapped for one another in a bench. Magic's own order is rewritten to this
  one; a cell whose extraction lacks a PINS port (or has an extra one) is an error,
  never a silently shorter subckt. Devices are sky130_fd_pr__nfet_01v8/pfet_01v8
  subcircuit instances (X...), as in the kit's own extracted netlists: include
  the kit's models (tech/sky130.models("tt")) before using them.

Internal nodes keep Magic's names (a_<x>_<y>#, and <net>.n<k>/<net>.t<k> for the
resistor network's sub-nodes): do not probe them by name across layout changes.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import BUILD, cores
from ..errors import FsError
from ..tech.sky130 import magicrc
from . import arrays

TIMEOUT = 600
MODES = ("lvs", "c", "rc")


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise FsError(f"required tool '{name}' not found on PATH")
    return p


def ports(cell: str) -> list[str]:
    """The port order of every netlist view of `cell`: its PINS dict order."""
    from ..cells import registry
    return list(registry.get(cell).PINS)


def scratch(prefix: str) -> tempfile.TemporaryDirectory:
    """A scratch folder under build/ (tools drop files in their working folder)."""
    base = BUILD / "scratch"
    base.mkdir(parents=True, exist_ok=True)
    return tempfile.TemporaryDirectory(prefix=prefix, dir=base)


def write_atomic(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def _script(gds: Path, top: str, mode: str, out: str) -> str:
    lines = ["crashbackups stop", "drc off", f"gds read {{{gds}}}", f"load {top}"]
    if mode == "rc":
        lines += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
                  "extresist tolerance 10", "extresist all", "ext2spice lvs",
                  "ext2spice cthresh 0", "ext2spice rthresh 0", "ext2spice extresist on"]
    else:
        lines += ["extract do local", "extract all", "ext2spice lvs"]
        if mode == "c":
            lines += ["ext2spice cthresh 0", "ext2spice rthresh 0"]
    lines += [f"ext2spice -o {out}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


_NO_ASLR = None


def no_aslr() -> list[str]:
    """`setarch -R` where the host allows it: with address randomization on, Magic's R+C
    extraction of the same GDS differs from run to run in the last digit of a few
    capacitances (dsl_and2_x1: 1.41758 / 1.41759 fF, half of 8 runs); without it, 8 of
    8 runs agree on one host (another host may still print the other digit, so the
    Liberty's currency check compares layouts, source_sha, not netlists). Hosts whose
    seccomp refuses the personality run Magic plainly."""
    global _NO_ASLR
    if _NO_ASLR is None:
        try:
            ok = subprocess.run(["setarch", "-R", "true"], capture_output=True,
                                timeout=30).returncode == 0
        except (OSError, subprocess.TimeoutExpired):
            ok = False
        _NO_ASLR = ["setarch", "-R"] if ok else []
    return list(_NO_ASLR)


_DECK = None


def deck_sha() -> str:
    """Fingerprint of the extraction itself: the R+C script, Magic's version and the
    kit's Magic set-up (magicrc, tech files)."""
    global _DECK
    if _DECK is None:
        h = hashlib.sha256(_script(Path("GDS"), "TOP", "rc", "OUT").encode())
        v = subprocess.run([tool("magic"), "--version"], capture_output=True, text=True)
        h.update(v.stdout.strip().encode())
        rc = magicrc()
        for f in [rc] + sorted(rc.parent.glob("*.tech")):
            h.update(f.name.encode() + f.read_bytes())
        _DECK = h.hexdigest()
    return _DECK


def source_sha(cell: str, gds: Path | None = None) -> str:
    """Fingerprint of what `cell`'s R+C netlist is made from: its flattened geometry
    (every polygon and label, in database units, sorted) and the extraction deck.
    The Liberty's currency check compares this, not the netlist: Magic prints the
    same layout's capacitances differently in the last digit from host to host
    (dsl_and2_x1: 1.41758 / 1.41759 fF), a layout is the same everywhere."""
    import gdstk
    g = Path(gds or arrays.cell_gds(cell))
    if not g.is_file():
        raise FsError(f"{g} not built (run `fractionswing build {cell}`)")
    lib = gdstk.read_gds(str(g))
    tops = [c for c in lib.top_level() if c.name == cell]
    if not tops:
        raise FsError(f"{g}: no cell {cell}")
    unit = lib.precision / lib.unit          # user units per database unit
    q = lambda x: round(x / unit)
    rows = [f"P {p.layer}/{p.datatype} " + " ".join(f"{q(x)},{q(y)}" for x, y in p.points)
            for p in tops[0].get_polygons()]
    rows += [f"L {l.layer}/{l.texttype} {l.text} {q(l.origin[0])},{q(l.origin[1])}"
             for l in tops[0].get_labels()]
    h = hashlib.sha256(deck_sha().encode())
    h.update("\n".join(sorted(rows)).encode())
    return h.hexdigest()[:16]


def magic_extract(gds, top: str, mode: str = "lvs") -> str:
    """Extract `top` from `gds` in a scratch folder; returns the SPICE text as Magic
    wrote it (its own port order)."""
    if mode not in MODES:
        raise FsError(f"unknown extraction mode {mode!r} (one of {', '.join(MODES)})")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FsError(f"{gds} not found (run `fractionswing cells`)")
    with scratch(f"fs_ext_{top}_") as d:
        (Path(d) / "x.tcl").write_text(_script(gds, top, mode, "out.spice"))
        try:
            r = subprocess.run(no_aslr() + [tool("magic"), "-dnull", "-noconsole", "-rcfile",
                                            str(magicrc()), "x.tcl"], cwd=d, capture_output=True,
                               text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FsError(f"magic extraction of {top} timed out after {TIMEOUT} s")
        out = Path(d) / "out.spice"
        if not out.is_file():
            tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
            raise FsError(f"magic extraction of {top} wrote nothing: {' | '.join(tail)}")
        text = out.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", text, re.M):
        raise FsError(f"magic extraction of {top}: no .subckt {top} in its netlist "
                      f"(is {top} a cell of {gds.name}?)")
    return text


def subckt_ports(text: str, top: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise FsError(f"no .subckt {top} in netlist")
    return m.group(1).replace("\n+", " ").split()


def reorder_ports(text: str, top: str, order: list[str]) -> str:
    """Rewrite the .subckt line of `top` with ports in `order` (same set required)."""
    have = subckt_ports(text, top)
    if sorted(have) != sorted(order):
        missing = [p for p in order if p not in have]
        extra = [p for p in have if p not in order]
        raise FsError(f"{top}: extracted ports differ from PINS: missing "
                      f"{' '.join(missing) or '-'}, extra {' '.join(extra) or '-'}")
    return re.sub(rf"^\.subckt\s+{re.escape(top)}\b.*(?:\n\+.*)*",
                  f".subckt {top} " + " ".join(order), text, count=1, flags=re.M | re.I)


def extract(cell: str, mode: str, out: Path, gds: Path | None = None,
            top: str | None = None) -> Path:
    """Extract one cell (or `top` of a copy in `gds`) with the PINS port order."""
    top = top or cell
    text = magic_extract(gds or arrays.cell_gds(cell), top, mode)
    return write_atomic(out, reorder_ports(text, top, ports(cell)))


def pex_one(cell: str, outdir: Path = BUILD) -> dict:
    """Both parasitic views of one cell; returns seconds per view."""
    t = {}
    for mode, sub in (("rc", "pex"), ("c", "pexc")):
        t0 = time.monotonic()
        extract(cell, mode, Path(outdir) / sub / f"{cell}.spice")
        t[sub] = time.monotonic() - t0
    return t


def summary(path: Path) -> dict:
    """Counts in an extracted netlist: devices, resistors, caps and total cap (fF)."""
    dev = res = cap = 0
    ctot = 0.0
    for ln in Path(path).read_text().splitlines():
        w = ln.split()
        if not w:
            continue
        c = w[0][0].upper()
        if c == "X" and not _is_resistor(w):
            dev += 1
        elif c == "R":
            res += 1
        elif c == "C" and len(w) >= 4:
            cap += 1
            ctot += _value(w[3])
    return {"devices": dev, "resistors": res, "caps": cap, "cap_fF": ctot}


def _is_resistor(tokens) -> bool:
    """A kit resistor subcircuit instance (sky130_fd_pr__res_*): two terminals and a
    body, a length and no W/L pair of a transistor."""
    return any(t.startswith("sky130_fd_pr__res_") for t in tokens)


def resistors(text: str) -> dict:
    """{model: total length (um)} of the kit resistors in a netlist. A resistor drawn
    as several series segments (Magic extracts each) and the schematic's single device
    of the summed length give the same total; netgen's LVS checks the topology."""
    out = {}
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0][0].upper() != "X" or not _is_resistor(w):
            continue
        model = next(t for t in w if t.startswith("sky130_fd_pr__res_"))
        kv = {k.lower(): v for k, _, v in (t.partition("=") for t in w if "=" in t)}
        if "l" not in kv:
            raise FsError(f"resistor without a length: {ln.strip()}")
        m = int(float(kv.get("mult", kv.get("m", 1))))
        out[model] = round(out.get(model, 0.0) + float(kv["l"]) * m, 4)
    return out


def check(path: Path, cell: str, want: list[tuple], want_res: dict | None = None) -> list[str]:
    """Problems of an extracted parasitic netlist: port order other than PINS,
    transistors (model, W, L) other than `want` (the schematic's, see devices()),
    no or zero parasitic capacitance. Resistors are checked by the caller (R+C
    view only)."""
    path = Path(path)
    if not path.is_file():
        return [f"{path} missing"]
    text = path.read_text()
    probs = []
    try:
        have = subckt_ports(text, cell)
        if have != ports(cell):
            probs.append(f"ports {' '.join(have)} != PINS {' '.join(ports(cell))}")
    except FsError as e:
        probs.append(str(e))
    s = summary(path)
    have = devices(text)
    if have != want:
        probs.append(f"transistors differ from the schematic: extracted "
                     f"{len(have)}, schematic {len(want)}; only extracted "
                     f"{sorted(set(have) - set(want))}, only schematic "
                     f"{sorted(set(want) - set(have))}")
    if want_res is not None and resistors(text) != want_res:
        probs.append(f"resistor lengths differ from the schematic: extracted {resistors(text)}, "
                     f"schematic {want_res}")
    if s["caps"] == 0 or s["cap_fF"] <= 0:
        probs.append("no parasitic capacitance")
    return probs


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _value(s: str) -> float:
    """A SPICE capacitance in fF."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", s)
    if not m:
        raise FsError(f"bad value {s!r} in netlist")
    return float(m.group(1)) * _SCALE.get(m.group(2).lower(), 1.0) / 1e-15


def devices(text: str) -> list[tuple]:
    """(model, w, l) of every transistor finger in a netlist, sorted; w and l in um
    (Magic: w=, l= per finger; xschem: W= total over nf=, L=)."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0][0].upper() != "X" or _is_resistor(w):
            continue                 # resistors: see resistors()
        model = next((t for t in w if t.startswith("sky130_fd_pr__")), None)
        kv = {k.lower(): v for k, _, v in (t.partition("=") for t in w if "=" in t)}
        if model is None or "w" not in kv or "l" not in kv:
            raise FsError(f"not a transistor line: {ln.strip()}")
        # a multi-finger device (xschem: W is the total over nf fingers) is drawn and
        # extracted as nf transistors of W/nf each
        nf = int(float(kv.get("nf", 1))) * int(float(kv.get("mult", kv.get("m", 1))))
        w_each = float(kv["w"]) / int(float(kv.get("nf", 1)))
        out.extend([(model, round(w_each, 4), round(float(kv["l"]), 4))] * nf)
    return sorted(out)


def main(cells: list[str], jobs: int = 0, outdir: Path | None = None) -> int:
    cells = arrays.resolve_cells(cells)
    tool("magic")
    outdir = Path(outdir or BUILD)
    workers = jobs or cores()
    print(f"pex: {len(cells)} cell(s), {workers} job(s) -> {outdir}/pex, {outdir}/pexc",
          flush=True)
    t0 = time.monotonic()
    bad = []
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(pex_one, c, outdir): c for c in cells}
        for f in as_completed(futs):
            c = futs[f]
            try:
                t = f.result()
            except FsError as e:
                bad.append(c)
                print(f"FAIL {c}: {e}", flush=True)
                continue
            s = summary(outdir / "pex" / f"{c}.spice")
            print(f"ok   {c}: {s['devices']} devices, {s['resistors']} R, {s['caps']} C "
                  f"({s['cap_fF']:.2f} fF) ({t['pex']:.1f} s R+C, {t['pexc']:.1f} s C)",
                  flush=True)
    print(f"pex: {len(cells) - len(bad)}/{len(cells)} extracted, "
          f"{time.monotonic() - t0:.1f} s", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    arrays.run_cli(lambda argv: main(argv))
