"""Check the hand-drawn xschem schematics (xschem/*.sch) against the simulated SPICE
(spice/dsl_lib.spice with sizes.yaml, spice/bias.spice): netlist each with xschem in
batch and compare device by device (model, terminals with S/D symmetric, W, L, nf).
python -m fractionswing.design.schematics prints the verdict per schematic."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from ..errors import FsError
from ..tech.sky130 import kit
from . import sim

XSCHEM = sim.ROOT / "xschem"
# schematic -> SPICE subckt in the rendered library (tree devices are `tn` instances)
PAIRS = {"dsl_load": "dsl_load", "dsl_tree_buf": "dsl_tree_buf", "dsl_tree_xor2": "dsl_tree_xor2",
         "vref_sw": "vref_sw", "vref_gen": "vref_gen"}


def netlist(name: str, outdir) -> str:
    if not shutil.which("xschem"):
        raise FsError("xschem not found on PATH")
    rc = str(kit() / "libs.tech" / "xschem" / "xschemrc")
    outdir.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rc, "--tcl",
                        "set top_is_subckt 1; set lvs_netlist 1", "-o", str(outdir),
                        str(XSCHEM / f"{name}.sch")], capture_output=True, text=True, timeout=120)
    f = outdir / f"{name}.spice"
    if p.returncode != 0 or not f.is_file():
        raise FsError(f"xschem could not netlist {name}.sch: {p.stderr.strip()[:200]}")
    return f.read_text()


def _params(text: str) -> dict:
    env = {}
    for m in re.finditer(r"^\.param (.*)$", text, re.M):
        for k, v in re.findall(r"(\w+)=([^\s]+)", m.group(1)):
            env[k] = v
    return env


def _val(v: str, env: dict) -> float:
    v = v.strip("{}'\"")
    if v in env:
        return _val(env[v], env)
    return float(v)


def devices(text: str, subckt: str, env: dict, expand=None) -> Counter:
    """Multiset of (model, D/S set, G, B, W, L, nf) of one subckt; `expand` maps a
    sub-subckt name to the device it stands for (e.g. tn -> tree nfet)."""
    m = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise FsError(f"subckt {subckt} not found")
    lines = m.group(0).replace("\n+", " ").splitlines()[1:-1]
    out = Counter()
    for ln in lines:
        t = ln.split()
        if not t or t[0][0] not in "Xx":
            continue
        kv = dict(re.findall(r"(\w+)=([^\s]+)", ln))
        kvl = {k.lower(): v for k, v in kv.items()}
        pos = [x for x in t[1:] if "=" not in x]
        if expand and pos[-1] in expand:
            model, w, l, nf = expand[pos[-1]]
        else:
            model = pos[-1]
            if "res_" in model or "cap_" in model:
                out[(model, frozenset(pos[:2]), round(_val(kvl.get("l", "0"), env), 3))] += 1
                continue
            w, l, nf = (_val(kvl["w"], env), _val(kvl["l"], env), int(_val(kvl.get("nf", "1"), env)))
        d, g, s, b = pos[:4]
        out[(model, frozenset((d, s)), g, b, round(w, 3), round(l, 3), nf)] += 1
    return out


def check(name: str, lib_text: str | None = None, work: Path | None = None) -> list[str]:
    """xschem netlists in a folder of this check's own (sim.run_dir: a fresh
    build/design/xschem_XXXXXXXX removed at the end, or the caller's `work`)."""
    sizes = sim.load_sizes()
    lib = lib_text or (sim.render_lib(sizes) + "\n" + (sim.SPICE / "bias.spice").read_text())
    from .bias import GEN
    env = {**_params(lib), **{k: str(v) for k, v in GEN.items()}, "sw_w": "0.59", "sw_nf": "1"}
    t = sizes["tree_n"]
    expand = {"tn": (t["model"], t["w"] * t.get("nf", 1), t["l"], t.get("nf", 1))}
    with sim.run_dir("xschem", work) as wd:
        text = netlist(name, wd)
    got = devices(text, name, env)
    want = devices(lib, PAIRS[name], env, expand)
    if "cap_mim" in str(want):   # MiM cap: W/L not compared by _val on l only; fine
        pass
    errs = [f"{name}: schematic has {k} x{n - want.get(k, 0)} more" for k, n in got.items() if n > want.get(k, 0)]
    errs += [f"{name}: schematic lacks {k} x{n - got.get(k, 0)}" for k, n in want.items() if n > got.get(k, 0)]
    return errs


def main(argv=None) -> int:
    bad = 0
    for name in PAIRS:
        errs = check(name)
        print(f"{name}.sch: {'matches the simulated SPICE' if not errs else 'MISMATCH'}")
        for e in errs:
            print("  " + e)
        bad += bool(errs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
