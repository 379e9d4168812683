"""Issue 11's cells: each module's transistor netlist implements its FUNCTION (a
switch-level check, cheap enough for every cell), its hand-drawn schematic netlists to
the same devices, and the damage the issue names is caught."""
import itertools

import pytest

from fractionswing.cells import describe, registry

CELLS11 = ["dsl_and2_x1", "dsl_mux2_x1", "dsl_xor3_x1", "dsl_maj3_x1", "dsl_fa_x1",
           "dsl_ao21_x1", "dsl_and3_x1", "dsl_ao22_x1", "cvsl_xor3_x1", "cvsl_fa_x1"]


def pulled_low(devices, on):
    """Nets joined to VGND through NMOS whose gate net is in `on` (switch level)."""
    low, grow = {"VGND"}, True
    while grow:
        grow = False
        for kind, d, g, s, _ in devices.values():
            if kind == "n" and g in on and (d in low) != (s in low):
                low |= {d, s}
                grow = True
    return low


def gates_high(mod, state):
    """Gate nets that are high for an input state: a DSL load stage's q (q_n) follows
    its pin's true (complement) leg; a CVSL tree is gated by the pins themselves."""
    on = set()
    for p, v in state.items():
        on.add(p if v else f"{p}_N")
    # a load stage on an internal pair (dsl_fa_x1's P/P_N): the leg its tree does not
    # pull low is high, so the stage's q follows the tree's value
    legs = {s for kind, d, g, s, key in mod.DEVICES.values()
            if key == "casc_n" and s.removesuffix("_N") not in state}
    while True:
        for name, (kind, d, g, s, key) in mod.DEVICES.items():
            if key == "casc_n" and s in on:
                on.add(d)        # cascode from the high leg: its drain q is held high
        low = pulled_low(mod.DEVICES, on)
        high = {s for s in legs if s not in low and s not in on and
                (s.removesuffix("_N") if s.endswith("_N") else f"{s}_N") in low}
        if not high:
            return on
        on |= high


def switch_errors(cell, mod=None):
    mod = mod or registry.get(cell)
    sp = describe.spec(cell)
    ins = [p for p, _ in sp["inputs"]]
    errs = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        state = dict(zip(ins, bits))
        low = pulled_low(mod.DEVICES, gates_high(mod, state))
        for out, _ in sp["outputs"]:
            want = describe.evaluate(sp["expr"][out], state)
            got = (f"{out}_N" in low, out in low)
            if got != ((True, False) if want else (False, True)):
                errs.append(f"{state}: {out}={want} but pulled low: {out}_N {got[0]}, {out} {got[1]}")
    return errs


@pytest.mark.parametrize("name", CELLS11)
def test_tree_implements_function(name):
    assert switch_errors(name) == []


def test_switch_check_catches_swapped_legs():
    """Damage: the true and complement legs of S swapped in dsl_mux2_x1's netlist."""
    import types
    mod = registry.get("dsl_mux2_x1")
    swap = {"S": "S_N", "S_N": "S"}
    bad = types.SimpleNamespace(**{k: getattr(mod, k) for k in ("PINS", "FUNCTION")})
    bad.DEVICES = {n: (k, d, swap.get(g, g), swap.get(s, s), key)
                   for n, (k, d, g, s, key) in mod.DEVICES.items()}
    assert switch_errors("dsl_mux2_x1", bad)


def placed_devices(mod):
    """The devices a module places: its search rows (ROWS), or the gates of its stacked-row
    plan's islands (PLAN; one entry per finger, so a device of nf fingers appears nf times)."""
    if hasattr(mod, "PLAN"):
        return [d for islands in mod.PLAN["rows"].values() for isl in islands
                for d in isl[1::2]]
    return [d for r in mod.ROWS.values() for d in r]


@pytest.mark.parametrize("name", CELLS11)
def test_rows_place_every_device(name):
    mod, sz = registry.get(name), registry.sizes()
    placed = placed_devices(mod)
    want = [d for d, (*_, key) in mod.DEVICES.items()
            for _ in range(sz[key]["nf"] if hasattr(mod, "PLAN") else 1)]
    assert sorted(placed) == sorted(want)


def test_a_device_missing_from_the_plan_is_seen():
    """Damage: dsl_and2_x1's plan with MTAN dropped from its upper tree island fails the
    check above."""
    import types
    mod = registry.get("dsl_and2_x1")
    rows = {r: [list(i) for i in isl] for r, isl in mod.PLAN["rows"].items()}
    rows["hi"][0] = rows["hi"][0][:3]                  # VGND MTBN X, MTAN dropped
    bad = types.SimpleNamespace(PLAN={"rows": rows})
    assert "MTAN" not in placed_devices(bad) and "MTAN" in placed_devices(mod)


# ---- schematic (the independent LVS reference) against the module's netlist

def module_spice(cell, mod=None):
    """The module's DEVICES as a SPICE subckt (what the generator draws), in the CDL's
    conventions: W is the total width, bodies on VNB/VPB (on VGND/VPWR in a cell with
    its own tap columns, which has no VPB/VNB pins)."""
    mod = mod or registry.get(cell)
    sz = registry.sizes()
    lines = [f".subckt {cell} {' '.join(mod.PINS)}"]
    for name, (kind, d, g, s, key) in mod.DEVICES.items():
        z = sz[key]
        body = "VNB" if kind == "n" else "VPB"
        if body not in mod.PINS:
            body = {"VNB": "VGND", "VPB": "VPWR"}[body]
        lines.append(f"X{name} {d} {g} {s} {body} {z['model']} L={z['l'] / 1000:g} "
                     f"W={z['w'] * z['nf'] / 1000:g} nf={z['nf']} m=1")
    return "\n".join(lines + [".ends", ""])


def cdl_devices(text):
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("X"):
            props = dict(p.split("=") for p in t[6:])
            out[t[0][1:]] = (t[1], t[2], t[3], t[4], t[5], float(props["W"]),
                             float(props["L"]), int(props["nf"]))
    return out


@pytest.mark.parametrize("name", CELLS11)
def test_committed_cdl_has_the_module_devices(name):
    """cdl/<cell>.cdl (xschem's netlist of the hand-drawn schematic) holds the module's
    devices, nets and sizes, device by device."""
    from fractionswing import ROOT
    have = cdl_devices((ROOT / "cdl" / f"{name}.cdl").read_text())
    assert have == cdl_devices(module_spice(name))


def test_cdl_compare_catches_swapped_legs():
    from fractionswing import ROOT
    text = (ROOT / "cdl" / "dsl_mux2_x1.cdl").read_text()
    bad = text.replace(" qs ", " @@ ").replace(" qs_n ", " qs ").replace(" @@ ", " qs_n ")
    assert cdl_devices(bad) != cdl_devices(module_spice("dsl_mux2_x1"))


@pytest.fixture(scope="module")
def mux2_sch_lvs(tmp_path_factory):
    """netgen: the module's netlist against the hand-drawn dsl_mux2_x1 schematic, and
    against a copy with the S and S_N legs swapped (issue 11 damage, schematic side:
    the planted fault lvs_mux2_swap_s_legs)."""
    from conftest import fault_copy
    from fractionswing.flows import cdl, lvs
    d = tmp_path_factory.mktemp("mux2")
    lay = d / "module.spice"
    lay.write_text(module_spice("dsl_mux2_x1"))
    sch = "xschem/dsl_mux2_x1.sch"
    out = {}
    for tag, f in (("good", cdl.schematic("dsl_mux2_x1")),
                   ("swap", fault_copy("lvs_mux2_swap_s_legs", [sch], d / "swap") / sch)):
        net = d / f"{tag}.spice"
        net.write_text(cdl.netlist(f))
        out[tag] = lvs.compare(lay, net, "dsl_mux2_x1")
    return out


def test_mux2_schematic_matches_module(mux2_sch_lvs):
    assert mux2_sch_lvs["good"].ok, mux2_sch_lvs["good"].final


def test_damage_mux2_select_legs_swapped_in_schematic_fails(mux2_sch_lvs):
    """netgen finds the nets do not match (reported as matching locally, not globally:
    the swap keeps every device's neighbourhood and only the pins tell the legs apart)."""
    r = mux2_sch_lvs["swap"]
    assert not r.ok and r.reason in ("topology", "swapped"), r.final


@pytest.mark.parametrize("name", CELLS11)
def test_vectors_and_verilog_model(name):
    """tests/cases/sim/<cell>.vec has every combination (read_vectors refuses less) and
    every single-input transition; Icarus on verilog/<cell>.v gives FUNCTION on them."""
    from fractionswing.flows import sim
    vecs = sim.read_vectors(name)
    n = len(vecs[0])
    flips = {(a, b) for a, b in zip(vecs, vecs[1:]) if sum(x != y for x, y in zip(a, b)) == 1}
    assert len(flips) == n * 2 ** n
    sp = describe.spec(name)
    ins = [p for p, _ in sp["inputs"]]
    got = sim.expected(name, vecs)
    for v, e in zip(vecs, got):
        st = dict(zip(ins, v))
        assert e == {o: describe.evaluate(sp["expr"][o], st) for o, _ in sp["outputs"]}


@pytest.fixture(scope="module")
def fa_cut_lvs(tmp_path_factory):
    """netgen: dsl_fa_x1's module netlist, whole and with the cascode node of the CIN
    load stage cut (the cascode MCCIN's drain no longer on qcin), against the
    hand-drawn schematic. The layout-side cut waits for the cell's layout."""
    import types
    from fractionswing.flows import cdl, lvs
    d = tmp_path_factory.mktemp("fa")
    sch = d / "sch.spice"
    sch.write_text(cdl.netlist(cdl.schematic("dsl_fa_x1")))
    mod = registry.get("dsl_fa_x1")
    cut = types.SimpleNamespace(PINS=mod.PINS, DEVICES=dict(mod.DEVICES))
    k, dn, g, s, key = cut.DEVICES["MCCIN"]
    assert dn == "qcin" and key == "casc_n"
    cut.DEVICES["MCCIN"] = (k, "qcin_cut", g, s, key)
    out = {}
    for tag, m in (("good", mod), ("cut", cut)):
        f = d / f"{tag}.spice"
        f.write_text(module_spice("dsl_fa_x1", m))
        out[tag] = lvs.compare(f, sch, "dsl_fa_x1")
    return out


def test_fa_schematic_matches_module(fa_cut_lvs):
    assert fa_cut_lvs["good"].ok, fa_cut_lvs["good"].final


def test_damage_fa_cascode_node_cut_fails_lvs(fa_cut_lvs):
    r = fa_cut_lvs["cut"]
    assert not r.ok and r.reason == "topology", (r.reason, r.final)

