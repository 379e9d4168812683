"""NLDM characterization of the cells on their extracted R+C netlists (build/pex/, written
by flows/pex.py) with ngspice: one ngspice session per corner, corners in parallel.

What is simulated (all numbers go to build/char/<corner>.json and, for the committed
corners, to lib/<p>/fractionswing__<corner>.char.json next to the Liberty):

Stimulus. Inputs are IDEAL ramps, not a driving cell. A DSL input pair is a pair of
  linear PWL sources moving in opposite directions between the corner's DSL levels
  VLO and VHI (the true leg VLO->VHI while the complement goes VHI->VLO, both over
  the same interval): the differential v(A)-v(A_N) is a straight ramp from -VSW to
  +VSW (VSW = VHI - VLO). A CMOS input (ls_c2d_x1) is a 0..VDD ramp.
  VLO/VHI are measured first in the same session: a real chain ls_c2d_x1 -> dsl_buf_x1
  -> dsl_term (extracted), the buffer's output legs 5 ns after an edge (the level a
  pair holds between transitions at 100 MHz..1 GHz; the high leg keeps creeping up
  for microseconds, see design/vref.py).
History. Every arc is simulated in two benches: its toggled input starting low (rise
  from the DC operating point at T1, fall HALF after that edge at T2) and starting high
  (fall from DC, rise after an edge). Delay and transition tables hold the slower of the
  two for every entry (EDGES); energies and static levels are the toggling history's.
Loads. A DSL output pair is loaded by an extracted dsl_term (one receiving load
  stage, on its own VPWR/VREF so its energy is measured) plus a wire capacitor C_WIRE
  to ground on EACH leg. The Liberty's index_2 of DSL outputs is the total per leg as
  STA computes it: dsl_term's pin capacitance plus C_WIRE (liberty.dsl_axis).
  A CMOS output (ls_d2c_x1) is loaded by a plain capacitor (index_2 = total cap).
Thresholds. DSL pins are timed at the differential crossing v(P) = v(P_N); their
  transition is 20 %..80 % of the differential swing -VSW..+VSW (so +-0.6 VSW), the
  same definition for the input ramp (ramp time = slew / 0.6) and the output. CMOS
  pins: delay at 50 % VDD, transition 20 %..80 % VDD.
Energy. Each cell under test and its receiving dsl_term have their own VPWR and VREF
  sources; p(t) = VDD*I(VPWR) + VREF*I(VREF). Of an edge whose input crosses 50 % at
  tin: pstat / pterm (nW, the cell's / the receiver's) = mean p over tin+W_EVENT ..
  tin+W_STATIC (0.5..5 ns: the static power of a pair toggling every 0.5..5 ns, which
  the Liberty writes as leakage); energy / eterm = integral of p from the ramp's start
  to tin+W_EVENT minus that time at pstat / pterm. Energy + static * T is then exact at
  T = 0.5 ns and 5 ns (1 GHz and 100 MHz); a fixed 6 ns window above the level at its
  end (the pre-issue-13/4 model, still reported as energy_half / eterm_half) counted
  the slow tail after an edge that a pair toggling every 0.5 ns never draws.
  eself: the same energy of a dsl_term alone driven by the same ideal ramps (two
  extra benches per session), the part of a DSL cell's energy that is its toggled
  input's load stage; in a path that stage's energy is its driver's eterm (real
  drive), so the Liberty subtracts eself (else it is counted twice).
  istat / iterm: the power T_LEVEL..T_LEVEL+0.5 ns after the edge. For the CMOS output of
  ls_d2c_x1, C_LOAD*VDD^2 is subtracted from the rising edge (OpenSTA adds switching
  power 1/2 C V^2 per toggle itself).
Static. Leakage/static current: DC operating point with every DSL input driven by a
  real extracted ls_c2d_x1 (so the high leg floats to its own DC level) and every DSL
  output loaded by a dsl_term; current of the cell's own VPWR (incl. VPB) and VREF.
  Also reported per state: 'istat', the power 5.5 ns after an edge in the timing
  bench (inputs held at VLO/VHI), which is what a pair switching every few ns sees.
Bias cells (describe: spec["bias"], registry.SUPPORT_MODULES; vref_gen): no logic pin, so
  no timing or cap bench; one static bench with the bias pins it makes on a node of their
  own (unloaded: the cells it feeds take gate current only), its VPWR current and the
  level it makes (leak[0]["v_made"]) at DC. Its static power is VDD * I(VPWR).
Input capacitance: AC (100 MHz) at the DC point with all inputs held at VLO/VHI by
  ideal sources, -Im(I)/(2 pi f) of the one leg excited, for both logic states.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path


from .. import BUILD, cores
from .. import corners as K
from ..cells import describe, registry
from ..errors import FsError
from ..tech.sky130 import models

# ---------------------------------------------------------------- corners, grids
# sign-off corners and their VREF: one definition (corners.py)
CORNERS = {n: K.parse(n) for n in K.CORNERS}
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.2]          # ns, input transition (20-80 %)
WIRE = [0.0, 0.002, 0.005, 0.01, 0.02, 0.035, 0.05]    # pF per leg on top of one dsl_term
CLOAD = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08]  # pF, CMOS output
T1, T2, TSTOP = 0.5, 6.5, 12.5   # ns: pair rises at T1, falls at T2
HALF = T2 - T1
# print/max step: 20 ps against 5 ps moves delays by <= 1.2 ps (1 %) and energies by
# <= 2 % on xor2 (tt, slews 0.05/0.4 ns, 0/20 fF) and takes 2.5x less time
TSTEP = "20p"
T_LEVEL = 5.0                   # ns after an edge where VLO/VHI are read
# power windows, from the 50 % point of the input ramp: an edge's event energy is the
# energy drawn until W_EVENT after it minus that time at the mean static power of
# W_EVENT..W_STATIC (written as leakage). Exact for a pair toggling every W_EVENT (1 GHz)
# and every W_STATIC (100 MHz): E(T) = event + static * T at both ends (docs/design.md).
W_EVENT, W_STATIC = 0.5, 5.0    # ns
F_AC = 1e8
SLEW_FRAC = 0.6                 # 20..80 % of the (differential) swing
CHAR_DIR = BUILD / "char"

# ---------------------------------------------------------------- cells
# {cell: {"inputs": [(pin, kind)], "outputs": [(pin, kind)], "function": {leg: expr},
#  "benches": [(toggled input, side inputs, {output: sense})]}}, read from each cell
# module's PINS and FUNCTION (cells/describe.py); sense +1: the output follows the input.
CELLS = describe.all_specs()
# cells every bench instantiates: drivers, receivers and the level chain
HELPERS = ("ls_c2d_x1", "dsl_term", "dsl_buf_x1")


def check_corner(corner: str) -> dict:
    """A sign-off corner, or one of corners.EXTRA (characterized on request)."""
    if corner in CORNERS:
        return CORNERS[corner]
    if corner in K.EXTRA:
        return K.parse(corner)
    raise FsError(f"unknown corner '{corner}' (choose from "
                  f"{', '.join(list(CORNERS) + list(K.EXTRA))})")


def check_cells(cells) -> list[str]:
    if not cells:
        return list(CELLS)
    for c in cells:
        if c not in CELLS:
            raise FsError(f"unknown cell '{c}'; known cells: {', '.join(CELLS)}")
    return list(cells)



# ---------------------------------------------------------------- helpers
def write_atomic(path: Path, text: str) -> Path:
    from .pex import write_atomic as wa
    return wa(path, text)


def ports(cell: str) -> list[str]:
    from . import pex
    return pex.ports(cell)


def netlists(cells) -> dict[str, Path]:
    """The extracted R+C netlists of `cells` plus the helpers every bench needs
    (ls_c2d_x1 drivers, dsl_term loads, dsl_buf_x1 for the level chain). A missing
    or older-than-GDS netlist is (re)extracted through flows/pex.py."""
    from . import arrays, pex
    need = sorted(set(cells) | set(HELPERS))
    out = {}
    for c in need:
        p = BUILD / "pex" / f"{c}.spice"
        g = arrays.cell_gds(c)
        if not g.is_file():
            raise FsError(f"{g} not built (run `fractionswing build {c}`)")
        if not p.is_file() or p.stat().st_mtime < g.stat().st_mtime:
            print(f"char: extracting {c} (flows/pex.py)", file=sys.stderr, flush=True)
            pex.pex_one(c)
        out[c] = p
    return out


def sha(path: Path) -> str:
    """Fingerprint of an extracted netlist that ignores what Magic varies from run to
    run (the order of the parasitic lines, so the element numbers, and which end of
    a capacitor or resistor comes first): comments dropped, element names cut to
    their type letter, R/C terminals sorted, lines sorted."""
    lines = []
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if not t or ln.startswith("*"):
            continue
        if t[0][0] in "CRXcrx" and not ln.lower().startswith((".subckt", ".ends")):
            t[0] = t[0][0].upper()
            if t[0] in "CR" and len(t) >= 4:      # a two-terminal element either way round
                t[1:3] = sorted(t[1:3])
        lines.append(" ".join(t))
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()[:16]


def inst(name: str, cell: str, conn: dict[str, str]) -> str:
    """An instance line; a bias pin other than VREF (vref_sw's VREF_IN) takes the bench's
    VREF source, `conn["VREF"]` as the bench set it before any output was connected."""
    bias = conn.get("__bias__", conn.get("VREF"))
    pins = registry.get(cell).PINS
    nodes = []
    for p in ports(cell):
        if p in conn:
            nodes.append(conn[p])
        elif pins.get(p) == "bias":
            nodes.append(bias)
        else:
            raise FsError(f"{cell}: port {p} has no connection in the bench")
    return f"X{name} " + " ".join(nodes) + f" {cell}"


def _n(x: float) -> str:
    return f"{x:.6g}"


# ---------------------------------------------------------------- circuit 1: levels, leakage, caps
def _states(cell: str) -> list[dict]:
    ins = [p for p, _ in CELLS[cell]["inputs"]]
    out = [{}]
    for p in ins:
        out = [{**s, p: v} for s in out for v in (0, 1)]
    return out


def _state_name(st: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in st.items())


def _outputs(cd: dict, b: str, conn: dict, L: list, dsl: str, vsup: str, cap: str,
             vref: str = "vr", cap_cmos: str | None = None) -> None:
    """Connect and load the outputs of a bench's cell: a CMOS output gets `cap_cmos`
    (default `cap`); a DSL pair a dsl_term on supply `vsup` plus `cap` per leg
    (dsl='term'), or two sources at {vmid} (dsl='vmid'). `vsup` and `vref` may name
    the output ({p}) so that each receiver has its own supply (its energy is its
    output's)."""
    for p, kind in cd["outputs"]:
        if kind == "cmos":
            conn[p] = f"{b}_{p}"
            L.append(f"C{b}{p} {b}_{p} 0 {cap_cmos or cap}")
            continue
        conn[p], conn[p + "_N"] = f"{b}_{p}", f"{b}_{p}n"
        if dsl == "vmid":
            L += [f"V{b}{p} {b}_{p} 0 {{vmid}}", f"V{b}{p}n {b}_{p}n 0 {{vmid}}"]
            continue
        vs, vr = vsup.replace("{p}", p), vref.replace("{p}", p)
        L.append(inst(f"{b}t{p}", "dsl_term", {
            "A": f"{b}_{p}", "A_N": f"{b}_{p}n", "VREF": vr, "VPWR": vs,
            "VGND": "0", "VPB": vs, "VNB": "0"}))
        L += [f"C{b}{p}w {b}_{p} 0 {cap}", f"C{b}{p}nw {b}_{p}n 0 {cap}"]


def deck_static(cells, cc, vref) -> tuple[str, list[dict]]:
    """Level chain, leakage benches (real ls_c2d drivers) and AC cap benches."""
    vdd = cc["vdd"]
    L = [f"* fractionswing char: levels, leakage, input caps",
         models(cc["process"]), "__INCLUDES__",
         f".temp {_n(cc['temp'])}",
         f".param vlo=0.1 vhi=0.7 vmid={{(vlo+vhi)/2}}",
         f"Vvp vp 0 {_n(vdd)}", f"Vvr vr 0 {_n(vref)}",
         f"Vld vd 0 {_n(vdd)}"]
    meta = []
    # level chain: CMOS pulse -> ls_c2d -> dsl_buf -> dsl_term
    L.append(f"Vlc lc 0 pwl(0 0 {T1}n 0 {T1 + 0.05}n {_n(vdd)} {T2}n {_n(vdd)} {T2 + 0.05}n 0)")
    L.append(inst("lvd", "ls_c2d_x1", {"A": "lc", "X": "la", "X_N": "la_n", "VREF": "vr",
                                        "VPWR": "vd", "VGND": "0", "VPB": "vd", "VNB": "0"}))
    L.append(inst("lvb", "dsl_buf_x1", {"A": "la", "A_N": "la_n", "X": "lx", "X_N": "lx_n",
                                         "VREF": "vr", "VPWR": "vd", "VGND": "0", "VPB": "vd",
                                         "VNB": "0"}))
    L.append(inst("lvt", "dsl_term", {"A": "lx", "A_N": "lx_n", "VREF": "vr", "VPWR": "vd",
                                       "VGND": "0", "VPB": "vd", "VNB": "0"}))
    k = 0
    for cell in cells:
        cd = CELLS[cell]
        # leakage benches
        for st in _states(cell):
            b = f"k{k}"
            k += 1
            conn = {"VREF": f"{b}_vr", "VPWR": f"{b}_vp", "VPB": f"{b}_vp", "VGND": "0", "VNB": "0",
                "__bias__": f"{b}_vr"}
            L += [f"V{b}p {b}_vp 0 {_n(vdd)}", f"V{b}r {b}_vr 0 {_n(vref)}"]
            for p, kind in cd["inputs"]:
                if kind == "cmos":
                    conn[p] = f"{b}_{p}"
                    L.append(f"V{b}{p} {b}_{p} 0 {_n(vdd * st[p])}")
                else:
                    conn[p], conn[p + "_N"] = f"{b}_{p}", f"{b}_{p}n"
                    L.append(f"V{b}{p} {b}_{p}c 0 {_n(vdd * st[p])}")
                    L.append(inst(f"{b}d{p}", "ls_c2d_x1", {
                        "A": f"{b}_{p}c", "X": f"{b}_{p}", "X_N": f"{b}_{p}n", "VREF": "vr",
                        "VPWR": "vd", "VGND": "0", "VPB": "vd", "VNB": "0"}))
            _outputs(cd, b, conn, L, "term", "vd", "1f")
            for p in cd["bias"]:        # a bias cell's own VREF: its node, unloaded
                conn[p] = f"{b}_{p}o"
            L.append(inst(f"{b}u", cell, conn))
            meta.append({"kind": "leak", "b": b, "cell": cell, "state": st,
                         "made": list(cd["bias"])})
        # cap benches: one excited leg per bench
        for pin, kind in cd["inputs"]:
            legs = [pin] if kind == "cmos" else [pin, pin + "_N"]
            for leg in legs:
                for v in (0, 1):
                    b = f"c{k}"
                    k += 1
                    conn = {"VREF": "vr", "VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0",
                            "__bias__": "vr"}
                    for p, kd in cd["inputs"]:
                        sv = v if p == pin else 0
                        if kd == "cmos":
                            conn[p] = f"{b}_{p}"
                            val = {p: _n(vdd * sv)}
                        else:
                            conn[p], conn[p + "_N"] = f"{b}_{p}", f"{b}_{p}n"
                            val = {p: "{vhi}" if sv else "{vlo}",
                                   p + "_N": "{vlo}" if sv else "{vhi}"}
                        for q, vv in val.items():
                            ac = " ac 1" if q == leg else ""
                            L.append(f"V{b}{q} {conn[q]} 0 dc {vv}{ac}")
                    _outputs(cd, b, conn, L, "vmid", "vd", "1f")
                    L.append(inst(f"{b}u", cell, conn))
                    meta.append({"kind": "cap", "b": b, "cell": cell, "pin": leg,
                                 "src": f"V{b}{leg}", "state": v})
    return "\n".join(L) + "\n.end\n", meta


def control_static(meta, cc, vref) -> str:
    vdd = cc["vdd"]
    ta, tb = T1 + T_LEVEL, T2 + T_LEVEL
    C = [f"tran {TSTEP} {TSTOP}n",
         f"meas tran lxa find v(lx) at={ta}n", f"meas tran lna find v(lx_n) at={ta}n",
         f"meas tran lxb find v(lx) at={tb}n", f"meas tran lnb find v(lx_n) at={tb}n",
         "let vhi_m = (lxa + lnb)/2", "let vlo_m = (lna + lxb)/2",
         'set vhi = "$&vhi_m"', 'set vlo = "$&vlo_m"',
         'echo "@@ kind=levels vhi=$vhi vlo=$vlo xa=$&lxa na=$&lna xb=$&lxb nb=$&lnb"',
         "alterparam vlo = $vlo", "alterparam vhi = $vhi", "reset", "op"]
    for m in meta:
        if m["kind"] == "leak":
            b = m["b"]
            C.append(f"let {b}_ip = -i(V{b}p)")
            C.append(f"let {b}_ir = -i(V{b}r)")
            made = ""
            for p in m.get("made", []):         # the bias a bias cell makes, at DC
                C.append(f"let {b}_o{p} = v({b}_{p}o)")
                made += f" o_{p}=$&{b}_o{p}"
            C.append(f'echo "@@ kind=leak b={b} ivpwr=$&{b}_ip ivref=$&{b}_ir{made}"')
    C.append(f"ac lin 1 {F_AC:g} {F_AC:g}")
    for m in meta:
        if m["kind"] == "cap":
            b = m["b"]
            C.append(f"let {b}_c = imag(i({m['src']}))/(2*pi*{F_AC:g})")
            C.append(f'echo "@@ kind=cap b={b} c=$&{b}_c"')
    return "\n".join(C)


# ---------------------------------------------------------------- circuit 2: timing
HISTORIES = ("lo", "hi")        # the toggled input starts low / high (see EDGES)
# input edge -> the window it happens in, per history: the first edge (at T1) starts
# from the DC operating point ("idle pair"), the second (at T2) HALF after an edge
EDGES = {"lo": (("r", T1, T2, "dc"), ("f", T2, TSTOP, "edge")),
         "hi": (("f", T1, T2, "dc"), ("r", T2, TSTOP, "edge"))}


def timing_benches(cells) -> list[dict]:
    """One bench per arc group and history: `lo` starts with the toggled input low (its
    rise from DC, its fall after an edge), `hi` starts high (its fall from DC, its rise
    after an edge). Every entry is thus simulated from both states a pair can be in.
    A bench times every output its input toggles (outs: [(pin, kind, sense)])."""
    out = []
    for cell in cells:
        cd = CELLS[cell]
        kinds = dict(cd["inputs"])
        okinds = dict(cd["outputs"])
        for k, (pin, side, senses) in enumerate(cd["benches"]):
            for h in HISTORIES:
                out.append({"b": f"t{len(out)}", "cell": cell, "pin": pin, "side": side,
                            "in_kind": kinds[pin], "hist": h, "arc": k,
                            "outs": [(o, okinds[o], s) for o, s in senses.items()]})
    if any(t["in_kind"] == "dsl" for t in out):
        # one load stage alone (dsl_term) under the same ideal ramps: the part of a
        # cell's energy that is its input load stage, which its driver's eterm holds
        for h in HISTORIES:
            out.append({"b": f"t{len(out)}", "cell": "dsl_term", "pin": "A", "side": {},
                        "in_kind": "dsl", "hist": h, "arc": -1, "outs": [], "self": True})
    return out


def deck_timing(benches, cc, vref) -> str:
    vdd = cc["vdd"]
    L = [f"* fractionswing char: timing", models(cc["process"]), "__INCLUDES__",
         f".temp {_n(cc['temp'])}",
         ".param vlo=0.1 vhi=0.7 tr=0.1n cw=0 cl=1f",
         f"Vvl vl 0 {_n(vdd)}", f"Vvr vr 0 {_n(vref)}"]
    a, b2 = f"{T1}e-9", f"{T2}e-9"
    up = f"pwl(0 {{vlo}} {a} {{vlo}} {{{a}+tr}} {{vhi}} {b2} {{vhi}} {{{b2}+tr}} {{vlo}})"
    dn = f"pwl(0 {{vhi}} {a} {{vhi}} {{{a}+tr}} {{vlo}} {b2} {{vlo}} {{{b2}+tr}} {{vhi}})"
    cup = f"pwl(0 0 {a} 0 {{{a}+tr}} {_n(vdd)} {b2} {_n(vdd)} {{{b2}+tr}} 0)"
    cdn = f"pwl(0 {_n(vdd)} {a} {_n(vdd)} {{{a}+tr}} 0 {b2} 0 {{{b2}+tr}} {_n(vdd)})"
    for t in benches:
        b, cell, cd = t["b"], t["cell"], CELLS[t["cell"]]
        conn = {"VREF": f"{b}_vr", "VPWR": f"{b}_vp", "VPB": f"{b}_vp", "VGND": "0", "VNB": "0",
                "__bias__": f"{b}_vr"}
        L += [f"V{b}p {b}_vp 0 {_n(vdd)}", f"V{b}r {b}_vr 0 {_n(vref)}"]
        for o, kind in cd["outputs"]:        # each receiver on its own supply
            if kind != "cmos":
                L += [f"V{b}l{o} {b}_vl{o} 0 {_n(vdd)}", f"V{b}lr{o} {b}_vlr{o} 0 {_n(vref)}"]
        lo = t["hist"] == "lo"
        for p, kind in cd["inputs"]:
            if kind == "cmos":
                conn[p] = f"{b}_{p}"
                if p == t["pin"]:
                    L.append(f"V{b}{p} {b}_{p} 0 {cup if lo else cdn}")
                else:
                    L.append(f"V{b}{p} {b}_{p} 0 {_n(vdd * t['side'][p])}")
                continue
            conn[p], conn[p + "_N"] = f"{b}_{p}", f"{b}_{p}n"
            if p == t["pin"]:
                L.append(f"V{b}{p} {b}_{p} 0 {up if lo else dn}")
                L.append(f"V{b}{p}n {b}_{p}n 0 {dn if lo else up}")
            else:
                s = t["side"][p]
                L.append(f"V{b}{p} {b}_{p} 0 {{{'vhi' if s else 'vlo'}}}")
                L.append(f"V{b}{p}n {b}_{p}n 0 {{{'vlo' if s else 'vhi'}}}")
        _outputs(cd, b, conn, L, "term", f"{b}_vl{{p}}", "{cw}", vref=f"{b}_vlr{{p}}",
                 cap_cmos="{cl}")
        L.append(inst(f"{b}u", cell, conn))
    return "\n".join(L) + "\n.end\n"


def _power_meas(m: str, vec: str, names: str, ta: float, tb: float, tr: float) -> list[str]:
    """Power measurements of one edge (input ramp ta..ta+tr, next edge at tb, ns) on
    vector `vec`, named m+names[k]: energy to tin+W_EVENT, mean static tin+W_EVENT ..
    tin+W_STATIC, level at T_LEVEL, and the pre-13/4 HALF window (integral, final level)."""
    w0, w1 = _n(ta + tr / 2 + W_EVENT), _n(ta + tr / 2 + W_STATIC)
    e, s, q, h, g = names
    return [f"meas tran {m}{e} integ {vec} from={ta}n to={w0}n",
            f"meas tran {m}{s} avg {vec} from={w0}n to={w1}n",
            f"meas tran {m}{q} avg {vec} from={ta + T_LEVEL}n to={ta + T_LEVEL + 0.5}n",
            f"meas tran {m}{h} integ {vec} from={ta}n to={tb}n",
            f"meas tran {m}{g} avg {vec} from={tb - 0.5}n to={tb}n"]


def control_timing(benches, cc, vref, points) -> str:
    """points: list of (i, j, slew_ns, wire_pF, cload_pF)."""
    vdd = cc["vdd"]
    C = ["alterparam vlo = $vlo", "alterparam vhi = $vhi"]
    for (i, j, sl, cw, cl) in points:
        tr = sl / SLEW_FRAC
        C += [f"alterparam tr = {tr:.6g}n", f"alterparam cw = {cw:.6g}p",
              f"alterparam cl = {cl:.6g}p", "reset", f"tran {TSTEP} {TSTOP}n"]
        for t in benches:
            b = t["b"]
            C.append(f"let {b}_pw = -(i(V{b}p)*{_n(vdd)} + i(V{b}r)*{_n(vref)})")
            ev = []
            for e, ta, tb, _ in EDGES[t["hist"]]:
                C += _power_meas(f"{b}{e}", f"{b}_pw", "esqhg", ta, tb, tr)
                ev.append(" ".join(f"{e}{q}=$&{b}{e}{q}" for q in "esqhg"))
            for k, (o, okind, sense) in enumerate(t["outs"]):
                bo = f"{b}o{k}"
                if okind == "cmos":
                    C.append(f"let {bo}_d = v({b}_{o}) - {_n(vdd / 2)}")
                    th = f"{_n(vdd * 0.3)}"
                else:
                    C.append(f"let {bo}_d = v({b}_{o}) - v({b}_{o}n)")
                    C.append(f"let {bo}_pl = -(i(V{b}l{o})*{_n(vdd)} + i(V{b}lr{o})*{_n(vref)})")
                    th = "$vth"
                for e, ta, tb, _ in EDGES[t["hist"]]:
                    rising = (sense > 0) == (e == "r")
                    kw = "rise" if rising else "fall"
                    lo, hi = (f"-{th}", th) if rising else (th, f"-{th}")
                    C += [f"meas tran {bo}{e}x when {bo}_d=0 {kw}=1 from={ta}n to={tb}n",
                          f"meas tran {bo}{e}a when {bo}_d={lo} {kw}=1 from={ta}n to={tb}n",
                          f"meas tran {bo}{e}b when {bo}_d={hi} {kw}=1 from={ta}n to={tb}n"]
                    qs = "xab"
                    if okind != "cmos":
                        C += _power_meas(f"{bo}{e}", f"{bo}_pl", "lmnuv", ta, tb, tr)
                        qs = "xablmnuv"
                    ev.append(" ".join(f"o{k}{e}{q}=$&{bo}{e}{q}" for q in qs))
            C.append(f'echo "@@ kind=t i={i} j={j} b={b} {" ".join(ev)}"')
        C.append("destroy all")
    return "\n".join(C)


# ---------------------------------------------------------------- run
def parse_rows(out: str) -> list[dict]:
    """The `@@ key=value ...` lines ngspice echoed (shared with the design benches)."""
    from ..design.sim import parse_rows as pr
    return pr(out)


def sources(nets: dict) -> dict[str, str]:
    """What each netlist of `nets` was extracted from, fingerprinted (pex.source_sha):
    the key a characterization is current by."""
    from . import pex
    return {c: pex.source_sha(c) for c in nets}


def build_session(corner: str, cells, points, workdir: Path,
                  vref: float | None = None) -> tuple[Path, dict]:
    """vref: simulate at this VREF instead of corners.vref(corner) (a spot re-simulation
    of committed data uses the VREF that data records)."""
    cc = check_corner(corner)
    if vref is None:
        vref, vsrc = K.vref(corner), K.source(corner)
    else:   # re-simulating committed data at the VREF it records
        vref, vsrc = float(vref), "given by the caller"
    nets = netlists(cells)
    inc = "\n".join(f".include {p}" for p in nets.values())
    d1, meta = deck_static(cells, cc, vref)
    benches = timing_benches(cells)
    d2 = deck_timing(benches, cc, vref)
    workdir.mkdir(parents=True, exist_ok=True)
    write_atomic(workdir / "timing.cir", d2.replace("__INCLUDES__", inc))
    ctl = [".control", "set noaskquit", control_static(meta, cc, vref),
           'let vsw_m = $vhi - $vlo', f'let vth_m = {SLEW_FRAC} * vsw_m', 'set vth = "$&vth_m"']
    if benches and points:
        ctl += ["source timing.cir", control_timing(benches, cc, vref, points)]
    ctl += ['echo "@@ kind=done"', "quit", ".endc"]
    deck = d1.replace("__INCLUDES__", inc).replace("\n.end\n", "\n" + "\n".join(ctl) + "\n.end\n")
    f = workdir / "static.cir"
    write_atomic(f, deck)
    info = {"corner": corner, **cc, "vref": vref, "vref_source": vsrc, "meta": meta,
            "benches": benches, "points": points,
            "sources": sources(nets)}
    return f, info


def start(f: Path) -> subprocess.Popen:
    if not shutil.which("ngspice"):
        raise FsError("ngspice not found on PATH")
    # output to a file, not a pipe: sessions read one after another must not block
    log = open(f.with_suffix(".log"), "w")
    from ..design.sim import env      # one thread: sessions run one per core
    p = subprocess.Popen(["ngspice", "-b", f.name], cwd=f.parent, stdout=log,
                         stderr=subprocess.STDOUT, text=True, env=env())
    log.close()
    return p


def _num(row, k, what):
    v = row.get(k)
    if not isinstance(v, float) or math.isnan(v):
        raise FsError(f"measurement {k} failed ({what}): {v!r}")
    return v


def collect(out: str, info: dict) -> dict:
    rows = parse_rows(out)
    if not rows or rows[-1].get("kind") != "done":
        tail = " | ".join(l for l in out.splitlines() if "rror" in l)[:300]
        raise FsError(f"ngspice did not finish the {info['corner']} session: {tail or 'no results'}")
    vdd, vref = info["vdd"], info["vref"]
    lv = next(r for r in rows if r.get("kind") == "levels")
    vhi, vlo = _num(lv, "vhi", "levels"), _num(lv, "vlo", "levels")
    if vhi - vlo < 0.2:
        raise FsError(f"{info['corner']}: DSL swing {vhi - vlo:.3f} V (VLO {vlo:.3f}, VHI {vhi:.3f}) "
                      f"is not a working pair at VREF {vref} V")
    res = {k: info[k] for k in ("corner", "process", "temp", "vdd", "vref", "vref_source",
                                "sources")}
    res["levels"] = {"vlo": round(vlo, 5), "vhi": round(vhi, 5)}
    cells = {}
    byb = {r["b"]: r for r in rows if "b" in r and r.get("kind") in ("leak", "cap")}
    for m in info["meta"]:
        c = cells.setdefault(m["cell"], {"cap": {}, "leak": [], "arcs": []})
        r = byb[m["b"]]
        if m["kind"] == "leak":
            ip, ir = _num(r, "ivpwr", m["b"]), _num(r, "ivref", m["b"])
            c["leak"].append({"when": _state_name(m["state"]), "state": m["state"],
                              "i_vpwr_uA": round(ip * 1e6, 5), "i_vref_uA": round(ir * 1e6, 6),
                              "power_nW": round((ip * vdd + ir * vref) * 1e9, 4)})
            if m.get("made"):       # a bias cell: the level it makes (VREF unloaded)
                c["leak"][-1]["v_made"] = {p: round(_num(r, f"o_{p}", m["b"]), 5)
                                           for p in m["made"]}
        else:
            cap = -_num(r, "c", m["b"]) * 1e12     # pF (current into the source is -I)
            c["cap"].setdefault(m["pin"], {})[str(m["state"])] = round(cap, 7)
    pts = info["points"]
    tr = {}
    for r in rows:
        if r.get("kind") == "t":
            tr[(r["b"], int(r["i"]), int(r["j"]))] = r
    ni = max(p[0] for p in pts) + 1
    nj = max(p[1] for p in pts) + 1
    grid = lambda: [[None] * nj for _ in range(ni)]
    arcs = {}
    eself = {}      # {edge: grid}: energy of one load stage under the ideal ramps
    for t in (t for t in info["benches"] if t.get("self")):
        for (i, j, sl, cw, cl) in pts:
            r = tr.get((t["b"], i, j))
            what = f"{info['corner']} load stage alone {t['hist']} slew={sl} wire={cw}"
            if r is None:
                raise FsError(f"no timing row for {what}")
            for e, t0, _, h in EDGES[t["hist"]]:
                if h == "edge":
                    w0 = (sl / SLEW_FRAC / 2 + W_EVENT) * 1e-9
                    en = _num(r, f"{e}e", what) - _num(r, f"{e}s", what) * w0
                    eself.setdefault(e, grid())[i][j] = round(en * 1e12, 7)
    for t in info["benches"]:
        if t.get("self"):
            continue
        first = True            # the cell's own energy goes to the first output it toggles
        for k, (o, okind, sense) in enumerate(t["outs"]):
            key = (t["cell"], t["arc"], k)
            arc = arcs.setdefault(key, {
                "pin": t["pin"], "side": t["side"], "sense": sense, "in_kind": t["in_kind"],
                "out": o, "out_kind": okind, "hist": {}})
            for (i, j, sl, cw, cl) in pts:
                r = tr.get((t["b"], i, j))
                what = (f"{info['corner']} {t['cell']} {t['pin']}->{o} {t['side']} {t['hist']} "
                        f"slew={sl} load={cw}/{cl}")
                if r is None:
                    raise FsError(f"no timing row for {what}")
                rt = sl / SLEW_FRAC
                for e, t0, _, h in EDGES[t["hist"]]:
                    tin = (t0 + rt / 2) * 1e-9
                    q = f"o{k}{e}"
                    d = _num(r, f"{q}x", what) - tin
                    s_ = abs(_num(r, f"{q}b", what) - _num(r, f"{q}a", what))
                    w0 = (tin - t0 * 1e-9) + W_EVENT * 1e-9     # s: ramp start -> window end
                    en = _num(r, f"{e}e", what) - _num(r, f"{e}s", what) * w0
                    eh = _num(r, f"{e}h", what) - _num(r, f"{e}g", what) * HALF * 1e-9
                    if not first:
                        en = eh = 0.0
                    rises = (sense > 0) == (e == "r")
                    if okind == "cmos" and rises:
                        en -= cl * 1e-12 * info["vdd"] ** 2
                        eh -= cl * 1e-12 * info["vdd"] ** 2
                    # a negative delay is real (ls_d2c_x1 trips before the differential
                    # crossing on slow inputs) and legal in Liberty; beyond the ramp it is not
                    if d <= -rt * 1e-9:
                        raise FsError(f"delay {d:.3g} s before the input ramp for {what}")
                    H = arc["hist"]
                    for qq, v in (("delay", round(d * 1e9, 6)), ("slew", round(s_ * 1e9, 6))):
                        H.setdefault(f"{qq}_{e}", {}).setdefault(h, grid())[i][j] = v
                    if h == "edge":       # energy and static current of a pair that toggles
                        if okind == "cmos":
                            el = ln = lm = elh = 0.0
                        else:
                            el = _num(r, f"{q}l", what) - _num(r, f"{q}m", what) * w0
                            ln = _num(r, f"{q}n", what)
                            lm = _num(r, f"{q}m", what)
                            elh = _num(r, f"{q}u", what) - _num(r, f"{q}v", what) * HALF * 1e-9
                        for qq, v in (("energy", round(en * 1e12, 7)),             # pJ
                                      ("eterm", round(el * 1e12, 7)),              # pJ, receiver
                                      ("istat", round(_num(r, f"{e}q", what) / info["vdd"] * 1e6, 4)),
                                      ("iterm", round(ln / info["vdd"] * 1e6, 4)),
                                      ("pstat", round(_num(r, f"{e}s", what) * 1e9, 4)),   # nW
                                      ("pterm", round(lm * 1e9, 4)),
                                      ("energy_half", round(eh * 1e12, 7)),
                                      ("eterm_half", round(elh * 1e12, 7))):
                            arc.setdefault(f"{qq}_{e}", grid())[i][j] = v
            first = False
    for (cell, _, k), arc in arcs.items():
        for e in "rf":      # the toggled input's own load stage (first output only)
            arc[f"eself_{e}"] = (eself[e] if arc["in_kind"] == "dsl" and k == 0
                                 else [[0.0] * nj for _ in range(ni)])
    for (cell, _, _), arc in sorted(arcs.items(), key=lambda kv: kv[0]):
        for q in ("delay", "slew"):            # every entry: the slower history
            for e in "rf":
                h = arc["hist"][f"{q}_{e}"]
                arc[f"{q}_{e}"] = [[max(h["dc"][i][j], h["edge"][i][j]) for j in range(nj)]
                                   for i in range(ni)]
        cells[cell]["arcs"].append(arc)
    res["cells"] = cells
    return res


def jobs_default() -> int:
    """Parallel ngspice sessions: FS_JOBS, else every core."""
    try:
        return max(1, int(os.environ.get("FS_JOBS") or cores()))
    except ValueError:
        raise FsError(f"FS_JOBS must be a whole number, not {os.environ['FS_JOBS']!r}") from None


def merge(parts: list[dict]) -> dict:
    """One corner's result from per-cell session results (same corner, VREF, axes).
    The DSL levels every session measures on the same helper chain must agree."""
    if not parts:
        raise FsError("nothing to merge")
    out = {k: v for k, v in parts[0].items() if k not in ("cells", "sources", "seconds")}
    out["cells"], out["sources"], out["seconds"] = {}, {}, 0.0
    for r in parts:
        for k in ("corner", "vref", "index"):
            if r.get(k) != out.get(k):
                raise FsError(f"cannot merge characterizations with different {k}: "
                              f"{r.get(k)!r} vs {out.get(k)!r}")
        for k in ("vlo", "vhi"):
            if abs(r["levels"][k] - out["levels"][k]) > 1e-3:
                raise FsError(f"{r['corner']}: DSL level {k} differs between sessions "
                              f"({r['levels'][k]} vs {out['levels'][k]} V)")
        for c, h in r["sources"].items():
            if out["sources"].setdefault(c, h) != h:
                raise FsError(f"{r['corner']}: {c} was characterized from two layouts")
        out["cells"].update(r["cells"])
        out["seconds"] = round(out["seconds"] + r.get("seconds", 0.0), 1)
    return out


def run(corners, cells=None, slews=None, wires=None, cloads=None, workroot: Path | None = None,
        log=None, vref: dict | None = None, jobs: int | None = None,
        todo: dict | None = None, split: bool = True) -> dict[str, dict]:
    """Characterize `cells` at `corners`: one ngspice session per corner and cell, at
    most `jobs` at once (default FS_JOBS or every core). todo: {corner: [cells]} to run
    instead of every cell at every corner. vref: {corner: V} to simulate at (default
    corners.vref(corner)). split=False: one session per corner holding every cell (less
    overhead for a handful of points; no parallelism over cells).
    Returns {corner: merged result dict}."""
    cells = check_cells(cells)
    for c in corners:
        check_corner(c)
    todo = todo or {c: list(cells) for c in corners}
    slews, wires, cloads = slews or SLEWS, wires or WIRE, cloads or CLOAD
    if not (len(wires) == len(cloads)):
        raise FsError("wire and CMOS load axes must have the same length")
    if max(slews) / SLEW_FRAC / 2 + W_STATIC > HALF:
        raise FsError(f"input slew {max(slews)} ns too slow: the static window would run past "
                      f"the next edge ({HALF:g} ns after the input edge)")
    points = [(i, j, s, wires[j], cloads[j]) for i, s in enumerate(slews) for j in range(len(wires))]
    workroot = Path(workroot or CHAR_DIR / "work")
    log = log or (lambda s: print(s, file=sys.stderr, flush=True))
    jobs = jobs or jobs_default()
    queue = []
    for c, cl in todo.items():
        groups = [[cell] for cell in check_cells(cl)] if split else [check_cells(cl)]
        for group in groups:
            cell = group[0] if split else "all"
            f, info = build_session(c, group, points, workroot / c / cell, (vref or {}).get(c))
            info["index"] = {"slew": list(slews), "wire": list(wires), "cload": list(cloads)}
            queue.append((c, cell, f, info))
    # the sessions with the most benches first, so that the last ones to finish are short
    # and no core waits long for them at the end (the order changes no result)
    queue.sort(key=lambda q: -len(q[3]["benches"]))
    n = len(queue)
    log(f"char: {n} session(s) (corner x cell), {len(points)} point(s) each, {jobs} at once")
    running, results, errors, k = [], {}, [], 0
    while queue or running:
        while queue and len(running) < jobs:
            c, cell, f, info = queue.pop(0)
            running.append((c, cell, f, info, time.monotonic(), start(f)))
        time.sleep(0.2)
        for item in list(running):
            c, cell, f, info, t0, p = item
            if p.poll() is None:
                continue
            running.remove(item)
            k += 1
            text = f.with_suffix(".log").read_text(errors="replace")
            try:
                r = collect(text, info)
            except FsError as e:
                errors.append(f"{c} {cell}: {e}")
                log(f"char: [{k}/{n}] {c} {cell} FAILED: {e}")
                continue
            r["index"] = info["index"]
            r["seconds"] = round(time.monotonic() - t0, 1)
            results.setdefault(c, []).append(r)
            if split:       # kept, so an interrupted run resumes from what it finished
                save(r, f.parent / "result.json")
            log(f"char: [{k}/{n}] {c} {cell}: {len(info['benches'])} bench(es), "
                f"VREF {info['vref']} V, {r['seconds']} s")
    if errors:
        raise FsError("; ".join(errors))
    return {c: merge(parts) for c, parts in results.items()}


def finished(corner: str, cell: str, index: dict, workroot: Path | None = None) -> dict | None:
    """The result that one ngspice run per cell of an earlier (perhaps interrupted) job left for
    `cell` at `corner`, if it still describes today's layouts, VREF and axes."""
    f = Path(workroot or CHAR_DIR / "work") / corner / cell / "result.json"
    if not f.is_file():
        return None
    try:
        r = load(f)
    except FsError:
        return None
    nets = netlists([cell])
    if r.get("vref") != K.vref(corner) or r.get("index") != index or \
            r.get("sources") != sources(nets) or cell not in r.get("cells", {}):
        return None
    return r


def dumps(res: dict) -> str:
    """JSON with one line per cell: a diff names the cells that changed, and a corner's
    data stays under 1 MiB (indent=1 took 1.4 MiB per corner with 18 cells)."""
    def one(v):
        return json.dumps(v, sort_keys=True, separators=(",", ":"))
    rest = {k: v for k, v in res.items() if k != "cells"}
    lines = [f"{json.dumps(k)}:{one(v)}" for k, v in sorted(rest.items())]
    if "cells" in res:
        body = ",\n".join(f"{json.dumps(n)}:{one(c)}" for n, c in sorted(res["cells"].items()))
        lines.insert(0, '"cells":{\n' + body + "\n}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


def save(res: dict, path: Path) -> Path:
    return write_atomic(path, dumps(res))


def load(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise FsError(f"cannot read characterization data {path}: {e}") from None
