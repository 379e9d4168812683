"""Liberty internal_power and its max_transition / max_capacitance limits against a bench
of their own (issue 24): a deck written here, not by char.py, on the same extracted cells.

Power. Each cell under test sits in a chain as a user wires it, every instance on VPWR
and VREF sources of its own: a CMOS input `in` (ideal ramp, SLEW_IN) -> ls_c2d_x1 ->
the DUT's input pair (WIRE_IN per leg) -> the DUT -> one extracted dsl_term plus
WIRE_OUT per leg (ls_d2c_x1: CLOAD). Beside each chain a stage copy, `in` -> ls_c2d_x1
-> dsl_term, whose legs carry WIRE_IN plus the DUT's input pin capacitance less
dsl_term's (the Liberty's): its dsl_term stands for the DUT's input load stage under
the same real driver. ls_c2d_x1's own event is its copy with no extra capacitance
(driver plus receiving stage). `in` rises, falls 6 ns later and rises again; the fall and
the second rise (each after an edge) are measured. The energy of a supply over an
event: its integral from the start of `in`'s ramp to W_EVENT after the DUT's input 50 %
point (the differential crossing of a DSL pair; `in`'s for ls_c2d_x1), less that time at
the supply's mean power W_EVENT..W_STATIC after that point (the static part, same run).
An event's energy, as the Liberty's header defines internal_power: the DUT's supplies
plus its receiving load stage's, less its toggled input's load stage (the stage copy:
that stage's energy is its driver's). It is compared with what the Liberty gives for the
event at the input slew measured on the DUT's input pair and the load per leg STA sees
(the receiver's pin capacitance as the Liberty states it, plus the wire): internal_power
(rise_power when the output rises) plus the energy its convention leaves to switching
power, drawn from the supplies in the same event: C_total * VDD^2 for a DSL pair (both
legs), C * VDD^2 on a CMOS output's rise and none on its fall (OpenSTA adds half of that
to each edge: the same per cycle).

Limits. Each cell's output at its max_capacitance (the receiver plus wire = the limit,
or a capacitor for a CMOS output) driven at default_max_transition (ideal ramps, the DSL
pair between the Liberty's stated levels), from an idle pair and after an edge: each leg
must be at its stated level 5 ns after the edge (where the Liberty reads its levels), and
the slower history's delay and transition must agree with the table's corner entry
(largest slew, largest load). OpenSTA, on a small netlist, must flag 1.05x the tables'
largest load and slew and pass 0.95x (max_capacitance by set_load on the output,
default_max_transition by the output slew: OpenSTA checks slews on driver pins), so the
limits it enforces are where the tables end.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .. import corners as K
from ..errors import FsError
from ..tech.sky130 import models
from . import libcheck
from . import char
from .char import SLEW_FRAC, T_LEVEL, W_EVENT, W_STATIC, _n

TOL = libcheck.ACCURACY     # the accuracy the spot checks hold the tables to (10 %)
SLEW_IN = 0.13              # ns, 20..80 % of the CMOS input `in` (off the slew grid)
WIRE_IN = 0.004             # pF per leg on the DUT's input pair
WIRE_OUT = 0.003            # pF per leg beside the receiver (off the load grid)
CLOAD = 0.0035              # pF on a CMOS output (off the grid)
POWER_CELLS = ("ls_c2d_x1", "dsl_buf_x1", "dsl_xor2_x1", "ls_d2c_x1")
# (cell, related pin, `when` of its timing group) whose limits are checked
LIMIT_ARCS = (("ls_c2d_x1", "A", None), ("dsl_buf_x1", "A", None),
              ("dsl_xor2_x1", "A", "!B"), ("ls_d2c_x1", "A", None))
T1, T2, T3 = 0.5, 6.5, 12.5        # ns: edges of `in` (rise, fall, rise)
TSTOP_P, TSTOP_L = 18.5, 12.5     # ns: the deck with the power chains, limit benches alone
TSTEP = "5p"


# ---------------------------------------------------------------- Liberty reading
def read(text: str) -> dict:
    """What the benches and checks take from a Liberty text (libcheck's generic parser):
    vdd, vref, temp, levels (vlo, vhi), max_tran, and per cell its input caps and per
    output pin its max_capacitance, internal_power and timing tables."""
    lib = libcheck.parse(text)          # FsError on a text cut short or garbled
    tmpl = libcheck.templates(lib)
    m = re.search(r"this corner: ([0-9.]+) V \.\. ([0-9.]+) V", text)
    vmap = {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}
    try:
        out = {"vdd": float(lib.attrs["nom_voltage"]), "temp": float(lib.attrs["nom_temperature"]),
               "vref": vmap["VREF"], "max_tran": float(lib.attrs["default_max_transition"]),
               "levels": (float(m.group(1)), float(m.group(2))), "cells": {}}
    except (KeyError, AttributeError) as e:
        raise FsError(f"Liberty: no {e} (levels, nom_voltage, VREF, default_max_transition)") from None

    def tables(g, w):
        w = f"{w} {g.kind} {g.attrs.get('related_pin')}"
        return {t.kind: libcheck.table(t, tmpl, f"{w} {t.kind}") for t in g.groups}
    for c in lib.sub("cell"):
        cd = out["cells"][c.args[0]] = {"caps": {}, "outs": {}}
        for p in c.sub("pin"):
            w = f"{c.args[0]} pin {p.args[0]}"
            if p.attrs.get("direction") == "input" and "capacitance" in p.attrs:
                cd["caps"][p.args[0]] = float(p.attrs["capacitance"])
            elif p.attrs.get("direction") == "output":
                cd["outs"][p.args[0]] = {
                    "max_cap": float(p.attrs["max_capacitance"]) if "max_capacitance" in p.attrs else None,
                    "power": {g.attrs.get("related_pin"): tables(g, w) for g in p.sub("internal_power")},
                    "timing": {(g.attrs.get("related_pin"), g.attrs.get("when")): tables(g, w)
                               for g in p.sub("timing")}}
    return out


def term_cap(lib: dict) -> float:
    """Pin capacitance per leg of one receiving load stage as the Liberty states it."""
    c = lib["cells"]["dsl_term"]["caps"]
    return (c["A"] + c["A_N"]) / 2


# ---------------------------------------------------------------- deck
def _sup(g: str, vdd: float, vref: float) -> tuple[list[str], dict]:
    """VPWR and VREF sources of their own for supply group `g`."""
    return ([f"V{g}p {g}_vp 0 {_n(vdd)}", f"V{g}r {g}_vr 0 {_n(vref)}"],
            {"VPWR": f"{g}_vp", "VPB": f"{g}_vp", "VREF": f"{g}_vr", "VGND": "0", "VNB": "0"})


def _ramp(t_lo: float, t_edges, tr: float, lo: str, hi: str) -> str:
    """pwl starting at `lo`, toggling at each of `t_edges` (ns) over `tr` ns."""
    pts, v = [f"0 {lo}"], [lo, hi]
    for k, t in enumerate(t_edges):
        pts += [f"{_n(t)}n {v[k % 2]}", f"{_n(t + tr)}n {v[(k + 1) % 2]}"]
    return "pwl(" + " ".join(pts) + ")"


def _power_chains(lib: dict) -> tuple[list[str], list[dict]]:
    """The chains: ls_c2d_x1's own (its receiving dsl_term), then per DUT its chain and a
    stage copy, ls_c2d_x1 -> dsl_term whose legs carry the DUT's input pin capacitance
    (the Liberty's, less dsl_term's, on top of WIRE_IN): the DUT's input load stage
    charges that whole leg, so the copy's dsl_term draws what that stage draws."""
    vdd, vref = lib["vdd"], lib["vref"]
    tr = SLEW_IN / SLEW_FRAC
    L = [f"Vin in 0 {_ramp(0, (T1, T2, T3), tr, '0', _n(vdd))}"]
    tc = lib["cells"]["dsl_term"]["caps"]
    meta = []
    for dut in POWER_CELLS:
        for part in (("stage",) if dut == "ls_c2d_x1" else ("stage", "chain")):
            g = f"p{len(meta)}"
            s, sd = _sup(f"{g}d", vdd, vref)
            extra = {"A": 0.0, "A_N": 0.0}
            if part == "stage" and dut != "ls_c2d_x1":
                extra = {p: max(0.0, lib["cells"][dut]["caps"][p] - tc[p]) for p in extra}
            L += s + [f"C{g}wa {g}_a 0 {_n(WIRE_IN + extra['A'])}p",
                      f"C{g}wb {g}_an 0 {_n(WIRE_IN + extra['A_N'])}p"]
            L.append(char.inst(f"{g}d", "ls_c2d_x1", {**sd, "A": "in", "X": f"{g}_a", "X_N": f"{g}_an"}))
            sups = {"drv": f"{g}d"}
            meta.append({"g": g, "cell": dut, "part": part, "sups": sups})
            s, su = _sup(f"{g}u", vdd, vref)
            L += s
            if part == "stage":
                L.append(char.inst(f"{g}u", "dsl_term", {**su, "A": f"{g}_a", "A_N": f"{g}_an"}))
                sups["stage"] = f"{g}u"
                continue
            conn = {**su, "A": f"{g}_a", "A_N": f"{g}_an"}
            sups["dut"] = f"{g}u"
            if dut == "dsl_xor2_x1":            # B held at 0 by a level shifter of its own
                s, sb = _sup(f"{g}b", vdd, vref)
                L += s + [f"C{g}wc {g}_b 0 {_n(WIRE_IN)}p", f"C{g}wd {g}_bn 0 {_n(WIRE_IN)}p",
                          char.inst(f"{g}b", "ls_c2d_x1", {**sb, "A": "0", "X": f"{g}_b", "X_N": f"{g}_bn"})]
                conn.update({"B": f"{g}_b", "B_N": f"{g}_bn"})
            if dut == "ls_d2c_x1":
                conn["X"] = f"{g}_x"
                L += [f"C{g}l {g}_x 0 {_n(CLOAD)}p", char.inst(f"{g}u", dut, conn)]
                continue
            conn.update({"X": f"{g}_x", "X_N": f"{g}_xn"})
            s, sr = _sup(f"{g}r", vdd, vref)
            L += s + [char.inst(f"{g}u", dut, conn), f"C{g}wx {g}_x 0 {_n(WIRE_OUT)}p",
                      f"C{g}wy {g}_xn 0 {_n(WIRE_OUT)}p",
                      char.inst(f"{g}r", "dsl_term", {**sr, "A": f"{g}_x", "A_N": f"{g}_xn"})]
            sups["recv"] = f"{g}r"
    return L, meta


def _power_meas(meta: list[dict], vdd: float, vref: float) -> list[str]:
    """Per chain and edge: the DUT's input crossing and 20..80 % slew (levels read just
    before the edge), then each supply's energy and static power around that crossing."""
    C = []
    for m in meta:
        g = m["g"]
        C.append(f"let {g}_d = v({g}_a) - v({g}_an)")
        for sp in m["sups"].values():
            C.append(f"let {sp}_pw = -(i(V{sp}p)*{_n(vdd)} + i(V{sp}r)*{_n(vref)})")
        ev = []
        for e, ta in (("f", T2), ("r", T3)):
            q = f"{g}{e}"
            kw = "rise" if e == "r" else "fall"
            C += [f"meas tran {q}va find {g}_d at={_n(ta - 0.05)}n",
                  f"let {q}th = {SLEW_FRAC} * abs({q}va)", f'set {q}th = "$&{q}th"',
                  f"meas tran {q}x when {g}_d=0 {kw}=1 from={ta}n to={ta + 3}n"]
            lo, hi = (f"-${q}th", f"${q}th") if e == "r" else (f"${q}th", f"-${q}th")
            C += [f"meas tran {q}s0 when {g}_d={lo} {kw}=1 from={ta}n to={ta + 3}n",
                  f"meas tran {q}s1 when {g}_d={hi} {kw}=1 from={ta}n to={ta + 3}n",
                  f"let {q}s = {q}s1 - {q}s0"]
            vals = [f"{e}x=$&{q}x", f"{e}s=$&{q}s"]
            # windows: from the DUT's input crossing; ls_c2d_x1's own arc (the stage
            # chain) from its CMOS input's 50 % point
            wins = [("", f"{q}x")]
            if m["cell"] == "ls_c2d_x1":
                C.append(f"let {q}xi = {(ta + SLEW_IN / SLEW_FRAC / 2) * 1e-9:.6g}")
                wins.append(("i", f"{q}xi"))
            for sfx, tin in wins:
                w0, w1 = f"{q}w0{sfx}", f"{q}w1{sfx}"
                C += [f"let {w0} = {tin} + {W_EVENT}e-9", f"let {w1} = {tin} + {W_STATIC}e-9",
                      f'set {w0} = "$&{w0}"', f'set {w1} = "$&{w1}"']
                for k, sp in m["sups"].items():
                    z = f"{q}{k}{sfx}"
                    C += [f"meas tran {z}e integ {sp}_pw from={ta}n to=${w0}",
                          f"meas tran {z}s avg {sp}_pw from=${w0} to=${w1}",
                          f"let {z}v = {z}e - {z}s * ({w0} - {ta}e-9)"]
                    vals.append(f"{e}{k}{sfx}=$&{z}v")
            ev += vals
        C.append(f'echo "@@ kind=p g={g} {" ".join(ev)}"')
    return C


def _limit_benches(lib: dict, points) -> tuple[list[str], list[dict]]:
    """One copy per (cell, slew, load) point and history: `lo` (input rises at T1 from
    DC, falls at T2 after an edge) and `hi` (falls from DC, rises after an edge)."""
    vdd, vref = lib["vdd"], lib["vref"]
    vlo, vhi = lib["levels"]
    s, sup = _sup("l", vdd, vref)
    L, meta = s, []
    for cell, slew, load in points:
        tr = slew / SLEW_FRAC
        for h in ("lo", "hi"):
            g = f"l{len(meta)}"
            a, b = (vlo, vhi) if h == "lo" else (vhi, vlo)
            conn = dict(sup)
            if cell == "ls_c2d_x1":         # a CMOS input: 0 <-> VDD
                c0, c1 = ("0", _n(vdd)) if h == "lo" else (_n(vdd), "0")
                L.append(f"V{g}a {g}_a 0 {_ramp(0, (T1, T2), tr, c0, c1)}")
                conn["A"] = f"{g}_a"
            else:
                L += [f"V{g}a {g}_a 0 {_ramp(0, (T1, T2), tr, _n(a), _n(b))}",
                      f"V{g}b {g}_an 0 {_ramp(0, (T1, T2), tr, _n(b), _n(a))}"]
                conn.update({"A": f"{g}_a", "A_N": f"{g}_an"})
            if cell == "dsl_xor2_x1":
                L += [f"V{g}c {g}_b 0 {_n(vlo)}", f"V{g}d {g}_bn 0 {_n(vhi)}"]
                conn.update({"B": f"{g}_b", "B_N": f"{g}_bn"})
            if cell == "ls_d2c_x1":
                conn["X"] = f"{g}_x"
                L += [f"C{g}l {g}_x 0 {_n(load)}p"]
            else:
                w = load - term_cap(lib)
                if w < -1e-6:       # the Liberty's six decimals round the receiver's cap
                    raise FsError(f"{cell}: load {load} pF is below one receiver's pin capacitance")
                conn.update({"X": f"{g}_x", "X_N": f"{g}_xn"})
                L += [char.inst(f"{g}r", "dsl_term", {**sup, "A": f"{g}_x", "A_N": f"{g}_xn"})]
                if w > 0:
                    L += [f"C{g}wx {g}_x 0 {_n(w)}p", f"C{g}wy {g}_xn 0 {_n(w)}p"]
            L.append(char.inst(f"{g}u", cell, conn))
            meta.append({"g": g, "cell": cell, "slew": slew, "load": load, "hist": h})
    return L, meta


def _limit_meas(meta: list[dict], lib: dict) -> list[str]:
    vdd = lib["vdd"]
    vlo, vhi = lib["levels"]
    C = []
    for m in meta:
        g, tr = m["g"], m["slew"] / SLEW_FRAC
        cm_out = m["cell"] == "ls_d2c_x1"
        out = f"v({g}_x) - {_n(vdd / 2)}" if cm_out else f"v({g}_x) - v({g}_xn)"
        th = vdd * 0.3 if cm_out else SLEW_FRAC * (vhi - vlo)
        C.append(f"let {g}_o = {out}")
        edges = (("r", T1, T2), ("f", T2, TSTOP_L)) if m["hist"] == "lo" else \
            (("f", T1, T2), ("r", T2, TSTOP_L))
        ev = []
        for e, ta, tb in edges:
            q = f"{g}{e}"
            kw = "rise" if e == "r" else "fall"
            lo, hi = (-th, th) if e == "r" else (th, -th)
            C += [f"meas tran {q}x when {g}_o=0 {kw}=1 from={ta}n to={tb}n",
                  f"meas tran {q}a when {g}_o={_n(lo)} {kw}=1 from={ta}n to={tb}n",
                  f"meas tran {q}b when {g}_o={_n(hi)} {kw}=1 from={ta}n to={tb}n",
                  f"meas tran {q}h find v({g}_x) at={_n(ta + T_LEVEL)}n"]
            if not cm_out:
                C.append(f"meas tran {q}l find v({g}_xn) at={_n(ta + T_LEVEL)}n")
            C += [f"let {q}d = {q}x - {(ta + tr / 2) * 1e-9:.6g}", f"let {q}t = {q}b - {q}a"]
            ev.append(f"{e}d=$&{q}d {e}t=$&{q}t {e}h=$&{q}h" + ("" if cm_out else f" {e}l=$&{q}l"))
        C.append(f'echo "@@ kind=l g={g} {" ".join(ev)}"')
    return C


def deck(corner: str, lib: dict, points, nets: dict, power: bool = True) -> tuple[str, dict]:
    """The corner's ngspice deck: the power chains (power=True, 5 ps steps) and a limit
    bench per point ((cell, slew ns, load pF)); power=False: the limit benches alone at
    20 ps steps (any other limit points a caller asks for). nets: {cell: extracted
    netlist}."""
    cc = K.parse(corner)
    L = [f"* fractionswing powercheck {corner}", models(cc["process"])]
    L += [f".include {p}" for p in nets.values()]
    L.append(f".temp {_n(lib['temp'])}")
    pl, pmeta = _power_chains(lib) if power else ([], [])
    ll, lmeta = _limit_benches(lib, points)
    C = [".control", "set noaskquit",
         f"tran {TSTEP} {TSTOP_P}n" if power else f"tran 20p {TSTOP_L}n"]
    C += _power_meas(pmeta, lib["vdd"], lib["vref"])
    C += _limit_meas(lmeta, lib)
    C += ['echo "@@ kind=done"', "quit", ".endc"]
    return "\n".join(L + pl + ll + C) + "\n.end\n", {"power": pmeta, "limits": lmeta}


# ---------------------------------------------------------------- run
def run(corners, points: dict, texts: dict, workroot: Path, extra: dict | None = None) -> dict:
    """{corner: {"power": {cell: {edge: {slew, load, E}}}, "limits": {(cell, slew, load):
    {edge: {delay, tran, legs}}}}}. points: {corner: [(cell, slew, load)]} simulated with
    the power chains; extra: {corner: [...]} in a deck of their own (deck power=False);
    texts: {corner: Liberty text} the benches take their supplies, levels and receiver
    capacitance from. One ngspice session per deck, one thread each, at most
    char.jobs_default() at once."""
    nets = char.netlists(list(POWER_CELLS) + ["dsl_term"])
    queue = []
    for c in corners:
        lib = read(texts[c])
        for part, pts in (("main", points[c]), ("extra", (extra or {}).get(c))):
            if part == "main" or pts:
                d, meta = deck(c, lib, pts, nets, power=part == "main")
                f = char.write_atomic(Path(workroot) / c / f"{part}.cir", d)
                queue.append((c, lib, meta, f))
    queue.sort(key=lambda q: -len(q[2]["limits"]))      # the longest first
    running, done, n = [], [], char.jobs_default()
    while queue or running:
        while queue and len(running) < n:
            c, lib, meta, f = queue.pop(0)
            running.append((c, lib, meta, f, char.start(f)))
        running[0][4].wait()
        done += [r for r in running if r[4].poll() is not None]
        running = [r for r in running if r[4].poll() is None]
    out = {}
    for c, lib, meta, f, _ in done:
        r = collect(f.with_suffix(".log").read_text(errors="replace"), lib, meta, c)
        o = out.setdefault(c, {"power": {}, "limits": {}})
        o["power"].update(r["power"])
        o["limits"].update(r["limits"])
    return out


def _num(r: dict, k: str, what: str) -> float:
    v = r.get(k)
    if not isinstance(v, float) or v != v:
        raise FsError(f"powercheck {what}: measurement {k} failed ({v!r})")
    return v


def collect(log: str, lib: dict, meta: dict, corner: str) -> dict:
    rows = char.parse_rows(log)
    if not rows or rows[-1].get("kind") != "done":
        tail = " | ".join(l for l in log.splitlines() if "rror" in l)[:300]
        raise FsError(f"powercheck {corner}: ngspice did not finish: {tail or 'no results'}")
    by = {r.get("g"): r for r in rows}
    tc = term_cap(lib)
    power, stage = {}, {}
    for m in meta["power"]:
        r = by.get(m["g"])
        if r is None:
            raise FsError(f"powercheck {corner}: no row for the {m['part']} of {m['cell']}")
        res = {}
        for e in "fr":
            what = f"{corner} {m['cell']} {m['part']} {e}"
            en = {k: _num(r, f"{e}{k}", what) for k in m["sups"]}
            if m["cell"] == "ls_c2d_x1":
                en.update({f"{k}i": _num(r, f"{e}{k}i", what) for k in m["sups"]})
            res[e] = {"slew": _num(r, f"{e}s", what) * 1e9, "en": en}
        if m["part"] == "stage":
            stage[m["cell"]] = res
        if m["cell"] == "ls_c2d_x1":        # its own arc: driver plus receiving stage
            power[m["cell"]] = {e: {"slew": SLEW_IN, "load": tc + WIRE_IN,
                                    "E": (v["en"]["drvi"] + v["en"]["stagei"]) * 1e12}
                                for e, v in res.items()}
        elif m["part"] == "chain":
            load = CLOAD if m["cell"] == "ls_d2c_x1" else tc + WIRE_OUT
            st = stage[m["cell"]]
            power[m["cell"]] = {e: {"slew": v["slew"], "load": load,
                                    "E": (v["en"]["dut"] + v["en"].get("recv", 0.0)
                                          - st[e]["en"]["stage"]) * 1e12}
                                for e, v in res.items()}
    limits = {}
    for m in meta["limits"]:
        r = by.get(m["g"])
        key = (m["cell"], m["slew"], m["load"])
        what = f"{corner} {m['cell']} limit bench slew {m['slew']} load {m['load']} {m['hist']}"
        if r is None:
            raise FsError(f"powercheck {what}: no row")
        d = limits.setdefault(key, {})
        for e in "rf":
            h = d.setdefault(e, {"delay": [], "tran": [], "legs": []})
            h["delay"].append(_num(r, f"{e}d", what) * 1e9)
            h["tran"].append(abs(_num(r, f"{e}t", what)) * 1e9)
            legs = [_num(r, f"{e}h", what)]
            if m["cell"] != "ls_d2c_x1":
                legs.append(_num(r, f"{e}l", what))
            h["legs"].append(legs)
    return {"power": power, "limits": limits}


# ---------------------------------------------------------------- checks
def liberty_energy(lib: dict, cell: str, edge: str, slew: float, load: float) -> float:
    """pJ the Liberty gives for one event of `cell` (its true output rising for edge 'r',
    as every checked arc follows its input) at that input slew and load: internal_power
    plus what its convention leaves to switching power, drawn in the same event."""
    try:
        t = lib["cells"][cell]["outs"]["X"]["power"]["A"]["rise_power" if edge == "r" else "fall_power"]
    except KeyError as e:
        raise FsError(f"Liberty: {cell} has no internal_power {e} on X related to A") from None
    e_int = libcheck.bilinear(*t, slew, load)
    v2 = lib["vdd"] ** 2
    if cell == "ls_d2c_x1":                 # CMOS output: C V^2 from VPWR on its rise
        return e_int + (load * v2 if edge == "r" else 0.0)
    return e_int + load * v2                # a DSL pair: both legs, C_total V^2 per event


def power_errors(text: str, res: dict, corner: str, tol: float = TOL) -> tuple[list[str], list[dict]]:
    """Each measured event against the Liberty `text`; (errors, rows)."""
    lib = read(text)
    errs, rows = [], []
    for cell in POWER_CELLS:
        got = res["power"].get(cell)
        if not got:
            errs.append(f"{corner} {cell}: no bench result")
            continue
        for e in "rf":
            b = got[e]
            sta = liberty_energy(lib, cell, e, b["slew"], b["load"])
            dev = (sta - b["E"]) / b["E"]
            rows.append({"corner": corner, "cell": cell, "edge": e, "slew": b["slew"],
                         "load": b["load"], "lib": sta, "bench": b["E"], "dev": dev})
            if not abs(dev) <= tol:
                errs.append(f"{corner} {cell} output {'rise' if e == 'r' else 'fall'}: Liberty "
                            f"{sta * 1e3:.2f} fJ, bench {b['E'] * 1e3:.2f} fJ at slew "
                            f"{b['slew']:.4f} ns, {b['load'] * 1e3:.3f} fF ({dev:+.1%})")
    return errs, rows


def extreme(t) -> float:
    """A table's corner entry: the value at its largest index_1 and largest index_2."""
    i1, i2, vals = t
    return vals[max(range(len(i1)), key=lambda k: i1[k])][max(range(len(i2)), key=lambda k: i2[k])]


def worst(items, dev):
    """The item of `items` whose deviation dev(item) is largest in magnitude."""
    return max(items, key=lambda x: abs(dev(x)))


def _at(pts: dict, cell: str, slew: float, load: float):
    """The bench result of `cell` at (slew, load), None when none was simulated there."""
    for (c, s, l), v in pts.items():
        if c == cell and abs(s - slew) <= 1e-6 and abs(l - load) <= 1e-6:     # 6 decimals
            return v
    return None


def limit_errors(text: str, res: dict, corner: str, tol: float = TOL) -> tuple[list[str], list[dict]]:
    """Each LIMIT_ARCS cell at the text's default_max_transition and its output's
    max_capacitance: full levels 5 ns after each edge (each leg within tol of the swing
    of the stated VLO / VHI; a CMOS output within tol of VDD of its rail), and the slower
    history's delay and transition within tol of the table's corner entry."""
    lib = read(text)
    vlo, vhi = lib["levels"]
    vsw, vdd = vhi - vlo, lib["vdd"]
    errs, rows = [], []
    for cell, rel, when in LIMIT_ARCS:
        out = lib["cells"].get(cell, {}).get("outs", {}).get("X")
        if out is None or out["max_cap"] is None:
            errs.append(f"{corner} {cell}: no output X with a max_capacitance")
            continue
        s, cap = lib["max_tran"], out["max_cap"]
        b = _at(res["limits"], cell, s, cap)
        t = out["timing"].get((rel, when))
        if b is None or t is None:
            errs.append(f"{corner} {cell}: no {'bench' if b is None else 'timing group'} at "
                        f"slew {s} ns, load {cap} pF ({rel}, when {when})")
            continue
        for e, word in (("r", "rise"), ("f", "fall")):
            for q, tab in (("delay", f"cell_{word}"), ("tran", f"{word}_transition")):
                if tab not in t:
                    errs.append(f"{corner} {cell}: no {tab}")
                    continue
                want, got = extreme(t[tab]), max(b[e][q])
                dev = (got - want) / want
                rows.append({"corner": corner, "cell": cell, "what": f"{tab}", "lib": want,
                             "bench": got, "dev": dev})
                if not abs(dev) <= tol:
                    errs.append(f"{corner} {cell} {tab}: bench {got:.4f} ns at max_capacitance "
                                f"{cap * 1e3:.3f} fF, slew {s:g} ns, table corner {want:.4f} ns "
                                f"({dev:+.1%})")
            ends = []
            for legs in b[e]["legs"]:
                if cell == "ls_d2c_x1":
                    ends.append(("X", legs[0], vdd if e == "r" else 0.0, vdd))
                else:
                    hi, lo = (legs[0], legs[1]) if e == "r" else (legs[1], legs[0])
                    ends += [("high leg", hi, vhi, vsw), ("low leg", lo, vlo, vsw)]
            for name in dict.fromkeys(n for n, *_ in ends):
                name_ends = [x for x in ends if x[0] == name]
                _, v, want, span = worst(name_ends, lambda x: (x[1] - x[2]) / x[3])
                dev = (v - want) / span
                rows.append({"corner": corner, "cell": cell, "what": f"{word} {name}",
                             "lib": want, "bench": v, "dev": dev})
                if not abs(dev) <= tol:
                    errs.append(f"{corner} {cell} {word} {name}: {v:.3f} V 5 ns after the edge "
                                f"at max_capacitance {cap * 1e3:.3f} fF, slew {s:g} ns, stated "
                                f"{want:.3f} V ({dev:+.1%} of the swing)")
    return errs, rows


STA_LIMITS = """read_liberty {lib}
read_verilog {v}
link_design fs_limits
{cmds}
report_check_types -max_capacitance -max_slew -violators -digits 6
puts "@@ done"
"""
PAST, INSIDE = 1.05, 0.95


def sta_limit_errors(text: str, workdir: Path) -> tuple[list[str], str]:
    """OpenSTA on a netlist of every LIMIT_ARCS cell four times: its output loaded with
    INSIDE and PAST times the largest load of its tables, and its output slew set to
    INSIDE and PAST times their largest input slew (OpenSTA checks slews on driver pins:
    a net this slow is outside the tables of every input it feeds). PAST must be flagged
    and INSIDE not: the text's max_capacitance and default_max_transition are what STA
    enforces, so they must be where the tables end."""
    if not shutil.which("sta"):
        raise FsError("OpenSTA `sta` not on PATH")
    lib = read(text)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ports, insts, cmds, want = [], [], [], {}
    for cell, rel, when in LIMIT_ARCS:
        cd = lib["cells"][cell]
        try:
            i1, i2, _ = cd["outs"]["X"]["timing"][(rel, when)]["cell_rise"]
        except KeyError as e:
            raise FsError(f"Liberty: {cell} has no cell_rise table from {rel} ({e})") from None
        edge = {"cap": max(i2), "slew": max(i1)}         # where the tables end
        legs = ["X"] + (["X_N"] if "X_N" in cd["outs"] else [])
        for kind, f in (("cap", INSIDE), ("cap", PAST), ("slew", INSIDE), ("slew", PAST)):
            u = f"{kind}_{'p' if f > 1 else 'i'}_{cell}"
            conn = [f".{p}({u}_{p})" for p in cd["caps"]] + [f".{p}({u}_{p})" for p in legs]
            ports += [f"{u}_{p}" for p in list(cd["caps"]) + legs]
            insts.append(f"  {cell} {u} ({', '.join(conn)});")
            for p in legs:
                if kind == "cap":
                    cmds.append(f"set_load {edge['cap'] * f:.6g} [get_ports {u}_{p}]")
                else:
                    cmds.append(f"set_assigned_transition {edge['slew'] * f:.6g} [get_pins {u}/{p}]")
            want[u] = (kind, f > 1)
    ins = {p for p in ports if not re.search(r"_X(_N)?$", p)}
    v = (f"module fs_limits ({', '.join(ports)});\n"
         + "".join(f"  {'input' if p in ins else 'output'} {p};\n" for p in ports)
         + "\n".join(insts) + "\nendmodule\n")
    (workdir / "limits.v").write_text(v)
    (workdir / "limits.lib").write_text(text)
    (workdir / "limits.tcl").write_text(STA_LIMITS.format(lib=workdir / "limits.lib",
                                                          v=workdir / "limits.v", cmds="\n".join(cmds)))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(workdir / "limits.tcl")],
                       capture_output=True, text=True, timeout=300, cwd=workdir)
    out = r.stdout + r.stderr
    if "@@ done" not in out:
        raise FsError(f"OpenSTA did not finish the limit checks:\n{out[-2000:]}")
    flagged = {"cap": set(), "slew": set()}
    part = None
    for ln in out.splitlines():
        if ln.strip() in ("max capacitance", "max slew"):
            part = "cap" if "capacitance" in ln else "slew"
        m = re.match(r"^(\S+)/(X|X_N)\s.*\(VIOLATED\)", ln)
        if m and part:
            flagged[part].add(m.group(1))
    errs = []
    for u, (kind, past) in want.items():
        what = ("max_capacitance" if kind == "cap" else "default_max_transition")
        f = PAST if past else INSIDE
        if past and u not in flagged[kind]:
            errs.append(f"{u}: {f:g}x {what} not flagged by OpenSTA")
        if not past and u in flagged[kind]:
            errs.append(f"{u}: {f:g}x {what} flagged by OpenSTA")
    return errs, out
