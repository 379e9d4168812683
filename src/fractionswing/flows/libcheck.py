"""Checks of a Liberty file against independent references (issue 16).

  functions   every output pin's `function` evaluated over ALL combinations of the
              cell's input pins (true and complement legs driven independently) and
              compared with the cell's Verilog model (verilog/<cell>.v) run by Icarus;
  senses      every timing arc's `timing_sense` derived from the output's function
              under the arc's `when` and compared. A DSL pair toggles both legs at
              once, so the sense is taken over legal assignments (P_N = !P) only;
  spot        a re-simulated spot point of every arc (flows/char.py at the VREF the
              characterization data records) against the Liberty's bilinear lookup,
              for every timing group of the arc (each input leg to each output leg),
              the rise/fall tables chosen from the sense derived from the function,
              not from the data.

The Liberty is read by a small generic group/attribute parser (`parse`), not by the
regular expressions of liberty.py, so a change of the writer cannot hide from it. Text
it cannot read (cut short, a stray line or brace, a number that is none, a table not of
its template's size) raises FsError: never a partial library.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..errors import FsError

VERILOG = ROOT / "verilog"
# Relative accuracy of the Liberty tables against a re-simulation at a point off the
# grid (bilinear interpolation included). The Liberty text does not state one; this is
# the figure the spot checks hold it to.
ACCURACY = 0.10


# ---------------------------------------------------------------- Liberty parser
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple and complex attributes
    groups: list = field(default_factory=list)
    # every complex attribute's arguments in text order (attrs keeps the last of a name
    # given more than once, as voltage_map is)
    complex: dict = field(default_factory=dict)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise FsError(f"Liberty: cannot read near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        if m.group(2) is not None:
            yield ("str", m.group(2)[1:-1])
        elif m.group(3):
            yield ("p", m.group(3))
        elif m.group(5):
            yield ("w", m.group(5))


def parse(text: str) -> Group:
    """The Liberty text as a tree of groups (the library group is returned). Text that
    is not Liberty raises FsError: a file cut short (a group, attribute or argument list
    left open), a line that is not an attribute or a group, a simple attribute without
    its ';' (whose value would swallow the next line)."""
    toks = list(_tokens(text))
    i = 0

    def tok():
        if i >= len(toks):
            raise FsError("Liberty: the text ends inside a group or attribute (cut short?)")
        return toks[i]

    def expect(v):
        nonlocal i
        if tok() != ("p", v):
            raise FsError(f"Liberty: expected '{v}', got {tok()}")
        i += 1

    def body(g: Group):
        nonlocal i
        while i < len(toks) and toks[i] != ("p", "}"):
            kind, name = toks[i]
            if kind != "w":
                raise FsError(f"Liberty: unexpected {name!r} in {g.kind}")
            i += 1
            if tok() == ("p", ":"):
                i += 1
                val = tok()
                if val[0] == "p":
                    raise FsError(f"Liberty: attribute {name} in {g.kind} has no value")
                i += 1
                if tok() != ("p", ";"):
                    raise FsError(f"Liberty: attribute {name} : {val[1]} in {g.kind} is "
                                  f"followed by {tok()[1]!r}, not ';'")
                i += 1
                g.attrs[name] = val[1]
            elif tok() == ("p", "("):
                i += 1
                args = []
                while tok() != ("p", ")"):
                    if tok()[0] != "p":
                        args.append(tok()[1])
                    elif tok() != ("p", ","):
                        raise FsError(f"Liberty: {tok()[1]!r} in the arguments of {name} "
                                      f"in {g.kind}")
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    sg = Group(name, args)
                    body(sg)
                    expect("}")
                    g.groups.append(sg)
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    g.attrs[name] = args
                    g.complex.setdefault(name, []).append(args)
            else:
                raise FsError(f"Liberty: attribute {name} in {g.kind} without ':' or '('")

    root = Group("root", [])
    body(root)
    if i != len(toks):
        raise FsError("Liberty: a '}' closes no group")
    libs = root.sub("library")
    if len(libs) != 1:
        raise FsError(f"Liberty: {len(libs)} library groups (want 1)")
    return libs[0]


# ---------------------------------------------------------------- boolean functions
_BOOL = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


def _bool_tokens(expr: str):
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        if expr[pos].isspace():
            pos += 1
            continue
        m = _BOOL.match(expr, pos)
        if not m or m.end() == pos:
            raise FsError(f"Liberty function {expr!r}: cannot read near {expr[pos:]!r}")
        pos = m.end()
        out.append(m.group(m.lastindex))
    return out


def evaluate(expr: str, values: dict) -> int:
    """Value (0/1) of a Liberty boolean expression: ! and postfix ' for not, & * and
    juxtaposition for and, ^ xor, | + or (precedence not > and > xor > or)."""
    toks = _bool_tokens(expr)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def atom():
        nonlocal i
        t = peek()
        if t is None:
            raise FsError(f"Liberty function {expr!r} ends early")
        i += 1
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = orr()
            if peek() != ")":
                raise FsError(f"Liberty function {expr!r}: missing ')'")
            i += 1
        elif t in ("0", "1"):
            v = int(t)
        elif re.match(r"[A-Za-z_]", t):
            if t not in values:
                raise FsError(f"Liberty function {expr!r} names {t}, not an input pin")
            v = int(values[t])
        else:
            raise FsError(f"Liberty function {expr!r}: unexpected {t!r}")
        while peek() == "'":
            i += 1
            v = 1 - v
        return v

    def andd():
        nonlocal i
        v = atom()
        while True:
            t = peek()
            if t in ("&", "*"):
                i += 1
                v &= atom()
            elif t is not None and (t in ("!", "(", "0", "1") or re.match(r"[A-Za-z_]", t)):
                v &= atom()            # juxtaposition
            else:
                return v

    def xor():
        nonlocal i
        v = andd()
        while peek() == "^":
            i += 1
            v ^= andd()
        return v

    def orr():
        nonlocal i
        v = xor()
        while peek() in ("|", "+"):
            i += 1
            v |= xor()
        return v

    v = orr()
    if i != len(toks):
        raise FsError(f"Liberty function {expr!r}: unexpected {toks[i]!r}")
    return v


# ---------------------------------------------------------------- cells of a Liberty
@dataclass
class Arc:
    pin: str              # output pin
    related: str
    sense: str
    when: str | None
    tables: dict          # name -> (index_1, index_2, values)


@dataclass
class LibCell:
    name: str
    inputs: list
    functions: dict       # output pin -> function
    arcs: list
    caps: dict = field(default_factory=dict)      # input pin -> capacitance (pF)
    leakage: float | None = None                  # cell_leakage_power (nW)
    leak_when: dict = field(default_factory=dict)  # when -> leakage_power value (nW)
    pg: dict = field(default_factory=dict)         # pg_pin -> its attributes
    attrs: dict = field(default_factory=dict)      # the cell's own attributes
    pins: list = field(default_factory=list)       # every signal pin (input or output)


def _floats(s, what: str) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    if not isinstance(s, str):
        raise FsError(f"Liberty: {what} is not a list of numbers: {s!r}")
    return [_num(x, what) for x in re.split(r"[,\s]+", s.strip()) if x]


def _num(x, what: str) -> float:
    try:
        return float(x)
    except (TypeError, ValueError):
        raise FsError(f"Liberty: {what}: {x!r} is not a number") from None


def _attr(g: Group, name: str, where: str):
    if name not in g.attrs:
        raise FsError(f"Liberty: {where} has no {name}")
    return g.attrs[name]


def templates(lib: Group) -> dict[str, tuple[list[float], list[float]]]:
    """{template name: (index_1, index_2)} of the library's lu_table_template and
    power_lut_template groups."""
    tmpl = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.sub(kind):
            w = f"{kind} {g.args}"
            tmpl[g.args[0]] = (_floats(_attr(g, "index_1", w), w),
                               _floats(_attr(g, "index_2", w), w))
    return tmpl


def table(tg: Group, tmpl: dict, wt: str) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of table group `tg` (its template's axes); wt names it in
    the error a missing template or values not of the template's size raise."""
    if not tg.args or tg.args[0] not in tmpl:
        raise FsError(f"Liberty: {wt}: no template {tg.args}")
    i1, i2 = tmpl[tg.args[0]]
    vals = [_floats(r, wt) for r in _attr(tg, "values", wt)]
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise FsError(f"Liberty: {wt}: values are not {len(i1)} x {len(i2)}")
    return i1, i2, vals


def cells(text: str) -> dict[str, LibCell]:
    lib = parse(text)
    tmpl = templates(lib)
    out = {}
    for c in lib.sub("cell"):
        name = c.args[0]
        ins, funcs, arcs, caps = [], {}, [], {}
        for p in c.sub("pin"):
            d = p.attrs.get("direction")
            w = f"{name} pin {p.args[0]}"
            if d == "input":
                ins.append(p.args[0])
                if "capacitance" in p.attrs:
                    caps[p.args[0]] = _num(p.attrs["capacitance"], f"{w} capacitance")
            elif d == "output":
                if "function" in p.attrs:
                    funcs[p.args[0]] = p.attrs["function"]
                for t in p.sub("timing"):
                    tabs = {tg.kind: table(tg, tmpl, f"{w} timing {t.attrs.get('related_pin')} "
                                                     f"{tg.kind}")
                            for tg in t.groups}
                    arcs.append(Arc(p.args[0], t.attrs.get("related_pin"),
                                    t.attrs.get("timing_sense"), t.attrs.get("when"), tabs))
            else:
                raise FsError(f"Liberty: {name} pin {p.args[0]} has direction {d!r}")
        # a leakage_power without `when` is the cell's one state (a cell with no input): ""
        lw = {g.attrs.get("when", ""): _num(_attr(g, "value", f"{name} leakage_power"),
                                            f"{name} leakage_power")
              for g in c.sub("leakage_power")}
        lk = c.attrs.get("cell_leakage_power")
        pg = {g.args[0]: dict(g.attrs) for g in c.sub("pg_pin")}
        out[name] = LibCell(name, ins, funcs, arcs, caps,
                            None if lk is None else _num(lk, f"{name} cell_leakage_power"),
                            lw, pg, dict(c.attrs), [p.args[0] for p in c.sub("pin")])
    return out


# ---------------------------------------------------------------- functions vs Verilog
def verilog_truth(cell: str, inputs: list[str], outputs: list[str],
                  verilog: Path | None = None) -> dict[tuple, dict]:
    """{input bits: {output: '0'/'1'/'x'/'z'}} of the cell's Verilog model over every
    combination of `inputs` (each pin driven on its own), from Icarus."""
    v = Path(verilog or VERILOG / f"{cell}.v")
    n = len(inputs)
    conns = [f".{p}(i[{k}])" for k, p in enumerate(inputs)] + \
            [f".{o}(o[{k}])" for k, o in enumerate(outputs)]
    fmt = " ".join("%b" for _ in outputs)
    outs = ", ".join(f"o[{k}]" for k in range(len(outputs)))
    tb = (f"`timescale 1ns/1ps\nmodule fs_fn_tb;\n"
          f"  reg [{max(n - 1, 0)}:0] i;\n  wire [{max(len(outputs) - 1, 0)}:0] o;\n"
          f"  integer k;\n"
          f"  {cell} dut ({', '.join(conns)});\n"
          f"  initial begin\n    for (k = 0; k < {2 ** n}; k = k + 1) begin\n"
          f"      i = k; #1 $display(\"@@ %b {fmt}\", i, {outs});\n    end\n"
          f"    $finish;\n  end\nendmodule\n")
    from .sim import icarus
    return truth_rows(icarus(tb, v, cell), n, outputs, v)


def truth_rows(out: str, n: int, outputs: list[str], where) -> dict[tuple, dict]:
    """The rows ("@@ <n input bits> <one value per output>") of verilog_truth's testbench
    output: every input combination once, each row with exactly n input bits (0/1) and one
    value (0, 1, x or z) per output; anything else is an error, never a row read short."""
    res = {}
    for ln in out.splitlines():
        if not ln.startswith("@@ "):
            continue
        t = ln.split()[1:]
        if (len(t) != 1 + len(outputs) or not re.fullmatch(f"[01]{{{max(n, 1)}}}", t[0] if t else "")
                or any(x not in ("0", "1", "x", "z") for x in t[1:])):
            raise FsError(f"Icarus row '{ln.strip()}' is not {max(n, 1)} input bits and "
                          f"{len(outputs)} output value(s) ({where})")
        bits = tuple(int(b) for b in reversed(t[0] if n else ""))     # i[0] is inputs[0]
        if bits in res:
            raise FsError(f"Icarus gave input {t[0]} twice ({where})")
        res[bits] = dict(zip(outputs, t[1:]))
    if len(res) != 2 ** n:
        raise FsError(f"Icarus gave {len(res)} rows for {2 ** n} input combinations ({where})")
    return res


def function_errors(text: str, verilog_dir: Path | None = None) -> list[str]:
    """Every output function of every cell against the cell's Verilog model, over all
    combinations of the cell's input pins. An output pin without a function, or a
    Verilog output that is x/z, is an error too."""
    errs = []
    for name, c in cells(text).items():
        outs = sorted(c.functions)
        missing = [p for p in _output_pins(text, name) if p not in c.functions]
        errs += [f"{name}: output {p} has no function" for p in missing]
        if not outs:
            continue
        vd = Path(verilog_dir) if verilog_dir else VERILOG
        truth = verilog_truth(name, c.inputs, outs, vd / f"{name}.v")
        for bits, got in sorted(truth.items()):
            vals = dict(zip(c.inputs, bits))
            for o in outs:
                want = evaluate(c.functions[o], vals)
                if got[o] != str(want):
                    at = " ".join(f"{p}={b}" for p, b in vals.items())
                    errs.append(f"{name}: {o} function \"{c.functions[o]}\" = {want} but "
                                f"{vd.name}/{name}.v gives {got[o]} at {at}")
                    break
    return errs


def _output_pins(text: str, cell: str) -> list[str]:
    lib = parse(text)
    for c in lib.sub("cell"):
        if c.args[0] == cell:
            return [p.args[0] for p in c.sub("pin") if p.attrs.get("direction") == "output"]
    return []


# ---------------------------------------------------------------- timing sense
def pairs(inputs: list[str]) -> dict[str, str]:
    """{leg: true pin of its pair}: P_N belongs to P when both are inputs."""
    return {p: (p[:-2] if p.endswith("_N") and p[:-2] in inputs else p) for p in inputs}


def legal(inputs: list[str]):
    """Input assignments with every DSL pair complementary (P_N = !P)."""
    pr = pairs(inputs)
    free = sorted(set(pr.values()))
    for bits in itertools.product((0, 1), repeat=len(free)):
        v = dict(zip(free, bits))
        yield {p: (v[pr[p]] if pr[p] == p else 1 - v[pr[p]]) for p in inputs}


def derive_sense(c: LibCell, out: str, related: str, when: str | None) -> str:
    """positive_unate / negative_unate / non_unate of `out` on `related` under `when`,
    over legal assignments; 'none' when the output never changes with it."""
    if out not in c.functions:
        raise FsError(f"{c.name}: {out} has no function")
    if related not in c.inputs:
        raise FsError(f"{c.name}: related pin {related} is not an input")
    pr = pairs(c.inputs)
    up = down = False
    for v in legal(c.inputs):
        if v[related] != 0:
            continue
        if when and not evaluate(when, v):
            continue
        w = dict(v)
        for p in c.inputs:                       # toggle the related pin's whole pair
            if pr[p] == pr[related]:
                w[p] = 1 - v[p]
        if when and not evaluate(when, w):
            continue
        f0, f1 = evaluate(c.functions[out], v), evaluate(c.functions[out], w)
        up |= f1 > f0
        down |= f1 < f0
    if up and down:
        return "non_unate"
    if up:
        return "positive_unate"
    if down:
        return "negative_unate"
    return "none"


def sense_errors(text: str) -> list[str]:
    errs = []
    for name, c in cells(text).items():
        for a in c.arcs:
            want = derive_sense(c, a.pin, a.related, a.when)
            if want != a.sense:
                w = f" when {a.when}" if a.when else ""
                errs.append(f"{name}: {a.related} -> {a.pin}{w}: timing_sense {a.sense}, "
                            f"the function \"{c.functions.get(a.pin)}\" gives {want}")
    return errs


# ---------------------------------------------------------------- spot re-simulation
def bilinear(i1, i2, vals, x, y) -> float:
    from .liberty import bilinear as b
    return b(i1, i2, vals, x, y)


def _leg(pin: str, inputs_or_outputs: list[str]) -> tuple[str, int]:
    if pin.endswith("_N") and pin[:-2] in inputs_or_outputs:
        return pin[:-2], -1
    return pin, +1


def spot_errors(text: str, spot: dict, x: float, y_dsl: float, y_cmos: float,
                tol: float = ACCURACY, hist: str | None = None) -> tuple[list[str], list[dict]]:
    """Every timing group of the Liberty against the re-simulated arcs of `spot` (one
    corner's char.run result at slew x and load y). Returns (errors, rows): one row per
    compared value, with the relative deviation. hist ('dc' or 'edge'): compare the
    delays and transitions of that history alone (char.EDGES) instead of the worst of
    both; caps and leakage are then not compared. A value of either side without its
    match on the other (a cell, arc, input leg or leakage state not re-simulated, or
    re-simulated and missing from the Liberty) is an error."""
    errs, rows = [], []
    libc = cells(text)
    seen = set()
    # DSL outputs' index_2 is the total capacitance STA computes: the spot's one receiving
    # load stage (dsl_term, at the pin capacitance this Liberty states) plus its wire
    term = libc.get("dsl_term")
    if term is None or not all(term.caps.get(p) for p in ("A", "A_N")):
        errs.append("dsl_term: no pin capacitance of A and A_N in the Liberty")
        rx = 0.0
    else:
        rx = (term.caps["A"] + term.caps["A_N"]) / 2
    for name, c in libc.items():
        sd = spot["cells"].get(name)
        if sd is None:
            errs.append(f"{name}: not re-simulated")
            continue
        outs = sorted(c.functions)
        for a in c.arcs:
            pin, ps = _leg(a.related, c.inputs)
            out, po = _leg(a.pin, outs)
            sense = derive_sense(c, a.pin, a.related, a.when)
            if sense not in ("positive_unate", "negative_unate"):
                errs.append(f"{name}: {a.related} -> {a.pin}: sense {sense}, no spot rule")
                continue
            cand = [s for s in sd["arcs"] if s["pin"] == pin and s["out"] == out
                    and (not a.when or evaluate(a.when, _side_values(s["side"], c.inputs)))
                    and (a.when or not s["side"])]
            if len(cand) != 1:
                errs.append(f"{name}: {a.related} -> {a.pin} when {a.when}: "
                            f"{len(cand)} re-simulated arcs match (want 1)")
                continue
            s = cand[0]
            seen.add((name, id(s)))
            sg = 1 if sense == "positive_unate" else -1
            e_rise = "r" if sg * ps > 0 else "f"
            e_fall = "f" if e_rise == "r" else "r"
            ly = rx + y_dsl if s["out_kind"] == "dsl" else y_cmos
            for tab, key in (("cell_rise", f"delay_{e_rise}"), ("cell_fall", f"delay_{e_fall}"),
                             ("rise_transition", f"slew_{e_rise}"),
                             ("fall_transition", f"slew_{e_fall}")):
                if tab not in a.tables:
                    errs.append(f"{name}: {a.related} -> {a.pin}: no {tab}")
                    continue
                got = bilinear(*a.tables[tab], x, ly)
                sim = s["hist"][key][hist][0][0] if hist else s[key][0][0]
                dev = (got - sim) / abs(sim) if sim else float("inf")
                rows.append({"cell": name, "arc": f"{a.related}->{a.pin}", "when": a.when,
                             "table": tab, "lib": got, "sim": sim, "dev": dev})
                if abs(got - sim) > tol * abs(sim):
                    w = f" when {a.when}" if a.when else ""
                    errs.append(f"{name} {a.related}->{a.pin}{w} {tab}: table {got:.4f} ns, "
                                f"re-simulated {sim:.4f} ns ({dev:+.1%}) at slew {x} ns, "
                                f"load {ly} pF")
    for name, c in libc.items():              # input caps and leakage of every cell
        sd = spot["cells"].get(name)
        if sd is None or hist:
            continue
        # every value of either side: one the spot lacks is an error, never skipped
        legs = list(sd["cap"]) + [p for p in c.inputs + list(c.caps) if p not in sd["cap"]]
        pairs_ = [(f"{name} {leg} capacitance", c.caps.get(leg),
                   _mean(sd["cap"][leg].values()) if leg in sd["cap"] else None)
                  for leg in dict.fromkeys(legs)]
        from .liberty import leakage_nW
        lk = leakage_nW(name, spot)         # the re-simulated static power, same rule
        pairs_ += [(f"{name} leakage_power when {w}", c.leak_when.get(w), lk.get(w))
                   for w in list(lk) + [w for w in c.leak_when if w not in lk]]
        pairs_.append((f"{name} cell_leakage_power", c.leakage,
                       _mean(lk.values()) if lk else None))
        for what, got, sim in pairs_:
            if got is None:
                errs.append(f"{what}: missing from the Liberty")
                continue
            if sim is None:
                errs.append(f"{what}: not re-simulated")
                continue
            dev = (got - sim) / abs(sim) if sim else float("inf")
            rows.append({"cell": name, "arc": what, "when": None, "table": "static",
                         "lib": got, "sim": sim, "dev": dev})
            if abs(got - sim) > tol * abs(sim):
                errs.append(f"{what}: Liberty {got:.6g}, re-simulated {sim:.6g} ({dev:+.1%})")
    for name, sd in spot["cells"].items():
        if name not in libc:
            errs.append(f"{name}: re-simulated but not in the Liberty")
            continue
        for s in sd["arcs"]:
            if (name, id(s)) not in seen:
                errs.append(f"{name}: re-simulated arc {s['pin']}->{s['out']} {s['side']} "
                            f"has no timing group in the Liberty")
    return errs, rows


def _mean(vals) -> float:
    vals = list(vals)
    return sum(vals) / len(vals)


def _side_values(side: dict, inputs: list[str]) -> dict:
    """A char arc's side inputs as pin values, complement legs included; the toggled
    pin itself is not constrained (a `when` never names it)."""
    v = {}
    for p in inputs:
        base, pol = _leg(p, inputs)
        if base in side:
            v[p] = side[base] if pol > 0 else 1 - side[base]
        else:
            v[p] = 0
    return v


# ---------------------------------------------------------------- every leg timed
def leg_errors(text: str) -> list[str]:
    """Every input leg that can start a transition (each input pin the output functions
    depend on: A and A_N of a DSL pair alike) must have timing groups to every output
    pin, covering each legal state of the other inputs in which toggling that pair
    toggles the output (the groups' `when`)."""
    errs = []
    for name, c in cells(text).items():
        for out in sorted(c.functions):
            for leg in c.inputs:
                groups = [a for a in c.arcs if a.pin == out and a.related == leg]
                if derive_sense(c, out, leg, None) == "none":
                    continue
                # the states in which this leg's pair can start an output transition
                # (elsewhere another input holds the output: iso's SLEEP, an AND's 0)
                base = pairs(c.inputs)[leg]
                need = []
                for v in legal(c.inputs):
                    w = {p: (1 - b if pairs(c.inputs)[p] == base else b) for p, b in v.items()}
                    if evaluate(c.functions[out], v) != evaluate(c.functions[out], w):
                        need.append(v)
                if not need:
                    continue
                if not groups:
                    errs.append(f"{name}: no timing group from {leg} to {out}")
                    continue
                for v in need:
                    if not any(not a.when or evaluate(a.when, v) for a in groups):
                        at = " ".join(f"{p}={b}" for p, b in v.items())
                        errs.append(f"{name}: {leg} -> {out} not timed at {at}")
                        break
    return errs


# ---------------------------------------------------------------- bias cells
def bias_errors(text: str, specs: dict | None = None) -> list[str]:
    """Bias cells as their description says (describe: spec["bias"], the bias pins a
    cell of registry.SUPPORT_MODULES makes): each made pin is a pg_pin of pg_type
    internal_power with direction output, the cell has no signal pin and no timing arc,
    is dont_use and dont_touch, and states a leakage (its static power). No other cell
    sources a pg_pin, and every cell the description knows is in the Liberty."""
    if specs is None:
        from .char import CELLS as specs
    errs = []
    libc = cells(text)
    for name in specs:
        if name not in libc:
            errs.append(f"{name}: no cell in the Liberty")
    for name, c in libc.items():
        if name not in specs:
            errs.append(f"{name}: in the Liberty but not described")
            continue
        made = list(specs[name].get("bias", []))
        out_pg = sorted(p for p, a in c.pg.items() if a.get("direction") == "output")
        if out_pg != sorted(made):
            errs.append(f"{name}: pg_pins with direction output {out_pg}, the description "
                        f"makes {sorted(made)}")
        if not made:
            continue
        for p in made:
            if c.pg.get(p, {}).get("pg_type") != "internal_power":
                errs.append(f"{name}: {p} is not a pg_pin of pg_type internal_power")
        if c.pins or c.arcs:
            errs.append(f"{name}: a bias cell with signal pins {c.pins} "
                        f"or {len(c.arcs)} timing arc(s)")
        for a in ("dont_use", "dont_touch"):
            if c.attrs.get(a) != "true":
                errs.append(f"{name}: bias cell without {a} : true")
        if c.leakage is None or c.leakage <= 0 or not c.leak_when:
            errs.append(f"{name}: bias cell without its static power as leakage")
    return errs


def made_errors(data: dict, tol: float = 0.001) -> list[str]:
    """The level each bias cell made in the characterization's static bench against the
    library's one VREF table (corners.vref at the data's corner) within `tol` V, and its
    static power = VDD * I(VPWR) (nothing flows out of the unloaded bias pin)."""
    from .. import corners as K
    from .char import CELLS
    errs = []
    for name, cd in data["cells"].items():
        made = CELLS[name]["bias"]
        if not made:
            continue
        l = cd["leak"]
        if len(l) != 1:
            errs.append(f"{name}: {len(l)} static states (a bias cell has one)")
            continue
        l = l[0]
        for p in made:
            v = l.get("v_made", {}).get(p)
            want = K.vref(data["corner"])
            if v is None or abs(v - want) > tol:
                errs.append(f"{name} {data['corner']}: makes {p} = {v} V, vref.yaml says {want} V")
        pw = l["i_vpwr_uA"] * data["vdd"] * 1e3
        if abs(l["i_vref_uA"]) > 1e-5 or abs(l["power_nW"] - pw) > 1e-3 * max(pw, 1e-9):
            errs.append(f"{name} {data['corner']}: static power {l['power_nW']} nW is not "
                        f"VDD * I(VPWR) = {pw:.4f} nW (I out of {made}: {l['i_vref_uA']} uA)")
    return errs
