"""Shared fixtures for the layout checks. They need the built cells (`make cells`,
which `make test` runs first); with none built the tests fail, never skip."""
from __future__ import annotations

import os
import time
from pathlib import Path

import gdstk
import pytest

import background
from fractionswing.flows import arrays
from fractionswing import cores

NO_CELLS = "<no cells built: run `make cells`>"

# wall and CPU of every test by flow, written to build/test-times.md (tests/timing.py);
# the longest session fixtures computed beside the tests (tests/background.py)
pytest_plugins = ["timing", "background"]


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        names = arrays.cell_names() or [NO_CELLS]
        metafunc.parametrize("cell", names)


@pytest.fixture
def cell(request):
    return request.param


def built_cells() -> list[str]:
    names = arrays.cell_names()
    if not names:
        pytest.fail(NO_CELLS)
    missing = [c for c in names if not arrays.cell_gds(c).is_file()]
    if missing:
        pytest.fail(f"cells not built: {', '.join(missing)} (run `make cells`)")
    return names


@pytest.fixture(scope="session")
def cells():
    return built_cells()


def require(cell: str) -> Path:
    if cell == NO_CELLS:
        pytest.fail(NO_CELLS)
    g = arrays.cell_gds(cell)
    if not g.is_file():
        pytest.fail(f"{g} not built (run `make cells`)")
    return g


def flat_copy(cell: str, newname: str | None = None) -> gdstk.Cell:
    """A flattened, deep copy of one of our cells (for damage tests)."""
    ld = arrays.load_cell(require(cell), cell)
    c = ld.top.copy(newname or cell, deep_copy=True)
    c.flatten()
    for path in list(c.paths):       # paths (e.g. kit-style rails) as polygons
        c.add(*path.to_polygons())
        c.remove(path)
    return c


def write_cell(c: gdstk.Cell, out: Path) -> Path:
    lib = gdstk.Library("fs_test", unit=1e-6, precision=1e-9)
    lib.add(c)
    return arrays.write_atomic(lib, out)


MET1, LI1 = (68, 20), (67, 20)
GRID = 0.005      # the kit's manufacturing grid, um


def _free(shapes, box) -> bool:
    return not gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), shapes, "and")


def _covered(shapes, box) -> bool:
    r = gdstk.rectangle(box[:2], box[2:])
    return abs(sum(p.area() for p in gdstk.boolean(r, shapes, "and")) - r.area()) < 1e-9


def _add_damage(c: gdstk.Cell, layer: tuple, tries, what: str) -> tuple:
    """Add on `layer` the first box of `tries(shapes, width)` (box, keep, cover) whose
    keep-out (inside the cell) holds none of the layer and whose `cover` (or None) the
    layer covers whole. Returns the box."""
    shapes = gdstk.boolean(c.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
    width = arrays.cell_width(c)
    for box, keep, cover in tries(shapes, width):
        box = tuple(round(v, 4) for v in box)
        inside = keep[0] >= 0 and keep[1] >= 0 and keep[2] <= width and keep[3] <= arrays.HEIGHT
        if inside and _free(shapes, keep) and (cover is None or _covered(shapes, cover)):
            c.add(gdstk.rectangle(box[:2], box[2:], *layer))
            return box
    pytest.fail(f"no free place for a {what} damage in {c.name}")


def spacing_damage(c: gdstk.Cell, layer: tuple = MET1, gap: float = 0.135,
                   size: float = 0.30, clear: float = 0.30) -> tuple:
    """Add a legal-sized square of `layer` exactly `gap` um from a straight edge of the
    layer that runs along the whole square (in the first cell, a rail's), with nothing
    else of the layer within `clear`, so that the one thing it can break is the layer's
    spacing. Returns the square's box."""
    def tries(shapes, width):
        for ye in sorted({round(float(y), 4) for p in shapes for y in p.points[:, 1]}):
            x = clear
            while x + size + clear <= width + 1e-9:
                # the layer below the edge, the square above it; then the other way
                ya = ye + gap
                yield ((x, ya, x + size, ya + size),
                       (x - clear, ye, x + size + clear, ya + size + clear),
                       (x, ye - GRID, x + size, ye))
                yb = ye - gap
                yield ((x, yb - size, x + size, yb),
                       (x - clear, yb - size - clear, x + size + clear, ye),
                       (x, ye, x + size, ye + GRID))
                x = round(x + 0.05, 3)
    return _add_damage(c, layer, tries, f"spacing {gap}")


def width_damage(c: gdstk.Cell, layer: tuple = MET1, w: float = 0.135,
                 length: float = 1.0, clear: float = 0.30) -> tuple:
    """Add a `w` um wide, `length` um long bar of `layer` (area above the layer's
    minimum) with nothing else of the layer within `clear`: the one thing it can break
    is the layer's width. Returns the bar's box."""
    def tries(shapes, width):
        y = clear
        while y + w + clear <= arrays.HEIGHT:
            x = clear
            while x + length + clear <= width + 1e-9:
                yield ((x, y, x + length, y + w),
                       (x - clear, y - clear, x + length + clear, y + w + clear), None)
                x = round(x + 0.05, 3)
            y = round(y + 0.05, 3)
    return _add_damage(c, layer, tries, f"width {w}")


DIFF, NWELL, LICON, TAP_DIFF = (65, 20), (64, 20), (66, 44), (65, 44)
# The kit's Magic deck grows each tap contact by 14.915 um (17 x 0.84 + 0.635: its
# "grow total is 15um") and flags n- or p-diffusion outside that reach (LU.2, LU.3).
MAGIC_TAP_REACH = 14.915


def tap_reach_layout(c: gdstk.Cell, kind: str, reach: float, out: Path) -> tuple[Path, str]:
    """`c` (flattened) in a row with one tap column, on its left only: placed R0 or MY,
    whichever puts its `kind` ('n' or 'p') diffusion farthest from the tap, so that
    diffusion's far edge lies exactly `reach` um right of the tap contacts' right edge,
    the other kind's nearer; an nwell bar joins the cell's nwell to the tap's, so the
    one thing the layout can break is that latch-up reach. Returns (gds, top)."""
    tap = arrays.kit_cell(arrays.TAP)
    w = arrays.cell_width(c)
    nw = c.get_polygons(layer=NWELL[0], datatype=NWELL[1])
    diff = c.get_polygons(layer=DIFF[0], datatype=DIFF[1])
    inside = lambda p: bool(gdstk.boolean(p, nw, "and"))            # noqa: E731
    def far(mirror):                                                   # {kind: far x}
        xs = {"n": [], "p": []}
        for p in diff:
            (x0, _), (x1, _) = p.bounding_box()
            xs["p" if inside(p) else "n"].append(w - x0 if mirror else x1)
        return {k: max(v) for k, v in xs.items()}
    other = {"n": "p", "p": "n"}[kind]
    placed = {m: far(m) for m in (False, True)}
    mirror = max((False, True), key=lambda m: placed[m][kind] - placed[m][other])
    ends = placed[mirror]
    if ends[kind] <= ends[other]:
        pytest.fail(f"{c.name}: no placement puts its {kind}-diffusion farthest")
    lic = tap.get_polygons(layer=LICON[0], datatype=LICON[1])
    tdiff = tap.get_polygons(layer=TAP_DIFF[0], datatype=TAP_DIFF[1])
    edge = max(p.bounding_box()[1][0] for p in lic if gdstk.boolean(p, tdiff, "and"))
    x = round(edge + reach - ends[kind], 4)
    well = gdstk.boolean(nw, [], "or")
    if len(well) != 1:
        pytest.fail(f"{c.name}: nwell in {len(well)} parts")
    (_, ny0), (_, ny1) = well[0].bounding_box()
    top = gdstk.Cell(f"{c.name}__reach")
    arrays._tap_pair(top, tap, 0.0)
    arrays._place(top, c, x, w, mirror)
    top.add(gdstk.rectangle((arrays.TAP_W / 2, ny0), (x + w / 2, ny1), *NWELL))
    lib = gdstk.Library("fs_test", unit=1e-6, precision=1e-9)
    lib.add(c, tap, top)
    return arrays.write_atomic(lib, out), top.name


# The damaged copies of the first cell in the drc_runs batch, each with one shape added:
# name -> (function, layer or diffusion kind, um). The kit's rules: m1.2 met1 spacing
# 0.14, li.3 li1 spacing 0.17, m1.1 met1 width 0.14. Just past each rule on the kit's
# 5 nm grid, and at it; one met1 gap just past m1.2 off the grid.
DRC_DAMAGES = {
    "DAMAGE m1.2 0.135": (spacing_damage, MET1, 0.135),
    "DAMAGE m1.2 0.14": (spacing_damage, MET1, 0.14),
    "DAMAGE m1.2 0.139": (spacing_damage, MET1, 0.139),      # off the grid
    "DAMAGE li.3 0.165": (spacing_damage, LI1, 0.165),
    "DAMAGE li.3 0.17": (spacing_damage, LI1, 0.17),
    "DAMAGE m1.1 0.135": (width_damage, MET1, 0.135),
    "DAMAGE m1.1 0.14": (width_damage, MET1, 0.14),
    "DAMAGE no taps": (None, None, None),        # the cell alone, no tap cells beside it
    # one tap column only, the farthest n- (LU.2) or p-diffusion (LU.3) at Magic's reach
    # and 5 nm past it
    "DAMAGE LU.2 14.915": (tap_reach_layout, "n", MAGIC_TAP_REACH),
    "DAMAGE LU.2 14.92": (tap_reach_layout, "n", MAGIC_TAP_REACH + 0.005),
    "DAMAGE LU.3 14.915": (tap_reach_layout, "p", MAGIC_TAP_REACH),
    "DAMAGE LU.3 14.92": (tap_reach_layout, "p", MAGIC_TAP_REACH + 0.005),
}


@background.job("drc_runs")
def _drc_runs(d: Path):
    """Every DRC layout, checked once by both decks, all runs in parallel, with the
    damaged copies of DRC_DAMAGES in the same batch: {name: Job}; a damage's job has
    .cell (its cell, written to d/<cell>.gds) and .box (the shape added, if any)."""
    from fractionswing.flows import drc
    cells = built_cells()
    jobs = drc.layouts(cells, d)
    damages = []
    for k, (name, (damage, layer, um)) in enumerate(DRC_DAMAGES.items()):
        c = flat_copy(cells[0], f"fs_damage_{k}")
        if damage is tap_reach_layout:
            box, where = None, tap_reach_layout(c, layer, um, d / f"{c.name}__reach.gds")
        else:
            box = damage(c, layer, um) if damage else None
            g = write_cell(c, d / f"{c.name}.gds")
            where = (arrays.between_taps(c.name, d / f"{c.name}__taps.gds", gds=g)
                     if damage else (g, c.name))
        job = drc.Job(name, *where)
        job.cell, job.box = c.name, box
        damages.append(job)
    t = time.monotonic()
    drc.run_jobs(jobs + damages, cores())
    print(f"drc_runs: {len(jobs)} layouts and {len(damages)} damaged copies in "
          f"{time.monotonic() - t:.1f} s")
    return {j.name: j for j in jobs + damages}


@pytest.fixture(scope="session")
def drc_runs(request, cells):
    return background.result(request, "drc_runs")


# ---------------------------------------------------------------- Liberty spot re-simulation
# One off-grid point of every arc re-simulated at the spot corners, one ngspice session per
# corner, at most 3 at a time, shared by tests/test_liberty.py and test_liberty_arcs.py.
# CI (2 cores) runs the kit's first three corners; `make libcheck-all` sets
# FS_SPOT_CORNERS=all and runs the same tests at every committed corner (sign-off and
# liberty.EXTRA_DONE).
SPOT_POINT = (0.13, 0.0065, 0.0065)     # slew ns, DSL wire pF, CMOS load pF: off the grid
CI_SPOT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def spot_corners() -> list[str]:
    from fractionswing.flows import char
    v = os.environ.get("FS_SPOT_CORNERS", "").strip()
    if not v:
        return list(CI_SPOT_CORNERS)
    if v == "all":
        from fractionswing.flows import liberty
        return liberty.committed_corners()
    cs = [c.strip() for c in v.split(",") if c.strip()]
    for c in cs:
        char.check_corner(c)
    return cs


@background.job("spot_runs")
def _spot_runs(root: Path):
    import time
    from fractionswing.errors import FsError
    from fractionswing.flows import char, liberty
    corners = spot_corners()
    res = {}
    t0 = time.monotonic()
    # one ngspice session per corner and cell, as many at once as there are cores: a
    # session per corner holding every cell grew faster than its cells (17 cells: about
    # 12 CPU-min and 3.7 GB per corner; one per cell: 1294 CPU-s for the three corners)
    vref = {c: char.load(liberty.data_path(c))["vref"] for c in corners}
    try:
        res.update(char.run(corners, slews=[SPOT_POINT[0]], wires=[SPOT_POINT[1]],
                            cloads=[SPOT_POINT[2]], workroot=root, log=lambda s: None,
                            vref=vref, split=True))
    except FsError as e:
        pytest.fail(f"spot re-simulation failed: {e}")
    print(f"\nspot re-simulation, {len(corners)} corners, one session per corner and cell: "
          f"{time.monotonic() - t0:.1f} s wall; CPU per corner "
          + ", ".join(f"{c} {r['seconds']} s" for c, r in res.items()))
    return {"point": SPOT_POINT, "res": res, "corners": corners}


@pytest.fixture(scope="session")
def spot_runs(request):
    return background.result(request, "spot_runs")


# ---------------------------------------------------------------- planted faults
# A planted fault is a patch file in tests/cases/faults/ that a test applies to a COPY of
# the product (never a flag, cell or variable in it). Its first line says that it is a
# deliberate test fault and what it breaks; `git apply` ignores text before the diff.
FAULTS = Path(__file__).parent / "cases" / "faults"
FAULT_HEAD = "Deliberate test fault:"


def first_on_path(folder: Path, name: str, script: str, monkeypatch) -> Path:
    """An executable `folder`/`name` holding `script`, put first on PATH (for this test):
    a fake or wrapped tool that the flows then start in place of the real one."""
    import shutil
    folder.mkdir(parents=True, exist_ok=True)
    exe = folder / name
    exe.write_text(script)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which(name) == str(exe)
    return exe


def fault_patch(name: str) -> Path:
    """tests/cases/faults/<name>.patch, checked to open with the fault line."""
    p = FAULTS / f"{name}.patch"
    if not p.is_file():
        pytest.fail(f"no fault patch {p}")
    first = p.read_text().splitlines()[0] if p.read_text() else ""
    if not first.startswith(FAULT_HEAD):
        pytest.fail(f"{p.name}: first line must start with '{FAULT_HEAD}'")
    return p


def apply_fault(name: str, root: Path) -> Path:
    """Apply fault `name` to the copy under `root` (paths in the patch are relative to
    the repository's root, a/ b/ prefixes). A patch that does not apply fails the test."""
    import subprocess
    root = Path(root)
    p = fault_patch(name)
    # GIT_CEILING_DIRECTORIES: never let git find a repository above the copy
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(root.parent)}
    r = subprocess.run(["git", "apply", "-p1", str(p)], cwd=root, capture_output=True,
                       text=True, env=env)
    if r.returncode != 0:
        pytest.fail(f"fault {name} does not apply under {root}: {r.stderr.strip()}")
    return root


def fault_folder(name: str, folder: Path, dest: Path) -> Path:
    """A copy of the repository's `folder` under `dest` with fault `name` applied: the
    copy's folder."""
    import shutil
    from fractionswing import ROOT
    rel = Path(folder).resolve().relative_to(ROOT)
    shutil.copytree(folder, Path(dest) / rel)
    return apply_fault(name, dest) / rel


def fault_copy(name: str, files: list[str], dest: Path) -> Path:
    """Copy `files` (paths relative to the repository root) under `dest`, then apply
    fault `name` there. Returns `dest`."""
    import shutil
    from fractionswing import ROOT
    dest = Path(dest)
    for f in files:
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dest / f)
    return apply_fault(name, dest)
