# Margins (issue 14)

Written by `fractionswing margins` (src/fractionswing/flows/margins.py; `make margins` runs the full set). Do not edit by hand.

Set `full`: process tt, ss, ff, sf, fs; temperature -40 C, 25 C, 125 C; VDD 1.62, 1.80, 1.98 V; VREF = vref_gen at each condition (DC, design/bias.vref_table) and VREF-5%, VREF+5%: 135 points per cell. Each point: the sign-off bench of flows/sim.py (extracted R+C cell, inputs from ls_c2d_x1, outputs into dsl_term + 2 fF/leg), function vs Icarus on the Verilog model, swing bands (src/fractionswing/design/swing.yaml), internal rails. Swing margin: the smallest distance of any DSL level inside its band (negative: outside).

Monte Carlo: 200 samples, kit mismatch models (`<process>_mm`), seed k by `setseed k; mc_source`; at tt_025C_1v80 (library VREF) and at the worst grid point (most failing cells, then smallest swing margin). VREF held at the library's value (vref_gen's own mismatch is not in this bench).

| cell | grid pass | worst delay | worst swing margin | fails first | MC tt: pass, delay mean/sigma, margin mean/sigma | MC worst: pass, delay mean/sigma, margin mean/sigma |
|---|---|---|---|---|---|---|
| dsl_buf_x1 | 66/135 | 259 ps (ss_n40C_1v62 VREF+5% (1.550 V)) | -200 mV (sf_125C_1v98 VREF+5% (1.808 V)) | tt_025C_1v98 VREF (1.748 V): swing (A high 1.042..1.042 V outside [0.751, 1.033]) | 199/200, 117 ps / 4 ps, +45 mV / 6 mV | 0/200, 109 ps / 3 ps, -207 mV / 13 mV |
| dsl_xor2_x1 | 55/135 | 417 ps (ss_n40C_1v62 VREF+5% (1.550 V)) | -227 mV (sf_125C_1v98 VREF+5% (1.808 V)) | tt_025C_1v98 VREF (1.748 V): swing (A high 1.041..1.085 V outside [0.751, 1.033]) | 200/200, 186 ps / 7 ps, +21 mV / 5 mV | 0/200, 169 ps / 5 ps, -231 mV / 11 mV |
| dsl_term | 79/135 | - | -182 mV (sf_125C_1v98 VREF+5% (1.808 V)) | tt_025C_1v98 VREF (1.748 V): swing (A high 1.042..1.042 V outside [0.751, 1.033]) | 200/200, -, +65 mV / 15 mV | 0/200, -, -189 mV / 17 mV |
| ls_c2d_x1 | 64/135 | 200 ps (ss_n40C_1v62 VREF+5% (1.550 V)) | -200 mV (sf_125C_1v98 VREF+5% (1.808 V)) | tt_025C_1v98 VREF (1.748 V): swing (X high 1.042..1.042 V outside [0.775, 1.006]) | 200/200, 111 ps / 3 ps, +46 mV / 3 mV | 0/200, 110 ps / 3 ps, -204 mV / 14 mV |
| ls_d2c_x1 | 79/135 | 1018 ps (fs_125C_1v62 VREF-5% (1.386 V)) | -182 mV (sf_125C_1v98 VREF+5% (1.808 V)) | tt_025C_1v98 VREF (1.748 V): swing (A high 1.042..1.042 V outside [0.751, 1.033]) | 200/200, 217 ps / 8 ps, +64 mV / 14 mV | 0/200, 198 ps / 6 ps, -187 mV / 17 mV |

MC tt: tt_025C_1v80 VREF (1.604 V).
MC worst: sf_125C_1v98 VREF+5% (1.808 V).

## Per cell

Passing VREF points of each condition (of 3); a failing point names its first failing check.

### dsl_buf_x1

| process, T | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt -40 C | 1/3 (VREF-5%: swing (A high 0.688..0.688 V outside [0.751, 1.033]); VREF: swing (A high 0.751..0.751 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.082..1.082 V outside [0.751, 1.033])) |
| tt 25 C | 2/3 (VREF-5%: swing (A high 0.725..0.725 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 0.983..1.291 V outside [0.752, 1.287])) | 1/3 (VREF: swing (A high 1.042..1.042 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.118..1.118 V outside [0.751, 1.033])) |
| tt 125 C | 2/3 (VREF-5%: swing (X high 0.771..0.771 V outside [0.772, 1.005])) | 2/3 (VREF+5%: swing (A_N high 1.031..1.334 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 1.015..1.321 V outside [0.752, 1.287]); VREF: swing (A high 1.090..1.090 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.165..1.165 V outside [0.751, 1.033])) |
| ss -40 C | 1/3 (VREF-5%: swing (A high 0.669..0.669 V outside [0.751, 1.033]); VREF: swing (A high 0.732..0.732 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.064..1.064 V outside [0.751, 1.033])) |
| ss 25 C | 1/3 (VREF-5%: swing (A high 0.705..0.705 V outside [0.751, 1.033]); VREF: swing (X high 0.766..0.766 V outside [0.772, 1.005])) | 3/3 | 1/3 (VREF: swing (A_N high 1.022..1.332 V outside [0.752, 1.287]); VREF+5%: swing (A high 1.099..1.099 V outside [0.751, 1.033])) |
| ss 125 C | 2/3 (VREF-5%: swing (X high 0.750..0.751 V outside [0.772, 1.005])) | 2/3 (VREF+5%: swing (A_N high 1.010..1.324 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.994..1.310 V outside [0.752, 1.287]); VREF: swing (A high 1.070..1.070 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.145..1.145 V outside [0.751, 1.033])) |
| ff -40 C | 1/3 (VREF-5%: swing (A high 0.707..0.707 V outside [0.751, 1.033]); VREF: swing (X high 0.768..0.769 V outside [0.772, 1.005])) | 3/3 | 1/3 (VREF: swing (X high 1.024..1.024 V outside [0.772, 1.005]); VREF+5%: swing (A high 1.101..1.101 V outside [0.751, 1.033])) |
| ff 25 C | 2/3 (VREF-5%: swing (A high 0.744..0.744 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 1.002..1.305 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.985..1.291 V outside [0.752, 1.287]); VREF: swing (A high 1.061..1.061 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.137..1.137 V outside [0.751, 1.033])) |
| ff 125 C | 2/3 (VREF-5%: swing (X low 0.010..0.060 V outside [0.0, 0.058])) | 1/3 (VREF-5%: swing (X low 0.018..0.075 V outside [0.0, 0.058]); VREF+5%: swing (A high 1.051..1.052 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.036..1.036 V outside [0.751, 1.033]); VREF: swing (A high 1.111..1.111 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.186..1.186 V outside [0.751, 1.033])) |
| sf -40 C | 2/3 (VREF-5%: swing (A high 0.729..0.729 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A high 1.047..1.047 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.123..1.123 V outside [0.751, 1.033])) |
| sf 25 C | 2/3 (VREF-5%: swing (X high 0.764..0.765 V outside [0.772, 1.005])) | 2/3 (VREF+5%: swing (A_N high 1.023..1.323 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 1.007..1.309 V outside [0.752, 1.287]); VREF: swing (A high 1.083..1.083 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.158..1.158 V outside [0.751, 1.033])) |
| sf 125 C | 3/3 | 2/3 (VREF+5%: swing (A high 1.072..1.072 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.057..1.057 V outside [0.751, 1.033]); VREF: swing (A high 1.131..1.131 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.206..1.206 V outside [0.751, 1.033])) |
| fs -40 C | 1/3 (VREF-5%: swing (A high 0.647..0.647 V outside [0.751, 1.033]); VREF: swing (A high 0.710..0.710 V outside [0.751, 1.033])) | 2/3 (VREF-5%: swing (X high 0.766..0.766 V outside [0.772, 1.005])) | 2/3 (VREF+5%: swing (A high 1.042..1.042 V outside [0.751, 1.033])) |
| fs 25 C | 1/3 (VREF-5%: swing (A high 0.683..0.683 V outside [0.751, 1.033]); VREF: swing (A high 0.746..0.746 V outside [0.751, 1.033])) | 2/3 (VREF-5%: swing (X low 0.003..0.058 V outside [0.0, 0.058])) | 0/3 (VREF-5%: swing (X low 0.007..0.075 V outside [0.0, 0.058]); VREF: swing (A_N high 1.001..1.312 V outside [0.752, 1.287]); VREF+5%: swing (A high 1.077..1.078 V outside [0.751, 1.033])) |
| fs 125 C | 1/3 (VREF-5%: swing (A high 0.731..0.731 V outside [0.751, 1.033]); VREF: swing (X low 0.006..0.071 V outside [0.0, 0.058])) | 0/3 (VREF-5%: swing (X low 0.020..0.114 V outside [0.0, 0.058]); VREF: swing (X low 0.011..0.085 V outside [0.0, 0.058]); VREF+5%: swing (A_N high 0.990..1.309 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A low 0.029..0.129 V outside [0.0, 0.121]); VREF: swing (A high 1.049..1.049 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.125..1.125 V outside [0.751, 1.033])) |

MC tt failing samples (1): mc13: swing (X_N high 0.979..1.287 V outside [0.771, 1.286])

MC worst failing samples (200): mc1001: swing (A high 1.196..1.196 V outside [0.751, 1.033]); mc1002: swing (A high 1.208..1.208 V outside [0.751, 1.033]); mc1003: swing (A high 1.213..1.213 V outside [0.751, 1.033]); mc1004: swing (A high 1.213..1.213 V outside [0.751, 1.033]); mc1005: swing (A high 1.198..1.198 V outside [0.751, 1.033]) ...

### dsl_xor2_x1

| process, T | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt -40 C | 0/3 (VREF-5%: swing (A high 0.688..0.725 V outside [0.751, 1.033]); VREF: swing (A high 0.751..0.789 V outside [0.751, 1.033]); VREF+5%: swing (X_N low 0.001..0.001 V outside [0.001, 0.121])) | 3/3 | 1/3 (VREF: swing (A high 1.005..1.044 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.082..1.121 V outside [0.751, 1.033])) |
| tt 25 C | 2/3 (VREF-5%: swing (A high 0.724..0.768 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 0.982..1.303 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.964..1.288 V outside [0.752, 1.287]); VREF: swing (A high 1.041..1.085 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.117..1.161 V outside [0.751, 1.033])) |
| tt 125 C | 2/3 (VREF-5%: swing (X high 0.748..0.749 V outside [0.751, 0.996])) | 2/3 (VREF+5%: swing (A high 1.031..1.085 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.015..1.069 V outside [0.751, 1.033]); VREF: swing (A high 1.090..1.144 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.165..1.219 V outside [0.751, 1.033])) |
| ss -40 C | 0/3 (VREF-5%: swing (A high 0.668..0.707 V outside [0.751, 1.033]); VREF: swing (A high 0.732..0.770 V outside [0.751, 1.033]); VREF+5%: swing (X_N low 0.000..0.000 V outside [0.001, 0.121])) | 2/3 (VREF+5%: swing (X_N low 0.000..0.000 V outside [0.001, 0.121])) | 2/3 (VREF+5%: swing (A high 1.064..1.102 V outside [0.751, 1.033])) |
| ss 25 C | 1/3 (VREF-5%: swing (A high 0.704..0.749 V outside [0.751, 1.033]); VREF: swing (X high 0.746..0.750 V outside [0.751, 0.996])) | 3/3 | 1/3 (VREF: swing (A high 1.022..1.066 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.098..1.143 V outside [0.751, 1.033])) |
| ss 125 C | 2/3 (VREF-5%: swing (A_N high 0.751..1.080 V outside [0.752, 1.287])) | 2/3 (VREF+5%: swing (A high 1.011..1.066 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 0.994..1.049 V outside [0.751, 1.033]); VREF: swing (A high 1.069..1.125 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.145..1.200 V outside [0.751, 1.033])) |
| ff -40 C | 2/3 (VREF-5%: swing (A high 0.706..0.744 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A high 1.024..1.062 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.101..1.139 V outside [0.751, 1.033])) |
| ff 25 C | 2/3 (VREF-5%: swing (A high 0.744..0.787 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A high 1.002..1.045 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A_N high 0.984..1.303 V outside [0.752, 1.287]); VREF: swing (A high 1.061..1.104 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.137..1.180 V outside [0.751, 1.033])) |
| ff 125 C | 2/3 (VREF-5%: swing (X low 0.025..0.127 V outside [0.0, 0.121])) | 0/3 (VREF-5%: swing (X low 0.042..0.155 V outside [0.0, 0.121]); VREF: swing (A high 0.983..1.036 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.051..1.105 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.036..1.090 V outside [0.751, 1.033]); VREF: swing (A high 1.111..1.164 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.185..1.239 V outside [0.751, 1.033])) |
| sf -40 C | 0/3 (VREF-5%: swing (A high 0.729..0.767 V outside [0.751, 1.033]); VREF: swing (X_N low 0.000..0.000 V outside [0.001, 0.121]); VREF+5%: swing (X_N low 0.000..0.000 V outside [0.001, 0.121])) | 1/3 (VREF: swing (X_N low 0.000..0.000 V outside [0.001, 0.121]); VREF+5%: swing (X_N low 0.000..0.000 V outside [0.001, 0.121])) | 1/3 (VREF: swing (A high 1.046..1.085 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.123..1.161 V outside [0.751, 1.033])) |
| sf 25 C | 1/3 (VREF-5%: swing (X high 0.747..0.749 V outside [0.751, 0.996]); VREF+5%: swing (X_N low 0.001..0.001 V outside [0.001, 0.121])) | 2/3 (VREF+5%: swing (A high 1.024..1.067 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.007..1.051 V outside [0.751, 1.033]); VREF: swing (A high 1.082..1.126 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.158..1.202 V outside [0.751, 1.033])) |
| sf 125 C | 3/3 | 1/3 (VREF: swing (A high 1.003..1.058 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.072..1.126 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.056..1.111 V outside [0.751, 1.033]); VREF: swing (A high 1.131..1.185 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.205..1.260 V outside [0.751, 1.033])) |
| fs -40 C | 1/3 (VREF-5%: swing (A high 0.646..0.684 V outside [0.751, 1.033]); VREF: swing (A high 0.710..0.748 V outside [0.751, 1.033])) | 2/3 (VREF-5%: swing (X high 0.750..0.750 V outside [0.751, 0.996])) | 2/3 (VREF+5%: swing (A high 1.042..1.080 V outside [0.751, 1.033])) |
| fs 25 C | 1/3 (VREF-5%: swing (A high 0.683..0.727 V outside [0.751, 1.033]); VREF: swing (A high 0.746..0.789 V outside [0.751, 1.033])) | 2/3 (VREF-5%: swing (X low 0.010..0.124 V outside [0.0, 0.121])) | 0/3 (VREF-5%: swing (X low 0.020..0.156 V outside [0.0, 0.121]); VREF: swing (A high 1.001..1.045 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.077..1.121 V outside [0.751, 1.033])) |
| fs 125 C | 1/3 (VREF-5%: swing (A high 0.730..0.786 V outside [0.751, 1.033]); VREF: swing (X low 0.018..0.159 V outside [0.0, 0.121])) | 0/3 (VREF-5%: swing (X low 0.049..0.237 V outside [0.0, 0.121]); VREF: swing (X low 0.029..0.184 V outside [0.0, 0.121]); VREF+5%: swing (A high 0.990..1.045 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A low 0.027..0.130 V outside [0.0, 0.121]); VREF: swing (A high 1.048..1.103 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.124..1.179 V outside [0.751, 1.033])) |

MC worst failing samples (200): mc1001: swing (A high 1.193..1.247 V outside [0.751, 1.033]); mc1002: swing (A high 1.214..1.268 V outside [0.751, 1.033]); mc1003: swing (A high 1.204..1.258 V outside [0.751, 1.033]); mc1004: swing (A high 1.195..1.249 V outside [0.751, 1.033]); mc1005: swing (A high 1.190..1.244 V outside [0.751, 1.033]) ...

### dsl_term

| process, T | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt -40 C | 1/3 (VREF-5%: swing (A high 0.688..0.688 V outside [0.751, 1.033]); VREF: swing (A_N high 0.750..1.004 V outside [0.752, 1.287])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.082..1.083 V outside [0.751, 1.033])) |
| tt 25 C | 2/3 (VREF-5%: swing (A high 0.725..0.725 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 0.983..1.291 V outside [0.752, 1.287])) | 1/3 (VREF: swing (A high 1.042..1.042 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.118..1.118 V outside [0.751, 1.033])) |
| tt 125 C | 3/3 | 2/3 (VREF+5%: swing (A_N high 1.031..1.334 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 1.015..1.321 V outside [0.752, 1.287]); VREF: swing (A high 1.090..1.091 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.165..1.166 V outside [0.751, 1.033])) |
| ss -40 C | 1/3 (VREF-5%: swing (A high 0.669..0.669 V outside [0.751, 1.033]); VREF: swing (A high 0.732..0.732 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.064..1.064 V outside [0.751, 1.033])) |
| ss 25 C | 2/3 (VREF-5%: swing (A high 0.705..0.705 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A_N high 1.022..1.332 V outside [0.752, 1.287]); VREF+5%: swing (A high 1.099..1.099 V outside [0.751, 1.033])) |
| ss 125 C | 3/3 | 2/3 (VREF+5%: swing (A_N high 1.011..1.324 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.995..1.310 V outside [0.752, 1.287]); VREF: swing (A high 1.070..1.070 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.145..1.145 V outside [0.751, 1.033])) |
| ff -40 C | 2/3 (VREF-5%: swing (A high 0.707..0.707 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.101..1.101 V outside [0.751, 1.033])) |
| ff 25 C | 2/3 (VREF-5%: swing (A high 0.744..0.744 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 1.002..1.305 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.986..1.291 V outside [0.752, 1.287]); VREF: swing (A high 1.061..1.061 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.137..1.137 V outside [0.751, 1.033])) |
| ff 125 C | 3/3 | 2/3 (VREF+5%: swing (A high 1.052..1.052 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.037..1.037 V outside [0.751, 1.033]); VREF: swing (A high 1.111..1.111 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.186..1.186 V outside [0.751, 1.033])) |
| sf -40 C | 2/3 (VREF-5%: swing (A high 0.729..0.729 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A high 1.047..1.047 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.123..1.123 V outside [0.751, 1.033])) |
| sf 25 C | 3/3 | 2/3 (VREF+5%: swing (A_N high 1.024..1.323 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 1.007..1.309 V outside [0.752, 1.287]); VREF: swing (A high 1.083..1.083 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.158..1.159 V outside [0.751, 1.033])) |
| sf 125 C | 3/3 | 2/3 (VREF+5%: swing (A high 1.072..1.072 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.057..1.057 V outside [0.751, 1.033]); VREF: swing (A high 1.131..1.132 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.206..1.206 V outside [0.751, 1.033])) |
| fs -40 C | 1/3 (VREF-5%: swing (A high 0.647..0.647 V outside [0.751, 1.033]); VREF: swing (A high 0.710..0.710 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.042..1.042 V outside [0.751, 1.033])) |
| fs 25 C | 1/3 (VREF-5%: swing (A high 0.683..0.683 V outside [0.751, 1.033]); VREF: swing (A high 0.746..0.746 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A_N high 1.001..1.312 V outside [0.752, 1.287]); VREF+5%: swing (A high 1.078..1.078 V outside [0.751, 1.033])) |
| fs 125 C | 2/3 (VREF-5%: swing (A high 0.731..0.731 V outside [0.751, 1.033])) | 1/3 (VREF-5%: rails (vector 1: internal node of A_N at 0.397 V, want < 0.360 V); VREF+5%: swing (A_N high 0.991..1.309 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A low 0.029..0.129 V outside [0.0, 0.121]); VREF: swing (A high 1.049..1.049 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.125..1.125 V outside [0.751, 1.033])) |

MC worst failing samples (200): mc1001: swing (A high 1.194..1.194 V outside [0.751, 1.033]); mc1002: swing (A high 1.201..1.201 V outside [0.751, 1.033]); mc1003: swing (A high 1.199..1.199 V outside [0.751, 1.033]); mc1004: swing (A high 1.229..1.229 V outside [0.751, 1.033]); mc1005: swing (A high 1.214..1.214 V outside [0.751, 1.033]) ...

### ls_c2d_x1

| process, T | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt -40 C | 1/3 (VREF-5%: swing (X high 0.688..0.688 V outside [0.775, 1.006]); VREF: swing (X high 0.751..0.751 V outside [0.775, 1.006])) | 3/3 | 2/3 (VREF+5%: swing (X high 1.082..1.083 V outside [0.775, 1.006])) |
| tt 25 C | 2/3 (VREF-5%: swing (X high 0.725..0.725 V outside [0.775, 1.006])) | 2/3 (VREF+5%: swing (X_N high 0.983..1.291 V outside [0.774, 1.287])) | 1/3 (VREF: swing (X high 1.042..1.042 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.118..1.118 V outside [0.775, 1.006])) |
| tt 125 C | 2/3 (VREF-5%: swing (X high 0.774..0.774 V outside [0.775, 1.006])) | 2/3 (VREF+5%: swing (X high 1.032..1.032 V outside [0.775, 1.006])) | 0/3 (VREF-5%: swing (X low 0.009..0.069 V outside [0.0, 0.058]); VREF: swing (X high 1.090..1.091 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.165..1.166 V outside [0.775, 1.006])) |
| ss -40 C | 1/3 (VREF-5%: swing (X high 0.669..0.669 V outside [0.775, 1.006]); VREF: swing (X high 0.732..0.732 V outside [0.775, 1.006])) | 3/3 | 2/3 (VREF+5%: swing (X high 1.064..1.064 V outside [0.775, 1.006])) |
| ss 25 C | 1/3 (VREF-5%: swing (X high 0.705..0.705 V outside [0.775, 1.006]); VREF: swing (X high 0.768..0.768 V outside [0.775, 1.006])) | 3/3 | 1/3 (VREF: swing (X high 1.023..1.023 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.099..1.099 V outside [0.775, 1.006])) |
| ss 125 C | 2/3 (VREF-5%: swing (X high 0.753..0.754 V outside [0.775, 1.006])) | 2/3 (VREF+5%: swing (X high 1.011..1.012 V outside [0.775, 1.006])) | 0/3 (VREF-5%: swing (X_N high 0.995..1.310 V outside [0.774, 1.287]); VREF: swing (X high 1.070..1.070 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.145..1.145 V outside [0.775, 1.006])) |
| ff -40 C | 1/3 (VREF-5%: swing (X high 0.707..0.707 V outside [0.775, 1.006]); VREF: swing (X high 0.770..0.770 V outside [0.775, 1.006])) | 3/3 | 1/3 (VREF: swing (X high 1.025..1.025 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.101..1.101 V outside [0.775, 1.006])) |
| ff 25 C | 2/3 (VREF-5%: swing (X high 0.744..0.744 V outside [0.775, 1.006])) | 2/3 (VREF+5%: swing (X_N high 1.002..1.305 V outside [0.774, 1.287])) | 0/3 (VREF-5%: swing (X_N high 0.986..1.291 V outside [0.774, 1.287]); VREF: swing (X high 1.061..1.061 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.137..1.137 V outside [0.775, 1.006])) |
| ff 125 C | 2/3 (VREF-5%: swing (X low 0.009..0.059 V outside [0.0, 0.058])) | 0/3 (VREF-5%: swing (X low 0.015..0.074 V outside [0.0, 0.058]); VREF: swing (X_N low 0.062..0.062 V outside [0.0, 0.058]); VREF+5%: swing (X high 1.052..1.052 V outside [0.775, 1.006])) | 0/3 (VREF-5%: swing (X low 0.024..0.090 V outside [0.0, 0.058]); VREF: swing (X low 0.014..0.069 V outside [0.0, 0.058]); VREF+5%: swing (X high 1.186..1.186 V outside [0.775, 1.006])) |
| sf -40 C | 2/3 (VREF-5%: swing (X high 0.729..0.729 V outside [0.775, 1.006])) | 3/3 | 1/3 (VREF: swing (X high 1.047..1.047 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.123..1.123 V outside [0.775, 1.006])) |
| sf 25 C | 2/3 (VREF-5%: swing (X high 0.766..0.766 V outside [0.775, 1.006])) | 2/3 (VREF+5%: swing (X high 1.024..1.024 V outside [0.775, 1.006])) | 0/3 (VREF-5%: swing (X high 1.008..1.008 V outside [0.775, 1.006]); VREF: swing (X high 1.083..1.083 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.158..1.159 V outside [0.775, 1.006])) |
| sf 125 C | 3/3 | 2/3 (VREF+5%: swing (X high 1.072..1.072 V outside [0.775, 1.006])) | 0/3 (VREF-5%: swing (X high 1.057..1.057 V outside [0.775, 1.006]); VREF: swing (X high 1.131..1.132 V outside [0.775, 1.006]); VREF+5%: swing (X high 1.206..1.206 V outside [0.775, 1.006])) |
| fs -40 C | 0/3 (VREF-5%: swing (X high 0.647..0.647 V outside [0.775, 1.006]); VREF: swing (X high 0.710..0.710 V outside [0.775, 1.006]); VREF+5%: swing (X high 0.774..0.774 V outside [0.775, 1.006])) | 2/3 (VREF-5%: swing (X high 0.768..0.768 V outside [0.775, 1.006])) | 2/3 (VREF+5%: swing (X high 1.042..1.042 V outside [0.775, 1.006])) |
| fs 25 C | 1/3 (VREF-5%: swing (X high 0.683..0.683 V outside [0.775, 1.006]); VREF: swing (X high 0.746..0.746 V outside [0.775, 1.006])) | 2/3 (VREF-5%: swing (X_N low 0.064..0.064 V outside [0.0, 0.058])) | 0/3 (VREF-5%: swing (X low 0.007..0.074 V outside [0.0, 0.058]); VREF: swing (X_N high 1.001..1.312 V outside [0.774, 1.287]); VREF+5%: swing (X high 1.078..1.078 V outside [0.775, 1.006])) |
| fs 125 C | 1/3 (VREF-5%: swing (X low 0.012..0.093 V outside [0.0, 0.058]); VREF: swing (X low 0.006..0.070 V outside [0.0, 0.058])) | 0/3 (VREF-5%: swing (X low 0.019..0.109 V outside [0.0, 0.058]); VREF: swing (X low 0.011..0.083 V outside [0.0, 0.058]); VREF+5%: swing (X low 0.005..0.061 V outside [0.0, 0.058])) | 0/3 (VREF-5%: swing (X low 0.029..0.129 V outside [0.0, 0.058]); VREF: swing (X low 0.017..0.099 V outside [0.0, 0.058]); VREF+5%: swing (X low 0.009..0.073 V outside [0.0, 0.058])) |

MC worst failing samples (200): mc1001: swing (X high 1.189..1.189 V outside [0.775, 1.006]); mc1002: swing (X high 1.214..1.214 V outside [0.775, 1.006]); mc1003: swing (X high 1.220..1.220 V outside [0.775, 1.006]); mc1004: swing (X high 1.186..1.186 V outside [0.775, 1.006]); mc1005: swing (X high 1.208..1.208 V outside [0.775, 1.006]) ...

### ls_d2c_x1

| process, T | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt -40 C | 1/3 (VREF-5%: swing (A high 0.688..0.688 V outside [0.751, 1.033]); VREF: swing (A high 0.751..0.751 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.082..1.082 V outside [0.751, 1.033])) |
| tt 25 C | 2/3 (VREF-5%: swing (A high 0.724..0.725 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 0.983..1.291 V outside [0.752, 1.287])) | 1/3 (VREF: swing (A high 1.042..1.042 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.118..1.118 V outside [0.751, 1.033])) |
| tt 125 C | 3/3 | 2/3 (VREF+5%: swing (A_N high 1.031..1.334 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 1.015..1.321 V outside [0.752, 1.287]); VREF: swing (A high 1.090..1.090 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.165..1.165 V outside [0.751, 1.033])) |
| ss -40 C | 1/3 (VREF-5%: swing (A high 0.669..0.669 V outside [0.751, 1.033]); VREF: swing (A high 0.732..0.732 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.064..1.064 V outside [0.751, 1.033])) |
| ss 25 C | 2/3 (VREF-5%: swing (A high 0.705..0.705 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A_N high 1.022..1.332 V outside [0.752, 1.287]); VREF+5%: swing (A high 1.099..1.099 V outside [0.751, 1.033])) |
| ss 125 C | 3/3 | 2/3 (VREF+5%: swing (A_N high 1.010..1.324 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.994..1.310 V outside [0.752, 1.287]); VREF: swing (A high 1.070..1.070 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.145..1.145 V outside [0.751, 1.033])) |
| ff -40 C | 2/3 (VREF-5%: swing (A high 0.707..0.707 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.101..1.101 V outside [0.751, 1.033])) |
| ff 25 C | 2/3 (VREF-5%: swing (A high 0.744..0.744 V outside [0.751, 1.033])) | 2/3 (VREF+5%: swing (A_N high 1.002..1.305 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 0.986..1.291 V outside [0.752, 1.287]); VREF: swing (A high 1.061..1.061 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.137..1.137 V outside [0.751, 1.033])) |
| ff 125 C | 3/3 | 2/3 (VREF+5%: swing (A high 1.051..1.052 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.036..1.036 V outside [0.751, 1.033]); VREF: swing (A high 1.111..1.111 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.186..1.186 V outside [0.751, 1.033])) |
| sf -40 C | 2/3 (VREF-5%: swing (A high 0.729..0.729 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A high 1.047..1.047 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.123..1.123 V outside [0.751, 1.033])) |
| sf 25 C | 3/3 | 2/3 (VREF+5%: swing (A_N high 1.023..1.323 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A_N high 1.007..1.309 V outside [0.752, 1.287]); VREF: swing (A high 1.083..1.083 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.158..1.158 V outside [0.751, 1.033])) |
| sf 125 C | 3/3 | 2/3 (VREF+5%: swing (A high 1.072..1.072 V outside [0.751, 1.033])) | 0/3 (VREF-5%: swing (A high 1.057..1.057 V outside [0.751, 1.033]); VREF: swing (A high 1.131..1.131 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.206..1.206 V outside [0.751, 1.033])) |
| fs -40 C | 1/3 (VREF-5%: swing (A high 0.647..0.647 V outside [0.751, 1.033]); VREF: swing (A high 0.710..0.710 V outside [0.751, 1.033])) | 3/3 | 2/3 (VREF+5%: swing (A high 1.042..1.042 V outside [0.751, 1.033])) |
| fs 25 C | 1/3 (VREF-5%: swing (A high 0.683..0.683 V outside [0.751, 1.033]); VREF: swing (A high 0.746..0.746 V outside [0.751, 1.033])) | 3/3 | 1/3 (VREF: swing (A_N high 1.001..1.312 V outside [0.752, 1.287]); VREF+5%: swing (A high 1.077..1.077 V outside [0.751, 1.033])) |
| fs 125 C | 2/3 (VREF-5%: swing (A high 0.730..0.731 V outside [0.751, 1.033])) | 1/3 (VREF-5%: rails (vector 1: internal node of A_N at 0.399 V, want < 0.360 V); VREF+5%: swing (A_N high 0.990..1.309 V outside [0.752, 1.287])) | 0/3 (VREF-5%: swing (A low 0.029..0.129 V outside [0.0, 0.121]); VREF: swing (A high 1.049..1.049 V outside [0.751, 1.033]); VREF+5%: swing (A high 1.125..1.125 V outside [0.751, 1.033])) |

MC worst failing samples (200): mc1001: swing (A high 1.207..1.207 V outside [0.751, 1.033]); mc1002: swing (A high 1.200..1.200 V outside [0.751, 1.033]); mc1003: swing (A high 1.183..1.183 V outside [0.751, 1.033]); mc1004: swing (A high 1.224..1.224 V outside [0.751, 1.033]); mc1005: swing (A high 1.220..1.220 V outside [0.751, 1.033]) ...

## VREF window

VREF at vref_gen's value times 1 + (-0.30, -0.20, -0.10, -0.05, +0.00, +0.05, +0.10, +0.15) (up to VDD) at VDD 1.8 V; window: the run of VREF values where every cell passes that holds vref_gen's VREF (functional: function only; all checks: function, swing and rails); <= and >= mark an edge at the end of the sweep (the window reaches at least that far).

![VREF window](margins.png)

| process | T | vref_gen VREF | functional window | all-checks window |
|---|---|---|---|---|
| tt | -40 C | 1.614 V | 1.291..>=1.775 V | 1.533..1.695 V |
| tt | 25 C | 1.604 V | 1.283..>=1.764 V | 1.443..1.604 V |
| tt | 125 C | 1.591 V | 1.432..>=1.750 V | 1.512..1.591 V |
| ss | -40 C | 1.621 V | 1.297..>=1.783 V | 1.540..1.621 V |
| ss | 25 C | 1.611 V | 1.289..>=1.772 V | 1.530..1.692 V |
| ss | 125 C | 1.599 V | 1.279..>=1.759 V | 1.519..1.599 V |
| ff | -40 C | 1.607 V | 1.286..>=1.768 V | 1.527..1.688 V |
| ff | 25 C | 1.597 V | 1.277..>=1.756 V | 1.517..1.597 V |
| ff | 125 C | 1.584 V | 1.425..>=1.742 V | none |
| sf | -40 C | 1.600 V | <=1.120..>=1.760 V | 1.440..1.520 V (VREF outside) |
| sf | 25 C | 1.590 V | <=1.113..>=1.749 V | 1.431..1.590 V |
| sf | 125 C | 1.577 V | 1.262..>=1.735 V | 1.420..1.499 V (VREF outside) |
| fs | -40 C | 1.628 V | 1.465..>=1.791 V | 1.628..>=1.791 V |
| fs | 25 C | 1.618 V | 1.456..>=1.780 V | 1.618..1.699 V |
| fs | 125 C | 1.605 V | 1.445..>=1.766 V | none |

## Run time

2512 s wall (3 ngspice sessions at once; vref_gen table 17 s; grid 1035 s, window 143 s, mc_tt 592 s, mc_worst 483 s); bench/bench_margins.py prints it.
