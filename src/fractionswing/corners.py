"""Corners and the VREF the library sees at each: one definition for every flow.

A corner is named as the kit names its Liberty corners: process, temperature, VDD
(tt_025C_1v80). VREF at a corner is what the library's own VREF source, vref_gen
(spice/bias.spice, sizes.yaml `vref_gen`), delivers at that corner's process, VDD
and temperature: a DC simulation, written to vref.yaml by `fractionswing vref --gen`
and read here. Nothing else states a VREF value; tests re-simulate the table.

The library's sign-off corners are CORNERS; the circuit-design benches run at 1.8 V
and 25 C in each process (DESIGN_POINTS) and read VREF from the same table.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from .errors import FsError

# sign-off corners: committed Liberty, checked by CI
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
# the kit's other temperature ends and two beyond them: VREF in the table and
# `fractionswing liberty --corner extra` characterizes them; those committed are listed
# in liberty.EXTRA_DONE (their tables are checked like the sign-off ones, their arcs
# re-simulated by `make libcheck-all`)
EXTRA = ("tt_100C_1v80", "ss_n40C_1v60", "ff_100C_1v95", "ss_125C_1v60", "ff_125C_1v95")
ALIASES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
DESIGN_POINTS = {"tt": "tt_025C_1v80", "ss": "ss_025C_1v80", "ff": "ff_025C_1v80"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TABLE = Path(__file__).with_name("vref.yaml")
_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n\d{2}|\d{3})C_(\d)v(\d{2})$")


def parse(name: str) -> dict:
    """{'process', 'temp', 'vdd'} of a kit-style corner name."""
    m = _NAME.match(name)
    if not m:
        raise FsError(f"bad corner name '{name}' (want e.g. tt_025C_1v80, ff_n40C_1v95)")
    p, t, v, mv = m.groups()
    temp = -float(t[1:]) if t.startswith("n") else float(t)
    return {"process": p, "temp": temp, "vdd": int(v) + int(mv) / 100}


def name_of(process: str, temp: float, vdd: float) -> str:
    t = f"n{abs(round(temp)):02d}" if temp < 0 else f"{round(temp):03d}"
    n = f"{process}_{t}C_{int(vdd)}v{round((vdd - int(vdd)) * 100):02d}"
    parse(n)
    return n


def library(corner: str) -> str:
    """A sign-off corner's full name from a full name or a short alias (tt, ss, ff)."""
    c = corner.strip()
    n = ALIASES.get(c, c)
    if n not in CORNERS:
        raise FsError(f"unknown corner '{c}' (choose from {', '.join(list(CORNERS) + list(ALIASES))})")
    return n


def conditions() -> list[str]:
    """Every condition the table holds: sign-off corners, then design points."""
    return list(CORNERS) + list(EXTRA) + [d for d in DESIGN_POINTS.values() if d not in CORNERS]


def load_table(path: Path = TABLE) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text())
        return data["vref"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise FsError(f"cannot read the VREF table {path}: {e} (run `fractionswing vref --gen`)") from None


def vref(corner: str, path: Path = TABLE) -> float:
    """VREF (V) at a corner or design point, as vref_gen delivers it."""
    parse(corner)
    table = load_table(path)
    if corner not in table:
        raise FsError(f"no VREF for corner {corner} in {Path(path).name} (run `fractionswing vref --gen`)")
    return float(table[corner])


def source(corner: str) -> str:
    """Where vref(corner) comes from, in words (printed in Liberty and datasheets)."""
    return f"vref_gen at {corner}, DC (vref.yaml)"
