v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsl_ao22_x1: DSL AO22, X = (A1 & A2) | (B1 & B2).
Four load stages. Tree: X_N low through MTA1 (qa1) over MBA2 (qa2) or MTB1 (qb1) over
MBB2 (qb2); X low through MTA1N || MTA2N (qa1_n, qa2_n) over MBB1N || MBB2N (qb1_n, qb2_n).
Pins in PINS order: A1 A1_N A2 A2_N B1 B1_N B2 B2_N X X_N VREF VPWR VGND.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=A1_N}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=A2}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=A2_N}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=B1_N}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=B2_N}
C {opin.sym} -400 20 0 0 {name=p9 lab=X}
C {opin.sym} -400 60 0 0 {name=p10 lab=X_N}
C {ipin.sym} -400 100 0 0 {name=p11 lab=VREF}
C {iopin.sym} -400 140 0 0 {name=p12 lab=VPWR}
C {iopin.sym} -400 180 0 0 {name=p13 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPA1 W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=qa1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MPA1N W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=A1}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=qa1_n}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MCA1 W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=qa1}
C {lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MCA1N W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l13 sig_type=std_logic lab=qa1_n}
C {lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 -270 0 1 {name=l15 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=MPA2 W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 1220 -270 0 1 {name=l19 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=MPA2N W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1480 -300 0 0 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1520 -270 0 1 {name=l23 sig_type=std_logic lab=qa2_n}
C {lab_pin.sym} 1520 -300 0 1 {name=l24 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCA2 W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=qa2}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCA2N W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l29 sig_type=std_logic lab=qa2_n}
C {lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 30 0 1 {name=l31 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 320 0 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPB1 W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=MPB1N W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=B1}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=qb1_n}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCB1 W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCB1N W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 sig_type=std_logic lab=qb1_n}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1520 30 0 1 {name=l47 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 1520 0 0 1 {name=l48 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=MPB2 W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=B2_N}
C {lab_pin.sym} 20 330 0 1 {name=l51 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 20 300 0 1 {name=l52 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 300 0 0 {name=MPB2N W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l53 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 280 300 0 0 {name=l54 sig_type=std_logic lab=B2}
C {lab_pin.sym} 320 330 0 1 {name=l55 sig_type=std_logic lab=qb2_n}
C {lab_pin.sym} 320 300 0 1 {name=l56 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCB2 W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l57 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 580 300 0 0 {name=l58 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 330 0 1 {name=l59 sig_type=std_logic lab=B2}
C {lab_pin.sym} 620 300 0 1 {name=l60 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MCB2N W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l61 sig_type=std_logic lab=qb2_n}
C {lab_pin.sym} 880 300 0 0 {name=l62 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 330 0 1 {name=l63 sig_type=std_logic lab=B2_N}
C {lab_pin.sym} 920 300 0 1 {name=l64 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MTA1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1180 300 0 0 {name=l66 sig_type=std_logic lab=qa1}
C {lab_pin.sym} 1220 330 0 1 {name=l67 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 300 0 1 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MBA2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l69 sig_type=std_logic lab=na}
C {lab_pin.sym} 1480 300 0 0 {name=l70 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 1520 330 0 1 {name=l71 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 300 0 1 {name=l72 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTB1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=X_N}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MBB2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 320 630 0 1 {name=l79 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 320 600 0 1 {name=l80 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MTA1N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=qa1_n}
C {lab_pin.sym} 620 630 0 1 {name=l83 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 600 0 1 {name=l84 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MTA2N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=qa2_n}
C {lab_pin.sym} 920 630 0 1 {name=l87 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 600 0 1 {name=l88 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBB1N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 sig_type=std_logic lab=m}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=qb1_n}
C {lab_pin.sym} 1220 630 0 1 {name=l91 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 600 0 1 {name=l92 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MBB2N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 sig_type=std_logic lab=m}
C {lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=qb2_n}
C {lab_pin.sym} 1520 630 0 1 {name=l95 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 600 0 1 {name=l96 sig_type=std_logic lab=VGND}
