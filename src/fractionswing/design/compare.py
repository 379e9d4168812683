"""First comparison at schematic level: DSL vs CVSL vs kit (sky130_fd_sc_hd) XOR2, XOR3
and full adder (python -m fractionswing.design.compare [corner]).

Each device under test (DUT) has its own supply source; input A toggles, the other
inputs are static (XOR: B=C=0, so X = A; FA: B=1, C=0, so CO = A, S = !A). Every DUT
output drives one like-cell input plus a 5 fF wire (per rail for differential pairs):
XOR2/XOR3 -> the A input of the same cell, FA S -> A of an FA, CO -> C of an FA.
Accounting: a DSL cell's supply feeds its load stages, which charge its INPUT pairs
(its tree sinks current from the next cell's loads); a CMOS/CVSL cell's supply charges
its OUTPUT. In a chain of like cells each scheme counts every net once.
Kit cells are the kit's SPICE netlists, read at run time (never copied into the repo),
with the same diffusion geometry (ad/as/pd/ps) our own devices get.

Delay: input 50 % (CMOS) or differential crossing (DSL, CVSL) to the output's.
Energy/op: supply energy over whole periods at a toggle rate of f (one output
transition per op) divided by the number of ops: E(100 MHz) and E(1 GHz) both
measured. Static: supply current 9.9 ns after an edge at 100 MHz (what a DSL cell
draws between transitions; DC is lower, see docs/design.md).
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from ..errors import FsError
from . import sim

KIT_CELLS = ("buf_1", "xor2_1", "xor3_1", "fa_1")
CW = "5f"


def kit_netlist() -> str:
    p = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not p.is_file():
        raise FsError(f"kit netlist not found: {p}")
    text = p.read_text()
    out = []
    for c in KIT_CELLS:
        m = re.search(rf"^\.subckt sky130_fd_sc_hd__{c} .*?^\.ends", text, re.M | re.S)
        if not m:
            raise FsError(f"kit cell {c} not in {p}")
        for line in m.group(0).splitlines():
            w = re.search(r"\bw=([0-9.e+]+)u", line)
            if line.startswith("X") and w:
                wu = float(w.group(1)) * 1e-6
                line += f" ad={wu * 0.29:.4g} as={wu * 0.29:.4g} pd={2 * (wu + 0.29):.4g} ps={2 * (wu + 0.29):.4g}"
            out.append(line)
    return "\n".join(out) + "\n"


def c2d(name, inp, out, sup):
    return f"X{name} {inp} {out} {out}n {sup} 0 {sup} 0 ls_c2d_x1"


def netlist() -> tuple[str, dict]:
    """Circuit lines and {family: (supply source, in+, in-, out+, out-, kind)}."""
    L, meas = [], {}
    # --- DSL: in -> c2d -> dsl_buf -> DUT
    L += [c2d("dp0", "in", "dp", "vpwr"), "XDPB dp dpn da dan vref vpwr 0 vpwr 0 dsl_buf_x1",
          ]
    for n in ("dl2", "dl3", "dl3b", "dlf", "dhf", "ld2", "ld3a", "ld3b", "lfs", "lfs2", "lfc", "lfc2"):
        L.append(c2d(n, "hi" if n == "dhf" else "lo", n, "vpwr"))
    L += ["VD2 vd2 0 1.8", "XDUT2 da dan dl2 dl2n x2 x2n vref vd2 0 vd2 0 dsl_xor2_x1",
          "XL2 x2 x2n ld2 ld2n y2 y2n vref vpwr 0 vpwr 0 dsl_xor2_x1", "XT2 y2 y2n vref vpwr 0 vpwr 0 dsl_term",
          "VD3 vd3 0 1.8", "XDUT3 da dan dl3 dl3n dl3b dl3bn x3 x3n vref vd3 0 vd3 0 dsl_xor3",
          "XL3 x3 x3n ld3a ld3an ld3b ld3bn y3 y3n vref vpwr 0 vpwr 0 dsl_xor3", "XT3 y3 y3n vref vpwr 0 vpwr 0 dsl_term",
          "VDF vdf 0 1.8", "XDUTF da dan dhf dhfn dlf dlfn s s_n co co_n vref vdf 0 vdf 0 dsl_fa",
          "XLS s s_n lfs lfsn lfs2 lfs2n ys ysn yc ycn vref vpwr 0 vpwr 0 dsl_fa",
          "XLC lfc lfcn lfc2 lfc2n co co_n zs zsn zc zcn vref vpwr 0 vpwr 0 dsl_fa",
          "XT4 ys ysn vref vpwr 0 vpwr 0 dsl_term", "XT5 yc ycn vref vpwr 0 vpwr 0 dsl_term",
          "XT6 zs zsn vref vpwr 0 vpwr 0 dsl_term", "XT7 zc zcn vref vpwr 0 vpwr 0 dsl_term"]
    for n in ("x2", "x3", "s", "co"):
        L += [f"Cw{n} {n} 0 {CW}", f"Cw{n}n {n}_n 0 {CW}" if n in ("s", "co") else f"Cw{n}n {n}n 0 {CW}"]
    meas["dsl_xor2"] = ("VD2", "da", "dan", "x2", "x2n", "diff")
    meas["dsl_xor3"] = ("VD3", "da", "dan", "x3", "x3n", "diff")
    meas["dsl_fa_sum"] = ("VDF", "da", "dan", "s_n", "s", "diff")     # S = !A here
    meas["dsl_fa_carry"] = ("VDF", "da", "dan", "co", "co_n", "diff")
    # --- CVSL: in -> two CMOS inverters give the full-swing pair
    L += ["XIC1 ca_n in vpwr vpwr sky130_fd_pr__pfet_01v8 w={drv_p_w} l=0.15", "XIC2 ca_n in 0 0 sky130_fd_pr__nfet_01v8 w={drv_n_w} l=0.15",
          "XIC3 ca ca_n vpwr vpwr sky130_fd_pr__pfet_01v8 w={drv_p_w} l=0.15", "XIC4 ca ca_n 0 0 sky130_fd_pr__nfet_01v8 w={drv_n_w} l=0.15",
          "VC2 vc2 0 1.8", "XCUT2 ca ca_n lo hi c2 c2n vc2 0 vc2 0 cvsl_xor2",
          "XCL2 c2 c2n lo hi e2 e2n vpwr 0 vpwr 0 cvsl_xor2",
          "VC3 vc3 0 1.8", "XCUT3 ca ca_n lo hi lo hi c3 c3n vc3 0 vc3 0 cvsl_xor3",
          "XCL3 c3 c3n lo hi lo hi e3 e3n vpwr 0 vpwr 0 cvsl_xor3",
          "VCF vcf 0 1.8", "XCUTF ca ca_n hi lo lo hi cs cs_n cc cc_n vcf 0 vcf 0 cvsl_fa",
          "XCLS cs cs_n hi lo lo hi fs1 fs1n fc1 fc1n vpwr 0 vpwr 0 cvsl_fa",
          "XCLC hi lo lo hi cc cc_n fs2 fs2n fc2 fc2n vpwr 0 vpwr 0 cvsl_fa"]
    for n in ("c2", "c2n", "c3", "c3n", "cs", "cs_n", "cc", "cc_n"):
        L.append(f"Cw_{n} {n} 0 {CW}")
    meas["cvsl_xor2"] = ("VC2", "ca", "ca_n", "c2", "c2n", "diff")
    meas["cvsl_xor3"] = ("VC3", "ca", "ca_n", "c3", "c3n", "diff")
    meas["cvsl_fa_sum"] = ("VCF", "ca", "ca_n", "cs_n", "cs", "diff")
    meas["cvsl_fa_carry"] = ("VCF", "ca", "ca_n", "cc", "cc_n", "diff")
    # --- kit: in -> buf_1 -> DUT
    K = "sky130_fd_sc_hd__"
    L += [f"XKB in 0 0 vpwr vpwr ka {K}buf_1",
          f"VK2 vk2 0 1.8", f"XKUT2 ka lo 0 0 vk2 vk2 k2 {K}xor2_1", f"XKL2 k2 lo 0 0 vpwr vpwr kk2 {K}xor2_1",
          f"VK3 vk3 0 1.8", f"XKUT3 ka lo lo 0 0 vk3 vk3 k3 {K}xor3_1", f"XKL3 k3 lo lo 0 0 vpwr vpwr kk3 {K}xor3_1",
          f"VKF vkf 0 1.8", f"XKUTF ka hi lo 0 0 vkf vkf kc ks {K}fa_1",
          f"XKLS ks hi lo 0 0 vpwr vpwr kc1 ks1 {K}fa_1", f"XKLC hi lo kc 0 0 vpwr vpwr kc2 ks2 {K}fa_1",
          f"Cwk2 k2 0 {CW}", f"Cwk3 k3 0 {CW}", f"Cwks ks 0 {CW}", f"Cwkc kc 0 {CW}"]
    meas["kit_xor2_1"] = ("VK2", "ka", None, "k2", None, "se")
    meas["kit_xor3_1"] = ("VK3", "ka", None, "k3", None, "se")
    meas["kit_fa_1_sum"] = ("VKF", "ka", None, "ks", None, "se_inv")
    meas["kit_fa_1_carry"] = ("VKF", "ka", None, "kc", None, "se")
    return "\n".join(L), meas


def control(meas: dict) -> str:
    C = []
    for tag, half, nper in (("f100", 10, 4), ("f1g", 1, 10)):
        C.append(f"alter @VIN[pulse] = [ 0 1.8 {half}n 30p 30p {half - 0.03:.3f}n {2 * half}n ]")
        C.append(f"tran {2 if half == 1 else 5}p {(nper + 1) * half}n")
        # edges at k*half; the window [1.5, nper-0.5]*half holds nper-2 ops (2 at 100 MHz, 8 at 1 GHz)
        t0, t1 = 1.5 * half, (nper - 0.5) * half
        for name, (src, ip, im, op, om, kind) in meas.items():
            b = re.sub(r"[^a-z0-9]", "", name)
            if tag == "f100":
                if kind == "diff":
                    C += [f"let {b}_i = v({ip})-v({im})", f"let {b}_o = v({op})-v({om})"]
                    thr = "0"
                else:
                    C += [f"let {b}_i = v({ip})", f"let {b}_o = " + (f"1.8-v({op})" if kind == "se_inv" else f"v({op})")]
                    thr = "0.9"
                C += [f"meas tran {b}ti1 when {b}_i={thr} rise=2", f"meas tran {b}to1 when {b}_o={thr} rise=2",
                      f"meas tran {b}ti2 when {b}_i={thr} fall=2", f"meas tran {b}to2 when {b}_o={thr} fall=2",
                      f"meas tran {b}st find i({src}) at={3 * half - 0.1}n"]
            C.append(f"meas tran {b}{tag} integ i({src}) from={t0}n to={t1}n")
        C.append(f"echo \"@@ kind={tag} " + " ".join(
            f"{re.sub(r'[^a-z0-9]', '', n)}={'$&' + re.sub(r'[^a-z0-9]', '', n) + tag}" for n in meas) + "\"")
        if tag == "f100":
            C.append("echo \"@@ kind=delay " + " ".join(
                f"{b}_tr=$&{b}to1 {b}_ir=$&{b}ti1 {b}_tf=$&{b}to2 {b}_if=$&{b}ti2 {b}_st=$&{b}st"
                for b in (re.sub(r"[^a-z0-9]", "", n) for n in meas)) + "\"")
    return "\n".join(C)


def run(corner="tt", temp=25, tag="compare", cvsl=None):
    sizes = sim.load_sizes()
    wd = sim.BUILD / tag
    cells = wd / "cells.spice"
    kit = wd / "kit_ref.spice"
    sim.write_atomic(cells, sim.render_lib(sizes, {"cvsl_p": cvsl} if cvsl else None))
    sim.write_atomic(kit, kit_netlist())
    body, meas = netlist()
    deck = sim.render("compare.sp", pdklib=sim.pdk_lib(), corner=sim.check_corner(corner), cells=str(cells),
                      kit=str(kit), vref=f"{sim.op_vref(corner):.4g}", temp=str(temp), body=body,
                      control=control(meas))
    rows = sim.run(deck, wd, f"compare_{corner}")
    d = {r["kind"]: r for r in rows}
    res = {}
    for name in meas:
        b = re.sub(r"[^a-z0-9]", "", name)
        g = d["delay"]
        try:
            tr = g[f"{b}_tr"] - g[f"{b}_ir"]
            tf = g[f"{b}_tf"] - g[f"{b}_if"]
        except TypeError:
            tr = tf = float("nan")
        e100 = -d["f100"][b] * sim.VDD / 2      # 2 ops in the window
        e1g = -d["f1g"][b] * sim.VDD / 8        # 8 ops in the window
        res[name] = {"tr": tr, "tf": tf, "istat": -g[f"{b}_st"], "e100": e100, "e1g": e1g}
    return res


def plot(res, path, corner):
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = list(res)
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    col = ["C0" if n.startswith("dsl") else "C1" if n.startswith("cvsl") else "C2" for n in names]
    ax[0].barh(names, [max(r["tr"], r["tf"]) * 1e12 for r in res.values()], color=col)
    ax[0].set(xlabel="worst-edge delay (ps)", title=f"delay, {corner} 25 C")
    ax[1].barh(names, [r["e100"] * 1e15 for r in res.values()], color=col)
    ax[1].set(xlabel="fJ/op", title="energy/op at 100 MHz")
    ax[2].barh(names, [r["e1g"] * 1e15 for r in res.values()], color=col)
    ax[2].set(xlabel="fJ/op", title="energy/op at 1 GHz")
    for a in ax[1:]:
        a.set_yticklabels([])
    for a in ax:
        a.invert_yaxis()
        a.grid(True, axis="x", alpha=0.3)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=70)
    plt.close(fig)
    sim.write_atomic(path, buf.getvalue())


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    corner = argv[0] if argv else "tt"
    if len(argv) > 2 or (len(argv) == 2 and not argv[1].endswith(".png")):
        raise FsError("usage: python -m fractionswing.design.compare [tt|ss|ff] [plot.png]")
    res = run(corner)
    if len(argv) == 2:
        plot(res, Path(argv[1]), corner)
    print(f"corner {corner} 25 C, each output drives one like-cell input + {CW} wire (per rail)")
    print(f"{'cell':16} {'t_rise ps':>9} {'t_fall ps':>9} {'I_static uA':>11} {'E/op 100MHz fJ':>14} {'E/op 1GHz fJ':>12}")
    for n, r in res.items():
        print(f"{n:16} {r['tr'] * 1e12:9.1f} {r['tf'] * 1e12:9.1f} {r['istat'] * 1e6:11.3f} "
              f"{r['e100'] * 1e15:14.1f} {r['e1g'] * 1e15:12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
