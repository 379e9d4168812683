v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_c2d_x2: level shifter CMOS -> DSL, X = A, double drive.
Inverter MPI/MNI: A -> ab. Open-drain pair, two pull-downs per leg:
MNXN1/MNXN2 pull X_N low when A = 1, MNX1/MNX2 pull X low when A = 0 (gate ab).
VREF is not used by any device; it is a pin because the VREF track runs through every cell.
Pins in PINS order: A X X_N VREF VPWR VGND VPB VNB.} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {opin.sym} -400 -260 0 0 {name=p2 lab=X}
C {opin.sym} -400 -220 0 0 {name=p3 lab=X_N}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VPWR}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VGND}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VPB}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPI W=0.80 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNXN1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNXN2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNX1 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNX2 W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VNB}
