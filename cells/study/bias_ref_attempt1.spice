* bias_ref, VREF study attempt 1: the paper's composite pair on VEB(Q2), hand-sized at tt 27 C
.subckt bias_ref VIN VREF V1 IBIAS VSS

* core mirror, two units a side in ABBA order
XMP1a a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP1b a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP2a x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP2b x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4

* core sink, degenerated so that the current follows (VEB - VGS)/R
XMN1a a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1b a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1c a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1d a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XRB r VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XQ1 VSS VSS x sky130_fd_pr__pnp_05v5_W3p40L3p40

* V1 stack, one branch an emitter
XMP3a e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP3b e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP4a V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMP4b V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XQ2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS e2 V1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* composite reference pair on VEB(Q2)
XMN3a VIN e2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1
XMN3b VIN e2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1
XMN2a VREF e2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10.5
XMN2b VREF e2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10.5

* mixer bias, five times the core current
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

* start-up: MS1 pulls the mirror gate down until VEB(Q1) turns MN6 on
XMP6 s V1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMN6 s x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMS1 a s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends
