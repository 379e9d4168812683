"""Block timing against its specification (issue 24), read from block/<design>/<design>.sdc
(and the routed test block tests/cases/vref_island/vref_island.sdc) and the flow
(block/flow.tcl, block/sta.tcl, flows/block.py) without running a tool:

  slice:           clock clk 10.0 ns on its clk port, input delay 1.0 ns, output delay 1.0 ns
  csa4, csa4_kit   virtual clock vclk 10.0 ns, input and output delay 0
  and vref_island:
  every block:     input transition 0.1 ns, output load 5 fF, no timing derate (1.0 early
                   and late), the limits the Liberty files' own (no set_max_transition,
                   set_max_capacitance or set_max_fanout), process corners tt, ss and ff
                   each with the one RC corner the platform ships (sky130hd's OpenRCX
                   rules, model 0, nominal)

The SDC reader is strict: a command, option or port it does not know, a value that is
not a number or a line it cannot split fails. Every term of the SDCs, a derate set in
block/sta.tcl and another RC model in block/flow.tcl have a planted fault (a patch in
tests/cases/faults) that must fail; the spec's own value (the committed files) passes.
The process corners are compared with the flow's own list (block.STA_CORNERS), the RC
corner also as block.rc_corner reads it from an OpenRCX log written here.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from fractionswing.errors import FsError
from fractionswing.flows import block

from conftest import fault_copy

PERIOD = 10.0       # ns
TRANSITION = 0.1    # ns
LOAD = 0.005        # pF (the Liberty files' unit): 5 fF
DERATE = 1.0
SPEC = {"slice": {"clock": "clk", "virtual": False, "delay": 1.0},
        "csa4": {"clock": "vclk", "virtual": True, "delay": 0.0},
        "csa4_kit": {"clock": "vclk", "virtual": True, "delay": 0.0},
        "vref_island": {"clock": "vclk", "virtual": True, "delay": 0.0}}
# each design's folder under the repository: block/<design>, or a block only the tests route
FOLDER = {d: f"block/{d}" for d in SPEC} | {"vref_island": "tests/cases/vref_island"}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
RULES = "$::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules"
LIMITS = ("set_max_transition", "set_max_capacitance", "set_max_fanout", "set_min_capacitance")
# SDC and timing commands no flow script may issue: the block's timing is its SDC's alone
TIMING = ("create_clock", "create_generated_clock", "set_input_delay", "set_output_delay",
          "set_input_transition", "set_load", "set_driving_cell", "set_timing_derate",
          "set_clock_uncertainty", "set_clock_latency", "set_clock_transition",
          "set_propagated_clock", "set_false_path", "set_multicycle_path", "set_max_delay",
          "set_min_delay", "set_case_analysis", "set_operating_conditions",
          "set_wire_load_model", "set_wire_load_mode", "set_disable_timing", "set_fanout_load",
          "set_wire_rc", "estimate_parasitics", "set_annotated_delay", "set_resistance") + LIMITS


class SdcError(Exception):
    pass


# ---- the strict reader --------------------------------------------------------------
def words(line: str) -> list[str]:
    """Tcl words of one command: bare words, {braced} and [bracketed] groups; quotes,
    variables, semicolons, backslashes and unbalanced groups are refused."""
    out, i = [], 0
    while i < len(line):
        c = line[i]
        if c.isspace():
            i += 1
            continue
        if c in "{[":
            close, depth, j = "}" if c == "{" else "]", 0, i
            while j < len(line):
                depth += (line[j] == c) - (line[j] == close)
                if depth == 0:
                    break
                j += 1
            if depth:
                raise SdcError(f"unbalanced {c} in '{line}'")
            if j + 1 < len(line) and not line[j + 1].isspace():
                raise SdcError(f"text after {close} in '{line}'")
            out.append(line[i:j + 1])
            i = j + 1
            continue
        m = re.match(r"[^\s]+", line[i:])
        w = m.group(0)
        if re.search(r"[][{}\"$;\\#]", w):
            raise SdcError(f"cannot read '{w}' in '{line}'")
        out.append(w)
        i += len(w)
    return out


def number(w: str) -> float:
    if not re.fullmatch(r"-?\d+(\.\d+)?", w):
        raise SdcError(f"'{w}' is not a number")
    return float(w)


def ports_of(w: str, bits: dict) -> list[str]:
    """[all_inputs], [all_outputs], [get_ports name] or [get_ports {names}] as port bits
    (a bus name stands for its bits)."""
    if not (w.startswith("[") and w.endswith("]")):
        raise SdcError(f"'{w}' is not a port list")
    inner = words(w[1:-1])
    if inner in (["all_inputs"], ["all_outputs"]):
        return [b for b, k in bits.items() if k == inner[0][4:-1]]
    if len(inner) != 2 or inner[0] != "get_ports":
        raise SdcError(f"'{w}' is not a port list this reader knows")
    names = words(inner[1][1:-1]) if inner[1].startswith("{") else [inner[1]]
    out = []
    for n in names:
        got = [b for b in bits if b == n or b.split("[")[0] == n]
        if not got:
            raise SdcError(f"no port {n}")
        out += got
    return out


def options(args: list[str], known: dict) -> tuple[dict, list[str]]:
    """(options, positional words); known: {flag: takes a value}."""
    opts, pos, i = {}, [], 0
    while i < len(args):
        a = args[i]
        if re.fullmatch(r"-[a-z_]+", a):
            if a not in known:
                raise SdcError(f"unknown option {a}")
            if a in opts:
                raise SdcError(f"{a} given twice")
            if known[a]:
                if i + 1 >= len(args):
                    raise SdcError(f"{a} without a value")
                opts[a] = args[i + 1]
                i += 2
                continue
            opts[a] = True
        else:
            pos.append(a)
        i += 1
    return opts, pos


def read_sdc(text: str, bits: dict) -> dict:
    """The timing an SDC states, per port."""
    sdc = {"clocks": {}, "in_delay": {}, "out_delay": {}, "transition": {}, "load": {},
           "derate": {"early": 1.0, "late": 1.0}, "limits": []}

    def put(key, ports, value):
        for p in ports:
            if p in sdc[key]:
                raise SdcError(f"{key} of {p} set twice")
            sdc[key][p] = value
    for raw in text.replace("\\\n", " ").splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        cmd, *args = words(line)
        if cmd == "create_clock":
            o, pos = options(args, {"-name": True, "-period": True})
            if "-name" not in o or "-period" not in o or len(pos) > 1:
                raise SdcError(f"create_clock wants -name, -period and at most one port list: '{line}'")
            if o["-name"] in sdc["clocks"]:
                raise SdcError(f"clock {o['-name']} defined twice")
            src = ports_of(pos[0], bits) if pos else []
            sdc["clocks"][o["-name"]] = {"period": number(o["-period"]), "ports": src}
        elif cmd in ("set_input_delay", "set_output_delay"):
            o, pos = options(args, {"-clock": True})
            if "-clock" not in o or len(pos) != 2:
                raise SdcError(f"{cmd} wants a value, -clock and a port list: '{line}'")
            if o["-clock"] not in sdc["clocks"]:
                raise SdcError(f"{cmd}: no clock {o['-clock']}")
            put("in_delay" if cmd == "set_input_delay" else "out_delay", ports_of(pos[1], bits),
                (number(pos[0]), o["-clock"]))
        elif cmd in ("set_input_transition", "set_load"):
            o, pos = options(args, {})
            if len(pos) != 2:
                raise SdcError(f"{cmd} wants a value and a port list: '{line}'")
            put("transition" if cmd == "set_input_transition" else "load", ports_of(pos[1], bits),
                number(pos[0]))
        elif cmd == "set_timing_derate":
            o, pos = options(args, {"-early": False, "-late": False})
            if len(pos) != 1:
                raise SdcError(f"set_timing_derate wants one value: '{line}'")
            for k in [k for k in ("early", "late") if f"-{k}" in o] or ["early", "late"]:
                sdc["derate"][k] = number(pos[0])
        elif cmd in LIMITS:
            sdc["limits"].append(line)
        else:
            raise SdcError(f"unknown SDC command {cmd}")
    return sdc


def differences(design: str, text: str) -> list[str]:
    """What in an SDC differs from the design's specification (an unreadable SDC is one
    difference)."""
    spec, bits = SPEC[design], block.port_bits(load(design))
    try:
        sdc = read_sdc(text, bits)
    except SdcError as e:
        return [f"unreadable SDC: {e}"]
    out = []
    clk = spec["clock"]
    if list(sdc["clocks"]) != [clk]:
        out.append(f"clocks {list(sdc['clocks'])}, want [{clk}]")
    c = sdc["clocks"].get(clk, {"period": None, "ports": None})
    if c["period"] != PERIOD:
        out.append(f"clock {clk} period {c['period']} ns, want {PERIOD}")
    src = [] if spec["virtual"] else [clk]
    if c["ports"] is not None and c["ports"] != src:
        out.append(f"clock {clk} on ports {c['ports']}, want {src or 'none (virtual)'}")
    for b, kind in bits.items():
        if kind == "input" and b not in src:
            want = (spec["delay"], clk)
            if sdc["in_delay"].get(b) != want:
                out.append(f"input delay of {b} {sdc['in_delay'].get(b)}, want {want}")
        elif kind == "input" and b in sdc["in_delay"]:
            out.append(f"input delay on the clock port {b}")
        if kind == "output" and sdc["out_delay"].get(b) != (spec["delay"], clk):
            out.append(f"output delay of {b} {sdc['out_delay'].get(b)}, want {(spec['delay'], clk)}")
        if kind == "input" and sdc["transition"].get(b) != TRANSITION:
            out.append(f"input transition of {b} {sdc['transition'].get(b)} ns, want {TRANSITION}")
        if kind == "output" and sdc["load"].get(b) != LOAD:
            out.append(f"load on {b} {sdc['load'].get(b)} pF, want {LOAD}")
    for k, v in sdc["derate"].items():
        if v != DERATE:
            out.append(f"{k} derate {v}, want {DERATE}")
    out += [f"limit set in the SDC, not the Liberty's own: {x}" for x in sdc["limits"]]
    return out


def load(design: str) -> dict:
    return block.load(design, block.ROOT / FOLDER[design])


def sdc_path(design: str) -> str:
    return f"{FOLDER[design]}/{design}.sdc"


def sdc_text(design: str, root: Path = block.ROOT) -> str:
    return (root / sdc_path(design)).read_text()


# ---- the committed SDCs ----------------------------------------------------------------
def test_every_design_has_its_specification():
    """Every design under block/ and the test block vref_island, each timed by the SDC
    read here."""
    assert sorted(d for d in SPEC if FOLDER[d].startswith("block/")) == block.designs()
    assert set(SPEC) - set(block.designs()) == {"vref_island"}
    for d in SPEC:
        assert load(d)["sdc"] == block.ROOT / sdc_path(d)


@pytest.mark.parametrize("design", sorted(SPEC))
def test_sdc_meets_the_specification(design):
    assert differences(design, sdc_text(design)) == []


def test_unity_derate_stated_passes():
    """Derate 1.0 written out, early and late, is the specification itself."""
    text = sdc_text("slice") + "set_timing_derate -early 1.0\nset_timing_derate -late 1.0\n"
    assert differences("slice", text) == []


# one planted fault per term and side: (patch, design, what the verdict must name)
SDC_FAULTS = [
    ("sdc_slice_period_past", "slice", "period 10.01 ns"),
    ("sdc_slice_period_short", "slice", "period 9.99 ns"),
    ("sdc_slice_in_delay_past", "slice", "input delay of a (1.01, 'clk')"),
    ("sdc_slice_in_delay_short", "slice", "input delay of a (0.99, 'clk')"),
    ("sdc_slice_in_delay_one_port", "slice", "input delay of c (1.01, 'clk')"),
    ("sdc_slice_out_delay_past", "slice", "output delay of y (1.01, 'clk')"),
    ("sdc_slice_out_delay_short", "slice", "output delay of y (0.99, 'clk')"),
    ("sdc_slice_transition_past", "slice", "input transition of clk 0.11 ns"),
    ("sdc_slice_transition_short", "slice", "input transition of a 0.09 ns"),
    ("sdc_slice_load_past", "slice", "load on y 0.0051 pF"),
    ("sdc_slice_load_short", "slice", "load on y 0.0049 pF"),
    ("sdc_slice_no_load", "slice", "load on y None pF"),
    ("sdc_slice_derate_late", "slice", "late derate 1.05"),
    ("sdc_slice_derate_early", "slice", "early derate 0.95"),
    ("sdc_slice_max_transition", "slice", "not the Liberty's own: set_max_transition"),
    ("sdc_slice_max_capacitance", "slice", "not the Liberty's own: set_max_capacitance"),
    ("sdc_slice_max_fanout", "slice", "not the Liberty's own: set_max_fanout"),
    ("sdc_slice_clock_name", "slice", "clocks ['clk2'], want [clk]"),
    ("sdc_slice_garbled", "slice", "unreadable SDC: unbalanced ["),
    ("sdc_slice_unknown_command", "slice", "unreadable SDC: unknown SDC command set_clock_uncertainty"),
    ("sdc_csa4_period_past", "csa4", "period 10.01 ns"),
    ("sdc_csa4_in_delay_past", "csa4", "input delay of A[0] (0.01, 'vclk')"),
    ("sdc_csa4_out_delay_short", "csa4", "output delay of S[0] (-0.01, 'vclk')"),
    ("sdc_csa4_real_clock", "csa4", "clock vclk on ports ['CI']"),
    ("sdc_csa4_kit_period_short", "csa4_kit", "period 9.99 ns"),
    ("sdc_csa4_kit_load_past", "csa4_kit", "load on CO 0.0051 pF"),
    ("sdc_vref_island_transition_short", "vref_island", "input transition of a 0.09 ns"),
]


@pytest.mark.parametrize("fault, design, says", SDC_FAULTS, ids=[f[0] for f in SDC_FAULTS])
def test_sdc_fault_fails(fault, design, says, tmp_path):
    root = fault_copy(fault, [sdc_path(design)], tmp_path)
    diff = differences(design, sdc_text(design, root))
    assert any(says in x for x in diff), diff


def test_one_port_off_fails_alone(tmp_path):
    """c's input delay 10 ps off, a and b at the specification: c alone is named."""
    root = fault_copy("sdc_slice_in_delay_one_port", [sdc_path("slice")], tmp_path)
    assert differences("slice", sdc_text("slice", root)) == ["input delay of c (1.01, 'clk'), want (1.0, 'clk')"]


@pytest.mark.parametrize("text, says", [
    ("create_clock -name clk -period 10.0 [get_ports clk]\nset_load 0.005 [get_ports nope]\n", "no port nope"),
    ("create_clock -name clk -period ten [get_ports clk]\n", "'ten' is not a number"),
    ("create_clock -name clk -period 10.0 -waveform {0 5} [get_ports clk]\n", "unknown option -waveform"),
    ('set_load "0.005" [all_outputs]\n', "cannot read"),
    ("set_load 0.005 [all_outputs]\nset_load 0.005 [get_ports y]\n", "load of y set twice"),
    ("set_input_delay 1.0 -clock clk [get_ports a]\n", "no clock clk"),
    ("set_load $l [all_outputs]\n", "cannot read"),
    ("set_input_delay 1.0 -max -clock clk [all_inputs]\n", "unknown option -max"),
])
def test_garbled_sdc_fails(text, says):
    """What the reader does not know fails it, never passes."""
    with pytest.raises(SdcError, match=re.escape(says)):
        read_sdc(text, block.port_bits(load("slice")))


# ---- the flow: corners, RC corner, no timing of its own ---------------------------------
def command_lines(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.strip().startswith("#")]


def flow_differences(root: Path) -> list[str]:
    """block/flow.tcl and block/sta.tcl under `root` against the specification."""
    out = []
    scripts = {n: command_lines((root / "block" / n).read_text()) for n in ("flow.tcl", "sta.tcl")}
    for n, lines in scripts.items():
        for ln in lines:
            used = [c for c in TIMING if re.search(rf"(^|[\s\[{{;]){c}\b", ln)]
            if used:
                out.append(f"{n} sets timing itself: {ln}")
        sdc = [ln for ln in lines if ln.startswith("read_sdc")]
        if sdc != ["read_sdc $::env(FS_SDC)"]:
            out.append(f"{n} reads SDC {sdc}, want the design's once")
    fl = scripts["flow.tcl"]
    ext = [ln for ln in fl if re.match(r"extract_parasitics\b", ln)]
    if ext != [f"extract_parasitics -ext_model_file {RULES}"]:
        out.append(f"flow.tcl extracts with {ext}, want the platform's rules")
    pc = [ln for ln in fl if re.match(r"define_process_corner\b", ln)]
    if pc != ["define_process_corner -ext_model_index 0 X"]:
        out.append(f"flow.tcl RC corner {pc}, want model 0")
    spef = [ln for ln in scripts["sta.tcl"] if re.match(r"read_spef\b", ln)]
    if spef != ["read_spef $out/$top.spef"]:
        out.append(f"sta.tcl reads SPEF {spef}, want the one SPEF for every corner")
    return out


def test_flow_meets_the_specification():
    assert flow_differences(block.ROOT) == []


@pytest.mark.parametrize("fault, says", [("block_sta_derate", "sta.tcl sets timing itself: set_timing_derate"),
                                         ("block_rcx_model_1", "flow.tcl RC corner")])
def test_flow_fault_fails(fault, says, tmp_path):
    root = fault_copy(fault, ["block/flow.tcl", "block/sta.tcl"], tmp_path)
    diff = flow_differences(root)
    assert len(diff) == 1 and says in diff[0], diff


def test_platform_ships_one_rc_corner():
    """The platform's OpenRCX rules define one model, 0: the nominal one every process
    corner is paired with."""
    rules = block.platform() / "rcx_patterns.rules"
    assert re.findall(r"^DensityModel (\d+)\s*$", rules.read_text(), re.M) == ["0"]


def test_process_corners_and_their_liberty():
    """tt, ss and ff with the kit's own Liberty files (and ours), in ns and pF: the SDC's
    values are read in those units."""
    assert block.STA_CORNERS == CORNERS
    cs = block.sta_corners()
    assert [c for c, _, _ in cs] == list(CORNERS)
    for c, kit, ours in cs:
        assert kit == block.pdk() / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{c}.lib"
        assert ours == block.ROOT / "lib" / c[:2] / f"fractionswing__{c}.lib"
        for lib in (kit, ours):
            text = lib.read_text()
            assert re.search(r'^\s*time_unit\s*:\s*"1ns"\s*;', text, re.M), lib
            assert re.search(r'^\s*capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text, re.M), lib


def rcx_log(index: int = 0, rules: Path | None = None, twice: bool = False) -> str:
    rules = rules or block.platform() / "rcx_patterns.rules"
    one = (f"[INFO RCX-0431] Defined process_corner X with ext_model_index {index}\n"
           f"[INFO RCX-0435] Reading extraction model file {rules} ...\n")
    return "STEP rcx 1\n" + one * (2 if twice else 1)


def test_rc_corner_is_read_from_the_log(tmp_path):
    """The RC corner the SPEF was extracted at: the one model file and index OpenRCX
    reports; a model the file does not define, a second file or none at all fails."""
    name = "OpenRCX sky130hd/rcx_patterns.rules model 0 (its only model, nominal)"
    assert block.rc_corner(rcx_log()) == name
    with pytest.raises(FsError, match="defines no model 1"):
        block.rc_corner(rcx_log(1))
    with pytest.raises(FsError, match="want one of each"):
        block.rc_corner(rcx_log(twice=True))
    with pytest.raises(FsError, match="want one of each"):
        block.rc_corner("STEP rcx 1\n")
    with pytest.raises(FsError, match="not found"):
        block.rc_corner(rcx_log(rules=tmp_path / "none.rules"))


def test_sta_is_called_with_the_sdc_and_every_corner(tmp_path, monkeypatch):
    """How block.sta runs STA: sta.tcl in openroad, the design's SDC, the three corners
    with their Liberty files; each corner's result names the RC corner (no tool run: the
    log is written here)."""
    d = block.load("slice")
    (tmp_path / "slice.spef").write_text("*D_NET *1 0.001\n")
    (tmp_path / "openroad.log").write_text(rcx_log())
    seen = {}

    def run(cmd, log, env=None, cwd=None, timeout=1800):
        seen.update(cmd=cmd, env=env)
        return "".join(f"SPICEPATH {c} 0.5\nWNS {c} 8.0\n" for c in CORNERS)
    monkeypatch.setattr(block, "run", run)
    res = block.sta(d, tmp_path)
    assert seen["cmd"] == [block.pex.tool("openroad"), "-no_init", "-exit", str(block.BLOCKS / "sta.tcl")]
    assert seen["env"]["FS_SDC"] == str(block.BLOCKS / "slice" / "slice.sdc")
    assert seen["env"]["FS_CORNERS"].split()[::3] == list(CORNERS)
    assert list(res) == list(CORNERS)
    assert {v["rc"] for v in res.values()} == {block.rc_corner(rcx_log())}
    (tmp_path / "openroad.log").unlink()
    with pytest.raises(FsError, match="openroad.log missing"):
        block.sta(d, tmp_path)
