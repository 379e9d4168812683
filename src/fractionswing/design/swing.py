"""Reduced-swing levels of every cell family over tt/ss/ff and -40/25/125 C at 1.8 V and
at the sign-off corners (their own VDD and temperature), checked for logic, written to
src/fractionswing/design/swing.yaml (python -m fractionswing.design.swing). Bench:
spice/cells.sp, one ngspice session per condition, VREF = what vref_gen delivers there
(corners.py, vref.yaml). The issue-11 cells, which the family bench does not hold, are
measured each on its schematic in the bench of flows/sim.py (measure_described; `--described`
re-measures only them). Every measurement runs in a folder of its own (sim.run_dir: a fresh
build/design/<tag>_XXXXXXXX, removed at the end), except with FS_SWING_REUSE=1: the described
cells then run in the kept build/design/swing_described[_pex] and read the waveforms an
identical earlier deck left there. Bands are keyed by role and leg (flows/sim.net_roles,
from each cell's description)."""
from __future__ import annotations
import math
import os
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
    return sim.render("cells.sp", models=sim.models(sim.check_corner(corner)), corner=sim.check_corner(corner),
                      cells=str(cells_path), vdd=f"{vdd:.4g}",
                      vref=f"{(sim.op_vref(corner) if vref is None else vref):.4g}",
                      temps=" ".join(str(t) for t in temps), cw=cw, meas="\n".join(meas))


def measure(corners=sim.CORNERS, temps=TEMPS, sizes=None, tag="swing", lib_text=None,
            signoff=(), work: Path | None = None):
    """Rows {corner, temp, vdd, k, node voltages...}: every design point (process at
    1.8 V over `temps`) and every sign-off corner in `signoff` (its own VDD, temperature
    and VREF); one concurrent session each, in a folder of this run's own (sim.run_dir:
    a fresh build/design/<tag>_XXXXXXXX removed at the end, or the caller's `work`)."""
    sizes = sizes or sim.load_sizes()
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, lib_text or sim.render_lib(sizes))
        jobs = [(deck(c, sizes, cells, temps), wd, f"cells_{c}") for c in corners]
        conds = [(c, sim.VDD) for c in corners]
        for n in signoff:
            p = K.parse(n)
            jobs.append((deck(p["process"], sizes, cells, (p["temp"],), vdd=p["vdd"], vref=K.vref(n)),
                         wd, f"cells_{n}"))
            conds.append((n, p["vdd"]))
        got = sim.run_many(jobs)
    out = []
    for (c, vdd), rows in zip(conds, got):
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


OUT_HI, OUT_LO = 0.9, 0.1     # ls_d2c_x1's full-swing out: at or above 0.9 VDD, at or below 0.1 VDD


def _num(x) -> bool:
    """A measured level: a float that is a number (ngspice's nan or a failed .meas is not)."""
    return isinstance(x, float) and math.isfinite(x)


def check(rows) -> list[str]:
    """Logic errors: every pair split by MIN_DIFF the right way, `out` full swing."""
    errs = []
    for r in rows:
        p, q = STATES[int(r["k"])]
        where = f"{r['corner']} {r['temp']:g}C t={TIMES[int(r['k'])]}ns"
        for pair, f in LOGIC.items():
            hi, lo = r.get(pair), r.get(pair + "_n")
            if not _num(hi) or not _num(lo):
                errs.append(f"{where}: {pair} not measured")
                continue
            d = (hi - lo) if f(p, q) else (lo - hi)
            if d < MIN_DIFF:
                errs.append(f"{where}: pair {pair} wrong or too small ({d:+.3f} V)")
        o = r.get("out")
        want = LOGIC["x"](p, q)
        vdd = r.get("vdd", sim.VDD)
        if not _num(o) or (want and o < OUT_HI * vdd) or (not want and o > OUT_LO * vdd):
            errs.append(f"{where}: ls_d2c out {o} (want {want})")
    return errs


def _roles(cell: str) -> dict:
    from ..flows import sim as fsim
    return fsim.net_roles(cell)


def levels(rows) -> dict:
    """cell -> {role: {leg: {low: [min, max], high: [min, max]}}} over all corners,
    temperatures and states; a net's role (dsl_in, dsl_out, cvsl, cmos_out) and leg
    (true, comp) come from the cell's description (flows/sim.net_roles)."""
    acc = _acc(rows)
    res = {}
    for cell, pins in CELLS.items():
        roles, d = _roles(cell), {}
        for pin, pair in pins.items():
            for suf in ("", "_N"):
                rl, leg = roles[pin + suf]
                # an input pair is held at whatever level its driver gives: the band
                # covers every driver in the library (ls_c2d_x1 and the DSL trees)
                srcs = DRIVERS if rl == "dsl_in" else [pair]
                slot = d.setdefault(rl, {}).setdefault(leg, {"low": [], "high": []})
                for k in ("low", "high"):
                    slot[k] += [v for q in srcs for v in acc[q + suf.lower()][k]]
        if cell == "ls_d2c_x1":
            rl, leg = roles["X"]
            d.setdefault(rl, {})[leg] = {k: list(acc["out"][k]) for k in ("low", "high")}
        res[cell] = _bands(d)
    return res


def _acc(rows) -> dict:
    acc = {}
    for r in rows:
        p, q = STATES[int(r["k"])]
        for pair, f in LOGIC.items():
            v = f(p, q)
            for rail, val in ((pair, v), (pair + "_n", 1 - v)):
                acc.setdefault(rail, {"low": [], "high": []})["high" if val else "low"].append(r[rail])
        acc.setdefault("out", {"low": [], "high": []})["high" if LOGIC["x"](p, q) else "low"].append(r["out"])
    return acc


def _bands(d: dict) -> dict:
    return {rl: {leg: {k: band(v[k]) for k in ("low", "high")} for leg, v in legs.items()}
            for rl, legs in d.items()}


# ---- cells the family bench above does not hold (issue 11): each alone, from its
# hand-drawn schematic (cdl/<cell>.cdl), in the bench of flows/sim.py: every DSL input
# pair made by ls_c2d_x1 (cdl), every DSL output pair into a dsl_term (cdl) + wire, a
# CVSL pair from an ideal full-swing source and its complement into CMOS_C per leg; the
# cell's vectors (tests/cases/sim); levels SAMPLE after every vector edge.
def _described() -> tuple:
    """Every described cell with a DSL or CVSL pair that neither the family bench holds
    nor names a family cell's levels (SWING_AS), bias cells aside: the issue-11 cells."""
    from ..cells import registry
    return tuple(c for c in registry.described()
                 if c not in CELLS and c not in registry.SUPPORT_MODULES
                 and not getattr(registry.get(c), "SWING_AS", None)
                 and any(r in ("dsl_in", "dsl_out", "cvsl") for r, _ in _roles(c).values()))


DESCRIBED = _described()


def conditions(corners=sim.CORNERS, temps=TEMPS, signoff=K.CORNERS) -> list[tuple[str, float]]:
    """(kit-style condition, VREF): every design point (process at 1.8 V over `temps`,
    VREF as the family bench gives it) and every sign-off corner (vref.yaml)."""
    out = []
    for c in corners:
        for t in temps:
            ts = f"n{-int(t):02d}" if t < 0 else f"{int(t):03d}"
            out.append((f"{c}_{ts}C_1v80", sim.op_vref(c)))
    out += [(n, K.vref(n)) for n in signoff if n not in dict(out)]
    return out


def measure_described(cells=DESCRIBED, conds=None, tag="swing_described", cdl=None,
                      reuse=False, work: Path | None = None) -> dict:
    """{cell: {net: [(condition, {low: [min, max], high: [min, max]})]}} plus
    functional errors in '_errors', one ngspice session per condition, each in
    <folder>/<condition>; the folder is this run's own (sim.run_dir: a fresh
    build/design/<tag>_XXXXXXXX removed at the end, or the caller's `work`, kept).
    reuse: read the waveforms an earlier ngspice run of the very same deck text left in
    `work` instead of running (the deck names its folder, so only a kept `work` can
    hold one)."""
    if reuse and work is None:
        raise FsError("measure_described: reuse reads an earlier run's waveforms: give its folder (work=)")
    from ..flows import sim as fsim
    if cdl == "pex":        # the R+C extracted cells (build/pex), driver and load too
        net = fsim.pex_netlist
    else:
        d0 = Path(cdl or fsim.ROOT / "cdl")
        net = lambda c: d0 / f"{c}.cdl"        # noqa: E731
    benches = [fsim.make_bench(c, netlist=net(c)) for c in cells]
    drv = fsim.read_netlist(net(fsim.DRIVER), fsim.DRIVER)
    ld = fsim.read_netlist(net(fsim.LOAD), fsim.LOAD)
    conds = conds or conditions()
    with sim.run_dir(tag, work) as wd:
        return _described(benches, drv, ld, conds, wd, reuse)


def _described(benches, drv, ld, conds, wd: Path, reuse: bool) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    from ..flows import sim as fsim
    decks = []
    for name, vref in conds:
        w = wd / name
        w.mkdir(parents=True, exist_ok=True)
        decks.append(fsim.Deck(name, benches, drv, ld, w, vref=vref))

    def one(d):
        text = d.text()
        deck = d.work / "sim.sp"
        if not (reuse and deck.is_file() and deck.read_text() == text and d.data.is_file()):
            fsim.run_deck(d, text)
        return fsim.analyse(d, bands=False)

    out, errs = {}, []
    with ThreadPoolExecutor(max_workers=min(len(decks), sim.MAX_SESSIONS)) as ex:
        for d, res in zip(decks, ex.map(one, decks)):
            for r in res:
                if r.mismatches:
                    i, o, w, g = r.mismatches[0]
                    errs.append(f"{r.cell} {d.corner}: vector {i} {o}={g} want {w}")
                for net, lv in r.levels.items():
                    out.setdefault(r.cell, {}).setdefault(net, []).append((d.corner, lv))
    out["_errors"] = errs
    return out


def described_levels(meas: dict, family: dict) -> dict:
    """cell -> {role: {leg: band}} of the described cells. A DSL input pair is the
    family's statement (dsl_in of dsl_xor2_x1: every library driver into the one load
    stage all cells share), not widened by what this bench sees; every other role is
    its envelope over the cell's nets and conditions."""
    res = {}
    lib_in = family["dsl_xor2_x1"]["dsl_in"]
    for cell, nets in meas.items():
        if cell.startswith("_"):
            continue
        roles, d = _roles(cell), {}
        for net, obs in nets.items():
            rl, leg = roles[net]
            if rl == "dsl_in":
                continue
            slot = d.setdefault(rl, {}).setdefault(leg, {"low": [], "high": []})
            for _, lv in obs:
                for k, v in lv.items():
                    slot[k] += list(v)
        out = _bands(d)
        if any(r == "dsl_in" for r, _ in roles.values()):
            out = {"dsl_in": {leg: {k: list(v) for k, v in b.items()} for leg, b in lib_in.items()},
                   **out}
        res[cell] = out
    return res


def input_excess(meas: dict, family: dict) -> list[str]:
    """Input legs of the described cells' bench outside the family's dsl_in band (the
    bench holds a leg high for several vectors; printed, not stated)."""
    from ..flows import sim as fsim
    lib_in, out = family["dsl_xor2_x1"]["dsl_in"], []
    for cell, nets in meas.items():
        if cell.startswith("_"):
            continue
        roles = _roles(cell)
        for net, obs in nets.items():
            rl, leg = roles[net]
            if rl != "dsl_in":
                continue
            for cond, lv in obs:
                for k in ("low", "high"):
                    lo, hi = lib_in[leg][k]
                    mn, mx = lv[k]
                    if not fsim.in_band(mn, mx, (lo, hi)):
                        out.append(f"{cell} {net} {k} {mn:.3f}..{mx:.3f} V at {cond} "
                                   f"outside dsl_in {leg} [{lo}, {hi}]")
    return out


def band(values):
    """[min, max] to the mV, rounded outward so the stated band holds every level
    that was measured (rounding to nearest once cut 0.0015 V to 0.002). A level that is
    not a number is an error (no band could hold it)."""
    values = list(values)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise FsError(f"a band over levels that are not all numbers: {values[:5]}")
    return [math.floor(min(values) * 1000) / 1000, math.ceil(max(values) * 1000) / 1000]


def overlaps(lv: dict, margin: float = MIN_DIFF) -> list[str]:
    """Role bands whose worst high is not above their worst low by `margin`."""
    return [f"{cell}.{rl}.{leg}: high min {d['high'][0]} - low max {d['low'][1]} < {margin}"
            for cell, roles in lv.items() for rl, legs in roles.items()
            for leg, d in legs.items() if not d["high"][0] - d["low"][1] >= margin]


HEAD = """\
# Reduced-swing levels (V) by the role of each pin pair (from the cell's description:
# dsl_in a DSL input pair held by the cell's own load stage, dsl_out a DSL output pair
# held by the receiving load stage, cvsl a full-swing CVSL pair, cmos_out a CMOS output)
# and leg (true P, comp P_N): [min, max] over tt/ss/ff x -40/25/125 C at 1.8 V and the
# sign-off corners (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95),
# VREF = vref_gen at each (vref.yaml), DC and 4.9 ns after each input edge, each pair
# driven by one tree and loaded by one load stage + 5 fF per rail. The top of a high
# range is the idle (DC) level: the high rail creeps up through the sub-threshold
# cascode for microseconds after an edge (about VREF - 0.3 V at DC).
# Family cells (spice/cells.sp; at the sign-off corners also R+C extracted): {family}.
# Described cells (issue 11; each alone on its schematic cdl/<cell>.cdl in the bench of
# flows/sim.py over its vectors, read 4.9 ns after every vector edge; their dsl_in is the
# family's, the same load stage on every library driver): {described}.
# Written by `python -m fractionswing.design.swing [--described]`; sign-off checks against it.
"""


def write(cells: dict, laid=()) -> None:
    """swing.yaml; `laid`: described cells measured also R+C extracted."""
    fam = [c for c in cells if c in CELLS]
    des = [c + (" (also R+C extracted at the sign-off corners)" if c in laid else "")
           for c in cells if c not in CELLS]
    head = HEAD.format(family=", ".join(fam) or "none", described=", ".join(des) or "none")
    sim.write_atomic(YAML, head + yaml.safe_dump({"cells": cells}, sort_keys=False,
                                                 default_flow_style=None))


def main(argv=None) -> int:
    """Everything, or with --described only the described cells (the family cells' bands
    kept as last measured)."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv != ["--described"]:
        raise FsError(f"usage: python -m fractionswing.design.swing [--described] (got {' '.join(argv)})")
    if argv:
        committed = (yaml.safe_load(YAML.read_text()) or {}).get("cells") or {}
        lv = {c: committed[c] for c in CELLS if c in committed}
        if set(lv) != set(CELLS):
            raise FsError(f"{YAML} lacks family cells {sorted(set(CELLS) - set(lv))}: run it without --described")
    else:
        # the schematic cells everywhere, and the extracted cells at the sign-off corners:
        # the statement holds for the cells as laid out, not only as drawn
        rows = measure(signoff=K.CORNERS)
        rows += measure((), signoff=K.CORNERS, tag="swing_pex", lib_text=extracted_lib())
        errs = check(rows)
        if errs:
            raise FsError(f"cells not functional: {errs[0]} (+{len(errs) - 1} more)")
        lv = levels(rows)
    # reuse reads an earlier run's waveforms: both runs work in the same kept folder
    reuse = os.environ.get("FS_SWING_REUSE") == "1"
    kept = (lambda tag: sim.BUILD / tag) if reuse else (lambda tag: None)
    meas = measure_described(reuse=reuse, work=kept("swing_described"))
    # a described cell that has a layout (built GDS) is also measured R+C extracted at
    # the sign-off corners, as the family cells are: the statement holds as laid out
    from ..cells import registry
    laid = [c for c in DESCRIBED if c in registry.layout_names()]
    if laid:
        ext = measure_described(laid, [(n, K.vref(n)) for n in K.CORNERS],
                                tag="swing_described_pex", cdl="pex", reuse=reuse,
                                work=kept("swing_described_pex"))
        meas["_errors"] += ext.pop("_errors")
        for c, nets in ext.items():
            for n, obs in nets.items():
                meas[c][n] += [(f"{cond} R+C", lv) for cond, lv in obs]
    if meas["_errors"]:
        e = meas["_errors"]
        raise FsError(f"described cells not functional: {e[0]} (+{len(e) - 1} more)")
    lv.update(described_levels(meas, lv))
    for line in input_excess(meas, lv):
        print(f"# note: {line}")
    bad = overlaps(lv)
    if bad:
        raise FsError(f"swing too small: {bad[0]}")
    write(lv, laid)
    print(open(YAML).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
