"""Bias cells at schematic level: vref_gen over corners/temperatures, VREF droop with
N load stages switching together, vref_sw sleep behaviour (python -m
fractionswing.design.bias). Bench: spice/bias.sp + spice/bias.spice."""
from __future__ import annotations

import sys

from . import sim

TEMPS = (-40, 25, 125)
GEN = {"r1_l": 20, "ra_l": 300, "rb_l": 60, "cd_w": 10, "cd_l": 10}


def droop_lines(ns=(1, 16, 128)) -> str:
    out = []
    for n in ns:
        for k in range(n):
            a, b = f"a{n}_{k}", f"b{n}_{k}"
            out += [f"XD{n}_{k} in {a} {a}n vpwr 0 vpwr 0 ls_c2d_x1",
                    f"XB{n}_{k} {a} {a}n {b} {b}n g{n} vpwr 0 vpwr 0 dsl_buf_x1",
                    f"XT{n}_{k} {b} {b}n g{n} vpwr 0 vpwr 0 dsl_term"]
    return "\n".join(out)


def run(corners=sim.CORNERS, temps=TEMPS, gen=None, tag="bias"):
    g = {**GEN, **(gen or {})}
    sizes = sim.load_sizes()
    wd = sim.BUILD / tag
    cells = wd / "cells.spice"
    sim.write_atomic(cells, sim.render_lib(sizes))
    jobs = [(sim.render("bias.sp", pdklib=sim.pdk_lib(), corner=sim.check_corner(c), cells=str(cells),
                        bias=str(sim.SPICE / "bias.spice"), temps=" ".join(map(str, temps)),
                        droop=droop_lines(), twake_v=f"{sizes['vref'][c] - 0.05:.3f}", **g), wd, f"bias_{c}")
            for c in corners]
    return {c: rows for c, rows in zip(corners, sim.run_many(jobs))}


def gen_dc(corners=sim.CORNERS, temps=TEMPS, gen=None, tag="vref_gen_dc") -> dict:
    """{(corner, temp): VREF} of an unloaded vref_gen at its DC operating point."""
    g = {**GEN, **(gen or {})}
    wd = sim.BUILD / tag
    cells = wd / "cells.spice"
    sim.write_atomic(cells, sim.render_lib(sim.load_sizes()))
    jobs = []
    for c in corners:
        deck = "\n".join([
            "* vref_gen alone, DC", f".lib {sim.pdk_lib()} {sim.check_corner(c)}", f".include {cells}",
            f".include {sim.SPICE / 'bias.spice'}", ".param " + " ".join(f"{k}={v}" for k, v in g.items()),
            "VDD vpwr 0 1.8", "XG g vpwr 0 vref_gen", ".control", f"foreach t {' '.join(map(str, temps))}",
            "option temp=$t", "op", 'echo "@@ temp=$t v=$&v(g)"', "end", ".endc", ".end"])
        jobs.append((deck, wd, f"gen_{c}"))
    return {(c, r["temp"]): r["v"] for c, rows in zip(corners, sim.run_many(jobs)) for r in rows}


def main(argv=None) -> int:
    res = run()
    op = sim.load_sizes()["vref"]
    print(f"{'c':3} {'T':>5} {'VREF':>6} {'target':>6} {'N=1 dev':>8} {'N=16 dev':>9} {'N=128 dev':>10} "
          f"{'Igen uA':>7} | sleep: {'VREF':>6} {'Iload':>8} {'AI/AI_N':>11} {'A/A_N':>11} {'d2c X':>6} | wake ns")
    for c, rows in res.items():
        for r in rows:
            def dev(n):
                return max(r[f"g{n}mx"] - r[f"g{n}dc"], r[f"g{n}dc"] - r[f"g{n}mn"]) * 1e3
            print(f"{c:3} {r['temp']:5.0f} {r['g1dc']:6.3f} {op[c]:6.2f} {dev(1):6.1f}mV {dev(16):7.1f}mV "
                  f"{dev(128):8.1f}mV {-r['igen'] * 1e6:7.2f} | {r['vs_off']:6.3f} "
                  f"{-r['ild_off'] * 1e9:6.2f}nA {r['ai_off']:5.2f}/{r['ain_off']:4.2f} "
                  f"{r['r_off']:5.3f}/{r['rn_off']:5.3f} {r['so_off']:6.3f} | "
                  f"{(r['twake'] - 32e-9) * 1e9 if isinstance(r['twake'], float) else float('nan'):.2f} "
                  f"(load on: {-r['ild_on'] * 1e6:.1f} uA)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
