"""Design-choice studies behind docs/design.md (run: python -m fractionswing.design.study).

Each variant is a full VREF sweep of the buffer chain at tt/ss/ff 25 C, with one
device class or the PMOS gate hookup changed from sizes.yaml. Printed per variant and
corner: functional window, and at the corner's operating VREF (vref.yaml): stage
delay, static current per load stage (4.9 ns after the last edge), reduced high/low,
full-swing low, and the delay at equal static current (10 uA) for a fair comparison.
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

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


def run_variant(name, vrefs, corners=sim.CORNERS):
    ov, stage = VARIANTS[name]
    tag = "study/" + "".join(c if c.isalnum() else "_" for c in name)
    return name, V.sweep(corners, vrefs, (25,), overrides=ov, stage=stage, tag=tag)


def main(argv=None) -> int:
    names = (argv or sys.argv[1:]) or list(VARIANTS)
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
    sys.exit(main())
