# vref_gen: VREF over process, temperature, supply and mismatch

Written by `fractionswing vref --pvt --mc --report docs/vref.md` (design/vref.py). Netlist: the **extracted** vref_gen (`fractionswing pex vref_gen`, Magic R+C, build/pex/vref_gen.spice), unloaded, DC operating point (the cells it feeds take only gate current). Windows: each cell's functional VREF window (function against its Verilog model in the sign-off bench of flows/sim.py, extracted cells) from `fractionswing margins --set window` at nominal VDD 1.8 V, every process and temperature, VREF stepped over vref_gen's value x (1 + (-0.30, -0.20, -0.10, -0.05, 0, +0.05, +0.10, +0.15)) up to VDD; `<=`/`>=` mark an edge at the end of that sweep (the window reaches at least that far). A lower edge at the sweep's end is taken as the edge (the margin is then a lower bound); an upper edge at the sweep's end is no limit (nothing failed up to VDD or +15 %). Margin = distance of VREF inside the window, the smallest over all cells.

![vref_gen over PVT and mismatch](vref.png)

## Process x temperature x supply (45 points)

VREF 1.4320 .. 1.7725 V over all points. Every point inside every cell's window. Smallest margin where the window was measured: 158 mV (dsl_buf_x1 at ff 125 C 1.80 V); against the 1.80 V window at another VDD (*): 13 mV (dsl_buf_x1 at ff 125 C 1.62 V).

| process | T (C) | VREF at 1.62 / 1.80 / 1.98 V | schematic at 1.80 V | at 1.80 V: least margin (mV), cell, window | at 1.62 V against the 1.80 V window (mV) (*) |
|---|---|---|---|---|---|
| tt | -40 | 1.4688 / 1.6138 / 1.7582 | 1.6139 | 323, dsl_buf_x1, 1.291..>=1.775 | 178 (*) |
| tt | 25 | 1.4585 / 1.6037 / 1.7484 | 1.6038 | 321, dsl_buf_x1, 1.283..>=1.764 | 175 (*) |
| tt | 125 | 1.4456 / 1.5912 / 1.7363 | 1.5913 | 159, dsl_buf_x1, 1.432..>=1.750 | 13 (*) |
| ss | -40 | 1.4756 / 1.6207 / 1.7652 | 1.6208 | 324, dsl_buf_x1, 1.297..>=1.783 | 179 (*) |
| ss | 25 | 1.4655 / 1.6108 / 1.7556 | 1.6110 | 322, dsl_buf_x1, 1.289..>=1.772 | 177 (*) |
| ss | 125 | 1.4528 / 1.5986 / 1.7439 | 1.5988 | 160, ls_d2c_x1, 1.439..>=1.759 | 14 (*) |
| ff | -40 | 1.4621 / 1.6070 / 1.7512 | 1.6071 | 321, dsl_buf_x1, 1.286..>=1.768 | 176 (*) |
| ff | 25 | 1.4516 / 1.5966 / 1.7411 | 1.5968 | 319, dsl_buf_x1, 1.277..>=1.756 | 174 (*) |
| ff | 125 | 1.4384 / 1.5838 / 1.7287 | 1.5839 | 158, dsl_buf_x1, 1.425..>=1.742 | 13 (*) |
| sf | -40 | 1.4550 / 1.5997 / 1.7439 | 1.5998 | 480, dsl_buf_x1, <=1.120..>=1.760 | 335 (*) |
| sf | 25 | 1.4447 / 1.5897 / 1.7342 | 1.5899 | 477, dsl_buf_x1, <=1.113..>=1.749 | 332 (*) |
| sf | 125 | 1.4320 / 1.5774 / 1.7222 | 1.5775 | 315, dsl_buf_x1, 1.262..>=1.735 | 170 (*) |
| fs | -40 | 1.4826 / 1.6279 / 1.7725 | 1.6280 | 163, ls_d2c_x1, 1.465..>=1.791 | 17 (*) |
| fs | 25 | 1.4722 / 1.6177 / 1.7625 | 1.6178 | 162, dsl_buf_x1, 1.456..>=1.780 | 16 (*) |
| fs | 125 | 1.4592 / 1.6050 / 1.7503 | 1.6052 | 160, dsl_buf_x1, 1.445..>=1.766 | 14 (*) |

(*) the window was measured at 1.80 V only (`fractionswing margins --set window_vdd` would sweep it at 1.62 and 1.98 V; not run here). VREF follows VDD: at 1.62 V it sits 145..146 mV lower than at 1.80 V in this run (slope 0.80..0.81), so the 1.80 V window's lower edge is too strict a reference there (the PMOS the cascode overcomes is weaker at the lower supply). The measured function at 1.62 and 1.98 V is the full margins run's (`make margins`, docs/margins.md).

Windows per cell (V):

| process | T (C) | VDD (V) | dsl_buf_x1 | dsl_xor2_x1 | dsl_term | ls_c2d_x1 | ls_d2c_x1 |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.80 | 1.291..>=1.775 | 1.291..>=1.775 | <=1.130..>=1.775 | <=1.130..>=1.775 | 1.291..>=1.775 |
| tt | 25 | 1.80 | 1.283..>=1.764 | 1.283..>=1.764 | <=1.123..>=1.764 | <=1.123..>=1.764 | 1.283..>=1.764 |
| tt | 125 | 1.80 | 1.432..>=1.750 | 1.432..>=1.750 | <=1.114..>=1.750 | <=1.114..>=1.750 | 1.432..>=1.750 |
| ss | -40 | 1.80 | 1.297..>=1.783 | 1.297..>=1.783 | <=1.135..>=1.783 | <=1.135..>=1.783 | 1.297..>=1.783 |
| ss | 25 | 1.80 | 1.289..>=1.772 | 1.289..>=1.772 | <=1.128..>=1.772 | <=1.128..>=1.772 | 1.289..>=1.772 |
| ss | 125 | 1.80 | 1.279..>=1.759 | 1.279..>=1.759 | <=1.119..>=1.759 | <=1.119..>=1.759 | 1.439..>=1.759 |
| ff | -40 | 1.80 | 1.286..>=1.768 | 1.286..>=1.768 | <=1.125..>=1.768 | <=1.125..>=1.768 | 1.286..>=1.768 |
| ff | 25 | 1.80 | 1.277..>=1.756 | 1.277..>=1.756 | <=1.118..>=1.756 | <=1.118..>=1.756 | 1.277..>=1.756 |
| ff | 125 | 1.80 | 1.425..>=1.742 | 1.425..>=1.742 | <=1.109..>=1.742 | <=1.109..>=1.742 | 1.425..>=1.742 |
| sf | -40 | 1.80 | <=1.120..>=1.760 | <=1.120..>=1.760 | <=1.120..>=1.760 | <=1.120..>=1.760 | <=1.120..>=1.760 |
| sf | 25 | 1.80 | <=1.113..>=1.749 | <=1.113..>=1.749 | <=1.113..>=1.749 | <=1.113..>=1.749 | <=1.113..>=1.749 |
| sf | 125 | 1.80 | 1.262..>=1.735 | 1.262..>=1.735 | <=1.104..>=1.735 | <=1.104..>=1.735 | 1.262..>=1.735 |
| fs | -40 | 1.80 | 1.302..>=1.791 | 1.302..>=1.791 | <=1.140..>=1.791 | <=1.140..>=1.791 | 1.465..>=1.791 |
| fs | 25 | 1.80 | 1.456..>=1.780 | 1.456..>=1.780 | <=1.133..>=1.780 | <=1.133..>=1.780 | 1.456..>=1.780 |
| fs | 125 | 1.80 | 1.445..>=1.766 | 1.445..>=1.766 | <=1.124..>=1.766 | <=1.124..>=1.766 | 1.445..>=1.766 |

## Monte Carlo mismatch (200 samples per condition)

The kit's mismatch models (`<process>_mm`; every device instance, the xhigh_po segments and both transistors, draws its own mismatch), sample k = `setseed k; mc_source` as flows/margins.py draws them, at tt_025C_1v80 and at the 1.80 V PVT point of least window margin (a condition whose window was measured).

| condition | mean (V) | sigma (mV) | min .. max (V) | tightest cell: window | worst-sample margin (mV) | margin of the mean / sigma | samples outside (all cells) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.6034 | 5.32 | 1.5904 .. 1.6191 | dsl_buf_x1: 1.283..>=1.764 | 307 | 60 | 0 |
| ff_125C_1v80 | 1.5835 | 5.49 | 1.5700 .. 1.5994 | dsl_buf_x1: 1.425..>=1.742 | 145 | 29 | 0 |

## Run time

PVT extracted 52 s, PVT schematic 60 s, MC tt_025C_1v80 62 s, MC ff_125C_1v80 57 s (2 ngspice sessions at once).
