"""vref_gen: its resistor/capacitor templates, LVS of a damaged divider, the extracted
cell's VREF (cheap: tt, few points), mismatch, the window checks of `fractionswing vref
--pvt/--mc`, and the static-current law on the extracted load stage. Each check has a
damage test that makes it fail."""
from __future__ import annotations

import copy
import importlib.util
from pathlib import Path

import pytest

from fractionswing.cells import registry, vref_gen as VG
from fractionswing.design import bias, vref as V
from fractionswing.errors import FsError
from fractionswing.flows import build, lvs
from fractionswing.tech import passives as P

import design_bounds as B
from conftest import fault_copy, require

V_SRC = "src/fractionswing/design/vref.py"


def test_pack_equal_segments_sum_to_each_resistor():
    sz = registry.sizes()
    chain = [(n, l) for n, l, *_ in VG.chain(sz)]
    span, counts = P.plan_resistors(chain)
    segs = P.pack(chain, span, counts)
    for (name, length), n in zip(chain, counts):
        mine = [b - a for _, nm, a, b in segs if nm == name]
        assert len(mine) == n and len(set(mine)) == 1 and sum(mine) == length
    assert max(r for r, *_ in segs) < P.ROWS
    for _, _, a, b in segs:          # every segment with its heads inside the block
        assert a - P.HEAD >= 0 and b + P.HEAD <= span


def test_pack_damage_too_long_chain_does_not_fit():
    assert P.pack([("R", 10_000_000)], 20_000) is None
    with pytest.raises(FsError):
        P.draw_moscap(None, 0, 20_000, 4000)      # W beyond the kit's nfet bins


@pytest.fixture(scope="module")
def damaged_gds(tmp_path_factory):
    """vref_gen drawn with RB 5x shorter (the schematic keeps 60 um)."""
    sz = copy.deepcopy(registry.sizes())
    sz["vref_gen"] = {**sz["vref_gen"], "rb_l": 12}
    c = VG.draw(sz)
    c.finish()
    out = tmp_path_factory.mktemp("vg") / "vref_gen.gds"
    build.write_gds(c, out)
    return out


def test_lvs_matches():
    require("vref_gen")
    r = lvs.lvs("vref_gen")
    assert r.ok, r.final + " " + "; ".join(r.property_errors)


def test_lvs_damaged_divider_detected(damaged_gds):
    r = lvs.lvs("vref_gen", gds=damaged_gds)
    assert r.reason == "property", r.final
    assert any("l circuit1" in p for p in r.property_errors)


@pytest.fixture(scope="module")
def extracted_tt():
    require("vref_gen")
    return bias.gen_dc(("tt",), (25,), vdds=(1.8,), netlist=bias.resolve("extracted"), tag="test_vg_pex")


EXTRACTED_TOL = 0.002       # V: the extracted cell at tt, 25 C, 1.80 V against the table


def off_table(v) -> bool:
    """VREF v is not within EXTRACTED_TOL of the table's at tt_025C_1v80 (nan or
    missing: off)."""
    from fractionswing import corners as K
    return not (isinstance(v, float) and abs(v - K.vref("tt_025C_1v80")) < EXTRACTED_TOL)


def test_extracted_vref_matches_schematic_and_table(extracted_tt):
    v = extracted_tt[("tt", 25.0, 1.8)]
    assert not off_table(v), v


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_extracted_vref_check_at_its_tolerance(sign):
    """2.1 mV from the table is off, 1.9 mV is not, above and below; nan is off."""
    from fractionswing import corners as K
    t = K.vref("tt_025C_1v80")
    assert off_table(t + sign * 0.0021) and not off_table(t + sign * 0.0019)
    assert off_table(float("nan")) and off_table(None)


def test_extracted_damaged_divider_detected(damaged_gds, tmp_path):
    """The RB-shortened layout, extracted, no longer delivers the table's VREF."""
    from fractionswing import corners as K
    from fractionswing.flows import pex
    net = tmp_path / "vref_gen.spice"
    net.write_text(pex.magic_extract(damaged_gds, "vref_gen", "rc"))
    bad = bias.gen_dc(("tt",), (25,), vdds=(1.8,), netlist=net, tag="test_vg_pex_dmg")
    assert abs(bad[("tt", 25.0, 1.8)] - K.vref("tt_025C_1v80")) > 0.05


def test_mismatch_is_drawn_and_reproducible():
    require("vref_gen")
    got = bias.gen_mc("tt_025C_1v80", [1, 2, 3, 1], netlist=bias.resolve("extracted"), tag="test_vg_mc",
                      chunk=4)
    assert len(set(round(v, 6) for v in got.values())) == 3      # three draws differ
    st = V.mc_stats(got)
    assert B.sigma_ok(st["sigma"]), st


WIN = {"dsl_buf_x1": {("tt", 25.0, 1.8): (1.30, 1.75, False, True)},
       "ls_d2c_x1": {("tt", 25.0, 1.8): (1.45, 1.70, False, False)}}


def test_window_check_passes_inside():
    rows = V.check_pvt({("tt", 25.0, 1.8): 1.60}, WIN)
    assert all(r["margin"] > 0 for r in rows)
    assert rows[0]["cell"] == "ls_d2c_x1" and abs(rows[0]["margin"] - 0.10) < 1e-9


def test_window_check_damage_vref_out_of_window():
    rows = V.check_pvt({("tt", 25.0, 1.8): 1.40}, WIN)
    assert rows[0]["margin"] < 0 and rows[0]["cell"] == "ls_d2c_x1"
    mc = V.check_mc("tt_025C_1v80", {1: 1.60, 2: 1.44, 3: 1.62}, WIN)
    assert sum(r["outside"] for r in mc) == 1
    assert V.margin(1.6, None) < 0          # no window at all fails too


def test_law_on_extracted_load_stage():
    require("dsl_term")
    res = V.law_extracted(("tt",), [1.3, 1.4, 1.5, 1.6], tag="test_law")
    f = res["tt"]["fit"]
    assert f and B.r2_ok(f["r2"]) and B.k_ok(f["k"]), f
    assert all(r["functional"] for r in res["tt"]["rows"])


def _module_copy(path: Path, name: str):
    """A patched copy of a fractionswing.design module, loaded beside the real one."""
    spec = importlib.util.spec_from_file_location(f"fractionswing.design.{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_law_damage_stage_without_cascode_bias_has_no_fit(tmp_path):
    """Fault vref_law_term_unbiased on a copy of design/vref.py: the law bench ties the
    extracted dsl_term's VREF pin to VGND (the cascodes never turn on)."""
    require("dsl_term")
    root = fault_copy("vref_law_term_unbiased", [V_SRC], tmp_path)
    fv = _module_copy(root / V_SRC, "vref_fault")
    assert fv.LAW_BENCH != V.LAW_BENCH
    res = fv.law_extracted(("tt",), [1.3, 1.4, 1.5, 1.6], tag="test_law_dmg")
    assert res["tt"]["fit"] is None
    rows = res["tt"]["rows"]
    # no current drawn and the pair not split at any VREF
    assert len(rows) == 4 and not any(r["functional"] for r in rows), fv.law_rows_text("tt", res["tt"])
    assert all(r["istat"] < 0.1e-6 for r in rows), fv.law_rows_text("tt", res["tt"])


def test_window_upper_edge_only_when_measured():
    """An upper edge at the end of the sweep is no limit; a measured one is."""
    assert V.margin(1.78, WIN["dsl_buf_x1"][("tt", 25.0, 1.8)]) > 0
    assert V.margin(1.78, WIN["ls_d2c_x1"][("tt", 25.0, 1.8)]) < 0
