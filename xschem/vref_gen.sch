v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_gen: divider sets M near VDD/2, cascode replica adds one Vgs: VREF = M + Vgs; MCD: NMOS decoupling} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MR L=0.30 W=0.59 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=M}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VGND}
C {opin.sym} -300 -60 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=VPWR}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VGND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R1 L=20 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l501 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 400 30 0 0 {name=l502 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 380 0 0 0 {name=l503 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=RA L=300 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l504 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 600 30 0 0 {name=l505 sig_type=std_logic lab=M}
C {lab_pin.sym} 580 0 0 0 {name=l506 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 200 0 0 {name=RB L=60 model=res_xhigh_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l507 sig_type=std_logic lab=M}
C {lab_pin.sym} 600 230 0 0 {name=l508 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 580 200 0 0 {name=l509 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MCD L=4.0 W=6.0 nf=1 model=nfet_01v8 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l510 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 780 100 0 0 {name=l511 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 130 0 0 {name=l512 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 820 100 0 0 {name=l513 sig_type=std_logic lab=VGND}
