# Where the test time goes

The table `make test` writes at the end of every run (build/test-times.md, and every test
in build/test-times.tsv), kept here from one CI run on two cores: `bash .ci/run` on a clean
clone of 2633d4a under `taskset -c 0,1`, empty HOME, the other six cores idle: 1871 tests,
all passed, `bash .ci/run` 17.8 min (1070 s, `make cells` included), pytest 1019 s,
1745 CPU-s. The run kept here before (9a1b756, before issue 24's limit tests): 910 tests,
`bash .ci/run` 21.2 min, pytest 1227 s, 2117 CPU-s.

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

Made by `pytest -q` (what `make test` runs) at commit 2633d4a, 2026-12-18 07:00 UTC, on 2 cores (of 8 on the host). 1871 tests, 1019 s wall, 1745 CPU-s (pytest and the children it waited for).

A session fixture's cost lands on the first test that asks for it, in its setup; the setup column shows that shared work.

| flow | tests | wall s | of which setup s | CPU s | share of wall |
|---|---:|---:|---:|---:|---:|
| commands | 84 | 418 | 362 | 229 | 41 % |
| sim | 264 | 137 | 106 | 204 | 13 % |
| block | 136 | 133 | 99 | 124 | 13 % |
| LVS | 176 | 79 | 9 | 44 | 8 % |
| Liberty spot | 360 | 71 | 27 | 623 | 7 % |
| margins | 26 | 49 | 46 | 95 | 5 % |
| build | 340 | 41 | 0 | 42 | 4 % |
| compare | 78 | 28 | 12 | 28 | 3 % |
| VREF | 74 | 23 | 4 | 27 | 2 % |
| DRC | 135 | 17 | 0 | 297 | 2 % |
| repository | 149 | 9 | 7 | 14 | 1 % |
| PEX | 49 | 9 | 8 | 15 | 1 % |

Session fixtures computed beside the tests (tests/background.py), each in its own process from the end of collection; the setup of the first test that reads one holds what was left of its wall time and all its CPU:

| fixture | its wall s | its CPU s |
|---|---:|---:|
| drc_runs | 365 | 274 |
| power_runs | 91 | 40 |
| spot_runs | 540 | 496 |

Slowest tests (wall, setup included):

| test | flow | wall s | CPU s |
|---|---|---:|---:|
| tests/test_bench.py::test_make_bench_smallest_input_exits_0 | commands | 361.5 | 164.2 |
| tests/test_sim.py::test_cell_functional_and_swing[dsl_buf_x1-tt_025C_1v80] | sim | 90.7 | 147.1 |
| tests/test_block.py::test_make_block_slice_as_printed | block | 51.5 | 40.6 |
| tests/test_margins.py::test_every_cell_measured_at_every_point | margins | 46.4 | 91.6 |
| tests/test_block_csa4.py::test_vref_made_inside_routes_clean | block | 27.7 | 34.9 |
| tests/test_sta_path.py::test_sta_matches_spice_on_a_dsl_path[tt_025C_1v80] | Liberty spot | 26.6 | 42.2 |
| tests/test_block_csa4.py::test_kit_block_routed_and_checked | block | 19.6 | 24.4 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[met2-met3] | LVS | 14.4 | 3.5 |
| tests/test_commands.py::test_pathcheck_one_corner | commands | 13.4 | 20.7 |
| tests/test_block.py::test_damaged_layout_is_caught_by_block_drc[0.135-True] | block | 11.6 | 7.0 |
| tests/test_block.py::test_damaged_layout_is_caught_by_block_drc[0.14-False] | block | 10.4 | 7.0 |
| tests/test_compare.py::test_dsl_buf_plausible | compare | 9.6 | 9.6 |
| tests/test_generator.py::test_exact_router_is_bounded_by_conflicts_and_repeats | build | 9.6 | 9.6 |
| tests/test_lvs.py::test_cell_matches_schematic[dsl_buf_x1] | LVS | 8.7 | 16.0 |
| tests/test_pex.py::test_extracted_view[dsl_buf_x1-pex] | PEX | 7.7 | 12.6 |
| tests/test_design.py::test_sweep_finds_window[tt] | sim | 7.4 | 14.5 |
| tests/test_design.py::test_damaged_chain_not_functional | sim | 6.9 | 6.9 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[li1-met1] | LVS | 6.5 | 1.7 |
| tests/test_tools.py::test_missing_tool_fails_not_skips[iverilog] | repository | 6.5 | 12.1 |
| tests/test_commands.py::test_compare_one_cell_one_corner | commands | 6.5 | 6.6 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[source/drain] | LVS | 6.4 | 1.8 |
| tests/test_bench.py::test_make_bench_runs_past_a_failed_run_and_names_it | commands | 6.1 | 3.7 |
| tests/test_audit.py::test_main_nonzero_on_damage | LVS | 6.1 | 1.8 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[met1-met2] | LVS | 6.0 | 1.7 |
| tests/test_audit.py::test_damage_one_of_pair_removed_is_single[gate] | LVS | 5.8 | 1.6 |
