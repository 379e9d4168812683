# Circuit design at 1.8 V (issue 3)

Schematic-level ngspice 45 results, sky130A `combined` models, VDD 1.8 V. These are pre-layout
numbers: extraction will add wire R and C. Benches are in `spice/`, the code that runs them in
`src/fractionswing/design/`; each table below says which command regenerates it.

## Chosen sizes and VREF (sizes.yaml)

| device | model | finger W x nf | L | reason (numbers below) |
|---|---|---|---|---|
| tree_n | nfet_01v8 | 0.59 x 1 | 0.15 | Vds <= VDD/2; 2 fingers would be 14 % faster, but the x1 layout fits one |
| casc_n | nfet_01v8 | 0.59 x 1 | 0.30 | same delay as L 0.15 at equal current, 20 % faster than L 0.50, half the field of L 0.15 |
| load_p | **pfet_01v8_hvt** | 0.80 x 2 | 0.15 | fastest load at equal static current; 5.5x less current than pfet_01v8 2x0.80 |
| drv_n / drv_p | nfet / pfet_01v8 | 0.59 / 0.80 x 1 | 0.15 | level-shifter inverters |
| vref | | | | what vref_gen delivers at each corner: one table, `src/fractionswing/vref.yaml` (section 4a) |

`w` is the width of one finger (layout limits: NMOS finger 0.59, PMOS 0.59..0.80, L 0.15..0.50).

**Fanout.** Every figure is for a stage driving **one** load stage (FO1) plus 5 fF per rail.
Each extra load stage on the same pair adds about 10 ps (tt, VREF 1.55 V: FO1 79.6, FO2 89.0, FO3 99.6,
FO4 110.3 ps; still functional) and its static current flows through the driving tree too.

## 1. Topology: where the load PMOS gates go

Load stage = two nfet cascodes (gate VREF, source on the reduced-swing pair A/A_N, drain on the
full-swing pair AI/AI_N) under two cross-coupled PMOS; trees are gated by AI/AI_N, their open
drains are the outputs X/X_N. Buffer chain, 25 C, same devices, `python -m fractionswing.design.study`:

| PMOS gates on | load | tt delay | tt static / load stage | VREF window tt/ss/ff |
|---|---|---|---|---|
| **reduced-swing pair (paper Fig. 5/6)** | hvt 2x0.80 | **84.2 ps** | 5.3 uA | 1.30 / 1.25 / 1.35 .. 1.80 V |
| full-swing pair (CVSL-like) | hvt 2x0.80 | fails | - | none (PMOS wins the ratio fight, chain never flips) |
| full-swing pair | hvt 1x0.59, L 0.30 | 420 ps | 0.1 uA | 1.25 / 1.25 / 1.20 .. 1.80 V |
| full-swing pair | svt 1x0.59, L 0.50 | 555 ps | 0.1 uA | 1.20 / 1.25 / 1.15 .. 1.80 V |

**The library uses the paper's hookup.** With gates on the full-swing nodes the off PMOS is really
off (no static current), but every transition is ratioed: the tree has to pull the full-swing node
down through the cascode against a fully-on PMOS, so the PMOS must be weak, and the stage is 5-7x
slower; with the strong load the paper hookup uses, it does not switch at all. With the gates on the
reduced-swing nodes the "off" PMOS sits half on (its gate is at the reduced high, about VREF - Vtn)
and already conducts when the input flips; the reduced nodes move first and pull the PMOS over.
That half-on PMOS is the static current.

## 2. Sizing

Same study, all at VREF 1.60 V, 25 C (delay at equal static current 10 uA in the last column):

| variant | corner | window (V) | delay (ps) | static (uA) | d @ 10 uA (ps) |
|---|---|---|---|---|---|
| **chosen** | tt / ss / ff | 1.30 / 1.25 / 1.35 | 84.2 / 107.9 / 69.1 | 5.3 / 2.2 / 18.0 | 78.9 / 96.2 / 77.0 |
| load pfet_01v8 2x0.80 | tt / ss / ff | 1.45 / 1.45 / 1.45 | 70.5 / 82.9 / 60.8 | 28.9 / 20.0 / 40.7 | - / 89.6 / - |
| load pfet_01v8 1x0.80 | tt / ss / ff | 1.30 / 1.25 / 1.30 | 92.4 / 115.5 / 74.9 | 14.2 / 9.1 / 21.6 | 102.1 / 112.8 / 94.2 |
| load hvt 1x0.80 | tt / ss / ff | 1.15 / 1.15 / 1.20 | 129.3 / 166.8 / 103.6 | 2.7 / 1.1 / 7.1 | 101.2 / 114.1 / 96.5 |
| casc L 0.15 | tt / ss / ff | 1.25 / 1.25 / 1.25 | 89.4 / 111.7 / 74.9 | 4.6 / 2.4 / 14.1 | 78.7 / 89.3 / 79.9 |
| casc L 0.50 | tt / ss / ff | 1.40 / 1.35 / 1.45 | 90.3 / 105.3 / 80.1 | 7.1 / 3.2 / 21.1 | 95.0 / 121.6 / 75.7 |
| tree 2 fingers | tt / ss / ff | 1.25 / 1.25 / 1.30 | 72.0 / 91.5 / 62.1 | 5.3 / 2.2 / 18.3 | 69.4 / 87.5 / 68.3 |

(window = lower edge; the upper edge is 1.80 V in every row.)

- **hvt loads.** The static current is set by the half-on PMOS, so a higher |Vtp| (hvt -0.77 V vs
  svt -0.56 V at tt, constant current 100 nA W/L, |Vds| 1.8 V) buys a wide, strong PMOS for the same
  current. At tt, hvt 2x0.80 is 19 % slower than svt 2x0.80 (84 vs 71 ps) but draws 5.5x less
  (5.3 vs 28.9 uA), and the svt load's window starts 0.15 V higher (1.45 V) with a full-swing low of
  0.14-0.18 V. Against svt 1x0.80 (similar window): 9 % faster at 37 % of the current. At equal
  current (10 uA) hvt 2x0.80 is the fastest load (79 ps vs 102 for svt 1x0.80). Against hvt: an
  hvtp implant in the cell, 30 % slower at ss than svt 2x0.80, and ff/125 C static current still
  32 uA at 1.60 V.
- **Cascode L 0.30.** At equal static current L 0.15 and 0.30 are equally fast (78.7 / 78.9 ps),
  L 0.50 is 20 % slower and its window starts 0.10 V higher. L 0.15 lets the reduced high follow
  the corner more (ff 0.972 V, tree Vds 70 mV above VDD/2). Hot carriers: the cascode is the device
  with large Vds (0.9 V static on the high side, up to VDD - reduced low = 1.8 V during a
  transition, at Vgs = VREF): L 0.30 halves the lateral field against L 0.15. The trees see at
  most the reduced high (0.84-1.0 V in operation, 1.28 V worst idle, swing.yaml).
- **Tree L 0.15, one finger.** Trees see Vds <= reduced high, the paper's argument for the shortest
  L. Two fingers would give 72 ps instead of 84 ps at tt (-14 %); the x1 layout holds one finger
  (layout owner's decision), so 2 fingers are left for an x2 drive.

## 3. VREF sweep and the static-current law

`fractionswing vref --sweep --corner tt,ss,ff --temp=-40,25,125 --plot docs/img/vref_sweep.png`
(buffer chain: ls_c2d -> 6 buffers -> dsl_term; stage delay = differential crossing of stage 2 to
stage 4 over 2; one ngspice session per corner, 100 s wall for 3 corners x 3 temperatures x 19
VREF points; `bench/bench_vref.py` prints the times).

![VREF sweep](img/vref_sweep.png)

**When static current is measured.** Per load stage (its own supply), 4.9 ns after the last input
edge, mean of both states. It is not a DC value: after an edge the reduced high creeps up through
the sub-threshold cascode for microseconds and the current falls (tt, VREF 1.3 V, old sizes:
25 uA at 10 ns, 19 at 100 ns, 14 at 1 us, 6.6 at DC). The table prints the DC operating point
(`Idc`) beside it: with hvt loads an idle stage draws 0.06 uA at tt, 6.7 uA at ff/125 C (VREF 1.60 V).

| corner | T (C) | functional window (V) | at operating VREF: delay (ps) | static (uA) | reduced high / low (V) | full-swing low (V) |
|---|---|---|---|---|---|---|
| tt (1.60) | -40 / 25 / 125 | 1.25 / 1.30 / 1.40 .. 1.80 | 92.0 / 84.2 / 89.6 | 1.4 / 5.3 / 15.6 | 0.912 / 0.008 (25 C) | 0.023 |
| ss (1.60) | -40 / 25 / 125 | 1.20 / 1.25 / 1.40 .. 1.80 | 116.4 / 107.9 / 106.0 | 0.5 / 2.2 / 8.4 | 0.886 / 0.004 | 0.011 |
| ff (1.60) | -40 / 25 / 125 | 1.25 / 1.35 / 1.50 .. 1.80 | 72.8 / 69.1 / 78.5 | 9.1 / 18.0 / 31.7 | 0.937 / 0.025 | 0.072 |

Functional = every stage's pair split by >= 0.1 V the right way in both states, full-swing high
>= 1.44 V and low <= 0.36 V, crossings found. Below the window the cascode cannot pull the
full-swing node down against the PMOS (the full-swing low rises to 0.3-0.9 V, then both full-swing nodes stay at 1.5-1.7 V). Above it nothing
fails, the stage just slows (tt 1.80 V: 111 ps, 1.084 V reduced high) and the static current vanishes.

**Operating VREF** (printed by the sweep): the highest VREF whose reduced high stays <= VDD/2 (the
paper's VREF = VDD/2 + Vtn, so no tree sees Vds > VDD/2) with one functional grid step each side.
It gives tt 1.55, ss 1.60, ff 1.55 at 25 C. The library runs at **1.60 V in every corner**: at
125 C the ff window starts at 1.50 V, one grid step from 1.55, and the VREF generator (section 4)
is flat at 1.60 +- 0.02 V rather than tracking corners. At tt, 1.60 instead of 1.55 costs 6 % delay
(84.2 vs 79.6 ps) and saves 36 % static current (5.3 vs 8.2 uA); the reduced high is 0.91 V,
12 mV above VDD/2. Margins to the functional window's lower edge: 0.30 / 0.35 / 0.25 V at 25 C,
0.20 / 0.20 / 0.10 V at 125 C (tt / ss / ff).

**Law** I = k (VDD - Vref + Vtn + Vtp)^2, fitted as a line of sqrt(I) vs VREF over the functional
points at 25 C:

| corner | k (uA/V^2) | fitted Vtn+Vtp (V) | R^2 | devices: Vtn(casc, Vsb 0.5) + Vtp(load) | within 10 % |
|---|---|---|---|---|---|
| tt | 121 | +0.031 | 0.989 | 0.666 - 0.766 = -0.100 | 1.30..1.50 V |
| ss | 95 | -0.012 | 0.962 | 0.696 - 0.864 = -0.168 | 1.30..1.40 V |
| ff | 135 | +0.164 | 0.9995 | 0.637 - 0.596 = +0.042 | 1.35..1.80 V |

The law holds where the half-on PMOS is in strong inversion (low VREF, and all of ff); at high VREF
the PMOS overdrive goes below ~0.1 V, the current turns exponential and the square law
underestimates it (+30..100 % residuals at 1.75-1.80 V at tt/ss). The fitted threshold sum is
0.13-0.17 V above the extracted one: the reduced high sits above VREF - Vtn(100 nA) because the
cascode holds it at sub-threshold current, and Vtp is taken at |Vds| 1.8 V.

### 3a. The law on the extracted load stage (`fractionswing vref --law`)

`fractionswing vref --law --corner tt,ss,ff --temp=-40,25,125 --plot docs/img/vref_law.png`
(design/vref.py, 354 s wall, 2 sessions): the extracted dsl_term (Magic R+C, build/pex) terminating a
pair driven by the extracted ls_c2d_x1, dsl_term on its own supply; Istat = its supply current 4.9 ns
after each input edge, mean of both states (as above), Idc at the DC operating point. Fit per
temperature as a line of sqrt(Istat) against VREF over the points where the pair is split the right
way by >= 0.1 V and VREF is inside the library's functional window at 25 C (margins set `window`:
tt >= 1.283, ss >= 1.289, ff >= 1.277 V; 11 points, 1.30..1.80 V).

![law on the extracted load stage](img/vref_law.png)

| corner | T (C) | k (uA/V^2) | fitted Vtn+Vtp (V) | R^2 | devices: Vtn(casc, Vsb 0.5) + Vtp(load), 25 C | within 10 % |
|---|---|---|---|---|---|---|
| tt | -40 | 96 | -0.037 | 0.955 | | 1.40 V only |
| tt | 25 | 111 | +0.028 | 0.991 | 0.666 - 0.835 = -0.168 | 1.30..1.50 V |
| tt | 125 | 98 | +0.173 | 0.999 | | 1.30..1.80 V |
| ss | -40 | 51 | -0.055 | 0.884 | | 1.40, 1.70 V |
| ss | 25 | 76 | -0.010 | 0.966 | 0.696 - 0.908 = -0.213 | 1.35..1.45 V |
| ss | 125 | 88 | +0.099 | 0.997 | | 1.30..1.60, 1.70..1.75 V |
| ff | -40 | 151 | +0.017 | 0.996 | | 1.30..1.50 V |
| ff | 25 | 132 | +0.115 | 0.999 | 0.637 - 0.737 = -0.099 | 1.30..1.75 V |
| ff | 125 | 84 | +0.333 | 0.987 | | 1.30..1.80 V |

Extracted against schematic (the chain above, 25 C): k 111 / 76 / 132 against 121 / 95 / 135
uA/V^2, fitted threshold sum +0.028 / -0.010 / +0.115 against +0.031 / -0.012 / +0.164 V: the same
law, k 2-20 % lower on the extracted stage.

**Why it holds where it holds.** The half-on load PMOS has its gate at the reduced-swing high, which the
cascode holds near VREF - Vtn, so its overdrive is VDD - VREF + Vtn + Vtp (Vtp < 0): the law is that
PMOS's square law. It holds while that overdrive is a few hundred mV: at 25 C from the window's lower
edge up to 1.50 V (tt), 1.45 V (ss), 1.75 V (ff, whose |Vtp| is 0.1-0.17 V smaller). Above that the
overdrive goes below ~0.1 V (tt at 1.60 V: 1.8 - 1.6 + 0.666 - 0.835 = 0.03 V), the PMOS runs
sub-threshold and the current falls exponentially: the square law first over- then underestimates
it (residuals -50 % at 1.60 V, +80..100 % at 1.80 V at tt/ss). Temperature moves the edge the same
way: at 125 C |Vtp| is smaller, the PMOS stays in strong inversion up to 1.80 V (tt, ff: within 10 %
over the whole window, R^2 0.999); at -40 C |Vtp| is larger and the law holds only around 1.40 V
(ss R^2 0.88). Below the functional window it fails for another reason: the cascode no longer pulls
the full-swing node down against the PMOS, the stage stops being half-on, and the current *falls*
as VREF drops (peak at 1.20-1.25 V: tt 41, ss 32, ff 53 uA), opposite to the law.
The fitted threshold sum sits 0.2 V above the devices' (tt +0.03 against -0.17 V): the reduced high is
not VREF - Vtn(100 nA) but higher, because the cascode holds it at sub-threshold current (tt, VREF
1.60 V: reduced high 0.924 V, VREF - 0.676), and Vtp is probed at |Vds| 1.8 V while the half-on
PMOS sees less. Idc (DC) is 5-800x below Istat in the window: the reduced high keeps creeping up for
microseconds after an edge, so the law describes the current between transitions, not a parked pair.

## 4. Bias cells (`spice/bias.spice`, `python -m fractionswing.design.bias`)

**vref_gen** (`xschem/vref_gen.sch`, laid out as `cells/vref_gen.py`): R1 (VDD-VREF, xhigh_po 0.35 x
20 um, about 114 kohm) feeds a diode-connected replica of the cascode (0.59/0.30) whose source sits on
a divider node M (RA 0.35 x 300 um, RB 0.35 x 60 um); an NMOS gate capacitor (nfet_01v8 6 x 4 um, about
200 fF in inversion at VREF) decouples VREF. The paper's Fig. 17 idea (resistors plus one
MOS threshold). The replica runs at ~1 uA, close enough to its zero-temperature-coefficient point
that VREF barely moves with temperature; a first version at 0.2 uA (R1 219 um) tracked Vtn
(tt 1.61 / 1.57 / 1.52 V at -40 / 25 / 125 C) and fell to 1.50 V at ff/125 C, on the window edge.

### 4a. One VREF per corner (`fractionswing vref --gen`, `src/fractionswing/corners.py`)

Every flow (sim, char, Liberty, datasheets, the design benches, the VREF sweep's operating
point) takes VREF from one table, `src/fractionswing/vref.yaml`: vref_gen's DC output, unloaded,
simulated at each condition's process, VDD and temperature, on the extracted cell (Magic R+C of
the laid-out vref_gen, section 4b; `--gen --schematic` for spice/bias.spice: 0.1-0.2 mV higher). `tests/test_vref.py` re-simulates it
(0.2 mV) and fails if anything else in `src/` types a VREF value. Sign-off corners and the
design points the schematic benches run at (1.8 V, 25 C):

| condition | VREF (V) | VREF - VDD/2 (V) |
|---|---|---|
| tt_025C_1v80 | 1.6037 | 0.704 |
| ss_100C_1v60 | 1.4395 | 0.640 |
| ff_n40C_1v95 | 1.7272 | 0.752 |
| ss_025C_1v80 (design point) | 1.6108 | 0.711 |
| ff_025C_1v80 (design point) | 1.5966 | 0.697 |

Until this table, the ss Liberty used 1.50 V (VDD/2 rule), `fractionswing sim` 1.60 V and ff
1.675 V: the generator follows VDD with a slope of about 0.8 (its divider), not 0.5.

**Idle power per load stage at the sign-off corners** (`bias.idle()`: one dsl_buf_x1 load
stage driven by ls_c2d_x1 into dsl_term, DC, mean of both input states, VDD*I(VPWR) +
VREF*I(VREF); schematic) against the extracted dsl_term's DC leakage in the characterization
data (`lib/*/*.char.json`; since issue 13 the Liberty's leakage_power is the static power of a
pair that toggles, far above this DC level):

| corner | schematic (nW) | extracted dsl_term, DC (nW) | ratio |
|---|---|---|---|
| tt_025C_1v80 | 93.7 | 102.9 | 1.10 |
| ss_100C_1v60 | 44.4 | 44.8 | 1.01 |
| ff_n40C_1v95 | 890.5 | 506.5 | 0.57 |

The idle level is sub-threshold, so small model differences move it: at ff/-40 C the schematic's
one nf=2 load (w 1.6) draws 1.24x the two nf=1 fingers that Magic extracts, at Vsg 0.7 V. Note the
law I = k (VDD - Vref + Vtn + Vtp)^2 at work: the ss corner at VREF 1.44 V draws 2.5x what it drew
at 1.50 V. `tests/test_liberty.py` bounds every receiver's DC leakage by these figures.

### 4b. vref_gen laid out (`cells/vref_gen.py`, `tech/passives.py`)

163 sites, 74.98 x 5.44 um; VGND rails outside, VPWR in the middle, VREF on the library's met2 VREF
track (y 0.535..0.845) across the whole width, so the cells it feeds abut it on either side.
Nothing above met2 is drawn: met3 and met4 stay free over the whole cell (no OBS needed).

- **Resistors: sky130_fd_pr__res_xhigh_po_0p35.** The highest sheet resistance of the kit (about 2
  kohm/sq) keeps the 2.2 Mohm of R1 + RA + RB to 380 um of 0.35 um strip; high_po (300 ohm/sq) would
  need 6.7x the length, diffusion or well resistors have worse temperature and voltage coefficients.
  0.35 um is the narrowest width the models cover. The chain VREF -R1- VPWR -RA- M -RB- VGND is one
  snake of horizontal segments on 7 rows (0.6 um pitch), each segment a complete device (a 0.19 x 2.0
  um licon slot per head, poly.res marker between the slots, urpm/psdm/npc over the block): R1 one
  segment of 20 um, RA five of 60 um, RB one of 60 um. Segments of one resistor are equal because
  netgen merges equal series devices into one of the summed length (unequal ones it reports as a
  different series network), so LVS compares against the schematic's single RA of 300 um.
  Extracted, each segment brings its own contact heads: VREF moves by 0.1 mV (tt: schematic 1.6038,
  extracted 1.6037 V).
- **Decoupling: an NMOS gate capacitor, not the MiM.** VREF (1.44-1.73 V) always holds the gate in
  inversion, where nfet_01v8 gives about 8 fF/um2 against the MiM's 2 fF/um2: 24 um2 (6 x 4 um, one
  finger, source/drain bands run into both VGND rails) instead of 100 um2. A 10 x 10 um MiM does not
  fit a 5.44 um cell, and any MiM needs met3 (bottom plate, with capm.11's 0.5 um to other met3) and
  met4 (the top plate's via3) over its whole area: a router could not cross the cell on met3/met4.
- **No nwell, own substrate tap.** vref_gen has no PMOS, so it draws no nwell (a neighbour's nwell
  edge stays 0.19 um into it, as the kit's); a p+ tap ties its pwell to VGND, so the cell has no
  VPB/VNB pins (as the kit's tap cells) and its diffusions are within latch-up distance of its own
  tap. A placer must not cut it with a tap column (it is wider than the 14 um tap pitch): place it
  before tap insertion, or fixed.
- Sign-off: Magic and KLayout DRC clean between kit taps and in every abutment with every cell
  (55 layouts), kit XOR clean, audit clean, netgen LVS unique match with no property error (resistor
  lengths, W/L), PEX, LEF.

**An island of N cells.** The generator draws 1.8 uA from VPWR whatever N is (the cells take only
gate current from VREF). N sets the dynamic dip: 4 / 40 / 116 mV for 1 / 16 / 128 stages switching
the same way at once on one generator with 200 fF (table below). With the window margins of
docs/vref.md, one generator per 16-32 simultaneously switching stages, or about 200 fF more per
further 16 stages, keeps the dip within tens of mV.

**vref_sw** (`xschem/vref_sw.sch`): SLEEP=1 opens a pass gate (pfet + nfet) between the generator
and the cells' VREF and clamps VREF to VGND with an nfet.

Bench: N copies of ls_c2d -> dsl_buf -> dsl_term on one generator, all switching together
(N = 1, 16, 128); and generator -> vref_sw -> ls_c2d -> 2 buffers -> ls_d2c with SLEEP high
from 12 to 32 ns ("awake" load current read 4.9 ns after an edge).

| corner | T (C) | VREF (V) | dip N=1 / 16 / 128 (mV) | I gen (uA) | asleep: loads | awake: loads (3 stages) | wake to 1.55 V |
|---|---|---|---|---|---|---|---|
| tt | -40 / 25 / 125 | 1.614 / 1.604 / 1.591 | 4 / 40 / 116 (25 C) | 1.8 | 0.02 / 0.21 / 20 nA | 1.7 / 9.3 / 34.9 uA | 0.4-0.7 ns |
| ss | -40 / 25 / 125 | 1.621 / 1.611 / 1.599 | 4 / 43 / 126 (25 C) | 1.8 | 20 / 0.03 / 5 nA | 0.5 / 3.2 / 16.6 uA | 0.5-0.7 ns |
| ff | -40 / 25 / 125 | 1.607 / 1.597 / 1.584 | 3 / 35 / 101 (25 C) | 1.8 | 0.04 / 1.7 / 97 nA | 16.8 / 41.2 / 81.6 uA | 0.5 / 1.5 / 9.1 ns |

- VREF is 1.58-1.62 V over all corners and temperatures, inside every functional window with at
  least 0.08 V margin (ff/125 C: window from 1.50 V). No Monte Carlo yet.
- There is no static droop (the VREF load is gates only). The dip is dynamic, when N stages switch
  the same way at once (the A/A_N coupling does not fully cancel): 40 mV for 16 stages, 0.1 V for
  128 with one 200 fF decap; for wide buses add decap or one generator per ~16-32 stages.
- Asleep, every cascode is off and the load stages draw 0.02-97 nA instead of 0.5-82 uA. Node
  states: both full-swing nodes go to VDD (the PMOS pull them up, nothing pulls down), so every
  tree pulls both of its outputs low: **all reduced-swing pairs sit at 0 / 0 V (an illegal DSL
  state) and ls_d2c's X is 0 regardless of A.** Anything CMOS that reads DSL outputs during sleep
  needs an isolation cell that clamps it; wake-up must also expect one invalid cycle.
- Wake-up: VREF back within 50 mV in 0.4-1.5 ns (charge sharing with the generator's decap); at
  ff/125 C the generator is 16 mV low and recovers through its ~100 kohm output in 9 ns.

## 5. Swing per cell family

`python -m fractionswing.design.swing` writes `src/fractionswing/design/swing.yaml` (min/max over
tt/ss/ff x -40/25/125 C, at the corner's VREF; DC and 4.9 ns after each edge; every pair driven by
one tree, loaded by one load stage + 5 fF). Summary:

| cell | pin | low min..max (V) | high min..max (V) |
|---|---|---|---|
| ls_c2d_x1 | X | 0.000..0.057 | 0.844..1.001 |
| ls_c2d_x1 | X_N | 0.001..0.057 | 0.844..1.283 |
| dsl_buf_x1 | A | 0.000..0.057 | 0.844..1.001 |
| dsl_buf_x1 | A_N | 0.001..0.057 | 0.844..1.283 |
| dsl_buf_x1 | X | 0.000..0.057 | 0.843..0.999 |
| dsl_buf_x1 | X_N | 0.001..0.057 | 0.843..1.282 |
| dsl_xor2_x1 | A | 0.000..0.057 | 0.843..0.999 |
| dsl_xor2_x1 | A_N | 0.001..0.057 | 0.843..1.282 |
| dsl_xor2_x1 | B | 0.000..0.057 | 0.844..1.035 |
| dsl_xor2_x1 | B_N | 0.000..0.057 | 0.844..1.283 |
| dsl_xor2_x1 | X | 0.000..0.120 | 0.832..0.987 |
| dsl_xor2_x1 | X_N | 0.002..0.120 | 0.832..1.242 |
| dsl_term | A | 0.000..0.057 | 0.844..1.001 |
| dsl_term | A_N | 0.001..0.057 | 0.844..1.283 |
| ls_d2c_x1 | A | 0.000..0.120 | 0.832..0.987 |
| ls_d2c_x1 | A_N | 0.002..0.120 | 0.832..1.242 |
| ls_d2c_x1 | X | 0.000..0.000 | 1.800..1.800 |

The top of each high range is the idle level (DC, long after the last edge): tree Vds reaches
about 1.3 V there, above VDD/2; 4.9 ns after an edge it is 0.8-1.0 V. XOR2 outputs have the
highest low level (two series tree devices).

## 6. First comparison: DSL vs CVSL vs kit

Schematic level, a record: the bench that produced it (design/compare.py) was replaced by the
extracted comparison `fractionswing compare` (docs/compare.md, which also holds the plots). Input A toggles, other inputs
static (XOR: X = A; FA with B=1, C=0: S = !A, CO = A); every output drives one like-cell input plus
5 fF (per rail for pairs). Kit cells are the kit netlists read at run time, with the same diffusion
area/perimeter our devices get. CVSL uses the same trees with cross-coupled pfet_01v8 0.59/0.30
loads (the fastest of svt/hvt 0.59 x L 0.15..0.50; the DSL load would win the ratio fight and
stop CVSL). Energy/op: supply energy over whole ops at toggle rate f. "Static": supply current
9.9 ns after an edge; only the toggling input's load stage draws it (a stage idle since t = 0 is at
its DC level).

| cell | tt delay rise/fall (ps) | ss | ff | tt static (uA) | tt E/op 100 MHz / 1 GHz (fJ) |
|---|---|---|---|---|---|
| DSL xor2 | 95 / 95 | 133 / 133 | 72 / 72 | 2.2 | 91 / 37 |
| CVSL xor2 | 208 / 146 | 249 / 178 | 174 / 120 | 0.004 | 42 / 42 |
| kit xor2_1 | 242 / 179 | 301 / 221 | 203 / 150 | 0.000 | 26 / 26 |
| DSL xor3 | 104 / 104 | 140 / 140 | 78 / 78 | 2.3 | 92 / 37 |
| CVSL xor3 | 228 / 167 | 276 / 203 | 190 / 138 | 0.011 | 39 / 40 |
| kit xor3_1 | 252 / 307 | 313 / 394 | 210 / 251 | 0.000 | 47 / 47 |
| DSL FA sum | 115 / 116 | 155 / 156 | 87 / 87 | 2.3 | 93 / 39 (sum+carry) |
| DSL FA carry | 141 / 172 | 186 / 228 | 110 / 133 | | |
| CVSL FA sum | 246 / 184 | 297 / 223 | 205 / 152 | 0.016 | 107 / 105 |
| CVSL FA carry | 289 / 360 | 351 / 449 | 239 / 290 | | |
| kit fa_1 sum | 354 / 475 | 466 / 632 | 276 / 377 | 0.005 | 48 / 47 |
| kit fa_1 carry | 200 / 355 | 258 / 468 | 168 / 274 | | |

Honest reading: DSL is 2.1-4.1x faster than the kit cell on the worst edge at every corner
(tt: xor2 95 vs 242 ps, xor3 104 vs 307 ps, FA sum 116 vs 475 ps, carry 172 vs 355 ps) and about
2x faster than CVSL with the same trees. At 1 GHz it costs 1.4x the kit xor2's energy/op but less
than kit xor3/fa_1 (37-39 vs 47 fJ at tt; 61-63 fJ at ff, 29-31 at ss); at 100 MHz the static
current dominates and DSL costs 2-3.5x the kit at tt (91-93 vs 26-48 fJ) and up to 11x at ff
(282-294 fJ); only at ss is it close (50 fJ). DSL pays off where ops come at >~ 1 GHz or
on critical paths; it is the wrong choice for slow logic. Schematic level only; the kit cells'
delays also rise after extraction (toolchain note: +30 %), ours will too.

## 7. Margins over skew corners, temperature, supply, VREF and mismatch (issue 14)

`make margins` (`fractionswing margins`, src/fractionswing/flows/margins.py) writes
[margins.md](margins.md) and its plot. Every point is the sign-off bench of flows/sim.py
at another condition; VREF is what vref_gen delivers there (design/bias.vref_table, a DC
simulation per condition) and that value +-5 %. Choices where the issue is silent:

- a point passes when function, swing (design/swing.yaml, unchanged) and the internal
  rails (flows/sim.py) all hold; the swing margin leaves out band edges at 0 V;
- "fails first": of the failing points, the one fewest steps from tt, 25 C, 1.80 V,
  vref_gen's VREF (then the smallest swing margin);
- the worst point for Monte Carlo: most failing cells, then smallest swing margin;
- Monte Carlo holds VREF at the library's value (vref_gen's own mismatch is issue 12);
  the kit's `<process>_mm` sections draw mismatch per device instance, sample k is
  `setseed k; mc_source` (reproducible), the parse-time draw is not used;
- the VREF window is stepped at nominal VDD over -30..+15 % of vref_gen's VREF.

What it found (first full run): no cell loses its function anywhere on the grid or in
400 samples, and the functional window is wide (about 1.28 V to beyond 1.75 V at tt).
What fails is the stated swing: the bands are the 1.8 V tt/ss/ff envelope with no
margin (the top of the tt high band is the idle level at tt's own VREF), and the high
level follows VREF - Vtn, which moves with VDD: every VDD +-10 % and most VREF +-5 %
points leave a band; at fs 125 C and VREF -5 % the ratioed low internal node also
misses the rails check. These are rows of docs/unmet.md (issue 14), not loosened bands.

Run time: the committed run's 2512 s wall (margins.md) includes 713 s for which it was
paused while tests ran: about 30 min at 3 sessions on a shared 8-core machine. The
reduced set `ci` took 114 s on 2 sessions (bench/bench_margins.py ci 2).

## 8. Liberty power model (issue 13, item 4)

Measured by `make pathcheck` (flows/pathcheck.py): ls_c2d -> buf -> buf -> xor2 (B from
a second ls_c2d, b held at 0) -> ls_d2c, all extracted, `in` a square wave, SPICE power of
the six cells (each on supplies of its own) against OpenSTA report_power with activity 2
per clock period. Figures below: characterization on a small grid (slews 0.05/0.1/0.2/0.4
ns, wires 0/5/10 fF, CMOS loads 2/5/10 fF; tt_025C_1v80 and ss_100C_1v60, today's
layouts), the same data rendered with the old and the new model.

| corner | wire/leg | freq | SPICE (uW) | old model STA | new model STA |
|---|---|---|---|---|---|
| tt | 0 fF | 100 MHz | 92.7 | 129.7 (+39.8 %) | 121.0 (+30.5 %) |
| tt | 0 fF | 1 GHz | 432.7 | 821.4 (+89.8 %) | 468.3 (+8.2 %) |
| tt | 5 fF | 100 MHz | 116.4 | 150.0 (+28.9 %) | 127.9 (+9.9 %) |
| tt | 5 fF | 1 GHz | 519.4 | 1024.7 (+97.3 %) | 537.2 (+3.4 %) |
| ss | 0 fF | 100 MHz | 61.0 | 86.3 (+41.3 %) | 79.5 (+30.2 %) |
| ss | 0 fF | 1 GHz | 290.2 | 589.8 (+103.2 %) | 316.8 (+9.2 %) |
| ss | 5 fF | 100 MHz | 76.8 | 100.3 (+30.6 %) | 81.8 (+6.5 %) |
| ss | 5 fF | 1 GHz | 328.2 | 674.1 (+105.4 %) | 323.1 (-1.6 %) |

Where the old excess came from (tt, 5 fF; per stage at slew 0.1 ns):

- **(b) the energy window, the main term.** After an edge the receiving load stage draws
  a slow tail (the high leg creeps up, the opposite load PMOS turns off slowly). The old
  event energy integrated 6 ns above the level at their end: eterm 80.1 fJ. A pair
  toggling every 0.5 ns (1 GHz) never draws most of that tail. The static level 5 ns
  after an edge (10.5 uW) is below the mean a stage draws between edges (16.4 uW at
  0.5..5 ns). New: p(t) after an edge is split so that E(T) = event + static * T holds at
  T = 0.5 ns and T = 5 ns (the half periods at 1 GHz and 100 MHz): static = mean power
  0.5..5 ns after the input's 50 % point (leakage), event = energy up to 0.5 ns less
  0.5 ns of that static (eterm 47.2 fJ). On the path: -294 uW at 1 GHz and -29 uW at
  100 MHz from the energies, +30 uW at both from the static.
- **(a) double counting, the second term.** A DSL cell's own energy (ideal input ramps)
  holds its input load stage switching against the ideal source: 12.4 fJ of the buffer's
  17.5 fJ, rising steeply with the input slew (8 fJ at 0.05 ns, 40 fJ at 0.4 ns). In a
  path that stage is driven by the real tree, and its energy is already in the driver's
  eterm. Char now simulates a dsl_term alone under the same ramps (two extra benches
  per session: eself) and the Liberty takes it out of every DSL-input cell's energy:
  -223 uW at 1 GHz, -22 uW at 100 MHz on the path.
- **(c) switching power on DSL legs: no net error.** STA adds 1/2 C VDD^2 per leg toggle
  (C = receiver pin caps + wire, the load axis); internal_power subtracts C_total VDD^2
  per event at the same C, so the two cancel and the real leg energy (about C VDD VSW,
  drawn by the receiver's load stage) is what eterm measured. Input-pin internal_power
  was not needed: OpenSTA reads it (Power::findInputInternalPower), but placing eterm on
  the driver's output event already puts the energy where STA multiplies it by the
  right activity.

What is still off:

- **an idle pair is charged as toggling.** leakage_power gives every load stage of a
  cell the after-edge static power (16.5 uW at tt, 10.6 uW at ss), which a pair held
  constant only draws for microseconds after its last edge; it then decays to the DC
  level (0.1 uW). The path's B pair (b = 0) is such a pair: +16.5 uW at tt is +18 % of the
  0 fF, 100 MHz figure. Liberty cannot make leakage depend on activity (OpenSTA weights
  leakage `when` groups by duty, not by toggle rate), so this stays a stated limit.
- **the static depends on the leg capacitance** (tt: 12.1 / 16.4 / 20.0 uW per stage at
  0 / 5 / 10 fF of wire: the high leg rises more slowly and keeps the opposite load PMOS
  on); leakage is read at 5 fF (liberty.REF_WIRE), so 0 fF wire is overestimated by
  about 4.3 uW per toggling stage at tt. Reading it at 0 fF would happen to pass both
  wires here only by cancelling the idle-pair error, so it was left at 5 fF.
- hence 0 fF at 100 MHz is +30 % at tt and ss; 5 fF (issue 13's row) and 1 GHz at both
  wires are within 10 %. tests/test_sta_path.py asserts the 5 fF rows and prints 0 fF.

Cost: the two load-stage-alone benches add 3 % (dsl_buf_x1) to 7 % (dsl_xor2_x1) to a
session (measured side by side, tt, 4 points); the extra measurements cost no simulation.
The old-window figures are still stored (energy_half, eterm_half) so that the damage test
can render the old model from the same data.

## 9. Support cells and the sleep island (issue 12)

Cells (all generated by cells/generator.py from their netlist; sizes from sizes.yaml):

| cell | sites | devices | what | sim delay tt / ss / ff (extracted) |
|---|---|---|---|---|
| ls_c2d_x2 | 8 | 6 | ls_c2d_x1 with two pull-downs per leg | 106 / 152 / 80 ps |
| ls_d2c_x2 | 12 | 8 (10 fingers) | load stage + inverter, PMOS 2 x 0.80, 2 NMOS | 231 / 363 / 160 ps |
| ls_d2c_x4 | 14 | 10 (12 fingers) | PMOS 2 x (2 x 0.80), 4 NMOS | 275 / 438 / 189 ps |
| iso_d2c_lo_x1 | 14 | 8 | load stage + NOR2(qa_n, SLEEP): X = A & ~SLEEP | 319 / 476 / 233 ps |
| iso_d2c_hi_x1 | 15 | 10 | load stage + SLEEP inverter + NAND2(qa_n, ~SLEEP): X = A \| SLEEP | 241 / 376 / 169 ps |
| vref_sw | 8 | 5 | transmission gate VREF_IN -> VREF + clamp to VGND | SLEEP -> VREF 119 / 165 / 90 ps |

**Isolation cells.** A NOR2 (lo) or NAND2 with an inverted SLEEP (hi) behind the load
stage: with SLEEP = 1 the clamping transistor holds X and the series one on the other
side is off, so X is held with no DC path whatever qa_n is, including the mid-level
qa/qa_n of a load stage whose pair sits at 0/0 with VREF still live. `fractionswing sim`
runs the iso vectors twice in one transient (flows/sim.py): awake (the pair follows A while
SLEEP = 1) and asleep (the DUT's VREF at 0 V and both legs pulled to 0/0 by kit nfets while
SLEEP = 1, released on the wake edge); both iso cells pass at tt, ss and ff, asleep legs
both at 0 V; the damage (iso_d2c_lo_x1's SLEEP NMOS removed) fails exactly the SLEEP = 1
vectors, awake and asleep.

The sim bench loads a CMOS output with 5 fF only, where ls_d2c_x4 is slower than x2 (its
inverter's input loads the same load stage twice as much); the x2/x4 drives pay off on
large loads, as the Liberty tables of both show.

**vref_sw and the VREF track.** VREF only reaches gates (no DC load), so the switch is small:
pfet pass (gate SLEEP) + nfet pass (gate ~SLEEP, L 0.30 so its gate sits on a column of its
own and both its source/drains reach the channel) + nfet clamp, the design study's sizes.
The cell cuts the VREF met2 track (`VREF_SPLIT = ("VREF_IN", "VREF")`): the left part is
VREF_IN, the right part VREF, 0.14 um apart; each part is joined to its lower-row
source/drain by two mcons and two vias. The rails audit checks each part from its own edge
and that the cut is real (tests/test_sleep_cells.py, with damage). In a row, the cells on
the VREF_IN side of a vref_sw share vref_gen's VREF, the cells on its VREF side the island's
(a mirrored vref_sw swaps the sides). How a block wires it: the island's rows get their own
VREF net (met3 stripe per row, as block/slice/flow.tcl does for VREF, joined by an island
met4 trunk), fed by one vref_sw whose VREF_IN part alone takes a via2 stack to the global
VREF trunk; the flow's two via2 per cell must then land only on the part of the net of that
row (on a vref_sw: on VREF_IN for the global stripe, on VREF for the island's) - flow.tcl
today drops them on columns 1 and 2 of every cell and does not know about the cut yet.
Timing: the cells that read the island (iso) take SLEEP (ISO below) 2 ns before the
island's SLEEP and release it one cycle after wake-up.

**Sleep-island bench** (bench/bench_sleep.py, every cell R+C extracted, vref_gen at
schematic level): ls_c2d_x1 -> dsl_buf_x1 -> dsl_buf_x1 -> pair s2 read by iso_d2c_lo_x1,
iso_d2c_hi_x1 and a plain ls_d2c_x1, all on the island's VREF from vref_sw; island and iso supplies
measured apart from vref_gen's and vref_sw's. ISO rises at 20 ns, SLEEP at 22 ns, A
toggles while asleep, SLEEP falls at 60 ns, ISO at 70 ns.

| corner | island DC awake | asleep (DC) | factor DC | 4.4 ns after an edge | asleep (37 ns) | factor | vref_sw asleep | iso X lo max / hi min over ISO | pair valid after wake | VREF 1 / 10 / 29 ns after wake (DC) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.254 uA | 0.42-0.61 nA | 414-605 | 26.6 uA | 2.43 nA | 10900 | 86 pA | 0.000 / 1.796 V | 1.37 ns | 1.326 / 1.445 / 1.524 V (1.604) |
| ss_100C_1v60 | 0.11 uA | 2.8-4.1 nA | 26-40 | 17.4 uA | 6.08 nA | 2860 | 727 pA | 0.000 / 1.595 V | 2.18 ns | 1.095 / 1.294 / 1.367 V (1.440) |
| ff_n40C_1v95 | 1.18 uA | 0.11-0.15 nA | 8100-10800 | 55.4 uA | 1.59 nA | 35000 | 20 pA | 0.000 / 1.945 V | 0.93 ns | 1.480 / 1.559 / 1.643 V (1.727) |

(ranges: A = 0 and A = 1.) Findings:
- Asleep, VREF sits at 0 V, every pair of the island at 0/0 V (0.000/0.000 at DC and after
  37 ns), and the iso outputs hold their clamp over the whole ISO window (sleep, A toggling
  asleep, wake-up and the invalid cycle) at every corner: X lo within 1 mV of VGND, X hi
  within 5 mV of VDD; after ISO falls both follow A at each of five samples.
- The island's current drops by 26x (ss, 100 C, DC level) to 10800x (ff, -40 C): the
  awake DC level of a load stage is sub-threshold (section 4), so the DC factor is small
  where leakage is high; against the current of a toggling island (4.4 ns after an edge)
  the factor is 2860-35000 (tt 10900).
- Wake-up: the island's pairs are valid 0.9-2.2 ns after SLEEP falls: the charge the island
  took from vref_gen's decap puts VREF 0.3 V low at once (1.33 V at tt after 1 ns), at the
  edge of the functional window (from about 1.28 V at tt, section 7); VREF then recovers
  through vref_gen's high-resistance divider (still 80 mV low 29 ns later at tt). Stated
  wake-up time: 2.2 ns (worst, ss) until the island's pairs are valid, so ISO is released
  at least 3 ns after SLEEP falls (the bench uses 10 ns); full speed only once VREF is
  back, tens of ns set by vref_gen's output resistance against the island's VREF
  capacitance (it grows with the island: more decap on vref_gen, or a vref_gen per
  island, shortens it). The bench's vref_gen is the schematic one (spice/bias.spice).

## 10. XOR2 and AND2 on the stacked rows: sizing on the extracted cells (issue 23)

Both cells are drawn on the stacked rows of issue 22 (`cells/dsl_xor2_x1.py`,
`cells/dsl_and2_x1.py`; README, How a cell is drawn) with the library's sizes (tree
nfet 0.59/0.15, cascode 0.59/0.30, load pfet_hvt 2 x 0.80/0.15, VREF from vref_gen). What
was tried on the extracted cells, on `fractionswing compare`'s bench (tt, both histories,
worst edge over every output-toggling transition, 0 / 5 fF per leg):

| cell, variant | worst ps, 0 / 5 fF | vs kit | E/op 1 GHz, 5 fF | static 5 ns after an edge | how |
|---|---|---|---|---|---|
| dsl_and2_x1 as drawn, B at the bottom of the X_N series pair | 111.7 / 161.7 | 0.73x / 0.83x and2_1 | 135.5 fJ | 9.32 uA | compare's bench (`flows/compare.run` at tt, the layout of 2459669) run at e3f34cb |
| dsl_and2_x1, A at the bottom (lower tree island mirrored: VGND MBA m MTB X_N) | 112.0 / 162.1 | 0.74x / 0.83x | 135.4 fJ | 9.25 uA | the same bench on that layout (not kept) |
| dsl_xor2_x1 as drawn | 149.3 / 198.0 | 0.70x / 0.64x xor2_1 (212.9 / 311.6) | 143.6 fJ | 9.30 uA | `python -m fractionswing.design.study --extracted dsl_xor2_x1` at cb99193 (layout of c776efd) |
| dsl_xor2_x1, every tree nfet W x2 (netlist only) | 119.6 / 146.4 | 0.56x / 0.47x | 149.4 fJ | 9.30 uA | the same run |
| dsl_xor2_x1, every load pfet W x1.5 (netlist only) | 133.2 / 177.1 | 0.63x / 0.57x | 174.3 fJ | 12.51 uA | the same run |
| dsl_xor2_x1, tree x2 and load x1.5 (netlist only) | 109.8 / 135.3 | 0.52x / 0.43x | 179.8 fJ | 12.51 uA | the same run |
| dsl_xor2_x1 from its schematic (no layout parasitics) | 101.9 / 149.2 | 0.48x / 0.48x | 120.1 fJ | 8.19 uA | the same run: extraction penalty 1.47 / 1.33 |

- **AND2's series order.** A at the bottom changes the worst delay by 0.3 % (112.0 against
  111.7 ps); the worst edge moves from B rise (A=1) to A rise (B=1), both from DC. B stays at
  the bottom (the schematic, CDL and Liberty are unchanged).
- **Tree width and load width (XOR2).** Doubling every tree nfet is the one knob that comes
  near issue 10's 0.45x at 5 fF; a 1.5x load buys less and costs the most energy and static
  current. Neither is drawn: the stacked rows hold an NMOS finger of 0.59 um only, and
  twelve tree fingers in one upper-row island do not fit twelve sites (the tree island with
  its pads already spans 40 of the 42 quarter sites a 12-site row offers). The figures are an
  estimate: `python -m fractionswing.design.study --extracted dsl_xor2_x1` scales W (and the
  drain/source areas) of one device class in a copy of the extracted netlist; a wider
  device's extra wiring and junction are not drawn.
- **Cascode L and VREF** are the library's and were not varied: a change would move every
  cell (section 2 gives L 0.30 for the cascode's large Vds).
- **Width.** dsl_and2_x1 meets issue 23's 10 sites. dsl_xor2_x1 takes 12, not 11: four L 0.30
  cascodes in one row need 39 quarter sites (a 6-quarter contacted pitch each, 5-quarter
  diffusion gaps) where 11 sites offer 38, and putting two of them in the other row (as
  AND2 does) leaves qa and qa_n in different channels, which the XOR tree needs together.
  The 11-site XOR2 of the note "How narrow a DSL cell can be under our own template rules"
  places its sources, drains and pads off the quarter-site grid of the stacked rows.

## Schematics

`xschem/dsl_load.sch`, `dsl_tree_buf.sch`, `dsl_tree_xor2.sch`, `vref_gen.sch`, `vref_sw.sch`
(kit sky130_fd_pr symbols). `python -m fractionswing.design.schematics` netlists each with xschem in
batch and compares it device by device (model, terminals, W, L, nf) with the simulated SPICE; the
tests do the same.

## Not done yet

- Post-layout (extracted) versions of every table.
- VREF generator: PVT (1.62-1.98 V) and 200-sample Monte Carlo on the extracted cell are in
  docs/vref.md; the cells' VREF windows were swept at 1.80 V only (`fractionswing margins --set
  window_vdd` would sweep them at 1.62/1.98 V).
