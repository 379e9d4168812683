"""The verdicts of tests/design_bounds.py (the bounds the design tests put on simulated
figures) at their bounds, on numbers the test writes (no ngspice): just past each bound
fails, just inside passes, on each side; the family levels against the committed
swing.yaml with one leg of one cell past an edge while the rest pass; a figure that is
missing or not a number fails; edges given out of order fail."""
from __future__ import annotations

import copy

import pytest
import yaml

import design_bounds as B
from fractionswing.design import swing as S

NAN = float("nan")
GARBLED = (NAN, float("inf"), None, "0.95", True)


def judged(ok, cases):
    """{value: verdict} of `ok` over `cases`."""
    return {x: ok(x) for x in cases}


def test_r2_above_0_9_at_most_1():
    assert (B.R2_MIN, B.K_MIN) == (0.9, 0.0)
    assert judged(B.r2_ok, (0.899, 0.9, 0.901, 1.0, 1.001)) == \
        {0.899: False, 0.9: False, 0.901: True, 1.0: True, 1.001: False}
    assert not any(B.r2_ok(x) for x in GARBLED)


def test_k_positive():
    assert judged(B.k_ok, (-1e-9, 0, 1e-9, 1)) == {-1e-9: False, 0: False, 1e-9: True, 1: True}
    assert not any(B.k_ok(x) for x in GARBLED)


def test_vt_sum_within_one_volt():
    assert B.VT_SUM_MAX == 1.0
    assert judged(B.vt_sum_ok, (-1.01, -1.0, -0.99, 0.99, 1.0, 1.01)) == \
        {-1.01: False, -1.0: False, -0.99: True, 0.99: True, 1.0: False, 1.01: False}
    assert not any(B.vt_sum_ok(x) for x in GARBLED)


def test_stage_delay_10_to_500_ps():
    assert (B.DELAY_MIN, B.DELAY_MAX) == (10e-12, 500e-12)
    assert judged(B.delay_ok, (9.5e-12, 10e-12, 10.5e-12, 495e-12, 500e-12, 505e-12)) == \
        {9.5e-12: False, 10e-12: False, 10.5e-12: True, 495e-12: True, 500e-12: False, 505e-12: False}
    assert not any(B.delay_ok(x) for x in GARBLED)


def test_mc_sigma_0_to_50_mv():
    assert (B.SIGMA_MIN, B.SIGMA_MAX) == (0.0, 0.05)
    assert judged(B.sigma_ok, (-0.0005, 0.0, 0.0005, 0.0495, 0.05, 0.0505)) == \
        {-0.0005: False, 0.0: False, 0.0005: True, 0.0495: True, 0.05: False, 0.0505: False}
    assert not any(B.sigma_ok(x) for x in GARBLED)


def test_operating_vref_strictly_inside_the_window():
    """Window 1.30..1.70 V: at either edge or 0.5 mV past it is not inside, 0.5 mV inside
    is; the edges out of order, no window, or an edge or VREF not a number: not inside."""
    w = (1.30, 1.70)
    assert judged(lambda v: B.inside_window(v, w), (1.2995, 1.30, 1.3005, 1.6995, 1.70, 1.7005)) == \
        {1.2995: False, 1.30: False, 1.3005: True, 1.6995: True, 1.70: False, 1.7005: False}
    assert not B.inside_window(1.5, (1.70, 1.30))          # lower and upper edge swapped
    assert not B.inside_window(1.5, (1.5, 1.5))
    assert not B.inside_window(1.5, None) and not B.inside_window(1.5, (1.3,))
    for x in GARBLED:
        assert not B.inside_window(x, w), x
        assert not B.inside_window(1.5, (x, 1.7)) and not B.inside_window(1.5, (1.3, x)), x


# ---- the family levels against the committed swing.yaml ------------------------------

def family_committed() -> dict:
    """The committed bands of the family cells (the cells swing.levels measures)."""
    cells = yaml.safe_load(S.YAML.read_text())["cells"]
    return {c: cells[c] for c in S.CELLS}


def legs(bands: dict) -> list[tuple[str, str, str]]:
    return [(c, rl, leg) for c, roles in bands.items() for rl, lg in roles.items() for leg in lg]


EDGES = [("low", 0), ("low", 1), ("high", 0), ("high", 1)]


@pytest.mark.parametrize("kind,edge", EDGES, ids=[f"{k}-{'bottom' if e == 0 else 'top'}" for k, e in EDGES])
def test_family_levels_at_the_committed_edges(kind, edge):
    """Levels equal to the committed bands pass. For every leg of every family cell in
    turn, that leg's band 1.5 mV past the committed edge (outward) is the one named,
    the other legs unchanged; 0.5 mV inside the edge and 0.5 mV past it (inside the
    1 mV slack) pass."""
    assert B.SWING_SLACK == 1e-3
    committed = family_committed()
    assert B.outside_committed(copy.deepcopy(committed), committed) == []
    out = 1 if edge else -1                      # outward from the committed band
    all_legs = legs(committed)
    assert len(all_legs) >= 10, all_legs
    for cell, rl, leg in all_legs:
        stated = committed[cell][rl][leg][kind]
        for step, named in ((0.0015, True), (0.0005, False), (-0.0005, False)):
            lv = copy.deepcopy(committed)
            band = list(stated)
            band[edge] = round(stated[edge] + out * step, 6)
            lv[cell][rl][leg][kind] = band
            got = B.outside_committed(lv, committed)
            assert got == ([(cell, rl, leg, kind, band, stated)] if named else []), (cell, rl, leg, step, got)


def test_family_levels_missing_or_garbled_fail():
    """No levels, a leg the committed table lacks, a level that is not a number, a band
    that is not a pair, or a band whose least and greatest changed places: named."""
    committed = family_committed()
    assert B.outside_committed({}, committed) == [(None,) * 6]
    cell, rl, leg = legs(committed)[0]
    lo, hi = committed[cell][rl][leg]["high"]

    def with_high(band):
        lv = copy.deepcopy(committed)
        lv[cell][rl][leg]["high"] = band
        return B.outside_committed(lv, committed)
    for band in ([lo, NAN], [NAN, hi], [lo], None, [hi, lo], [lo + 0.0005, "0.8"]):
        assert [g[:4] for g in with_high(band)] == [(cell, rl, leg, "high")], band
    assert with_high([lo + 0.0005, hi - 0.0005]) == []
    lacks = copy.deepcopy(committed)
    del lacks[cell][rl][leg]
    got = B.outside_committed(copy.deepcopy(committed), lacks)
    assert [g[:4] for g in got] == [(cell, rl, leg, "low"), (cell, rl, leg, "high")], got
    garbled = copy.deepcopy(committed)
    garbled[cell][rl][leg]["low"] = [NAN, 0.05]
    assert [g[:4] for g in B.outside_committed(copy.deepcopy(committed), garbled)] == [(cell, rl, leg, "low")]
