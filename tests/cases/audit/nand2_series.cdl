* a two-input NAND: one series node (n1) between the two NMOS
.subckt nand2 A B Y VPWR VGND VPB VNB
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
