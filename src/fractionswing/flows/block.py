"""`make block`: the demonstrator block block/slice/ from netlist to checked GDS.

Steps (each timed): OpenROAD (our flow.tcl: floorplan with our SITE beside unithd
rows, taps, PDN, placement, VREF stripes, routing, fill, STA), merge to GDS with
KLayout (ORFS's def2stream.py, with a .lyt written at run time under build/block),
Magic and KLayout DRC of the merged GDS, netgen LVS of the extracted block against
the routed netlist (the kit's SPICE netlists for kit cells, our CDL from the hand-drawn schematics),
and a gate-level simulation of the routed netlist with the kit's and our Verilog
models. Everything it writes is under build/block/.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .. import BUILD, ROOT
from ..cells import registry
from ..errors import FsError
from . import cdl, drc, lvs, pex

DESIGN = "slice"
SRC = ROOT / "block" / DESIGN
OUT = BUILD / "block"


def pdk():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def platform():
    fh = os.environ.get("FLOW_HOME")
    if not fh or not Path(fh, "platforms/sky130hd").is_dir():
        raise FsError("FLOW_HOME is not set to an ORFS flow folder with platforms/sky130hd")
    return Path(fh) / "platforms" / "sky130hd"


def run(cmd, log, env=None, cwd=OUT, timeout=1800):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                           timeout=timeout)
    if r.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-3:]
        raise FsError(f"{cmd[0]} failed (see {log}): {' | '.join(tail)}")
    return Path(log).read_text()


def openroad(lib=None):
    (OUT / "route_drc.rpt").unlink(missing_ok=True)
    env = dict(os.environ, FS_ROOT=str(ROOT), FS_OUT=str(OUT),
               FS_CELLS=" ".join(registry.names()), FS_LIB=str(lib or ""))
    log = run([pex.tool("openroad"), "-no_init", "-exit", str(SRC / "flow.tcl")],
              OUT / "openroad.log", env=env)
    steps = re.findall(r"^STEP (\w+) (\d+)$", log, re.M)
    times = {a: (int(tb) - int(ta)) / 1000 for (a, ta), (_, tb) in zip(steps, steps[1:])}
    slack = re.findall(r"^worst slack max ([-\d.]+)", log, re.M)
    area = re.findall(r"^Design area ([\d.]+) um\^2 (\d+)% utilization", log, re.M)
    return {"steps": times, "slack": float(slack[-1]) if slack else None,
            "area": float(area[-1][0]) if area else None,
            "router_violations": router_violations(OUT / "route_drc.rpt")}


def router_violations(report: Path) -> int:
    """Violations the detailed router left, from its -output_drc report (one
    `violation type:` entry each; the router writes the file even when clean)."""
    if not report.is_file():
        raise FsError(f"{report} missing: the detailed router did not finish")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.M))


def lyt():
    """The platform's KLayout technology with our LEFs listed, written under build/."""
    fh = platform()
    text = (fh / "sky130hd.lyt").read_text()
    lefs = [fh / "lef/sky130_fd_sc_hd.tlef", fh / "lef/sky130_fd_sc_hd_merged.lef",
            ROOT / "lef/fractionswing_tech.lef"] + [ROOT / f"lef/{c}.lef" for c in registry.names()]
    text = text.replace("<lef-files>merged.lef</lef-files>",
                        "".join(f"<lef-files>{p}</lef-files>" for p in lefs))
    out = OUT / "klayout.lyt"
    out.write_text(text)
    return out


def merge():
    gds = [platform() / "gds/sky130_fd_sc_hd.gds"] + \
          [BUILD / "gds" / f"{c}.gds" for c in registry.names()]
    out = OUT / f"{DESIGN}.gds"
    tmp = OUT / f"{DESIGN}.tmp.gds"
    run([pex.tool("klayout"), "-zz", "-rd", f"design_name={DESIGN}",
         "-rd", f"in_def={OUT / (DESIGN + '.def')}", "-rd", f"in_files={' '.join(map(str, gds))}",
         "-rd", "seal_file=", "-rd", f"out_file={tmp}", "-rd", f"tech_file={lyt()}",
         "-rd", "layer_map=", "-r", str(Path(os.environ['FLOW_HOME']) / "util/def2stream.py")],
        OUT / "merge.log")
    os.replace(tmp, out)
    return out


# ---- netlists ------------------------------------------------------------------
INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.M | re.S)
CONN = re.compile(r"\.(\w+)\(([^()]*)\)")


def parse_verilog(text):
    """Ports and instances of OpenROAD's flat write_verilog output."""
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);", text, re.S)
    ports = [p.strip() for p in m.group(2).split(",")]
    body = text[m.end():text.index("endmodule")]
    insts = []
    for cell, name, conns in INST.findall(body):
        if cell in ("input", "output", "inout", "wire"):
            continue
        insts.append((cell, name.lstrip("\\"), dict(CONN.findall(conns))))
    return ports, insts


def subckt_ports(text):
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        out[m.group(1)] = m.group(2).split()
    return out


def reference(vlog: Path) -> Path:
    """The routed netlist as SPICE: kit cells from the kit's netlist, ours from the
    hand-drawn schematics, instances with no connections (fill) left out."""
    ports, insts = parse_verilog(vlog.read_text())
    # The kit's SPICE netlist, not its CDL: the CDL names devices nfet_01v8, which
    # sky130A_setup.tcl does not equate with the sky130_fd_pr__ names Magic extracts.
    kit = (pdk() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    ours = "\n".join(cdl.netlist(cdl.schematic(c)) for c in registry.names())
    defs = subckt_ports(kit)
    defs.update(subckt_ports(ours))
    lines = [f"* {DESIGN}: routed netlist, kit SPICE + fractionswing CDL", ours, kit,
             f".subckt {DESIGN} {' '.join(ports)}"]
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
    out = OUT / f"{DESIGN}_ref.spice"
    out.write_text("\n".join(lines) + "\n")
    return out


def block_lvs(gds: Path, ref: Path):
    lay = OUT / f"{DESIGN}_lay.spice"
    lay.write_text(pex.magic_extract(gds, DESIGN, "lvs"))
    return lvs.compare(lay, ref, DESIGN)


def simulate(vlog: Path):
    """Gate-level simulation: the routed netlist with the kit's and our models
    (tests/cases/slice_tb.v drives vectors and compares with a behavioural model)."""
    kit = pdk() / "libs.ref/sky130_fd_sc_hd/verilog"
    ours = [ROOT / "verilog" / f"{c}.v" for c in registry.names()]
    tb = ROOT / "tests/cases/slice_tb.v"
    exe = OUT / "slice_tb.vvp"
    run([pex.tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
         "-o", str(exe), "-I", str(kit), str(kit / "primitives.v"),
         str(kit / "sky130_fd_sc_hd.v"), *map(str, ours), str(vlog), str(tb)], OUT / "iverilog.log")
    log = run([pex.tool("vvp"), "-n", str(exe)], OUT / "vvp.log")
    ok = re.findall(r"^SIM (PASS|FAIL) (\d+) vectors", log, re.M)
    return log, (ok[-1] if ok else ("FAIL", "0"))


def default_lib():
    lib = ROOT / "lib/tt/fractionswing__tt_025C_1v80.lib"
    return lib if lib.exists() else None


def run_all(lib=None, log=print):
    """Every step; returns what each one found."""
    OUT.mkdir(parents=True, exist_ok=True)
    lib = lib or default_lib()
    t, res = {}, {}
    t0 = time.monotonic()
    res["openroad"] = r = openroad(lib)
    t["openroad"] = time.monotonic() - t0
    for k, v in r["steps"].items():
        log(f"  openroad {k:10s} {v:6.2f} s")
    t0 = time.monotonic()
    gds = merge()
    t["merge"] = time.monotonic() - t0
    log(f"merge     {t['merge']:6.2f} s  {gds}")
    t0 = time.monotonic()
    (OUT / "drc").mkdir(exist_ok=True)
    res["magic"] = drc.magic_drc(gds, DESIGN, OUT / "drc")
    res["klayout"] = drc.klayout_drc(gds, DESIGN, OUT / "drc")
    t["drc"] = time.monotonic() - t0
    log(f"drc       {t['drc']:6.2f} s  magic {res['magic'][0]}, klayout {res['klayout'][0]}")
    for item in (res["magic"][1] + res["klayout"][1])[:20]:
        log(f"  {item}")
    t0 = time.monotonic()
    res["lvs"] = block_lvs(gds, reference(OUT / f"{DESIGN}_pwr.v"))
    t["lvs"] = time.monotonic() - t0
    lv = res["lvs"]
    log(f"lvs       {t['lvs']:6.2f} s  {'match' if lv.ok else 'FAIL: ' + lv.reason} ({lv.final})")
    t0 = time.monotonic()
    res["sim"] = simulate(OUT / f"{DESIGN}.v")[1]
    t["sim"] = time.monotonic() - t0
    log(f"sim       {t['sim']:6.2f} s  {res['sim'][0]} ({res['sim'][1]} vectors)")
    res["seconds"] = t
    res["ok"] = (res["magic"][0] == 0 and res["klayout"][0] == 0 and lv.ok
                 and res["sim"][0] == "PASS" and r["router_violations"] == 0)
    log(f"block {DESIGN}: area {r['area']} um^2, worst slack {r['slack']} ns "
        f"({'our Liberty ' + str(lib) if lib else 'no Liberty for our cells'}), "
        f"router violations {r['router_violations']}, total {sum(t.values()):.1f} s")
    return res


def main(lib=None) -> int:
    return 0 if run_all(lib, log=lambda m: print(m, flush=True))["ok"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
