# Where the test time goes

The table `make test` writes at the end of every run (build/test-times.md, and every test
in build/test-times.tsv), kept here from one CI run on two cores: `bash .ci/run` on a clean
clone of 9a1b756 under `taskset -c 0,1`, empty HOME, the other six cores idle: 910 tests,
909 passed and one failed (tests/test_timing.py::test_committed_report_names_its_run,
for want of this file), `bash .ci/run` 21.2 min (1272 s, `make cells` included), pytest
1227 s, 2117 CPU-s.

Before issue 21 (a clean clone of db5ee8a, the same command, the same pinning): 860
passed, `bash .ci/run` 40.8 min, pytest 2395 s, 3889 CPU-s; the largest parts were the
Liberty spot re-simulation (1279 CPU-s), DRC (854), `make bench`'s smoke (253) and sim
(310). What cut it: the kit's models loaded by their section's lines instead of `.lib`
(about 5 s less per ngspice start, tech/sky130.models), one KLayout run over every DRC
layout instead of one per layout, each pair of cell sides abutted once instead of twice
(34 abutment layouts instead of 65), the block's checks side by side, and the DRC runs
and the spot re-simulation computed beside the tests (tests/background.py).

What one more cell costs each flow: `make bench CELLS=<cell>` prints it (bench/bench_flows.py,
CPU-s per cell of DRC, LVS, PEX, sim, spot and margins).

Made by `pytest -q` (what `make test` runs) at commit 9a1b756, 2026-12-17 16:44 UTC, on 2 cores (of 8 on the host). 910 tests, 1227 s wall, 2117 CPU-s (pytest and the children it waited for).

A session fixture's cost lands on the first test that asks for it, in its setup; the setup column shows that shared work.

| flow | tests | wall s | of which setup s | CPU s | share of wall |
|---|---:|---:|---:|---:|---:|
| commands | 84 | 472 | 381 | 291 | 38 % |
| block | 48 | 194 | 156 | 148 | 16 % |
| sim | 78 | 161 | 131 | 251 | 13 % |
| LVS | 136 | 80 | 11 | 54 | 6 % |
| Liberty spot | 163 | 76 | 28 | 705 | 6 % |
| margins | 13 | 75 | 66 | 137 | 6 % |
| build | 177 | 65 | 0 | 66 | 5 % |
| compare | 30 | 38 | 13 | 38 | 3 % |
| VREF | 35 | 27 | 5 | 31 | 2 % |
| DRC | 65 | 23 | 0 | 371 | 2 % |
| PEX | 43 | 11 | 10 | 19 | 1 % |
| repository | 38 | 4 | 0 | 2 | 0 % |

Session fixtures computed beside the tests (tests/background.py), each in its own process from the end of collection; the setup of the first test that reads one holds what was left of its wall time and all its CPU:

| fixture | its wall s | its CPU s |
|---|---:|---:|
| drc_runs | 410 | 338 |
| spot_runs | 664 | 609 |

Slowest tests (wall, setup included):

| test | flow | wall s | CPU s |
|---|---|---:|---:|
| tests/test_bench.py::test_make_bench_smallest_input_exits_0 | commands | 381.3 | 188.0 |
| tests/test_sim.py::test_cell_functional_and_swing[dsl_buf_x1-tt_025C_1v80] | sim | 108.0 | 182.8 |
| tests/test_margins.py::test_every_cell_measured_at_every_point | margins | 65.9 | 127.2 |
| tests/test_block.py::test_make_block_slice_as_printed | block | 60.4 | 48.5 |
| tests/test_block_csa4.py::test_vref_made_inside_routes_clean | block | 54.7 | 47.6 |
| tests/test_block_csa4.py::test_kit_block_routed_and_checked | block | 41.2 | 31.5 |
| tests/test_sta_path.py::test_sta_matches_spice_on_a_dsl_path[tt_025C_1v80] | Liberty spot | 27.9 | 46.7 |
| tests/test_commands.py::test_pathcheck_one_corner | commands | 22.7 | 35.7 |
| tests/test_block.py::test_damaged_layout_is_caught_by_block_drc | block | 18.0 | 8.9 |
| tests/test_generator.py::test_exact_router_is_bounded_by_conflicts_and_repeats | build | 13.7 | 13.7 |
| tests/test_design.py::test_sweep_finds_window[tt] | sim | 12.4 | 23.5 |
| tests/test_commands.py::test_margins_one_cell | commands | 12.2 | 16.6 |
| tests/test_block.py::test_antenna_check_counts | block | 10.6 | 5.8 |
| tests/test_design.py::test_damaged_chain_not_functional | sim | 10.4 | 10.4 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[met2-met3] | LVS | 9.6 | 4.7 |
| tests/test_pex.py::test_extracted_view[dsl_buf_x1-pex] | PEX | 9.6 | 16.7 |
| tests/test_compare.py::test_dsl_buf_plausible | compare | 9.3 | 9.3 |
| tests/test_cells.py::test_search_without_plan_routes_with_enough | build | 9.2 | 9.3 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[li1-met1] | LVS | 8.3 | 3.5 |
| tests/test_lvs.py::test_cell_matches_schematic[dsl_buf_x1] | LVS | 7.8 | 14.5 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[met1-met2] | LVS | 7.7 | 2.9 |
| tests/test_kitxor.py::test_cell_is_no_kit_cell[vref_gen] | compare | 7.5 | 7.5 |
| tests/test_drc.py::test_runs_at_once_use_their_own_folders | DRC | 7.4 | 14.2 |
| tests/test_audit.py::test_damage_all_contacts_removed_is_open[gate] | LVS | 6.9 | 3.4 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[source/drain] | LVS | 6.8 | 3.4 |
