"""`fractionswing sim --corner tt,ss CELL...`: functional and swing sign-off of the
cells on their extracted R+C netlists (build/pex/<cell>.spice, written by flows/pex.py).

One ngspice session per corner runs every requested cell at once (corners in parallel).
Bench of one cell (all nets named b<i>_...):

  * every logical input p is an ideal full-swing CMOS PWL source (EDGE rise/fall);
    a DSL input pair p/p_N is made from it by a real, extracted ls_c2d_x1, with WIRE_C on
    each leg; a CMOS input (ls_c2d_x1 under test) takes the source directly;
  * every DSL output pair is loaded by a real, extracted dsl_term plus WIRE_C per leg;
    a CMOS output (ls_d2c_x1) by CMOS_C;
  * a CVSL pair (a cell with PAIRS = "cvsl": full swing, no load stage) is driven by the
    ideal source and its ideal complement, and loaded by CMOS_C per leg;
  * the vectors (tests/cases/sim/<cell>.vec, every input combination, each transition
    between combinations at least once for two-input cells) change every PERIOD; each is
    read SAMPLE after the CMOS source edge starts.

Checks, per cell and corner:
  func   outputs at SAMPLE equal the Icarus simulation of verilog/<cell>.v on the same
         vectors. A DSL output is read at the differential crossing: its value is the sign
         of v(X) - v(X_N), and |v(X) - v(X_N)| < MIN_DIFF counts as unknown (a mismatch).
         A CMOS output is 1 above 0.8 VDD, 0 below 0.2 VDD, else unknown.
  swing  every DSL net of the cell (inputs as held by the cell's own load stage, outputs
         as held by the receiving dsl_term) sits in its band at every SAMPLE: the high leg
         in `high`, the low leg in `low` (src/fractionswing/design/swing.yaml if present,
         else src/fractionswing/flows/sim_bands.yaml). A net's band is found by its role
         and leg (net_roles, from cells/describe.py: dsl_in, dsl_out, cvsl; true P or
         comp P_N), never by its pin name.
  rails  each load stage on a DSL input rebuilds the full-swing internal pair: the
         cascode drain (found in the extracted netlist as the far side of the one NMOS
         channel on that leg) is within RAIL_HI * VDD of VPWR when its leg is high and
         within RAIL_LO * VDD of VGND when low, at every SAMPLE (the low one is ratioed:
         the PMOS gated by the other leg stays on, seen ~0.21 V at tt).
         For dsl_term this, with swing, is
         its stated DC/transient test.
Sleep (a cell with a SLEEP input and a DSL input pair, the isolation cells): the vectors
run twice in one transient. First pass: the island is awake, the pair follows A even
while SLEEP = 1. Second pass: while SLEEP = 1 the island is asleep: the DUT's VREF is
0 V (its vref_sw clamps it) and both legs of every input pair are pulled to VGND by a
kit nfet each (every pair of a sleeping island ends at 0/0); on the wake edge VREF and
the pair come back together. `func` checks the clamp in both passes and the output
after every wake; `swing` and `rails` skip asleep vectors and instead require both legs
below the low band's top there (the 0/0 pair really was applied).
A CMOS output named VREF (vref_sw) reads 1 within SWITCHED_TOL of the deck's VREF, 0 below
CMOS_LO * VDD.
Delays (reported, not checked): from the crossing of the last changed input of the cell
(differential pair crossing, or VDD/2 for a CMOS input) to the output crossing.
"""
from __future__ import annotations

import functools
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from .. import BUILD
from .. import corners as K
from ..cells import registry
from ..errors import FsError

ROOT = Path(__file__).resolve().parents[3]
VERILOG = ROOT / "verilog"
VECTORS = ROOT / "tests" / "cases" / "sim"
BANDS_DESIGN = ROOT / "src" / "fractionswing" / "design" / "swing.yaml"
BANDS_OWN = Path(__file__).with_name("sim_bands.yaml")
WORK = BUILD / "sim"            # each run's sessions in a folder of its own below it (run_corners)

# kit corner name -> (model section, temperature C, VDD V)
# sign-off corners and their VREF: one definition (corners.py)
CORNERS = {n: tuple(K.parse(n)[k] for k in ("process", "temp", "vdd")) for n in K.CORNERS}

# Levels are read when swing.yaml states them: 4.9 ns after each input edge (the high
# leg keeps creeping up through the sub-threshold cascode, so an earlier read is lower).
PERIOD = 5.0e-9        # one vector per PERIOD
SAMPLE = 4.9e-9        # read SAMPLE after the source edge starts
EDGE = 50e-12          # ideal CMOS source rise/fall
TSTEP = 10e-12
WIRE_C = 2e-15         # wire cap per DSL leg
CMOS_C = 5e-15         # load on a CMOS output
MIN_DIFF = 0.2         # V, |v(X) - v(X_N)| below this reads as unknown
RAIL_HI = 0.10         # internal node of a high leg within 10 % of VDD of VPWR
RAIL_LO = 0.20         # internal node of a low leg within 20 % of VDD of VGND
CMOS_HI, CMOS_LO = 0.8, 0.2
DRIVER = "ls_c2d_x1"   # makes DSL pairs from CMOS sources
LOAD = "dsl_term"      # receives DSL output pairs
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "VREF": "vref",
          "VREF_IN": "vref"}
SLEEP = "SLEEP"        # the input that puts an island to sleep
SWITCHED_TOL = 0.02    # a switched bias output within 2 % of its source reads 1


# ---------------------------------------------------------------- corners, cells

def corner_name(c: str) -> str:
    return K.library(c)


def parse_corners(spec) -> list[str]:
    items = spec.split(",") if isinstance(spec, str) else list(spec)
    out = []
    for c in items:
        if c.strip():
            n = corner_name(c)
            if n not in out:
                out.append(n)
    if not out:
        raise FsError("no corner given (e.g. --corner tt,ss)")
    return out



@dataclass
class CellIO:
    inputs: list        # logical input names
    in_pair: dict       # name -> bool (a pair: P and P_N)
    outputs: list
    out_pair: dict
    kind: dict = field(default_factory=dict)    # logical pin -> dsl | cvsl | cmos


def cell_io(cell: str) -> CellIO:
    """Logic pins of a cell and their kinds, from its description (cells/describe.py)."""
    from ..cells import describe
    sp = describe.spec(cell)
    ins, outs = [p for p, _ in sp["inputs"]], [p for p, _ in sp["outputs"]]
    kind = dict(sp["inputs"] + sp["outputs"])
    return CellIO(ins, {p: kind[p] != "cmos" for p in ins}, outs,
                  {p: kind[p] != "cmos" for p in outs}, kind)


# Swing bands are looked up by a net's role, derived from the cell's description (never
# from its pin names): a DSL input pair (held by the cell's own load stage), a DSL
# output pair (held by the receiving load stage), a CVSL pair (full swing, in or out),
# a CMOS output. Each pair has a true leg (P) and a complement leg (P_N).
ROLES = ("dsl_in", "dsl_out", "cvsl", "cmos_out")


def role(kind: str, direction: str) -> str | None:
    """Band role of a logic pin of `kind` (dsl, cvsl, cmos) and direction (input/output);
    None for a CMOS input (a source, no band)."""
    if kind == "cvsl":
        return "cvsl"
    if kind == "dsl":
        return "dsl_in" if direction == "input" else "dsl_out"
    return "cmos_out" if direction == "output" else None


def net_roles(cell: str) -> dict:
    """{net: (role, leg)} for every leg of every logic pin that has a band role."""
    io, out = cell_io(cell), {}
    for pins, direction in ((io.inputs, "input"), (io.outputs, "output")):
        for p in pins:
            r = role(io.kind[p], direction)
            if r is None:
                continue
            out[p] = (r, "true")
            if io.kind[p] != "cmos":
                out[f"{p}_N"] = (r, "comp")
    return out


def read_vectors(cell: str, path: Path | None = None) -> list[tuple[int, ...]]:
    """Vectors of a cell: a header line naming the inputs, then one line of bits each.
    Every input combination must appear."""
    io = cell_io(cell)
    p = Path(path or VECTORS / f"{cell}.vec")
    if not p.is_file():
        raise FsError(f"no vectors for {cell}: {p}")
    lines = [l.split("#")[0].split() for l in p.read_text().splitlines()]
    lines = [l for l in lines if l]
    if not lines or lines[0] != io.inputs:
        raise FsError(f"{p}: header must name the inputs {' '.join(io.inputs)}")
    vecs = []
    for l in lines[1:]:
        if len(l) != len(io.inputs) or any(b not in "01" for b in l):
            raise FsError(f"{p}: bad vector line '{' '.join(l)}'")
        vecs.append(tuple(int(b) for b in l))
    missing = set(itertools.product((0, 1), repeat=len(io.inputs))) - set(vecs)
    if missing:
        raise FsError(f"{p}: input combinations missing: {sorted(missing)}")
    return vecs


# ---------------------------------------------------------------- netlists

@dataclass
class Netlist:
    path: Path
    subckt: str
    ports: list
    devices: list       # (name, d, g, s, b, model)


_SUFFIX = re.compile(r"\.(t|n)\d+$")


def base(node: str) -> str:
    return _SUFFIX.sub("", node)


def read_netlist(path: Path, cell: str) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise FsError(f"extracted netlist of {cell} not found: {path} (run the pex flow)")
    text = path.read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    sub, ports, devs = None, None, []
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and sub is None:
            sub, ports = t[1], t[2:]
        elif t[0][0] in "xXmM" and sub is not None and len(t) >= 6:
            model = next((x for x in t[5:6] + t[1:6] if "sky130_fd_pr__" in x), None)
            if model:
                devs.append((t[0], t[1], t[2], t[3], t[4], model))
    if sub is None:
        raise FsError(f"{path}: no .subckt")
    missing = [p for p in registry.get(cell).PINS if p not in ports]
    if missing:
        raise FsError(f"{path}: subckt {sub} lacks port(s) {', '.join(missing)} "
                      f"(bodies or pins would float)")
    return Netlist(path, sub, ports, devs)


def internal_nodes(nl: Netlist, leg: str) -> str:
    """The cascode drain on a DSL input leg: the other channel terminal of the one NMOS
    whose channel touches the leg (in a load stage only the cascode does; its gate is
    VREF, not required here so that a miswired gate is still measured)."""
    hits = []
    for name, d, g, s, b, model in nl.devices:
        if "nfet" not in model:
            continue
        for x, y in ((s, d), (d, s)):
            if base(x) == leg and base(y) not in (leg, "VGND"):
                hits.append(y)
    if len({base(h) for h in hits}) != 1:
        raise FsError(f"{nl.path}: cannot find one cascode on leg {leg} "
                      f"(found {sorted({base(h) for h in hits}) or 'none'})")
    return hits[0]


# ---------------------------------------------------------------- Icarus

def icarus(tb: str, model: Path, cell: str, workdir: Path | None = None) -> str:
    """Standard output of the testbench text `tb` run by Icarus with the Verilog model."""
    model = Path(model)
    if not model.is_file():
        raise FsError(f"Verilog model of {cell} not found: {model}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise FsError(f"{tool} not found on PATH")
    with tempfile.TemporaryDirectory(dir=workdir) as td:
        tbf = Path(td) / "tb.v"
        tbf.write_text(tb)
        exe = Path(td) / "tb.vvp"
        r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbf), str(model)],
                           capture_output=True, text=True)
        if r.returncode:
            raise FsError(f"iverilog failed on {model}: "
                          f"{(r.stderr or r.stdout).strip().splitlines()[0:1]}")
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
        if r.returncode:
            raise FsError(f"vvp failed on {model}: {r.stderr.strip()[:200]}")
    return whole_output(r.stdout, model)


# vvp's line when the testbench reaches its $finish (tb.v:13: $finish called at 3000 (1ps))
_FINISH = re.compile(r"^.*:\d+: \$finish called at \d+ \(\w+\)$")


def whole_output(out: str, model: Path) -> str:
    """Icarus output of a testbench that prints '@@ ...' rows and then calls $finish:
    every line a row but the last, the last vvp's $finish line. An output cut short (no
    $finish line) or a line of anything else is an FsError."""
    lines = [ln for ln in out.splitlines() if ln.strip()]
    if not lines or not _FINISH.match(lines[-1]):
        raise FsError(f"Icarus output on {model} ends before the testbench's $finish "
                      f"(cut short after {len(lines)} line(s))")
    for i, ln in enumerate(lines[:-1], 1):
        if not ln.startswith("@@ "):
            raise FsError(f"Icarus output on {model}, line {i} is not a result row: {ln[:80]!r}")
    return out


def expected(cell: str, vectors, verilog: Path | None = None, workdir: Path | None = None):
    """Outputs of verilog/<cell>.v on the vectors, from Icarus: list of {out: 0/1}.
    Each DSL output pair must also be complementary in the model."""
    io = cell_io(cell)
    v = Path(verilog or VERILOG / f"{cell}.v")
    conns = []
    for p in io.inputs:
        conns.append(f".{p}({p})")
        if io.in_pair[p]:
            conns.append(f".{p}_N(~{p})")
    outs = []
    for p in io.outputs:
        outs.append(p)
        if io.out_pair[p]:
            outs.append(f"{p}_N")
    conns += [f".{o}({o})" for o in outs]
    body = []
    for vec in vectors:
        body.append(" ".join(f"{p} = 1'b{b};" for p, b in zip(io.inputs, vec)))
        fmt = " ".join("%b" for _ in outs)
        body.append(f"#1 $display(\"@@ {fmt}\"{''.join(', ' + o for o in outs)});")
    tb = (f"`timescale 1ns/1ps\nmodule fs_sim_tb;\n"
          f"  reg {', '.join(io.inputs)};\n"
          + (f"  wire {', '.join(outs)};\n" if outs else "")
          + f"  {cell} dut ({', '.join(conns)});\n"
          f"  initial begin\n    " + "\n    ".join(body) + "\n    $finish;\n  end\nendmodule\n")
    rows = [l.split()[1:] for l in icarus(tb, v, cell, workdir).splitlines()
            if l.startswith("@@")]
    if len(rows) != len(vectors):
        raise FsError(f"Icarus gave {len(rows)} rows for {len(vectors)} vectors ({v})")
    res = []
    for i, row in enumerate(rows, 1):
        if len(row) != len(outs):
            raise FsError(f"Icarus row {i} on {v} holds {len(row)} values for the "
                          f"{len(outs)} outputs {' '.join(outs)}")
        vals = dict(zip(outs, row))
        e = {}
        for p in io.outputs:
            if vals[p] not in ("0", "1"):
                raise FsError(f"{v}: model output {p} is '{vals[p]}'")
            e[p] = int(vals[p])
            if io.out_pair[p] and vals[f"{p}_N"] != str(1 - e[p]):
                raise FsError(f"{v}: model outputs {p}/{p}_N not complementary")
        res.append(e)
    return res


# ---------------------------------------------------------------- benches

@dataclass
class Bench:
    label: str                    # name printed (cell name, or a copy's own label)
    cell: str                     # cell kind (pins, vectors, bands)
    netlist: Path                 # extracted netlist of the cell under test
    verilog: Path | None = None   # model giving the expected outputs
    vectors: list = field(default_factory=list)
    expect: list = field(default_factory=list)
    nl: Netlist | None = None
    asleep: list = field(default_factory=list)    # per vector: island asleep (2nd pass)
    bands: Path | None = None     # band table (default swing.yaml, else sim_bands.yaml)


def sleep_vectors(cell: str, vecs: list) -> tuple[list, list]:
    """(vectors, asleep flags): a sleeping cell's vectors once awake, then again with the
    island asleep wherever SLEEP = 1; any other cell's vectors as they are."""
    if not sleeps(cell):
        return list(vecs), [False] * len(vecs)
    k = cell_io(cell).inputs.index(SLEEP)
    return list(vecs) + list(vecs), [False] * len(vecs) + [bool(v[k]) for v in vecs]


def sleeps(cell: str) -> bool:
    """A cell with a SLEEP input, a DSL input pair and a VREF bias: run asleep too."""
    io, pins = cell_io(cell), registry.get(cell).PINS
    return SLEEP in io.inputs and any(io.in_pair.values()) and pins.get("VREF") == "bias"


def bands_for(cell: str, path: Path | None = None) -> tuple[dict, str]:
    """({net: {low: [min, max], high: [min, max]}}, source) for every DSL/CVSL leg of a
    cell, looked up by the net's role and leg (net_roles). swing.yaml (measured) holds
    `cells: {cell: {role: {true|comp: band}}}`; a cell the swing bench does not measure
    may name one it does in SWING_AS (same load stage, same driver). sim_bands.yaml
    (reasoned, used only while swing.yaml does not exist) holds `roles: {role: {leg:
    band}}` for every cell alike."""
    src = Path(path) if path else (BANDS_DESIGN if BANDS_DESIGN.is_file() else BANDS_OWN)
    try:
        rel = str(src.relative_to(ROOT))
    except ValueError:
        rel = str(src)
    try:
        text = src.read_text()
    except OSError as e:
        raise FsError(f"cannot read the band table {rel}: {e}") from None
    data = _band_table(text)
    roles = {n: rl for n, rl in net_roles(cell).items() if rl[0] != "cmos_out"}
    if not roles:
        return {}, rel                                  # no pair: no band to check
    if "cells" in data:
        alias = getattr(registry.get(cell), "SWING_AS", None)
        key = cell if cell in data["cells"] else alias
        if key not in data["cells"]:
            raise FsError(f"{rel}: no swing bands for {cell} (run `python -m "
                          f"fractionswing.design.swing` to measure it)")
        table, where = data["cells"][key], f"{rel} cells.{key}"
    elif "roles" in data:
        table, where = data["roles"], f"{rel} roles"
    else:
        raise FsError(f"{rel}: neither 'cells' nor 'roles' at the top")
    out = {}
    for net, (r, leg) in roles.items():
        band = (table.get(r) or {}).get(leg) or {}
        for k in ("low", "high"):
            v = band.get(k)
            if not (isinstance(v, list) and len(v) == 2 and v[0] <= v[1]):
                raise FsError(f"{where}: no valid {r} {leg}-leg {k} band for {cell} net {net}")
        out[net] = {k: list(band[k]) for k in ("low", "high")}
    return out, rel


@functools.lru_cache(maxsize=8)
def _band_table(text: str) -> dict:
    """A band table's text parsed (once per text: analyse reads it for every bench);
    shared, so never changed by a caller."""
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise FsError(f"band table is not YAML: {str(e).splitlines()[0]}") from None
    return data if isinstance(data, dict) else {}


def pwl(bits, vdd) -> str:
    pts = [(0.0, bits[0] * vdd)]
    for i in range(1, len(bits)):
        t0 = i * PERIOD
        pts += [(t0, bits[i - 1] * vdd), (t0 + EDGE, bits[i] * vdd)]
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)


def instance(name: str, nl: Netlist, conn: dict) -> str:
    nodes = []
    for p in nl.ports:
        if p in conn:
            nodes.append(conn[p])
        elif p in SUPPLY:
            nodes.append(SUPPLY[p])
        else:
            raise FsError(f"{nl.path}: port {p} is not a pin of the cell")
    return f"{name} {' '.join(nodes)} {nl.subckt}"


class Deck:
    """One ngspice session. `corner` is a sign-off corner or any kit-style condition
    (sf_125C_1v98: process, temperature, VDD); VREF is vref.yaml's unless `vref` is
    given; `lib` overrides the model section (e.g. tt_mm for mismatch). `runs` makes the
    session run the bench several times: [(tag, control lines before that tran)], each
    run's waveforms in its own file (`data_of(tag)`); default one run, waves.txt."""

    def __init__(self, corner: str, benches: list[Bench], driver: Netlist, load: Netlist,
                 work: Path, vref: float | None = None, lib: str | None = None,
                 runs: list | None = None):
        self.corner, self.benches, self.work = corner, benches, work
        c = K.parse(corner)
        self.proc, self.temp, self.vdd = c["process"], c["temp"], c["vdd"]
        if vref is None:
            self.vref, self.vref_src = K.vref(corner), K.source(corner)
        else:
            self.vref, self.vref_src = float(vref), "given"
        self.lib = lib or self.proc
        self.runs = list(runs or [("", [])])
        self.driver, self.load = driver, load
        self.probes: list[str] = []
        self.meta: list[dict] = []

    def data_of(self, tag: str = "") -> Path:
        return self.work / (f"waves_{tag}.txt" if tag else "waves.txt")

    def partial_of(self, tag: str = "") -> Path:
        return self.work / f".{self.data_of(tag).name}.part"     # renamed once ngspice is done

    def probe(self, node: str) -> int:
        self.probes.append(node)
        return len(self.probes)        # column (0 = time)

    def text(self) -> str:
        from ..design.sim import models
        self.probes, self.meta = [], []            # the deck's columns, this text's own
        L = [f"* fractionswing sim {self.corner}", models(self.lib),
             f".temp {self.temp}", ".option method=gear"]
        subs, seen = {}, set()
        for nl in [self.driver, self.load] + [b.nl for b in self.benches]:
            if nl.subckt in subs and subs[nl.subckt] != nl.path.resolve():
                raise FsError(f"two netlists define subckt {nl.subckt}: {subs[nl.subckt]}, {nl.path}")
            subs[nl.subckt] = nl.path.resolve()
        for p in dict.fromkeys(subs.values()):
            L.append(f".include {p}")
        L += [f"Vvpwr vpwr 0 {self.vdd}", f"Vvref vref 0 {self.vref}"]
        tstop = 0.0
        for i, b in enumerate(self.benches):
            io, n = cell_io(b.cell), f"b{i}"
            m = {"bench": b, "inputs": {}, "outputs": {}, "internal": {}}
            tstop = max(tstop, len(b.vectors) * PERIOD)
            conn = {}
            if any(b.asleep):
                # island asleep: DUT VREF at 0 V, every input pair pulled to 0/0
                L.append(f"V{n}_slp {n}_slp 0 PWL({pwl([int(a) for a in b.asleep], self.vdd)})")
                L.append(f"V{n}_vref {n}_vref 0 PWL({pwl([1 - int(a) for a in b.asleep], self.vref)})")
                conn["VREF"] = f"{n}_vref"
            for k, p in enumerate(io.inputs):
                src = f"{n}_{p}_src"
                L.append(f"V{n}_{p} {src} 0 PWL({pwl([v[k] for v in b.vectors], self.vdd)})")
                if io.kind[p] == "cvsl":
                    # a full-swing pair: the source and its ideal complement
                    t, c = src, f"{n}_{p}_n"
                    L.append(f"V{n}_{p}_n {c} 0 PWL({pwl([1 - v[k] for v in b.vectors], self.vdd)})")
                    conn[p], conn[f"{p}_N"] = t, c
                    m["inputs"][p] = ("pair", self.probe(t), self.probe(c))
                elif io.in_pair[p]:
                    t, c = f"{n}_{p}", f"{n}_{p}_n"
                    L.append(instance(f"X{n}_drv_{p}", self.driver, {"A": src, "X": t, "X_N": c}))
                    L += [f"C{n}_{p}t {t} 0 {WIRE_C}", f"C{n}_{p}c {c} 0 {WIRE_C}"]
                    conn[p], conn[f"{p}_N"] = t, c
                    if any(b.asleep):
                        L += [f"X{n}_slp_{leg} {leg} {n}_slp 0 0 sky130_fd_pr__nfet_01v8 "
                              f"W=0.59 L=0.15" for leg in (t, c)]
                    m["inputs"][p] = ("pair", self.probe(t), self.probe(c))
                    hint = f"X{n}_dut".lower()
                    m["internal"][p] = (self.probe(f"{hint}.{internal_nodes(b.nl, p)}"),
                                        self.probe(f"{hint}.{internal_nodes(b.nl, p + '_N')}"))
                else:
                    conn[p] = src
                    m["inputs"][p] = ("cmos", self.probe(src))
            for p in io.outputs:
                if io.kind[p] == "cvsl":
                    # a full-swing pair drives gates only: CMOS_C per leg, no load stage
                    t, c = f"{n}_{p}", f"{n}_{p}_n"
                    L += [f"C{n}_{p}t {t} 0 {CMOS_C}", f"C{n}_{p}c {c} 0 {CMOS_C}"]
                    conn[p], conn[f"{p}_N"] = t, c
                    m["outputs"][p] = ("pair", self.probe(t), self.probe(c))
                elif io.out_pair[p]:
                    t, c = f"{n}_{p}", f"{n}_{p}_n"
                    L.append(instance(f"X{n}_load_{p}", self.load, {"A": t, "A_N": c}))
                    L += [f"C{n}_{p}t {t} 0 {WIRE_C}", f"C{n}_{p}c {c} 0 {WIRE_C}"]
                    conn[p], conn[f"{p}_N"] = t, c
                    m["outputs"][p] = ("pair", self.probe(t), self.probe(c))
                else:
                    t = f"{n}_{p}"
                    L.append(f"C{n}_{p} {t} 0 {CMOS_C}")
                    conn[p] = t
                    m["outputs"][p] = ("cmos", self.probe(t))
            L.append(instance(f"X{n}_dut", b.nl, conn))
            self.meta.append(m)
        self.tstop = tstop
        self.data, self.partial = self.data_of(), self.partial_of()
        L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        for tag, pre in self.runs:
            L += list(pre) + [f"tran {TSTEP:g} {tstop:g}",
                              f"wrdata {self.partial_of(tag)} " + " ".join(f"v({p})" for p in self.probes)]
            if len(self.runs) > 1:
                L.append("destroy all")
        L += ["echo @@ done", "quit", ".endc", ".end"]
        return "\n".join(L) + "\n"


# ---------------------------------------------------------------- analysis

def crossing(t, y, t0, t1, level=0.0):
    """First time in [t0, t1] where y crosses `level` (linear interpolation), or None."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    s = y[i0:i1] >= level
    idx = np.nonzero(s[1:] != s[:-1])[0]
    if not len(idx):
        return None
    k = i0 + idx[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


@dataclass
class Result:
    label: str
    cell: str
    corner: str
    mismatches: list = field(default_factory=list)    # (vector index, out, want, got)
    swing_fail: list = field(default_factory=list)    # text
    rail_fail: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)        # net -> {low: [min,max], high: [..]}
    internal: dict = field(default_factory=dict)      # leg -> {low: [values], high: [..]}
    delay: float | None = None                        # max, s
    bands_src: str = ""

    @property
    def ok(self):
        return not (self.mismatches or self.swing_fail or self.rail_fail)

    def line(self) -> str:
        st = "PASS" if self.ok else "FAIL"
        fails = []
        if self.mismatches:
            i, o, w, g = self.mismatches[0]
            fails.append(f"func: {len(self.mismatches)} mismatch(es), first vector {i} {o}={g} want {w}")
        if self.swing_fail:
            fails.append(f"swing: {self.swing_fail[0]}" + (f" (+{len(self.swing_fail) - 1})" if len(self.swing_fail) > 1 else ""))
        if self.rail_fail:
            fails.append(f"rails: {self.rail_fail[0]}" + (f" (+{len(self.rail_fail) - 1})" if len(self.rail_fail) > 1 else ""))
        lv = " ".join(f"{n} lo<={l['low'][1]:.3f} hi>={l['high'][0]:.3f}"
                      for n, l in self.levels.items() if n in ("A", "X") and len(l) == 2)
        d = f"{self.delay * 1e12:.0f}ps" if self.delay is not None else "-"
        return (f"{st} {self.label:<22} {self.corner:<13} delay {d:>6}  {lv}"
                + ("  | " + "; ".join(fails) if fails else ""))


# ---- the verdicts, one level at a time (analyse applies them at every SAMPLE). A level
# that is not a number (ngspice's nan) is never a pass: it reads unknown or out of limit.

def pair_value(d: float):
    """Logic value of a DSL pair split d = v(X) - v(X_N): 1 or 0, 'x' (unknown) when
    |d| < MIN_DIFF."""
    return "x" if not math.isfinite(d) or abs(d) < MIN_DIFF else int(d > 0)


def cmos_value(v: float, vdd: float):
    """A CMOS output: 1 above CMOS_HI * VDD, 0 below CMOS_LO * VDD, else 'x'."""
    if not math.isfinite(v):
        return "x"
    return 1 if v > CMOS_HI * vdd else 0 if v < CMOS_LO * vdd else "x"


def switched_value(v: float, vref: float, vdd: float):
    """A switched bias output (vref_sw's VREF): 1 within SWITCHED_TOL of the deck's
    VREF, 0 below CMOS_LO * VDD, else 'x'."""
    if not math.isfinite(v):
        return "x"
    return 1 if abs(v - vref) < SWITCHED_TOL * vref else 0 if v < CMOS_LO * vdd else "x"


def rail_limit(want_hi: bool, vdd: float) -> float:
    """The level a load stage's internal node must pass: (1 - RAIL_HI) * VDD when its
    leg is high (at or above), RAIL_LO * VDD when low (at or below)."""
    return (1 - RAIL_HI) * vdd if want_hi else RAIL_LO * vdd


def rail_ok(q: float, want_hi: bool, vdd: float) -> bool:
    lim = rail_limit(want_hi, vdd)
    return bool(q >= lim) if want_hi else bool(q <= lim)


def envelope(values) -> list[float]:
    """[least, greatest] of a leg's levels (a nan in them stays: out of every band)."""
    a = np.asarray(values, dtype=float)
    return [float(np.min(a)), float(np.max(a))]


def in_band(mn: float, mx: float, band) -> bool:
    """A leg whose levels span mn..mx sits in `band` [bottom, top] (edges included)."""
    lo, hi = band
    return bool(lo <= mn) and bool(mx <= hi)


def asleep_ok(vt: float, vc: float, top: float) -> bool:
    """A pair of a sleeping island: both legs at or below `top` (the low band's top)."""
    return bool(vt <= top) and bool(vc <= top)


def read_waves(path: Path, columns: int) -> np.ndarray:
    """A deck's waveforms (wrdata: a header line, then time and one column per probe
    on each line); unreadable, empty or of the wrong width is an FsError."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)      # an empty file: judged below
            arr = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise FsError(f"cannot read the waveforms {path}: {e}") from None
    if arr.shape[0] < 2 or arr.shape[1] != columns + 1:
        raise FsError(f"{path}: {arr.shape[0]} line(s) of {arr.shape[1]} column(s), "
                      f"want time and {columns} probe(s) over the run")
    return arr


def analyse(deck: Deck, data: Path | None = None, label: str | None = None,
            bands: bool = True) -> list[Result]:
    """Results of every bench of a deck, from its waveforms (`data`, default the deck's
    one run); `label` names the condition in the results (default the corner).
    bands=False only measures the levels (the swing bench, design/swing.py)."""
    path = Path(data or deck.data)
    arr = read_waves(path, len(deck.probes))
    t = arr[:, 0]
    vdd = deck.vdd
    out = []
    for m in deck.meta:
        b = m["bench"]
        io = cell_io(b.cell)
        bands_, bsrc = bands_for(b.cell, b.bands) if bands else ({}, "")
        r = Result(b.label, b.cell, label or deck.corner, bands_src=bsrc)
        samples = [i * PERIOD + SAMPLE for i in range(len(b.vectors))]
        if t[-1] < samples[-1]:
            raise FsError(f"{path}: waveforms end at {t[-1] * 1e9:.3f} ns, before {b.label}'s "
                          f"last sample at {samples[-1] * 1e9:.3f} ns")
        at = lambda col, ts: np.interp(ts, t, arr[:, col])
        lv = {}

        # inputs: swing as held by the cell's load stage; internal full-swing pair
        for k, p in enumerate(io.inputs):
            kind = m["inputs"][p]
            if kind[0] != "pair":
                continue
            vt, vc = at(kind[1], samples), at(kind[2], samples)
            held = p in m["internal"]          # a DSL pair: the cell's load stage
            qt, qc = (at(c, samples) for c in m["internal"][p]) if held else (vt, vt)
            for i, vec in enumerate(b.vectors):
                if b.asleep and b.asleep[i]:
                    top = bands_.get(p, {}).get("low", [0, MIN_DIFF])[1]
                    if not asleep_ok(vt[i], vc[i], top):
                        r.swing_fail.append(f"vector {i} (asleep): pair {p} at {vt[i]:.3f}/"
                                            f"{vc[i]:.3f} V, not 0/0 (want both < {top} V)")
                    continue
                hi_leg, lo_leg = (p, f"{p}_N") if vec[k] else (f"{p}_N", p)
                vals = {p: vt[i], f"{p}_N": vc[i]}
                for net, v in vals.items():
                    lv.setdefault(net, {"low": [], "high": []})["high" if net == hi_leg else "low"].append(v)
                # q follows its leg: near VGND when the leg is low, near VPWR when high
                for q, leg in ((qt[i], p), (qc[i], f"{p}_N")) if held else ():
                    want_hi = leg == hi_leg
                    r.internal.setdefault(leg, {"low": [], "high": []})[
                        "high" if want_hi else "low"].append(float(q))
                    lim = rail_limit(want_hi, vdd)
                    if not rail_ok(q, want_hi, vdd):
                        r.rail_fail.append(f"vector {i}: internal node of {leg} at {q:.3f} V, "
                                           f"want {'>' if want_hi else '<'} {lim:.3f} V")
        # outputs: function, swing held by the receiving load
        for p in io.outputs:
            kind = m["outputs"][p]
            for i, vec in enumerate(b.vectors):
                want = b.expect[i][p]
                if kind[0] == "pair":
                    vt, vc = at(kind[1], samples[i]), at(kind[2], samples[i])
                    d = vt - vc
                    got = pair_value(d)
                    hi_leg = p if d > 0 else f"{p}_N"
                    for net, v in ((p, vt), (f"{p}_N", vc)):
                        lv.setdefault(net, {"low": [], "high": []})["high" if net == hi_leg else "low"].append(v)
                elif p == "VREF":
                    got = switched_value(at(kind[1], samples[i]), deck.vref, vdd)
                else:
                    got = cmos_value(at(kind[1], samples[i]), vdd)
                if got != want:
                    r.mismatches.append((i, p, want, got))
        for net, d in lv.items():
            r.levels[net] = {k: envelope(v) for k, v in d.items() if v}
            if not bands:
                continue
            if net not in bands_:
                raise FsError(f"{bsrc}: no band for {b.cell} net {net}")
            for k in ("low", "high"):
                if k not in r.levels[net]:
                    continue
                lo, hi = bands_[net][k]
                mn, mx = r.levels[net][k]
                if not in_band(mn, mx, (lo, hi)):
                    rl, leg = net_roles(b.cell)[net]
                    r.swing_fail.append(f"{net} {k} {mn:.3f}..{mx:.3f} V outside [{lo}, {hi}] "
                                        f"({rl} {leg}-leg band, {bsrc})")
        # delays
        delays = []
        for i in range(1, len(b.vectors)):
            t0, t1 = i * PERIOD, (i + 1) * PERIOD
            tin = []
            for k, p in enumerate(io.inputs):
                if b.vectors[i][k] == b.vectors[i - 1][k]:
                    continue
                kind = m["inputs"][p]
                y = arr[:, kind[1]] - arr[:, kind[2]] if kind[0] == "pair" else arr[:, kind[1]]
                c = crossing(t, y, t0, t1, 0.0 if kind[0] == "pair" else vdd / 2)
                if c is not None:
                    tin.append(c)
            if not tin:
                continue
            for p in io.outputs:
                if b.expect[i][p] == b.expect[i - 1][p]:
                    continue
                kind = m["outputs"][p]
                y = arr[:, kind[1]] - arr[:, kind[2]] if kind[0] == "pair" else arr[:, kind[1]]
                c = crossing(t, y, max(tin), t1, 0.0 if kind[0] == "pair" else vdd / 2)
                if c is not None:
                    delays.append(c - max(tin))
        r.delay = max(delays) if delays else None
        out.append(r)
    return out


# ---------------------------------------------------------------- running

def pex_netlist(cell: str) -> Path:
    """build/pex/<cell>.spice from flows/pex.py (extracted again when missing or older
    than the cell's GDS)."""
    from . import arrays, pex
    p = BUILD / "pex" / f"{cell}.spice"
    gds = arrays.cell_gds(cell)
    if not gds.is_file():
        raise FsError(f"{gds} not built (run `fractionswing cells`)")
    if not p.is_file() or p.stat().st_mtime < gds.stat().st_mtime:
        pex.extract(cell, "rc", p)
    return p


def make_bench(cell: str, netlist: Path | None = None, verilog: Path | None = None,
               label: str | None = None, vectors: Path | None = None,
               bands: Path | None = None) -> Bench:
    registry.get(cell)                                   # unknown cell -> FsError
    b = Bench(label or cell, cell, Path(netlist or pex_netlist(cell)), verilog, bands=bands)
    b.vectors, b.asleep = sleep_vectors(cell, read_vectors(cell, vectors))
    b.expect = expected(cell, b.vectors, verilog)
    b.nl = read_netlist(b.netlist, cell)
    return b


def run_deck(d: Deck, text: str | None = None) -> None:
    """Run one deck's ngspice session; each run's waveforms land in d.data_of(tag)."""
    from ..design import sim as dsim
    text = text or d.text()
    for tag, _ in d.runs:
        d.partial_of(tag).unlink(missing_ok=True)
    dsim.finish(*dsim.start(text, d.work, "sim"))
    for tag, _ in d.runs:
        if not d.partial_of(tag).is_file():
            raise FsError(f"ngspice wrote no waveforms for {d.corner} {tag} (see {d.work / 'sim.log'})")
        os.replace(d.partial_of(tag), d.data_of(tag))


def run_corners(benches: list[Bench], corners: list[str], work: Path | None = None,
                driver: Path | None = None, load: Path | None = None, keep: bool = False) -> dict:
    """One ngspice session per corner, all in parallel, each in <folder>/<corner>.
    {corner: [Result]}, plus timings in {'_time': {corner: s}} and the folder in '_work'.

    The folder is this run's own, so that two runs at once never share one: `work` when
    the caller gives it (the caller's, kept), else a fresh build/sim/run_XXXXXXXX removed
    at the end (kept with `keep`, or when the run fails with an error naming its deck,
    log or waveforms there)."""
    from ..design import sim as dsim
    corners = parse_corners(corners)
    drv = read_netlist(driver or pex_netlist(DRIVER), DRIVER)
    ld = read_netlist(load or pex_netlist(LOAD), LOAD)
    with dsim.run_dir("run", work, keep, root=WORK) as wd:
        res = _run_corners(benches, corners, drv, ld, wd)
    res["_work"] = wd
    return res


def _run_corners(benches: list[Bench], corners: list[str], drv: Netlist, ld: Netlist,
                 work: Path) -> dict:
    decks, jobs = {}, []
    for c in corners:
        w = work / c
        w.mkdir(parents=True, exist_ok=True)
        d = Deck(c, benches, drv, ld, w)
        decks[c] = d
        jobs.append((c, d.text()))
    res, times = {}, {}

    def one(job):
        c, text = job
        t0 = time.monotonic()
        run_deck(decks[c], text)
        times[c] = time.monotonic() - t0
        return c, analyse(decks[c])

    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        for c, r in ex.map(one, jobs):
            res[c] = r
    res["_time"] = times
    res["_vref"] = {c: (d.vref, d.vref_src) for c, d in decks.items()}
    return res


def main(cells, corners) -> int:
    corners = parse_corners(corners)
    cells = list(cells) or registry.names()
    for c in cells:
        registry.get(c)
    benches = [make_bench(c) for c in cells]
    t0 = time.monotonic()
    res = run_corners(benches, corners)
    bad = 0
    for c in corners:
        v, src = res["_vref"][c]
        print(f"# {c}: VREF {v:.3f} V ({src}), ngspice {res['_time'][c]:.1f} s")
        for r in res[c]:
            print(r.line())
            bad += not r.ok
    n = len(cells) * len(corners)
    print(f"sim: {n - bad}/{n} cell-corners pass ({time.monotonic() - t0:.1f} s)")
    return 1 if bad else 0
