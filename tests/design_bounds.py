"""Verdicts the design tests pass on simulated figures (ngspice at schematic level and on
the extracted cells): each bound stated once here, each verdict a pure function of the
numbers, so that tests/test_design_bounds.py can put it just past and just inside every
bound on numbers it writes. A figure that is missing or not a number fails every verdict."""
from __future__ import annotations

import math

R2_MIN = 0.9                        # static-current law fit: R^2 above this (and at most 1)
K_MIN = 0.0                         # the law's k above this
VT_SUM_MAX = 1.0                    # V: fitted Vtn + Vtp strictly within -1..1 V
DELAY_MIN, DELAY_MAX = 10e-12, 500e-12      # s: buffer stage delay strictly between
SIGMA_MIN, SIGMA_MAX = 0.0, 0.05    # V: Monte Carlo sigma of VREF strictly between
SWING_SLACK = 1e-3                  # V: a measured band may pass a committed edge by this


def number(x) -> bool:
    """A figure that was measured: an int or float that is finite (not a bool)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def r2_ok(r2) -> bool:
    return number(r2) and R2_MIN < r2 <= 1


def k_ok(k) -> bool:
    return number(k) and k > K_MIN


def vt_sum_ok(v) -> bool:
    return number(v) and -VT_SUM_MAX < v < VT_SUM_MAX


def delay_ok(d) -> bool:
    return number(d) and DELAY_MIN < d < DELAY_MAX


def sigma_ok(s) -> bool:
    return number(s) and SIGMA_MIN < s < SIGMA_MAX


def inside_window(v, w) -> bool:
    """VREF v strictly inside the functional window w = (lower edge, upper edge); no
    window, an edge that is not a number or edges out of order: not inside."""
    return (w is not None and len(w) == 2 and all(map(number, (v, *w)))
            and w[0] < v < w[1])


def _band(b) -> bool:
    return isinstance(b, (list, tuple)) and len(b) == 2 and all(map(number, b)) and b[0] <= b[1]


def outside_committed(lv: dict, committed: dict) -> list[tuple]:
    """(cell, role, leg, kind, measured [min, max], committed [lo, hi]) of every measured
    band (swing.levels) whose least level is below the committed band's bottom, or
    greatest above its top, by more than SWING_SLACK; a band the committed table lacks, or
    one that is not an ordered pair of numbers, is named too; no levels at all: one
    row of Nones."""
    if not lv:
        return [(None,) * 6]
    out = []
    for cell, roles in lv.items():
        for rl, legs in roles.items():
            for leg, d in legs.items():
                for k in ("low", "high"):
                    mine = d.get(k)
                    stated = committed.get(cell, {}).get(rl, {}).get(leg, {}).get(k)
                    if not (_band(mine) and _band(stated)
                            and stated[0] - SWING_SLACK <= mine[0] and mine[1] <= stated[1] + SWING_SLACK):
                        out.append((cell, rl, leg, k, mine, stated))
    return out
