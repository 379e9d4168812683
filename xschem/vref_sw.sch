v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_sw: VREF switch of a sleep island.
SLEEP = 0: transmission gate MPP/MNP passes VREF_IN (vref_gen side) onto VREF (the island track).
SLEEP = 1: the gate opens and MNC clamps VREF to VGND (every cascode of the island off).
Inverter MPI/MNI makes sb = ~SLEEP for MNP. MNP is L 0.30 (its gate on a column of its own).
Pins in PINS order: SLEEP VREF VREF_IN VPWR VGND VPB VNB.} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SLEEP}
C {opin.sym} -400 -260 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VREF_IN}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VPWR}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VGND}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VPB}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPI W=0.59 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPP W=0.59 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNP W=0.59 L=0.30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC W=0.59 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
