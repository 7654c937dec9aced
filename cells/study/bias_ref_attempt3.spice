* bias_ref, VREF study attempt 3: MN3's drain on VIN, shared gate from the diode MN4 on the tap, single wide fingers
.subckt bias_ref VIN VREF V1 IBIAS VSS
XMP1a a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP2a x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP1b a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP2b x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMN1a a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1b a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1c a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1d a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XRB r VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XQ1 VSS VSS x sky130_fd_pr__pnp_05v5_W3p40L3p40
XMP30 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP31 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP32 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP33 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP4a V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP4b V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XQ2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS e2 V1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR0 e2 d1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR1 d1 d2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR2 d2 d3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR3 d3 d4 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR4 d4 d5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR5 d5 d6 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR6 d6 d7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR7 d7 d8 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR8 d8 d9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR9 d9 d10 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR10 d10 d11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR11 d11 d12 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR12 d12 d13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR13 d13 d14 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR14 d14 d15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR15 d15 d16 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR16 d16 d17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR17 d17 d18 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR18 d18 t VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR19 t b1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR20 b1 b2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XR21 b2 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=54
XMN20 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1
XMN21 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1
XMN22 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1
XMN23 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1
XMN24 c5 g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1
XMN25 VREF g c5 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1
XMN30 VIN g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1
XMN31 VIN g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1
XMN32 VIN g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1
XMN33 VIN g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1
XMN34 VIN g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1
XMN35 VIN g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1
XMN40 g g t VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1
XMP70 g a k1 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMP71 k1 a k2 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMP72 k2 a k3 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMP73 k3 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20
XMP5a IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5b IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5c IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5d IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5e IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5f IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5g IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5h IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5i IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP5j IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP6 s V1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMN6 s x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMS1 a s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends
