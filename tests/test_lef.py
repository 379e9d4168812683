"""LEF views: regeneration is exact, ports lie on the layout, OpenROAD reads them."""
import os
import re
import subprocess

import pytest

from fractionswing.cells import registry
from fractionswing.errors import FsError
from fractionswing.flows import lef, pex

CELLS = registry.layout_names()


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_regenerated_exactly(name):
    assert (lef.LEF_DIR / f"{name}.lef").read_text() == lef.macro(name)


def test_tech_lef_is_regenerated_exactly():
    assert (lef.LEF_DIR / "fractionswing_tech.lef").read_text() == lef.tech_lef()


@pytest.mark.parametrize("name", CELLS)
def test_lef_ports_lie_on_the_layout(name):
    text = (lef.LEF_DIR / f"{name}.lef").read_text()
    ports = lef.parse_ports(text)
    # every pin of the cell's description with a shape (wells: VPB/VNB, only where the
    # cell has them drawn as pins) is a port
    need = {p for p, d in registry.get(name).PINS.items() if d not in ("nwell", "pwell")}
    assert need <= {k[1] for k in ports}, (need, ports.keys())
    assert lef.check(name, text) == []


# ---------------------------------------------------------------- damage, at the limit
# The LEF's database unit is 0.001 um (sky130's DATABASE MICRONS 1000; every RECT is
# written with three decimals), so one unit outside a pin's drawn shape, or one unit of
# that shape left out of its port, is the least damage lef.check must see; the drawn
# shape itself must pass.
DMG = "dsl_xor2_x1"
RECT = re.compile(r"^( +RECT) (\S+) (\S+) (\S+) (\S+) ;$", re.M)
PART = re.compile(r"^(\S+): pin (\S+) (\S+) shape part \((-?\d+), (-?\d+), (-?\d+), (-?\d+)\) "
                  r"is not in its LEF port$")
# a pin on each routing layer a port uses: li1 (A), met1 (VGND), met2 (VREF)
LAYER_PINS = {"li1": "A", "met1": "VGND", "met2": "VREF"}
SIDES = {"left": (0, -1), "down": (1, -1), "right": (2, 1), "up": (3, 1)}


def committed(name=DMG) -> str:
    return (lef.LEF_DIR / f"{name}.lef").read_text()


def pin_block(text: str, pin: str) -> tuple[int, int]:
    start = text.index(f"  PIN {pin}\n")
    return start, text.index(f"  END {pin}\n", start)


def rects_of(text: str, pin: str) -> list:
    a, b = pin_block(text, pin)
    return list(RECT.finditer(text, a, b))


def _um(v: float) -> str:
    """Three decimals as the LEF writes them, four for a value between two units."""
    return f"{v:.3f}" if abs(v * 1000 - round(v * 1000)) < 1e-6 else f"{v:.4f}"


def moved(text: str, pin: str, side: str, d: float, whole: bool) -> tuple[str, tuple, tuple]:
    """The pin's RECT that reaches furthest toward `side`, its edge on that side moved
    d um outward (d < 0: inward), or (whole) the RECT shifted d um that way. That edge is
    on the outline of the pin's shape (the port's RECTs are the drawn shape), so any
    outward move leaves the shape. Returns the text, the new RECT and the strip of the
    old RECT the move left (in nm; empty for an outward edge)."""
    ms = rects_of(text, pin)
    k, sign = SIDES[side]
    vals = [[float(v) for v in m.groups()[1:]] for m in ms]
    i = (max if sign > 0 else min)(range(len(ms)), key=lambda j: vals[j][k])
    r = list(vals[i])
    for j in ((k - 2) % 4, k) if whole else (k,):
        r[j] += sign * d
    m = ms[i]
    line = m.group(1) + "".join(f" {_um(v)}" for v in r) + " ;"
    new, old = tuple(round(v * 1000) for v in r), [round(v * 1000) for v in vals[i]]
    left = list(old)
    if whole:                   # the strip behind the shifted RECT
        left[k] = new[(k + 2) % 4]
    else:                       # the strip between the old and the new edge
        left[(k + 2) % 4] = new[k]
    return text[:m.start()] + line + text[m.end():], new, tuple(left)


def parts_left(problems: list[str], pin: str, layer: str) -> list[tuple]:
    """The boxes of the pin's shape that problems say its port left out; every problem
    must be one of those, of that pin and layer."""
    got = [PART.match(p) for p in problems]
    assert all(g and g.group(1, 2, 3) == (DMG, pin, layer) for g in got), problems
    return [tuple(int(v) for v in g.groups()[3:]) for g in got]


def within(box: tuple, outer: tuple) -> bool:
    return outer[0] <= box[0] < box[2] <= outer[2] and outer[1] <= box[1] < box[3] <= outer[3]


@pytest.mark.parametrize("layer", sorted(LAYER_PINS))
@pytest.mark.parametrize("side", sorted(SIDES))
@pytest.mark.parametrize("d", [0.001, 0.005])
@pytest.mark.parametrize("whole", [False, True], ids=["edge", "shifted"])
def test_pin_rect_one_unit_off_its_shape_is_caught(layer, side, d, whole):
    """One RECT of one pin moved d um past its drawn shape (one database unit, and the
    0.005 um manufacturing grid) on each side: lef.check names that pin and RECT first;
    shifted, the strip it left behind is named too when no other RECT of the pin covers
    it, and nothing else."""
    pin = LAYER_PINS[layer]
    text, r, behind = moved(committed(), pin, side, d, whole)
    got = lef.check(DMG, text)
    assert got[0] == f"{DMG}: pin {pin} {layer} rect {r} is off the layout's {pin} shape"
    parts = parts_left(got[1:], pin, layer)
    assert all(within(b, behind) for b in parts), (parts, behind)
    if not whole:
        assert parts == []


@pytest.mark.parametrize("layer", sorted(LAYER_PINS))
@pytest.mark.parametrize("side", sorted(SIDES))
@pytest.mark.parametrize("d", [0.001, 0.005])
def test_pin_rect_cut_short_of_its_shape_is_caught(layer, side, d):
    """One RECT of one pin with its outline edge moved d um inside the drawn shape (one
    database unit, and the manufacturing grid): the port no longer covers the pin, and
    lef.check names that pin's left-out part, inside the strip the cut left, alone."""
    pin = LAYER_PINS[layer]
    text, _, strip = moved(committed(), pin, side, -d, False)
    parts = parts_left(lef.check(DMG, text), pin, layer)
    assert len(parts) == 1 and within(parts[0], strip), (parts, strip)


@pytest.mark.parametrize("layer", sorted(LAYER_PINS))
@pytest.mark.parametrize("side", sorted(SIDES))
def test_pin_rect_on_its_shape_passes(layer, side):
    """The same RECT with its edge moved by 0 um: the drawn shape, covered and on it."""
    text, _, _ = moved(committed(), LAYER_PINS[layer], side, 0.0, False)
    assert text == committed() and lef.check(DMG, text) == []


@pytest.mark.parametrize("pin", sorted(LAYER_PINS.values()))
def test_pin_rect_dropped_is_caught(pin):
    """Each RECT of a pin left out in turn (the others kept, every other pin whole): the
    part of the pin's drawn shape only that RECT covered is named, on its layer, and
    nothing else."""
    layer = next(k for k, v in LAYER_PINS.items() if v == pin)
    full = committed()
    ms = rects_of(full, pin)
    assert len(ms) >= 2
    for m in ms:
        gone = tuple(round(float(v) * 1000) for v in m.groups()[1:])
        text = full[:m.start()] + full[m.end() + 1:]
        parts = parts_left(lef.check(DMG, text), pin, layer)
        assert parts and all(within(b, gone) for b in parts), (gone, parts)


def test_off_grid_coordinate_is_an_error():
    """Half a database unit cannot be written in the LEF: refused, not rounded onto the
    shape (0.0005 um outward would round back to the drawn edge)."""
    text, _, _ = moved(committed(), "A", "right", 0.0005, False)
    with pytest.raises(FsError, match="off the 0.001 um database grid"):
        lef.check(DMG, text)


def _cut(text: str, old: str, new: str = "", after: str = "") -> str:
    at = text.index(old, text.index(after) if after else 0)
    return text[:at] + new + text[at + len(old):]


GARBLED = {
    # truncated: inside a port, inside a RECT line, before END LIBRARY
    "cut_in_a_port": lambda t: t[:t.index(" RECT ", t.index("  PIN B\n"))],
    "cut_in_a_rect": lambda t: t[:t.index(" RECT ", t.index("  PIN B\n")) + 14],
    "no_end_library": lambda t: _cut(t, "END LIBRARY\n"),
    # unparsed lines
    "unknown_statement": lambda t: _cut(t, "    USE SIGNAL ;\n", "    USE SIGNAL ;\n    PLACE A ;\n"),
    "rect_three_numbers": lambda t: re.sub(r"(RECT \S+ \S+ \S+) \S+ ;", r"\1 ;", t, count=1),
    "rect_no_semicolon": lambda t: re.sub(r"(RECT \S+ \S+ \S+ \S+) ;", r"\1", t, count=1),
    "rect_not_a_number": lambda t: re.sub(r"RECT (\S+)", "RECT x", t, count=1),
    "rect_no_area": lambda t: re.sub(r"RECT (\S+) (\S+) \S+", r"RECT \1 \2 \1", t, count=1),
    "rect_outside_a_port": lambda t: _cut(t, "    PORT\n", "        RECT 0.000 0.000 1.000 1.000 ;\n    PORT\n"),
    # a missing END: of a port, of a pin, of the macro
    "port_not_closed": lambda t: _cut(t, "    END\n  END A\n", "  END A\n"),
    "pin_not_closed": lambda t: _cut(t, "  END A\n"),
    "macro_not_closed": lambda t: _cut(t, f"END {DMG}\n"),
    "end_names_another_pin": lambda t: _cut(t, "  END A\n", "  END B\n"),
    # a PIN without PORT, a PORT without RECT, a pin twice, text after the end
    "pin_without_port": lambda t: re.sub(r"(  PIN A\n(?:.*\n)*?)    PORT\n(?:.*\n)*?    END\n",
                                         r"\1", t, count=1),
    "port_without_rect": lambda t: re.sub(r"(  PIN A\n(?:.*\n)*?    PORT\n)(?:.*\n)*?(    END\n)",
                                          r"\1\2", t, count=1),
    "pin_twice": lambda t: t.replace("  PIN A_N\n", "  PIN A\n", 1).replace("  END A_N\n", "  END A\n", 1),
    "text_after_the_end": lambda t: t + "MACRO x\n",
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_lef_is_an_error(kind):
    text = GARBLED[kind](committed())
    assert text != committed()
    with pytest.raises(FsError, match="LEF"):
        lef.check(DMG, text)


@pytest.mark.parametrize("pin", ["A", "VGND", "VREF", "VPB"])
def test_pin_missing_from_the_lef_is_caught(pin):
    """A whole PIN left out parses, and lef.check names the pin the LEF lacks."""
    a, b = pin_block(committed(), pin)
    text = committed()[:a] + committed()[b + len(f"  END {pin}\n"):]
    assert lef.check(DMG, text) == [f"{DMG}: pin {pin} has no port in the LEF"]


def test_another_macro_is_not_this_cell():
    text = committed("dsl_buf_x1")
    got = lef.check(DMG, text)
    assert sorted(got) == sorted(f"{DMG}: pin {p} has no port in the LEF"
                                 for p in registry.get(DMG).PINS), got


def test_openroad_reads_the_lef(tmp_path):
    pdk = os.environ["PDK_ROOT"]
    techlef = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    files = [techlef, str(lef.LEF_DIR / "fractionswing_tech.lef")] + \
        [str(lef.LEF_DIR / f"{n}.lef") for n in CELLS]
    script = tmp_path / "r.tcl"
    script.write_text("".join(f"read_lef {f}\n" for f in files) +
                      "foreach m [[ord::get_db] getLibs] { foreach c [$m getMasters] "
                      "{ puts \"MASTER [$c getName] [$c getWidth] [$c getHeight] [[$c getSite] getName]\" } }\nexit\n")
    r = subprocess.run([pex.tool("openroad"), "-no_init", "-exit", str(script)], capture_output=True,
                       text=True, cwd=tmp_path, timeout=120)
    masters = {l.split()[1]: l.split()[2:] for l in r.stdout.splitlines() if l.startswith("MASTER")}
    for n in CELLS:
        assert masters[n][1] == "5440" and masters[n][2] == "fs_dsl", r.stdout + r.stderr
    assert "ERROR" not in r.stdout + r.stderr and "WARNING" not in r.stdout + r.stderr, r.stdout
