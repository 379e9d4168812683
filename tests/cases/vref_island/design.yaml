# A block that makes its own VREF, as csa4 does (tests/test_block_csa4.py): vref_gen ->
# vref_in -> vref_sw (SLEEP) -> VREF, with an island that uses only laid-out cells, so
# the flow's handling (vref_gen and vref_sw placed abutting and fixed before the taps,
# vref_in joined in drawn met2, vias only on vref_sw's VREF part, no VREF block pin) is
# routed and signed off before csa4's cells exist.
top: vref_island
description: "VREF made inside: y = a while awake, 0 asleep"
inputs: [a, SLEEP]
outputs: [y]
floorplan: {die: [100.28, 65.28], margin: [5.52, 5.44]}
sdc: vref_island.sdc
testbench: tests/cases/vref_island/vref_island_tb.v
# ngspice of the extracted block (vref_gen included): a -> y, then a sleep/wake cycle
# with a high: y clamped to 0 asleep, and its delay after the wake edge
spice: {period_ns: 4, from: a, to: uo/X, toggle: a, sleep: {pin: SLEEP, asleep: 0}}
instances:
  - [ugen, vref_gen, {VREF: vref_in}]
  - [usw, vref_sw, {SLEEP: SLEEP, VREF_IN: vref_in, VREF: VREF}]
  - [ua, ls_c2d_x1, {A: a, X: pa}]
  - [ub, dsl_buf_x1, {A: pa, X: pb}]
  - [uo, iso_d2c_lo_x1, {A: pb, SLEEP: SLEEP, X: y}]
