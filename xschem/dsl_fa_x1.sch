v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsl_fa_x1: DSL full adder in two stages, SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN).
Four load stages: A, B, CIN and the internal pair P/P_N. P tree (xor2, depth 2): A at the
bottom (xn1/xn0), B on top, P low when A ^ B = 0. Sum tree (xor2, depth 2): qp at the bottom
(sn1/sn0), CIN on top. Carry tree, depth 2: COUT_N low through MKC (qcin) over MKA || MKB,
or MKA2 over MKB2; COUT the same on the complements. Bodies on VPWR/VGND (own tap columns).
Pins in PINS order: A A_N B B_N CIN CIN_N COUT COUT_N SUM SUM_N VREF VPWR VGND.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=A_N}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=B}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=B_N}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=CIN}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=CIN_N}
C {opin.sym} -400 -60 0 0 {name=p7 lab=COUT}
C {opin.sym} -400 -20 0 0 {name=p8 lab=COUT_N}
C {opin.sym} -400 20 0 0 {name=p9 lab=SUM}
C {opin.sym} -400 60 0 0 {name=p10 lab=SUM_N}
C {ipin.sym} -400 100 0 0 {name=p11 lab=VREF}
C {iopin.sym} -400 140 0 0 {name=p12 lab=VPWR}
C {iopin.sym} -400 180 0 0 {name=p13 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPA W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MPAN W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MCA W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=qa}
C {lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MCAN W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l13 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 -270 0 1 {name=l15 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=MPB W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1220 -270 0 1 {name=l19 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=MPBN W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1480 -300 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 -270 0 1 {name=l23 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 1520 -300 0 1 {name=l24 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCB W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCBN W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l29 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 30 0 1 {name=l31 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 320 0 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPCIN W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=CIN_N}
C {lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=qcin}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=MPCINN W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=qcin_n}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCCIN W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=qcin}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCCINN W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 sig_type=std_logic lab=qcin_n}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1520 30 0 1 {name=l47 sig_type=std_logic lab=CIN_N}
C {lab_pin.sym} 1520 0 0 1 {name=l48 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=MPP W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=P_N}
C {lab_pin.sym} 20 330 0 1 {name=l51 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 300 0 1 {name=l52 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 300 0 0 {name=MPPN W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l53 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 280 300 0 0 {name=l54 sig_type=std_logic lab=P}
C {lab_pin.sym} 320 330 0 1 {name=l55 sig_type=std_logic lab=qp_n}
C {lab_pin.sym} 320 300 0 1 {name=l56 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCP W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l57 sig_type=std_logic lab=qp}
C {lab_pin.sym} 580 300 0 0 {name=l58 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 330 0 1 {name=l59 sig_type=std_logic lab=P}
C {lab_pin.sym} 620 300 0 1 {name=l60 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MCPN W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l61 sig_type=std_logic lab=qp_n}
C {lab_pin.sym} 880 300 0 0 {name=l62 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 330 0 1 {name=l63 sig_type=std_logic lab=P_N}
C {lab_pin.sym} 920 300 0 1 {name=l64 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MXA W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 1180 300 0 0 {name=l66 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1220 330 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 300 0 1 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MXAN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l69 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1480 300 0 0 {name=l70 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 1520 330 0 1 {name=l71 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 300 0 1 {name=l72 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MXB1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MXBN1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 sig_type=std_logic lab=P_N}
C {lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 320 630 0 1 {name=l79 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 320 600 0 1 {name=l80 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MXB0 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 sig_type=std_logic lab=P_N}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 630 0 1 {name=l83 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 620 600 0 1 {name=l84 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MXBN0 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 sig_type=std_logic lab=P}
C {lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 920 630 0 1 {name=l87 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 920 600 0 1 {name=l88 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSP W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1220 630 0 1 {name=l91 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 600 0 1 {name=l92 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MSPN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=qp_n}
C {lab_pin.sym} 1520 630 0 1 {name=l95 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 600 0 1 {name=l96 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSC1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=SUM}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=qcin}
C {lab_pin.sym} 20 930 0 1 {name=l99 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 20 900 0 1 {name=l100 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MSCN1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l101 sig_type=std_logic lab=SUM_N}
C {lab_pin.sym} 280 900 0 0 {name=l102 sig_type=std_logic lab=qcin_n}
C {lab_pin.sym} 320 930 0 1 {name=l103 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 320 900 0 1 {name=l104 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MSC0 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l105 sig_type=std_logic lab=SUM_N}
C {lab_pin.sym} 580 900 0 0 {name=l106 sig_type=std_logic lab=qcin}
C {lab_pin.sym} 620 930 0 1 {name=l107 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 620 900 0 1 {name=l108 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MSCN0 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l109 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 880 900 0 0 {name=l110 sig_type=std_logic lab=qcin_n}
C {lab_pin.sym} 920 930 0 1 {name=l111 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 920 900 0 1 {name=l112 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MKC W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l113 sig_type=std_logic lab=COUT_N}
C {lab_pin.sym} 1180 900 0 0 {name=l114 sig_type=std_logic lab=qcin}
C {lab_pin.sym} 1220 930 0 1 {name=l115 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1220 900 0 1 {name=l116 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MKA W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l117 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1480 900 0 0 {name=l118 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1520 930 0 1 {name=l119 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 900 0 1 {name=l120 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MKB W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1230 0 1 {name=l123 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 1200 0 1 {name=l124 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MKA2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l125 sig_type=std_logic lab=COUT_N}
C {lab_pin.sym} 280 1200 0 0 {name=l126 sig_type=std_logic lab=qa}
C {lab_pin.sym} 320 1230 0 1 {name=l127 sig_type=std_logic lab=cn}
C {lab_pin.sym} 320 1200 0 1 {name=l128 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MKB2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l129 sig_type=std_logic lab=cn}
C {lab_pin.sym} 580 1200 0 0 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 1230 0 1 {name=l131 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 1200 0 1 {name=l132 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MKCN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l133 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 880 1200 0 0 {name=l134 sig_type=std_logic lab=qcin_n}
C {lab_pin.sym} 920 1230 0 1 {name=l135 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 920 1200 0 1 {name=l136 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MKAN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l137 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l139 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 1200 0 1 {name=l140 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MKBN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l141 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 1480 1200 0 0 {name=l142 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l143 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 1200 0 1 {name=l144 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MKA2N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 sig_type=std_logic lab=COUT}
C {lab_pin.sym} -20 1500 0 0 {name=l146 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 20 1530 0 1 {name=l147 sig_type=std_logic lab=cnn}
C {lab_pin.sym} 20 1500 0 1 {name=l148 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MKB2N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l149 sig_type=std_logic lab=cnn}
C {lab_pin.sym} 280 1500 0 0 {name=l150 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 320 1530 0 1 {name=l151 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 320 1500 0 1 {name=l152 sig_type=std_logic lab=VGND}
