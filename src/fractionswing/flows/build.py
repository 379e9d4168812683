"""`make cells` / `fractionswing build`: Python -> GDS (gdstk) -> .mag (Magic).

Each view is written under a temporary name and renamed, so an interrupted build
never leaves a file that looks finished."""
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

import gdstk

from .. import BUILD, ROOT, cores
from ..errors import FsError
from ..tech.sky130 import magicrc
from ..cells import registry, plot
from ..tech import laygo2_tech
from ..tech.sky130 import PIN_LAYERS, LABEL_LAYERS



def need(tool):
    if shutil.which(tool) is None:
        raise FsError(f"required tool '{tool}' not found on PATH")


def to_gdstk(canvas):
    """Walk the cell's laygo2 Design and write its items with gdstk (laygo2's own
    GDS export has wrong units)."""
    design = laygo2_tech.to_design(canvas)
    cell = gdstk.Cell(canvas.name)
    for r in design.rects.values():
        (x0, y0), (x1, y1) = r.xy / 1000.0
        ln, dt = laygo2_tech.gds_layer(r.layer)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
    for p in design.pins.values():
        (x0, y0), (x1, y1) = p.xy / 1000.0
        layer = p.layer[0]
        if layer in PIN_LAYERS:
            ln, dt = PIN_LAYERS[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
        ln, dt = LABEL_LAYERS[layer]
        cell.add(gdstk.Label(p.netname, ((x0 + x1) / 2, (y0 + y1) / 2), layer=ln, texttype=dt))
    return cell


def write_gds(canvas, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(to_gdstk(canvas))
    from .arrays import write_atomic
    write_atomic(lib, path)


def write_mag(name, gds, magdir):
    """Read the GDS in Magic and save it as a .mag (the view Magic users open)."""
    magdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD) as tmp:
        script = os.path.join(tmp, "mag.tcl")
        with open(script, "w") as f:
            f.write(f"gds read {gds}\nload {name}\nsave {tmp}/{name}.mag\nquit -noprompt\n")
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script],
                           cwd=tmp, capture_output=True, text=True, timeout=300)
        out = os.path.join(tmp, f"{name}.mag")
        if r.returncode != 0 or not os.path.exists(out):
            raise FsError(f"{name}: magic could not write .mag: {r.stderr.strip()[-200:]}")
        os.replace(out, magdir / f"{name}.mag")


def build_one(name, placements=None):
    t0 = time.time()
    canvas = registry.draw(name, placements)
    gds = BUILD / "gds" / f"{name}.gds"
    write_gds(canvas, gds)
    png = BUILD / "png" / f"{name}.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    plot.plot(canvas, png.with_suffix(".tmp.png"))
    os.replace(png.with_suffix(".tmp.png"), png)
    t1 = time.time()
    write_mag(name, gds, BUILD / "mag")
    return name, t1 - t0, time.time() - t1


def views(name):
    """The views that need more than the layout: CDL from the hand-drawn schematic,
    the LEF abstract (build/lef; `fractionswing lef` refreshes the committed lef/)."""
    from . import cdl, lef
    cdl.write(name, BUILD / "cdl" / f"{name}.cdl")
    lef.write(BUILD / "lef" / f"{name}.lef", lef.macro(name))


def placement_count(text):
    """`--placements N`: a whole number of placements, at least 1 (None: not given)."""
    if text is None:
        return None
    if not re.fullmatch(r"\d+", str(text).strip()) or int(text) < 1:
        raise FsError(f"--placements takes a whole number of placements >= 1, not {text!r}")
    return int(text)


def undrawn(name):
    """Refuse a described cell (registry.DESCRIBED_MODULES) with no committed plan: its
    search is known not to route, and docs/unmet.md says why (the first row naming the
    cell in its figure or measured field; a cell with no such row is an error too)."""
    mod = registry.get(name)
    if name not in registry.DESCRIBED_MODULES or not hasattr(mod, "DEVICES"):
        return
    from ..cells import generator
    if generator.remembered(name, mod, registry.sizes())[0] is not None:
        return
    from .. import unmet
    word = re.compile(rf"(?<!\w){re.escape(name)}(?!\w)")
    row = next((r for r in unmet.rows() if word.search(r["figure"]) or word.search(r["measured"])),
               None)
    plans = generator.PLANS
    plans = plans.relative_to(ROOT) if plans.is_relative_to(ROOT) else plans
    where = f"described, no committed plan in {plans}"
    if row is None:
        raise FsError(f"{name}: cannot be drawn yet ({where}) and no row of docs/unmet.md "
                      f"names it (add one); --placements N searches it anyway")
    raise FsError(f"{name}: cannot be drawn yet ({where}): docs/unmet.md row "
                  f"\"{row['figure']}\" (issue {row['issue']}); --placements N searches it anyway")


def build_many(names=None, jobs=None, placements=None):
    """Build the cells; a generated cell with no committed plan is searched over at most
    `placements` placements (generator.PLACEMENTS when None), except a described cell,
    which is refused (undrawn) unless `placements` is given."""
    names = list(names) if names else registry.layout_names()
    for n in names:
        registry.get(n)                      # unknown names fail before any work
        if placements is None:
            undrawn(n)
    need("magic")
    BUILD.mkdir(exist_ok=True)
    jobs = jobs or cores()
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=min(jobs, len(names))) as ex:
        futs = {ex.submit(build_one, n, placements): n for n in names}
        for i, fut in enumerate(as_completed(futs), 1):
            name, tgen, tmag = fut.result()
            print(f"[{i}/{len(names)}] {name}: gds {tgen:.2f} s, mag {tmag:.2f} s", flush=True)
    print(f"built {len(names)} cells in {time.time() - t0:.1f} s")
