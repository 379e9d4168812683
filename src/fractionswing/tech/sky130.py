"""sky130A facts used by the generators: GDS layer map (the kit's numbers and names),
design rules we build against, and the double-height template's fixed geometry.

All lengths are integer nanometres so that every coordinate lands on the 5 nm
manufacturing grid exactly.
"""
import functools
import os
from pathlib import Path

# The one kit this library is drawn for: every flow finds the kit's files under
# $PDK_ROOT/KIT through kit(), and a PDK variable naming another kit is refused.
KIT = "sky130A"


def check_pdk() -> None:
    """Refuse a PDK variable that names a kit other than KIT (unset is fine)."""
    from ..errors import FsError
    pdk = os.environ.get("PDK", "").strip()
    if pdk and pdk != KIT:
        raise FsError(f"PDK={pdk}: this library is drawn for {KIT} only")


def kit() -> Path:
    """$PDK_ROOT/sky130A, after refusing a PDK variable that names another kit."""
    from ..errors import FsError
    check_pdk()
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise FsError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise FsError(f"{KIT} not found under PDK_ROOT ({path})")
    return path


def kit_file(rel: str) -> Path:
    """A file of the kit (path relative to $PDK_ROOT/sky130A); a missing one is an error."""
    from ..errors import FsError
    f = kit() / rel
    if not f.is_file():
        raise FsError(f"{KIT} file not found: {f}")
    return f


def model_library() -> Path:
    """The kit's combined ngspice model library (sections tt, ss, ..., tt_mm, ..., mc)."""
    return kit_file("libs.tech/combined/sky130.lib.spice")


def magicrc() -> Path:
    """The kit's Magic start-up file (tech file and set-up), for every Magic run."""
    return kit_file(f"libs.tech/magic/{KIT}.magicrc")


def models(section: str) -> str:
    """SPICE lines that load one section of model_library() (`tt`, `ss_mm`, ...): the
    section's own lines, its includes made absolute. ngspice's `.lib FILE SECTION`
    reads every section's files of that library, about 5 s per ngspice start with
    sky130A's 23 sections; these lines load the same models (the same results to the
    last digit, tests/test_models.py) in well under a second."""
    return _models(str(model_library()), section)


@functools.lru_cache(maxsize=None)
def _models(lib: str, section: str) -> str:
    import re
    from ..errors import FsError
    base = Path(lib).parent
    out, inside = [f"* {KIT} models, section {section} of {lib}"], False
    for line in Path(lib).read_text().splitlines():
        t = line.split()
        if t[:1] == [".lib"] and t[1:] == [section]:
            inside = True
            continue
        if not inside:
            continue
        if t[:1] == [".endl"]:
            return "\n".join(out)
        if not t or line.startswith("*"):
            continue
        m = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?\s*", line, re.I)
        if m:
            f = base / m.group(1)
            if not f.is_file():
                raise FsError(f"{lib}, section {section}: {f} not found")
            out.append(f".include {f}")
        elif t[0].lower() == ".param":
            out.append(line)
        else:
            raise FsError(f"{lib}, section {section}: cannot read line {line!r}")
    raise FsError(f"no section '{section}' in {lib}" if not inside
                  else f"{lib}: section {section} has no .endl")
# (layer, datatype) as in $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon1": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
    "urpm": (79, 20), "poly.res": (66, 13),   # xhigh_po resistor implant and body marker
}
PIN_DATATYPE = 16      # li1.pin 67/16, met1.pin 68/16, met2.pin 69/16
LABEL_DATATYPE = 5     # li1.label 67/5 ...
PIN_LAYERS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16),
              "nwell": (64, 16), "pwell": (122, 16)}   # nwell.pin, pwell.pin: VPB/VNB ports as in hd cells
LABEL_LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "nwell": (64, 5),
                "pwell": (64, 59)}

# Minimum rules (nm) from the sky130 periphery rules; generators add GRID on top
# where they choose a spacing ("one grid step above the minimum").
GRID = 5
RULE = {
    "poly.width": 150, "poly.space": 210, "poly.endcap": 130, "poly.diff_space": 75,
    "diff.space": 270, "diff.overhang_gate": 250,
    "licon.size": 170, "licon.space": 170, "licon.diff_encl": 40, "licon.diff_encl_1d": 60,
    "licon.poly_encl": 50, "licon.poly_encl_1d": 80, "licon.gate_space": 55,
    "licon.poly_to_diff": 190, "licon.poly_to_pdiff": 235,   # licon.9 + psdm.5a (Magic)
    "npc.licon_encl": 100, "npc.diff_licon_space": 90,
    "li.width": 170, "li.space": 170, "li.licon_encl_1d": 80,
    "mcon.size": 170, "mcon.space": 190, "m1.mcon_encl": 30, "m1.mcon_encl_1d": 60,
    "m1.width": 140, "m1.space": 140,
    "via.size": 150, "via.space": 170, "m1.via_encl": 55, "m1.via_encl_1d": 85,
    "m2.via_encl": 55, "m2.via_encl_1d": 85, "m2.width": 140, "m2.space": 140,
    "nwell.diff_encl": 180, "nwell.ndiff_space": 340, "sdm.diff_encl": 125,
    # latch-up: every n-diffusion within this distance of a p-tap (LU.2), every
    # p-diffusion of an n-tap (LU.3). Magic's sky130A.tech (full style): "N-diff distance
    # to P-tap must be < 15.0um (LU.2)", "P-diff distance to N-tap must be < 15.0um
    # (LU.3)" (tests/test_generator_taps.py reads the value back from the kit's tech file)
    "lu.tap_dist": 15000,
}

# The hd placement and track grids (tracks.info of sky130_fd_sc_hd).
SITE_W = 460                 # our SITE is 0.46 x 5.44, two hd rows, lower one R0
CELL_H = 5440
HALF_H = 2720
LI_TRACK_X0, LI_TRACK_PX = 230, 460
LI_TRACK_Y0, LI_TRACK_PY = 170, 340

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
          "p_hvt": "sky130_fd_pr__pfet_01v8_hvt"}
