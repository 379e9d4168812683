v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DSL load stage: PMOS gates on the reduced-swing pair (paper Fig. 6)} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=MP1 L=0.15 W=1.6 nf=2 model=pfet_01v8_hvt mult=1 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=AI}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=MP2 L=0.15 W=1.6 nf=2 model=pfet_01v8_hvt mult=1 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=AI_N}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MC1 L=0.30 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l9 sig_type=std_logic lab=AI}
C {lab_pin.sym} 80 150 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 120 180 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 150 0 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MC2 L=0.30 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 sig_type=std_logic lab=AI_N}
C {lab_pin.sym} 280 150 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 180 0 0 {name=l15 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 320 150 0 0 {name=l16 sig_type=std_logic lab=VNB}
C {iopin.sym} -300 -60 0 0 {name=p17 lab=A}
C {iopin.sym} -300 -40 0 0 {name=p18 lab=A_N}
C {opin.sym} -300 -20 0 0 {name=p19 lab=AI}
C {opin.sym} -300 0 0 0 {name=p20 lab=AI_N}
C {ipin.sym} -300 20 0 0 {name=p21 lab=VREF}
C {iopin.sym} -300 40 0 0 {name=p22 lab=VPWR}
C {iopin.sym} -300 60 0 0 {name=p23 lab=VGND}
C {iopin.sym} -300 80 0 0 {name=p24 lab=VPB}
C {iopin.sym} -300 100 0 0 {name=p25 lab=VNB}
