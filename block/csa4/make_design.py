"""Writes block/csa4/design.yaml (and the generated netlist csa4.v) from the short
description below: `.venv/bin/python block/csa4/make_design.py` (tests/test_block_csa4.py
checks that the committed files are what this writes).

csa4 (issue 15): a 4-bit DSL carry-select adder, {CO, S} = A + B + CI, with a SLEEP pin.

  in      A, B, CI enter through ls_c2d (x2 on the pairs read by four or more cells:
          a[0], b[0], ci; x1 elsewhere)
  chain 0 carry in 0: bit 0 is p0 = a0 ^ b0 (dsl_xor2_x1), c0[0] = a0 & b0 (dsl_and2_x1);
          bits 1, 2 dsl_fa_x1; bit 3 dsl_xor3_x1 + dsl_maj3_x1 (its carry is G, the
          group generate)
  chain 1 carry in 1: bit 0 is ~p0 (p0's legs swapped), c1[0] = a0 | b0 (dsl_and2_x1
          on swapped legs: ~(~a0 & ~b0)); bits 1..3 dsl_fa_x1
  select  S[2:0] dsl_mux2_x1 on ci; S[3] dsl_ao22_x1 (ci & s1 | ~ci & s0: a mux on the
          buffered ci, dsl_buf_x1); CO = G | ci & P (dsl_ao21_x1) with the group
          propagate P = p0 & (p1 & p2 & p3) (dsl_xor2_x1, dsl_and3_x1, dsl_and2_x1):
          chain 1's own carry out is not needed
  out     iso_d2c_lo_x1 (S[0], S[2], CO: 0 asleep) and iso_d2c_hi_x1 (S[1], S[3]: 1
          asleep) under SLEEP
  VREF    vref_gen -> vref_in -> vref_sw (SLEEP) -> VREF, the island's bias
  term    every DSL pair no load stage reads (chain 1's carry out) gets a dsl_term
          (added here by rule, not by hand)
  side    a CVSL check of the low two sum bits, SC[1:0] (valid awake): the a[0], b[0]
          and ci pairs back to CMOS (ls_d2c_x1, _x2, _x4), kit inverters for the
          complements, cvsl_fa_x1 (SC[0] and the carry) and cvsl_xor3_x1 with A[1], B[1]
          (SC[1]); the gate-level testbench compares SC with the sum
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
INV = "sky130_fd_sc_hd__inv_1"


def loop(var, first, last, *insts):
    return {"for": [var, first, last], "instances": list(insts)}


def description() -> dict:
    """The adder as design.yaml's data (before termination is added)."""
    body = [
        # VREF made inside the block, switched off by SLEEP
        ["ugen", "vref_gen", {"VREF": "vref_in"}],
        ["usw", "vref_sw", {"SLEEP": "SLEEP", "VREF_IN": "vref_in", "VREF": "VREF"}],
        # CMOS -> DSL
        ["ula0", "ls_c2d_x2", {"A": "A[0]", "X": "a[0]"}],
        ["ulb0", "ls_c2d_x2", {"A": "B[0]", "X": "b[0]"}],
        ["ulci", "ls_c2d_x2", {"A": "CI", "X": "ci"}],
        loop("i", 1, 3,
             ["ula{i}", "ls_c2d_x1", {"A": "A[{i}]", "X": "a[{i}]"}],
             ["ulb{i}", "ls_c2d_x1", {"A": "B[{i}]", "X": "b[{i}]"}]),
        # bit 0 of both chains
        ["up0", "dsl_xor2_x1", {"A": "a[0]", "B": "b[0]", "X": "p[0]"}],
        ["ug0", "dsl_and2_x1", {"A": "a[0]", "B": "b[0]", "X": "c0[0]"}],
        ["uor0", "dsl_and2_x1", {"A": "a_n[0]", "A_N": "a[0]", "B": "b_n[0]", "B_N": "b[0]",
                                 "X": "c1_n[0]", "X_N": "c1[0]"}],
        # chain 0 (carry in 0): bits 1, 2 full adders, bit 3 xor3 + maj3 (G)
        loop("i", 1, 2,
             ["uf0_{i}", "dsl_fa_x1", {"A": "a[{i}]", "B": "b[{i}]", "CIN": "c0[{i-1}]",
                                       "SUM": "s0[{i}]", "COUT": "c0[{i}]"}]),
        ["ux0_3", "dsl_xor3_x1", {"A": "a[3]", "B": "b[3]", "C": "c0[2]", "X": "s0[3]"}],
        ["um0_3", "dsl_maj3_x1", {"A": "a[3]", "B": "b[3]", "C": "c0[2]", "X": "g"}],
        # chain 1 (carry in 1): bits 1..3 full adders
        loop("i", 1, 3,
             ["uf1_{i}", "dsl_fa_x1", {"A": "a[{i}]", "B": "b[{i}]", "CIN": "c1[{i-1}]",
                                       "SUM": "s1[{i}]", "COUT": "c1[{i}]"}]),
        # group propagate P = p0 & p1 & p2 & p3
        loop("i", 1, 3, ["up{i}", "dsl_xor2_x1", {"A": "a[{i}]", "B": "b[{i}]", "X": "p[{i}]"}]),
        ["up13", "dsl_and3_x1", {"A": "p[1]", "B": "p[2]", "C": "p[3]", "X": "p13"}],
        ["upg", "dsl_and2_x1", {"A": "p[0]", "B": "p13", "X": "pg"}],
        # selection by ci
        ["ubci", "dsl_buf_x1", {"A": "ci", "X": "cib"}],
        ["usel0", "dsl_mux2_x1", {"S": "ci", "A0": "p[0]", "A1": "p_n[0]", "A1_N": "p[0]",
                                  "X": "sel[0]"}],
        loop("i", 1, 2,
             ["usel{i}", "dsl_mux2_x1", {"S": "ci", "A0": "s0[{i}]", "A1": "s1[{i}]",
                                         "X": "sel[{i}]"}]),
        ["usel3", "dsl_ao22_x1", {"A1": "cib", "A2": "s1[3]", "B1": "cib_n", "B1_N": "cib",
                                  "B2": "s0[3]", "X": "sel[3]"}],
        ["uco", "dsl_ao21_x1", {"A1": "cib", "A2": "pg", "B1": "g", "X": "co"}],
        # DSL -> CMOS under SLEEP: S = 1010, CO = 0 asleep
        loop("i", 0, 1,
             ["uso{2*i}", "iso_d2c_lo_x1", {"A": "sel[{2*i}]", "SLEEP": "SLEEP", "X": "S[{2*i}]"}],
             ["uso{2*i+1}", "iso_d2c_hi_x1", {"A": "sel[{2*i+1}]", "SLEEP": "SLEEP",
                                              "X": "S[{2*i+1}]"}]),
        ["usoco", "iso_d2c_lo_x1", {"A": "co", "SLEEP": "SLEEP", "X": "CO"}],
        # CVSL side path: SC[1:0] = the low two sum bits, on full-swing pairs
        ["udca0", "ls_d2c_x1", {"A": "a[0]", "X": "a0c"}],
        ["udcb0", "ls_d2c_x2", {"A": "b[0]", "X": "b0c"}],
        ["udcci", "ls_d2c_x4", {"A": "ci", "X": "cic"}],
        ["uia0", INV, {"A": "a0c", "Y": "a0c_n"}],
        ["uib0", INV, {"A": "b0c", "Y": "b0c_n"}],
        ["uici", INV, {"A": "cic", "Y": "cic_n"}],
        ["uia1", INV, {"A": "A[1]", "Y": "a1c_n"}],
        ["uib1", INV, {"A": "B[1]", "Y": "b1c_n"}],
        ["ucfa", "cvsl_fa_x1", {"A": "a0c", "A_N": "a0c_n", "B": "b0c", "B_N": "b0c_n",
                                "CIN": "cic", "CIN_N": "cic_n", "SUM": "SC[0]", "SUM_N": "sc0_n",
                                "COUT": "cc0", "COUT_N": "cc0_n"}],
        ["ucx1", "cvsl_xor3_x1", {"A": "A[1]", "A_N": "a1c_n", "B": "B[1]", "B_N": "b1c_n",
                                  "C": "cc0", "C_N": "cc0_n", "X": "SC[1]", "X_N": "sc1_n"}],
    ]
    return {
        "top": "csa4",
        "description": "4-bit DSL carry-select adder: {CO, S} = A + B + CI; S = 1010, CO = 0 "
                       "asleep; SC = CVSL check of S[1:0]",
        "inputs": ["A[3:0]", "B[3:0]", "CI", "SLEEP"],
        "outputs": ["S[3:0]", "CO", "SC[1:0]"],
        # a die, not a utilization: vref_gen (74.98 um) sets the core's least width; the
        # issue-11 cells' areas are not known until they are placed (estimate: ~40 DSL
        # cells of ~25 sites plus vref_gen, ~3000 um^2, ~25 % of this core); revisit with
        # their LEFs
        "floorplan": {"die": [119.6, 119.68], "margin": [5.52, 5.44]},
        "sdc": "csa4.sdc",
        "testbench": "tests/cases/csa4_tb.v",
        "paths": [["A[0]", "CO"], ["A[0]", "S[3]"], ["CI", "CO"], ["CI", "S[3]"]],
        "activity": 0.5,
        "quiet": ["SLEEP"],
        # the carry ripple A[0] -> CO (B = 1111), then a sleep/wake cycle with A[0] = 1:
        # CO clamped to 0 asleep, and its delay after the wake edge
        "spice": {"period_ns": 4, "from": "A[0]", "to": "usoco/X", "toggle": "A[0]",
                  "sleep": {"pin": "SLEEP", "asleep": 0},
                  "hold": {"B[0]": 1, "B[1]": 1, "B[2]": 1, "B[3]": 1}},
        "instances": body,
    }


def dsl_loads(insts) -> tuple[dict, list]:
    """({true net of each DSL output pair: its complement}, [nets some load stage reads]):
    a load stage sits on every DSL input pair of a DSL cell (not on a CVSL cell's
    gates)."""
    from fractionswing.cells import registry
    pairs, read = {}, []
    for _, cell, conns in insts:
        if cell not in registry.described():
            continue
        mod = registry.get(cell)
        dsl = getattr(mod, "PAIRS", "dsl") == "dsl"
        for p, kind in mod.PINS.items():
            if p in conns and f"{p}_N" in mod.PINS and dsl:
                if kind == "output":
                    pairs[conns[p]] = conns[f"{p}_N"]
                elif kind == "input":
                    read += [conns[p], conns[f"{p}_N"]]
    return pairs, read


def unterminated(insts) -> list[tuple[str, str]]:
    """DSL output pairs (true, complement) that no load stage reads."""
    pairs, read = dsl_loads(insts)
    return [(t, c) for t, c in pairs.items() if t not in read and c not in read]


def terminate(d: dict) -> dict:
    """A dsl_term on every DSL output pair that no load stage reads (an open-drain pair
    has no levels without one)."""
    from fractionswing.flows import block
    add = [["uterm_" + t.replace("[", "").replace("]", ""), "dsl_term", {"A": t, "A_N": c}]
           for t, c in unterminated(block.instances(d))]
    return dict(d, instances=d["instances"] + add)


HEADER = """# csa4: the issue-15 demonstrator, a 4-bit DSL carry-select adder.
# GENERATED by block/csa4/make_design.py from its description (do not edit; run
# `.venv/bin/python block/csa4/make_design.py`); the netlist csa4.v is generated from
# this file as for every design. See make_design.py for the structure.
# csa4 cannot be routed until the issue-11 cells have a layout (registry.DESCRIBED_MODULES):
# `make block DESIGN=csa4` stops with a one-line error naming them and `make block`
# leaves csa4 out of its default set until then.
"""


def _q(x):
    return json.dumps(x) if isinstance(x, str) else str(x)


def _inst(it, ind):
    if isinstance(it, dict):
        o = [f"{ind}- for: [{', '.join(map(_q, it['for']))}]", f"{ind}  instances:"]
        for sub in it["instances"]:
            o += _inst(sub, ind + "    ")
        return o
    name, cell, conns = it
    return [f"{ind}- [{_q(name)}, {cell}, {{{', '.join(f'{p}: {_q(n)}' for p, n in conns.items())}}}]"]


def render(d: dict) -> str:
    o = [HEADER.rstrip()]
    for k in ("top", "description", "inputs", "outputs", "floorplan", "sdc", "testbench",
              "paths", "activity", "quiet", "spice"):
        o.append(f"{k}: {json.dumps(d[k])}")
    o.append("instances:")
    for it in d["instances"]:
        o += _inst(it, "  ")
    return "\n".join(o) + "\n"


def write(folder: Path = HERE) -> list[Path]:
    """design.yaml and csa4.v, each to a temp name then renamed."""
    from fractionswing.flows import block
    d = terminate(description())
    y = folder / "design.yaml"
    tmp = folder / ".design.yaml.tmp"
    tmp.write_text(render(d))
    os.replace(tmp, y)
    return [y, block.write_netlist("csa4") if folder == HERE else y]


if __name__ == "__main__":
    for f in write():
        print(f"make_design: wrote {f}")
    sys.exit(0)
