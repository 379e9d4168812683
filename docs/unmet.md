# Unmet figures

The one list of every figure the library states as a target and does not yet meet.
`.ci/run` prints it at the end of every run; `make release` refuses while it holds a row.
A row leaves this list only when the figure is measured as met (say where in the issue
note). Add a row whenever a target is stated and not met; never drop a target instead.

| figure | target | measured | where measured | issue |
|---|---|---|---|---|
| dsl_xor2_x1 area | <= 26 um^2 | 52.6 um^2 | lef/dsl_xor2_x1.lef | 10 |
| dsl_buf_x1 area | <= 13 um^2 | 27.5 um^2 | lef/dsl_buf_x1.lef | 10 |
| xor2 worst delay vs sky130_fd_sc_hd__xor2_1 (tt, 5 fF/leg, extracted) | <= 0.45x | 0.62x (193 vs 312 ps) | `make compare` (docs/compare.md) | 10 |
| buf worst delay vs sky130_fd_sc_hd__buf_1 (tt, 5 fF/leg, extracted) | <= 0.6x | 0.84x (141 vs 168 ps) | `make compare` (docs/compare.md) | 10 |
| buf worst delay vs buf_1 with no wire | <= 1.0x | 1.06x at tt (105 vs 99 ps), 1.09x ss, 1.03x ff | `make compare` (docs/compare.md) | 10 |
| extraction penalty, xor2 worst delay extracted / schematic | <= 1.35 | 1.83 | issue 10 table | 10 |
| xor2 energy/op at 1 GHz vs xor2_1 | <= 1.5x | 3.6x with one input per op in turn (issue 10's pattern), 14.4x with both inputs at once (160 vs 11 fJ: the kit's output does not toggle) | `make compare` (docs/compare.md) | 10 |
| xor2 static current 5 ns after an edge | <= 3 uA | 10.3 uA worst (tt, 5 fF/leg); 0.11 uA at DC | `make compare` (docs/compare.md) | 10 |
| Liberty-based power on a toggling DSL path vs SPICE (100 MHz, 1 GHz), with no wire | within 20 % | 0 fF/leg at 100 MHz: tt +30.5 % (STA vs SPICE 92.7 uW), ss +30.2 % (61.0 uW): the held input pair of xor2 is charged the after-edge static of a toggling pair, which Liberty leakage cannot tell from an idle one; 1 GHz +8.2 / +9.2 %, and 5 fF/leg within 10 % at both frequencies (issue 13 row met) | `make pathcheck` (flows/pathcheck.py), docs/design.md section 8 | 13 |
| Liberty leakage of a load stage at ss_n40C_1v60 vs its spot re-simulation (`make libcheck-all`) | within 10 % (libcheck.ACCURACY) | +17.3 % on every cell with a DSL input (dsl_term 1339.0 nW in the Liberty, 1141.4 nW re-simulated at slew 0.13 ns, 6.5 fF per leg); every timing table there within 2.6 % (idle pair 3.0 %), the other four committed corners' static values within 5.2 %. The after-edge static power of a load stage at ss -40 C grows 3.5x with the input slew (888..2602 nW at 5 fF, 0.02..1.2 ns) and with the wire; liberty.stage_static_nW takes the mean over all slews at 5 fF, which the spot's 0.13 ns edge does not see (the data agree with the re-simulation at its point: ~1150 nW interpolated). Plan: state the leakage at a reference slew (or per-slew energy) and re-render every corner, which moves the sign-off power figures (pathcheck) too | `make libcheck-all` (tests/test_liberty_arcs.py::test_spot_every_arc_every_corner[ss_n40C_1v60]) | 13 |
| margins: dsl_buf_x1 rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v98 VREF-5% (1.663 V) (swing margin -79 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: dsl_buf_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 69/135 grid points fail, 201 MC samples; nearest nominal tt_025C_1v80 mc13 (1.604 V); worst sf_125C_1v98 mc1021 (1.808 V) (swing margin -243 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a target change for the lead) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: dsl_term rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v62 VREF-5% (1.386 V) (swing margin -21 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: dsl_term swing over the issue-14 grid (full set) | every point passes (swing) | 55/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1051 (1.808 V) (swing margin -236 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a target change for the lead) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: dsl_xor2_x1 rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v98 VREF-5% (1.663 V) (swing margin -155 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: dsl_xor2_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 80/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1146 (1.808 V) (swing margin -264 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a target change for the lead) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: ls_c2d_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 71/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1144 (1.808 V) (swing margin -235 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a target change for the lead) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: ls_d2c_x1 rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v62 VREF-5% (1.386 V) (swing margin -21 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: ls_d2c_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 55/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1166 (1.808 V) (swing margin -228 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a target change for the lead) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| first-release cell count | 22 cells | 12 laid out and signed off (dsl_buf_x1, dsl_xor2_x1, dsl_term, ls_c2d_x1, ls_d2c_x1, ls_c2d_x2, ls_d2c_x2, ls_d2c_x4, iso_d2c_lo_x1, iso_d2c_hi_x1, vref_sw, vref_gen); the ten issue-11 cells are described (schematic, module, CDL, Verilog, vectors) but the dense generator does not route a load stage plus a differential tree (registry.DESCRIBED_MODULES) | src/fractionswing/cells/registry.py | 11 |
| 4-bit carry-select adder block routed and signed off | done | only block/slice (7 cells) | issue 15 | 15 |
| `fractionswing sim` at every sign-off corner | every cell passes | 10 of 11 cells at ff_n40C_1v95: dsl_xor2_x1's A pair high leg 1.003..1.041 V above swing.yaml's 1.033 V (an envelope measured with the previous ls_c2d_x1 driver; sim_bands.yaml's reasoned limit is 1.05 V); tt and ss pass | `fractionswing sim --corner ff` | 10 |
