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

    .venv/bin/fractionswing build dsl_buf_x1   # build/gds/, build/mag/, build/png/dsl_buf_x1.png
    .venv/bin/fractionswing drc dsl_buf_x1     # between kit taps and in abutment arrays
    .venv/bin/fractionswing audit dsl_buf_x1   # nodes held by a single contact (want none)
    .venv/bin/fractionswing vref --sweep       # VREF window and static-current law (docs/design.md)

Other commands: `fractionswing cells [-j N]` (all cells, progress per cell),
`make bench` (build and DRC timings). Still to come, with their issues:
`fractionswing lvs`, `fractionswing sim --corner tt,ss CELL...`,
`fractionswing liberty --corner tt_025C_1v80`, `make block`.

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
The cost is area: dsl_buf_x1 is 11 sites (27.5 um^2). Implants and wells match the kit at
the cell edge so our cells abut each other and kit cells (taps, fill).

laygo2 0.6.9's own GDS writer has wrong units, so designs are written by walking the
laygo2 Design with gdstk (flows/build.py). Only gdstk wheels are needed; laygo2 imports
numpy, pyyaml and matplotlib.

## Layout of the repository

    src/fractionswing/tech/     sky130A: layers, rules, template, laygo2 technology
    src/fractionswing/cells/    cell generators, sizes.yaml, plots
    src/fractionswing/flows/    build, drc, audit, kitxor (one module per flow)
    src/fractionswing/design/   circuit-design benches behind `fractionswing vref`
    spice/ xschem/              benches and hand-drawn schematics
    tests/                      pytest (tests/cases: inputs we wrote; tests/fixtures: taken)
    bench/                      benchmarks that print timings
    build/                      everything generated (never committed)
