* Bias cells at schematic level (paper Fig. 17 idea with SKY130 devices).
* vref_gen: a resistor divider sets node M near VDD/2 (the reduced-swing high the
* library aims for); a replica of the load-stage cascode (same W/L, body at VGND),
* diode-connected on top of M and fed by R1, adds one cascode Vgs: VREF = M + Vgs.
* The cascode of a load stage then holds its high reduced-swing node near M in every
* corner and temperature, because the replica tracks its threshold and body effect.
* Resistors: sky130_fd_pr__res_xhigh_po_0p35 (about 2 kohm/sq).
* Resistor and MOS bodies on VGND: the laid-out cell has no nwell and ties its pwell to
* VGND with its own substrate tap.
.subckt vref_gen VREF VPWR VGND
XR1 VPWR VREF VGND sky130_fd_pr__res_xhigh_po_0p35 l={r1_l}
XMR VREF VREF M VGND sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps}
XRA VPWR M VGND sky130_fd_pr__res_xhigh_po_0p35 l={ra_l}
XRB M VGND VGND sky130_fd_pr__res_xhigh_po_0p35 l={rb_l}
* decoupling on VREF: NMOS gate capacitor (about 8 fF/um2 in inversion at VREF), so the
* cell keeps met3/met4 free
XCD VGND VREF VGND VGND sky130_fd_pr__nfet_01v8 w={cd_w} l={cd_l}
.ends

* vref_sw: SLEEP=1 disconnects VREF (the island's) from VREF_IN (transmission gate) and
* clamps it to VGND (nfet), so every cascode turns off and no load stage draws static
* current. Ports and devices as the cell (xschem/vref_sw.sch, cells/vref_sw.py).
.subckt vref_sw SLEEP VREF VREF_IN VPWR VGND VPB VNB
XPI sb SLEEP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XNI sb SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XPP VREF SLEEP VREF_IN VPB sky130_fd_pr__pfet_01v8 w={sw_w} l=0.15 nf={sw_nf}
XNP VREF sb VREF_IN VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.30
XNC VREF SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
.ends
