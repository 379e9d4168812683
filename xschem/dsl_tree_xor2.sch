v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DSL XOR2 tree: X = A xor B, 6 NMOS, open drains} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MB1 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 200 0 0 {name=l2 sig_type=std_logic lab=BI}
C {lab_pin.sym} 120 230 0 0 {name=l3 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MB0 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 380 200 0 0 {name=l6 sig_type=std_logic lab=BI_N}
C {lab_pin.sym} 420 230 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 200 0 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M11 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=X_N}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=AI_N}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M12 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 130 0 0 0 {name=l14 sig_type=std_logic lab=AI}
C {lab_pin.sym} 170 30 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 170 0 0 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=M01 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 0 {name=l17 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 330 0 0 0 {name=l18 sig_type=std_logic lab=AI}
C {lab_pin.sym} 370 30 0 0 {name=l19 sig_type=std_logic lab=n0}
C {lab_pin.sym} 370 0 0 0 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M02 L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=AI_N}
C {lab_pin.sym} 520 30 0 0 {name=l23 sig_type=std_logic lab=n0}
C {lab_pin.sym} 520 0 0 0 {name=l24 sig_type=std_logic lab=VNB}
C {ipin.sym} -300 -60 0 0 {name=p25 lab=AI}
C {ipin.sym} -300 -40 0 0 {name=p26 lab=AI_N}
C {ipin.sym} -300 -20 0 0 {name=p27 lab=BI}
C {ipin.sym} -300 0 0 0 {name=p28 lab=BI_N}
C {iopin.sym} -300 20 0 0 {name=p29 lab=X}
C {iopin.sym} -300 40 0 0 {name=p30 lab=X_N}
C {iopin.sym} -300 60 0 0 {name=p31 lab=VGND}
C {iopin.sym} -300 80 0 0 {name=p32 lab=VNB}
