"""The kit's models loaded through tech/sky130.models (the section's own lines, includes
made absolute) give the same results as ngspice's `.lib FILE SECTION`, to every printed
digit, for each device kind the library and its benches use, at a nominal, a corner and
a mismatch section (samples drawn as the margins and VREF flows draw them, `setseed k;
mc_source`); a missing section, file or unreadable line is an error."""
import re
import subprocess

import pytest

from fractionswing.design.sim import env
from fractionswing.errors import FsError
from fractionswing.tech import sky130

DEVICES = """V1 d 0 1.8
V2 g 0 0.9
Vr r 0 1.8
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 d g d d sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 0 g d d sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=2
X4 r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
.control
foreach s 7 8
setseed $s
mc_source
op
echo "@@ seed=$s i1=$&i(V1) i2=$&i(V2) ir=$&i(Vr) d=$&v(d)"
end
.endc
.end
"""


def _run(tmp_path, name, models):
    d = tmp_path / name
    d.mkdir()
    (d / "t.cir").write_text(f"* models check\n{models}\n.temp 27\n{DEVICES}")
    r = subprocess.run(["ngspice", "-b", "t.cir"], cwd=d, capture_output=True, text=True,
                       env=env(), timeout=600)
    assert r.returncode == 0 and "@@" in r.stdout, r.stdout[-2000:] + r.stderr[-2000:]
    return re.findall(r"^@@ .*$", r.stdout, re.M)


MIN_CURRENT = 1e-6      # A: V1's current (into X1 and X3, gates at 0.9 V) is the devices', not a zero


def currents(lines: list[str]) -> list[float]:
    return [float(re.search(r"i1=(\S+)", x).group(1)) for x in lines]


def figures_verdict(a: list[str], b: list[str], section: str) -> bool:
    """Both runs printed the same two lines, to every digit; V1's current is above
    MIN_CURRENT in each; the two seeds' draws differ at a mismatch section alone."""
    if len(a) != 2 or a != b:
        return False
    i1 = currents(a)
    return all(abs(i) > MIN_CURRENT for i in i1) and (i1[0] != i1[1]) == section.endswith("_mm")


@pytest.mark.parametrize("section", ["tt", "ff", "ss_mm"])
def test_same_results_as_dot_lib(tmp_path, section):
    lib = sky130.model_library()
    a = _run(tmp_path, "lib", f".lib {lib} {section}")
    b = _run(tmp_path, "models", sky130.models(section))
    assert figures_verdict(a, b, section), (a, b)


def _lines(*i1):
    return [f"@@ seed={7 + k} i1={v} i2=0 ir=-1.2e-05 d=1.8" for k, v in enumerate(i1)]


@pytest.mark.parametrize("i1, ok", [
    ((-1.05e-06, -1.06e-06), True), ((1.05e-06, 1.06e-06), True),
    ((-0.95e-06, -2.0e-05), False), ((-2.0e-05, 0.95e-06), False), ((0.0, -2.0e-05), False)])
def test_current_floor_at_its_limit(i1, ok):
    """MIN_CURRENT 1 uA: 1.05 uA passes either sign, 0.95 uA fails (one draw of the two,
    the other well above), as does a zero; synthetic lines at a mismatch section."""
    assert figures_verdict(_lines(*i1), _lines(*i1), "ss_mm") is ok


def test_figures_verdict_sees_one_digit_and_the_draws():
    """One printed digit different fails; equal draws at a mismatch section, or unequal
    ones at a corner, fail; a third line or a missing one fails."""
    a = _lines(-1.23456e-05, -1.23457e-05)
    assert figures_verdict(a, list(a), "ss_mm")
    assert not figures_verdict(a, [a[0], a[1].replace("d=1.8", "d=1.9")], "ss_mm")
    assert not figures_verdict(a, _lines(-1.23456e-05, -1.23458e-05), "ss_mm")
    assert not figures_verdict(a, a, "tt")
    same = _lines(-1.23456e-05, -1.23456e-05)
    assert figures_verdict(same, same, "tt") and not figures_verdict(same, same, "ss_mm")
    assert not figures_verdict(a[:1], a[:1], "ss_mm")
    assert not figures_verdict(a + a[:1], a + a[:1], "ss_mm")


def test_the_lines_name_the_section_files():
    t = sky130.models("ss")
    assert "parameters_fet_ss.spice" in t and "parameters_fet_tt.spice" not in t
    assert all(ln.startswith(("*", ".param", ".include /")) for ln in t.splitlines()), t


def test_unknown_section_is_an_error():
    with pytest.raises(FsError, match="no section 'nokit'"):
        sky130.models("nokit")


def _fake(tmp_path, body):
    lib = tmp_path / "fake.lib.spice"
    (tmp_path / "m.spice").write_text("* empty\n")
    lib.write_text(body)
    return str(lib)


def test_garbled_library_is_an_error(tmp_path):
    with pytest.raises(FsError, match="cannot read line"):
        sky130._models(_fake(tmp_path, ".lib tt\n.include m.spice\nR1 a b 1k\n.endl tt\n"), "tt")
    with pytest.raises(FsError, match="not found"):
        sky130._models(_fake(tmp_path, ".lib tt\n.include gone.spice\n.endl tt\n"), "tt")
    with pytest.raises(FsError, match="no .endl"):
        sky130._models(_fake(tmp_path, ".lib tt\n.include m.spice\n"), "tt")
    ok = sky130._models(_fake(tmp_path, ".lib tt\n.param a=1\n.include \"m.spice\"\n.endl tt\n"), "tt")
    assert ok.splitlines()[1:] == [".param a=1", f".include {tmp_path / 'm.spice'}"]


def test_the_comparison_sees_another_section(tmp_path):
    """Damage: the same deck on another section's lines prints other figures, so the
    comparison above would catch lines that loaded the wrong corner."""
    a = _run(tmp_path, "tt", sky130.models("tt"))
    b = _run(tmp_path, "ff", sky130.models("ff"))
    assert a != b, (a, b)
