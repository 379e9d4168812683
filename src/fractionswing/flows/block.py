"""`make block [DESIGN=x]`: a design folder block/<design>/ from description to checked GDS.

A design folder holds design.yaml (ports, floorplan, instances, testbench, the pins
STA and ngspice look at; see block/slice/design.yaml) and its SDC. Nothing here names a
design. Steps, each timed, everything written under build/block/<design>/:

  netlist   <design>.v generated from design.yaml (`netlist()`); the committed
            block/<design>/<design>.v must equal it; one-driver-per-net check
  openroad  block/flow.tcl: floorplan (our SITE beside unithd rows), taps, PDN with
            VPWR/VGND block pins on met4, placement, VREF stripes, global route,
            antenna repair (kit diodes), detailed route, check_antennas, fill,
            OpenRCX SPEF (the platform's rcx_patterns.rules, as ORFS does), the
            block's abstract LEF
  sta       block/sta.tcl: the routed database + SPEF at tt/ss/ff with the kit's and
            our Liberty; worst slack >= 0 at each; the one SPEF's RC corner (the model
            OpenRCX read, from openroad.log) named beside every process corner
  merge     GDS with KLayout (ORFS's def2stream.py), every routed net labelled (a
            text on its metal's label purpose: a net name for Magic, not a port)
  drc       Magic and KLayout DRC of the merged GDS
  lvs       netgen: Magic's extraction against the routed netlist (kit SPICE for kit
            cells, our CDL for ours), VPWR and VGND ports on both sides
  sim       exhaustive gate-level simulation (the design's testbench, iverilog): PASS
            only with the testbench's own vector count and vvp's $finish after it
  pairs     routed length of each DSL pair's legs (X vs X_N) from the DEF
  spice     ngspice on Magic's R+C extraction of the block: the design's spice path
            (clock edge to a probed net) rising and falling, beside STA's arrival
  picture   build/block/<design>/<design>.png (copied to docs/img/ by `--picture`)
"""
from __future__ import annotations

import os
import pickle
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from .. import BUILD, ROOT, cores, corners
from ..cells import registry
from ..errors import FsError
from ..tech.sky130 import kit, models
from . import cdl, drc, lvs, pex

BLOCKS = ROOT / "block"
OUTROOT = BUILD / "block"
DIODE = "sky130_fd_sc_hd__diode_2"
STA_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
GLOBAL = ("VPWR", "VGND", "VPB", "VNB", "VREF")
RESULT = "result.pickle"
SPICE_TOL = 0.15


def pdk():
    return kit()


def platform():
    fh = os.environ.get("FLOW_HOME")
    if not fh or not Path(fh, "platforms/sky130hd").is_dir():
        raise FsError("FLOW_HOME is not set to an ORFS flow folder with platforms/sky130hd")
    return Path(fh) / "platforms" / "sky130hd"


def run(cmd, log, env=None, cwd=None, timeout=1800):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                           timeout=timeout)
    if r.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-3:]
        raise FsError(f"{Path(cmd[0]).name} failed (see {log}): {' | '.join(tail)}")
    return Path(log).read_text()


# ---- the design description -------------------------------------------------------
def designs() -> list[str]:
    return sorted(p.parent.name for p in BLOCKS.glob("*/design.yaml"))


def load(design: str, folder: Path | None = None) -> dict:
    """block/<design>/design.yaml, checked; paths made absolute."""
    folder = Path(folder or BLOCKS / design)
    f = folder / "design.yaml"
    if not f.is_file():
        raise FsError(f"no design '{design}': {f} missing (designs: {', '.join(designs()) or '-'})")
    try:
        d = yaml.safe_load(f.read_text())
    except yaml.YAMLError as e:
        raise FsError(f"{f}: not YAML: {str(e).splitlines()[0]}") from None
    need = ("top", "inputs", "outputs", "floorplan", "sdc", "testbench")
    miss = [k for k in need if not isinstance(d, dict) or k not in d]
    if isinstance(d, dict) and ("instances" in d) == ("synth" in d):
        miss.append("instances (or synth: {rtl: file}, one of the two)")
    if miss:
        raise FsError(f"{f}: missing {', '.join(miss)}")
    if d["top"] != design:
        raise FsError(f"{f}: top '{d['top']}' is not the folder name '{design}'")
    fp = d["floorplan"]
    if "die" in fp:
        d["fp_env"] = f"die {fp['die'][0]} {fp['die'][1]} {fp['margin'][0]} {fp['margin'][1]}"
    elif "utilization" in fp and 0 < float(fp["utilization"]) < 1:
        m = fp.get("margin", [5.52, 5.44])
        d["fp_env"] = f"util {fp['utilization']} 0 {m[0]} {m[1]}"
    else:
        raise FsError(f"{f}: floorplan needs die: [W, H] and margin, or utilization in (0, 1)")
    d["sdc"] = folder / d["sdc"]
    d["testbench"] = ROOT / d["testbench"]
    for k in ("sdc", "testbench"):
        if not d[k].is_file():
            raise FsError(f"{f}: {k} {d[k]} not found")
    d.setdefault("through", [])
    sp = d.get("spice")
    if not isinstance(sp, dict) or not all(k in sp for k in ("from", "to", "toggle", "period_ns")):
        raise FsError(f"{f}: spice needs from, to, toggle and period_ns (the path ngspice "
                      "measures on the extracted block beside STA)")
    if "synth" in d:
        rtl = folder / str(d["synth"].get("rtl", ""))
        if not rtl.is_file():
            raise FsError(f"{f}: synth rtl {rtl} not found")
        d["synth"] = dict(d["synth"], rtl=rtl)
    d.setdefault("paths", [])
    d["folder"] = folder
    d["cells"] = used_cells(d)
    return d


def _subst(s: str, env: dict) -> str:
    """{expr} in a name with the loop variables: n{i}, c{i+1}."""
    def one(m):
        try:
            return str(eval(m.group(1), {"__builtins__": {}}, env))  # noqa: S307 (own file)
        except Exception as e:
            raise FsError(f"cannot substitute {{{m.group(1)}}} in '{s}': {e}") from None
    return re.sub(r"\{([^{}]+)\}", one, str(s))


def _expand(items, env) -> list:
    out = []
    for it in items:
        if isinstance(it, dict) and "for" in it:
            var, a, b = it["for"]
            for k in range(int(_subst(a, env)), int(_subst(b, env)) + 1):
                out += _expand(it["instances"], dict(env, **{var: k}))
        elif isinstance(it, list) and len(it) == 3 and isinstance(it[2], dict):
            out.append((_subst(it[0], env), str(it[1]),
                        {str(p): _subst(n, env) for p, n in it[2].items()}))
        else:
            raise FsError(f"bad instance entry {it!r} (want [name, cell, {{pin: net}}] or "
                          "{for: [var, first, last], instances: [...]})")
    return out


def _bus(port: str):
    m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", port)
    return (m.group(1), int(m.group(2)), int(m.group(3))) if m else (port, None, None)


def port_bits(d) -> dict:
    """{bit: 'input'|'output'} of every top port (buses as name[k])."""
    out = {}
    for kind in ("inputs", "outputs"):
        for p in d[kind]:
            n, hi, lo = _bus(p)
            bits = [n] if hi is None else [f"{n}[{k}]" for k in range(min(hi, lo), max(hi, lo) + 1)]
            for b in bits:
                out[b] = kind[:-1]
    return out


def instances(d) -> list:
    """(name, cell, {pin: net}) with DSL complements filled in (P: n -> P_N: n_n);
    of a synthesized design, its netlist's instances once synthesized."""
    if "synth" in d:
        if "netlist_text" not in d:
            return []
        return [(name, cell, conns) for cell, name, conns in parse_verilog(d["netlist_text"])[1]]
    out = []
    for name, cell, conns in _expand(d["instances"], {}):
        if cell in registry.described():
            pins = registry.get(cell).PINS
            for p in list(conns):
                if p not in pins:
                    raise FsError(f"{name}: {cell} has no pin {p}")
                if f"{p}_N" in pins and f"{p}_N" not in conns:
                    n = conns[p]
                    m = re.fullmatch(r"(\w+)(\[\d+\])", n)
                    conns[f"{p}_N"] = f"{m.group(1)}_n{m.group(2)}" if m else f"{n}_n"
            sig = [p for p, k in pins.items() if k in ("input", "output")]
            miss = [p for p in sig if p not in conns]
            if miss:
                raise FsError(f"{name}: {cell} pins {', '.join(miss)} unconnected")
            conns = {p: conns[p] for p in pins if p in conns}
        out.append((name, cell, conns))
    names = [n for n, _, _ in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise FsError(f"instance names used twice: {', '.join(dup)}")
    return out


def our_cells(d) -> list[str]:
    """Our cells the design instantiates (laid out or only described)."""
    if "synth" in d:
        return []
    return sorted({c for _, c, _ in instances(d) if c in registry.described()})


def waiting_for(d) -> list[str]:
    """Our cells the design uses that have no layout yet (registry.DESCRIBED_MODULES
    not yet in layout_names()): the block cannot be routed until they land."""
    return [c for c in our_cells(d) if c not in registry.layout_names()]


def used_cells(d) -> list[str]:
    """Our cells the design instantiates (only their views are read), each with its
    committed LEF, CDL source and Verilog model."""
    cells = our_cells(d)
    for c in cells:
        if c not in registry.layout_names():
            continue
        for f in (ROOT / "lef" / f"{c}.lef", ROOT / "verilog" / f"{c}.v"):
            if not f.is_file():
                raise FsError(f"{d['top']} uses {c}, but {f.relative_to(ROOT)} is missing "
                              "(make views)")
    return cells


def netlist(d) -> str:
    """The structural Verilog of a design description."""
    insts = instances(d)
    bits = port_bits(d)
    nets = []
    for _, _, conns in insts:
        for n in conns.values():
            base = n.split("[")[0]
            if n not in bits and base not in [_bus(p)[0] for p in d["inputs"] + d["outputs"]] \
                    and n not in nets:
                nets.append(n)
    heads = [_bus(p)[0] for p in d["inputs"] + d["outputs"]]
    o = [f"// {d['top']}: {d.get('description', '')}",
         f"// GENERATED from block/{d['top']}/design.yaml by `fractionswing block --netlist "
         f"{d['top']}`: do not edit.", f"module {d['top']} ({', '.join(heads)});"]
    for kind in ("inputs", "outputs"):
        for p in d[kind]:
            n, hi, lo = _bus(p)
            o.append(f"  {kind[:-1]} {'' if hi is None else f'[{hi}:{lo}] '}{n};")
    # internal nets: n[k] gathered into a vector wire [hi:lo] n
    vec, scalars = {}, []
    for n in nets:
        m = re.fullmatch(r"(\w+)\[(\d+)\]", n)
        if m:
            vec.setdefault(m.group(1), []).append(int(m.group(2)))
        elif re.fullmatch(r"\w+", n):
            scalars.append(n)
        else:
            raise FsError(f"{d['top']}: net name '{n}' is neither a name nor name[k]")
    both = sorted(set(vec) & set(scalars))
    if both:
        raise FsError(f"{d['top']}: {', '.join(both)} used both as a net and as a vector")
    for n, ks in vec.items():
        o.append(f"  wire [{max(ks)}:{min(ks)}] {n};")
    for i in range(0, len(scalars), 8):
        o.append(f"  wire {', '.join(scalars[i:i + 8])};")
    o.append("")
    for name, cell, conns in insts:
        o.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in conns.items())});")
    o.append("endmodule")
    return "\n".join(o) + "\n"


# ---- one driver per net -------------------------------------------------------------
def kit_outputs() -> dict:
    """{kit cell: [output pins]} from the kit's tt Liberty."""
    text = (platform() / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    out = {}
    for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M):
        out[m.group(1)] = m.start()
    starts = sorted(out.items(), key=lambda x: x[1])
    res = {}
    for (cell, a), nxt in zip(starts, starts[1:] + [("", len(text))]):
        body = text[a:nxt[1]]
        res[cell] = re.findall(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?output',
                               body, re.S)
    return res


def driver_errors(ports: dict, insts: list, kit: dict | None = None) -> list[str]:
    """Every net must have exactly one driver (a cell output or a top input); a
    top output or a read net with none is an error too."""
    kit = kit if kit is not None else kit_outputs()
    drivers = {b: ["input port"] for b, k in ports.items() if k == "input"}
    readers = {b: ["output port"] for b, k in ports.items() if k == "output"}
    for name, cell, conns in insts:
        if cell in registry.described():
            pins = registry.get(cell).PINS
            # a bias cell (vref_gen) drives its bias pin; every other cell reads it
            outs = [p for p, k in pins.items()
                    if k == "output" or (k == "bias" and cell in registry.SUPPORT_MODULES)]
        elif cell in kit:
            outs = kit[cell]
        else:
            raise FsError(f"{name}: unknown cell {cell}")
        for p, n in conns.items():
            if n in GLOBAL:
                continue
            (drivers if p in outs else readers).setdefault(n, []).append(f"{name}/{p}")
    errs = [f"net {n} has {len(v)} drivers: {', '.join(v)}" for n, v in drivers.items() if len(v) > 1]
    errs += [f"net {n} has no driver (read by {', '.join(v)})" for n, v in readers.items()
             if n not in drivers]
    return errs


# ---- OpenROAD -----------------------------------------------------------------------
def _env(d, out, lib=None):
    return dict(os.environ, FS_ROOT=str(ROOT), FS_OUT=str(out), FS_TOP=d["top"],
                FS_NETLIST=str(out / f"{d['top']}_in.v"), FS_SDC=str(d["sdc"]),
                FS_FLOORPLAN=d["fp_env"], FS_CELLS=" ".join(d["cells"]),
                FS_LIB=str(lib or ""), FS_DIODE=DIODE, FS_THROUGH=" ".join(d["through"]),
                FS_SPICE_FROM=d.get("spice", {}).get("from", ""),
                FS_SPICE_TO=d.get("spice", {}).get("to", ""),
                FS_PATHS=" ".join(f"{a} {b}" for a, b in d.get("paths", [])),
                FS_ACTIVITY=str(d.get("activity", 0.5)),
                FS_QUIET=" ".join(d.get("quiet", [])))


def openroad(d, out, lib=None):
    (out / "route_drc.rpt").unlink(missing_ok=True)
    log = run([pex.tool("openroad"), "-no_init", "-exit", str(BLOCKS / "flow.tcl")],
              out / "openroad.log", env=_env(d, out, lib), cwd=out)
    steps = re.findall(r"^STEP (\w+) (\d+)$", log, re.M)
    times = {a: (int(tb) - int(ta)) / 1000 for (a, ta), (_, tb) in zip(steps, steps[1:])}
    area = re.findall(r"^Design area ([\d.]+) um\^2 (\d+)% utilization", log, re.M)
    ant = re.findall(r"^ANTENNA violations (\d+)", log, re.M)
    diodes = len(re.findall(rf"^\s*-\s+\S+\s+{DIODE}\b", (out / f"{d['top']}.def").read_text(), re.M))
    return {"steps": times, "area": float(area[-1][0]) if area else None,
            "util": int(area[-1][1]) if area else None,
            "antenna": int(ant[-1]) if ant else None, "diodes": diodes,
            "router_violations": router_violations(out / "route_drc.rpt")}


def router_violations(report: Path) -> int:
    """Violations the detailed router left, from its -output_drc report (one
    `violation type:` entry each; the router writes the file even when clean)."""
    if not report.is_file():
        raise FsError(f"{report} missing: the detailed router did not finish")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.M))


def sta_corners(lib_dir: Path | None = None) -> list:
    """(corner, kit Liberty, our Liberty or '-') for tt, ss, ff."""
    lib_dir = Path(lib_dir or ROOT / "lib")
    out = []
    for c in STA_CORNERS:
        kit = pdk() / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{c}.lib"
        ours = lib_dir / c.split("_")[0] / f"fractionswing__{c}.lib"
        if not kit.is_file():
            raise FsError(f"{kit} not found")
        out.append((c, kit, ours if ours.is_file() else "-"))
    return out


def sta(d, out, lib_dir=None):
    cs = sta_corners(lib_dir)
    spef = out / f"{d['top']}.spef"
    if not spef.is_file() or "*D_NET" not in spef.read_text():
        raise FsError(f"{spef} missing or empty: no parasitics for STA")
    orlog = out / "openroad.log"
    if not orlog.is_file():
        raise FsError(f"{orlog} missing: no record of the RC corner the SPEF was extracted at")
    rc = rc_corner(orlog.read_text())
    env = dict(_env(d, out), FS_CORNERS=" ".join(f"{c} {k} {o}" for c, k, o in cs))
    log = run([pex.tool("openroad"), "-no_init", "-exit", str(BLOCKS / "sta.tcl")],
              out / "sta.log", env=env, cwd=out)
    if re.search(r"^\[?(ERROR|Error)", log, re.M):
        raise FsError(f"STA reported an error (see {out / 'sta.log'})")
    return sta_results(log, [(c, ours != "-") for c, _, ours in cs], d.get("paths", []), rc)


NUM = r"(-?\d+(?:\.\d+)?)"


def sta_results(log: str, cs: list, paths: list, rc: str) -> dict:
    """{corner: worst slack, the spice path's arrival (its worst path), the design's
    port-to-port paths, power, the RC corner} from sta.tcl's log; a corner whose slack
    or spice path the log lacks is an error."""
    res = {}
    for c, ours in cs:
        wns = re.findall(rf"^WNS {c} {NUM}$", log, re.M)
        if len(wns) != 1:
            raise FsError(f"STA log: {len(wns)} worst slack lines at {c} (want 1)")
        sp = re.findall(rf"^SPICEPATH {c} {NUM}$", log, re.M)
        if not sp:
            raise FsError(f"STA log: no spice path arrival at {c}")
        res[c] = {"wns": float(wns[0]), "spice_path": max(map(float, sp)), "ours": ours,
                  "paths": port_paths(log, c, paths), "power": power_total(log, c), "rc": rc}
    return res


def port_paths(log: str, corner: str, paths: list) -> dict:
    """{(from, to): worst delay in ns} of the design's `paths` from sta.tcl's log; a
    path the log does not report is an error."""
    got = {}
    for a, b, v in re.findall(rf"^PORTPATH {corner} (\S+) (\S+) {NUM}$", log, re.M):
        got.setdefault((a, b), []).append(float(v))
    miss = [f"{a} -> {b}" for a, b in paths if (a, b) not in got]
    if miss:
        raise FsError(f"STA log: no path report at {corner} for {', '.join(miss)}")
    return {(a, b): max(got[(a, b)]) for a, b in paths}


def rc_corner(log: str) -> str:
    """The RC corner OpenRCX extracted the SPEF at, from flow.tcl's openroad.log: the
    one model file it read and the one model index it used, which that file must
    define."""
    idx = re.findall(r"Defined process_corner \S+ with ext_model_index (\d+)", log)
    rules = re.findall(r"Reading extraction model file (\S+) \.\.\.", log)
    if len(idx) != 1 or len(rules) != 1:
        raise FsError(f"openroad.log: OpenRCX read {len(rules)} model file(s) with {len(idx)} "
                      "process corner(s) (want one of each)")
    f = Path(rules[0])
    if not f.is_file():
        raise FsError(f"OpenRCX model file {f} not found")
    models = re.findall(r"^DensityModel (\d+)\s*$", f.read_text(), re.M)
    if idx[0] not in models:
        raise FsError(f"{f} defines no model {idx[0]} (models: {', '.join(models) or '-'})")
    which = "its only model, nominal" if len(models) == 1 else f"of models {', '.join(models)}"
    return f"OpenRCX {f.parent.name}/{f.name} model {idx[0]} ({which})"


def power_total(log: str, corner: str) -> dict | None:
    """OpenSTA report_power's Total row (W): internal, switching, leakage, total."""
    m = re.search(rf"^POWER {corner}\n(.*?)^END POWER {corner}", log, re.M | re.S)
    if not m:
        return None
    row = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)",
                    m.group(1), re.M)
    if not row:
        return None
    return dict(zip(("internal", "switching", "leakage", "total"), map(float, row.groups())))


def energy_fj(power: dict, d) -> float:
    """Energy per operation: total power x the SDC's clock period (one operation per
    period, the inputs toggling `activity` times per period)."""
    return power["total"] * clock_period(d["sdc"]) * 1e-9 * 1e15


def clock_period(sdc: Path) -> float:
    m = re.search(r"create_clock\b.*-period\s+([\d.]+)", sdc.read_text())
    if not m:
        raise FsError(f"{sdc}: no create_clock -period")
    return float(m.group(1))


# ---- GDS ----------------------------------------------------------------------------
def lyt(out, cells):
    """The platform's KLayout technology with our LEFs listed, written under build/."""
    fh = platform()
    text = (fh / "sky130hd.lyt").read_text()
    lefs = [fh / "lef/sky130_fd_sc_hd.tlef", fh / "lef/sky130_fd_sc_hd_merged.lef",
            ROOT / "lef/fractionswing_tech.lef"] + [ROOT / f"lef/{c}.lef" for c in cells]
    text = text.replace("<lef-files>merged.lef</lef-files>",
                        "".join(f"<lef-files>{p}</lef-files>" for p in lefs))
    f = out / "klayout.lyt"
    f.write_text(text)
    return f


LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def routed_segments(def_text: str) -> dict:
    """{net: [(layer, x1, y1, x2, y2) in DEF units]} of the NETS section's wires."""
    sec = def_text[def_text.index("\nNETS "):]
    sec = sec[:sec.index("END NETS")]
    out = {}
    for blk in sec.split(";"):
        m = re.search(r"^\s*-\s+(\S+)", blk, re.M)
        if not m:
            continue
        net = m.group(1).replace("\\", "")
        segs = []
        for w in re.finditer(r"(?:ROUTED|NEW)\s+(\w+)\s+((?:\(\s*[-\d*]+\s+[-\d*]+(?:\s+[-\d]+)?\s*\)\s*)+)",
                             blk):
            layer = w.group(1)
            pts, last = [], None
            for x, y in re.findall(r"\(\s*([-\d*]+)\s+([-\d*]+)", w.group(2)):
                px = last[0] if x == "*" else int(x)
                py = last[1] if y == "*" else int(y)
                last = (px, py)
                pts.append(last)
            for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
                segs.append((layer, x1, y1, x2, y2))
        out[net] = segs
    return out


def label_script(gds, out_gds, labels):
    lines = ["import pya", "ly = pya.Layout()", f"ly.read({str(gds)!r})",
             "top = ly.top_cell()"]
    for (ln, dt), x, y, name in labels:
        lines.append(f"top.shapes(ly.layer({ln}, {dt})).insert(pya.Text({name!r}, "
                     f"pya.Trans({x}, {y})))")
    lines.append(f"ly.write({str(out_gds)!r})")
    return "\n".join(lines) + "\n"


def merge(d, out):
    top = d["top"]
    gds = [platform() / "gds/sky130_fd_sc_hd.gds"] + \
          [BUILD / "gds" / f"{c}.gds" for c in d["cells"]]
    miss = [g for g in gds if not g.is_file()]
    if miss:
        raise FsError(f"{miss[0]} not built (make cells)")
    raw = out / f"{top}.nolabel.gds"
    run([pex.tool("klayout"), "-zz", "-rd", f"design_name={top}",
         "-rd", f"in_def={out / (top + '.def')}", "-rd", f"in_files={' '.join(map(str, gds))}",
         "-rd", "seal_file=", "-rd", f"out_file={raw}", "-rd", f"tech_file={lyt(out, d['cells'])}",
         "-rd", "layer_map=", "-r", str(Path(os.environ['FLOW_HOME']) / "util/def2stream.py")],
        out / "merge.log", cwd=out)
    # a net-name label on one wire of every routed signal net: Magic then names the
    # net (probes, readable LVS), the text purpose is a label, not a port
    ports = set(port_bits(d))
    labels = []
    for net, segs in routed_segments((out / f"{top}.def").read_text()).items():
        segs = [s for s in segs if s[0] in LAYERS and (s[1], s[2]) != (s[3], s[4])]
        if not segs or net in ports or net in GLOBAL:
            continue
        ly, x1, y1, x2, y2 = segs[0]
        labels.append((LAYERS[ly], (x1 + x2) // 2, (y1 + y2) // 2, net))
    s = out / "labels.py"
    tmp = out / f"{top}.tmp.gds"
    s.write_text(label_script(raw, tmp, labels))
    run([pex.tool("klayout"), "-zz", "-r", str(s)], out / "labels.log", cwd=out)
    os.replace(tmp, out / f"{top}.gds")
    return out / f"{top}.gds"


# ---- LVS ----------------------------------------------------------------------------
INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.M | re.S)
CONN = re.compile(r"\.(\w+)\(([^()]*(?:\[\d+\])?)\)")


def parse_verilog(text):
    """Ports and instances of OpenROAD's flat write_verilog output."""
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);", text, re.S)
    body = text[m.end():text.index("endmodule")]
    # ports bit by bit (a bus `input [1:0] b;` is b[0] b[1], as Magic names its pins)
    ports = []
    for rng, names in re.findall(r"^\s*(?:input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);",
                                 body, re.M):
        for n in (x.strip().lstrip("\\") for x in names.split(",")):
            if rng:
                hi, lo = map(int, rng[1:-1].split(":"))
                ports += [f"{n}[{k}]" for k in range(min(hi, lo), max(hi, lo) + 1)]
            else:
                ports.append(n)
    insts = []
    for cell, name, conns in INST.findall(body):
        if cell in ("input", "output", "inout", "wire"):
            continue
        insts.append((cell, name.lstrip("\\"), {p: n.strip().lstrip("\\") for p, n in
                                                CONN.findall(conns)}))
    return ports, insts


def subckt_ports(text):
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        out[m.group(1)] = m.group(2).split()
    return out


def reference(top: str, vlog: Path, out: Path, cells: list) -> Path:
    """The routed netlist as SPICE: kit cells from the kit's netlist, ours from the
    hand-drawn schematics, instances with no connections (fill) left out."""
    ports, insts = parse_verilog(vlog.read_text())
    for p in ("VPWR", "VGND"):
        if p not in ports:
            raise FsError(f"{vlog.name}: {p} is not a port of {top}")
    # The kit's SPICE netlist, not its CDL: the CDL names devices nfet_01v8, which
    # sky130A_setup.tcl does not equate with the sky130_fd_pr__ names Magic extracts.
    kit = (pdk() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    ours = "\n".join(cdl.netlist(cdl.schematic(c)) for c in cells)
    defs = subckt_ports(kit)
    defs.update(subckt_ports(ours))
    lines = [f"* {top}: routed netlist, kit SPICE + fractionswing CDL", ours, kit,
             f".subckt {top} {' '.join(ports)}"]
    for cell, name, conns in insts:
        if not conns:
            continue
        if cell not in defs:
            raise FsError(f"no CDL for {cell}")
        nets = [conns.get(p) for p in defs[cell]]
        if None in nets:
            missing = [p for p in defs[cell] if p not in conns]
            raise FsError(f"{name} ({cell}) leaves {missing} unconnected")
        lines.append(f"X{name} {' '.join(nets)} {cell}")
    lines.append(".ends")
    f = out / f"{top}_ref.spice"
    f.write_text("\n".join(lines) + "\n")
    return f


def block_lvs(top, gds: Path, ref: Path, out: Path):
    lay = out / f"{top}_lay.spice"
    text = pex.magic_extract(gds, top, "lvs")
    have = pex.subckt_ports(text, top)
    for p in ("VPWR", "VGND"):
        if p not in have:
            raise FsError(f"Magic's extraction of {top} has no port {p} (ports: {' '.join(have)})")
    lay.write_text(text)
    return lvs.compare(lay, ref, top)


# ---- gate level ---------------------------------------------------------------------
def logic_only(text: str) -> str:
    """The netlist as the logic models see it: an explicit connection of one of our
    cells' bias or supply pins (vref_gen's VREF, vref_sw's VREF_IN) is left out (the
    models have those pins only with USE_POWER_PINS; LVS checks them)."""
    def strip(m):
        cell = m.group(1)
        if cell not in registry.described():
            return m.group(0)
        pins = registry.get(cell).PINS
        body = re.sub(r",?\s*\.(\w+)\(([^()]*)\)",
                      lambda c: "" if pins.get(c.group(1)) not in ("input", "output") else c.group(0),
                      m.group(3))
        return f"{cell} {m.group(2)} ({body.lstrip(', ')});"
    return re.sub(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", lambda m: "  " + strip(m), text,
                  flags=re.M | re.S)


def gate_level(design: str, verilog_dir: Path | None = None):
    """The exhaustive gate-level check of a design's generated netlist with the cells'
    Verilog models, before any routing (it runs for designs that cannot be routed yet)."""
    d = load(design)
    out = OUTROOT / d["top"] / "gate"
    out.mkdir(parents=True, exist_ok=True)
    v = out / f"{d['top']}.v"
    v.write_text(check_netlist(d, out))
    return simulate(d["top"], v, d["testbench"], out, our_cells(d) or d["cells"], verilog_dir)


def simulate(top: str, vlog: Path, tb: Path, out: Path, cells: list,
             verilog_dir: Path | None = None):
    """Gate-level simulation: the routed netlist with the kit's and our models;
    the testbench prints `SIM PASS|FAIL <n> vectors`."""
    kit = pdk() / "libs.ref/sky130_fd_sc_hd/verilog"
    vd = Path(verilog_dir or ROOT / "verilog")
    ours = [vd / f"{c}.v" for c in cells]
    exe = out / f"{top}_tb.vvp"
    text = Path(vlog).read_text()
    logic = logic_only(text)
    if logic != text:
        vlog = out / f"{top}_logic.v"
        vlog.write_text(logic)
    run([pex.tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
         "-o", str(exe), "-I", str(kit), "-I", str(Path(tb).parent), str(kit / "primitives.v"),
         str(kit / "sky130_fd_sc_hd.v"), *map(str, ours), str(vlog), str(tb)],
        out / "iverilog.log", cwd=out)
    log = run([pex.tool("vvp"), "-n", str(exe)], out / "vvp.log", cwd=out)
    return log, sim_verdict(log, tb_vectors(tb))


def tb_text(tb: Path, depth: int = 0) -> str:
    """A testbench's source with its `include files (beside it, as iverilog -I reads
    them) put in."""
    if depth > 8:
        raise FsError(f"{tb}: `include nested deeper than 8")

    def inc(m):
        f = Path(tb).parent / m.group(1)
        if not f.is_file():
            raise FsError(f"{tb}: included {f} not found")
        return tb_text(f, depth + 1)
    return re.sub(r'^\s*`include\s+"([^"]+)"', inc, Path(tb).read_text(), flags=re.M)


def tb_vectors(tb: Path) -> int:
    """The vector count the testbench requires of itself (`checked == N` in its PASS
    condition, in it or a file it includes)."""
    n = re.findall(r"\bchecked\s*==\s*(\d+)\b", tb_text(tb))
    if len(n) != 1:
        raise FsError(f"{tb}: states {len(n)} vector counts (want one `checked == N`)")
    return int(n[0])


def sim_verdict(log: str, want: int) -> tuple[str, str]:
    """("PASS", n) only for one `SIM PASS n vectors` line with n the testbench's count,
    followed by vvp's $finish line (a log cut short or a run of fewer vectors fails)."""
    lines = list(re.finditer(r"^SIM (PASS|FAIL) (\d+) vectors.*$", log, re.M))
    if len(lines) != 1:
        return ("FAIL", "0")
    verdict, n = lines[0].groups()
    done = re.search(r"^.+: \$finish called at \d+", log[lines[0].end():], re.M)
    return (verdict if done and int(n) == want else "FAIL", n)


# ---- DSL pair legs ------------------------------------------------------------------
def spef_caps(text: str) -> dict:
    """{net: its *D_NET total in fF} of an OpenRCX SPEF: the wire's capacitance, ground
    and coupling."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1e3, "FF": 1.0}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    return {names.get(n, n).replace("\\", ""): float(c) * scale
            for n, c in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M)}


def pair_lengths(insts, def_text: str, spef_text: str | None = None) -> list[dict]:
    """Routed wire length (um, segments on any metal, vias not counted) of both legs
    of every DSL pair: nets on a P and P_N pin of one of our cells; with the SPEF,
    each leg's wire capacitance too (what the mismatch costs: the driver sees
    unequal loads, so the legs switch at different times)."""
    pairs = []
    for _, cell, conns in insts:
        if cell not in registry.described() or getattr(registry.get(cell), "PAIRS", "") == "cvsl":
            continue
        for p, n in conns.items():
            if f"{p}_N" in conns and (n, conns[f"{p}_N"]) not in pairs:
                pairs.append((n, conns[f"{p}_N"]))
    segs = routed_segments(def_text)
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))

    def length(net):
        return sum(abs(x2 - x1) + abs(y2 - y1) for _, x1, y1, x2, y2 in segs.get(net, [])) / units
    caps = spef_caps(spef_text) if spef_text else {}
    out = []
    for t, c in pairs:
        lt, lc = length(t), length(c)
        row = {"net": t, "true_um": lt, "comp_um": lc, "mismatch_um": abs(lt - lc)}
        if caps:
            row.update(true_fF=caps[t], comp_fF=caps[c])
        out.append(row)
    return out


# ---- transistor level ---------------------------------------------------------------
def spice_bench(d, ext: Path, sub_ports: list, corner: str, probe: str) -> str:
    """Held inputs, `toggle` flipped 0->1 then 1->0; with a `clock`, between its edges
    (captured at the 2nd and 3rd rising edge, the delay counted from those edges),
    without one the delay counted from the toggle itself: to `probe` crossing VDD/2
    (either way: an inverting path is measured as well)."""
    sp = d["spice"]
    c = corners.parse(corner)
    vdd, vref, T = c["vdd"], corners.vref(corner), float(sp["period_ns"])
    ins = [b for b, k in port_bits(d).items() if k == "input"]
    unknown = [p for p in list(sp.get("hold", {})) + [sp["toggle"]] + [sp.get("clock")]
               if p is not None and p not in ins]
    if unknown:
        raise FsError(f"{d['top']}: spice names {', '.join(map(str, unknown))}, not input ports")
    lines = [f"* {d['top']}: extracted block, {corner}",
             models(c["process"]),
             f".include {ext}", f".temp {c['temp']}", ".option noinit",
             f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"VREF VREF 0 {vref:.4f}"]
    tr = 0.1
    clk = sp.get("clock")
    # with a clock: edges at T/2 + k T, toggle rises at 1.25 T and falls at 2.25 T;
    # without: toggle rises at T and falls at 2 T
    t1, t2 = (1.25 * T, 2.25 * T) if clk else (T, 2 * T)
    # a sleep/wake cycle after the two edges (spice: sleep: {pin, asleep}): the toggled
    # input rises again at 2.5 T and stays, the sleep pin is high from 3 T to 4.5 T; the
    # probe's level asleep (at 4.4 T) and its delay after the wake edge are measured
    slp = sp.get("sleep")
    if slp and clk:
        raise FsError(f"{d['top']}: spice sleep is for a design without a clock")
    if slp and slp.get("pin") not in ins:
        raise FsError(f"{d['top']}: spice sleep pin {slp.get('pin')} is not an input port")
    for p in ins:
        name = "V" + re.sub(r"\W", "_", p)
        if slp and p == slp["pin"]:
            lines.append(f"{name} {p} 0 PWL(0 0 {3 * T}n 0 {3 * T + tr}n {vdd} {4.5 * T}n {vdd} "
                         f"{4.5 * T + tr}n 0)")
        elif slp and p == sp["toggle"]:
            lines.append(f"{name} {p} 0 PWL(0 0 {t1}n 0 {t1 + tr}n {vdd} {t2}n {vdd} {t2 + tr}n 0 "
                         f"{2.5 * T}n 0 {2.5 * T + tr}n {vdd})")
        elif p == clk:
            lines.append(f"{name} {p} 0 PULSE(0 {vdd} {T / 2}n {tr}n {tr}n {T / 2 - tr}n {T}n)")
        elif p == sp["toggle"]:
            lines.append(f"{name} {p} 0 PWL(0 0 {t1}n 0 {t1 + tr}n {vdd} {t2}n {vdd} {t2 + tr}n 0)")
        else:
            lines.append(f"{name} {p} 0 {vdd * int(sp.get('hold', {}).get(p, 0))}")
    # the extracted subckt's ports are the block's pin names: connected by name
    lines.append(f"Xb {' '.join(sub_ports)} {d['top']}")
    h = vdd / 2
    if clk:
        trig = [f"v({clk}) val={h} rise=2", f"v({clk}) val={h} rise=3"]
        starts = [1.5 * T, 2.5 * T]
    else:
        trig = [f"v({sp['toggle']}) val={h} rise=1", f"v({sp['toggle']}) val={h} fall=1"]
        starts = [t1, t2]
    # with a sleep cycle the window is twice as long over an extracted vref_gen (24k lines):
    # the internal step may grow to 50 ps (vref_island: 19 s instead of 73 s; its delays
    # 0.519/0.338 ns against 0.517/0.336 ns at the default 10 ps bound, wake 2.739 vs 2.745 ns)
    lines += [f".tran 10p {6 * T}n 0 50p" if slp else f".tran 10p {3 * T}n", ".control", "run"]
    node = probe if probe in port_bits(d) else f"xb.{probe}"   # a port, or inside the block
    for k, (tg, s0) in enumerate(zip(trig, starts)):
        lines.append(f"meas tran d{k} trig {tg} targ v({node}) val={h} td={s0}n cross=1")
    lines.append('echo "DELAY $&d0 $&d1"')
    if slp:
        pin = slp["pin"]
        lines += [f"meas tran lvl find v({node}) at={4.4 * T}n",
                  f"meas tran wake trig v({pin}) val={h} fall=1 targ v({node}) val={h} "
                  f"td={4.5 * T}n cross=1",
                  'echo "SLEEP $&lvl $&wake"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice_path(d, gds: Path, out: Path, corner="tt_025C_1v80"):
    """Magic's R+C extraction of the block, simulated (beside_sta adds STA's arrival)."""
    sp = d["spice"]
    top = d["top"]
    probe = next((n for name, cell, conns in instances(d) for p, n in conns.items()
                  if f"{name}/{p}" == sp["to"]), sp["to"])
    ext = out / f"{top}_rc.spice"
    text = pex.magic_extract(gds, top, "rc")
    ext.write_text(text)
    ports = pex.subckt_ports(text, top)
    bench = out / f"{top}_spice.cir"
    bench.write_text(spice_bench(d, ext, ports, corner, probe))
    from ..design.sim import env      # one thread per ngspice session
    log = run([pex.tool("ngspice"), "-b", str(bench)], out / "ngspice.log", cwd=out, timeout=1800,
              env=env())
    res = {"corner": corner, **spice_delays(log, out / "ngspice.log"), "probe": probe}
    if sp.get("sleep"):
        res["sleep"] = sleep_result(log, sp["sleep"], corners.parse(corner)["vdd"])
    return res


def spice_delays(log: str, where) -> dict:
    """The bench's DELAY line in ns: rise, fall and the slower of the two (ngspice
    prints `failed` for a crossing that never comes: no delay)."""
    m = re.search(r"^DELAY ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?) ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)$",
                  log, re.M)
    if not m:
        raise FsError(f"ngspice measured no delay (see {where})")
    rise, fall = float(m.group(1)) * 1e9, float(m.group(2)) * 1e9
    return {"rise_ns": rise, "fall_ns": fall, "spice_ns": max(rise, fall)}


def beside_sta(res: dict, sta_res: dict) -> dict:
    """spice_path's result with STA's arrival at its corner and STA's error against it."""
    st = sta_res[res["corner"]]["spice_path"]
    worst = res["spice_ns"]
    return {**res, "sta_ns": st, "error": (st - worst) / worst if st else None}


def sleep_result(log: str, slp: dict, vdd: float) -> dict:
    """The probe's level asleep against the clamp the design states (`asleep`: 0 or 1,
    within 10 % of VDD) and its delay after the wake edge (ngspice prints `failed` for
    a crossing that never comes)."""
    m = re.search(r"^SLEEP (\S+) (\S+)", log, re.M)
    num = re.compile(r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?$")
    lvl = float(m.group(1)) if m and num.match(m.group(1)) else None
    wake = float(m.group(2)) * 1e9 if m and num.match(m.group(2)) else None
    want = float(slp.get("asleep", 0)) * vdd
    return {"level_V": lvl, "wake_ns": wake,
            "ok": lvl is not None and abs(lvl - want) <= 0.1 * vdd and wake is not None and wake > 0}


# ---- picture ------------------------------------------------------------------------
# the routing visible: poly, diffusion, li1, met1-met4 and cell outlines only (the
# kit's fill and taps would otherwise cover the picture)
SHOT = """import pya
lv = pya.LayoutView()
lv.load_layout(gds, True)
lv.load_layer_props(lyp)
lv.max_hier()
keep = {(68, 20), (69, 20), (70, 20), (71, 20), (65, 20), (66, 20), (67, 20), (235, 4)}
it = lv.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in keep
    lv.set_layer_properties(it, p)
    it.next()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
lv.save_image(out, int(w), int(h))
"""


def picture(gds: Path, png: Path, width=480):
    lyp = pdk() / "libs.tech/klayout/tech/sky130A.lyp"
    s = png.parent / "shot.py"
    s.write_text(SHOT)
    tmp = png.parent / f".{png.name}"
    run([pex.tool("klayout"), "-zz", "-r", str(s), "-rd", f"gds={gds}", "-rd", f"lyp={lyp}",
         "-rd", f"out={tmp}", "-rd", f"w={width}", "-rd", f"h={width}"],
        png.parent / "picture.log", cwd=png.parent)
    os.replace(tmp, png)
    return png


# ---- the whole flow -----------------------------------------------------------------
YOSYS = """read_liberty -lib {lib}
read_verilog -sv {rtl}
hierarchy -check -top {top}
synth -flatten -top {top}
opt_clean -purge
abc -liberty {lib} -dont_use {dont_use} -D {delay_ps}
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
check -assert
stat -liberty {lib}
write_verilog -noattr -noexpr -nohex -nodec {out}
"""


def synthesize(d, out: Path) -> str:
    """A kit-only design: its RTL through Yosys onto the kit's sky130_fd_sc_hd cells
    (the platform's tt Liberty; the platform's dont-use cells left out)."""
    lib = platform() / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cfg = (platform() / "config.mk").read_text()
    m = re.search(r"DONT_USE_CELLS \+= \\\n((?:.*\\\n)*.*\n)", cfg)
    dont = " ".join(m.group(1).replace("\\", " ").split()) if m else ""
    v = out / f"{d['top']}_synth.v"
    tmp = out / f".{d['top']}_synth.v"
    script = out / "synth.ys"
    script.write_text(YOSYS.format(rtl=d["synth"]["rtl"], top=d["top"], lib=lib,
                                   dont_use=" -dont_use ".join(dont.split()) or "none",
                                   delay_ps=int(d["synth"].get("delay_ps", 500)), out=tmp))
    run([pex.tool("yosys"), "-q", "-l", str(out / "yosys.log"), "-s", str(script)],
        out / "yosys.out", cwd=out)
    os.replace(tmp, v)
    return v.read_text()


def check_netlist(d, out: Path | None = None) -> str:
    """The generated netlist (or the synthesized one); the committed copy must equal
    the generated one; drivers checked."""
    if "synth" in d:
        text = d["netlist_text"] = synthesize(d, out or OUTROOT / d["top"])
    else:
        text = netlist(d)
        committed = d["folder"] / f"{d['top']}.v"
        if not committed.is_file() or committed.read_text() != text:
            raise FsError(f"{committed} differs from what design.yaml generates "
                          f"(run `fractionswing block --netlist {d['top']}`)")
    errs = driver_errors(port_bits(d), instances(d))
    if errs:
        raise FsError(f"{d['top']}: {'; '.join(errs[:5])}")
    return text


def refuse_unplaced(d):
    """A design with cells that have no layout yet cannot be routed: one line naming them."""
    wait = waiting_for(d)
    if wait:
        raise FsError(f"{d['top']} cannot be routed: no layout yet for {', '.join(wait)} "
                      "(registry.DESCRIBED_MODULES; issue 11)")


def run_all(design: str, lib_dir=None, log=print, spice=True, folder=None):
    """Every step of one design (block/<design>/ or `folder`); returns what each found."""
    d = load(design, folder)
    top = d["top"]
    refuse_unplaced(d)
    out = OUTROOT / top
    out.mkdir(parents=True, exist_ok=True)
    t, res = {}, {"design": top}

    def timed(name, fn, *a, **k):
        t0 = time.monotonic()
        r = fn(*a, **k)
        t[name] = time.monotonic() - t0
        return r
    (out / f"{top}_in.v").write_text(timed("netlist", check_netlist, d, out))
    ours = sta_corners(lib_dir)[0][2]
    res["openroad"] = r = timed("openroad", openroad, d, out, None if ours == "-" else ours)
    for k, v in r["steps"].items():
        log(f"  openroad {k:10s} {v:6.2f} s")
    log(f"openroad  {t['openroad']:6.2f} s  area {r['area']} um^2 ({r['util']} %), router "
        f"violations {r['router_violations']}, antenna violations {r['antenna']}, "
        f"{r['diodes']} diode(s)")
    gds = timed("merge", merge, d, out)
    (out / "drc").mkdir(exist_ok=True)
    # the checks of the routed layout need only the merged GDS, the DEF and the SPEF, not
    # one another: side by side on the cores this process may use, logged in order below
    ref = reference(top, out / f"{top}_pwr.v", out, d["cells"])
    steps = {"sta": (sta, d, out, lib_dir),
             "magic_drc": (drc.magic_drc, gds, top, out / "drc"),
             "klayout_drc": (drc.klayout_drc, gds, top, out / "drc"),
             "lvs": (block_lvs, top, gds, ref, out),
             "sim": (simulate, top, out / f"{top}.v", d["testbench"], out, d["cells"]),
             "picture": (picture, gds, out / f"{top}.png")}
    if spice:
        steps["spice"] = (spice_path, d, gds, out)
    with ThreadPoolExecutor(max_workers=cores()) as ex:
        futs = {k: ex.submit(timed, k, *v) for k, v in steps.items()}
    got = {k: f.result() for k, f in futs.items()}       # the first failure, in step order
    res["sta"] = got["sta"]
    for c, v in res["sta"].items():
        log(f"sta       {c} with {v['rc']}: worst slack {v['wns']} ns, spice path {v['spice_path']} ns"
            f"{'' if v['ours'] else ' (no Liberty for our cells)'}")
        for (a, b), dl in v["paths"].items():
            log(f"  path    {a} -> {b}: {dl:.4f} ns")
        if v["power"]:
            log(f"  power   {1e6 * v['power']['total']:.3f} uW (leakage "
                f"{1e6 * v['power']['leakage']:.4f} uW) at activity {d.get('activity', 0.5)}: "
                f"{energy_fj(v['power'], d):.1f} fJ per operation")
    res["magic"], res["klayout"] = got["magic_drc"], got["klayout_drc"]
    log(f"drc       magic {res['magic'][0]}, klayout {res['klayout'][0]}")
    for item in (res["magic"][1] + res["klayout"][1])[:20]:
        log(f"  {item}")
    res["lvs"] = lv = got["lvs"]
    log(f"lvs       {'match' if lv.ok else 'FAIL: ' + lv.reason} ({lv.final})")
    res["sim"] = got["sim"][1]
    log(f"sim       {res['sim'][0]} ({res['sim'][1]} vectors)")
    res["pairs"] = pair_lengths(instances(d), (out / f"{top}.def").read_text(),
                                (out / f"{top}.spef").read_text())
    for p in res["pairs"]:
        log(f"pair      {p['net']:10s} {p['true_um']:7.2f} / {p['comp_um']:7.2f} um, "
            f"mismatch {p['mismatch_um']:.2f} um; {p['true_fF']:.2f} / {p['comp_fF']:.2f} fF")
    res["picture"] = got["picture"]
    if spice:
        res["spice"] = s = beside_sta(got["spice"], res["sta"])
        log(f"spice     {s['corner']}: {d['spice']['from']} -> {s['probe']}: {d['spice']['toggle']} rising "
            f"{s['rise_ns']:.3f}, falling {s['fall_ns']:.3f} ns; STA {s['sta_ns']} ns ({100 * s['error']:+.1f} %)")
        if "sleep" in s:
            z = s["sleep"]
            log(f"spice     sleep: {s['probe']} at {z['level_V']} V asleep, {z['wake_ns']} ns after "
                f"the wake edge ({'ok' if z['ok'] else 'FAIL'})")
    res["seconds"] = t = {k: t[k] for k in ("netlist", "openroad", "merge", *steps) if k in t}
    res["ok"] = ok(res)
    log(f"block {top}: {'PASS' if res['ok'] else 'FAIL'}, "
        + ", ".join(f"{k} {v:.1f} s" for k, v in t.items()) + f", total {sum(t.values()):.1f} s")
    write_report(d, res, out / "report.md")
    # every figure of the run, for a reader in another process (the tests read the
    # slice that `make block DESIGN=slice` routed instead of routing it again)
    from ..design.sim import write_atomic
    write_atomic(out / RESULT, pickle.dumps(res))
    return res


def result(design: str) -> dict:
    """What the last run_all of `design` found (build/block/<top>/result.pickle)."""
    d = load(design)
    f = OUTROOT / d["top"] / RESULT
    if not f.is_file():
        raise FsError(f"{design}: no routed result {f} (run `make block DESIGN={design}`)")
    return pickle.loads(f.read_bytes())


def spice_ok(error) -> bool:
    """STA's spice-path arrival within SPICE_TOL of ngspice's worst edge, either side."""
    return error is not None and abs(error) <= SPICE_TOL


def ok(res) -> bool:
    r = res["openroad"]
    good = (res["magic"][0] == 0 and res["klayout"][0] == 0 and res["lvs"].ok
            and res["sim"][0] == "PASS" and r["router_violations"] == 0 and r["antenna"] == 0
            and all(v["wns"] is not None and v["wns"] >= 0 for v in res["sta"].values()))
    if "spice" in res:
        good = good and spice_ok(res["spice"]["error"])
        if "sleep" in res["spice"]:
            good = good and res["spice"]["sleep"]["ok"]
    return good


def write_report(d, res, path):
    r = res["openroad"]
    o = [f"# block {d['top']}", "", f"{d.get('description', '')}", "",
         f"- area {r['area']} um^2, utilization {r['util']} %, {r['diodes']} antenna diode(s)",
         f"- DRC: Magic {res['magic'][0]}, KLayout {res['klayout'][0]}; router {r['router_violations']}; "
         f"antenna {r['antenna']}",
         f"- LVS: {res['lvs'].final}", f"- gate level: {res['sim'][0]} {res['sim'][1]} vectors", "",
         "| corner | RC corner (one SPEF for every corner) | worst slack (ns) | spice path arrival (ns) |",
         "|---|---|---|---|"]
    o += [f"| {c} | {v['rc']} | {v['wns']} | {v['spice_path']} |" for c, v in res["sta"].items()]
    if d.get("paths"):
        o += ["", "| corner | " + " | ".join(f"{a} -> {b} (ns)" for a, b in d["paths"]) +
              " | power (uW) | leakage (uW) | energy per operation (fJ) |",
              "|---|" + "---|" * (len(d["paths"]) + 3)]
        for c, v in res["sta"].items():
            pw = v["power"] or {}
            o.append(f"| {c} | " + " | ".join(f"{v['paths'].get(tuple(x), float('nan')):.3f}"
                                             for x in d["paths"]) +
                     (f" | {1e6 * pw['total']:.2f} | {1e6 * pw['leakage']:.4f} | "
                      f"{energy_fj(pw, d):.1f} |" if pw else " | - | - | - |"))
        o += ["", f"Power: OpenSTA report_power with OpenRCX parasitics, every input but "
              f"{', '.join(d.get('quiet', [])) or 'none'} toggling {d.get('activity', 0.5)} times "
              f"per {clock_period(d['sdc'])} ns clock period; energy = total power x period."]
    o += ["", "| DSL net | X leg (um) | X_N leg (um) | mismatch (um) | X leg (fF) | X_N leg (fF) |",
          "|---|---|---|---|---|---|"]
    o += [f"| {p['net']} | {p['true_um']:.2f} | {p['comp_um']:.2f} | {p['mismatch_um']:.2f} | "
          f"{p['true_fF']:.2f} | {p['comp_fF']:.2f} |" for p in res["pairs"]]
    if "spice" in res:
        s = res["spice"]
        o += ["", f"ngspice ({s['corner']}, Magic R+C extraction), {d['spice']['from']} -> "
              f"{d['spice']['to']}: {s['rise_ns']:.3f} ns after {d['spice']['toggle']} rises, "
              f"{s['fall_ns']:.3f} ns after it falls; STA {s['sta_ns']} ns; STA vs SPICE {100 * s['error']:+.1f} %"]
        if "sleep" in s:
            z = s["sleep"]
            o += ["", f"sleep/wake ({d['spice']['sleep']['pin']} high 3T..4.5T, {d['spice']['toggle']} "
                  f"high): {s['probe']} at {z['level_V']} V asleep (clamp {d['spice']['sleep'].get('asleep', 0)}), "
                  f"{z['wake_ns']} ns after the wake edge: {'ok' if z['ok'] else 'FAIL'}"]
    path.write_text("\n".join(o) + "\n")


def write_netlist(design: str) -> Path:
    d = load(design)
    f = d["folder"] / f"{d['top']}.v"
    tmp = f.with_suffix(".v.tmp")
    tmp.write_text(netlist(d))
    os.replace(tmp, f)
    return f


def default_set(names) -> tuple[list, list]:
    """`make block` without DESIGN: every design whose cells all have a layout; the
    others are named in one line each (they join once registry lists their cells as
    laid out)."""
    ready, notes = [], []
    for n in names:
        wait = waiting_for(load(n))
        if wait:
            notes.append(f"block: {n} not in the default set: no layout yet for {', '.join(wait)}")
        else:
            ready.append(n)
    return ready, notes


def main(design=None, lib_dir=None, netlist_only=False, picture_to=None) -> int:
    names = [design] if design else designs()
    if not names:
        raise FsError(f"no design folders (block/<design>/design.yaml) under {BLOCKS}")
    if not design and not netlist_only:
        names, notes = default_set(names)
        for m in notes:
            print(m, flush=True)
    if netlist_only:
        for n in names:
            if "synth" in load(n):
                print(f"block: {n} is synthesized (its netlist is written by the flow)")
                continue
            print(f"block: wrote {write_netlist(n)}")
        return 0
    bad = []
    for n in names:
        res = run_all(n, lib_dir, log=lambda m: print(m, flush=True))
        if picture_to:
            Path(picture_to).mkdir(parents=True, exist_ok=True)
            shutil.copy(OUTROOT / n / f"{n}.png", Path(picture_to) / f"block_{n}.png")
        if not res["ok"]:
            bad.append(n)
    if bad:
        print(f"block: FAIL {' '.join(bad)}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
