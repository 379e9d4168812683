"""The one cell description (cells/describe.py) and the views generated from it."""
import pytest

from fractionswing.cells import describe, registry
from fractionswing.errors import FsError
from fractionswing.flows import verilog


def test_xor2_benches_are_every_output_toggling_transition():
    sp = describe.spec("dsl_xor2_x1")
    assert sp["inputs"] == [("A", "dsl"), ("B", "dsl")]
    assert sp["outputs"] == [("X", "dsl")]
    assert sp["benches"] == [("A", {"B": 0}, {"X": 1}), ("A", {"B": 1}, {"X": -1}),
                             ("B", {"A": 0}, {"X": 1}), ("B", {"A": 1}, {"X": -1})]


def test_kinds_follow_the_pins():
    assert describe.spec("ls_c2d_x1")["inputs"] == [("A", "cmos")]
    assert describe.spec("ls_d2c_x1")["outputs"] == [("X", "cmos")]
    assert describe.spec("dsl_term")["benches"] == []


def test_precedence_and_multiple_outputs():
    eq = describe.equations("fa", "SUM = A ^ B ^ CIN; COUT = A & B | CIN & (A | B)",
                            ["A", "B", "CIN"])
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                st = {"A": a, "B": b, "CIN": c}
                assert describe.evaluate(eq["SUM"], st) == (a + b + c) % 2
                assert describe.evaluate(eq["COUT"], st) == int(a + b + c >= 2)
    # ~ binds tighter than &, & tighter than |
    e = describe.equations("m", "X = ~S & A0 | S & A1", ["S", "A0", "A1"])["X"]
    assert describe.evaluate(e, {"S": 0, "A0": 1, "A1": 0}) == 1
    assert describe.evaluate(e, {"S": 1, "A0": 1, "A1": 0}) == 0


@pytest.mark.parametrize("bad,msg", [("X = A & Q", "no input pin"), ("X A", "not 'OUT"),
                                     ("X = A $ B", "cannot read"), ("X = ~", "not a complete")])
def test_bad_functions_are_errors(bad, msg):
    with pytest.raises(FsError, match=msg):
        describe.equations("c", bad, ["A", "B"])


def test_function_must_cover_the_outputs(monkeypatch):
    mod = registry.get("dsl_xor2_x1")
    monkeypatch.setattr(mod, "FUNCTION", "Y = A ^ B")
    with pytest.raises(FsError, match="output pins"):
        describe.spec("dsl_xor2_x1")


@pytest.mark.parametrize("name", registry.names())
def test_committed_verilog_is_generated_from_the_description(name):
    cell = name
    assert (verilog.VERILOG / f"{cell}.v").read_text() == verilog.render(cell), \
        f"verilog/{cell}.v is stale: run `fractionswing verilog {cell}`"


def test_damage_function_changes_the_model(monkeypatch):
    mod = registry.get("dsl_xor2_x1")
    monkeypatch.setattr(mod, "FUNCTION", "X = A & B")
    assert verilog.render("dsl_xor2_x1") != (verilog.VERILOG / "dsl_xor2_x1.v").read_text()
