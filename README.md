# fractionswing

A double-height **differential split-level (DSL)** standard-cell library for SKY130
(sky130A, 1.8 V), generated in Python on laygo2 + gdstk. DSL logic (Pfennings et al.,
JSSC 1985) runs NMOS trees with open-drain outputs on a differential pair that swings only
to about VDD/2; each receiving cell holds the loads: NMOS cascodes biased at
VREF = VDD/2 + Vtn under cross-coupled PMOS that rebuild a full-swing internal pair.

Cells are 5.44 um high (two sky130_fd_sc_hd rows: VGND on both outer met1 rails, VPWR on
the middle one), widths are whole multiples of our SITE `fs_dsl` 0.46 x 5.44.

## Set up and check (a fresh machine of the `chip` kind)

    make cells     # venv with pinned packages, every cell Python -> GDS -> .mag under build/
    make test      # DRC (Magic + KLayout), audit, kit comparison, design benches

Both stop with a one-line error naming a missing tool (magic, netgen, klayout, ngspice,
xschem, openroad) or a missing `$PDK_ROOT/sky130A`. `make test` ends with where its time
went, wall and CPU seconds by flow (build/test-times.md; every test in build/test-times.tsv;
a run on two cores is kept in docs/test-times.md). Python 3.11 (`python3.11`) is used for
the venv; packages are pinned in `requirements.txt`.

## Ten minutes with one cell

    .venv/bin/fractionswing build dsl_xor2_x1    # GDS, .mag, PNG, CDL, LEF under build/
    .venv/bin/fractionswing drc dsl_xor2_x1      # Magic + KLayout, between kit taps and in arrays
    .venv/bin/fractionswing audit dsl_xor2_x1    # nodes held by a single contact, rails (want none)
    .venv/bin/fractionswing lvs dsl_xor2_x1      # against the hand-drawn xschem/dsl_xor2_x1.sch
    .venv/bin/fractionswing pex dsl_xor2_x1      # R+C netlist build/pex/, C-only build/pexc/
    .venv/bin/fractionswing sim --corner tt,ss dsl_xor2_x1   # every input combination, extracted
    less docs/cells/dsl_xor2_x1.md               # the datasheet (picture, swing, delay, energy)

Library views and flows:

    fractionswing lef                                  # lef/<cell>.lef, lef/fractionswing_tech.lef
    fractionswing cdl                                  # cdl/<cell>.cdl from the schematics
    fractionswing liberty --corner tt_025C_1v80 > lib/tt/fractionswing__tt_025C_1v80.lib
    fractionswing liberty --corner tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95 -o lib   # all three
    fractionswing datasheet                            # docs/cells/<cell>.md
    fractionswing vref --sweep [--corner tt,ss,ff]     # VREF window and static-current law
    fractionswing vref --gen                           # re-simulate the extracted vref_gen: src/fractionswing/vref.yaml (-o FILE: elsewhere)
    fractionswing vref --pvt --mc --report docs/vref.md   # extracted vref_gen over PVT and mismatch vs every cell's
                                                       # window (after `fractionswing margins --set window`)
    fractionswing vref --law --corner tt,ss,ff         # static-current law on the extracted load stage (dsl_term)
    fractionswing margins [--set full|ci|window] [CELL...]    # issue-14 margins (make margins: docs/margins.md)
    fractionswing unmet                                # the unmet list (docs/unmet.md)
    fractionswing pathcheck --corner tt,ss             # STA vs SPICE on a DSL path (= make pathcheck)
    fractionswing compare [--corner tt,ss,ff] [--wire 0,5] [CELL...]   # vs kit cells, extracted, every arc from DC and
                                                       # after an edge, the slower counts (make compare: docs/compare.md)
    make libcheck-all                                  # Liberty spot checks at every corner
    fractionswing cells [-j N]                         # all cells, progress per cell
    make block [DESIGN=slice]                          # route + check every routable block/<design>/ (fractionswing block [DESIGN])
    make bench                                         # timings (bench/*.py print figures); narrower:
                                                       # CELLS=dsl_buf_x1 CORNERS=tt DESIGN=slice MARGINS_SET=ci
    make release                                       # refuses while docs/unmet.md holds a row

Corners are the kit's: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (tt, ss, ff for short),
the other ends of the kit's temperature range tt_100C_1v80, ss_n40C_1v60, ff_100C_1v95,
and ss_125C_1v60, ff_125C_1v95 beyond it (in `fractionswing liberty`, `--corner all` is the
sign-off three, `--corner extra` the five beyond them; `make views` writes both). Liberty is committed at the
sign-off corners and at all five of corners.EXTRA (`lib/<p>/`, liberty.EXTRA_DONE).
VREF at each corner is one fact, in one place: what the library's VREF generator (vref_gen)
delivers at that corner's process, VDD and temperature, simulated into
`src/fractionswing/vref.yaml` and read through `src/fractionswing/corners.py` by every flow
(tt 1.604 V, ss 1.440 V, ff 1.727 V).

Targets the library states and does not yet meet are listed in `docs/unmet.md`; CI prints
that list at the end of every run. No test is skipped: a missing tool fails.
An unknown cell or corner, or a missing tool, stops with a one-line error and exit 2.

## Cells

| cell | function | pins |
|---|---|---|
| dsl_buf_x1 | X = A (7 sites) | A A_N -> X X_N |
| dsl_xor2_x1 | X = A ^ B (12 sites) | A A_N B B_N -> X X_N |
| dsl_term | load stage alone (terminates a pair; 6 sites) | A A_N |
| ls_c2d_x1 | CMOS A -> DSL pair, X = A | A -> X X_N |
| ls_d2c_x1 | DSL pair -> CMOS, X = A (8 sites) | A A_N -> X |
| ls_c2d_x2 | CMOS A -> DSL pair, two pull-downs per leg | A -> X X_N |
| ls_d2c_x2, ls_d2c_x4 | DSL pair -> CMOS, X = A, 2x / 4x driver | A A_N -> X |
| iso_d2c_lo_x1 | DSL pair -> CMOS, X = A & ~SLEEP (clamp 0 while asleep) | A A_N SLEEP -> X |
| iso_d2c_hi_x1 | DSL pair -> CMOS, X = A \| SLEEP (clamp 1 while asleep) | A A_N SLEEP -> X |
| vref_sw | VREF switch: VREF = VREF_IN while SLEEP = 0, VGND while SLEEP = 1 | SLEEP VREF_IN -> VREF |
| dsl_and2_x1 | X = A & B (10 sites) | A A_N B B_N -> X X_N |
| dsl_mux2_x1 | X = S ? A1 : A0 (37 sites, own tap column) | A0 A0_N A1 A1_N S S_N -> X X_N |
| dsl_and3_x1 | X = A & B & C (41 sites, own tap column) | A A_N B B_N C C_N -> X X_N |
| dsl_ao21_x1 | X = A1 & A2 \| B1 (43 sites, own tap column) | A1 A1_N A2 A2_N B1 B1_N -> X X_N |
| dsl_maj3_x1 | X = A&B \| B&C \| C&A (53 sites, two tap columns) | A A_N B B_N C C_N -> X X_N |
| vref_gen | makes VREF from VPWR (bias cell, 163 sites; docs/vref.md) | -> VREF |

All also have VREF (met2 track across the cell), VPWR, VGND, VPB, VNB (vref_gen only VREF,
VPWR, VGND: no nwell, its own tap ties the pwell to VGND; dsl_mux2_x1 and the issue-11 cells
after it likewise have no VPB/VNB: a cell whose diffusion would lie beyond LU.2's 15 um (less a 3 um margin) from
the taps beside it gets tap columns of its own from the generator, which tie its wells to
VPWR/VGND as the kit's tap cell does); vref_sw cuts
the track (left part VREF_IN, right part VREF, see docs/design.md section 9). Device sizes live
once in `src/fractionswing/cells/sizes.yaml`. Liberty (tt, ss, ff and the committed extra corners, `liberty.EXTRA_DONE`) and datasheets cover
every cell above; vref_gen is a bias cell there: no logic pin and no arc, its VREF an
output `pg_pin` (internal_power), dont_use, its static power as leakage.

Described but not yet in the library (`registry.DESCRIBED_MODULES`: module, hand-drawn
schematic, CDL, Verilog, vectors; issue 11): dsl_xor3_x1, dsl_ao22_x1, dsl_fa_x1,
cvsl_xor3_x1, cvsl_fa_x1. dsl_xor3_x1 and dsl_ao22_x1 are placed and routed (plans in
`cells/plans`) and clean in DRC, LVS and audit, but fail a library check: xor3's A arcs
switch 11.6 % faster from an idle pair than shortly after an edge at ss (the Liberty's
idle-pair accuracy, issue 13), ao22's A2_N leg idles 1 mV above the family's input band.
dsl_fa_x1 and the two CVSL cells have no routed placement yet. `docs/unmet.md` has the
figures.

## Adding a cell

A cell is described once, in `src/fractionswing/cells/<cell>.py`, and listed in
`registry.CELL_MODULES`:

    FUNCTION = "SUM = A ^ B ^ CIN; COUT = (A & B) | (A & CIN) | (B & CIN)"
    DESCRIPTION = "one sentence for the datasheet and the Verilog header"
    PINS = {"A": "input", "A_N": "input", ..., "VREF": "bias", "VPWR": "power", ...}
    DEVICES = {"MPA": ("p", "qa", "A_N", "VPWR", "load_p"), ...}   # kind, d, g, s, size key
    PLAN = {"sites": 7, "rows": {...}, "wires": [...]}             # stacked rows, grid units
    # or, for the search: ROWS = {"lo": [...], "p": [...], "hi": [...]}   # device order per row

FUNCTION uses Verilog operators (~ & ^ |) over input pins; a pin P with a pin P_N is a
pair. From this `cells/describe.py` derives pin kinds, the Liberty functions of both
legs and the characterization benches (every output-toggling single-input transition);
`fractionswing verilog` writes `verilog/<cell>.v`. Draw the schematic by hand in
`xschem/<cell>.sch` (the LVS reference), write its vectors in
`tests/cases/sim/<cell>.vec`, then `make views` regenerates LEF, CDL, Verilog, the
Liberty of every corner (characterizing only the cells whose layout or extraction
deck changed, one ngspice session per corner and cell, all cores) and the datasheets.

## How a cell is drawn

`src/fractionswing/tech/` knows sky130A: layer map and rules (`sky130.py`), the
double-height column template (`template.py`), and our laygo2 technology
(`laygo2_tech.py`: placement grid on our SITE, li1/met1/met2 routing grids on the hd
tracks, UserDefinedTemplates that draw nfet/pfet of any W, L and gate count).
`src/fractionswing/cells/` knows circuits: one module per cell says what sits where and
how nets are wired; `canvas.py` collects the shapes, pins and devices of a drawn cell.

The template is a row of columns on the hd li1 tracks (x = 0.23 + 0.46 k). Bottom to top:
lower NMOS row, gate-pad row, channel (one met1 track), PMOS row centred under the VPWR
rail, channel, pad row, upper NMOS row. A gate spans two columns of source/drain pitch,
which leaves room for two stacked licons on every gate pad and for li1 column wires
beside it: every source, drain, gate and via stack has two cuts (`fractionswing audit`).
The cost is area: dsl_xor2_x1 drawn this way took 21 sites (52.6 um^2; it is 12 on the
stacked rows below); only vref_gen is still drawn column by column. Implants and wells
match the kit at the cell edge so our cells abut each other and kit cells (taps, fill).

Three ways of drawing coexist. **Stacked rows** (issue 22; dsl_term 6 sites, dsl_buf_x1 7,
ls_d2c_x1 8; issue 23: dsl_and2_x1 10, dsl_xor2_x1 12): the module gives its netlist and a plan written by hand in grid units
(`PLAN`: x in quarter sites on a laygo2 grid, y as named levels of `tech/stacked.py`, no
nm), which `cells/stacked.py` renders and checks (devices against `DEVICES` and sizes, the
contacted pitch of each gate, every spacing to another net 5 nm over its rule, notches,
poly and pad licons to diffusion, room at the cell's edges). Cascodes sit next to the
bottom VGND rail, one PMOS band across VPWR, trees next to the top rail in the same
columns; a gate sits on the contacted pitch of its length and reaches a two-licon pad in
the channel beside its row. The load stage (`dsl_netlists.load_stage_plan`, six sites) puts
A's cascode at the bottom and A_N's at the top, so each input reaches the load fingers it
gates in its own channel and the inputs never cross; VREF climbs to the upper cascode on
met2. A load whose drain must leave through the channel of its own gate pad takes a poly
bar under (over) the band and a pad beside its fingers (levels `pb`, `pv`), so the drain's
column stays free: dsl_and2_x1 puts its cascodes two and two as the load stage does, the
tree's series half in the lower row and its parallel half in the upper one;
dsl_xor2_x1 puts all four cascodes in the lower row on one VREF poly bar (its pad in the
row between the stages, on the track), every load pad in the lower channel, and the
whole tree in one upper-row island whose inner nodes m1 and m2 are strapped on met2 over
the row. The cells drawn this way have no search behind them and no file in cells/plans.

The search: ls_c2d_x1, ls_c2d_x2, ls_d2c_x2, ls_d2c_x4, the iso and vref_sw cells and the
issue-11 cells but dsl_and2_x1 are described as their transistor netlist and a device order per row
(`DEVICES`, `ROWS`; no coordinate in
the module) and drawn by `cells/generator.py` on the dense template `tech/dense.py`: PMOS
gates on the 0.46 um site pitch (the fingers of one device join a single two-contact pad
on one of its own columns through a poly bar), NMOS gates of L <= 0.175 um likewise,
longer ones (the 0.30 um cascodes) on a column of their own; neighbours of one net share
their source/drain. An NMOS row may also be "spread" (every gate on a column of its own)
when its pads would not fit its band 0.92 um apart. The search, width by width from the
narrowest the rows allow: (1) every row variant (order reversed, devices turned, PMOS
diffusion breaks, dense or spread) at every row offset, scored by the column spans of
its nets; (2) for the best of those, the pad columns and bands by a beam search that
keeps pads, poly bars and gate fingers of different nets apart and leaves every signal's
PMOS source/drain one open side; (3) the best-scored plans are routed. The router joins
every net by name in the two channels: li1 along a column where a net's terminals line up,
else a trunk (met1 track, or one of the met2 trunks) assigned first-fit with a two-cut
junction per column, and an li1 riser beside the PMOS diffusion for a net in both channels.
The nets' choices are searched depth first within a budget, then, where that runs out,
exactly: a CP-SAT model (OR-Tools, `ortools` in requirements.txt) with one option per
net and every pair of parts of different nets that would come too close excluded, solved
on one worker with a fixed seed and at most `ROUTE_CONFLICTS` (20000) conflicts per
placement: within that count it finds a routing or proves there is none, past it the
placement counts as not routing (the three-input cells were out of the depth-first
budget's reach; the committed plans route within 4904 conflicts).
No met2 crosses the VPWR rail (a block's power grid drops its via stacks there). The plan
found (and the exact search's pick) is committed in cells/plans (keyed by the cell's
description, its sizes and GENERATOR_EPOCH; `FS_PLANS` names another folder), so a clean
clone draws every cell without searching. A cell with no committed plan is searched over
at most `--placements N` placements (`fractionswing build` and `cells`; default
`generator.PLACEMENTS`, 1000: the small cells searched afresh route at placement 153-770),
each printed as "placement k of N"; if none routes, one line names the cell and the count
and the command exits 2. A described cell with no plan (dsl_fa_x1, cvsl_xor3_x1,
cvsl_fa_x1) is refused at once with the docs/unmet.md row it belongs to, unless
`--placements N` asks for the search anyway.

What the generator cannot do yet: NMOS fingers other than 0.59 um and NMOS nf > 1 (list
several devices instead); PMOS nf > 2 or L > 0.175 um; more than three device rows; a
second VREF row (VREF gates must sit in the lower row). It never routed dsl_xor2_x1 (the
two pad bands were full and the lower channel's three trunks overflowed); that cell is
drawn on the stacked rows now.

laygo2 0.6.9's own GDS writer has wrong units, so designs are written by walking the
laygo2 Design with gdstk (flows/build.py). Only gdstk wheels are needed; laygo2 imports
numpy, pyyaml and matplotlib.

## Sign-off, views and the block

- Every gate is tested at its limit (issue 24): a damage just past it fails and one just
  inside it passes, on each side, and one item failing among passing ones names that item
  alone; each least or greatest value is tested with its inputs in both orders; a missing,
  cut or garbled input (a tool's report, a LEF, a Liberty, Icarus output, a schematic) is an
  error, never a pass. DRC: a met1 gap of 0.135 um fails in both decks and 0.14 passes; a
  0.139 um gap is caught by KLayout alone (m1.2 and its off-grid rule: Magic snaps the shape
  onto its grid and reads 0.14), a cell without taps by Magic alone (nwell.4, LU.2, LU.3);
  the verdict needs both decks clean. LVS: netgen's 1 % W and L tolerance (kit setup),
  just past and just inside on both sides; `cdl/<cell>.cdl` is held to the schematic's
  netlist exactly, since a size change inside netgen's tolerance still matches. LEF: every
  port must cover its pin's drawn shape and lie on it, to one database unit (0.001 um).
  Block SDC: tests/test_block_sdc.py holds every block's SDC to its stated timing and the
  flow to one RC corner per process corner. Liberty internal_power and its max_transition /
  max_capacitance limits are compared with a bench of their own (`flows/powercheck.py`,
  tests/test_liberty_power.py: driver, cell and receiver on supplies of their own, and
  OpenSTA at 0.95x / 1.05x the table edges). Planted faults on hand-written files are
  patches in `tests/cases/faults/`.
- LVS (`flows/lvs.py`): Magic `ext2spice lvs` against the xschem netlist of the
  hand-drawn schematic, netgen with the kit's `sky130A_setup.tcl`; a pass is a unique
  match with no property errors and the schematic's ports in the cell's PINS order (netgen
  pairs top-level pins by name, so flows/lvs.py checks the order itself).
- Audit (`flows/audit.py`, `flows/rails.py`): contacts per node; an uncontacted
  source/drain between channels passes only if `cdl/<cell>.cdl` makes its net a
  series-stack inner net held wholly there. VPWR/VGND met1 and VREF met2 must join
  the neighbour on DRAWN metal (a row of copies R0 R0 MY R0, pin shapes ignored),
  every pin shape lies on drawn metal, and the LEF's rail ports span the cell.
- Liberty cross-checks (`flows/libcheck.py`, tests/test_liberty_arcs.py): every
  `function` against `verilog/<cell>.v` in Icarus over all input combinations, every
  `timing_sense` derived from function and `when`, timing groups from every input
  leg (A and A_N alike), and a spot point of every arc (plus caps and leakage)
  re-simulated at the data's VREF within 10 %, also from the idle (DC) pair alone.
  CI re-simulates tt, ss, ff; `make libcheck-all` every committed corner (sign-off and
  liberty.EXTRA_DONE). Every committed corner is read by OpenSTA, regenerated and checked
  against Verilog in CI.
- STA vs SPICE (`flows/pathcheck.py`, tests/test_sta_path.py): OpenSTA on the
  committed Liberty against ngspice of the same extracted path ls_c2d -> buf -> buf
  -> xor2 -> ls_d2c, 0 and 5 fF per leg, tt and ss, within 10 % on rise and fall;
  `make pathcheck` prints every figure, report_power at 100 MHz and 1 GHz included.
- Simulation (`flows/sim.py`): one ngspice session per corner over R+C extracted
  netlists; DSL inputs come from an extracted ls_c2d_x1, outputs feed an extracted
  dsl_term plus wire; expected values come from Icarus running `verilog/<cell>.v`;
  levels are checked against the stated swing (`src/fractionswing/design/swing.yaml`).
- Margins (`flows/margins.py`, issue 14; `make margins` -> `docs/margins.md` and its
  plot): every cell in the sim bench above over process tt/ss/ff/sf/fs x -40/25/125 C x
  VDD 1.62/1.80/1.98 V x VREF (vref_gen's, simulated at each condition by
  `design/bias.vref_table`, and +-5 %), a VREF window per process and temperature, and
  200 mismatch Monte Carlo samples (kit `<process>_mm`, `setseed k; mc_source`) at tt
  and at the worst grid point. One ngspice session per condition (and bench length),
  3 at once. CI runs the reduced set `ci` (tests/test_margins.py: sf/fs at -40/125 C,
  1.62/1.98 V, three VREFs, 8 samples, plus cells damaged by a doubled cascode L or a 3x
  load). Failing points are listed in `docs/unmet.md` (rows "margins: <cell> <check>").
- Extraction (`flows/pex.py`): Magic R+C and C-only, run under `setarch -R` where the
  host allows it (with address randomization Magic's R+C netlist of the same GDS varied
  in a capacitance's last digit from run to run; tests/test_pex.py checks six runs
  agree). Another host may still print the other digit, so the Liberty records and
  checks each cell's layout and extraction deck (`pex.source_sha`), not its netlist.
- Liberty (`flows/char.py`, `flows/liberty.py`): NLDM 7x7 tables on the extracted
  netlists; true and complement pins are pins of their own (OpenSTA ignores
  `complementary_pin`); a DSL output's load axis is the total capacitance per leg as
  STA computes it (receiver pin capacitance + wire; the tables are simulated with one
  receiving dsl_term, a DSL output with no receiver is outside them and below
  min_capacitance); every delay and transition entry is the slower of the pair idle at
  DC and 6 ns after an edge; internal_power holds the whole pair event (the cell's and
  its receiving load stage's supplies, minus what STA adds as switching power) and
  leakage_power the static power of a pair that toggles (each load stage 5 ns after an
  edge), see the Liberty header. The raw characterization (`lib/*/*.char.json`) is
  committed so the Liberty's exact regeneration is checked without re-simulating.
  Characterization runs one ngspice session per corner and cell (FS_JOBS at once,
  default all cores) and re-simulates only cells whose extracted netlist changed (all
  of them when VREF or a support cell of the benches changed: ls_c2d_x1, dsl_buf_x1,
  dsl_term).
- Block (`flows/block.py`, `block/flow.tcl`, `block/sta.tcl`): any design folder
  `block/<design>/` with a `design.yaml` (ports, floorplan as die size or utilization,
  SDC, testbench, instances as `[name, cell, {pin: net}]` with `for` loops; a DSL pin
  `X: n` also connects `X_N` to `n_n`; or `synth: {rtl: file}` for a kit-only design
  that Yosys maps onto the kit's cells at every run) is routed and checked; `make block`
  does every folder whose cells all have a layout (the others are named in one line
  each), `make block DESIGN=slice` one (a design whose cells lack a layout stops with a
  one-line error naming them). The Verilog netlist is generated from the
  description (`fractionswing block --netlist <design>` writes the committed
  `block/<design>/<design>.v`; the flow fails if the two differ) and every net must have
  exactly one driver (a cell output or a top input; two outputs tied, or a read net with
  none, stop the flow). Our OpenROAD Tcl builds unithd rows with our SITE as additional
  rows, places the kit's taps and fill, draws VPWR/VGND followpins from the unithd rows
  only with the met4 stripes as the block's VPWR/VGND pins, strings VREF as a met3
  stripe per double-height row with two via2 into each cell (on the VREF part of its
  met2 track) and a met4 trunk to the block's VREF pin, or, in a design that makes its
  VREF (vref_gen -> vref_sw, csa4), places vref_gen and vref_sw first, abutting and
  fixed (vref_gen's track joins vref_sw's VREF_IN in drawn metal; the taps go around
  them), puts no via on vref_gen and only on vref_sw's VREF part, and leaves out the
  VREF pin, routes (global route, `repair_antennas` with the kit's diode_2,
  detailed route, `check_antennas` must be 0), extracts OpenRCX parasitics with the
  platform's `rcx_patterns.rules` and runs STA on them at tt/ss/ff (kit Liberty + ours;
  the slack must be >= 0 at each; a design's `paths` are reported port to port, and
  `report_power` with every input toggling `activity` times per clock period, `quiet`
  inputs held, gives the energy per operation = total power x period), and writes the block's abstract LEF (VPWR/VGND pins).
  The GDS is merged with ORFS's def2stream.py and every routed net gets a name label (text
  purpose: a name, not a port). Checks: Magic and KLayout DRC 0, netgen LVS with VPWR and
  VGND as ports (the kit's SPICE netlists for kit cells: the kit's CDL names devices
  `nfet_01v8`, which the setup does not equate with Magic's names; our CDL for ours), an
  exhaustive gate-level simulation against a behavioural model (slice: every ordered pair
  of the 8 input vectors), ngspice on Magic's R+C extraction of the whole block for the
  design's `spice` path (slice: clock -> ra -> ls_c2d -> dsl_buf -> dsl_xor2 -> ls_d2c ->
  ry/D, rising and falling) within 15 % of STA's arrival at tt (with `spice: sleep:` also a
  sleep/wake cycle: the probe at its stated clamp while asleep and its delay after the
  wake edge), and each DSL pair's routed
  leg lengths (X vs X_N) from the DEF with each leg's wire capacitance from the SPEF. Results: `build/block/<design>/report.md`; the
  picture `docs/img/block_<design>.png` (routing layers only). Only our cells the design
  instantiates are read (their LEF, GDS, CDL and Verilog model). The test (tests/test_block.py) runs the slice in
  about 3 minutes with a damage test per check.

  ![routed slice](docs/img/block_slice.png)

  slice (measured for issue 15 with the cells as built then; its STA figures used the
  Liberty then committed, which predated those layouts): 309 um^2 of cells on a 60.7 x 65.3 um die
  (11 %), 2 antenna diodes; worst slack at 10 ns: tt 8.65, ss 8.21, ff 8.77 ns; clock ->
  ry/D: STA 0.945 ns, ngspice of the extracted block 1.029 ns rising / 0.826 ns falling
  (STA -8.2 % of the slower); pair legs X / X_N (um): pa 5.36/7.56, pb 7.78/2.30, pc
  4.94/8.90, pa2 11.54/5.80, px 9.70/10.34 (the legs are routed independently: up to
  5.7 um apart), their wire capacitance from the SPEF (fF) pa 0.63/0.94, pb 1.08/0.28,
  pc 0.76/1.49, pa2 1.52/0.78, px 1.53/1.49.

  csa4 (issue 15), the demonstrator: a 4-bit DSL carry-select adder {CO, S} = A + B + CI
  with SLEEP, whose `design.yaml` is written by `block/csa4/make_design.py` from a short
  description (ls_c2d inputs; ripple chains for carry 0 and 1 of dsl_fa_x1, with
  dsl_xor3_x1 + dsl_maj3_x1 on chain 0's last bit; dsl_mux2_x1 / dsl_ao22_x1 selection on
  CI, CO = G | CI & P with dsl_ao21_x1 and the group propagate from dsl_xor2_x1,
  dsl_and3_x1, dsl_and2_x1; iso_d2c_lo/hi outputs, S = 1010 and CO = 0 asleep; vref_gen ->
  vref_sw on SLEEP; a dsl_term added by rule on each DSL pair no load stage reads; a CVSL
  side path SC[1:0] checking S[1:0] through ls_d2c_x1/x2/x4, kit inverters, cvsl_fa_x1
  and cvsl_xor3_x1): 48 instances, all 22 first-release cells
  (tests/test_block_csa4.py checks the list against the registry). Its exhaustive
  gate-level check (tests/cases/csa4_tb.v: 512 vectors, each awake and asleep, 1024
  checks, VREF = ~SLEEP) passes on the cells' Verilog models. It is not routed yet: ten
  of its cells (registry.DESCRIBED_MODULES) have no layout, so `make block` leaves it
  out and `make block DESIGN=csa4` stops naming them; the VREF-inside scheme it needs is
  routed and signed off on tests/cases/vref_island (vref_gen, vref_sw, ls_c2d, dsl_buf,
  iso: DRC 0/0, LVS match; ngspice of the extracted block with vref_gen: a -> y 0.519 /
  0.338 ns vs STA 0.591 ns (+14.0 %), y at 0.8 uV asleep, valid 2.74 ns after the wake
  edge). csa4's bench is the carry ripple A[0] -> CO (B = 1111) and then a sleep/wake
  cycle with A[0] = 1 (CO clamped to 0, then back to 1).

  csa4_kit, the comparison: the same adder (block/csa4_kit/csa4_kit_rtl.v, no SC) from
  kit cells only, Yosys (abc -D 300 on the tt Liberty) then the same flow: 26 cells,
  150.1 um^2 of logic (191.0 um^2 with taps), DRC 0/0, LVS match, 1024 vectors pass.
  OpenRCX STA, port to port (tt / ss / ff, ns): A[0] -> CO 1.020 / 2.031 / 0.596,
  A[0] -> S[3] 1.063 / 2.133 / 0.657, CI -> CO 1.038 / 2.045 / 0.600, CI -> S[3]
  1.081 / 2.146 / 0.661; ngspice of the extracted block, A[0] -> CO at tt: 1.086 ns
  rising / 1.182 ns falling (STA -13.7 %). Energy per add (report_power, every input but
  SLEEP toggling 0.5 per 10 ns): tt 374 fJ (37.4 uW, leakage 49 pW), ss 301 fJ, ff 425 fJ.
  `tests/test_block_csa4.py` routes csa4_kit and vref_island (about 2 minutes).

  ![routed csa4_kit](docs/img/block_csa4_kit.png)

## Layout of the repository

    src/fractionswing/tech/     sky130A: layers, rules, template, laygo2 technology
    src/fractionswing/cells/    cell generators, sizes.yaml, plots
    src/fractionswing/flows/    build, drc, audit, kitxor, lvs, pex, cdl, sim, char,
                                liberty, lef, datasheet, block (one module per flow)
    src/fractionswing/design/   circuit-design benches behind `fractionswing vref`
    xschem/                     hand-drawn schematics (the LVS reference)
    verilog/ lef/ lib/ cdl/     committed views; docs/cells/ datasheets
    spice/                      benches; docs/design.md the circuit design
    block/                      flow.tcl, sta.tcl; block/<design>/: design.yaml, generated netlist, SDC
    tests/                      pytest (tests/cases: inputs we wrote; tests/fixtures: taken)
    bench/                      benchmarks that print timings
    build/                      everything generated (never committed)
