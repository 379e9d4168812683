"""Planted faults live in the tests, never in the product: every patch in
tests/cases/faults/ opens with the line that says it is a deliberate test fault, applies
to the files it names, and is used by a test; no product file (src/, spice/, block/,
bench/, Makefile, xschem/) keeps a damage switch (a flag, cell or variable that plants a
fault)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from fractionswing import ROOT
from conftest import FAULT_HEAD, FAULTS, apply_fault, fault_copy, fault_patch

TESTS = Path(__file__).parent
PRODUCT = ["src", "spice", "block", "bench", "xschem", "Makefile"]
# what a damage switch looked like: a damage/fault keyword, a "_cut" test cell, an
# environment switch that leaves a step out
SWITCH = re.compile(r"(?i:damag|\bfault|self-test)|FS_ANTENNA_REPAIR|^\.subckt\s+\S+_cut\b")


def patches() -> list[Path]:
    ps = sorted(FAULTS.glob("*.patch"))
    assert ps, f"no fault patches under {FAULTS}"
    return ps


def targets(p: Path) -> list[str]:
    """The files a patch changes: each +++ b/<file>, and each --- a/<file> it deletes."""
    text = p.read_text()
    return (re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
            + re.findall(r"^--- a/(\S+)\n\+\+\+ /dev/null$", text, re.M))


def switches(files) -> list[str]:
    out = []
    for f in files:
        try:
            text = f.read_text()
        except UnicodeDecodeError:
            continue
        out += [f"{f.relative_to(ROOT) if f.is_relative_to(ROOT) else f}:{n}: {ln.strip()}"
                for n, ln in enumerate(text.splitlines(), 1) if SWITCH.search(ln)]
    return out


def product_files(root: Path = ROOT) -> list[Path]:
    out = []
    for name in PRODUCT:
        p = root / name
        out += [p] if p.is_file() else [f for f in p.rglob("*") if f.is_file()
                                        and "__pycache__" not in f.parts
                                        and not f.name.endswith((".gds", ".png", ".pyc"))]
    return out


@pytest.mark.parametrize("p", patches(), ids=lambda p: p.stem)
def test_fault_patch_opens_with_its_line_and_applies(p, tmp_path):
    first = p.read_text().splitlines()[0]
    assert first.startswith(FAULT_HEAD) and len(first) > len(FAULT_HEAD) + 10, first
    files = targets(p)
    assert files, f"{p.name}: no +++ b/<file> line"
    fault_copy(p.stem, files, tmp_path)
    assert any(not (tmp_path / f).is_file()
               or (tmp_path / f).read_bytes() != (ROOT / f).read_bytes() for f in files)


@pytest.mark.parametrize("p", patches(), ids=lambda p: p.stem)
def test_fault_patch_is_used_by_a_test(p):
    users = [t.name for t in TESTS.glob("test_*.py")
             if t.name != Path(__file__).name and p.stem in t.read_text()]
    assert users, f"{p.name}: no test applies it"


def test_fault_line_check_catches_a_patch_without_it(tmp_path, monkeypatch):
    import conftest
    body = (FAULTS / "block_no_antenna_repair.patch").read_text().split("\n", 3)[3]
    (tmp_path / "plain.patch").write_text(body)
    monkeypatch.setattr(conftest, "FAULTS", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="must start with"):
        conftest.fault_patch("plain")
    with pytest.raises(pytest.fail.Exception, match="no fault patch"):
        fault_patch("nokit_fault_that_is_not_there")


def test_a_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "block").mkdir()
    (tmp_path / "block" / "flow.tcl").write_text("# not the flow\n")
    with pytest.raises(pytest.fail.Exception, match="does not apply"):
        apply_fault("block_no_antenna_repair", tmp_path)


def test_product_has_no_damage_switch():
    found = switches(product_files())
    assert not found, "damage switches in the product:\n" + "\n".join(found)


def test_switch_check_catches_a_switch(tmp_path):
    """The check finds each kind of switch the product used to keep, in a copy."""
    for line in ("def sweep(corners, damage=False):", ".subckt dsl_buf_cut A A_N X X_N",
                 "set repair $::env(FS_ANTENNA_REPAIR)", 'ap.add_argument("--fault")'):
        f = tmp_path / "x.py"
        f.write_text("ok = 1\n" + line + "\n")
        assert len(switches([f])) == 1, line
    f.write_text("ok = 1\n")
    assert switches([f]) == []
