"""`fractionswing margins [CELL...]`: every cell over process (tt ss ff sf fs),
temperature, supply, VREF and mismatch, in the sign-off bench of flows/sim.py
(extracted R+C netlist, DSL inputs from a real ls_c2d_x1, outputs into a real dsl_term,
expected values from Icarus on verilog/<cell>.v, swing bands of design/swing.yaml,
internal rails). Nothing of the bench is copied here: each point is a flows/sim.py Deck
run at another condition, and flows/sim.py's analyse() checks it.

A grid point is (process, temperature, VDD, VREF):
  * conditions: kit-style names (sf_125C_1v98) for every process x temperature x VDD of
    the set; VREF at each is what the library's own VREF source, vref_gen, delivers
    there (design/bias.vref_table(): a DC simulation at the condition, never a typed
    value), then that value -5 % and +5 %;
  * one ngspice session per condition (the VREF values are `alter`ed inside it), at most
    JOBS sessions at once; progress is printed per cell as each session ends.
Every point checks every cell: function against the Verilog model, every DSL net in its
swing band, the internal pair on the rails (flows/sim.py). A point passes when all three
hold.

Functional VREF window (nominal VDD, every process x temperature): VREF stepped over
WINDOW_STEPS (relative to vref_gen's VREF, up to VDD) in the same session; the window is
the run of VREF values where every cell passes that holds the library's VREF (function
only: "functional"; function, swing and rails: "all checks").

Sessions run once per group of benches of the same length (flows/sim.py runs a deck as
long as its longest bench), so a short bench does not idle beside the XOR's.

Monte Carlo: MC samples with the kit's mismatch models (`<process>_mm` sections, each
device instance draws its own mismatch) at tt_025C_1v80 at the library's VREF, and at
the worst grid point found (most failing cells, then smallest swing margin). Sample k is
drawn by `setseed k; mc_source` (reproducible: the same seed gives the same circuit);
the parse-time draw before the first mc_source is not used. VREF is held at the
library's value for the condition: the vref_gen's own mismatch is not part of this bench.

Sets: `full` (the issue's sweep, `make margins`) and `ci` (the reduced set tests/
test_margins.py runs: the skew corners sf and fs at -40 and 125 C, VDD -10 % and +10 %,
VREF and +-5 %, 8 MC samples at tt; no window, no worst-point MC).

A failing point is information: `main` exits 1 while any point fails, and names the
failing (cell, check) pairs that docs/unmet.md does not list (a row whose figure starts
"margins: <cell> <check>").
"""
from __future__ import annotations

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from .. import BUILD, ROOT
from .. import corners as K
from ..cells import registry
from ..errors import FsError
from . import sim

WORK = BUILD / "margins"        # the saved runs and default reports; each run's sessions in a
                                # folder of its own below it (run())
REPORT = ROOT / "docs" / "margins.md"
VDD_NOM = 1.8
JOBS = 3                      # ngspice sessions at once (the machine is shared)
# VREF window sweep at nominal VDD: these steps relative to vref_gen's VREF (the grid's
# own VREF steps are reused), values above VDD left out
WINDOW_STEPS = (-0.30, -0.20, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15)
MC_CHUNK = 10                 # MC samples per ngspice session
MC_BLOCK = 30                 # MC samples between two reports (3 sessions)


@dataclass(frozen=True)
class SweepSet:
    name: str
    processes: tuple
    temps: tuple
    vdd_steps: tuple          # relative to VDD_NOM
    vref_steps: tuple         # relative to vref_gen's VREF at the condition
    mc: int                   # samples per MC point
    mc_worst: bool            # also MC at the worst grid point
    window: bool              # VREF window sweep at nominal VDD
    window_vdds: bool = False  # the window sweep at every VDD of the set, not only nominal


SETS = {
    "full": SweepSet("full", K.PROCESSES, (-40, 25, 125), (-0.10, 0.0, 0.10),
                     (-0.05, 0.0, 0.05), 200, True, True),
    "ci": SweepSet("ci", ("sf", "fs"), (-40, 125), (-0.10, 0.10), (-0.05, 0.0, 0.05), 8, False, False),
    # every cell's functional VREF window alone (nominal VDD, every process x temperature):
    # what design/vref.py checks vref_gen's PVT and Monte Carlo VREF against
    "window": SweepSet("window", K.PROCESSES, (-40, 25, 125), (0.0,), (0.0,), 0, False, True),
    # the same at VDD -10 % and +10 % (about 70 min with 2 sessions on a shared machine)
    "window_vdd": SweepSet("window_vdd", K.PROCESSES, (-40, 25, 125), (-0.10, 0.10), (0.0,), 0, False,
                           True, True),
}


def get_set(name: str) -> SweepSet:
    if name not in SETS:
        raise FsError(f"unknown margins set '{name}' (choose from {', '.join(SETS)})")
    return SETS[name]


# ---------------------------------------------------------------- points

def conditions(s: SweepSet) -> list[str]:
    return [K.name_of(p, t, round(VDD_NOM * (1 + d), 2))
            for p in s.processes for t in s.temps for d in s.vdd_steps]


def step_label(step: float) -> str:
    return "VREF" if step == 0 else f"VREF{step * 100:+.0f}%"


def window_values(vnom: float, vdd: float, skip=()) -> list[float]:
    return [round(vnom * (1 + st), 4) for st in WINDOW_STEPS
            if st not in skip and vnom * (1 + st) <= vdd + 1e-9]


@dataclass
class Point:
    cond: str                 # kit-style condition name
    step: float | None        # VREF step (None: window or MC run)
    vref: float
    tag: str = ""             # MC: "mc<seed>", window: "w<vref mV>"
    lib: str = ""             # model section
    results: dict = field(default_factory=dict)     # cell -> sim.Result

    @property
    def label(self) -> str:
        if self.step is not None:
            return f"{self.cond} {step_label(self.step)} ({self.vref:.3f} V)"
        return f"{self.cond} {self.tag} ({self.vref:.3f} V)"

    def distance(self) -> int:
        """Steps away from nominal (tt, 25 C, 1.80 V, library VREF)."""
        c = K.parse(self.cond)
        return ((c["process"] != "tt") + (c["temp"] != 25) + (abs(c["vdd"] - VDD_NOM) > 1e-6)
                + bool(self.step))


def swing_margin(r: sim.Result) -> float:
    """Smallest distance (V) of any measured DSL level inside its band (negative:
    outside by that much). A band edge at 0 V (a low level may reach VGND) is checked
    by flows/sim.py but is no margin: a low leg sitting on VGND is not near failing."""
    bands, _ = sim.bands_for(r.cell)
    m = math.inf
    for net, lv in r.levels.items():
        for k, (mn, mx) in lv.items():
            lo, hi = bands[net][k]
            m = min(m, hi - mx, *([mn - lo] if lo > 0 else []))
    return m


def failure(r: sim.Result) -> str:
    """The first failing check of a result, in words."""
    if r.mismatches:
        i, o, w, g = r.mismatches[0]
        return f"func (vector {i} {o}={g}, want {w})"
    if r.swing_fail:
        return f"swing ({r.swing_fail[0]})"
    if r.rail_fail:
        return f"rails ({r.rail_fail[0]})"
    return ""


def kinds(r: sim.Result) -> list[str]:
    return [k for k, v in (("func", r.mismatches), ("swing", r.swing_fail), ("rails", r.rail_fail)) if v]


# ---------------------------------------------------------------- sessions

@dataclass
class Session:
    name: str
    cond: str
    lib: str
    vref: float               # the deck's own VREF (runs may alter it)
    points: list              # [(tag, pre-lines, Point)]
    benches: list = field(default_factory=list)
    deck: sim.Deck | None = None
    seconds: float = 0.0


def grid_session(cond: str, vnom: float, s: SweepSet) -> Session:
    proc = K.parse(cond)["process"]
    pts = []
    for i, st in enumerate(s.vref_steps):
        v = round(vnom * (1 + st), 4)
        pts.append((f"g{i}", [f"alter Vvref dc = {v}"], Point(cond, st, v, lib=proc)))
    return Session(cond, cond, proc, vnom, pts)


def window_session(cond: str, vnom: float, s: SweepSet) -> Session | None:
    """The window's VREF values beyond the grid's, at a nominal-VDD condition."""
    c = K.parse(cond)
    if not s.window or (not s.window_vdds and abs(c["vdd"] - VDD_NOM) > 1e-6):
        return None
    pts = []
    for v in window_values(vnom, c["vdd"], skip=s.vref_steps):
        tag = f"w{round(v * 1000)}"
        pts.append((tag, [f"alter Vvref dc = {v}"], Point(cond, None, v, tag, c["process"])))
    return Session(f"{cond}_w", cond, c["process"], vnom, pts) if pts else None


def mc_sessions(name: str, cond: str, vref: float, seeds: list[int]) -> list[Session]:
    lib = f"{K.parse(cond)['process']}_mm"
    out = []
    for k in range(0, len(seeds), MC_CHUNK):
        chunk = seeds[k:k + MC_CHUNK]
        # a seed given twice (a reproducibility check) runs twice, each into its own file
        pts = [(f"mc{sd}" + (f"r{i}" if sd in chunk[:i] else ""), [f"setseed {sd}", "mc_source"],
                Point(cond, None, vref, f"mc{sd}", lib)) for i, sd in enumerate(chunk)]
        out.append(Session(f"{name}_{k // MC_CHUNK}", cond, lib, vref, pts))
    return out


def groups(benches) -> list[list]:
    """Benches grouped by run length (number of vectors), longest first: a deck runs as
    long as its longest bench, so short benches do not idle beside a long one."""
    by = {}
    for b in benches:
        by.setdefault(len(b.vectors), []).append(b)
    return [by[k] for k in sorted(by, reverse=True)]


def split(sessions: list[Session], benches) -> list[Session]:
    """Each session once per bench group (same points, fresh Point objects whose
    results are merged back by `merge`)."""
    out = []
    for ss in sessions:
        for k, g in enumerate(groups(benches)):
            pts = [(tag, pre, p if k == 0 else Point(p.cond, p.step, p.vref, p.tag, p.lib))
                   for tag, pre, p in ss.points]
            out.append(Session(f"{ss.name}.{k}", ss.cond, ss.lib, ss.vref, pts, g))
    return out


def run_sessions(sessions: list[Session], benches, drv, ld, work: Path, jobs: int,
                 progress) -> None:
    """Run every session (each once per bench group), at most `jobs` at once; the
    results of all groups end in the sessions' own Points."""
    parts = split(sessions, benches)

    def one(ss: Session):
        w = work / ss.name
        w.mkdir(parents=True, exist_ok=True)
        d = sim.Deck(ss.cond, ss.benches, drv, ld, w, vref=ss.vref, lib=ss.lib,
                     runs=[(tag, pre) for tag, pre, _ in ss.points])
        ss.deck = d
        t0 = time.monotonic()
        sim.run_deck(d)
        ss.seconds = time.monotonic() - t0
        for tag, _, p in ss.points:
            for r in sim.analyse(d, d.data_of(tag), label=p.label):
                p.results[r.label] = r
            d.data_of(tag).unlink()          # raw waveforms are not kept
        return ss

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(one, ss) for ss in parts]
        for f in as_completed(futs):
            progress(f.result(), len(parts))
    by = {ss.name: ss for ss in sessions}
    for part in parts:
        ss = by[part.name.rsplit(".", 1)[0]]
        ss.seconds += part.seconds
        for (_, _, p), (_, _, q) in zip(ss.points, part.points):
            if p is not q:
                p.results.update(q.results)


# ---------------------------------------------------------------- the run

@dataclass
class Margins:
    set: SweepSet
    cells: list
    vnom: dict                                   # condition -> vref_gen VREF
    grid: list = field(default_factory=list)     # Points with step
    window: list = field(default_factory=list)   # Points of the window sweep
    mc: dict = field(default_factory=dict)       # name -> (Point of condition, [Points])
    seconds: dict = field(default_factory=dict)
    done: list = field(default_factory=list)     # phases complete
    phases: list = field(default_factory=list)   # phases started
    work: Path | None = None                     # where the sessions ran (see run())

    def worst_point(self) -> Point:
        def key(p: Point):
            rs = p.results.values()
            return (-sum(not r.ok for r in rs), min(swing_margin(r) for r in rs))
        return min(self.grid, key=key)


def run(cells=None, set_name: str = "full", work: Path | None = None, jobs: int = JOBS,
        benches=None, driver: Path | None = None, load: Path | None = None,
        out=sys.stdout, on_phase=lambda m: None, keep: bool = False) -> Margins:
    """Run a set over `cells` (every registered cell by default) or given benches
    (flows/sim.make_bench; labels name the results). Phases: grid, window, MC at tt,
    MC at the worst grid point; `on_phase(m)` after each but the last (m.done names
    the phases complete).

    Sessions and the vref_gen table run in a folder of this run's own (m.work), so that
    two runs at once never share one: `<work>/<set>` when the caller gives `work` (the
    caller's, kept), else a fresh build/margins/<set>_XXXXXXXX removed at the end (kept
    with `keep`, or when the run fails with an error naming a deck or log there)."""
    from ..design import sim as dsim
    s = get_set(set_name)
    t_all = time.monotonic()
    if benches is None:
        cells = list(cells or registry.names())
        for c in cells:
            registry.get(c)
        benches = [sim.make_bench(c) for c in cells]
    labels = [b.label for b in benches]
    drv = sim.read_netlist(driver or sim.pex_netlist(sim.DRIVER), sim.DRIVER)
    ld = sim.read_netlist(load or sim.pex_netlist(sim.LOAD), sim.LOAD)
    with dsim.run_dir(s.name, work / s.name if work is not None else None, keep, root=WORK) as wd:
        return _run(s, benches, labels, drv, ld, wd, jobs, out, on_phase, t_all)


def _run(s: SweepSet, benches, labels, drv, ld, wd: Path, jobs, out, on_phase, t_all) -> Margins:
    conds = conditions(s)
    extra = ["tt_025C_1v80"] if s.mc else []
    from ..design import bias
    t0 = time.monotonic()
    vnom = bias.vref_table(list(dict.fromkeys(conds + extra)), work=wd / "vref_gen")
    m = Margins(s, labels, vnom, work=wd)
    m.seconds["vref_gen"] = time.monotonic() - t0
    print(f"margins ({s.name}): {len(labels)} cells, {len(conds)} conditions x "
          f"{len(s.vref_steps)} VREF, VREF from vref_gen ({m.seconds['vref_gen']:.1f} s)", file=out)

    done, phases = [0], []
    m.phases = phases

    def progress(ss: Session, total: int):
        done[0] += 1
        pts = [p for _, _, p in ss.points]
        per = []
        for lab in [b.label for b in ss.benches]:
            n_ok = sum(p.results[lab].ok for p in pts)
            bad = next((p for p in pts if not p.results[lab].ok), None)
            per.append(f"{lab} {n_ok}/{len(pts)}" + (f" (first: {bad.label}: {failure(bad.results[lab])})" if bad else ""))
        print(f"[{phases[-1]} {done[0]}/{total}] {ss.name} ({ss.lib}, {len(pts)} runs, {ss.seconds:.0f} s): "
              + "; ".join(per), file=out, flush=True)

    t0 = time.monotonic()
    allss = []

    def phase(name, sessions):
        phases.append(name)
        done[0] = 0
        t1 = time.monotonic()
        run_sessions(sessions, benches, drv, ld, wd, jobs, progress)
        allss.extend(sessions)
        m.seconds[name] = m.seconds.get(name, 0.0) + time.monotonic() - t1
        print(f"{name}: {m.seconds[name]:.0f} s", file=out, flush=True)
        return [p for ss in sessions for _, _, p in ss.points]

    # phases in order of what they tell; each ends with `on_phase(m)` (report so far)
    m.grid = phase("grid", [grid_session(c, vnom[c], s) for c in conds])
    m.done.append("grid")
    on_phase(m)
    wss = [w for w in (window_session(c, vnom[c], s) for c in conds) if w]
    if wss:
        m.window = phase("window", wss)
        m.done.append("window")
        on_phase(m)
    def monte_carlo(key, at: Point, seed0):
        seeds = list(range(seed0, seed0 + s.mc))
        m.mc[key] = (at, [])
        for k in range(0, len(seeds), MC_BLOCK):          # the report grows block by block
            m.mc[key][1].extend(phase(f"mc_{key}", mc_sessions(f"mc_{key}_{k}", at.cond, at.vref,
                                                              seeds[k:k + MC_BLOCK])))
            if k + MC_BLOCK < len(seeds):
                on_phase(m)
        m.done.append(f"mc_{key}")

    if s.mc:
        tt = "tt_025C_1v80"
        monte_carlo("tt", Point(tt, 0.0, vnom[tt]), 1)
        if s.mc_worst:
            on_phase(m)
    if s.mc and s.mc_worst:
        w = m.worst_point()
        print(f"worst grid point: {w.label}; Monte Carlo there", file=out, flush=True)
        monte_carlo("worst", w, 1001)
    m.seconds["ngspice"] = time.monotonic() - t0
    m.seconds["sessions"] = {ss.name: ss.seconds for ss in allss}
    m.seconds["total"] = time.monotonic() - t_all
    return m


# ---------------------------------------------------------------- figures

def cell_summary(m: Margins, cell: str) -> dict:
    g = m.grid
    rs = [(p, p.results[cell]) for p in g]
    ok = [p for p, r in rs if r.ok]
    fails = [(p, r) for p, r in rs if not r.ok]
    delays = [(r.delay, p) for p, r in rs if r.delay is not None]
    margins = [(swing_margin(r), p) for p, r in rs]
    first = min(fails, key=lambda pr: (pr[0].distance(), swing_margin(pr[1])), default=None)
    out = {"n": len(rs), "pass": len(ok),
           "worst_delay": max(delays, key=lambda x: x[0]) if delays else None,
           "worst_margin": min(margins, key=lambda x: x[0]),
           "first_fail": (first[0], failure(first[1])) if first else None,
           "fails": fails}
    for k, (cp, pts) in m.mc.items():
        rr = [p.results[cell] for p in pts]
        d = np.array([r.delay for r in rr if r.delay is not None])
        sm = np.array([swing_margin(r) for r in rr])
        out[f"mc_{k}"] = {"cond": cp, "n": len(rr), "pass": sum(r.ok for r in rr),
                          "delay": (d.mean(), d.std(ddof=1)) if len(d) > 1 else None,
                          "margin": (sm.mean(), sm.std(ddof=1)) if len(sm) > 1 else None,
                          "worst_margin": float(sm.min()) if len(sm) else None,
                          "fails": [(p, failure(p.results[cell])) for p in pts if not p.results[cell].ok]}
    return out


def windows(m: Margins) -> dict:
    """{(process, temp): {"vref": library VREF, "func": (lo, hi) | None, "all": (lo, hi) | None}}:
    the run of passing VREF values (every cell) that holds the library's VREF (or the
    nearest passing one when it fails)."""
    by = {}
    wconds = {p.cond for p in m.window}
    for p in m.window + [q for q in m.grid if q.cond in wconds]:
        c = K.parse(p.cond)
        by.setdefault((c["process"], c["temp"], p.cond), []).append(p)
    out = {}
    for (proc, temp, cond), pts in by.items():
        pts.sort(key=lambda p: p.vref)
        vr = m.vnom[cond]
        res = {"vref": vr}
        for kind, good in (("func", lambda r: not r.mismatches), ("all", lambda r: r.ok)):
            ok = [all(good(r) for r in p.results.values()) for p in pts]
            if not any(ok):
                res[kind] = None
                continue
            i = int(np.argmin([abs(p.vref - vr) for p in pts]))
            if not ok[i]:
                i = min((j for j in range(len(pts)) if ok[j]), key=lambda j: abs(pts[j].vref - vr))
            lo = hi = i
            while lo > 0 and ok[lo - 1]:
                lo -= 1
            while hi < len(pts) - 1 and ok[hi + 1]:
                hi += 1
            res[kind] = (pts[lo].vref, pts[hi].vref, pts[lo].vref <= vr <= pts[hi].vref,
                         lo == 0, hi == len(pts) - 1)      # edges at the ends of the sweep
        out[(proc, temp)] = res
    return out


def plot(m: Margins, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = windows(m)
    procs = [p for p in m.set.processes if any(k[0] == p for k in w)]
    fig, axs = plt.subplots(1, len(procs), figsize=(2.3 * len(procs) + 0.6, 3.2), sharey=True, dpi=90)
    axs = np.atleast_1d(axs)
    for ax, proc in zip(axs, procs):
        temps = sorted(t for (p, t) in w if p == proc)
        for kind, col, lab in (("func", "tab:blue", "functional"), ("all", "tab:green", "all checks")):
            lo = [w[(proc, t)][kind][0] if w[(proc, t)][kind] else np.nan for t in temps]
            hi = [w[(proc, t)][kind][1] if w[(proc, t)][kind] else np.nan for t in temps]
            ax.fill_between(temps, lo, hi, color=col, alpha=0.25 if kind == "func" else 0.45, label=lab)
        ax.plot(temps, [w[(proc, t)]["vref"] for t in temps], "k.-", label="vref_gen VREF")
        ax.set_title(proc)
        ax.set_xlabel("T (C)")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel(f"VREF (V), VDD {VDD_NOM} V")
    axs[-1].legend(fontsize=7, loc="lower right")
    fig.suptitle("VREF window (every cell) vs temperature", fontsize=9)
    fig.tight_layout()
    tmp = path.with_name(f".{path.name}.tmp.png")
    fig.savefig(tmp)
    plt.close(fig)
    os.replace(tmp, path)


def _ps(x):
    return f"{x * 1e12:.0f} ps"


def _mv(x):
    return f"{x * 1e3:+.0f} mV"


def report(m: Margins, png: Path | None) -> str:
    s = m.set
    L = ["# Margins (issue 14)", "",
         "Written by `fractionswing margins` (src/fractionswing/flows/margins.py; `make margins`"
         " runs the full set). Do not edit by hand.", "",
         f"Set `{s.name}`: process {', '.join(s.processes)}; temperature "
         f"{', '.join(f'{t} C' for t in s.temps)}; VDD {', '.join(f'{VDD_NOM * (1 + d):.2f}' for d in s.vdd_steps)} V; "
         f"VREF = vref_gen at each condition (DC, design/bias.vref_table) and "
         f"{', '.join(step_label(x) for x in s.vref_steps if x)}: {len(m.grid)} points per cell. "
         f"Each point: the sign-off bench of flows/sim.py (extracted R+C cell, inputs from ls_c2d_x1, "
         f"outputs into dsl_term + {sim.WIRE_C * 1e15:g} fF/leg), function vs Icarus on the Verilog model, "
         f"swing bands ({sim.bands_for(_cell_kind(m, m.cells[0]))[1]}), internal rails. "
         f"Swing margin: the smallest distance of any DSL level inside its band (negative: outside).",
         ""]
    if s.mc:
        L += [f"Monte Carlo: {s.mc} samples, kit mismatch models (`<process>_mm`), seed k by `setseed k; "
              f"mc_source`; at tt_025C_1v80 (library VREF)"
              + (" and at the worst grid point (most failing cells, then smallest swing margin)" if s.mc_worst else "")
              + ". VREF held at the library's value (vref_gen's own mismatch is not in this bench).", ""]
    L += ["| cell | grid pass | worst delay | worst swing margin | fails first |"
          + "".join(f" MC {k}: pass, delay mean/sigma, margin mean/sigma |" for k in m.mc), "|---|---|---|---|---|"
          + "---|" * len(m.mc)]
    sums = {c: cell_summary(m, c) for c in m.cells}
    for c in m.cells:
        sm = sums[c]
        wd = f"{_ps(sm['worst_delay'][0])} ({sm['worst_delay'][1].label})" if sm["worst_delay"] else "-"
        wm = f"{_mv(sm['worst_margin'][0])} ({sm['worst_margin'][1].label})"
        ff = f"{sm['first_fail'][0].label}: {sm['first_fail'][1]}" if sm["first_fail"] else "none"
        row = f"| {c} | {sm['pass']}/{sm['n']} | {wd} | {wm} | {ff} |"
        for k in m.mc:
            mc = sm[f"mc_{k}"]
            d = f"{_ps(mc['delay'][0])} / {_ps(mc['delay'][1])}" if mc["delay"] else "-"
            g = f"{_mv(mc['margin'][0])} / {mc['margin'][1] * 1e3:.0f} mV" if mc["margin"] else "-"
            row += f" {mc['pass']}/{mc['n']}, {d}, {g} |"
        L.append(row)
    if m.mc:
        L += [""] + [f"MC {k}: {cp.label}." for k, (cp, _) in m.mc.items()]
    L += ["", "## Per cell", "",
          "Passing VREF points of each condition (of "
          f"{len(s.vref_steps)}); a failing point names its first failing check.", ""]
    for c in m.cells:
        L += [f"### {c}", "", "| process, T | " + " | ".join(f"VDD {VDD_NOM * (1 + d):.2f} V" for d in s.vdd_steps) + " |",
              "|---|" + "---|" * len(s.vdd_steps)]
        for proc in s.processes:
            for t in s.temps:
                row = f"| {proc} {t} C |"
                for d in s.vdd_steps:
                    cond = K.name_of(proc, t, round(VDD_NOM * (1 + d), 2))
                    pts = [p for p in m.grid if p.cond == cond]
                    ok = sum(p.results[c].ok for p in pts)
                    bad = [f"{step_label(p.step)}: {failure(p.results[c])}" for p in pts if not p.results[c].ok]
                    row += f" {ok}/{len(pts)}" + (" (" + "; ".join(bad) + ")" if bad else "") + " |"
                L.append(row)
        for k in m.mc:
            f = sums[c][f"mc_{k}"]["fails"]
            if f:
                L.append("")
                L.append(f"MC {k} failing samples ({len(f)}): " + "; ".join(f"{p.tag}: {why}" for p, why in f[:5])
                         + (" ..." if len(f) > 5 else ""))
        L.append("")
    if m.window:
        w = windows(m)
        L += ["## VREF window", "",
              f"VREF at vref_gen's value times 1 + ({', '.join(f'{x:+.2f}' for x in WINDOW_STEPS)}) "
              f"(up to VDD) at VDD {VDD_NOM} V; "
              "window: the run of VREF values where every cell passes that holds vref_gen's VREF "
              "(functional: function only; all checks: function, swing and rails); <= and >= mark an edge "
              "at the end of the sweep (the window reaches at least that far).", ""]
        if png:
            L += [f"![VREF window]({png.name})", ""]
        L += ["| process | T | vref_gen VREF | functional window | all-checks window |", "|---|---|---|---|---|"]

        def fmt(x):
            if x is None:
                return "none"
            return (f"{'<=' if x[3] else ''}{x[0]:.3f}..{'>=' if x[4] else ''}{x[1]:.3f} V"
                    + ("" if x[2] else " (VREF outside)"))
        for (proc, t), x in sorted(w.items(), key=lambda kv: (s.processes.index(kv[0][0]), kv[0][1])):
            L.append(f"| {proc} | {t:g} C | {x['vref']:.3f} V | {fmt(x['func'])} | {fmt(x['all'])} |")
        L.append("")
    allp = ["grid"] + (["window"] if s.window else []) + (["mc_tt"] if s.mc else []) + \
        (["mc_worst"] if s.mc and s.mc_worst else [])
    missing = [x for x in allp if x not in m.done]
    L += ["## Run time", "",
          f"{m.seconds.get('total', 0):.0f} s wall ({JOBS} ngspice sessions at once; vref_gen table "
          f"{m.seconds['vref_gen']:.0f} s; "
          + ", ".join(f"{x} {m.seconds[x]:.0f} s" for x in m.done if x in m.seconds)
          + "); bench/bench_margins.py prints it.", ""]
    if missing:
        got = "".join(f" ({k}: {len(v[1])} of {s.mc} samples)" for k, v in m.mc.items() if f"mc_{k}" in missing)
        L[2:2] = [f"**Incomplete run: phases complete {', '.join(m.done)}; not complete: "
                  f"{', '.join(missing)}{got}.**", ""]
    return "\n".join(L)


def _cell_kind(m: Margins, label: str) -> str:
    p = m.grid[0]
    return p.results[label].cell


def failing(m: Margins) -> dict:
    """{(cell, check): [Point]} of every failing grid and MC point."""
    out = {}
    pts = list(m.grid) + [p for _, ps in m.mc.values() for p in ps]
    for p in pts:
        for lab, r in p.results.items():
            for k in kinds(r):
                out.setdefault((lab, k), []).append(p)
    return out


def unlisted(bad: dict, rows: list[dict]) -> list[tuple]:
    """Failing (cell, check) pairs without an unmet row "margins: <cell> <check> ..."
    (issue 14)."""
    have = {tuple(r["figure"].split()[1:3]) for r in rows
            if r["figure"].startswith("margins: ") and r["issue"].strip() == "14"}
    return sorted(k for k in bad if k not in have)


PLANS = {
    "swing": "plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level "
             "follows VREF - Vtn by design: restate them per VDD/VREF (a change of the stated target: issue 30) or "
             "hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high",
    "rails": "plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low "
             "internal node stays below 0.2 VDD, or move VREF up there",
    "func": "plan: re-size the cascode/load ratio and the tree, or move VREF into the functional window",
}


def unmet_rows(m: Margins) -> list[str]:
    """docs/unmet.md rows for every failing (cell, check) of a run: figure, target,
    measured (count, worst point), where measured, issue."""
    out = []
    for (c, k), pts in sorted(failing(m).items()):
        ids = {id(q) for q in m.grid}
        grid = [p for p in pts if id(p) in ids]
        mc = [p for p in pts if id(p) not in ids]
        first = min(pts, key=lambda p: (p.distance(), swing_margin(p.results[c])))
        worst = min(pts, key=lambda p: swing_margin(p.results[c]))
        meas = (f"{len(grid)}/{len(m.grid)} grid points fail" + (f", {len(mc)} MC samples" if mc else "")
                + f"; nearest nominal {first.label}; worst {worst.label} "
                f"(swing margin {swing_margin(worst.results[c]) * 1e3:+.0f} mV); {PLANS[k]}")
        out.append(f"| margins: {c} {k} over the issue-14 grid ({m.set.name} set) | every point passes "
                   f"({k}) | {meas} | docs/margins.md | 14 |")
    return out


def write_text(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def save(m: Margins, path: Path) -> None:
    """The run's results (no waveforms), so that the report can be rendered again."""
    import pickle
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_bytes(pickle.dumps(m))
    os.replace(tmp, path)


def write_report(m: Margins, path: Path) -> Path | None:
    """docs/margins.md (or `path`) and its plot beside it, from the phases complete."""
    save(m, WORK / f"margins_{m.set.name}.pkl")
    png = path.with_suffix(".png") if m.window else None
    if png:
        plot(m, png)
    write_text(path, report(m, png))
    return png


def load(set_name: str) -> Margins:
    import pickle
    f = WORK / f"margins_{set_name}.pkl"
    if not f.is_file():
        raise FsError(f"no saved margins run {f} (run `fractionswing margins --set {set_name}`)")
    return pickle.loads(f.read_bytes())


def main(cells, set_name: str = "full", report_path: str | None = None, jobs: int = JOBS,
         render: bool = False) -> int:
    path = Path(report_path) if report_path else WORK / f"margins_{set_name}.md"
    if render:                       # the report again from the saved run, no simulation
        m = load(set_name)
        write_report(m, path)
        print(f"margins ({set_name}, saved run: {', '.join(m.done)}): report {path}")
        return 0
    t0 = time.monotonic()

    def partial(m):
        m.seconds["total"] = time.monotonic() - t0
        write_report(m, path)
        print(f"report so far ({', '.join(m.done)}): {path}", flush=True)
    m = run(cells, set_name, jobs=jobs, on_phase=partial)
    png = write_report(m, path)
    bad = failing(m)
    n = len(m.grid) * len(m.cells)
    ok = sum(r.ok for p in m.grid for r in p.results.values())
    print(f"margins ({set_name}): {ok}/{n} cell-points pass; report {path}"
          + (f", plot {png}" if png else "") + f" ({m.seconds['total']:.0f} s)")
    for (c, k), pts in sorted(bad.items()):
        print(f"  FAIL {c} {k}: {len(pts)} point(s), e.g. {pts[0].label}")
    from .. import unmet
    miss = unlisted(bad, unmet.rows())
    for row in unmet_rows(m):
        if tuple(row.split()[2:4]) in miss:
            print(f"  not in docs/unmet.md: {row}")
    return 1 if bad else 0
