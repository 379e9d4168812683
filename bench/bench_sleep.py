"""Benchmark (issue 12): a sleep island on extracted cells. Prints the figures that
docs/design.md section "Sleep island" quotes.

    .venv/bin/python bench/bench_sleep.py [--corner LIST]     (default tt,ss,ff)

Island: ls_c2d_x1 -> dsl_buf_x1 -> dsl_buf_x1 (pair s2, 2 fF per leg), every cell on the
island supply VISL and on VREF = vref_sw's output; vref_sw (supply VAON) takes VREF_IN
from vref_gen (schematic, spice/bias.spice, on its own supply VGEN). The island's pair
s2 is read by iso_d2c_lo_x1 and iso_d2c_hi_x1 (supply VISO, VREF from the island, 5 fF
on X). All cells R+C extracted (build/pex, flows/pex.py). ngspice runs in a temporary
folder.

Two control signals, as a power controller drives them: ISO (the iso cells' SLEEP)
rises 2 ns before the island's SLEEP and falls W_ISO after the island wakes, so the
clamp covers sleep, wake-up and the invalid cycle.

  static   DC operating points, A = 0 and A = 1, awake (SLEEP = ISO = 0) and asleep
           (SLEEP = ISO = 1): island current I(VISL) + I(VISO) (what the island's load
           stages and gates draw); vref_sw's own I(VAON); the factor awake / asleep.
  clamp    transient: X of iso_lo max and X of iso_hi min over the whole ISO window
           (A toggles while asleep), and X after the release against A.
  wake     from SLEEP falling: pair s2 valid (|s2 - s2n| > 0.2 V with A's sign); VREF
           at fixed times after the wake edge.
"""
from __future__ import annotations

import re
import tempfile
import time
from pathlib import Path

from common import Parser, check_input, names, run_bench
from fractionswing import corners as K
from fractionswing.design import sim as dsim
from fractionswing.design.bias import GEN
from fractionswing.flows import sim as fsim

CELLS = ("ls_c2d_x1", "dsl_buf_x1", "vref_sw", "iso_d2c_lo_x1", "ls_d2c_x1")
HI = "iso_d2c_hi_x1"          # in the bench when built (arrays.cell_gds)
T_ISO_ON, T_SLEEP, T_WAKE, T_ISO_OFF, T_STOP = 20e-9, 22e-9, 60e-9, 70e-9, 90e-9
A_EDGES = (2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9, 30e-9, 40e-9, 52.5e-9, 75e-9, 82.5e-9)
A_FIRST = 0
WIRE_C, X_C = "2f", "5f"
VREF_AFTER = (0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 29e-9)     # VREF read after the wake edge


def vref_gen_text() -> str:
    text = (dsim.SPICE / "bias.spice").read_text()
    m = re.search(r"^\.subckt vref_gen\b.*?^\.ends", text, re.M | re.S)
    return m.group(0)


def params() -> list[str]:
    lib = dsim.render_lib(dsim.load_sizes())
    out = [l for l in lib.splitlines() if l.startswith(".param")]
    return out + [".param " + " ".join(f"{k}={v}" for k, v in GEN.items())]


def pwl_edges(edges, first, vdd, edge=50e-12):
    pts, v = [(0.0, first * vdd)], first
    for t in edges:
        pts += [(t, v * vdd), (t + edge, (1 - v) * vdd)]
        v = 1 - v
    return " ".join(f"{t:.4g} {x:.4g}" for t, x in pts)


def a_at(t):
    return (A_FIRST + sum(1 for e in A_EDGES if e < t)) % 2


def deck(corner: str, nets: dict, kind: str) -> str:
    c = K.parse(corner)
    vdd = c["vdd"]
    L = [f"* sleep island {kind} {corner}", dsim.models(c["process"]),
         f".temp {c['temp']}", ".option method=gear"] + params() + [vref_gen_text()]
    L += [f".include {p}" for p in nets.values()]
    L += [f"VGEN vgen 0 {vdd}", f"VAON vaon 0 {vdd}", f"VISL visl 0 {vdd}", f"VISO viso 0 {vdd}",
          "XG gs vgen 0 vref_gen",
          "XSW slp vs gs vaon 0 vaon 0 vref_sw",
          "XD in s0 s0n vs visl 0 visl 0 ls_c2d_x1",
          "XB1 s0 s0n s1 s1n vs visl 0 visl 0 dsl_buf_x1",
          "XB2 s1 s1n s2 s2n vs visl 0 visl 0 dsl_buf_x1",
          "XIL s2 s2n iso xl vs viso 0 viso 0 iso_d2c_lo_x1",
          # an un-isolated reader beside them (what a plain ls_d2c shows asleep)
          "XPL s2 s2n xp vs viso 0 viso 0 ls_d2c_x1"]
    if HI in nets:
        L.append(f"XIH s2 s2n iso xh vs viso 0 viso 0 {HI}")
    else:                       # keep the bench's nodes: xh = VDD (no cell)
        L.append(f"VXH xh 0 {vdd}")
    for n in ("s0", "s0n", "s1", "s1n", "s2", "s2n"):
        L.append(f"C{n} {n} 0 {WIRE_C}")
    L += [f"CXL xl 0 {X_C}", f"CXP xp 0 {X_C}"] + ([f"CXH xh 0 {X_C}"] if HI in nets else [])
    if kind == "dc":
        L += ["VIN in 0 0", "VSLP slp 0 0", "VISOC iso 0 0", ".control"]
        for a in (0, 1):
            for asleep in (0, 1):
                L += [f"alter VIN dc = {a * vdd}", f"alter VSLP dc = {asleep * vdd}",
                      f"alter VISOC dc = {asleep * vdd}", "op",
                      f'echo "@@ a={a} asleep={asleep} isl=$&i(VISL) iso=$&i(VISO) '
                      f'aon=$&i(VAON) gen=$&i(VGEN) vs=$&v(vs) s2=$&v(s2) s2n=$&v(s2n) '
                      f'xl=$&v(xl) xh=$&v(xh)"']
        L += [".endc", ".end"]
        return "\n".join(L) + "\n"
    step = lambda t0, t1: f"PWL(0 0 {t0:.4g} 0 {t0 + 50e-12:.4g} {vdd} {t1:.4g} {vdd} {t1 + 50e-12:.4g} 0)"
    L += [f"VIN in 0 PWL({pwl_edges(A_EDGES, A_FIRST, vdd)})",
          f"VSLP slp 0 {step(T_SLEEP, T_WAKE)}", f"VISOC iso 0 {step(T_ISO_ON, T_ISO_OFF)}",
          ".control", f"tran 10p {T_STOP:.4g}",
          "let d = v(s2) - v(s2n)",
          f"meas tran vs_awake find v(vs) at={T_SLEEP - 1e-9:.4g}",
          f"meas tran vs_asleep find v(vs) at={T_WAKE - 1e-9:.4g}",
          f"meas tran xl_max max v(xl) from={T_ISO_ON + 0.5e-9:.4g} to={T_ISO_OFF:.4g}",
          f"meas tran xh_min min v(xh) from={T_ISO_ON + 0.5e-9:.4g} to={T_ISO_OFF:.4g}",
          f"meas tran xp_min min v(xp) from={T_SLEEP:.4g} to={T_ISO_OFF:.4g}",
          f"meas tran xp_max max v(xp) from={T_SLEEP:.4g} to={T_ISO_OFF:.4g}",
          f"meas tran d_asleep find d at={T_WAKE - 1e-9:.4g}",
          f"meas tran s2_asleep find v(s2) at={T_WAKE - 1e-9:.4g}",
          f"meas tran s2n_asleep find v(s2n) at={T_WAKE - 1e-9:.4g}"]
    # the pair's sign after the wake edge: A is constant from its edge before T_WAKE
    sgn = 1 if a_at(T_WAKE) else -1
    L += [f"let ds = {sgn} * d",
          f"meas tran t_valid when ds=0.2 rise=1 from={T_WAKE:.4g}",
          "echo \"@@ vs_awake=$&vs_awake vs_asleep=$&vs_asleep xl_max=$&xl_max xh_min=$&xh_min "
          "xp_min=$&xp_min xp_max=$&xp_max "
          "d_asleep=$&d_asleep s2_asleep=$&s2_asleep s2n_asleep=$&s2n_asleep t_valid=$&t_valid\""]
    # VREF within 1 % of its awake value after the wake edge
    for k, dt in enumerate(VREF_AFTER):
        L += [f"meas tran vw{k} find v(vs) at={T_WAKE + dt:.4g}", f'echo "@@ dt={dt:.4g} vw=$&vw{k}"']
    # island + iso supply current 4.4 ns after the last A edge awake (17.5 ns) and asleep
    L += ["let isum = abs(i(VISL)) + abs(i(VISO))",
          f"meas tran i_edge avg isum from={T_SLEEP - 0.6e-9:.4g} to={T_SLEEP - 0.1e-9:.4g}",
          f"meas tran i_sleep avg isum from={T_WAKE - 1.5e-9:.4g} to={T_WAKE - 1e-9:.4g}",
          'echo "@@ i_edge=$&i_edge i_sleep=$&i_sleep"']
    # X after the release, at the middle of each later half-period
    for k, t in enumerate((72.5e-9, 77.5e-9, 80e-9, 85e-9, 88e-9)):
        L += [f"meas tran xl{k} find v(xl) at={t:.4g}", f"meas tran xh{k} find v(xh) at={t:.4g}",
              f'echo "@@ t={t:.4g} xl=$&xl{k} xh=$&xh{k}"']
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def run(corner: str, wd: Path) -> dict:
    corner = K.library(corner)
    from fractionswing.flows import arrays
    cells = CELLS + ((HI,) if arrays.cell_gds(HI).is_file() else ())
    nets = {c: fsim.pex_netlist(c) for c in cells}
    dc = dsim.run(deck(corner, nets, "dc"), wd, "dc")          # one session at a time
    tr = dsim.run(deck(corner, nets, "tran"), wd, "tran")
    return {"corner": corner, "vdd": K.parse(corner)["vdd"], "dc": dc, "tran": tr, "hi": HI in nets}


def report(r: dict) -> list[str]:
    vdd, out = r["vdd"], [f"## {r['corner']}"]
    ops = {(int(x["a"]), int(x["asleep"])): x for x in r["dc"]}
    for a in (0, 1):
        aw, sl = ops[(a, 0)], ops[(a, 1)]
        i_aw = abs(aw["isl"]) + abs(aw["iso"])
        i_sl = abs(sl["isl"]) + abs(sl["iso"])
        out.append(f"static A={a}: island+iso awake {i_aw * 1e6:.3f} uA, asleep {i_sl * 1e9:.3f} nA, "
                   f"factor {i_aw / i_sl:.0f}; vref_sw VAON awake {abs(aw['aon']) * 1e12:.1f} pA "
                   f"asleep {abs(sl['aon']) * 1e12:.1f} pA; VREF awake {aw['vs']:.3f} V asleep "
                   f"{sl['vs'] * 1e3:.2f} mV; pair s2 asleep {sl['s2']:.3f}/{sl['s2n']:.3f} V; "
                   f"X lo/hi asleep {sl['xl']:.3f}/{sl['xh']:.3f} V")
    t = {}
    for row in r["tran"]:
        t.update(row)
    rows = [row for row in r["tran"] if "t" in row]
    vw = [row for row in r["tran"] if "dt" in row]
    vaw = [x["vs"] for x in r["dc"] if int(x["asleep"]) == 0][0]
    out.append(f"clamp over ISO window: X lo max {t['xl_max']:.3f} V, " +
               (f"X hi min {t['xh_min']:.3f} V " if r["hi"] else f"({HI} not built) ") +
               f"(VDD {vdd}); un-isolated ls_d2c_x1 X {t['xp_min']:.3f}..{t['xp_max']:.3f} V "
               f"from SLEEP to release")
    out.append(f"transient: island+iso {t['i_edge'] * 1e6:.3f} uA 4.4 ns after an A edge (awake), "
               f"{t['i_sleep'] * 1e9:.3f} nA after 37 ns asleep: factor {t['i_edge'] / t['i_sleep']:.0f}")
    out.append(f"asleep: VREF {t['vs_asleep'] * 1e3:.2f} mV, pair s2 {t['s2_asleep']:.3f}/"
               f"{t['s2n_asleep']:.3f} V")
    tp = t["t_valid"] - T_WAKE if isinstance(t["t_valid"], float) else float("nan")
    # (a first crossing of VREF - 50 mV can be an A edge's coupling spike: VREF is
    # printed at fixed times instead)
    out.append(f"wake: VREF DC {vaw:.3f} V awake; pair s2 valid "
               f"in {tp * 1e9:.2f} ns (ISO released {(T_ISO_OFF - T_WAKE) * 1e9:.0f} ns after wake); "
               "VREF after wake: " + ", ".join(f"{x['dt'] * 1e9:g} ns {x['vw']:.3f} V" for x in vw))
    for row in rows:
        a = a_at(row["t"])
        ok_l = (row["xl"] > 0.8 * vdd) == bool(a)
        ok_h = (row["xh"] > 0.8 * vdd) == bool(a) or not r["hi"]
        out.append(f"after release t={row['t'] * 1e9:.1f} ns A={a}: X lo {row['xl']:.3f} "
                   f"X hi {row['xh']:.3f} {'ok' if ok_l and ok_h else 'WRONG'}")
    return out


def main(argv) -> int:
    ap = Parser(prog="bench_sleep.py", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt,ss,ff", help="tt, ss, ff or full names")
    a = ap.parse_args(argv)
    with check_input():
        corners = [K.library(c) for c in names(a.corner)]
    with tempfile.TemporaryDirectory(prefix="bench_sleep_") as td:
        for c in corners:
            t0 = time.monotonic()
            r = run(c, Path(td) / c)
            print("\n".join(report(r)) + f"\n({time.monotonic() - t0:.1f} s)", flush=True)
    return 0


if __name__ == "__main__":
    run_bench(main)
