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
xschem, openroad) or a missing `$PDK_ROOT/sky130A`. Python 3.11 (`python3.11`) is used for
the venv; packages are pinned in `requirements.txt`.

## Ten minutes with one cell

    .venv/bin/fractionswing build dsl_xor2_x1    # GDS, .mag, PNG, CDL, LEF under build/
    .venv/bin/fractionswing drc dsl_xor2_x1      # Magic + KLayout, between kit taps and in arrays
    .venv/bin/fractionswing audit dsl_xor2_x1    # nodes held by a single contact (want none)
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
    fractionswing cells [-j N]                         # all cells, progress per cell
    make block                                         # the routed demonstrator block/slice
    make bench                                         # timings (bench/*.py print figures)

Corners are the kit's: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (tt, ss, ff for short).
An unknown cell or corner, or a missing tool, stops with a one-line error and exit 2.

## Cells

| cell | function | pins |
|---|---|---|
| dsl_buf_x1 | X = A | A A_N -> X X_N |
| dsl_xor2_x1 | X = A ^ B | A A_N B B_N -> X X_N |
| dsl_term | load stage alone (terminates a pair) | A A_N |
| ls_c2d_x1 | CMOS A -> DSL pair, X = A | A -> X X_N |
| ls_d2c_x1 | DSL pair -> CMOS, X = A | A A_N -> X |

All also have VREF (met2 track across the cell), VPWR, VGND, VPB, VNB. Device sizes live
once in `src/fractionswing/cells/sizes.yaml`.

## How a cell is drawn

`src/fractionswing/tech/` knows sky130A: layer map and rules (`sky130.py`), the
double-height column template (`template.py`), and our laygo2 technology
(`laygo2_tech.py`: placement grid on our SITE, li1/met1/met2 routing grids on the hd
tracks, UserDefinedTemplates that draw nfet/pfet of any W, L and gate count).
`src/fractionswing/cells/` knows circuits: one module per cell says what sits in which
column and how nets are wired; `canvas.py` draws the devices, pads and contacts.

The template is a row of columns on the hd li1 tracks (x = 0.23 + 0.46 k). Bottom to top:
lower NMOS row, gate-pad row, channel (one met1 track), PMOS row centred under the VPWR
rail, channel, pad row, upper NMOS row. A gate spans two columns of source/drain pitch,
which leaves room for two stacked licons on every gate pad and for li1 column wires
beside it: every source, drain, gate and via stack has two cuts (`fractionswing audit`).
The cost is area: dsl_xor2_x1 is 21 sites (52.6 um^2). Implants and wells match the kit at
the cell edge so our cells abut each other and kit cells (taps, fill).

Two generators coexist. dsl_buf_x1, dsl_term and ls_d2c_x1 are described as their
transistor netlist and a device order per row (`DEVICES`, `ROWS`; no coordinate in the
module) and drawn by `cells/generator.py` on the dense template `tech/dense.py`: PMOS
gates on the 0.46 um site pitch (the fingers of one device join a single two-contact pad
on one of its own columns through a poly bar), NMOS gates of L <= 0.175 um likewise,
longer ones (the 0.30 um cascodes) on a column of their own; neighbours of one net share
their source/drain. The generator tries row offsets, device turns, diffusion breaks and
pad columns/bands (narrowest cell first, candidates ordered by a crowding score), places
the rows as laygo2 instances on a column grid and routes every net by name in the two
channels: li1 along a column where a net's terminals line up, else a trunk (met1 track,
or one of the met2 trunks) assigned first-fit with a two-cut junction per column, and an
li1 riser beside the PMOS diffusion for a net in both channels. No met2 crosses the VPWR
rail (a block's power grid drops its via stacks there). The plan found is remembered in
build/plans. dsl_xor2_x1 and ls_c2d_x1 are still drawn column by column (`canvas.py`).

laygo2 0.6.9's own GDS writer has wrong units, so designs are written by walking the
laygo2 Design with gdstk (flows/build.py). Only gdstk wheels are needed; laygo2 imports
numpy, pyyaml and matplotlib.

## Sign-off, views and the block

- LVS (`flows/lvs.py`): Magic `ext2spice lvs` against the xschem netlist of the
  hand-drawn schematic, netgen with the kit's `sky130A_setup.tcl`; a pass is a unique
  match with no property errors.
- Simulation (`flows/sim.py`): one ngspice session per corner over R+C extracted
  netlists; DSL inputs come from an extracted ls_c2d_x1, outputs feed an extracted
  dsl_term plus wire; expected values come from Icarus running `verilog/<cell>.v`;
  levels are checked against the stated swing (`src/fractionswing/design/swing.yaml`).
- Liberty (`flows/char.py`, `flows/liberty.py`): NLDM 7x7 tables on the extracted
  netlists; true and complement pins are pins of their own (OpenSTA ignores
  `complementary_pin`); a DSL output's load axis is wire capacitance on top of one
  receiving load stage. The raw characterization (`lib/*/*.char.json`) is committed so
  the Liberty's exact regeneration is checked without re-simulating.
- Block (`flows/block.py`, `block/slice/`): our own OpenROAD Tcl builds unithd rows
  with our SITE as additional rows, places the kit's taps and fill, draws VPWR/VGND
  followpins from the unithd rows only, strings VREF as a met3 stripe per
  double-height row with two via2 into each cell and a met4 trunk to the block's
  VREF pin, routes, merges the GDS with ORFS's def2stream.py, and checks it: Magic
  and KLayout DRC, netgen LVS (the kit's SPICE netlists for kit cells: the kit's CDL
  names devices `nfet_01v8`, which the setup does not equate with Magic's names) and
  a gate-level simulation.

## Layout of the repository

    src/fractionswing/tech/     sky130A: layers, rules, template, laygo2 technology
    src/fractionswing/cells/    cell generators, sizes.yaml, plots
    src/fractionswing/flows/    build, drc, audit, kitxor, lvs, pex, cdl, sim, char,
                                liberty, lef, datasheet, block (one module per flow)
    src/fractionswing/design/   circuit-design benches behind `fractionswing vref`
    xschem/                     hand-drawn schematics (the LVS reference)
    verilog/ lef/ lib/ cdl/     committed views; docs/cells/ datasheets
    spice/                      benches; docs/design.md the circuit design
    block/slice/                demonstrator netlist, SDC, OpenROAD flow
    tests/                      pytest (tests/cases: inputs we wrote; tests/fixtures: taken)
    bench/                      benchmarks that print timings
    build/                      everything generated (never committed)
