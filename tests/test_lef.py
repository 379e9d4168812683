"""LEF views: regeneration is exact, ports lie on the layout, OpenROAD reads them."""
import os
import re
import subprocess

import pytest

from fractionswing.cells import registry
from fractionswing.flows import lef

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


def test_damaged_lef_pin_moved_off_its_shape_is_caught():
    name = "dsl_xor2_x1"
    text = (lef.LEF_DIR / f"{name}.lef").read_text()
    # move the first RECT of pin A 0.46 um to the right, onto another column
    start = text.index("  PIN A\n")
    m = re.compile(r"RECT ([\d.]+) ([\d.-]+) ([\d.]+) ([\d.-]+) ;").search(text, start)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = "RECT %.3f %.3f %.3f %.3f ;" % (x0 + 0.46, y0, x1 + 0.46, y1)
    damaged = text[:m.start()] + moved + text[m.end():]
    problems = lef.check(name, damaged)
    assert len(problems) == 1 and "pin A " in problems[0]


def test_openroad_reads_the_lef(tmp_path):
    pdk = os.environ["PDK_ROOT"]
    techlef = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    files = [techlef, str(lef.LEF_DIR / "fractionswing_tech.lef")] + \
        [str(lef.LEF_DIR / f"{n}.lef") for n in CELLS]
    script = tmp_path / "r.tcl"
    script.write_text("".join(f"read_lef {f}\n" for f in files) +
                      "foreach m [[ord::get_db] getLibs] { foreach c [$m getMasters] "
                      "{ puts \"MASTER [$c getName] [$c getWidth] [$c getHeight] [[$c getSite] getName]\" } }\nexit\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                       text=True, cwd=tmp_path, timeout=120)
    masters = {l.split()[1]: l.split()[2:] for l in r.stdout.splitlines() if l.startswith("MASTER")}
    for n in CELLS:
        assert masters[n][1] == "5440" and masters[n][2] == "fs_dsl", r.stdout + r.stderr
    assert "ERROR" not in r.stdout + r.stderr and "WARNING" not in r.stdout + r.stderr, r.stdout
