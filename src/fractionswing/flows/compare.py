"""`fractionswing compare [--corner tt,ss,ff] [--wire 0,5] [CELL...]`: each DSL cell
against its kit counterpart (and, where one exists, its CVSL reference), every side
extracted by the same Magic R+C flow and run on the same bench. `--report` writes
docs/compare.md and docs/img/compare_<corner>.png (`make compare`).

THE COUNTERPART MAP lives here, in COMPARE (DSL cell -> kit cell, CVSL cell or None).
A cell of the map that the registry does not hold yet is reported as missing and skipped.

Netlists: our cells from build/pex/<cell>.spice (flows/pex.py, re-extracted when older
than the GDS); kit cells extracted by the same Magic R+C script from a one-cell copy of
the kit GDS under $PDK_ROOT, at run time, into the run's own folder (kit_netlist).

Each run works in a folder of its own (run): build/compare/run_XXXXXXXX, removed at the
end, or the caller's. The results alone leave it: the page and figures `--report` names.

Bench of one side (all nets of bench i are named b<i>_...), the same for every side:
  * every input is driven as a library user would drive it, from an ideal CMOS source
    (EDGE ramp) through two real cells:
      DSL   source -> ls_c2d_x1 -> dsl_buf_x1 -> DUT pair
      kit   source -> buf_1 -> buf_1 -> DUT input
      CVSL  source -> buf_1 -> {buf_1 -> P, inv_1 -> P_N}   (full-swing pair)
    and WIRE fF of wire on each DUT input leg;
  * every output drives one like cell (output 0 into the like cell's first input, the
    others into its last input: FA SUM -> A, COUT -> CIN) plus WIRE fF per leg; the like
    cell's other inputs are static 0 (DSL: through an ls_c2d_x1), its DSL outputs are
    terminated by dsl_term, kit and CVSL outputs are left open;
  * the DUT has its own VPWR(+VPB) source and its own VREF source; energy and static
    current are read from those two only (VDD * I(VPWR) + VREF * I(VREF)). A DSL cell's
    supply feeds the load stages that hold its INPUT pairs, a CMOS/CVSL cell's supply
    charges its OUTPUT: along a chain of like cells each scheme pays for every net once.

One ngspice session per corner runs every bench (all cells, sides and wires) in four
kinds of analysis (input sources re-programmed with `alter`):
  edges   history "edge": a vector walk that holds every single-input transition (each
          input, each assignment of the others, rise and fall) for PERIOD each, after a
          warm-up vector (the first input flipped), so that every timed arc (an Event: a
          transition that toggles an output, at its first place in the walk) comes
          PERIOD after another edge of the DUT's inputs, which the analysis finds in the
          waveform. Delay: from the DUT input's crossing (pair: v(P) = v(P_N); CMOS:
          VDD/2) to each output's (same rule). Every vector's outputs are read at SETTLE
          after the edge and must equal the cell's FUNCTION (a pair needs
          |v(X) - v(X_N)| >= MIN_DIFF): a bench whose DUT is broken or measured on the
          wrong leg fails. Static current: DUT supply current STATIC_AFTER after each
          timed input crossing (worst and mean).
  from_dc history "dc": every arc once more as the first edge after the DC operating
          point: one transient of T0 + PERIOD per arc (transient j times each bench's
          arc j), its sources at the arc's starting vector until T0, so that the
          transient's initial operating point is the idle state of that vector (no
          `uic`: a DSL pair's high leg idles higher than it sits a few ns after an
          edge). The outputs must read the FUNCTION of the starting vector at T0 and of
          the final one at T0 + SETTLE.
          Per arc the slower history counts: worst, mean and best per output are over
          the arcs, each at its slower history (the worst is thus the worst of every arc
          in both histories); each history's own worst is reported beside it. An arc
          timed in one history only is a bench error and its output gets no figure.
  energy  every input toggles once per op (all at the same instant, a new input vector
          that is the complement of the last), ops at 100 MHz and 1 GHz; energy per op
          integrated over whole ops after two settling ops. "per MHz": the slope
          (P(1 GHz) - P(100 MHz)) / 900 MHz in uW/MHz, the dynamic part without static.
          Also "in turn": one input toggles per op (A, B, A, B ...), so that every op
          toggles an XOR's output (with all inputs at once an XOR2's output stands still).
  dc      `op` at every input combination: DUT supply current, worst and mean.
Area: SIZE of the cell's LEF (ours: flows/lef.py on the current build; kit: the kit LEF).
"""
from __future__ import annotations

import itertools
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD
from .. import corners as K
from ..cells import describe, registry
from ..errors import FsError
from ..tech.sky130 import CELL_H, SITE_W, kit
from .sim import crossing

KIT = "sky130_fd_sc_hd__"
# DSL cell -> (kit counterpart, CVSL reference or None). The one place this is stated.
COMPARE = {
    "dsl_buf_x1": (KIT + "buf_1", None),
    "dsl_xor2_x1": (KIT + "xor2_1", None),
    "dsl_and2_x1": (KIT + "and2_1", None),
    "dsl_mux2_x1": (KIT + "mux2_1", None),
    "dsl_and3_x1": (KIT + "and3_1", None),
    "dsl_ao21_x1": (KIT + "a21o_1", None),
    "dsl_maj3_x1": (KIT + "maj3_1", None),
    "dsl_xor3_x1": (KIT + "xor3_1", "cvsl_xor3_x1"),
    "dsl_fa_x1": (KIT + "fa_1", "cvsl_fa_x1"),
}
def sites_um2(n: int) -> float:
    """The area of n sites of our SITE (issue 23 states 11 and 10 sites, rounded to 27.5
    and 25.0 um^2)."""
    return n * SITE_W * CELL_H / 1e6


# Targets of issues 10, 11 and 23, per cell: (figure, bound, issue). Ratio DSL / reference
# unless stated, at tt with 5 fF per leg unless the figure names its corners and wires
# (the extraction penalty: at every wire, 0 and 5 fF);
# met at or below the bound, except the "faster than" figures (STRICT): below it. Every
# cell also carries issue 10's "no slower than the kit with no wire" at tt (targets()).
TARGETS = {
    "dsl_xor2_x1": [("delay_kit", 0.45, "10, 23"), ("delay_kit_every", 1.0, "23"),
                    ("energy_1g_kit", 1.5, "10"), ("area_um2", 26.0, "10"), ("area_um2", sites_um2(11), "23"),
                    ("static_5ns_uA", 3.0, "10"), ("penalty", 1.35, "10, 23")],
    "dsl_and2_x1": [("area_um2", sites_um2(10), "23"), ("delay_kit_nowire_every", 1.0, "23")],
    "dsl_buf_x1": [("delay_kit", 0.6, "10"), ("area_um2", 13.0, "10")],
    "dsl_fa_x1": [("delay_kit_SUM", 0.35, "11"), ("delay_cvsl", 0.5, "11"),
                  ("energy_1g_kit", 1.0, "11"), ("area_kit", 2.0, "11")],
    "dsl_xor3_x1": [("delay_kit", 0.35, "11"), ("delay_cvsl", 0.5, "11"), ("energy_1g_kit", 1.0, "11")],
}
STRICT = {"delay_kit_every"}
# A cell's figures before a redraw, kept to set beside today's run in the report: "delay"
# (DSL ps, kit ps) per (corner, wire fF); "power" per (corner, wire fF): E/op at 1 GHz with
# every input toggling ("e_1G") and one input per op in turn ("e_1G_turn"), DSL fJ and kit
# fJ, and static current 5 ns after an edge, worst ("s5_max"), DSL uA and kit uA.
# dsl_buf_x1 at 11 sites (the search's plan), as `make compare` measured it at d17db93,
# before the stacked rows of issue 22 and before both histories were timed. dsl_xor2_x1
# at 21 sites and dsl_and2_x1 at 27, before issue 23's redraw, on this bench (both
# histories), by one `fractionswing compare --corner tt,ss,ff --wire 0,5 dsl_xor2_x1
# dsl_and2_x1` at 0b40996 (979 s).
EARLIER = {
    "dsl_buf_x1": {
        "what": "11 sites (search plan), `make compare` at d17db93 (each arc timed once, "
                "at its first place in the walk)",
        "delay": {("tt_025C_1v80", 0): (106, 99), ("tt_025C_1v80", 5): (142, 168),
                  ("ss_100C_1v60", 0): (165, 151), ("ss_100C_1v60", 5): (221, 256),
                  ("ff_n40C_1v95", 0): (76, 73), ("ff_n40C_1v95", 5): (101, 124)}},
    "dsl_xor2_x1": {
        "what": "21 sites (canvas.py), `fractionswing compare` at 0b40996",
        "delay": {("tt_025C_1v80", 0): (182, 213), ("tt_025C_1v80", 5): (231, 312),
                  ("ss_100C_1v60", 0): (299, 321), ("ss_100C_1v60", 5): (380, 463),
                  ("ff_n40C_1v95", 0): (123, 164), ("ff_n40C_1v95", 5): (156, 241)},
        "power": {("tt_025C_1v80", 5): {"e_1G": (157.3, 10.7), "e_1G_turn": (98.6, 28.2),
                                        "s5_max": (10.248, 0.013)}}},
    "dsl_and2_x1": {
        "what": "27 sites (search plan), `fractionswing compare` at 0b40996",
        "delay": {("tt_025C_1v80", 0): (176, 152), ("tt_025C_1v80", 5): (225, 196),
                  ("ss_100C_1v60", 0): (287, 250), ("ss_100C_1v60", 5): (369, 319),
                  ("ff_n40C_1v95", 0): (121, 106), ("ff_n40C_1v95", 5): (154, 138)},
        "power": {("tt_025C_1v80", 5): {"e_1G": (174.3, 21.3), "e_1G_turn": (110.5, 10.6),
                                        "s5_max": (11.027, 0.003)}}},
}
# Cells whose extraction penalty the report states (issues 22 and 23): the same bench
# once more with the DUT netlisted from its hand-drawn schematic (xschem, no layout
# parasitics; its driver and load stay extracted): extracted / schematic worst delay.
PENALTY = ("dsl_buf_x1", "dsl_xor2_x1", "dsl_and2_x1")
DRIVER, REPEATER, TERM = "ls_c2d_x1", "dsl_buf_x1", "dsl_term"
KIT_BUF, KIT_INV = KIT + "buf_1", KIT + "inv_1"
WORK = BUILD / "compare"        # each run's folder below it (run), never a shared one

T0 = 1e-9              # first edge
PERIOD = 6e-9          # one vector per PERIOD in the edge run
EDGE = 50e-12          # ideal CMOS source ramp
SETTLE = 5.5e-9        # outputs read this long after each vector's source edge
STATIC_AFTER = 5e-9    # static current read this long after the DUT input crossing
MIN_DIFF = 0.2         # V, a pair output closer than this reads as unknown
TSTEP, TMAX = 5e-12, 10e-12           # edge run: print step, largest time step
E_TSTEP, E_TMAX = 20e-12, 50e-12       # energy runs
# tag: (op rate, mode). "all": every input toggles at every op (the issues' figure);
# "turn": one input per op, in turn (A, B, A, B, ...), the activity of a datapath in which
# an XOR2's output toggles at every op. Window: whole ops after FIRST settling ops,
# window_ops() of them (both edges of every input the same number of times).
ENERGY = {"100M": (100e6, "all"), "1G": (1e9, "all"),
          "100M_turn": (100e6, "turn"), "1G_turn": (1e9, "turn")}
FIRST = 2


def window_ops(f: float, mode: str, n: int) -> int:
    k = 1 if f < 5e8 else 2
    return 4 * k if mode == "all" else 2 * n * k
MAX_SESSIONS = 3          # ngspice sessions at once: one per sign-off corner


# ---------------------------------------------------------------- parts (one netlist each)

@dataclass
class Part:
    name: str
    family: str           # dsl | kit | cvsl
    path: Path            # extracted R+C netlist
    subckt: str
    ports: list
    inputs: list          # logical inputs (DSL order)
    outputs: list
    pair: bool            # inputs and outputs are pairs P/P_N
    func: dict            # output -> expression over inputs (cells/describe.py)
    area: float           # um^2


def family(name: str) -> str:
    """kit, or the cell module's PAIRS (dsl | cvsl, cells/describe.py)."""
    if name.startswith(KIT):
        return "kit"
    return describe.spec(name)["pairs"] if name in registry.names() else "dsl"


def evaluate(func: dict, inputs: list, bits) -> dict:
    """{output: 0/1} of the cell's FUNCTION (cells/describe.py) at input bits."""
    state = dict(zip(inputs, bits))
    return {o: describe.evaluate(e, state) for o, e in func.items()}


def kit_spice_ports(name: str) -> list[str]:
    p = kit() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not p.is_file():
        raise FsError(f"kit SPICE netlist not found: {p}")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", p.read_text(), re.M)
    if not m:
        raise FsError(f"kit cell {name} not in {p}")
    return m.group(1).split()


def kit_area(name: str) -> float:
    p = kit() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    m = re.search(rf"^MACRO {re.escape(name)}\s*$.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                  p.read_text() if p.is_file() else "", re.M | re.S)
    if not m:
        raise FsError(f"no SIZE for {name} in {p}")
    return float(m.group(1)) * float(m.group(2))


def our_area(name: str) -> float:
    from . import lef
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.macro(name))
    if not m:
        raise FsError(f"no SIZE in the LEF of {name}")
    return float(m.group(1)) * float(m.group(2))


def kit_netlist(name: str, work: Path) -> Path:
    """The kit cell extracted (R+C) by flows/pex.py's Magic script from a one-cell copy
    of the kit GDS; ports in the kit SPICE order. In <work>/kit/, work being a run's own
    folder, once per folder, each file written whole (a temporary name in the same
    folder, then a rename).

    Not a cache that runs share: the same kit GDS, script and Magic give the same netlist
    but not the same file (the order of its coupling capacitors follows Magic's
    environment: its size, and with address randomization every run), and a file kept
    by cell name would outlive a change of the kit or the script."""
    import gdstk
    from . import arrays, pex
    out = Path(work) / "kit" / f"{name}.spice"
    if out.is_file():
        return out
    cell = arrays.kit_cell(name)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in [cell] + list(cell.dependencies(True)):
        lib.add(c)
    gds = arrays.write_atomic(lib, out.with_suffix(".gds"))
    text = pex.magic_extract(gds, name, "rc")
    return pex.write_atomic(out, pex.reorder_ports(text, name, kit_spice_ports(name)))


def subckt_of(path: Path) -> tuple[str, list]:
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not m:
        raise FsError(f"{path}: no .subckt")
    return m.group(1), m.group(2).split()


def our_netlist(name: str) -> Path:
    from .sim import pex_netlist
    return pex_netlist(name)


def make_part(name: str, func_of: str | None = None, path: Path | None = None,
              work: Path | None = None) -> Part:
    """A part from its netlist. Function, inputs and outputs come from the cell module
    of `func_of` (the DSL cell it is compared with) or of `name` itself; a kit cell is
    extracted into the run folder `work` (kit_netlist)."""
    fam = family(name)
    sp = describe.spec(func_of or name)
    inputs = [p for p, _ in sp["inputs"]]
    outputs = [p for p, _ in sp["outputs"]]
    func = sp["expr"]
    if fam == "kit":
        path = Path(path or kit_netlist(name, work))
        area = kit_area(name)
    else:
        if name != (func_of or name):                       # CVSL: its own module, same function
            f2 = describe.spec(name)["expr"]
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                if evaluate(f2, inputs, bits) != evaluate(func, inputs, bits):
                    raise FsError(f"{name}: FUNCTION differs from {func_of}'s")
        path = Path(path or our_netlist(name))
        area = our_area(name)
    sub, ports = subckt_of(path)
    need = inputs + outputs
    if fam != "kit":
        need += [p + "_N" for p in inputs + outputs]
    missing = [p for p in need if p not in ports]
    if missing:
        raise FsError(f"{path}: subckt {sub} lacks port(s) {', '.join(missing)}")
    return Part(name, fam, path, sub, ports, inputs, outputs, fam != "kit", func, area)


# ---------------------------------------------------------------- edge sequence

@dataclass
class Event:
    k: int                # vector index (edge at T0 + k * PERIOD)
    pin: str
    rise: bool
    others: dict          # the other inputs' values
    toggles: list         # outputs that change

    def label(self) -> str:
        o = ",".join(f"{p}={v}" for p, v in self.others.items())
        return f"{self.pin} {'rise' if self.rise else 'fall'}" + (f" ({o})" if o else "")


def sequence(inputs: list, func: dict) -> tuple[list, list]:
    """Vectors holding every single-input transition (each input, each assignment of
    the others, rise and fall) and the Events that toggle at least one output. Vector 0
    is a warm-up (all 0 but the first input) that no Event starts from: every Event
    then follows another edge by PERIOD (history "edge"; check_walk)."""
    vecs = [(1,) + tuple(0 for _ in inputs[1:]), tuple(0 for _ in inputs)]
    for i, p in enumerate(inputs):
        rest = [q for q in inputs if q != p]
        for others in itertools.product((0, 1), repeat=len(rest)):
            for b in (0, 1, 0):
                v = list(others)
                v.insert(i, b)
                if tuple(v) != vecs[-1]:
                    vecs.append(tuple(v))
    events, seen = [], set()
    for k in range(2, len(vecs)):
        a, b = vecs[k - 1], vecs[k]
        diff = [i for i in range(len(inputs)) if a[i] != b[i]]
        if len(diff) != 1:
            continue
        i = diff[0]
        key = (i, tuple(x for j, x in enumerate(b) if j != i), b[i])
        if key in seen:
            continue
        seen.add(key)
        ea, eb = evaluate(func, inputs, a), evaluate(func, inputs, b)
        tog = [o for o in func if ea[o] != eb[o]]
        if tog:
            events.append(Event(k, inputs[i], bool(b[i]),
                                {q: b[j] for j, q in enumerate(inputs) if j != i}, tog))
    return vecs, events


def check_walk(vecs: list, events: list) -> None:
    """History "edge": every Event's vector k comes PERIOD after an edge (vector k - 1
    differs from k - 2), none starts from the walk's DC point (vector 0)."""
    for e in events:
        if e.k < 2 or vecs[e.k - 1] == vecs[e.k - 2]:
            raise FsError(f"{e.label()} at vector {e.k} does not follow an edge in the walk")


def check_events(cell: str, events: list) -> None:
    """The edge sequence times exactly the benches cells/describe.py derives from the
    cell's FUNCTION (every output-toggling single-input transition), rise and fall."""
    want = {(pin, tuple(sorted(side.items())), rise, tuple(sorted(senses)))
            for pin, side, senses in describe.spec(cell)["benches"] for rise in (True, False)}
    have = {(e.pin, tuple(sorted(e.others.items())), e.rise, tuple(sorted(e.toggles))) for e in events}
    if have != want:
        raise FsError(f"{cell}: edge sequence times {len(have)} transitions, the description "
                      f"has {len(want)} (differ: {sorted(have ^ want)[:3]})")


# ---------------------------------------------------------------- deck

@dataclass
class Bench:
    label: str            # e.g. "dsl_xor2_x1/dsl/5f"
    cell: str             # the DSL cell of the comparison
    side: str             # dsl | kit | cvsl | schematic (the DSL DUT from its schematic)
    dut: Part
    like: Part            # the receiving like cell (normally the DUT's own netlist)
    wire: float           # F per leg
    vecs: list = field(default_factory=list)
    events: list = field(default_factory=list)


def _inst(name: str, part: Part, conn: dict, supply: dict | None = None) -> str:
    """An instance line, ports by name (supplies to the shared rails unless given)."""
    from .sim import instance
    return instance(name, part, {**(supply or {}), **conn})


class Deck:
    def __init__(self, corner: str, benches: list[Bench], support: dict, work: Path):
        self.corner = K.library(corner)
        c = K.parse(self.corner)
        self.proc, self.temp, self.vdd = c["process"], c["temp"], c["vdd"]
        self.vref = K.vref(self.corner)
        self.benches, self.support, self.work = benches, support, Path(work)
        self.probes: list[str] = []
        self.cols: list[dict] = []
        self.currents: list[str] = []

    def probe(self, node: str) -> int:
        self.probes.append(node)
        return len(self.probes)        # column in the edge file (0 = time)

    def current(self, node: str) -> int:
        self.currents.append(node)
        return len(self.currents)      # column in the energy files

    def _driver(self, n: str, fam: str, src: str, dst: str, dstn: str | None) -> list[str]:
        s = self.support
        if fam == "dsl":
            return [_inst(f"X{n}_c2d", s[DRIVER], {"A": src, "X": f"{n}_m", "X_N": f"{n}_mn"}),
                    _inst(f"X{n}_rep", s[REPEATER], {"A": f"{n}_m", "A_N": f"{n}_mn",
                                                     "X": dst, "X_N": dstn})]
        if fam == "kit":
            return [_inst(f"X{n}_b1", s[KIT_BUF], {"A": src, "X": f"{n}_m"}),
                    _inst(f"X{n}_b2", s[KIT_BUF], {"A": f"{n}_m", "X": dst})]
        return [_inst(f"X{n}_b1", s[KIT_BUF], {"A": src, "X": f"{n}_m"}),
                _inst(f"X{n}_b2", s[KIT_BUF], {"A": f"{n}_m", "X": dst}),
                _inst(f"X{n}_i2", s[KIT_INV], {"A": f"{n}_m", "Y": dstn})]

    def _static(self, n: str, fam: str) -> tuple[str, str | None, list]:
        """Nets holding a static logic 0 for a like cell's unused input."""
        if fam == "dsl":
            return f"{n}_z", f"{n}_zn", [_inst(f"X{n}_z", self.support[DRIVER],
                                              {"A": "0", "X": f"{n}_z", "X_N": f"{n}_zn"})]
        if fam == "cvsl":
            return "0", "vpwr", []
        return "0", None, []

    def _pin(self, L: list, conn: dict, p: str, t: str, c: str | None, wire: float) -> tuple:
        """Connect DUT pin p (and p_N) to nets t (c), each with `wire` to ground; probe them."""
        conn[p] = t
        L.append(f"C_{t} {t} 0 {wire:g}")
        if c:
            conn[p + "_N"] = c
            L.append(f"C_{c} {c} 0 {wire:g}")
        return self.probe(t), (self.probe(c) if c else None)

    def text(self) -> str:
        from ..design.sim import models, render
        L = [f"Vvpwr vpwr 0 {self.vdd}", f"Vvref vref 0 {self.vref:.4f}"]
        parts = {}
        for b in self.benches:
            for p in [b.dut, b.like]:
                parts.setdefault(p.subckt, p.path)
        for p in self.support.values():
            parts.setdefault(p.subckt, p.path)
        for i, b in enumerate(self.benches):
            n, d, fam = f"b{i}", b.dut, b.dut.family
            col = {"in": {}, "out": {}}
            conn = {}
            for p in d.inputs:
                src = f"{n}_{p}_s"
                L.append(f"V{n}_{p} {src} 0 PWL(0 0)")
                t, c = f"{n}_{p}", (f"{n}_{p}_n" if d.pair else None)
                L += self._driver(f"{n}_{p}", fam, src, t, c)
                col["in"][p] = self._pin(L, conn, p, t, c, b.wire)
            for j, o in enumerate(d.outputs):
                t, c = f"{n}_{o}", (f"{n}_{o}_n" if d.pair else None)
                col["out"][o] = self._pin(L, conn, o, t, c, b.wire)
                lk = b.like
                target = lk.inputs[0] if j == 0 else lk.inputs[-1]
                lc = {target: t}
                if c:
                    lc[target + "_N"] = c
                for q in lk.inputs:
                    if q != target:
                        z, zn, extra = self._static(f"{n}_{o}_{q}", fam)
                        L += extra
                        lc[q] = z
                        if zn:
                            lc[q + "_N"] = zn
                for q in lk.outputs:
                    lc[q] = f"{n}_{o}_y{q}"
                    if lk.pair:
                        lc[q + "_N"] = f"{n}_{o}_y{q}_n"
                        if fam == "dsl":
                            L.append(_inst(f"X{n}_{o}_t{q}", self.support[TERM],
                                           {"A": lc[q], "A_N": lc[q + "_N"]}))
                L.append(_inst(f"X{n}_like_{o}", lk, lc))
            L.append(f"V{n}_vdd {n}_vdd 0 {self.vdd}")
            sup = {"VPWR": f"{n}_vdd", "VPB": f"{n}_vdd"}
            if "VREF" in d.ports:
                L.append(f"V{n}_vref {n}_vref 0 {self.vref:.4f}")
                sup["VREF"] = f"{n}_vref"
            col["ivdd"] = self.probe(f"i(V{n}_vdd)")
            col["ivref"] = self.probe(f"i(V{n}_vref)") if "VREF" in d.ports else None
            col["e_ivdd"] = self.current(f"i(V{n}_vdd)")
            col["e_ivref"] = self.current(f"i(V{n}_vref)") if "VREF" in d.ports else None
            L.append(_inst(f"X{n}_dut", d, conn, sup))
            self.cols.append(col)
        return render("compare.sp", models=models(self.proc), temp=f"{self.temp:g}",
                      corner=self.corner,
                      includes="\n".join(f".include {p.resolve()}" for p in dict.fromkeys(parts.values())),
                      body="\n".join(L), control=self.control())

    # --- control
    def _alter(self, wave) -> list[str]:
        """alter lines setting every input source; wave(bench, input index) -> [(t, bit)]."""
        out = []
        for i, b in enumerate(self.benches):
            for k, p in enumerate(b.dut.inputs):
                pts = wave(b, k)
                pw = " ".join(f"{t:.5g} {v * self.vdd:.4g}" for t, v in pts)
                out.append(f"alter @V{'b'}{i}_{p}[pwl] = [ {pw} ]")
        return out

    def edge_wave(self, b: Bench, k: int):
        bits = [v[k] for v in b.vecs]
        pts = [(0.0, bits[0])]
        for j in range(1, len(bits)):
            t = T0 + j * PERIOD
            pts += [(t, bits[j - 1]), (t + EDGE, bits[j])]
        return pts

    @staticmethod
    def dc_wave(b: Bench, k: int, j: int):
        """Input k in transient j of history "dc": arc j's starting vector until T0, then
        its final one; a bench with fewer arcs holds its vector 0."""
        if j >= len(b.events):
            return [(0.0, b.vecs[0][k]), (1.0, b.vecs[0][k])]
        e = b.events[j]
        a, z = b.vecs[e.k - 1][k], b.vecs[e.k][k]
        return [(0.0, a), (T0, a), (T0 + EDGE, z)]

    def dc_runs(self) -> int:
        return max(len(b.events) for b in self.benches)

    @staticmethod
    def toggle_wave(f: float, nops: int, mode: str, k: int, n: int):
        """Input k of n: toggles at every op ("all") or at ops k, k + n, ... ("turn")."""
        pts, v = [(0.0, 0)], 0
        for j in range(nops):
            if mode == "all" or j % n == k:
                t = T0 + j / f
                pts += [(t, v), (t + EDGE, 1 - v)]
                v = 1 - v
        return pts

    def energy_ops(self, f: float, mode: str) -> int:
        return FIRST + max(window_ops(f, mode, len(b.dut.inputs)) for b in self.benches) + 1

    def edge_stop(self) -> float:
        return T0 + max(len(b.vecs) for b in self.benches) * PERIOD

    def file(self, tag: str) -> Path:
        return self.work / f"{tag}.txt"

    def control(self) -> str:
        C = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        vec = " ".join(p if p.startswith("i(") else f"v({p})" for p in self.probes)
        C += self._alter(self.edge_wave)
        C += [f"tran {TSTEP:g} {self.edge_stop():.5g} 0 {TMAX:g}",
              f"wrdata {self.file('edges')} {vec}", "destroy all"]
        for j in range(self.dc_runs()):
            # a transient of its own: its initial operating point is the DC point
            C += self._alter(lambda b, k, j=j: self.dc_wave(b, k, j))
            C += [f"tran {TSTEP:g} {T0 + PERIOD:.5g} 0 {TMAX:g}",
                  f"wrdata {self.file(f'from_dc_{j}')} {vec}", "destroy all"]
        cur = " ".join(self.currents)
        for tag, (f, mode) in ENERGY.items():
            nops = self.energy_ops(f, mode)
            C += self._alter(lambda b, k, f=f, nops=nops, mode=mode:
                             self.toggle_wave(f, nops, mode, k, len(b.dut.inputs)))
            C += [f"tran {E_TSTEP:g} {T0 + nops / f:.5g} 0 {E_TMAX:g}",
                  f"wrdata {self.file('energy_' + tag)} {cur}", "destroy all"]
        nin = max(len(b.dut.inputs) for b in self.benches)
        for s in range(2 ** nin):
            C += self._alter(lambda b, k, s=s: [(0.0, (s >> k) & 1), (1.0, (s >> k) & 1)])
            C.append("op")
            toks = []
            for i, b in enumerate(self.benches):
                e = f"-i(vb{i}_vdd)" + (f"-i(vb{i}_vref)" if "VREF" in b.dut.ports else "")
                C.append(f"let dc{i} = {e}")
                toks.append(f"b{i}=$&dc{i}")
            C.append(f"echo \"@@ kind=dc s={s} {' '.join(toks)}\"")
            C.append("destroy all")
        C.append("echo \"@@ kind=done\"")
        return "\n".join(C)


# ---------------------------------------------------------------- analysis

def read_data(path: Path) -> np.ndarray:
    if not Path(path).is_file():
        raise FsError(f"ngspice wrote no {Path(path).name} (see {Path(path).parent}/compare.log)")
    return np.loadtxt(path, skiprows=1, ndmin=2)


HIST = {"dc": "from DC", "edge": "after an edge"}     # history -> how the report says it


class Waves:
    """One data file of a deck: bench signals by column (pairs: true - complement,
    level 0; CMOS: the net, level VDD/2)."""

    def __init__(self, path: Path, vdd: float):
        self.E, self.vdd = read_data(path), vdd
        self.t = self.E[:, 0]

    def sig(self, pc):
        a, c = pc
        return (self.E[:, a] - self.E[:, c], 0.0) if c else (self.E[:, a], self.vdd / 2)

    def check(self, r: dict, col: dict, func: dict, inputs: list, vec, ts: float, what: str) -> None:
        """The outputs at ts read the FUNCTION of vec, else an error into r."""
        want = evaluate(func, inputs, vec)
        for o, pc in col["out"].items():
            y, _ = self.sig(pc)
            v = float(np.interp(ts, self.t, y))
            if pc[1]:
                got = None if abs(v) < MIN_DIFF else int(v > 0)
            else:
                got = 1 if v > 0.8 * self.vdd else 0 if v < 0.2 * self.vdd else None
            if got != want[o]:
                r["errors"].append(f"{what}vector {dict(zip(inputs, vec))}: {o} reads "
                                   f"{'?' if got is None else got} ({v:.3f} V), want {want[o]}")

    def time_arc(self, r: dict, col: dict, ev: Event, tk: float, hist: str) -> float | None:
        """Delays of an Event whose source edge is at tk into r["delays"][hist]; the
        DUT input crossing time (None, and an error, if it never crosses)."""
        yi, li = self.sig(col["in"][ev.pin])
        tin = crossing(self.t, yi, tk, tk + PERIOD, li)
        if tin is None:
            r["errors"].append(f"{ev.label()}, {HIST[hist]}: DUT input {ev.pin} never crosses")
            return None
        for o in ev.toggles:
            yo, lo = self.sig(col["out"][o])
            tout = crossing(self.t, yo, tin, tk + PERIOD, lo)
            if tout is None:
                r["errors"].append(f"{ev.label()}, {HIST[hist]}: output {o} never crosses")
                continue
            r["delays"][hist][o].append((tout - tin, ev.label()))
        return tin


def analyse(deck: Deck, dc_rows: list[dict]) -> list[dict]:
    W = Waves(deck.file("edges"), deck.vdd)
    dcw = [Waves(deck.file(f"from_dc_{j}"), deck.vdd) for j in range(deck.dc_runs())]
    vdd, res = deck.vdd, []
    for i, (b, col) in enumerate(zip(deck.benches, deck.cols)):
        d = b.dut
        r = {"label": b.label, "cell": b.cell, "side": b.side, "part": d.name,
             "wire": b.wire, "errors": [], "outputs": list(d.outputs),
             "delays": {h: {o: [] for o in d.outputs} for h in HIST},
             "static5": [], "area": d.area}
        # history "edge": the function at every vector of the walk, every arc timed
        for k, vec in enumerate(b.vecs):
            W.check(r, col, d.func, d.inputs, vec, T0 + k * PERIOD + SETTLE, "")
        iv = -W.E[:, col["ivdd"]] - (W.E[:, col["ivref"]] if col["ivref"] else 0.0)
        for ev in b.events:
            tk = T0 + ev.k * PERIOD
            # the edge PERIOD before (check_walk): seen on the DUT input it moved
            moved = [p for p, x, y in zip(d.inputs, b.vecs[ev.k - 2], b.vecs[ev.k - 1]) if x != y]
            y0, l0 = W.sig(col["in"][moved[0]])
            if crossing(W.t, y0, tk - PERIOD, tk, l0) is None:
                r["errors"].append(f"{ev.label()}: no edge of DUT input {moved[0]} in the "
                                   f"{PERIOD * 1e9:g} ns before it (history {HIST['edge']})")
            tin = W.time_arc(r, col, ev, tk, "edge")
            if tin is not None:
                r["static5"].append(float(np.interp(tin + STATIC_AFTER, W.t, iv)))
        # history "dc": arc j in transient j, from the starting vector's DC point
        for j, ev in enumerate(b.events):
            D, what = dcw[j], f"{HIST['dc']}, {ev.label()}: "
            D.check(r, col, d.func, d.inputs, b.vecs[ev.k - 1], T0, what + "before the edge, ")
            D.check(r, col, d.func, d.inputs, b.vecs[ev.k], T0 + SETTLE, what)
            D.time_arc(r, col, ev, T0, "dc")
        # energy
        for tag, (f, mode) in ENERGY.items():
            first, nwin = FIRST, window_ops(f, mode, len(d.inputs))
            D = read_data(deck.file("energy_" + tag))
            td = D[:, 0]
            ivd = -D[:, col["e_ivdd"]]
            ivr = -D[:, col["e_ivref"]] if col["e_ivref"] else np.zeros_like(td)
            ta, tb = T0 + (first - 0.5) / f, T0 + (first - 0.5 + nwin) / f
            m = (td >= ta) & (td <= tb)
            tw = np.concatenate(([ta], td[m], [tb]))

            def integ(y):
                return float(np.trapezoid(np.interp(tw, td, y), tw))
            r["e_" + tag] = (vdd * integ(ivd) + deck.vref * integ(ivr)) / nwin
        r["idc"] = [row[f"b{i}"] for row in dc_rows]
        res.append(r)
    return res


def summarize_delays(delays: dict) -> tuple[dict, list[str]]:
    """{output: summary} of {history: {output: [(delay, arc label)]}} and the errors.
    Each arc counts at its slower history; worst, mean and best are over the arcs so
    taken, and "hist" holds each history's own worst, mean and best. An output with an
    arc that one history lacks (or with no arc at all) gets no summary, only an error."""
    s, errs = {}, []
    outs = list(dict.fromkeys(o for h in HIST for o in delays[h]))
    for o in outs:
        per = {h: {lab: x for x, lab in delays[h].get(o, [])} for h in HIST}
        arcs = list(dict.fromkeys(lab for h in HIST for lab in per[h]))
        lost = [f"{lab} has no delay {HIST[h]}" for lab in arcs for h in HIST if lab not in per[h]]
        if lost or not arcs:
            errs.append(f"{o}: " + ("; ".join(lost) if lost else "no arc timed") + f": no worst delay of {o}")
            continue
        both = [max((per[h][lab], lab, h) for h in HIST) for lab in arcs]
        w, b = max(both), min(both)
        s[o] = {"worst": w[0], "worst_edge": f"{w[1]}, {HIST[w[2]]}", "worst_hist": w[2],
                "mean": sum(x for x, _, _ in both) / len(both),
                "best": b[0], "best_edge": f"{b[1]}, {HIST[b[2]]}", "n": len(both), "hist": {}}
        for h in HIST:
            hw = max((x, lab) for lab, x in per[h].items())
            s[o]["hist"][h] = {"worst": hw[0], "worst_edge": hw[1],
                               "mean": sum(per[h].values()) / len(arcs), "best": min(per[h].values())}
    return s, errs


def summarize(r: dict) -> dict:
    r["summary"], errs = summarize_delays(r["delays"])
    r["errors"] += errs
    f1, f2 = ENERGY["100M"][0], ENERGY["1G"][0]
    r["uw_per_mhz"] = (r["e_1G"] * f2 - r["e_100M"] * f1) / ((f2 - f1) / 1e6) * 1e6
    r["idc_max"] = max(r["idc"]) if r["idc"] else float("nan")
    r["idc_mean"] = sum(r["idc"]) / len(r["idc"]) if r["idc"] else float("nan")
    r["s5_max"] = max(r["static5"]) if r["static5"] else float("nan")
    r["s5_mean"] = sum(r["static5"]) / len(r["static5"]) if r["static5"] else float("nan")
    return r


# ---------------------------------------------------------------- running

def support_parts(work: Path | None = None) -> dict:
    """The driver, repeater and terminator cells of the benches (netlists only; kit
    cells extracted into the run folder `work`)."""
    out = {}
    for n in (DRIVER, REPEATER, TERM, KIT_BUF, KIT_INV):
        p = kit_netlist(n, work) if family(n) == "kit" else our_netlist(n)
        sub, ports = subckt_of(p)
        out[n] = Part(n, family(n), p, sub, ports, [], [], False, {}, 0.0)
    return out


def run_session(corner: str, benches: list[Bench], support: dict, work: Path,
                stages: dict | None = None) -> list[dict]:
    """One ngspice session; `stages` receives seconds per analysis (from the times its
    output files were written: start-up and edges, the transients from DC together, each
    energy run, then the DC points)."""
    from ..design import sim as dsim
    d = Deck(corner, benches, support, Path(work) / K.library(corner))
    d.work.mkdir(parents=True, exist_ok=True)
    text = d.text()
    tags = ["edges"] + [f"from_dc_{j}" for j in range(d.dc_runs())] + [f"energy_{t}" for t in ENERGY]
    for tag in tags:
        d.file(tag).unlink(missing_ok=True)
    t0 = time.time()
    rows = dsim.run(text, d.work, "compare")
    if stages is not None:
        last = t0
        for tag in tags:
            m = d.file(tag).stat().st_mtime if d.file(tag).is_file() else last
            key = "from_dc" if tag.startswith("from_dc_") else tag
            stages[key], last = stages.get(key, 0.0) + m - last, m
        stages["dc"] = time.time() - last
    dc = [r for r in rows if r.get("kind") == "dc"]
    for r in dc:
        for k, v in r.items():
            if k.startswith("b") and not isinstance(v, float):
                raise FsError(f"{corner}: DC current of {k} not measured (see {d.work}/compare.log)")
    return [summarize(r) for r in analyse(d, dc)]


def parse_list(spec, conv, what: str) -> list:
    items = [x.strip() for x in (spec.split(",") if isinstance(spec, str) else spec) if str(x).strip()]
    if not items:
        raise FsError(f"no {what} given")
    try:
        return [conv(x) for x in items]
    except ValueError:
        raise FsError(f"bad {what} '{spec}'") from None


def resolve(cells: list[str]) -> tuple[list[str], list[str]]:
    """(cells ready to compare, missing messages). Unknown names are errors."""
    for c in cells:
        if c not in COMPARE:
            raise FsError(f"no comparison for '{c}'; compared cells: {', '.join(COMPARE)}")
    ready, missing = [], []
    for c in cells or list(COMPARE):
        absent = [n for n in (c, COMPARE[c][1]) if n and n not in registry.names()]
        if c in absent:
            missing.append(f"{c}: missing (not in cells/registry.py yet), not compared")
        else:
            ready.append(c)
            if absent:
                missing.append(f"{c}: CVSL reference {absent[0]} missing (not in "
                               f"cells/registry.py yet), compared with the kit only")
    return ready, missing


def benches_for(cell: str, wires: list[float], dut_path: Path | None = None,
                work: Path | None = None) -> list[Bench]:
    kit, cvsl = COMPARE[cell]
    parts = [("dsl", make_part(cell))]
    dut_override = make_part(cell, path=dut_path) if dut_path else None
    parts.append(("kit", make_part(kit, func_of=cell, work=work)))
    if cvsl and cvsl in registry.names():
        parts.append(("cvsl", make_part(cvsl, func_of=cell)))
    out = []
    for side, p in parts:
        for w in wires:
            dut = dut_override if (side == "dsl" and dut_override) else p
            b = Bench(f"{cell}/{side}/{w * 1e15:g}f", cell, side, dut, p, w)
            b.vecs, b.events = sequence(p.inputs, p.func)
            check_events(cell, b.events)
            check_walk(b.vecs, b.events)
            out.append(b)
    return out


def schematic_benches(cell: str, wires: list[float], work: Path) -> list[Bench]:
    """The DSL benches of `cell` with its DUT netlisted from xschem/<cell>.sch, as subckt
    <cell>_schematic (a session holds one subckt per name: the extracted one's stays)."""
    from ..design import schematics
    text = schematics.netlist(cell, work / "schematic")
    text = re.sub(rf"^(\.subckt|\.ends)\s+{cell}\b", rf"\1 {cell}_schematic", text,
                  flags=re.M | re.I)
    path = work / "schematic" / f"{cell}_schematic.spice"
    path.write_text(text)
    out = []
    for b in benches_for(cell, wires, dut_path=path, work=work):
        if b.side == "dsl":
            b.side, b.label = "schematic", b.label.replace("/dsl/", "/schematic/")
            out.append(b)
    return out


def run(cells: list[str], corners: list[str], wires: list[float], work: Path | None = None,
        extra: list[Bench] | None = None, log=print, stages: dict | None = None,
        keep: bool = False) -> dict:
    """{corner: [result]} for every bench of `cells` (plus `extra` benches); `stages`
    receives {corner: {analysis: seconds}}.

    Kit netlists and sessions go in this run's own folder, so that two runs at once never
    share one (design/sim.run_dir): `work` when the caller gives it (used and kept), else
    a fresh build/compare/run_XXXXXXXX removed at the end (kept with `keep`, or when the
    run fails with an error naming a file in it)."""
    from ..design import sim as dsim
    with dsim.run_dir("run", work, keep, root=WORK) as wd:
        return _run(cells, corners, wires, wd, extra, log, {} if stages is None else stages)


def _run(cells: list[str], corners: list[str], wires: list[float], work: Path,
         extra: list[Bench] | None, log, stages: dict) -> dict:
    support = support_parts(work)
    benches = []
    for n, c in enumerate(cells, 1):
        t0 = time.monotonic()
        bs = benches_for(c, wires, work=work)
        if c in PENALTY:
            bs += schematic_benches(c, wires, work)
        benches += bs
        log(f"[{n}/{len(cells)}] {c}: netlists ready ({', '.join(sorted({b.dut.name for b in bs}))}) "
            f"{time.monotonic() - t0:.1f} s", flush=True)
    benches += list(extra or [])
    if not benches:
        raise FsError("nothing to compare")
    out = {}

    def one(corner):
        t0 = time.monotonic()
        st = stages.setdefault(corner, {})
        r = run_session(corner, benches, support, work, st)
        log(f"{corner}: ngspice session done, {len(benches)} benches, "
            f"{time.monotonic() - t0:.0f} s (" + ", ".join(f"{k} {v:.0f} s" for k, v in st.items())
            + ")", flush=True)
        return corner, r
    with ThreadPoolExecutor(max_workers=MAX_SESSIONS) as ex:
        for corner, r in ex.map(one, corners):
            out[corner] = r
            for c in cells:
                log(line(c, [x for x in r if x["cell"] == c], corner), flush=True)
    return out


# ---------------------------------------------------------------- reporting

def ps(x):
    return "—" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e12:.0f}"


def pick(rs, side, wire):
    for r in rs:
        if r["side"] == side and abs(r["wire"] - wire) < 1e-18:
            return r
    return None


def line(cell: str, rs: list[dict], corner: str) -> str:
    bits = []
    for w in sorted({r["wire"] for r in rs}):
        d, k = pick(rs, "dsl", w), pick(rs, "kit", w)
        for o in (d or k)["outputs"]:
            ds = d["summary"].get(o) if d else None
            dw = ds and ds["worst"]
            kw = k["summary"].get(o, {}).get("worst") if k else None
            rt = f" ({dw / kw:.2f}x)" if dw and kw else ""
            hs = f" {HIST[ds['worst_hist']]}" if ds else ""
            bits.append(f"{o}@{w * 1e15:g}f worst {ps(dw)}{hs} vs kit {ps(kw)} ps{rt}")
    errs = sum(len(r["errors"]) for r in rs)
    return f"  {corner} {cell}: " + "; ".join(bits) + (f"; {errs} ERROR(S)" if errs else "")


def ratio(a, b):
    return f"{a / b:.2f}" if a is not None and b else "—"


def report(res: dict, cells: list[str], missing: list[str], wires: list[float], path) -> str:
    corners = list(res)
    every = set(cells) | {m.split(":")[0] for m in missing} >= set(COMPARE)
    run = (f"`fractionswing compare --corner {','.join(short(c) for c in corners)} --wire "
           f"{','.join(f'{w * 1e15:g}' for w in wires)} --report {path}"
           + ("`" if every else f" {' '.join(cells)}`"))
    L = ["# DSL cells against the kit (and CVSL), after extraction", "",
         f"Generated by {run}" + (" (`make compare`: every cell of the comparison)" if every else
                                  " (the cells named; `make compare` runs every cell of the comparison)")
         + " (src/fractionswing/flows/compare.py, whose docstring states the bench). Do not edit by hand.", "",
         "Both sides are extracted by the same Magic R+C flow (kit cells from the kit GDS at run "
         "time) and run on the same bench: realistic drivers (DSL: ls_c2d_x1 -> dsl_buf_x1 -> DUT; "
         "kit: buf_1 -> buf_1 -> DUT; CVSL: buf_1 -> buf_1 / inv_1 pair), each output into one like "
         "cell, the wire capacitance stated per leg. Delay: every single-input transition that "
         "toggles the output (each input, each assignment of the others, rise and fall), DUT input "
         "crossing to output crossing (pairs: differential crossing; CMOS: VDD/2), in two histories: "
         "the first edge after the DC operating point (\"from DC\": a transient of its own that "
         f"starts idle at the transition's first input vector) and an edge {PERIOD * 1e9:g} ns after another "
         "(\"after an edge\": a walk through every transition). Each transition counts at its "
         "slower history: **the worst over every transition in both histories is the headline**, "
         "and the worst edge names its history; the mean and best are over the transitions so "
         "taken. Each history's own worst is in its own table. Energy per op: the DUT's own VPWR + VREF "
         "with every input toggling once per op (all at once), ops at 100 MHz and 1 GHz (for an XOR2 "
         "the output then does not toggle: the kit pays only its internal nodes), and with one input "
         "toggling per op in turn (\"in turn\": every op toggles an XOR's output); "
         "uW/MHz is the dynamic slope (P(1 GHz) - P(100 MHz)) / 900 MHz. Static current: DUT "
         "supply at DC (worst input state) and 5 ns after an input edge in the walk (worst edge). "
         "Area from LEF.",
         ""]
    if missing:
        L += ["**Not compared yet:**", ""] + [f"- {m}" for m in missing] + [""]
    errs = [(c, r["label"], e) for c in corners for r in res[c] for e in r["errors"]]
    if errs:
        L += ["**Bench errors (these figures are not valid):**", ""]
        L += [f"- {c} {lab}: {e}" for c, lab, e in errs[:40]] + [""]
    L += ["## Reading", ""] + reading(res, cells, wires)
    L += ["## Headline (worst delay and ratios)", ""]
    L += headline(res, cells, wires)
    L += histories(res, cells, wires)
    L += earlier(res, cells, wires)
    L += penalty(res, cells, wires)
    for c in corners:
        v = K.vref(K.library(c))
        L += [f"## {c} (VREF {v:.3f} V)", "", f"![comparison {c}](img/compare_{short(c)}.png)", "",
              "### Delay (ps)", "",
              "| cell | output | wire fF | side | part | worst | mean | best | worst / kit | mean / kit | worst edge |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, w, side, r, k in table_rows(res[c], cells, wires):
            for o, s in r["summary"].items():
                ks = k["summary"].get(o) if k else None
                L.append(f"| {cell} | {o} | {w * 1e15:g} | {side} | {r['part']} | {ps(s['worst'])} | "
                         f"{ps(s['mean'])} | {ps(s['best'])} | "
                         f"{ratio(s['worst'], ks and ks['worst'])} | {ratio(s['mean'], ks and ks['mean'])} | "
                         f"{s['worst_edge']} |")
        L += ["", "### Energy, static current, area", "",
              "| cell | wire fF | side | part | E/op 100 MHz fJ | E/op 1 GHz fJ | uW/MHz | "
              "E/op in turn 100 MHz fJ | E/op in turn 1 GHz fJ | "
              "I DC worst uA | I 5 ns worst uA | I 5 ns mean uA | area um^2 | E 1 GHz / kit | area / kit |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, w, side, r, k in table_rows(res[c], cells, wires):
            L.append(f"| {cell} | {w * 1e15:g} | {side} | {r['part']} | {r['e_100M'] * 1e15:.1f} | "
                     f"{r['e_1G'] * 1e15:.1f} | {r['uw_per_mhz']:.4f} | {r['e_100M_turn'] * 1e15:.1f} | "
                     f"{r['e_1G_turn'] * 1e15:.1f} | {r['idc_max'] * 1e6:.3f} | "
                     f"{r['s5_max'] * 1e6:.3f} | {r['s5_mean'] * 1e6:.3f} | {r['area']:.2f} | "
                     f"{ratio(r['e_1G'], k and k['e_1G'])} | {ratio(r['area'], k and k['area'])} |")
        L.append("")
    return "\n".join(L) + "\n"


def op_toggles(cell: str) -> list[str]:
    """Outputs that toggle when every input toggles at once (the energy op)."""
    sp = describe.spec(cell)
    inputs, f = [q for q, _ in sp["inputs"]], sp["expr"]
    a, b = evaluate(f, inputs, [0] * len(inputs)), evaluate(f, inputs, [1] * len(inputs))
    return [o for o in f if a[o] != b[o]]


def reading(res: dict, cells: list[str], wires: list[float]) -> list[str]:
    """Sentences computed from the figures: worst case first, then what DSL pays."""
    L = []
    first = next((c for c in res if c.startswith("tt")), next(iter(res)))
    for cell in cells:
        tog = op_toggles(cell)
        for c in [first]:
            rs = [r for r in res[c] if r["cell"] == cell]
            for w in wires:
                d, k = pick(rs, "dsl", w), pick(rs, "kit", w)
                if not d or not k:
                    continue
                parts = []
                for o, s in d["summary"].items():
                    ks = k["summary"].get(o)
                    if not ks:
                        continue
                    verdict = "faster" if s["worst"] < ks["worst"] else "**slower**"
                    sh, kh = s["hist"], ks["hist"]
                    parts.append(
                        f"{o} worst {ps(s['worst'])} ps ({s['worst_edge']}) vs {ps(ks['worst'])} ps "
                        f"({ks['worst_edge']}): {s['worst'] / ks['worst']:.2f}x, {verdict}; worst "
                        f"{HIST['dc']} / {HIST['edge']} {ps(sh['dc']['worst'])} / {ps(sh['edge']['worst'])} ps "
                        f"(kit {ps(kh['dc']['worst'])} / {ps(kh['edge']['worst'])} ps); mean "
                        f"{s['mean'] / ks['mean']:.2f}x; fastest edges {ps(s['best'])} vs {ps(ks['best'])} ps "
                        f"({s['best'] / ks['best']:.2f}x)")
                parts.append(
                    f"energy/op {d['e_1G'] / k['e_1G']:.1f}x the kit at 1 GHz and "
                    f"{d['e_100M'] / k['e_100M']:.1f}x at 100 MHz ({d['e_1G'] * 1e15:.0f} / "
                    f"{d['e_100M'] * 1e15:.0f} fJ vs {k['e_1G'] * 1e15:.0f} / {k['e_100M'] * 1e15:.0f} fJ; "
                    f"output{'s' if len(tog) != 1 else ''} toggling in that op: {', '.join(tog) or 'none'}); "
                    f"one input per op in turn: {d['e_1G_turn'] / k['e_1G_turn']:.1f}x at 1 GHz, "
                    f"{d['e_100M_turn'] / k['e_100M_turn']:.1f}x at 100 MHz")
                parts.append(f"static {d['s5_max'] * 1e6:.2f} uA 5 ns after an edge, {d['idc_max'] * 1e6:.3f} uA "
                             f"at DC (kit {k['s5_max'] * 1e6:.3f} / {k['idc_max'] * 1e6:.3f} uA)")
                parts.append(f"area {d['area']:.2f} vs {k['area']:.2f} um^2 ({d['area'] / k['area']:.1f}x)")
                L.append(f"- **{cell} vs {k['part'].replace(KIT, '')}, {short(c)}, {w * 1e15:g} fF**: "
                         + "; ".join(parts) + ".")
        span = []
        for c in res:
            for w in wires:
                d = pick([r for r in res[c] if r["cell"] == cell], "dsl", w)
                k = pick([r for r in res[c] if r["cell"] == cell], "kit", w)
                for o, sd in (d["summary"].items() if d and k else []):
                    if o in k["summary"]:
                        span.append((sd["worst"] / k["summary"][o]["worst"], short(c), w, o))
        if span:
            hi, lo = max(span), min(span)
            L.append(f"- **{cell}, every corner and wire**: worst-delay ratio to the kit from "
                     f"{lo[0]:.2f}x ({lo[1]}, {lo[2] * 1e15:g} fF) to {hi[0]:.2f}x ({hi[1]}, "
                     f"{hi[2] * 1e15:g} fF, {hi[3]})" + ("; **slower than the kit** there." if hi[0] > 1 else "."))
    L += ["", "Every figure comes from this run; the lines above are generated from the same numbers "
          "as the tables below, so they are re-stated whenever `make compare` runs again.", ""]
    return L


def table_rows(res_c: list[dict], cells: list[str], wires: list[float]):
    """(cell, wire, side, result, the kit result beside it) in table order."""
    for cell in cells:
        rs = [r for r in res_c if r["cell"] == cell]
        for w in wires:
            k = pick(rs, "kit", w)
            for side in ("dsl", "kit", "cvsl"):
                r = pick(rs, side, w)
                if r:
                    yield cell, w, side, r, k


def short(corner: str) -> str:
    """tt, ss, ff for the three aliased corners, else the full name (file names)."""
    n = K.library(corner)
    return next((a for a, full in K.ALIASES.items() if full == n), n)


def headline(res: dict, cells: list[str], wires: list[float]) -> list[str]:
    """Worst-delay ratios per corner and wire, then the issue targets."""
    L = ["| cell | output | corner | wire fF | DSL worst ps | DSL worst edge | kit worst ps | "
         "kit worst edge | DSL / kit | CVSL worst ps | DSL / CVSL |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for c in res:
            rs = [r for r in res[c] if r["cell"] == cell]
            for w in wires:
                d, k, v = pick(rs, "dsl", w), pick(rs, "kit", w), pick(rs, "cvsl", w)
                if not d:
                    continue
                for o, s in d["summary"].items():
                    ks = k and k["summary"].get(o)
                    kw, ke = (ks["worst"], ks["worst_edge"]) if ks else (None, "—")
                    vw = v and v["summary"].get(o, {}).get("worst")
                    L.append(f"| {cell} | {o} | {c} | {w * 1e15:g} | {ps(s['worst'])} | {s['worst_edge']} | "
                             f"{ps(kw)} | {ke} | {ratio(s['worst'], kw)} | {ps(vw) if v else '—'} | "
                             f"{ratio(s['worst'], vw)} |")
    L += ["", "Targets (issues 10, 11 and 23; tt with 5 fF per leg unless the figure names its "
          "corners and wires; — where this run does not hold what the figure needs):", "",
          "| cell | figure | measured | target | met | issue |", "|---|---|---|---|---|---|"]
    for cell in cells:
        for fig, op, want, have, issue in targets(res, cell):
            ok = {None: "—", True: "yes", False: "**no**"}[met(op, want, have)]
            L.append(f"| {cell} | {fig} | {'—' if have is None else f'{have:.3g}'} | {op} {want:g} | "
                     f"{ok} | {issue} |")
    return L + [""]


def histories(res: dict, cells: list[str], wires: list[float]) -> list[str]:
    """Each history's own worst delay per output, every side, beside the other's."""
    L = [f"## Worst delay in each history ({HIST['dc']}: the first edge after the DC point; "
         f"{HIST['edge']}: {PERIOD * 1e9:g} ns after another edge)", "",
         f"| cell | output | corner | wire fF | side | {HIST['dc']} ps | worst edge {HIST['dc']} | "
         f"{HIST['edge']} ps | worst edge {HIST['edge']} | {HIST['dc']} / {HIST['edge']} |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for c in res:
            rs = [r for r in res[c] if r["cell"] == cell]
            for w in wires:
                for side in ("dsl", "kit", "cvsl", "schematic"):
                    r = pick(rs, side, w)
                    for o, s in (r["summary"].items() if r else []):
                        a, b = s["hist"]["dc"], s["hist"]["edge"]
                        L.append(f"| {cell} | {o} | {c} | {w * 1e15:g} | {side} | {ps(a['worst'])} | "
                                 f"{a['worst_edge']} | {ps(b['worst'])} | {b['worst_edge']} | "
                                 f"{ratio(a['worst'], b['worst'])} |")
    return L + [""]


def worst_of(r) -> float | None:
    """The worst delay over a result's outputs; None when any output has no figure."""
    if not r or not r["summary"] or set(r.get("outputs", r["summary"])) - set(r["summary"]):
        return None
    return max(s["worst"] for s in r["summary"].values())


def penalty(res: dict, cells: list[str], wires: list[float]) -> list[str]:
    """Extraction penalty (PENALTY cells): the extracted DUT's worst delay over the same
    bench's with the DUT from its schematic."""
    L = []
    for cell in cells:
        rows = []
        for c in res:
            rs = [r for r in res[c] if r["cell"] == cell]
            for w in wires:
                d, s = worst_of(pick(rs, "dsl", w)), worst_of(pick(rs, "schematic", w))
                if d and s:
                    rows.append(f"| {c} | {w * 1e15:g} | {ps(s)} | {ps(d)} | {d / s:.2f} |")
        if rows:
            L += [f"### {cell}: extraction penalty (worst delay, extracted DUT / DUT from its "
                  "schematic, same bench)", "",
                  "| corner | wire fF | schematic ps | extracted ps | extracted / schematic |",
                  "|---|---|---|---|---|"] + rows + [""]
    return L


def earlier(res: dict, cells: list[str], wires: list[float]) -> list[str]:
    """Today's figures beside EARLIER's (a cell before its redraw), where both exist:
    worst delays, then energy per op at 1 GHz and static current 5 ns after an edge."""
    L = []
    for cell in cells:
        if cell not in EARLIER:
            continue
        e = EARLIER[cell]
        L += [f"### {cell} before and after its redraw (before: {e['what']})", "",
              "| corner | wire fF | before ps | kit ps | before / kit | now ps | kit ps | now / kit |",
              "|---|---|---|---|---|---|---|---|"]
        power = []
        for c in res:
            rs = [r for r in res[c] if r["cell"] == cell]
            for w in wires:
                b = e["delay"].get((c, round(w * 1e15)))
                d, k = pick(rs, "dsl", w), pick(rs, "kit", w)
                if not d or not k:
                    continue
                if b is not None:
                    dw, kw = worst_of(d), worst_of(k)
                    L.append(f"| {c} | {w * 1e15:g} | {b[0]} | {b[1]} | {b[0] / b[1]:.2f} | {ps(dw)} | "
                             f"{ps(kw)} | {ratio(dw, kw)} |")
                for key, (what, unit, scale) in EARLIER_POWER.items():
                    bp = e.get("power", {}).get((c, round(w * 1e15)), {}).get(key)
                    if bp is not None:
                        now, kn = d[key] * scale, k[key] * scale
                        power.append(f"| {c} | {w * 1e15:g} | {what} | {bp[0]:.3g} {unit} | "
                                     f"{bp[1]:.3g} {unit} | {now:.3g} {unit} | {kn:.3g} {unit} | "
                                     f"{ratio(bp[0], bp[1])} | {ratio(now, kn)} |")
        L.append("")
        if power:
            L += [f"{cell}, energy and static current before and after its redraw:", "",
                  "| corner | wire fF | figure | before | kit | now | kit | before / kit | now / kit |",
                  "|---|---|---|---|---|---|---|---|---|"] + power + [""]
    return L


# EARLIER's "power" figures: key -> (what, unit, scale from the result's SI value)
EARLIER_POWER = {"e_1G": ("E/op 1 GHz, every input at every op", "fJ", 1e15),
                 "e_1G_turn": ("E/op 1 GHz, one input per op in turn", "fJ", 1e15),
                 "s5_max": ("static 5 ns after an edge, worst", "uA", 1e6)}
SIGNOFF = ("tt", "ss", "ff")


def met(op: str, want: float, have: float | None) -> bool | None:
    """A target's verdict: `have` below `want` (op "<") or at or below it ("<="); None
    when the run holds no figure. A figure that is not a number is not met."""
    if have is None:
        return None
    return bool(have < want) if op == "<" else bool(have <= want)


def greatest_ratio(res: dict, cell: str, corners, wires, den: str = "kit") -> tuple | None:
    """(DSL / `den` side worst delay, corner, wire F) at its greatest over the corners
    (short names) and wires (F); None unless the run holds a figure at every one of them."""
    out = []
    for c in corners:
        full = K.library(c)
        rs = [r for r in res.get(full, []) if r["cell"] == cell]
        for w in wires:
            a, b = worst_of(pick(rs, "dsl", w)), worst_of(pick(rs, den, w))
            if not a or not b:
                return None
            out.append((a / b, c, w))
    return max(out) if out else None


def targets(res: dict, cell: str) -> list[tuple]:
    """(figure, op, bound, measured or None, issue) for TARGETS[cell] and the no-wire
    ratio at tt that issue 10 asks of every cell."""
    tt = next((c for c in res if c == K.library("tt")), None)
    rs = [r for r in res.get(tt, []) if r["cell"] == cell]
    d, k, v = pick(rs, "dsl", 5e-15), pick(rs, "kit", 5e-15), pick(rs, "cvsl", 5e-15)
    out = []

    def worst(r, o=None):
        if o is None:
            return worst_of(r)
        return r["summary"][o]["worst"] if r and o in r["summary"] else None

    def div(a, b):
        return a / b if a is not None and b else None
    for key, want, issue in TARGETS.get(cell, []):
        op = "<" if key in STRICT else "<="
        if key in ("delay_kit_every", "delay_kit_nowire_every"):
            ws = [0.0, 5e-15] if key == "delay_kit_every" else [0.0]
            g = greatest_ratio(res, cell, SIGNOFF, ws)
            where = f", greatest at {g[1]} {g[2] * 1e15:g} fF" if g else ""
            what = "every corner and wire" if key == "delay_kit_every" else "no wire, tt, ss and ff"
            out.append((f"worst delay / kit, {what}{where}", op, want, g and g[0], issue))
        elif key.startswith("delay_kit"):
            o = key.split("_")[2] if key.count("_") == 2 else None
            out.append((f"worst delay / kit{' ' + o if o else ''}", op, want, div(worst(d, o), worst(k, o)), issue))
        elif key == "delay_cvsl":
            out.append(("worst delay / CVSL", op, want, div(worst(d), worst(v)), issue))
        elif key == "penalty":         # stated at every wire: the greatest at tt
            g = greatest_ratio(res, cell, ("tt",), [0.0, 5e-15], den="schematic")
            where = f", greatest at {g[2] * 1e15:g} fF" if g else ""
            out.append((f"extraction penalty (extracted / schematic worst delay), every wire at tt{where}",
                        op, want, g and g[0], issue))
        elif key == "energy_1g_kit":
            out.append(("E/op 1 GHz / kit, every input at every op", op, want,
                        div(d and d["e_1G"], k and k["e_1G"]), issue))
            out.append(("E/op 1 GHz / kit, one input per op in turn (the pattern of issue 10's table)", op,
                        want, div(d and d["e_1G_turn"], k and k["e_1G_turn"]), issue))
        elif key == "area_um2":
            out.append(("area um^2", op, want, d["area"] if d else None, issue))
        elif key == "area_kit":
            out.append(("area / kit", op, want, div(d and d["area"], k and k["area"]), issue))
        elif key == "static_5ns_uA":
            out.append(("static 5 ns after an edge, worst, uA", op, want, d["s5_max"] * 1e6 if d else None, issue))
        else:
            raise FsError(f"{cell}: unknown target '{key}'")
    out.append(("worst delay / kit, no wire", "<=", 1.0,
                div(worst_of(pick(rs, "dsl", 0.0)), worst_of(pick(rs, "kit", 0.0))), "10"))
    return out


def plot(res_c: list[dict], cells: list[str], corner: str, path: Path) -> None:
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = []
    for cell in cells:
        for r in res_c:
            if r["cell"] == cell:
                for o, s in r["summary"].items():
                    rows.append((f"{r['part'].replace(KIT, 'kit ')} {o} {r['wire'] * 1e15:g}f", r, s))
    col = {"dsl": "C0", "kit": "C2", "cvsl": "C1", "schematic": "C7"}
    fig, ax = plt.subplots(1, 3, figsize=(12, 0.9 + 0.28 * max(len(rows), 4)))
    names = [n for n, _, _ in rows]
    y = np.arange(len(rows))
    ax[0].barh(y, [s["worst"] * 1e12 for _, _, s in rows], color=[col[r["side"]] for _, r, _ in rows])
    ax[0].scatter([s["mean"] * 1e12 for _, _, s in rows], y, color="k", s=10, zorder=3, label="mean")
    ax[0].set(xlabel="delay ps (bar: worst, dot: mean)", title=f"delay, {corner}")
    ax[0].set_yticks(y, names)
    ax[0].legend(loc="lower right", fontsize=7)
    ax[1].barh(y, [r["e_1G"] * 1e15 for _, r, _ in rows], color=[col[r["side"]] for _, r, _ in rows])
    ax[1].scatter([r["e_100M"] * 1e15 for _, r, _ in rows], y, color="k", s=10, zorder=3, label="100 MHz")
    ax[1].set(xlabel="fJ/op (bar: 1 GHz, dot: 100 MHz)", title="energy per op")
    ax[1].legend(loc="lower right", fontsize=7)
    ax[2].barh(y, [r["s5_max"] * 1e6 for _, r, _ in rows], color=[col[r["side"]] for _, r, _ in rows])
    ax[2].set(xlabel="uA", title="static current 5 ns after an edge (worst)")
    for a in ax[1:]:
        a.set_yticks(y, [""] * len(y))
    for a in ax:
        a.invert_yaxis()
        a.grid(True, axis="x", alpha=0.3)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=70)
    plt.close(fig)
    from ..design.sim import write_atomic
    write_atomic(path, buf.getvalue())


def main(cells, corner="tt,ss,ff", wire="0,5", report_path=None) -> int:
    corners = []
    for c in parse_list(corner, str, "corner"):
        n = K.library(c)
        if n not in corners:
            corners.append(n)
    wires = sorted(set(w * 1e-15 for w in parse_list(wire, float, "wire (fF)")))
    if any(w < 0 for w in wires):
        raise FsError(f"negative wire capacitance in '{wire}'")
    ready, missing = resolve(list(cells))
    for m in missing:
        print(m, flush=True)
    if not ready:
        print("compare: nothing to compare (every requested cell is missing)")
        return 1
    t0 = time.monotonic()
    res = run(ready, corners, wires)
    bad = 0
    for c in corners:
        for r in res[c]:
            for e in r["errors"]:
                print(f"ERROR {c} {r['label']}: {e}")
                bad += 1
    if report_path:
        from ..design.sim import write_atomic
        img = Path(report_path).parent / "img"          # the page links img/compare_<corner>.png
        for c in corners:
            plot(res[c], ready, c, img / f"compare_{short(c)}.png")
        write_atomic(Path(report_path), report(res, ready, missing, wires, report_path))
        print(f"wrote {report_path} and {', '.join(str(img / f'compare_{short(c)}.png') for c in corners)}")
    print(f"compare: {len(ready)} cell(s) x {len(corners)} corner(s), {bad} error(s), "
          f"{time.monotonic() - t0:.0f} s")
    return 1 if bad else 0
