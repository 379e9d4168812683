"""STA of a real DSL path against ngspice of the same extracted path (issue 13).

The path: CMOS input `in` -> ls_c2d_x1 u1 -> dsl_buf_x1 u2 -> dsl_buf_x1 u3 ->
dsl_xor2_x1 u4 (B from ls_c2d_x1 u5, input `b` held at 0) -> ls_d2c_x1 u6 -> `out`
(CLOAD_OUT). Every DSL leg carries the same wire capacitance W to ground; each DSL
output pair has exactly its one receiver. All cells are the R+C extracted netlists
(build/pex) in ngspice; OpenSTA reads the Liberty and the same netlist, with W given to
it as net wire load (set_load on the nets) and the same input transition.

Timing. SPICE is run from both histories a pair can be in (input starting low: its
rise from DC, its fall 6 ns after an edge, another rise after an edge; input starting
high: its fall from DC), and the slower of the histories of each edge is compared with
STA, which states max delays. Compared segments, per edge of `in`:
  dsl3   u2 input pair crossing -> u4 output pair crossing (three DSL stages),
  path   `in` at VDD/2 -> `out` at VDD/2 (through ls_c2d_x1 and ls_d2c_x1).
DSL pins are timed at their differential crossing, as the Liberty states.

Power. The same path toggled by a square wave at F (100 MHz, 1 GHz), b held at 0, 0 and
5 fF per leg: SPICE average of VDD*I(VPWR) + VREF*I(VREF) of the six cells (each on
supplies of its own, summed) over whole periods after settling, against OpenSTA
report_power (internal + switching + leakage of u1..u6) with `in` toggling twice per
clock period of 1/F. Per instance the two differ by design (a DSL cell's supply feeds
the load stage that pulls its DRIVER's output up; the Liberty gives that energy to the
driver); only the totals are compared.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import BUILD
from .. import corners as K
from ..errors import FsError
from ..tech.sky130 import models
from . import char

SLEW = 0.1          # ns, 20..80 % input transition of `in`
CLOAD_OUT = 0.005   # pF on `out`
WIRES = (0.0, 0.005)          # pF per DSL leg
FREQS = (1e8, 1e9)            # Hz
DSL_NETS = ("a", "a_n", "y", "y_n", "z", "z_n", "x", "x_n", "bb", "bb_n")
T1, T2, T3, TSTOP = 1.0, 7.0, 13.0, 19.0     # ns: edges of the timing benches
ACCURACY = 0.10     # STA vs SPICE delay, issue 13
POWER_ACCURACY = 0.20

VERILOG = """module fs_sta_path (in, b, out);
  input in, b;
  output out;
  wire a, a_n, y, y_n, z, z_n, x, x_n, bb, bb_n;
  ls_c2d_x1 u1 (.A(in), .X(a), .X_N(a_n));
  dsl_buf_x1 u2 (.A(a), .A_N(a_n), .X(y), .X_N(y_n));
  dsl_buf_x1 u3 (.A(y), .A_N(y_n), .X(z), .X_N(z_n));
  dsl_xor2_x1 u4 (.A(z), .A_N(z_n), .B(bb), .B_N(bb_n), .X(x), .X_N(x_n));
  ls_c2d_x1 u5 (.A(b), .X(bb), .X_N(bb_n));
  ls_d2c_x1 u6 (.A(x), .A_N(x_n), .X(out));
endmodule
"""
# instance -> (cell, {port: net})
INSTS = {
    "u1": ("ls_c2d_x1", {"A": "in", "X": "a", "X_N": "a_n"}),
    "u2": ("dsl_buf_x1", {"A": "a", "A_N": "a_n", "X": "y", "X_N": "y_n"}),
    "u3": ("dsl_buf_x1", {"A": "y", "A_N": "y_n", "X": "z", "X_N": "z_n"}),
    "u4": ("dsl_xor2_x1", {"A": "z", "A_N": "z_n", "B": "bb", "B_N": "bb_n", "X": "x",
                           "X_N": "x_n"}),
    "u5": ("ls_c2d_x1", {"A": "b", "X": "bb", "X_N": "bb_n"}),
    "u6": ("ls_d2c_x1", {"A": "x", "A_N": "x_n", "X": "out"}),
}


def _n(x: float) -> str:
    return f"{x:.6g}"


def _copy(tag: str, cc: dict, vref: float, wire: float, stim: str,
          own: bool = False) -> list[str]:
    """One copy of the path, nets prefixed with `tag`, own VPWR/VREF sources; own=True:
    each instance on VPWR/VREF sources of its own (V{tag}{u}p / V{tag}{u}r), so that its
    power can be set beside STA's per-instance report."""
    L = [f"V{tag}in {tag}_in 0 {stim}", f"V{tag}b {tag}_b 0 0",
         f"C{tag}out {tag}_out 0 {_n(CLOAD_OUT)}p"]
    sups = [f"{tag}{u}" for u in INSTS] if own else [tag]
    for g in sups:
        L += [f"V{g}p {g}_vp 0 {_n(cc['vdd'])}", f"V{g}r {g}_vr 0 {_n(vref)}"]
    for n in DSL_NETS:
        if wire > 0:
            L.append(f"C{tag}w{n} {tag}_{n} 0 {_n(wire)}p")
    for u, (cell, conn) in INSTS.items():
        g = f"{tag}{u}" if own else tag
        c = {p: f"{tag}_{n}" for p, n in conn.items()}
        c.update({"VREF": f"{g}_vr", "VPWR": f"{g}_vp", "VPB": f"{g}_vp", "VGND": "0",
                  "VNB": "0"})
        L.append(char.inst(f"{tag}{u}", cell, c))
    return L


POWER_SETTLE = {1e8: (2, 2), 1e9: (5, 5)}   # periods to settle, periods averaged


def deck(corner: str, part: str, wires=WIRES, freqs=FREQS, power_wires=WIRES) -> tuple[str, dict]:
    """part 'timing': the path from both histories at every wire (19 ns, 5 ps steps);
    part 'power': one copy per frequency, square wave, averaged over whole periods."""
    cc = char.check_corner(corner)
    vdd, vref = cc["vdd"], K.vref(corner)
    nets = char.netlists(list(char.CELLS))
    tr = SLEW / char.SLEW_FRAC
    L = [f"* fractionswing pathcheck {corner} {part}", models(cc["process"])]
    L += [f".include {p}" for p in nets.values()]
    L.append(f".temp {_n(cc['temp'])}")
    up = (f"pwl(0 0 {T1}n 0 {_n(T1 + tr)}n {_n(vdd)} {T2}n {_n(vdd)} {_n(T2 + tr)}n 0 "
          f"{T3}n 0 {_n(T3 + tr)}n {_n(vdd)})")
    dn = f"pwl(0 {_n(vdd)} {T1}n {_n(vdd)} {_n(T1 + tr)}n 0)"
    meta = {"timing": [], "power": []}
    k = 0
    if part == "timing":
        for w in wires:
            for h, stim in (("lo", up), ("hi", dn)):
                tag = f"t{k}"
                k += 1
                L += _copy(tag, cc, vref, w, stim)
                meta["timing"].append({"tag": tag, "wire": w, "hist": h})
        tstop, step = TSTOP, "5p"
    else:
        tstop = 0.0
        for w in power_wires:
            for f in freqs:
                per = 1e9 / f
                tag = f"p{k}"
                k += 1
                stim = (f"pulse(0 {_n(vdd)} {_n(T1)}n {_n(tr)}n {_n(tr)}n {_n(per / 2 - tr)}n "
                        f"{_n(per)}n)")
                L += _copy(tag, cc, vref, w, stim, own=True)
                ns, nm = POWER_SETTLE[f]
                t0 = T1 + ns * per
                meta["power"].append({"tag": tag, "freq": f, "wire": w, "period": per,
                                      "from": t0, "to": t0 + nm * per})
                tstop = max(tstop, t0 + nm * per)
        step = "10p"
    C = [".control", "set noaskquit", f"tran {step} {_n(tstop)}n"]
    half = vdd / 2
    for t in meta["timing"]:
        g = t["tag"]
        C += [f"let {g}_a = v({g}_a) - v({g}_a_n)", f"let {g}_x = v({g}_x) - v({g}_x_n)",
              f"let {g}_i = v({g}_in) - {_n(half)}", f"let {g}_o = v({g}_out) - {_n(half)}"]
        edges = ((("r", T1, T2), ("f", T2, T3), ("r", T3, TSTOP)) if t["hist"] == "lo"
                 else (("f", T1, T2),))
        ev = []
        for n, (e, ta, tb) in enumerate(edges):
            kw = "rise" if e == "r" else "fall"
            for s in "aiox":
                C.append(f"meas tran {g}e{n}{s} when {g}_{s}=0 {kw}=1 from={ta}n to={tb}n")
            ev.append(f"e{n}={e}:$&{g}e{n}i:$&{g}e{n}a:$&{g}e{n}x:$&{g}e{n}o")
        C.append(f'echo "@@ kind=t tag={g} ' + " ".join(ev) + '"')
    for p in meta["power"]:
        g = p["tag"]
        ev = []
        for u in INSTS:
            C += [f"let {g}{u}_pw = -(i(V{g}{u}p)*{_n(vdd)} + i(V{g}{u}r)*{_n(vref)})",
                  f"meas tran {g}{u}pw avg {g}{u}_pw from={_n(p['from'])}n to={_n(p['to'])}n"]
            ev.append(f"{u}=$&{g}{u}pw")
        C += [f"let {g}pw = " + " + ".join(f"{g}{u}pw" for u in INSTS),
              f'echo "@@ kind=p tag={g} pw=$&{g}pw {" ".join(ev)}"']
    C += ['echo "@@ kind=done"', "quit", ".endc"]
    return "\n".join(L + C) + "\n.end\n", meta


def spice(corners, workroot: Path | None = None, log=None, parts=("timing", "power")) -> dict:
    """{corner: {"timing": [{wire, edge, dsl3, path} worst history], "power": [{freq, W}]}}:
    one ngspice session per corner, in parallel."""
    if not shutil.which("ngspice"):
        raise FsError("ngspice not found on PATH")
    if workroot is None:
        from ..design.sim import run_dir
        with run_dir("spice", root=BUILD / "pathcheck") as work:
            return spice(corners, work, log, parts)
    workroot = Path(workroot)
    log = log or (lambda s: print(s, file=sys.stderr, flush=True))
    queue = []
    for c in corners:
        for part in parts:
            d, meta = deck(c, part)
            wd = workroot / c
            wd.mkdir(parents=True, exist_ok=True)
            queue.append((c, part, char.write_atomic(wd / f"{part}.cir", d), meta))
    njobs, running, jobs = char.jobs_default(), [], []
    while queue or running:         # at most FS_JOBS ngspice sessions at once
        while queue and len(running) < njobs:
            c, part, f, meta = queue.pop(0)
            running.append(char.start(f))
            jobs.append((c, part, f, meta, running[-1]))
            log(f"pathcheck: {c} {part}: ngspice started")
        running[0].wait()
        running = [p for p in running if p.poll() is None]
    got = {}
    for c, part, f, meta, p in jobs:
        text = f.with_suffix(".log").read_text(errors="replace")
        rows = char.parse_rows(text)
        if not rows or rows[-1].get("kind") != "done":
            raise FsError(f"pathcheck: ngspice did not finish {c} {part} ({f.with_suffix('.log')})")
        g = got.setdefault(c, {"rows": [], "meta": {"timing": [], "power": []}})
        g["rows"] += rows
        for k in ("timing", "power"):
            g["meta"][k] += meta[k]
    out = {}
    for c in corners:
        rows, meta = got[c]["rows"], got[c]["meta"]
        power = []
        for r in rows:
            if r.get("kind") == "p":
                m = next(t for t in meta["power"] if t["tag"] == r["tag"])
                power.append({"freq": m["freq"], "wire": m["wire"], "W": r["pw"],
                              "inst": {u: r[u] for u in INSTS}})
        out[c] = {"timing": worst_histories(rows, meta["timing"], c), "power": power}
    return out


HISTS_PER_EDGE = 2      # each edge of `in`: from DC and after an edge


def worst_histories(rows: list[dict], timing: list[dict], corner: str) -> list[dict]:
    """[{wire, edge, dsl3, path, hists}] per wire and edge of `in`: dsl3 and path each at
    their slowest history, from the timing rows of one corner's session. Every copy of
    the deck must have one row and every edge both histories, each crossing a number."""
    want = sorted(t["tag"] for t in timing)
    have = sorted(r["tag"] for r in rows if r.get("kind") == "t")
    if have != want:
        raise FsError(f"pathcheck {corner}: timing rows for {have or 'no copy'}, want {want}")
    best = {}
    for r in (r for r in rows if r.get("kind") == "t"):
        m = next(t for t in timing if t["tag"] == r["tag"])
        for k, v in r.items():
            if not re.fullmatch(r"e\d", k):
                continue
            try:
                e, ti, ta, tx, to = str(v).split(":")
                ti, ta, tx, to = (float(x) for x in (ti, ta, tx, to))
            except ValueError:
                raise FsError(f"pathcheck {corner}: a crossing was not found ({r['tag']} {k}: {v})") from None
            cur = best.setdefault((m["wire"], e), {"wire": m["wire"], "edge": e, "hists": []})
            cur["hists"].append({"hist": m["hist"], "edge_no": k, "dsl3": (tx - ta) * 1e9,
                                 "path": (to - ti) * 1e9})
    for (w, e), cur in best.items():
        if len(cur["hists"]) != HISTS_PER_EDGE:
            raise FsError(f"pathcheck {corner}: wire {w * 1e3:g} fF edge {e} timed in "
                          f"{len(cur['hists'])} histories, want {HISTS_PER_EDGE}")
        cur["dsl3"] = max(h["dsl3"] for h in cur["hists"])
        cur["path"] = max(h["path"] for h in cur["hists"])
    return sorted(best.values(), key=lambda x: (x["wire"], x["edge"]))


# ---------------------------------------------------------------- OpenSTA
STA = """read_liberty {lib}
read_verilog {v}
link_design fs_sta_path
create_clock -name vclk -period {period}
set_input_delay 0 -clock vclk [get_ports {{in b}}]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition {slew} [get_ports {{in b}}]
set_case_analysis 0 [get_ports b]
set_load {cout} [get_ports out]
{loads}
report_checks -rise_from [get_ports in] -through [get_pins u2/A] -through [get_pins u3/A] -through [get_pins u4/A] -to [get_ports out] -format full -fields {{input_pins}} -digits 5 -path_delay max
report_checks -fall_from [get_ports in] -through [get_pins u2/A] -through [get_pins u3/A] -through [get_pins u4/A] -to [get_ports out] -format full -fields {{input_pins}} -digits 5 -path_delay max
set_power_activity -input_ports in -activity 2.0 -duty 0.5
set_power_activity -input_ports b -activity 0.0 -duty 0.0
report_power -instances [get_cells u*] -digits 8
"""


def run_sta(lib: Path, wire: float, workdir: Path, period_ns: float = 10.0) -> str:
    if not shutil.which("sta"):
        raise FsError("OpenSTA `sta` not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    v = workdir / "fs_sta_path.v"
    v.write_text(VERILOG)
    loads = "\n".join(f"set_load {wire:g} [get_nets {n}]" for n in DSL_NETS)
    s = workdir / "sta.tcl"
    s.write_text(STA.format(lib=lib, v=v, period=period_ns, slew=SLEW, cout=CLOAD_OUT,
                            loads=loads))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(s)], capture_output=True,
                       text=True, timeout=300, cwd=workdir)
    return r.stdout + r.stderr


def sta_path(out: str) -> dict:
    """{'r'|'f': {'dsl3', 'path'}} (ns) from the two report_checks of run_sta."""
    res = {}
    reps = re.split(r"(?=Startpoint: )", out)
    reps = [r for r in reps if r.startswith("Startpoint")]
    if len(reps) < 2:
        raise FsError(f"OpenSTA gave {len(reps)} path reports (want 2):\n{out[-2000:]}")
    for e, rep in zip("rf", reps[:2]):
        arr = {}
        for m in re.finditer(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+)", rep, re.M):
            arr.setdefault(m.group(4), float(m.group(2)))
        try:
            x = arr["u4/X"] if "u4/X" in arr else arr["u4/X_N"]   # the leg STA found slower
            res[e] = {"dsl3": x - arr["u2/A"], "path": arr["out"] - arr["in"]}
        except KeyError as k:
            raise FsError(f"OpenSTA path report lacks {k}:\n{rep[-2000:]}") from None
    return res


def sta_power_insts(out: str) -> dict[str, dict]:
    """{instance: {internal, switching, leakage, total}} (W) from report_power -instances."""
    res = {}
    for m in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(u\d)$", out, re.M):
        res[m.group(5)] = dict(zip(("internal", "switching", "leakage", "total"),
                                   (float(m.group(k)) for k in (1, 2, 3, 4))))
    if sorted(res) != sorted(INSTS):
        raise FsError(f"OpenSTA report_power listed {len(res)} of {len(INSTS)} instances:\n{out[-2000:]}")
    return res


def sta_power(out: str) -> float:
    """Total power (W) of u1..u6 from report_power -instances."""
    return sum(v["total"] for v in sta_power_insts(out).values())


def compare(lib: Path, corner: str, sp: dict, workdir: Path) -> tuple[list[str], list[dict]]:
    """STA against the SPICE results `sp` (spice()[corner]) for every wire and edge, and
    report_power against SPICE power at each frequency. Returns (errors, rows)."""
    sta_t = {w: sta_path(run_sta(lib, w, workdir / f"w{w:g}"))
             for w in sorted({t["wire"] for t in sp["timing"]})}
    sta_p = {(p["wire"], p["freq"]): sta_power_insts(
        run_sta(lib, p["wire"], workdir / f"p{p['freq']:g}w{p['wire']:g}", period_ns=1e9 / p["freq"]))
        for p in sp["power"]}
    return judge(corner, sp, sta_t, sta_p)


def deviation(sta: float, spice: float, limit: float) -> tuple[float, bool]:
    """(STA - SPICE) / SPICE and whether it is within +-limit; a SPICE figure that is
    not a positive number, or a deviation that is not a number, is never within."""
    if not (isinstance(spice, (int, float)) and spice > 0):
        return float("nan"), False
    dev = (sta - spice) / spice
    return dev, abs(dev) <= limit


def judge(corner: str, sp: dict, sta_t: dict, sta_p: dict) -> tuple[list[str], list[dict]]:
    """The verdict of compare on figures already read (no tool is run): sta_t {wire:
    {edge: {seg: ns}}} from sta_path, sta_p {(wire, freq): {instance: {total, ...}}} from
    sta_power_insts. Each delay segment within ACCURACY and each power within
    POWER_ACCURACY of SPICE, on either side; a SPICE figure without its STA one is an
    error, never a pass. Returns (errors, rows)."""
    errs, rows = [], []
    for w in sorted({t["wire"] for t in sp["timing"]}):
        for t in (t for t in sp["timing"] if t["wire"] == w):
            for seg in ("dsl3", "path"):
                try:
                    g = sta_t[w][t["edge"]][seg]
                except KeyError:
                    raise FsError(f"pathcheck {corner}: no STA {seg} {t['edge']} at wire "
                                  f"{w * 1e3:g} fF") from None
                s = t[seg]
                dev, ok = deviation(g, s, ACCURACY)
                rows.append({"corner": corner, "wire": w, "edge": t["edge"], "seg": seg,
                             "sta": g, "spice": s, "dev": dev})
                if not ok:
                    errs.append(f"{corner} wire {w * 1e3:g} fF {seg} {t['edge']}: STA {g:.4f} ns, "
                                f"SPICE {s:.4f} ns ({dev:+.1%})")
    for p in sp["power"]:
        ins = sta_p.get((p["wire"], p["freq"]))
        if ins is None or sorted(ins) != sorted(INSTS):
            raise FsError(f"pathcheck {corner}: no STA power of every instance at wire "
                          f"{p['wire'] * 1e3:g} fF, {p['freq'] / 1e6:g} MHz")
        g = sum(v["total"] for v in ins.values())
        dev, ok = deviation(g, p["W"], POWER_ACCURACY)
        rows.append({"corner": corner, "wire": p["wire"], "edge": f"{p['freq'] / 1e6:g} MHz",
                     "seg": "power", "sta": g, "spice": p["W"], "dev": dev,
                     "inst": {u: {**ins[u], "spice": p["inst"][u]} for u in INSTS}})
        if not ok:
            errs.append(f"{corner} power wire {p['wire'] * 1e3:g} fF at {p['freq'] / 1e6:g} MHz: STA {g * 1e6:.3f} uW, "
                        f"SPICE {p['W'] * 1e6:.3f} uW ({dev:+.1%})")
    return errs, rows


def main(corners, libdir: Path | None = None) -> int:
    from ..design.sim import run_dir
    with run_dir("run", root=BUILD / "pathcheck") as work:      # this run's own folder
        return _main(corners, libdir, work)


def _main(corners, libdir: Path | None, work: Path) -> int:
    from . import liberty
    sp = spice(corners, workroot=work)
    bad = 0
    for c in corners:
        lib = liberty.lib_path(c) if libdir is None else Path(libdir) / char.CORNERS[c]["process"] / f"fractionswing__{c}.lib"
        errs, rows = compare(lib, c, sp[c], work / c / "sta")
        for r in rows:
            unit = 1e6 if r["seg"] == "power" else 1e3
            print(f"{c} W={r['wire'] * 1e3:g}fF {r['seg']:5s} {r['edge']:8s} "
                  f"STA {r['sta'] * unit:9.3f} SPICE {r['spice'] * unit:9.3f} "
                  f"{'uW' if r['seg'] == 'power' else 'ps'} {r['dev']:+.1%}")
            for u, v in r.get("inst", {}).items():     # where STA puts it vs each cell's supply
                print(f"    {u} {INSTS[u][0]:12s} STA internal {v['internal'] * 1e6:8.2f} "
                      f"switching {v['switching'] * 1e6:7.2f} leakage {v['leakage'] * 1e6:7.2f} "
                      f"| SPICE own supply {v['spice'] * 1e6:8.2f} uW")
        for e in errs:
            print("FAIL", e)
        bad += len(errs)
    return 1 if bad else 0
