* fractionswing DSL cells at schematic level (sky130A, 1.8 V).
* Device sizes come from src/fractionswing/cells/sizes.yaml through a generated
* include that defines, per device class P in {tree,casc,load,drv_n,drv_p}:
*   P_w (total W = finger W * nf), P_l, P_nf, P_ad, P_as, P_pd, P_ps
* Pins follow the library: reduced-swing pairs A/A_N, B/B_N, C/C_N; outputs X/X_N;
* VREF VPWR VGND VPB VNB.  Internal full-swing pair of input A is AI/AI_N.

* ---- load stage, PMOS gates on the reduced-swing pair (paper Fig. 5/6) ----
* P on AI is gated by A_N, P on AI_N by A; cascodes A<-AI and A_N<-AI_N gated by VREF.
.subckt dsl_load A A_N AI AI_N VREF VPWR VGND VPB VNB
XC1 AI   VREF A   VNB sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps}
XC2 AI_N VREF A_N VNB sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps}
XP1 AI   A_N VPWR VPB {load_model} w={load_w} l={load_l} nf={load_nf} ad={load_ad} as={load_as} pd={load_pd} ps={load_ps}
XP2 AI_N A   VPWR VPB {load_model} w={load_w} l={load_l} nf={load_nf} ad={load_ad} as={load_as} pd={load_pd} ps={load_ps}
.ends

* ---- alternative: PMOS cross-coupled to the internal full-swing pair ----
.subckt dsl_load_fx A A_N AI AI_N VREF VPWR VGND VPB VNB
XC1 AI   VREF A   VNB sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps}
XC2 AI_N VREF A_N VNB sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps}
XP1 AI   AI_N VPWR VPB {load_model} w={load_w} l={load_l} nf={load_nf} ad={load_ad} as={load_as} pd={load_pd} ps={load_ps}
XP2 AI_N AI   VPWR VPB {load_model} w={load_w} l={load_l} nf={load_nf} ad={load_ad} as={load_as} pd={load_pd} ps={load_ps}
.ends

* ---- NMOS trees: gates on full-swing pairs, open drains X/X_N ----
.subckt tn d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w={tree_w} l={tree_l} nf={tree_nf} ad={tree_ad} as={tree_as} pd={tree_pd} ps={tree_ps}
.ends

* buffer: X = A
.subckt dsl_tree_buf AI AI_N X X_N VGND VNB
X1 X_N AI   VGND VNB tn
X2 X   AI_N VGND VNB tn
.ends

* XOR2: X = A ^ B (6 NMOS)
.subckt dsl_tree_xor2 AI AI_N BI BI_N X X_N VGND VNB
XB1 n1 BI   VGND VNB tn
XB0 n0 BI_N VGND VNB tn
X11 X_N AI_N n1 VNB tn
X12 X   AI   n1 VNB tn
X01 X_N AI   n0 VNB tn
X02 X   AI_N n0 VNB tn
.ends

* XOR3: X = A ^ B ^ C (10 NMOS, shared parity nodes p1 = B^C, p0 = !(B^C))
.subckt dsl_tree_xor3 AI AI_N BI BI_N CI CI_N X X_N VGND VNB
XC1 c1 CI   VGND VNB tn
XC0 c0 CI_N VGND VNB tn
XM1 p0 BI   c1 VNB tn
XM2 p1 BI_N c1 VNB tn
XM3 p1 BI   c0 VNB tn
XM4 p0 BI_N c0 VNB tn
XT1 X_N AI_N p1 VNB tn
XT2 X   AI   p1 VNB tn
XT3 X_N AI   p0 VNB tn
XT4 X   AI_N p0 VNB tn
.ends

* carry: X = MAJ(A,B,C) (8 NMOS)
.subckt dsl_tree_maj3 AI AI_N BI BI_N CI CI_N X X_N VGND VNB
XA1 a1 AI   VGND VNB tn
XA0 a0 AI_N VGND VNB tn
XB1 X_N BI   a1 VNB tn
XB2 k   BI_N a1 VNB tn
XB3 X   BI_N a0 VNB tn
XB4 k   BI   a0 VNB tn
XC1 X_N CI   k VNB tn
XC2 X   CI_N k VNB tn
.ends

* ---- cells ----
.subckt dsl_term A A_N VREF VPWR VGND VPB VNB
XL A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load
.ends

.subckt dsl_buf_x1 A A_N X X_N VREF VPWR VGND VPB VNB
XL A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load
XT AI AI_N X X_N VGND VNB dsl_tree_buf
.ends

.subckt dsl_buf_fx A A_N X X_N VREF VPWR VGND VPB VNB
XL A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load_fx
XT AI AI_N X X_N VGND VNB dsl_tree_buf
.ends

.subckt dsl_xor2_x1 A A_N B B_N X X_N VREF VPWR VGND VPB VNB
XLA A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load
XLB B B_N BI BI_N VREF VPWR VGND VPB VNB dsl_load
XT AI AI_N BI BI_N X X_N VGND VNB dsl_tree_xor2
.ends

.subckt dsl_xor3 A A_N B B_N C C_N X X_N VREF VPWR VGND VPB VNB
XLA A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load
XLB B B_N BI BI_N VREF VPWR VGND VPB VNB dsl_load
XLC C C_N CI CI_N VREF VPWR VGND VPB VNB dsl_load
XT AI AI_N BI BI_N CI CI_N X X_N VGND VNB dsl_tree_xor3
.ends

* full adder: one set of three load stages shared by sum and carry trees
.subckt dsl_fa A A_N B B_N C C_N S S_N CO CO_N VREF VPWR VGND VPB VNB
XLA A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load
XLB B B_N BI BI_N VREF VPWR VGND VPB VNB dsl_load
XLC C C_N CI CI_N VREF VPWR VGND VPB VNB dsl_load
XS AI AI_N BI BI_N CI CI_N S S_N VGND VNB dsl_tree_xor3
XC AI AI_N BI BI_N CI CI_N CO CO_N VGND VNB dsl_tree_maj3
.ends

* CMOS -> DSL: X = A (A full swing CMOS)
.subckt ls_c2d_x1 A X X_N VPWR VGND VPB VNB
XP AB A VPWR VPB sky130_fd_pr__pfet_01v8 w={drv_p_w} l={drv_p_l} nf={drv_p_nf} ad={drv_p_ad} as={drv_p_as} pd={drv_p_pd} ps={drv_p_ps}
XN AB A VGND VNB sky130_fd_pr__nfet_01v8 w={drv_n_w} l={drv_n_l} nf={drv_n_nf} ad={drv_n_ad} as={drv_n_as} pd={drv_n_pd} ps={drv_n_ps}
XD1 X_N A  VGND VNB tn
XD2 X   AB VGND VNB tn
.ends

* DSL -> CMOS: X = A full swing
.subckt ls_d2c_x1 A A_N X VREF VPWR VGND VPB VNB
XL A A_N AI AI_N VREF VPWR VGND VPB VNB dsl_load
XP X AI_N VPWR VPB sky130_fd_pr__pfet_01v8 w={drv_p_w} l={drv_p_l} nf={drv_p_nf} ad={drv_p_ad} as={drv_p_as} pd={drv_p_pd} ps={drv_p_ps}
XN X AI_N VGND VNB sky130_fd_pr__nfet_01v8 w={drv_n_w} l={drv_n_l} nf={drv_n_nf} ad={drv_n_ad} as={drv_n_as} pd={drv_n_pd} ps={drv_n_ps}
.ends

* ---- CVSL reference versions (same trees, cross-coupled PMOS on full-swing outputs) ----
* CVSL loads have their own size (cvsl_w, cvsl_l, {cvsl_model}): ratioed, they must be weak.
.subckt cvsl_load Q Q_N VPWR VPB
XP1 Q   Q_N VPWR VPB {cvsl_model} w={cvsl_w} l={cvsl_l} ad={cvsl_w*0.29} as={cvsl_w*0.29} pd={2*(cvsl_w+0.29)} ps={2*(cvsl_w+0.29)}
XP2 Q_N Q   VPWR VPB {cvsl_model} w={cvsl_w} l={cvsl_l} ad={cvsl_w*0.29} as={cvsl_w*0.29} pd={2*(cvsl_w+0.29)} ps={2*(cvsl_w+0.29)}
.ends
.subckt cvsl_xor2 A A_N B B_N X X_N VPWR VGND VPB VNB
XL X X_N VPWR VPB cvsl_load
XT A A_N B B_N X X_N VGND VNB dsl_tree_xor2
.ends
.subckt cvsl_xor3 A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XL X X_N VPWR VPB cvsl_load
XT A A_N B B_N C C_N X X_N VGND VNB dsl_tree_xor3
.ends
.subckt cvsl_fa A A_N B B_N C C_N S S_N CO CO_N VPWR VGND VPB VNB
XLS S S_N VPWR VPB cvsl_load
XLC CO CO_N VPWR VPB cvsl_load
XS A A_N B B_N C C_N S S_N VGND VNB dsl_tree_xor3
XC A A_N B B_N C C_N CO CO_N VGND VNB dsl_tree_maj3
.ends
