"""STA on a real DSL path against ngspice of the same extracted path (issue 13, proof).

ls_c2d_x1 -> dsl_buf_x1 -> dsl_buf_x1 -> dsl_xor2_x1 -> ls_d2c_x1 (flows/pathcheck.py),
0 and 5 fF of wire on every DSL leg, tt and ss (one ngspice session per corner, both in
parallel). OpenSTA, reading the committed Liberty with
the wire as net load, must land within pathcheck.ACCURACY (10 %) of the slower SPICE
history on rise and fall, for the three DSL stages and for the whole path through both
level shifters. Damage: the Liberty rendered with the old load axis (index_2 = wire
on top of one receiving load stage) fails the comparison.

Power (report_power vs SPICE at 100 MHz and 1 GHz) is not met yet: `make pathcheck`
prints the figures, docs/unmet.md holds the row.
"""
from __future__ import annotations

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import char, liberty, pathcheck

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


@pytest.fixture(scope="module")
def path_spice(tmp_path_factory):
    try:
        return pathcheck.spice(CORNERS, workroot=tmp_path_factory.mktemp("pathcheck"),
                               log=lambda s: None, parts=("timing",))
    except FsError as e:
        pytest.fail(f"path simulation failed: {e}")


def _lib(tmp_path, corner, text=None):
    p = tmp_path / f"fractionswing__{corner}.lib"
    p.write_text(text if text is not None else liberty.lib_path(corner).read_text())
    return p


def _show(rows):
    for r in rows:
        unit, u = (1e6, "uW") if r["seg"] == "power" else (1e3, "ps")
        print(f"{r['corner']} W={r['wire'] * 1e3:g}fF {r['seg']:5s} {r['edge']:8s} "
              f"STA {r['sta'] * unit:8.2f} SPICE {r['spice'] * unit:8.2f} {u} {r['dev']:+.1%}")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_matches_spice_on_a_dsl_path(path_spice, corner, tmp_path):
    sp = path_spice[corner]
    assert len(sp["timing"]) == 2 * len(pathcheck.WIRES)         # rise and fall per wire
    errs, rows = pathcheck.compare(_lib(tmp_path, corner), corner, sp, tmp_path)
    print()
    _show(rows)
    assert len([r for r in rows if r["seg"] != "power"]) == 4 * len(pathcheck.WIRES)
    assert not errs, "\n".join(errs)


def test_damage_old_load_axis(path_spice, tmp_path, monkeypatch):
    """Today's (issue 13's) convention: index_2 = wire on top of one receiving stage;
    STA adds the receiver's pin cap again and is pessimistic beyond the accuracy."""
    corner = "tt_025C_1v80"
    d = char.load(liberty.data_path(corner))
    monkeypatch.setattr(liberty, "dsl_axis", lambda data: list(data["index"]["wire"]))
    text = liberty.render(d)
    assert text != liberty.lib_path(corner).read_text()
    errs, rows = pathcheck.compare(_lib(tmp_path, corner, text), corner, path_spice[corner],
                                   tmp_path)
    _show(rows)
    assert any("dsl3" in e for e in errs) and any("path" in e for e in errs), errs
