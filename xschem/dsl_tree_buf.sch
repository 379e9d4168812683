v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DSL buffer tree: X = A, open drains} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=AI}
C {lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=AI_N}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VNB}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=AI}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=AI_N}
C {iopin.sym} -300 -20 0 0 {name=p11 lab=X}
C {iopin.sym} -300 0 0 0 {name=p12 lab=X_N}
C {iopin.sym} -300 20 0 0 {name=p13 lab=VGND}
C {iopin.sym} -300 40 0 0 {name=p14 lab=VNB}
