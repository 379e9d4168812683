# vref_gen: VREF over process, temperature, supply and mismatch

Written by `fractionswing vref --pvt --mc --report docs/vref.md` (design/vref.py). Netlist: the **extracted** vref_gen (`fractionswing pex vref_gen`, Magic R+C, build/pex/vref_gen.spice), unloaded, DC operating point (the cells it feeds take only gate current). Windows: each cell's functional VREF window (function against its Verilog model in the sign-off bench of flows/sim.py, extracted cells) from `fractionswing margins --set window` at nominal VDD 1.8 V, every process and temperature, VREF stepped over vref_gen's value x (1 + (-0.30, -0.20, -0.10, -0.05, 0, +0.05, +0.10, +0.15)) up to VDD; `<=`/`>=` mark an edge at the end of that sweep (the window reaches at least that far, the margin stated is then a lower bound). VDD +-10 % rows are checked against the nominal-VDD window of their process and temperature (windows were not swept at 1.62/1.98 V; docs/margins.md covers those supplies at vref_gen's VREF +-5 %).

![vref_gen over PVT and mismatch](vref.png)

## Process x temperature x supply (45 points)

VREF 1.4320 .. 1.7725 V over all points; every point inside every cell's window; smallest margin 13 mV (dsl_buf_x1 at ff 125 C 1.62 V).

| process | T (C) | VREF at 1.62 / 1.80 / 1.98 V | schematic at 1.80 V | least margin: VDD, cell, window | margin (mV) |
|---|---|---|---|---|---|
| tt | -40 | 1.4688 / 1.6138 / 1.7582 | 1.6139 | 1.62 V, dsl_buf_x1, 1.291..>=1.775 (*) | 178 |
| tt | 25 | 1.4585 / 1.6037 / 1.7484 | 1.6038 | 1.62 V, dsl_buf_x1, 1.283..>=1.764 (*) | 175 |
| tt | 125 | 1.4456 / 1.5912 / 1.7363 | 1.5913 | 1.62 V, dsl_buf_x1, 1.432..>=1.750 (*) | 13 |
| ss | -40 | 1.4756 / 1.6207 / 1.7652 | 1.6208 | 1.62 V, dsl_buf_x1, 1.297..>=1.783 (*) | 179 |
| ss | 25 | 1.4655 / 1.6108 / 1.7556 | 1.6110 | 1.62 V, dsl_buf_x1, 1.289..>=1.772 (*) | 177 |
| ss | 125 | 1.4528 / 1.5986 / 1.7439 | 1.5988 | 1.62 V, ls_d2c_x1, 1.439..>=1.759 (*) | 14 |
| ff | -40 | 1.4621 / 1.6070 / 1.7512 | 1.6071 | 1.62 V, dsl_buf_x1, 1.286..>=1.768 (*) | 176 |
| ff | 25 | 1.4516 / 1.5966 / 1.7411 | 1.5968 | 1.62 V, dsl_buf_x1, 1.277..>=1.756 (*) | 174 |
| ff | 125 | 1.4384 / 1.5838 / 1.7287 | 1.5839 | 1.62 V, dsl_buf_x1, 1.425..>=1.742 (*) | 13 |
| sf | -40 | 1.4550 / 1.5997 / 1.7439 | 1.5998 | 1.62 V, dsl_buf_x1, <=1.120..>=1.760 (*) | 335 |
| sf | 25 | 1.4447 / 1.5897 / 1.7342 | 1.5899 | 1.62 V, dsl_buf_x1, <=1.113..>=1.749 (*) | 332 |
| sf | 125 | 1.4320 / 1.5774 / 1.7222 | 1.5775 | 1.62 V, dsl_buf_x1, 1.262..>=1.735 (*) | 170 |
| fs | -40 | 1.4826 / 1.6279 / 1.7725 | 1.6280 | 1.62 V, ls_d2c_x1, 1.465..>=1.791 (*) | 17 |
| fs | 25 | 1.4722 / 1.6177 / 1.7625 | 1.6178 | 1.62 V, dsl_buf_x1, 1.456..>=1.780 (*) | 16 |
| fs | 125 | 1.4592 / 1.6050 / 1.7503 | 1.6052 | 1.62 V, dsl_buf_x1, 1.445..>=1.766 (*) | 14 |

(*) window measured at 1.80 V only: this VDD was not swept (`fractionswing margins --set window_vdd` sweeps VDD -10/+10 %); such rows are indicative, the nominal window's lower edge moves with VDD.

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

The kit's mismatch models (`<process>_mm`; every device instance, the xhigh_po segments and both transistors, draws its own mismatch), sample k = `setseed k; mc_source` as flows/margins.py draws them, at the sign-off corners.

| condition | mean (V) | sigma (mV) | min .. max (V) | tightest cell: window | worst-sample margin (mV) | (mean - edge) / sigma | samples outside |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.6034 | 5.32 | 1.5904 .. 1.6191 | dsl_buf_x1: 1.283..>=1.764 | 307 | 30 | 0 |
| ff_125C_1v80 | 1.5835 | 5.49 | 1.5700 .. 1.5994 | dsl_buf_x1: 1.425..>=1.742 | 145 | 29 | 0 |

## Run time

PVT extracted 61 s, PVT schematic 39 s, MC tt_025C_1v80 29 s, MC ff_125C_1v80 31 s (2 ngspice sessions at once).
