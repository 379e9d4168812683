"""Reduced-swing levels of every cell family over tt/ss/ff and -40/25/125 C at 1.8 V and
at the sign-off corners (their own VDD and temperature), checked for logic, written to
src/fractionswing/design/swing.yaml (python -m fractionswing.design.swing). Bench:
spice/cells.sp, one ngspice session per condition, VREF = what vref_gen delivers there
(corners.py, vref.yaml)."""
from __future__ import annotations
import math
import re

import sys
from pathlib import Path

import yaml

from .. import corners as K
from ..errors import FsError
from . import sim

TEMPS = (-40, 25, 125)
TIMES = (0.0, 5.4, 10.4, 15.4, 20.4, 25.4, 30.4)          # ns; 0 = DC operating point
STATES = ((0, 0), (1, 0), (0, 0), (1, 1), (0, 1), (1, 0), (0, 0))  # (in1, in2) at TIMES
NODES = ("a", "a_n", "b", "b_n", "c", "c_n", "x", "x_n", "t", "t_n", "out")
# bench pair -> logic value from (in1, in2)
LOGIC = {"a": lambda p, q: p, "b": lambda p, q: p, "c": lambda p, q: q,
         "x": lambda p, q: p ^ q, "t": lambda p, q: p}
# cell -> {cell pin pair: bench pair}; ls_d2c_x1 also has its full-swing X (= out)
CELLS = {
    "ls_c2d_x1": {"X": "a"},
    "dsl_buf_x1": {"A": "a", "X": "b"},
    "dsl_xor2_x1": {"A": "b", "B": "c", "X": "x"},
    "dsl_term": {"A": "t"},
    "ls_d2c_x1": {"A": "x"},
}
# bench pairs driven by a library cell's output (ls_c2d_x1: a, c; trees: b, x)
DRIVERS = ("a", "b", "c", "x")
YAML = Path(__file__).with_name("swing.yaml")
MIN_DIFF = 0.10


def deck(corner, sizes, cells_path, temps=TEMPS, cw="5f", vdd=sim.VDD, vref=None):
    """`corner` is a process (a design point at 1.8 V) unless vdd/vref are given."""
    meas = []
    for k, t in enumerate(TIMES):
        for n in NODES:
            meas.append(f"meas tran m{k}_{n} find v({n}) at={t}n")
        meas.append(f'echo "@@ temp=$tc k={k} ' + " ".join(f"{n}=$&m{k}_{n}" for n in NODES) + '"')
    return sim.render("cells.sp", pdklib=sim.pdk_lib(), corner=sim.check_corner(corner),
                      cells=str(cells_path), vdd=f"{vdd:.4g}",
                      vref=f"{(sim.op_vref(corner) if vref is None else vref):.4g}",
                      temps=" ".join(str(t) for t in temps), cw=cw, meas="\n".join(meas))


def measure(corners=sim.CORNERS, temps=TEMPS, sizes=None, tag="swing", lib_text=None,
            signoff=()):
    """Rows {corner, temp, vdd, k, node voltages...}: every design point (process at
    1.8 V over `temps`) and every sign-off corner in `signoff` (its own VDD, temperature
    and VREF); one concurrent session each."""
    sizes = sizes or sim.load_sizes()
    wd = sim.BUILD / tag
    cells = wd / "cells.spice"
    sim.write_atomic(cells, lib_text or sim.render_lib(sizes))
    jobs = [(deck(c, sizes, cells, temps), wd, f"cells_{c}") for c in corners]
    conds = [(c, sim.VDD) for c in corners]
    for n in signoff:
        p = K.parse(n)
        jobs.append((deck(p["process"], sizes, cells, (p["temp"],), vdd=p["vdd"], vref=K.vref(n)),
                     wd, f"cells_{n}"))
        conds.append((n, p["vdd"]))
    out = []
    for (c, vdd), rows in zip(conds, sim.run_many(jobs)):
        for r in rows:
            r["corner"], r["vdd"] = c, vdd
            out.append(r)
    return out


def extracted_lib(cells=tuple(CELLS)) -> str:
    """The cells' R+C extracted netlists (build/pex, flows/pex.py) behind wrappers with
    the schematic library's names and pin orders, so spice/cells.sp runs on them. A pin
    the schematic lacks (ls_c2d_x1's VREF feed-through track) is tied to VPWR."""
    from ..flows import char
    nets = char.netlists(list(cells))
    sch = {m.group(1): m.group(2).split() for m in re.finditer(
        r"^\.subckt (\S+) (.*)$", (sim.SPICE / "dsl_lib.spice").read_text(), re.M)}
    out = []
    for c in cells:
        text = nets[c].read_text()
        m = re.search(rf"^\.subckt {c} (.*)$", text, re.M)
        pins = m.group(1).split()
        out.append(text.replace(f".subckt {c} ", f".subckt pex_{c} ", 1))
        conn = [p if p in sch[c] else "VPWR" for p in pins]
        out += [f".subckt {c} {' '.join(sch[c])}", f"X0 {' '.join(conn)} pex_{c}", ".ends"]
    return "\n".join(out) + "\n"


def check(rows) -> list[str]:
    """Logic errors: every pair split by MIN_DIFF the right way, `out` full swing."""
    errs = []
    for r in rows:
        p, q = STATES[int(r["k"])]
        where = f"{r['corner']} {r['temp']:g}C t={TIMES[int(r['k'])]}ns"
        for pair, f in LOGIC.items():
            hi, lo = r.get(pair), r.get(pair + "_n")
            if not isinstance(hi, float) or not isinstance(lo, float):
                errs.append(f"{where}: {pair} not measured")
                continue
            d = (hi - lo) if f(p, q) else (lo - hi)
            if d < MIN_DIFF:
                errs.append(f"{where}: pair {pair} wrong or too small ({d:+.3f} V)")
        o = r.get("out")
        want = LOGIC["x"](p, q)
        vdd = r.get("vdd", sim.VDD)
        if not isinstance(o, float) or (want and o < 0.9 * vdd) or (not want and o > 0.1 * vdd):
            errs.append(f"{where}: ls_d2c out {o} (want {want})")
    return errs


def levels(rows) -> dict:
    """cell -> {net: {low: [min, max], high: [min, max]}} over all corners/temps/states."""
    acc = {}
    for r in rows:
        p, q = STATES[int(r["k"])]
        for pair, f in LOGIC.items():
            v = f(p, q)
            for rail, val in ((pair, v), (pair + "_n", 1 - v)):
                acc.setdefault(rail, {"low": [], "high": []})["high" if val else "low"].append(r[rail])
        acc.setdefault("out", {"low": [], "high": []})["high" if LOGIC["x"](p, q) else "low"].append(r["out"])
    res = {}
    for cell, pins in CELLS.items():
        d = {}
        for pin, pair in pins.items():
            for suf in ("", "_N"):
                # an input pair is held at whatever level its driver gives: the band
                # covers every driver in the library (ls_c2d_x1 and the DSL trees)
                srcs = [pair] if pin == "X" else DRIVERS
                d[pin + suf] = {k: band([v for q in srcs for v in acc[q + suf.lower()][k]])
                                for k in ("low", "high")}
        if cell == "ls_d2c_x1":
            a = acc["out"]
            d["X"] = {k: band(a[k]) for k in ("low", "high")}
        res[cell] = d
    return res


def band(values):
    """[min, max] to the mV, rounded outward so the stated band holds every level
    that was measured (rounding to nearest once cut 0.0015 V to 0.002)."""
    return [math.floor(min(values) * 1000) / 1000, math.ceil(max(values) * 1000) / 1000]


def overlaps(lv: dict, margin: float = MIN_DIFF) -> list[str]:
    """Nets whose worst high is not above their worst low by `margin`."""
    return [f"{cell}.{net}: high min {d['high'][0]} - low max {d['low'][1]} < {margin}"
            for cell, nets in lv.items() for net, d in nets.items()
            if d["high"][0] - d["low"][1] < margin]


def main(argv=None) -> int:
    # the schematic cells everywhere, and the extracted cells at the sign-off corners:
    # the statement holds for the cells as laid out, not only as drawn
    rows = measure(signoff=K.CORNERS)
    rows += measure((), signoff=K.CORNERS, tag="swing_pex", lib_text=extracted_lib())
    errs = check(rows)
    if errs:
        raise FsError(f"cells not functional: {errs[0]} (+{len(errs) - 1} more)")
    lv = levels(rows)
    bad = overlaps(lv)
    if bad:
        raise FsError(f"swing too small: {bad[0]}")
    head = ("# Reduced-swing levels (V) per cell pin, [min, max] over tt/ss/ff x -40/25/125 C at\n"
            "# 1.8 V and the sign-off corners (" + ", ".join(K.CORNERS) + "; there also the\n"
            "# R+C extracted cells),\n"
            "# VREF = vref_gen at each (vref.yaml), DC and 4.9 ns after each input edge, each pair\n"
            "# driven by one tree and loaded by one load stage + 5 fF per rail. The top of a high\n"
            "# range is the idle (DC) level: the high rail creeps up through the sub-threshold\n"
            "# cascode for microseconds after an edge (about VREF - 0.3 V at DC).\n"
            "# Written by `python -m fractionswing.design.swing`; sign-off checks against it.\n")
    sim.write_atomic(YAML, head + yaml.safe_dump(lv, sort_keys=False, default_flow_style=None))
    print(open(YAML).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
