v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cvsl_fa_x1: CVSL full adder (comparison cell).
The trees of dsl_fa_x1 gated by the full-swing pairs themselves, under cross-coupled
PMOS on SUM/SUM_N (MPS, MPSN) and COUT/COUT_N (MPK, MPKN). No VREF.
Pins in PINS order: A A_N B B_N CIN CIN_N COUT COUT_N SUM SUM_N VPWR VGND VPB VNB.} -400 -700 0 0 0.3 0.3 {}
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
C {iopin.sym} -400 100 0 0 {name=p11 lab=VPWR}
C {iopin.sym} -400 140 0 0 {name=p12 lab=VGND}
C {iopin.sym} -400 180 0 0 {name=p13 lab=VPB}
C {iopin.sym} -400 220 0 0 {name=p14 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPS W=0.59 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=SUM_N}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MPSN W=0.59 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=SUM_N}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=MPK W=0.59 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=COUT_N}
C {lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=MPKN W=0.59 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 920 -270 0 1 {name=l15 sig_type=std_logic lab=COUT_N}
C {lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MSA W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l17 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -270 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MSAN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l21 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 1480 -300 0 0 {name=l22 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1520 -270 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 -300 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSB1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=sv}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSBN1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l29 sig_type=std_logic lab=su}
C {lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 320 30 0 1 {name=l31 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 320 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSB0 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSBN0 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=sv}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSCV W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=SUM_N}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSCNU W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 sig_type=std_logic lab=SUM_N}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=CIN_N}
C {lab_pin.sym} 1520 30 0 1 {name=l47 sig_type=std_logic lab=su}
C {lab_pin.sym} 1520 0 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSCU W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 sig_type=std_logic lab=SUM}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 20 330 0 1 {name=l51 sig_type=std_logic lab=su}
C {lab_pin.sym} 20 300 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSCNV W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l53 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 280 300 0 0 {name=l54 sig_type=std_logic lab=CIN_N}
C {lab_pin.sym} 320 330 0 1 {name=l55 sig_type=std_logic lab=sv}
C {lab_pin.sym} 320 300 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MKC W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l57 sig_type=std_logic lab=COUT_N}
C {lab_pin.sym} 580 300 0 0 {name=l58 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 620 330 0 1 {name=l59 sig_type=std_logic lab=cm}
C {lab_pin.sym} 620 300 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MKA W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l61 sig_type=std_logic lab=cm}
C {lab_pin.sym} 880 300 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 330 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 920 300 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MKB W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1180 300 0 0 {name=l66 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 330 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 300 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MKA2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l69 sig_type=std_logic lab=COUT_N}
C {lab_pin.sym} 1480 300 0 0 {name=l70 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 330 0 1 {name=l71 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1520 300 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MKB2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MKCN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=CIN_N}
C {lab_pin.sym} 320 630 0 1 {name=l79 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 320 600 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MKAN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 620 630 0 1 {name=l83 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 600 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MKBN W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 920 630 0 1 {name=l87 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 920 600 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MKA2N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1220 630 0 1 {name=l91 sig_type=std_logic lab=cnn}
C {lab_pin.sym} 1220 600 0 1 {name=l92 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MKB2N W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 sig_type=std_logic lab=cnn}
C {lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1520 630 0 1 {name=l95 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 600 0 1 {name=l96 sig_type=std_logic lab=VNB}
