"""Bias cells at schematic level: vref_gen over corners/temperatures, VREF droop with
N load stages switching together, vref_sw sleep behaviour (python -m
fractionswing.design.bias). Bench: spice/bias.sp + spice/bias.spice."""
from __future__ import annotations

import hashlib
import re
import sys
from pathlib import Path

import yaml

from .. import corners as K
from . import sim

TEMPS = (-40, 25, 125)
GEN = dict(sim.load_sizes()["vref_gen"])


def droop_lines(ns=(1, 16, 128)) -> str:
    out = []
    for n in ns:
        for k in range(n):
            a, b = f"a{n}_{k}", f"b{n}_{k}"
            out += [f"XD{n}_{k} in {a} {a}n vpwr 0 vpwr 0 ls_c2d_x1",
                    f"XB{n}_{k} {a} {a}n {b} {b}n g{n} vpwr 0 vpwr 0 dsl_buf_x1",
                    f"XT{n}_{k} {b} {b}n g{n} vpwr 0 vpwr 0 dsl_term"]
    return "\n".join(out)


def run(corners=sim.CORNERS, temps=TEMPS, gen=None, tag="bias", work: Path | None = None):
    """Like every simulation here, in a folder of this run's own (sim.run_dir: a fresh
    build/design/<tag>_XXXXXXXX removed at the end, or the caller's `work`)."""
    g = {**GEN, **(gen or {})}
    sizes = sim.load_sizes()
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, sim.render_lib(sizes))
        jobs = [(sim.render("bias.sp", models=sim.models(sim.check_corner(c)), cells=str(cells),
                            bias=str(sim.SPICE / "bias.spice"), temps=" ".join(map(str, temps)),
                            droop=droop_lines(), twake_v=f"{sim.op_vref(c) - 0.05:.3f}", **g), wd,
                 f"bias_{c}") for c in corners]
        return {c: rows for c, rows in zip(corners, sim.run_many(jobs))}


PEX = sim.ROOT / "build" / "pex" / "vref_gen.spice"     # extracted R+C (fractionswing pex vref_gen)
JOBS = 2                                                 # ngspice sessions at once here


def run_jobs(jobs) -> list[list[dict]]:
    """Like sim.run_many, at most JOBS sessions at once."""
    out = []
    for k in range(0, len(jobs), JOBS):
        started = [sim.start(*j) for j in jobs[k:k + JOBS]]
        out += [sim.finish(*s) for s in started]
    return out


def netlist_lines(netlist="schematic", gen=None) -> list[str]:
    """The vref_gen subckt to include: "schematic" (spice/bias.spice with sizes.yaml's
    values; needs the rendered cell library for the replica's parameters) or the path
    of an extracted netlist (ports VREF VPWR VGND, as PINS)."""
    if netlist == "schematic":
        g = {**GEN, **(gen or {})}
        return [f".include {sim.SPICE / 'bias.spice'}",
                ".param " + " ".join(f"{k}={v}" for k, v in g.items())]
    p = Path(netlist)
    if not p.is_file():
        raise sim.FsError(f"no extracted vref_gen netlist {p} (run `fractionswing pex vref_gen`)")
    return [f".include {p}"]


def gen_dc(corners=sim.CORNERS, temps=TEMPS, gen=None, tag="vref_gen_dc", vdds=None,
           netlist="schematic", work: Path | None = None) -> dict:
    """{(process, temp, vdd): VREF} of an unloaded vref_gen at its DC operating point
    ((process, temp) at the nominal 1.8 V when no vdds are given). One session per
    process; `netlist` as netlist_lines()."""
    nominal = vdds is None
    vdds = (sim.VDD,) if nominal else tuple(vdds)
    for c in corners:
        if c not in K.PROCESSES:
            raise sim.FsError(f"unknown process '{c}' (choose from {', '.join(K.PROCESSES)})")
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, sim.render_lib(sim.load_sizes()))
        jobs = []
        for c in corners:
            deck = "\n".join([
                "* vref_gen alone, DC", sim.models(c), f".include {cells}",
                *netlist_lines(netlist, gen),
                f"VDD vpwr 0 {vdds[0]}", "XG g vpwr 0 vref_gen", ".control",
                f"foreach v {' '.join(map(str, vdds))}", "alter VDD dc = $v",
                f"foreach t {' '.join(map(str, temps))}",
                "option temp=$t", "op", 'echo "@@ vdd=$v temp=$t v=$&v(g)"', "end", "end", ".endc", ".end"])
            jobs.append((deck, wd, f"gen_{c}"))
        got = run_jobs(jobs)
    out = {(c, r["temp"], round(r["vdd"], 3)): r["v"] for c, rows in zip(corners, got) for r in rows}
    if nominal:
        return {(c, t): v for (c, t, _), v in out.items()}
    return out


def gen_mc(cond: str, seeds, netlist=PEX, gen=None, tag="vref_gen_mc", chunk=50,
           work: Path | None = None) -> dict:
    """{seed: VREF} of an unloaded vref_gen at condition `cond` (kit-style name) with
    the kit's mismatch models (`<process>_mm`: every device instance, resistors too,
    draws its own mismatch). Sample k is `setseed k; mc_source` (reproducible), as
    flows/margins.py draws them; `chunk` samples per ngspice session."""
    c = K.parse(cond)
    seeds = list(seeds)
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, sim.render_lib(sim.load_sizes()))
        jobs = []
        for k in range(0, len(seeds), chunk):
            part = seeds[k:k + chunk]
            deck = "\n".join([
                f"* vref_gen alone, DC, mismatch at {cond}", sim.models(f"{c['process']}_mm"),
                f".include {cells}", *netlist_lines(netlist, gen),
                f"VDD vpwr 0 {c['vdd']}", "XG g vpwr 0 vref_gen", f".option temp={c['temp']}",
                ".control", f"foreach s {' '.join(map(str, part))}", "setseed $s", "mc_source",
                f"option temp={c['temp']}", "op", 'echo "@@ seed=$s v=$&v(g)"', "end", ".endc", ".end"])
            jobs.append((deck, wd, f"mc_{cond}_{k // chunk}"))
        got = run_jobs(jobs)
    out = {}
    for rows in got:
        for r in rows:
            out[int(r["seed"])] = r["v"]
    missing = [s for s in seeds if s not in out]
    if missing:
        raise sim.FsError(f"Monte Carlo at {cond}: no result for seed(s) {missing[:5]}")
    return out


LAYOUT_SOURCES = ("cells/vref_gen.py", "tech/passives.py", "tech/template.py", "cells/canvas.py")


def fingerprint(gen=None, netlist="extracted") -> str:
    """What vref.yaml's values depend on: the generator's netlist, its sizes and the
    cascode replica's sizes (rendered into the cell library), and for the extracted
    cell the sources that draw it."""
    g = {**GEN, **(gen or {})}
    m = re.search(r"^\.subckt vref_gen\b.*?^\.ends", (sim.SPICE / "bias.spice").read_text(), re.M | re.S)
    if not m:
        raise sim.FsError("spice/bias.spice has no vref_gen subckt")
    text = m.group(0) + repr(sorted(g.items())) + repr(sorted(sim.load_sizes()["casc_n"].items()))
    if netlist == "extracted":
        pkg = Path(__file__).resolve().parents[1]
        text += "".join((pkg / f).read_text() for f in LAYOUT_SOURCES)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def resolve(netlist: str):
    """"schematic" stays; "extracted" becomes build/pex/vref_gen.spice (extracted again
    when missing or older than the GDS)."""
    if netlist == "extracted":
        from ..flows import sim as fsim
        return fsim.pex_netlist("vref_gen")
    if netlist != "schematic":
        raise sim.FsError(f"unknown vref_gen netlist '{netlist}' (schematic or extracted)")
    return netlist


def vref_table(names=None, gen=None, tag="vref_table", netlist="schematic",
               work: Path | None = None) -> dict:
    """{condition: VREF} for every condition of corners.conditions() (or `names`)."""
    names = list(names or K.conditions())
    conds = {n: K.parse(n) for n in names}
    procs = sorted({c["process"] for c in conds.values()}, key=K.PROCESSES.index)
    temps = sorted({c["temp"] for c in conds.values()})
    vdds = sorted({c["vdd"] for c in conds.values()})
    got = gen_dc(procs, temps, gen=gen, tag=tag, vdds=vdds, netlist=resolve(netlist), work=work)
    return {n: round(got[(c["process"], c["temp"], round(c["vdd"], 3))], 4) for n, c in conds.items()}


def write_table(path: Path = K.TABLE, netlist="extracted", work: Path | None = None) -> dict:
    """The table at `path` (the run's result); the simulation in its own folder (vref_table)."""
    table = vref_table(netlist=netlist, work=work)
    text = ("# VREF (V) that vref_gen delivers, unloaded, at DC, at each corner's process, VDD and\n"
            "# temperature (netlist: the extracted cell, build/pex/vref_gen.spice, or the\n"
            "# schematic). Written by `fractionswing vref --gen`; corners.py reads it; tests\n"
            "# re-simulate it. Do not edit by hand.\n"
            + yaml.safe_dump({"generator": {"params": GEN, "netlist": netlist,
                                            "fingerprint": fingerprint(netlist=netlist)},
                              "vref": table}, sort_keys=False))
    sim.write_atomic(Path(path), text)
    return table


def idle(names=None, tag="idle", work: Path | None = None) -> dict:
    """{corner: W} DC power of ONE idle load stage (schematic level) at each sign-off
    corner, at that corner's VDD, temperature and VREF (vref.yaml): VDD * I(VPWR) +
    VREF * I(VREF) of a dsl_buf_x1 driven by ls_c2d_x1 into a dsl_term, mean of both
    input states. The design's own figure for what a receiver leaks."""
    names = list(names or K.CORNERS)
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, sim.render_lib(sim.load_sizes()))
        jobs = []
        for n in names:
            c = K.parse(n)
            vdd, vr = c["vdd"], K.vref(n)
            deck = "\n".join([
                f"* one idle load stage at {n}", sim.models(c["process"]), f".include {cells}",
                f".option temp={c['temp']}",
                f"VDD vpwr 0 {vdd}", f"Vmon vmon 0 {vdd}", f"VREF vref 0 {vr}", f"Vrm vrm 0 {vr}",
                "VIN in 0 0",
                "XD in a an vpwr 0 vpwr 0 ls_c2d_x1",
                "XB a an b bn vrm vmon 0 vmon 0 dsl_buf_x1",
                "XT b bn vref vpwr 0 vpwr 0 dsl_term",
                ".control", f"foreach v 0 {vdd}", "alter VIN dc = $v", "op",
                'echo "@@ vin=$v ip=$&i(Vmon) ir=$&i(Vrm)"', "end", ".endc", ".end"])
            jobs.append((deck, wd, f"idle_{n}"))
        got = sim.run_many(jobs)
    out = {}
    for n, rows in zip(names, got):
        c = K.parse(n)
        p = [-(r["ip"] * c["vdd"] + r["ir"] * K.vref(n)) for r in rows]
        out[n] = sum(p) / len(p)
    return out


def main(argv=None) -> int:
    res = run()
    op = {c: sim.op_vref(c) for c in res}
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
