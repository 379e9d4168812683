v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_d2c_x4: level shifter DSL -> CMOS, X = A, quadruple drive.
Load stage on A/A_N (cascodes MCA/MCB gate VREF, cross-coupled PMOS MPA/MPB)
rebuilds qa/qa_n at full swing; the static inverter on qa_n (MPI1, MPI2 of two
fingers each; MNI1..MNI4 in parallel) drives X.
Pins in PINS order: A A_N X VREF VPWR VGND VPB VNB.} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=A_N}
C {opin.sym} -400 -220 0 0 {name=p3 lab=X}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VPWR}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VGND}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VPB}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPA W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MPB W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCA W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCB W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPI1 W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 620 -270 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -300 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPI2 W=1.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 880 -300 0 0 {name=l22 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 920 -270 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -300 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNI1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNI2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNI3 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNI4 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=VNB}
