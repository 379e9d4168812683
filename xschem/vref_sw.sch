v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_sw: SLEEP=1 opens the VREF pass gate and clamps VREF_OUT to VGND} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPI L=0.15 W=0.59 nf=1 model=pfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MNI L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l5 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 80 150 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 120 180 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 120 150 0 0 {name=l8 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=MPP L=0.15 W=0.59 nf=1 model=pfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 370 30 0 0 {name=l9 sig_type=std_logic lab=VREF_OUT}
C {lab_pin.sym} 330 0 0 0 {name=l10 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 370 -30 0 0 {name=l11 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 370 0 0 0 {name=l12 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=MNP L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 370 120 0 0 {name=l13 sig_type=std_logic lab=VREF_OUT}
C {lab_pin.sym} 330 150 0 0 {name=l14 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 370 180 0 0 {name=l15 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 370 150 0 0 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNC L=0.15 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l17 sig_type=std_logic lab=VREF_OUT}
C {lab_pin.sym} 580 150 0 0 {name=l18 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 620 180 0 0 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 150 0 0 {name=l20 sig_type=std_logic lab=VGND}
C {ipin.sym} -300 -60 0 0 {name=p21 lab=VREF_IN}
C {opin.sym} -300 -40 0 0 {name=p22 lab=VREF_OUT}
C {ipin.sym} -300 -20 0 0 {name=p23 lab=SLEEP}
C {iopin.sym} -300 0 0 0 {name=p24 lab=VPWR}
C {iopin.sym} -300 20 0 0 {name=p25 lab=VGND}
