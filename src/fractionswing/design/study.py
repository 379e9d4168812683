"""Design-choice studies behind docs/design.md (run: python -m fractionswing.design.study).

`python -m fractionswing.design.study --extracted CELL [--corner tt]` (issue 23) sizes on
the extracted cell instead: the W of one device class is scaled in a copy of the cell's
extracted netlist (build/pex) and run on `fractionswing compare`'s bench beside the cell
as drawn. An estimate: a wider device's extra wiring and diffusion are not drawn.

Otherwise each variant is a full VREF sweep of the buffer chain at tt/ss/ff 25 C, with one
device class or the PMOS gate hookup changed from sizes.yaml. Printed per variant and
corner: functional window, and at the corner's operating VREF (vref.yaml): stage
delay, static current per load stage (4.9 ns after the last edge), reduced high/low,
full-swing low, and the delay at equal static current (10 uA) for a fair comparison.
"""
from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ..errors import FsError
from . import sim, vref as V

HVT = "sky130_fd_pr__pfet_01v8_hvt"
SVT = "sky130_fd_pr__pfet_01v8"
VARIANTS = {
    "chosen (paper hookup)": ({}, "dsl_buf_x1"),
    "PMOS gates on full-swing": ({}, "dsl_buf_fx"),
    "full-swing, hvt 1x0.80": ({"load_p": {"nf": 1}}, "dsl_buf_fx"),
    "full-swing, hvt 1x0.59 L0.30": ({"load_p": {"nf": 1, "w": 0.59, "l": 0.30}}, "dsl_buf_fx"),
    "full-swing, svt 1x0.59 L0.50": ({"load_p": {"model": SVT, "nf": 1, "w": 0.59, "l": 0.50}}, "dsl_buf_fx"),
    "load pfet_01v8 2x0.80": ({"load_p": {"model": SVT}}, "dsl_buf_x1"),
    "load pfet_01v8 1x0.80": ({"load_p": {"model": SVT, "nf": 1}}, "dsl_buf_x1"),
    "load hvt 1x0.80": ({"load_p": {"nf": 1}}, "dsl_buf_x1"),
    "casc L=0.15": ({"casc_n": {"l": 0.15}}, "dsl_buf_x1"),
    "casc L=0.50": ({"casc_n": {"l": 0.50}}, "dsl_buf_x1"),
    "tree 2 fingers": ({"tree_n": {"nf": 2}}, "dsl_buf_x1"),
}


def iso_delay(rows, current):
    rs = sorted((r for r in rows if r["functional"]), key=lambda r: r["istat"])
    x = np.array([r["istat"] for r in rs])
    y = np.array([r["delay"] for r in rs])
    if len(x) < 2 or not x.min() <= current <= x.max():
        return None
    return float(np.interp(current, x, y))


# device classes of an extracted netlist: tree nfet (L < 0.2 um), cascode nfet, load pfet
EXTRACTED = {"tree x2": {"tree": 2.0}, "load x1.5": {"load": 1.5},
             "tree x2, load x1.5": {"tree": 2.0, "load": 1.5}}


def device_class(line: str) -> str:
    if "pfet" in line:
        return "load"
    m = re.search(r"\bl=([\d.]+)", line)
    if not m:
        raise FsError(f"no L in the device line: {line.strip()}")
    return "tree" if float(m.group(1)) < 0.2 else "casc"


def scaled(text: str, factors: dict, cell: str, name: str) -> str:
    """The extracted subckt `cell` renamed `name`, W (and drain/source areas) of each
    device class in `factors` multiplied by its factor."""
    bad = set(factors) - {"tree", "casc", "load"}
    if bad:
        raise FsError(f"unknown device class(es) {sorted(bad)} (tree, casc, load)")

    def one(m):
        line = m.group(0)
        k = factors.get(device_class(line), 1.0)
        for key in ("w", "ad", "as"):
            line = re.sub(rf"\b{key}=([\d.eE+-]+)", lambda v: f"{key}={float(v.group(1)) * k:.6g}", line)
        return line
    out, n = re.subn(r"^X\S*\s.*sky130_fd_pr__[np]fet\S*\s.*$", one, text, flags=re.M)
    if not n:
        raise FsError(f"{cell}: no device in its extracted netlist")
    out, n = re.subn(rf"^(\.subckt)\s+{cell}\b", rf"\1 {name}", out, flags=re.M | re.I)
    if n != 1:
        raise FsError(f"{cell}: subckt {cell} not found once in its extracted netlist")
    return re.sub(rf"^(\.ends)\s+{cell}\b", rf"\1 {name}", out, flags=re.M | re.I)


def extracted(cell: str, corner: str = "tt") -> int:
    """EXTRACTED's variants of `cell` beside the cell as drawn and its kit counterpart,
    every output's worst delay (both histories), E/op at 1 GHz and static current 5 ns
    after an edge, at 0 and 5 fF per leg."""
    from ..flows import compare as C
    from ..corners import library
    if cell not in C.COMPARE:
        raise FsError(f"no comparison for '{cell}'; compared cells: {', '.join(C.COMPARE)}")
    corner = library(corner)
    wires = [0.0, 5e-15]
    text = C.our_netlist(cell).read_text()
    with sim.run_dir("study", None) as work:
        extra = []
        for label, factors in EXTRACTED.items():
            tag = "".join(ch if ch.isalnum() else "_" for ch in label)
            path = work / f"{cell}_{tag}.spice"
            path.write_text(scaled(text, factors, cell, f"{cell}_{tag}"))
            for b in C.benches_for(cell, wires, dut_path=path, work=work):
                if b.side == "dsl":
                    b.side, b.label = label, b.label.replace("/dsl/", f"/{label}/")
                    extra.append(b)
        res = C.run([cell], [corner], wires, work=work, extra=extra, log=lambda *a, **k: None)
    for r in res[corner]:
        for o, s in r["summary"].items():
            print(f"{corner} {r['label']:34} {o:5} worst {s['worst'] * 1e12:6.1f} ps ({s['worst_edge']})"
                  f"  E/op 1 GHz {r['e_1G'] * 1e15:6.1f} fJ  static 5 ns {r['s5_max'] * 1e6:5.2f} uA",
                  flush=True)
        if r["errors"]:
            raise FsError(f"{r['label']}: {r['errors'][0]}")
    return 0


def run_variant(name, vrefs, corners=sim.CORNERS):
    ov, stage = VARIANTS[name]
    tag = "study/" + "".join(c if c.isalnum() else "_" for c in name)
    return name, V.sweep(corners, vrefs, (25,), overrides=ov, stage=stage, tag=tag)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["--extracted"]:
        if len(argv) not in (2, 4) or len(argv) == 4 and argv[2] != "--corner":
            raise FsError("usage: --extracted CELL [--corner CORNER]")
        return extracted(argv[1], *argv[3:])
    names = argv or list(VARIANTS)
    op = {c: sim.op_vref(c) for c in sim.CORNERS}
    vrefs = sorted(set(np.round(np.arange(1.0, 1.801, 0.05), 3).tolist()) | set(op.values()))
    print(f"{'variant':28} {'c':3} {'window V':11} {'VREF':>5} {'delay ps':>8} {'Istat uA':>8} "
          f"{'red_hi':>6} {'red_lo':>6} {'full_lo':>7} {'d@10uA ps':>9}")
    with ThreadPoolExecutor(2) as ex:
        for name, res in ex.map(lambda n: run_variant(n, vrefs), names):
            for c, d in res.items():
                rows = d["rows"]
                w = V.window(rows)
                r = next((r for r in rows if abs(r["vref"] - op[c]) < 1e-6), None)
                ok = r is not None and r["functional"]
                print(f"{name:28} {c:3} {('%.2f..%.2f' % w) if w else 'none':11} {op[c]:5.2f} "
                      f"{V.fmt(r['delay'] if ok else None, 1e12):>8} {V.fmt(r and r['istat'], 1e6):>8} "
                      f"{V.fmt(r and r.get('red_hi'), 1, '{:.3f}'):>6} {V.fmt(r and r.get('red_lo'), 1, '{:.3f}'):>6} "
                      f"{V.fmt(r and r.get('full_lo'), 1, '{:.3f}'):>7} {V.fmt(iso_delay(rows, 10e-6), 1e12):>9}",
                      flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FsError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
