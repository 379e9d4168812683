# Unmet figures

The one list of every figure the library states as a target and does not yet meet.
`.ci/run` prints it at the end of every run; `make release` refuses while it holds a row.
A row leaves this list only when the figure is measured as met (say where in the issue
note). Add a row whenever a target is stated and not met; never drop a target instead.

| figure | target | measured | where measured | issue |
|---|---|---|---|---|
| dsl_xor2_x1 area | <= 26 um^2 | 30.0 um^2 (12 sites on the stacked rows since issue 23; 52.6 um^2 at 21 sites before) | lef/dsl_xor2_x1.lef | 10 |
| dsl_xor2_x1 width on the stacked rows | <= 11 sites (27.5 um^2) | 12 sites (30.0 um^2): four L 0.30 cascodes in one row take 39 quarter sites (a 6-quarter contacted pitch each, 5-quarter diffusion gaps) where 11 sites offer 38, and two of them in the other row (the AND2 arrangement) leave qa and qa_n, which the XOR tree needs together, in different channels; docs/design.md section 10 | lef/dsl_xor2_x1.lef | 23 |
| dsl_buf_x1 area | <= 13 um^2 | 17.5 um^2 (7 sites on stacked rows since issue 22; 27.5 um^2 at 11 sites before) | lef/dsl_buf_x1.lef | 10 |
| xor2 worst delay vs sky130_fd_sc_hd__xor2_1 (tt, 5 fF/leg, extracted) | <= 0.45x | 0.64x (198 vs 312 ps; worst edge B fall (A=0) from DC) on the 12-site stacked rows of issue 23, both histories timed; ss 0.70x, ff 0.56x; 0.74x (231 ps) for the 21-site layout on the same bench. A netlist-only estimate with every tree nfet twice as wide gives 0.47x (docs/design.md section 10), not drawable in 12 sites | `fractionswing compare --corner tt,ss,ff --wire 0,5 --report docs/compare.md dsl_buf_x1 dsl_xor2_x1 dsl_and2_x1` at 2b9291c, re-run at d413102 with every figure the same (docs/compare.md) | 10, 23 |
| buf worst delay vs sky130_fd_sc_hd__buf_1 (tt, 5 fF/leg, extracted) | <= 0.6x | 0.74x (124 vs 168 ps, A rise from DC, both histories timed) on the 7-site stacked rows of issue 22 (0.84x, 142 ps, at 11 sites); ss 0.75x, ff 0.71x | `fractionswing compare --corner tt,ss,ff --wire 0,5 --report docs/compare.md dsl_buf_x1 dsl_xor2_x1 dsl_and2_x1` at 2b9291c, re-run at d413102 with every figure the same (docs/compare.md) | 10 |
| dsl_and3_x1 worst delay vs sky130_fd_sc_hd__and3_1 with no wire (issue 10: no cell slower than its kit counterpart with no wire) | <= 1.0x | 1.20x at tt (214 vs 178 ps), 1.17x ss (339 vs 291), 1.21x ff; also slower with 5 fF/leg: 1.17x tt (266 vs 228 ps), 1.10x ss. The worst edge is A rise (B=1, C=1): A on top of the three-high X_N series stack (qa over qb over qc), so X_N falls through three devices (`make compare` at 6885e31, the stacked-row dsl_buf_x1 driving every DSL bench) | `make compare` at 6885e31 (each arc timed once, in its walk; docs/compare.md of issue 23 holds only the stacked-row cells, and this cell's both-history figures are not measured yet) | 10 |
| dsl_ao21_x1 worst delay vs sky130_fd_sc_hd__a21o_1 with no wire (issue 10: no cell slower than its kit counterpart with no wire) | <= 1.0x | 1.05x at tt (195 vs 186 ps), 1.07x ss (302 vs 283), 0.98x ff; 1.03x tt with 5 fF/leg (234 vs 228 ps), 1.04x ss, 0.97x ff. Worst edge A2 fall (A1=1, B1=0) on both sides; dsl_maj3_x1 is 0.48-0.59x maj3_1 everywhere | `make compare` at 6885e31 (each arc timed once, in its walk; docs/compare.md of issue 23 holds only the stacked-row cells, and this cell's both-history figures are not measured yet) | 10 |
| extraction penalty, xor2 worst delay extracted / schematic, at every wire | <= 1.35 | 1.33 at tt with 5 fF per leg (ss 1.32, ff 1.30: met there), 1.47 with no wire (ss 1.47, ff 1.43); 1.37 / 1.50 for the 21-site layout on the same bench (1.83 in issue 10's table) | `fractionswing compare --corner tt,ss,ff --wire 0,5 --report docs/compare.md dsl_buf_x1 dsl_xor2_x1 dsl_and2_x1` at 2b9291c, re-run at d413102 with every figure the same (docs/compare.md) | 10, 23 |
| xor2 energy/op at 1 GHz vs xor2_1 | <= 1.5x | 3.2x with one input per op in turn (issue 10's pattern: 90.3 vs 28.2 fJ), 13.4x with both inputs at once (143.4 vs 10.7 fJ: the kit's output does not toggle), tt with 5 fF per leg, 12 sites; 98.6 / 157.3 fJ for the 21-site layout | `fractionswing compare --corner tt,ss,ff --wire 0,5 --report docs/compare.md dsl_buf_x1 dsl_xor2_x1 dsl_and2_x1` at 2b9291c, re-run at d413102 with every figure the same (docs/compare.md) | 10 |
| xor2 static current 5 ns after an edge | <= 3 uA | 9.30 uA worst (tt, 5 fF/leg; 10.25 uA for the 21-site layout); 0.11 uA at DC | `fractionswing compare --corner tt,ss,ff --wire 0,5 --report docs/compare.md dsl_buf_x1 dsl_xor2_x1 dsl_and2_x1` at 2b9291c, re-run at d413102 with every figure the same (docs/compare.md) | 10 |
| STA vs SPICE on the DSL path (ls_c2d_x1 -> dsl_buf_x1 -> dsl_buf_x1 -> dsl_xor2_x1 -> ls_d2c_x1), delay on rise and fall | within 10 % (issue 13) | ss_100C_1v60 wire 0 fF dsl3 r: STA 0.4661 ns, SPICE 0.4154 ns (+12.2%), the three DSL stages' rise with no wire at ss, since dsl_xor2_x1's redraw on the stacked rows (issue 23); their fall +10.0 % (0.4529 / 0.4118 ns), with 5 fF +2.5 / +4.4 %, the whole path +0.1..+5.1 %, tt within. STA is the pessimistic side: each cell's Liberty holds the slower of an idle pair and one 6 ns after an edge, while the path's SPICE takes one history for all three stages at once; which stage's table carries the excess was not probed. Plan: compare the XOR2's A arc at this point stage by stage (its Liberty against the path's u4 crossing) | `make pathcheck`, tests/test_sta_path.py (`fractionswing pathcheck --corner tt,ss` at 703d656) | 13 |
| Liberty-based power on a toggling DSL path vs SPICE (100 MHz, 1 GHz), with no wire | within 20 % | 0 fF/leg at 100 MHz: tt +37.9 % (STA 108.3 vs SPICE 78.5 uW), ss +37.9 % (70.5 vs 51.1 uW) with the 12-site dsl_xor2_x1 of issue 23 (`fractionswing pathcheck --corner tt,ss` at 703d656; +32.3 % and +30.2 % at c6ec745 with the 21-site one): the held input pair of xor2 is charged the after-edge static of a toggling pair, which Liberty leakage cannot tell from an idle one; 1 GHz +8.5 / +7.7 %, and 5 fF/leg within 11 % at both frequencies (tt +10.9 / +2.0 %, ss +7.9 / -1.8 %; issue 13 row met) | `make pathcheck` (flows/pathcheck.py), docs/design.md section 8 | 13 |
| Liberty leakage of a load stage at ss_n40C_1v60 vs its spot re-simulation (`make libcheck-all`) | within 10 % (libcheck.ACCURACY) | +17.3 % on every cell with a DSL input (dsl_term 1339.0 nW in the Liberty, 1141.4 nW re-simulated at slew 0.13 ns, 6.5 fF per leg); every timing table there within 2.6 % (idle pair 3.0 %), the other four committed corners' static values within 5.2 %. The after-edge static power of a load stage at ss -40 C grows 3.5x with the input slew (888..2602 nW at 5 fF, 0.02..1.2 ns) and with the wire; liberty.stage_static_nW takes the mean over all slews at 5 fF, which the spot's 0.13 ns edge does not see (the data agree with the re-simulation at its point: ~1150 nW interpolated). Plan: state the leakage at a reference slew (or per-slew energy) and re-render every corner, which moves the sign-off power figures (pathcheck) too | `make libcheck-all` (tests/test_liberty_arcs.py::test_spot_every_arc_every_corner[ss_n40C_1v60]) | 13 |
| margins: dsl_buf_x1 rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v98 VREF-5% (1.663 V) (swing margin -79 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: dsl_buf_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 69/135 grid points fail, 201 MC samples; nearest nominal tt_025C_1v80 mc13 (1.604 V); worst sf_125C_1v98 mc1021 (1.808 V) (swing margin -243 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a change of the stated target: issue 30) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: dsl_term rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v62 VREF-5% (1.386 V) (swing margin -21 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: dsl_term swing over the issue-14 grid (full set) | every point passes (swing) | 55/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1051 (1.808 V) (swing margin -236 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a change of the stated target: issue 30) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: dsl_xor2_x1 rails over the issue-14 grid (full set) | every point passes (rails) | measured on the 21-site layout before issue 23, not re-run on the 12-site one: 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v98 VREF-5% (1.663 V) (swing margin -155 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: dsl_xor2_x1 swing over the issue-14 grid (full set) | every point passes (swing) | measured on the 21-site layout before issue 23, not re-run on the 12-site one: 80/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1146 (1.808 V) (swing margin -264 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a change of the stated target: issue 30) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: ls_c2d_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 71/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1144 (1.808 V) (swing margin -235 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a change of the stated target: issue 30) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| margins: ls_d2c_x1 rails over the issue-14 grid (full set) | every point passes (rails) | 3/135 grid points fail; nearest nominal fs_125C_1v80 VREF-5% (1.525 V); worst fs_125C_1v62 VREF-5% (1.386 V) (swing margin -21 mV); plan: re-size the load PMOS against the cascode (issue 10 layouts) so the ratioed low internal node stays below 0.2 VDD, or move VREF up there | docs/margins.md | 14 |
| margins: ls_d2c_x1 swing over the issue-14 grid (full set) | every point passes (swing) | 55/135 grid points fail, 200 MC samples; nearest nominal tt_025C_1v98 VREF (1.748 V); worst sf_125C_1v98 mc1166 (1.808 V) (swing margin -228 mV); plan: the bands (design/swing.yaml) are the 1.8 V tt/ss/ff envelope and the high level follows VREF - Vtn by design: restate them per VDD/VREF (a change of the stated target: issue 30) or hold VREF independent of VDD in vref_gen; re-size the tree/load ratio where the low level is high | docs/margins.md | 14 |
| Liberty internal_power per event vs an independent bench (ls_c2d_x1 -> cell -> dsl_term, every instance on supplies of its own, output rise and fall each after an edge) | within 10 % (powercheck.TOL) | tt_025C_1v80 ls_d2c_x1 output fall (-15.3%): Liberty 4.38 fJ, bench 5.18 fJ at input slew 0.172 ns, 3.5 fF; ss_100C_1v60 ls_d2c_x1 output fall (-21.0%): 3.50 vs 4.43 fJ at 0.284 ns. Its rise is within +3.5 / +5.4 % and its rise + fall within 1.1 % (tt 22.39 vs 22.58 fJ, ss 17.91 vs 18.10 fJ): the real driver moves about 0.8 fJ of the cycle from the rise event to the fall event against the Liberty's ideal input ramps (the output inverter's gates sit on the input load stage's inner node; how the real pair's slower rising leg moves that node was not probed). Every event of ls_c2d_x1, dsl_buf_x1 and dsl_xor2_x1 within 5.2 % | `pytest tests/test_liberty_power.py` (flows/powercheck.py) at 7708d4a; the same figures in `bash .ci/run` at f1d6d8d (a miss passes only as its row, word for word) | 24 |
| DSL output levels at max_capacitance (each DSL output cell driven at default_max_transition, legs read 5 ns after the edge as the Liberty reads VLO / VHI) | each leg within 10 % of the swing of the Liberty's stated VLO / VHI | the high leg stays short of VHI: tt_025C_1v80 ls_c2d_x1 rise high leg (-14.7%), tt_025C_1v80 ls_c2d_x1 fall high leg (-14.5%), tt_025C_1v80 dsl_buf_x1 rise high leg (-14.0%), tt_025C_1v80 dsl_buf_x1 fall high leg (-14.0%), tt_025C_1v80 dsl_xor2_x1 rise high leg (-14.3%), tt_025C_1v80 dsl_xor2_x1 fall high leg (-14.3%), ss_100C_1v60 ls_c2d_x1 rise high leg (-20.7%), ss_100C_1v60 ls_c2d_x1 fall high leg (-20.1%), ss_100C_1v60 dsl_buf_x1 rise high leg (-19.4%), ss_100C_1v60 dsl_buf_x1 fall high leg (-19.3%), ss_100C_1v60 dsl_xor2_x1 rise high leg (-19.8%), ss_100C_1v60 dsl_xor2_x1 fall high leg (-19.9%) (0.80-0.81 V against 0.941 V at tt, 0.65-0.66 V against 0.822 V at ss, with 55 fF per leg); the low legs within +7.0 %, ls_d2c_x1's CMOS output at its rails, and every delay and transition there within 0.1 % of the tables' corner entries. The high leg is pulled up by the receiver's load stage, which charges 55 fF per leg more slowly than the light load the stated levels were read at | `pytest tests/test_liberty_power.py` (flows/powercheck.py) at 7708d4a; the same figures in `bash .ci/run` at f1d6d8d (a miss passes only as its row, word for word) | 24 |
| datasheet energies checked per arc against the Liberty | each printed energy within TOL_FJ (0.0056 fJ) of the Liberty | a pin with several arcs is checked as their mean: one arc is caught only past n x TOL_FJ (dsl_xor2_x1: 2 arcs, 0.0112 fJ); the Liberty states one internal_power per input pin and output, so a single arc's energy has no Liberty figure of its own | tests/test_datasheet.py::test_energy_check_at_its_tolerance (`bash .ci/run` at f1d6d8d) | 24 |
| first-release cell count | 22 cells | 17 in the library, laid out and signed off by DRC (Magic+KLayout, between taps and in the abutment arrays), audit, kit XOR, LVS and PEX (dsl_buf_x1, dsl_xor2_x1, dsl_term, ls_c2d_x1, ls_d2c_x1, ls_c2d_x2, ls_d2c_x2, ls_d2c_x4, iso_d2c_lo_x1, iso_d2c_hi_x1, vref_sw, vref_gen, dsl_and2_x1 10 sites on the stacked rows (issue 23; 27 before), dsl_mux2_x1 37, dsl_and3_x1 41, dsl_ao21_x1 43 and dsl_maj3_x1 53 sites, the last four with tap columns of their own); the issue-11 cells among them have Liberty at all eight committed corners and datasheets and pass sim at tt/ss (ff: the `fractionswing sim` row below). Since 88aa6df the generator's exact router (CP-SAT over the same route options, cells/generator.py route_exact) proves placements unroutable (6-12 s each as measured at 88aa6df; since fcd218b each placement's solve is bounded by 20000 CP-SAT conflicts on one worker, and3's unroutable placements proved in 2861-7543) where the depth-first search only ran out of budget; and3/ao21 routed at the 43rd placement of their block search, maj3 and xor3 once each tree piece sat beside the load stage driving it (1st and 2nd placement). Not registered: dsl_xor3_x1 (55 sites, two tap columns, DRC/LVS/audit/PEX clean, sim tt/ss pass) left the library in 60d8df0: its Liberty fails the idle-pair accuracy at ss (row below); dsl_ao22_x1 routes the same way (59 sites, DRC/LVS/audit clean, plan committed) but its A2_N comp leg idles at 1.288 V at tt, 1 mV above the family dsl_in band's 1.287 V, so its sim fails at tt; dsl_fa_x1: redesigned in 1a2ae24 with a two-stage sum (P = A ^ B on a load stage of its own, SUM = CIN ^ P, both depth 2, CIN on top), because the one-stage depth-3 sum tree has xor3's idle-pair fault (row below); 38 devices, module, hand-drawn schematic and CDL agree (tests/test_cells11.py), not routed: 13 block orders searched (61-89 columns, 1-70 placements each, 342-2066 s), 3-5 nets (qa_n, qcin, qb_n, P) left at the exact router's best; every order of its 10 pieces has a block boundary crossed by 6 nets where the routed cells need at most 4, so the channels need more trunks (a fourth lower-channel trunk or met2 over the lower NMOS row); its swing.yaml bands are still the one-stage schematic's (re-measure with `swing --described` once it routes); cvsl_xor3_x1 and cvsl_fa_x1 not yet searched with the exact router | src/fractionswing/cells/registry.py | 11 |
| 4-bit carry-select adder block routed and signed off | done | block/csa4 described (design.yaml generated by block/csa4/make_design.py: 48 instances, all 22 first-release cells) and its exhaustive gate-level check passes (1024 = 512 vectors x awake/asleep, Verilog models); not routed: 10 of its cells have no layout (dsl_and2_x1, dsl_mux2_x1, dsl_xor3_x1, dsl_maj3_x1, dsl_fa_x1, dsl_ao21_x1, dsl_and3_x1, dsl_ao22_x1, cvsl_xor3_x1, cvsl_fa_x1), so no DRC/LVS/STA/ngspice of it; `make block DESIGN=csa4` refuses naming them; the VREF-inside scheme routes clean on tests/cases/vref_island | `make block DESIGN=csa4`, tests/test_block_csa4.py | 15 |
| csa4 critical path A[0]/CI -> CO/S[3] vs the kit-only adder (tt, STA with OpenRCX) | <= 0.5x | not measured (csa4 not routed, its issue-11 cells have neither layout nor Liberty); the kit-only csa4_kit: A[0] -> CO 1.020 ns, A[0] -> S[3] 1.063 ns, CI -> CO 1.038 ns, CI -> S[3] 1.081 ns | `make block DESIGN=csa4_kit` (build/block/csa4_kit/report.md) | 15 |
| vref_island block: STA vs ngspice on its path a -> y (tt, Magic R+C extraction of the block; tests/cases/vref_island: ls_c2d_x1 -> dsl_buf_x1 -> iso_d2c_lo_x1) | within 15 % (block.SPICE_TOL) | +15.4 % (STA 0.552 vs ngspice 0.478 ns) with the stacked-row dsl_buf_x1 and dsl_term of issue 22 and the Liberty characterized with them; +14.0 % (0.591 vs 0.519 ns) with the 11-site cells at ee46e5a. Both faster, STA by 39 ps and ngspice by 41 ps: the same ~70 ps of pessimism (iso_d2c_lo_x1's A -> X rise, 0.337 ns in STA at the pair's input slew 0.185 ns: its Liberty drives both legs with one ideal ramp, where dsl_buf_x1's falling leg is fast and its rising leg slow) is now a larger share of a shorter path. Every other check of the block passes (DRC, LVS, gate level, sleep/wake) | `pytest tests/test_block_csa4.py` (block.run_all of tests/cases/vref_island; build/block/vref_island/report.md) | 15 |
| csa4 critical path, extracted ngspice vs STA (tt) | within 15 % | not measured (csa4 not routed); the kit-only csa4_kit's A[0] -> CO: ngspice 1.182 ns vs STA 1.020 ns (-13.7 %); the sleep/wake part of the bench measured on tests/cases/vref_island only (wake 2.74 ns at tt) | `make block DESIGN=csa4_kit` | 15 |
| csa4 area and energy per add beside the kit-only adder | reported | not measured for csa4; csa4_kit: 150.1 um^2 of logic (191.0 um^2 with taps), 374 fJ per add at tt (report_power, inputs toggling 0.5 per 10 ns) | `make block DESIGN=csa4_kit` | 15 |
| `fractionswing sim` at every sign-off corner | every cell passes | ff_n40C_1v95: dsl_xor2_x1 (12 sites since issue 23) A true leg high 1.010..1.052 V, B 1.011..1.039 V against swing.yaml's dsl_in true-leg top 1.033 V, and X high 0.996..0.997 V against the dsl_out top 0.996 V; dsl_and2_x1 (10 sites) A 1.012..1.038, B 1.013..1.049 V (`fractionswing sim --corner tt,ss,ff dsl_xor2_x1 dsl_and2_x1` at bf40943: tt and ss pass; before issue 23 xor2's A leg read 1.003 / 1.027 / 1.041 V held 1 / 2 / 3 vectors, and2's B 0.995..1.034 V); issue-11 cells: dsl_mux2_x1 A0 1.007..1.070, A1 1.007..1.060, S 1.002..1.075 V, dsl_and3_x1 A 0.993..1.077, B 1.007..1.063, C 0.995..1.079 V, dsl_ao21_x1 A1 0.993..1.073, A2 1.007..1.064, B1 0.992..1.081 V, dsl_maj3_x1 A 0.992..1.062, B 1.008..1.064, C 0.996..1.066 V, dsl_xor3_x1 A 0.993..1.058, B 0.996..1.056, C 1.002..1.072 V (these also above the reasoned 1.05 V); every other DSL output and tt, ss pass. Cause: the high leg is the cascode's source; it reaches VREF - Vtn (about 1.00 V here) within 1-2 ns, then the cascode in subthreshold keeps charging it, about +20-25 mV per doubling of hold time, toward the idle DC level (1.250 V, where the cascode current meets the off driver's leakage). The family bench (spice/cells.sp) holds a true leg high for at most 10 ns (ls_c2d-driven c: 1.021 V R+C, 1.029 V schematic) but measures the comp legs idle from DC (top 1.287 V): one physics, two hold lengths. Not the driver: the extracted ls_c2d_x1 gives lower levels than the schematic (0.995 vs 1.005 V after 5 ns), and re-running the bench with today's extracted cells leaves both tops unchanged (1.033 / 1.287 V; the high minimums move up to 2 mV lower, not committed). A true-leg top at the DC level would exceed sim_bands.yaml's reasoned 1.05 V (which the comp legs at DC, 1.25-1.29 V, already do): a target decision (restate the high band by hold time, or bound the creep: VREF, cascode, leg load), not a re-measurement | `fractionswing sim --corner ff`; `python -m fractionswing.design.swing` | 10 |
| dsl_xor3_x1 Liberty: every arc re-simulated from an idle pair within 10 % of its table (issue 13 proof, tests/test_liberty_arcs.py::test_idle_pair_resimulated_within_accuracy) | within 10 % | ss_100C_1v60: A->X/X_N (sides B^C = 1) output transition 0.873 ns from an idle pair vs 0.974-0.977 ns in the table (the after-edge history, the slower): -11.6 % (CI of stop 19; re-measured 0.873 / 0.977 ns, slew 0.13 ns, 6.5 fF wire); tt -7.8 % (0.514 / 0.554 ns), ff -4.8 % (0.331 / 0.347 ns); B and C arcs within 1 %, every other cell within 7 % near the spot point. Likely cause (not yet probed on the inner nodes): with A on top, the leg that rises joins the floating inner nodes of the off half of the tree (v + n0, or u + n1: two levels deep, 4 drains), which follow the high leg (1.08 V when the pair idled, 0.75 V 6 ns after an edge, both measured on the outputs), so an idle pair's rising leg gets the bigger charge-sharing kick; xor2 (one floating node) shows 0.1 %. Tree W x1.5 / x2 on the netlist widens the gap (39 % / 68 %). Plan: a topology whose top level sees no two-level floating node (xor3 = xor2 on an internal pair with its own load stage), or precharge the inner nodes; the cell is out of the library (registry.DESCRIBED_MODULES, plan kept) until then | bench of the extracted cell (char.run at the spot point, history by history) | 11 |
| xor3 worst delay vs sky130_fd_sc_hd__xor3_1 (tt, 5 fF/leg, extracted) | <= 0.35x (and <= 0.5x cvsl_xor3_x1; energy per op at 1 GHz <= 1.0x kit) | 0.62x (306 vs 494 ps; 262 vs 420 ps with no wire); against cvsl_xor3_x1 and energy not measured (cvsl_xor3_x1 not laid out; only the tt delay benches were run, 620 s) | `fractionswing compare --corner tt dsl_xor3_x1` | 11 |
| dsl_fa_x1 vs sky130_fd_sc_hd__fa_1 (tt, 5 fF/leg, extracted) | SUM worst delay <= 0.35x, <= 0.5x cvsl_fa_x1, energy per op at 1 GHz <= 1.0x, area <= 2x (20.0 um^2) | not measured: dsl_fa_x1 has no layout yet (first-release cell count row) | `fractionswing compare` | 11 |
| next release: a seven-stage full-adder ring oscillator (routed block, its frequency and energy per stage measured on the extracted block beside the same ring of sky130_fd_sc_hd__fa_1) | routed and signed off in `make block`, frequency from ngspice of the extracted block | not built: no block/<design>/ folder, no bench. What exists: the block flow routes any design.yaml (slice, vref_island, csa4_kit); dsl_fa_x1 is described (module, hand-drawn schematic, CDL, Verilog) but has no layout (first-release cell count row), so the ring has no stage cell yet | block/ | 31 |
| next release: dsl_mux4_x1 (4:1 multiplexer on DSL pairs) | laid out, signed off and in the library (LEF, Liberty at every committed corner, datasheet), no slower than sky130_fd_sc_hd__mux4_1 | not built: no module, schematic or layout. What exists: dsl_mux2_x1 (37 sites, own tap column) in the library | src/fractionswing/cells/registry.py | 31 |
| next release: x2 drives of the DSL logic cells (dsl_buf_x2, dsl_xor2_x2 and the other first-release logic cells) | each laid out, signed off and in the library | not built: every DSL logic cell exists at x1 only. What exists: x2/x4 drives of the level shifters (ls_c2d_x2, ls_d2c_x2, ls_d2c_x4); the tree sizing leaves two tree fingers for an x2 drive (the design notes, section 2, Sizing) | src/fractionswing/cells/registry.py | 31 |
| next release: a 4:2 compressor cell (or block) on DSL pairs | laid out, signed off and in the library, measured against two sky130_fd_sc_hd__fa_1 | not built: no module, schematic or layout. What exists: dsl_xor3_x1 and dsl_maj3_x1 trees (xor3 out of the library, its row above), dsl_fa_x1 described without a layout | src/fractionswing/cells/registry.py | 31 |
