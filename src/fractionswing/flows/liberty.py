"""Liberty (NLDM) of the library from characterization data (flows/char.py).

`fractionswing liberty --corner tt_025C_1v80 > lib/tt/fractionswing__tt_025C_1v80.lib`

The Liberty text is a pure function of the characterization data (JSON, see char.py),
the LEF sizes (lef/<cell>.lef) and this module, so it can be regenerated exactly from
the committed data (lib/<p>/fractionswing__<corner>.char.json) without simulating.

Data source for a corner, in order:
  --data FILE      that JSON (no simulation);
  build/char/<corner>.json if its layout fingerprints (pex.source_sha) match today's cells;
  else a fresh characterization (char.run), cached to build/char/<corner>.json.

Modelling choices written into the Liberty comments:
  * DSL true and complement pins are pins of their own (OpenSTA does not read
    complementary_pin). Arcs from each input leg to each output leg, e.g. A->X
    positive_unate, A->X_N negative_unate, A_N->X negative_unate, A_N->X_N
    positive_unate; all four carry the same numbers (one event of the pair).
  * index_2 of DSL-output tables: the total capacitance per leg as STA computes it,
    receiver pin capacitance plus wire (dsl_axis): the tables were simulated with one
    receiving load stage (an extracted dsl_term, at the pin capacitance this Liberty
    states for it) plus wire. A DSL output with no receiver is outside the tables
    (min_capacitance = the smallest DSL input-leg pin capacitance).
  * every delay and transition entry is the slower of the pair idle at DC and the pair
    shortly after an edge (char.EDGES).
  * internal_power: once per pair event, on the true output pin related to the true
    input pin only (X_N and the complement inputs carry none: no double count); it is
    the whole event's energy: the cell's own supplies less its toggled input's load
    stage (eself: that stage's energy is its driver's eterm), plus its receiving load
    stage's (eterm), minus the switching energy STA adds for the two legs (event_energy).
    Energies are drawn until char.W_EVENT (0.5 ns) after the input's 50 % point, less
    that time at the static power below.
  * a bias cell (describe: spec["bias"], vref_gen): no arc; the bias it makes is an
    output pg_pin (internal_power); leakage_power is its static power at DC.
  * leakage_power: the static power of a cell whose pairs toggle (leakage_nW): each
    load stage at its mean power char.W_EVENT..char.W_STATIC (0.5..5 ns) after an edge,
    the rest of the cell at DC. With the energies above this is exact, for one stage,
    at one edge every 0.5 ns (1 GHz) and every 5 ns (100 MHz).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from .. import ROOT
from ..cells import registry
from ..errors import FsError
from .. import corners as K
from . import char

LIB = ROOT / "lib"
# corners.EXTRA whose Liberty is committed beside the sign-off corners (checked like them
# by tests/test_liberty*.py); the others are rows of docs/unmet.md ("Liberty corners")
EXTRA_DONE = ("tt_100C_1v80", "ss_n40C_1v60", "ff_100C_1v95", "ss_125C_1v60", "ff_125C_1v95")
LEF = ROOT / "lef"
HEIGHT = 5.44


def committed_corners() -> list[str]:
    """Every corner with a committed Liberty: the sign-off corners and EXTRA_DONE."""
    return list(char.CORNERS) + [c for c in K.EXTRA if c in EXTRA_DONE]


def lib_path(corner: str) -> Path:
    cc = char.check_corner(corner)
    return LIB / cc["process"] / f"fractionswing__{corner}.lib"


def data_path(corner: str) -> Path:
    return lib_path(corner).with_suffix(".char.json")


def lef_width(cell: str) -> float:
    f = LEF / f"{cell}.lef"
    try:
        text = f.read_text()
    except OSError as e:
        raise FsError(f"cannot read {f}: {e}") from None
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise FsError(f"{f}: no SIZE for MACRO {cell}")
    return float(m.group(1))


def area(cell: str) -> float:
    return round(lef_width(cell) * HEIGHT, 4)


# ---------------------------------------------------------------- text
def _f(x: float) -> str:
    s = f"{x:.6f}"
    return "0.000000" if s == "-0.000000" else s


def _row(v) -> str:
    return ", ".join(_f(x) for x in v)


def _table(name: str, tmpl: str, t, ind: str) -> list[str]:
    rows = [f'{ind}    "{_row(r)}"' for r in t]
    return [f'{ind}{name} ("{tmpl}") {{',
            f"{ind}  values ( \\",
            ", \\\n".join(rows) + " );",
            f"{ind}}}"]


def _avg(tabs):
    n = len(tabs)
    return [[sum(t[i][j] for t in tabs) / n for j in range(len(tabs[0][0]))]
            for i in range(len(tabs[0]))]


def _when(side: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in side.items())


def _legs(kind: str, pin: str) -> list[tuple[str, int]]:
    return [(pin, +1)] if kind == "cmos" else [(pin, +1), (pin + "_N", -1)]


def _term_cap(data: dict) -> float:
    """Pin capacitance (pF) of one receiving load stage: dsl_term's legs, both states."""
    caps = [v for leg in data["cells"]["dsl_term"]["cap"].values() for v in leg.values()]
    return sum(caps) / len(caps)


def dsl_axis(data: dict) -> list[float]:
    """index_2 of DSL outputs: the TOTAL capacitance per leg as STA computes it, i.e. the
    one receiving load stage the tables were simulated with (its pin capacitance, as the
    Liberty states it for dsl_term) plus the wire capacitance of char.WIRE."""
    c = _term_cap(data)
    return [round(c + w, 6) for w in data["index"]["wire"]]


def min_dsl_pin_cap(data: dict) -> float:
    """The smallest DSL input-leg pin capacitance of the library at this corner: an output
    pair with at least one receiver never sees less (min_capacitance of DSL outputs)."""
    caps = []
    for cell, cd in data["cells"].items():
        for pin, kind in char.CELLS[cell]["inputs"]:
            if kind == "dsl":
                for leg in (pin, pin + "_N"):
                    c = cd["cap"][leg]
                    caps.append(sum(c.values()) / len(c))
    return min(caps)


REF_WIRE = 0.005     # pF per leg: the wire at which a stage's static level is read


def stage_static_nW(data: dict) -> float:
    """Static power (nW) of one load stage of a toggling pair: the receiving dsl_term of
    dsl_buf_x1's bench, driven by the real buffer, mean power char.W_EVENT..W_STATIC
    after each edge of the toggling history (pterm), mean of both edges and of every
    input slew, at the
    characterized wire nearest REF_WIRE (the level grows with the wire: the high leg
    creeps up more slowly)."""
    arc = data["cells"]["dsl_buf_x1"]["arcs"][0]
    wires = data["index"]["wire"]
    j = min(range(len(wires)), key=lambda k: abs(wires[k] - REF_WIRE))
    v = [row[j] for k in ("pterm_r", "pterm_f") for row in arc[k]]
    return sum(v) / len(v)


def leakage_nW(cell: str, data: dict) -> dict[str, float]:
    """{when: nW} written as leakage_power: a DSL cell's static power while its pairs
    toggle (the static current that follows each edge). Each of its k load stages draws
    one stage's after-edge power (stage_static_nW); the rest of the cell is its DC
    leakage minus k idle load stages (dsl_term at DC). A CMOS-input cell (k = 0): DC."""
    cd = data["cells"][cell]
    k = sum(1 for _, kind in char.CELLS[cell]["inputs"] if kind == "dsl")
    term = data["cells"]["dsl_term"]["leak"]
    dc_stage = sum(l["power_nW"] for l in term) / len(term)
    st = stage_static_nW(data) if k else 0.0
    return {l["when"]: round(k * st + l["power_nW"] - k * dc_stage, 4) for l in cd["leak"]}


POWER_KEYS = ("eself_r", "eself_f", "pterm_r", "pterm_f")   # since issue 13 item 4


def render(data: dict) -> str:
    """The Liberty text of one corner's characterization data."""
    for cell, cd in data["cells"].items():
        for a in cd["arcs"]:
            if any(k not in a for k in POWER_KEYS):
                raise FsError(f"{data['corner']}: characterization data of {cell} has no "
                              f"{'/'.join(POWER_KEYS)} (made before the issue-13 power model): "
                              "characterize again")
    corner = data["corner"]
    cc = char.check_corner(corner)
    vdd, vref, temp = data["vdd"], data["vref"], data["temp"]
    idx = data["index"]
    lv = data["levels"]
    name = f"fractionswing__{corner}"
    o = []
    o += [f"/* {name}: fractionswing double-height DSL cells, sky130A, corner {corner}",
          f"   ({cc['process']}, {temp:g} C, VDD {vdd:.2f} V, VREF {vref:.3f} V: {data['vref_source']}).",
          "   Generated by src/fractionswing/flows/liberty.py from flows/char.py data",
          "   (ngspice on Magic R+C extracted netlists, build/pex; each cell's layout and",
          "   extraction deck, fingerprinted by flows/pex.py source_sha:",
          "   " + ", ".join(f"{c} {h}" for c, h in sorted(data["sources"].items())) + ").",
          "",
          "   DSL pins: a pair P/P_N swings between VLO and VHI"
          f" (this corner: {lv['vlo']:.3f} V .. {lv['vhi']:.3f} V, read 5 ns after an edge).",
          "   True and complement pins are separate pins with arcs from each input leg (A and",
          "   A_N alike carry the tables of the pair's one event).",
          "   Delays of DSL pins are timed at the differential crossing v(P) = v(P_N);",
          "   their transition is 20..80 % of the differential swing -VSW..+VSW (VSW = VHI - VLO)",
          "   and the *_pct thresholds below mean that for DSL pins. CMOS pins: 50 %, 20..80 % VDD.",
          "   Inputs were driven by IDEAL ramps (differential pair of linear ramps VLO<->VHI for DSL,",
          "   0<->VDD for CMOS), not by a driving cell.",
          "   HISTORY: every delay and transition entry is the larger of two simulations of its",
          "   edge: the pair idle at its DC operating point (the high leg crept up to its DC level)",
          f"   and the pair {char.HALF:g} ns after the previous edge (char.EDGES). Energies and static",
          "   currents are those of the toggling history.",
          "   LOAD AXIS: index_2 of DSL outputs (X, X_N) is the TOTAL capacitance per leg as STA",
          "   computes it: receiver pin capacitance plus wire. The tables were simulated with one",
          "   receiving load stage (an extracted dsl_term, pin capacitance "
          f"{_term_cap(data):.4f} pF as stated",
          "   below) plus wire = index_2 - that pin capacitance. A DSL output needs a receiver",
          "   (its pull-up is the receiver's load stage): a DSL output with no receiver is OUTSIDE",
          "   the tables; min_capacitance of DSL outputs is the smallest DSL input-leg pin",
          f"   capacitance of the library ({min_dsl_pin_cap(data):.4f} pF), so STA flags it.",
          "   CMOS output (ls_d2c_x1 X): index_2 = total load capacitance in pF.",
          "   POWER: internal_power (pJ per event, on the true output related to the true input",
          "   only) holds the energy of the whole pair event:",
          "   the cell's own VPWR+VREF less its toggled input's load stage (measured alone under",
          "   the same ideal ramps: that stage's energy is in its driver's event), plus its",
          "   receiving load stage's (which pulls the rising leg up), minus what STA adds as",
          "   switching power on the two legs (C_total*VDD^2 per event, 1/2 C VDD^2 per leg",
          "   toggle), so it can be negative at large loads; dsl_term carries none (its event",
          "   energy is its driver's). leakage_power of a DSL cell is its static power WHILE ITS",
          "   PAIRS TOGGLE: each load stage draws what one stage draws on average",
          f"   {char.W_EVENT:g}..{char.W_STATIC:g} ns after an edge with {REF_WIRE * 1e3:g} fF of wire per leg ({stage_static_nW(data):.2f} nW here;",
          "   it decays towards the DC level over microseconds of idling, so a pair held constant",
          "   is overestimated), plus the cell's CMOS leakage at DC. Event energy: drawn until",
          f"   {char.W_EVENT:g} ns after the input's 50 % point, less that time at the static power: energy",
          f"   plus static then add up to what a pair toggling every {char.W_EVENT:g} ns and every {char.W_STATIC:g} ns draws.",
          "   BIAS CELLS (no logic pin, dont_use, placed by hand): no timing arc; the bias they make",
          "   is a pg_pin of pg_type internal_power, direction output (the same net is a pg_pin of",
          "   every cell it feeds); leakage_power is the cell's static power VDD * I(VPWR) at DC",
          "   with that pin unloaded (the cells it feeds draw gate current only). Made here:",
          *[f"   {c}: " + ", ".join(f"{p} {v:.4f} V" for p, v in bias_made(data, c).items())
            + f" ({_f(leakage_nW(c, data)[''] / 1000)} uW)"
            for c in sorted(data["cells"]) if char.CELLS[c]["bias"]],
          "   */",
          f'library ("{name}") {{']
    I = "  "
    o += [f'{I}technology ("cmos");', f'{I}delay_model : "table_lookup";',
          f'{I}time_unit : "1ns";', f'{I}voltage_unit : "1V";', f'{I}current_unit : "1mA";',
          f'{I}leakage_power_unit : "1nW";', f'{I}pulling_resistance_unit : "1kohm";',
          f'{I}capacitive_load_unit (1.000000, "pf");',
          f"{I}nom_process : 1.000000;", f"{I}nom_voltage : {vdd:.6f};",
          f"{I}nom_temperature : {temp:.6f};"]
    for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                 ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                 ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                 ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80)):
        o.append(f"{I}{k} : {v:.6f};")
    o += [f"{I}slew_derate_from_library : 1.000000;",
          f"{I}default_max_transition : {max(idx['slew']):.6f};",
          f"{I}default_input_pin_cap : 0.000000;", f"{I}default_output_pin_cap : 0.000000;",
          f"{I}default_inout_pin_cap : 0.000000;", f"{I}default_cell_leakage_power : 0.000000;",
          f"{I}default_leakage_power_density : 0.000000;", f"{I}default_fanout_load : 1.000000;"]
    level = {"power": vdd, "nwell": vdd, "ground": 0.0, "pwell": 0.0, "bias": vref}
    vmap = {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0, "VREF": vref}
    for cell in sorted(data["cells"]):
        for n, d in registry.get(cell).PINS.items():
            if d in level and n not in vmap:
                vmap[n] = level[d]          # e.g. vref_sw's VREF_IN at VREF
    for n, v in vmap.items():
        o.append(f'{I}voltage_map ("{n}", {v:.6f});')
    o += [f'{I}operating_conditions ("{corner}") {{', f"{I}  process : 1.000000;",
          f"{I}  voltage : {vdd:.6f};", f"{I}  temperature : {temp:.6f};",
          f'{I}  tree_type : "balanced_tree";', f"{I}}}",
          f'{I}default_operating_conditions : "{corner}";']
    for kind, ax in (("dsl", dsl_axis(data)), ("cmos", idx["cload"])):
        for grp, tn in (("lu_table_template", f"fs_del_{kind}_7x7"),
                        ("power_lut_template", f"fs_pwr_{kind}_7x7")):
            o += [f'{I}{grp} ("{tn}") {{', f'{I}  variable_1 : "input_transition_time";'
                  if grp == "power_lut_template" else f'{I}  variable_1 : "input_net_transition";',
                  f'{I}  variable_2 : "total_output_net_capacitance";',
                  f'{I}  index_1 ("{_row(idx["slew"])}");', f'{I}  index_2 ("{_row(ax)}");',
                  f"{I}}}"]
    for cell in sorted(data["cells"]):
        o += _cell(cell, data["cells"][cell], data)
    o.append("}")
    return "\n".join(o) + "\n"


def event_energy(a: dict, e: str, ax: list[float], data: dict) -> list[list[float]]:
    """internal_power table (pJ) of input edge `e` of char arc `a`: the cell's own energy;
    for a DSL output also its receiving load stage's (eterm) minus the switching energy
    STA adds for the two legs at that load (C_total * VDD^2 per event)."""
    en, es = a[f"energy_{e}"], a[f"eself_{e}"]
    own = [[en[i][j] - es[i][j] for j in range(len(ax))] for i in range(len(en))]
    if a["out_kind"] != "dsl":
        return own
    v2 = data["vdd"] ** 2
    et = a[f"eterm_{e}"]
    return [[own[i][j] + et[i][j] - ax[j] * v2 for j in range(len(ax))] for i in range(len(en))]


PG_TYPES = {"power": ("primary_power", None), "ground": ("primary_ground", None),
            "bias": ("primary_power", None), "nwell": ("nwell", "device_layer"),
            "pwell": ("pwell", "device_layer")}


def pg_pins(cell: str) -> list[tuple[str, str, str | None]]:
    """(name, pg_type, physical_connection) of the cell's supply pins, from its PINS (a
    VREF that a logic cell drives, as vref_sw does, is a signal pin, not a pg_pin). The
    bias a bias cell makes (vref_gen's VREF, describe: spec["bias"]) is a supply it
    sources: pg_type internal_power, written with direction output (_cell)."""
    made = char.CELLS[cell]["bias"] if cell in char.CELLS else []
    return [(n, *(("internal_power", None) if n in made else PG_TYPES[d]))
            for n, d in registry.get(cell).PINS.items() if d in PG_TYPES]


def bias_made(data: dict, cell: str) -> dict[str, float]:
    """{pin: V} a bias cell makes at the data's corner (unloaded, DC)."""
    return data["cells"][cell]["leak"][0]["v_made"]


def _cell(cell: str, cd: dict, data: dict) -> list[str]:
    spec = char.CELLS[cell]
    I, J, K = "  ", "    ", "      "
    leak = leakage_nW(cell, data)
    o = [f'{I}cell ("{cell}") {{', f"{J}area : {area(cell):.6f};",
         f"{J}cell_leakage_power : {_f(sum(leak.values()) / len(leak))};"]
    if spec["bias"]:         # a bias cell: placed by hand, never picked by synthesis
        o += [f"{J}dont_use : true;", f"{J}dont_touch : true;"]
    for when, v in leak.items():
        o += [f"{J}leakage_power () {{", f"{K}value : {_f(v)};"]
        if when:            # a cell with no logic input has one state: no condition
            o.append(f'{K}when : "{when}";')
        o.append(f"{J}}}")
    for n, t, extra in pg_pins(cell):
        o += [f'{J}pg_pin ("{n}") {{', f'{K}pg_type : "{t}";', f'{K}voltage_name : "{n}";']
        if n in spec["bias"]:           # the supply a bias cell sources
            o.append(f'{K}direction : "output";')
        if extra:
            o.append(f'{K}physical_connection : "{extra}";')
        o.append(f"{J}}}")
    for pin, kind in spec["inputs"]:
        for leg, _ in _legs(kind, pin):
            c = cd["cap"][leg]
            cap = sum(c.values()) / len(c)
            o += [f'{J}pin ("{leg}") {{', f'{K}direction : "input";',
                  f"{K}capacitance : {_f(cap)};",
                  f"{K}rise_capacitance : {_f(cap)};", f"{K}fall_capacitance : {_f(cap)};",
                  f'{K}related_power_pin : "VPWR";', f'{K}related_ground_pin : "VGND";',
                  f"{J}}}"]
    arcs = cd["arcs"]
    for out, okind in spec["outputs"]:
        tmpl = f"fs_del_{okind}_7x7"
        ptmpl = f"fs_pwr_{okind}_7x7"
        ax = dsl_axis(data) if okind == "dsl" else data["index"]["cload"]
        for oleg, po in _legs(okind, out):
            o += [f'{J}pin ("{oleg}") {{', f'{K}direction : "output";',
                  f'{K}function : "{spec["function"][oleg]}";',
                  f"{K}max_capacitance : {_f(max(ax))};"]
            if okind == "dsl":
                o.append(f"{K}min_capacitance : {_f(min_dsl_pin_cap(data))};")
            o += [
                  f'{K}related_power_pin : "VPWR";', f'{K}related_ground_pin : "VGND";']
            L = K + "  "
            for pin, ikind in spec["inputs"]:
                for rleg, pr in _legs(ikind, pin):
                    mine = [a for a in arcs if a["pin"] == pin and a["out"] == out]
                    for a in mine:
                        s = a["sense"]
                        er = "r" if s * po > 0 else "f"
                        ef = "f" if er == "r" else "r"
                        sense = "positive_unate" if po * pr * s > 0 else "negative_unate"
                        o += [f"{K}timing () {{", f'{L}related_pin : "{rleg}";',
                              f'{L}timing_sense : "{sense}";',
                              f'{L}timing_type : "combinational";']
                        if a["side"]:
                            o.append(f'{L}when : "{_when(a["side"])}";')
                            o.append(f'{L}sdf_cond : "{_when(a["side"])}";')
                        o += _table("cell_rise", tmpl, a[f"delay_{er}"], L)
                        o += _table("rise_transition", tmpl, a[f"slew_{er}"], L)
                        o += _table("cell_fall", tmpl, a[f"delay_{ef}"], L)
                        o += _table("fall_transition", tmpl, a[f"slew_{ef}"], L)
                        o.append(f"{K}}}")
                    if po > 0 and pr > 0 and mine:
                        rise = _avg([event_energy(a, "r" if a["sense"] > 0 else "f", ax, data)
                                     for a in mine])
                        fall = _avg([event_energy(a, "f" if a["sense"] > 0 else "r", ax, data)
                                     for a in mine])
                        o += [f"{K}internal_power () {{", f'{L}related_pin : "{rleg}";']
                        o += _table("rise_power", ptmpl, rise, L)
                        o += _table("fall_power", ptmpl, fall, L)
                        o.append(f"{K}}}")
            o.append(f"{J}}}")
    o.append(f"{I}}}")
    return o


# ---------------------------------------------------------------- data source
def current_hashes(cells) -> dict:
    return char.sources(sorted(set(cells) | set(char.HELPERS)))


def staleness(data: dict) -> list[str]:
    """Why `data` no longer describes today's cells: VREF, a layout or the extraction deck changed,
    cells added or removed."""
    why = []
    vref, src = K.vref(data["corner"]), K.source(data["corner"])
    if data.get("vref") != vref:
        why.append(f"characterized at VREF {data.get('vref')} V, now {vref} V ({src})")
    now = current_hashes(list(char.CELLS))
    old = data.get("sources", {})
    changed = sorted(c for c in now if old.get(c) != now[c])
    if changed:
        why.append("layouts or extraction changed: " + ", ".join(
            f"{c} ({old.get(c, 'none')} -> {now[c]})" for c in changed))
    have = set(data.get("cells", {}))
    if have != set(char.CELLS):
        why.append("cells differ: " + ", ".join(
            [f"+{c}" for c in sorted(set(char.CELLS) - have)] +
            [f"-{c}" for c in sorted(have - set(char.CELLS))]))
    return why


def stale_cells(data: dict | None) -> list[str]:
    """The cells of `data` that must be characterized again: all of them when VREF, the
    axes or a helper cell (driver, receiver, level chain) changed; else those whose
    layout or extraction changed or that are missing."""
    every = list(char.CELLS)
    if data is None or data.get("vref") != K.vref(data["corner"]):
        return every
    if data.get("index") != {"slew": char.SLEWS, "wire": char.WIRE, "cload": char.CLOAD}:
        return every
    now = current_hashes(every)
    old = data.get("sources", {})
    if any(old.get(h) != now[h] for h in char.HELPERS):
        return every
    return [c for c in every if old.get(c) != now[c] or c not in data.get("cells", {})]


def _cached(corner: str) -> dict | None:
    """The newest characterization of `corner` on disk: build/char/, else the committed
    lib/ data (a clean clone starts from what the repo holds)."""
    for f in (char.CHAR_DIR / f"{corner}.json", data_path(corner)):
        if f.is_file():
            d = char.load(f)
            if d.get("corner") == corner:
                return d
    return None


def get_data(corners, data_file=None, fresh=False, log=None) -> dict[str, dict]:
    """Characterization data of `corners`, re-simulating only the cells that changed
    (one session per corner and cell; fresh: every cell)."""
    log = log or (lambda s: print(s, file=sys.stderr, flush=True))
    if data_file:
        if len(corners) != 1:
            raise FsError("--data takes exactly one corner")
        d = char.load(data_file)
        if d.get("corner") != corners[0]:
            raise FsError(f"{data_file} holds corner {d.get('corner')!r}, not {corners[0]}")
        return {corners[0]: d}
    out, todo, base = {}, {}, {}
    for c in corners:
        d = None if fresh else _cached(c)
        stale = stale_cells(d)
        index = {"slew": char.SLEWS, "wire": char.WIRE, "cload": char.CLOAD}
        done = [r for r in (char.finished(c, cell, index) for cell in stale) if r]
        if done:                 # sessions an interrupted run finished: merged, not re-run
            log(f"liberty: {c}: {len(done)} cell(s) from an earlier run's finished sessions")
            keep = [] if d is None or len(stale) == len(char.CELLS) else [_without(d, stale)]
            d = char.merge(keep + done)
            stale = [x for x in stale if x not in d["cells"]]
            if not stale:
                d = _trim(d)
                char.save(d, char.CHAR_DIR / f"{c}.json")
                out[c] = d
                continue
        if not stale:
            log(f"liberty: {c}: characterization current")
            out[c] = _trim(d)
            continue
        log(f"liberty: {c}: characterizing {len(stale)} of {len(char.CELLS)} cell(s): "
            f"{', '.join(stale)}")
        todo[c] = stale
        if d is not None and len(stale) < len(char.CELLS):
            base[c] = _without(d, stale)
    if todo:
        res = char.run(list(todo), log=log, todo=todo)
        for c, d in res.items():
            if c in base:
                d = char.merge([base[c], d])
            d = _trim(d)
            char.save(d, char.CHAR_DIR / f"{c}.json")
            out[c] = d
    return out


def _without(d: dict, cells) -> dict:
    """`d` trimmed to the registered cells, less `cells` (about to be characterized
    again) and their layout fingerprints."""
    b = _trim(d)
    b["cells"] = {k: v for k, v in b["cells"].items() if k not in cells}
    b["sources"] = {k: v for k, v in b["sources"].items() if k not in cells}
    return b


def _trim(d: dict) -> dict:
    """Only the registered cells (a removed cell's data and layout fingerprint dropped)."""
    d = dict(d)
    d["cells"] = {c: v for c, v in d["cells"].items() if c in char.CELLS}
    keep = set(char.CELLS) | set(char.HELPERS)
    d["sources"] = {c: h for c, h in d["sources"].items() if c in keep}
    return d


def main(corners: list[str], data_file=None, outdir=None, fresh=False) -> int:
    if not corners:
        raise FsError("no corner given (e.g. --corner tt_025C_1v80)")
    for c in corners:
        char.check_corner(c)
    if outdir is None and len(corners) != 1:
        raise FsError("Liberty goes to stdout for ONE corner; use --outdir for several")
    data = get_data(corners, data_file, fresh)
    for c in corners:
        text = render(data[c])
        if outdir is None:
            sys.stdout.write(text)
        else:
            p = Path(outdir) / char.check_corner(c)["process"] / f"fractionswing__{c}.lib"
            char.write_atomic(p, text)
            char.save(data[c], p.with_suffix(".char.json"))
            print(f"liberty: wrote {p} and {p.with_suffix('.char.json').name}",
                  file=sys.stderr, flush=True)
    return 0


# ---------------------------------------------------------------- reading back (tests)
def parse_tables(text: str) -> dict:
    """{(cell, pin, related_pin, when, table_name): (index_1, index_2, values)} of our own
    Liberty text; index_1/2 come from the named template."""
    tmpl = {}
    for m in re.finditer(r'(?:lu_table_template|power_lut_template) \("([^"]+)"\) \{(.*?)\}',
                         text, re.S):
        i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', m.group(2)).group(1).split(",")]
        i2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', m.group(2)).group(1).split(",")]
        tmpl[m.group(1)] = (i1, i2)
    out = {}
    cell = pin = rel = when = None
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        ln = lines[k].strip()
        m = re.match(r'cell \("([^"]+)"\)', ln)
        if m:
            cell, pin = m.group(1), None
        m = re.match(r'pin \("([^"]+)"\)', ln)
        if m:
            pin = m.group(1)
        if ln.startswith("timing ()") or ln.startswith("internal_power ()"):
            rel = when = None
        m = re.match(r'related_pin : "([^"]+)"', ln)
        if m:
            rel = m.group(1)
        m = re.match(r'when : "([^"]+)"', ln)
        if m and rel is not None:
            when = m.group(1)
        m = re.match(r'(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)'
                     r' \("([^"]+)"\) \{', ln)
        if m:
            body = []
            k += 1
            while k < len(lines) and not lines[k].strip().startswith("}"):
                body.append(lines[k])
                k += 1
            rows = re.findall(r'"([^"]+)"', "\n".join(body))
            what = f"{cell} {pin} {rel} {when} {m.group(1)}"
            if k == len(lines) or m.group(2) not in tmpl:
                raise FsError(f"Liberty: table {what} is cut short or has no template")
            try:
                vals = [[float(x) for x in r.split(",")] for r in rows]
            except ValueError:
                raise FsError(f"Liberty: table {what} holds a value that is no number") from None
            i1, i2 = tmpl[m.group(2)]
            if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
                raise FsError(f"Liberty: table {what} is not {len(i1)} x {len(i2)}")
            out[(cell, pin, rel, when, m.group(1))] = (i1, i2, vals)
        k += 1
    return out


def segment(ax, v) -> int:
    """Index n of the axis interval ax[n]..ax[n + 1] that bilinear reads at v (the
    first or last one outside the axis)."""
    for n in range(len(ax) - 2):
        if v < ax[n + 1]:
            return n
    return len(ax) - 2


def bilinear(i1, i2, vals, x, y) -> float:
    """Bilinear interpolation (linear extrapolation outside), as STA does."""
    a, b = segment(i1, x), segment(i2, y)
    fx = (x - i1[a]) / (i1[a + 1] - i1[a])
    fy = (y - i2[b]) / (i2[b + 1] - i2[b])
    v00, v01 = vals[a][b], vals[a][b + 1]
    v10, v11 = vals[a + 1][b], vals[a + 1][b + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy)
            + v11 * fx * fy)
