* study variant of bias_ref (cells/bias_ref.spice) with MN3's drains on V1 in place of VIN, for the loop study's supply rejection
* bias_ref: reference core of bias_ldo, a threshold-cancelling composite pair on a tap of VEB(Q2)
.subckt bias_ref VIN VREF V1 IBIAS VSS

* core mirror, equal units on gate a
XMP1a_1 a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP1a_2 a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP1b_1 a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP1b_2 a a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP2a_1 x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP2a_2 x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP2b_1 x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP2b_2 x a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3a_1 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3a_2 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3b_1 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3b_2 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3c_1 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3c_2 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3d_1 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP3d_2 e2 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP4a_1 V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP4a_2 V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP4b_1 V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP4b_2 V1 a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5a_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5a_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5b_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5b_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5c_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5c_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5d_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5d_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5e_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5e_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5f_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5f_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5g_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5g_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5h_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5h_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5i_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5i_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5j_1 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XMP5j_2 IBIAS a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=25 l=8

* core sink, degenerated so that the current follows (VEB - VGS)/RB
XMN1_1 a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1_2 a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1_3 a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XMN1_4 a x r VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XRB r VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=174.5
XQ1 VSS VSS x sky130_fd_pr__pnp_05v5_W3p40L3p40

* V1 stack: Q2 on VSS, Q3 on the emitter of Q2
XQ2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS e2 V1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* divider across VEB(Q2): 13 units from e2 to the tap t, 2 from t to VSS
XRT1 e2 d1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT3 d2 d3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT4 d3 d4 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT5 d4 d5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT6 d5 d6 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT7 d6 d7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT8 d7 d8 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT9 d8 d9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT10 d9 d10 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT11 d10 d11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT12 d11 d12 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRT13 d12 t VSS sky130_fd_pr__res_xhigh_po_2p85 l=125
XRD1 t b1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=120
XRD2 b1 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=120

* composite pair: MN2 in series from t to VREF, MN3 in parallel from VREF to V1, whose line rejection VIN lacks
XMN2a_1 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_2 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_3 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_4 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_5 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_6 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_7 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_8 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_9 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_10 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_11 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_12 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_13 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_14 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_15 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_16 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_17 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_18 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_19 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_20 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_21 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_22 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_23 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_24 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2a_25 c1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_1 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_2 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_3 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_4 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_5 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_6 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_7 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_8 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_9 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_10 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_11 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_12 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_13 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_14 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_15 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_16 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_17 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_18 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_19 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_20 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_21 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_22 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_23 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_24 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2b_25 c2 g c1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_1 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_2 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_3 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_4 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_5 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_6 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_7 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_8 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_9 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_10 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_11 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_12 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_13 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_14 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_15 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_16 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_17 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_18 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_19 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_20 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_21 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_22 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_23 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_24 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2c_25 c3 g c2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_1 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_2 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_3 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_4 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_5 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_6 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_7 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_8 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_9 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_10 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_11 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_12 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_13 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_14 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_15 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_16 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_17 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_18 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_19 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_20 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_21 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_22 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_23 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_24 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2d_25 c4 g c3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_1 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_2 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_3 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_4 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_5 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_6 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_7 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_8 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_9 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_10 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_11 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_12 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_13 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_14 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_15 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_16 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_17 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_18 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_19 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_20 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_21 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_22 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_23 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_24 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN2e_25 VREF g c4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_1 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_2 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_3 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_4 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_5 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_6 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_7 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_8 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_9 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_10 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_11 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_12 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_13 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_14 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_15 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_16 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_17 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_18 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_19 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_20 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_21 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_22 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_23 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_24 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3a_25 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_1 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_2 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_3 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_4 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_5 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_6 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_7 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_8 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_9 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_10 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_11 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_12 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_13 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_14 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_15 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_16 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_17 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_18 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_19 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_20 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_21 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_22 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_23 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_24 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3b_25 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_1 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_2 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_3 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_4 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_5 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_6 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_7 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_8 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_9 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_10 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_11 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_12 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_13 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_14 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_15 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_16 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_17 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_18 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_19 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_20 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_21 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_22 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_23 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_24 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3c_25 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_1 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_2 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_3 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_4 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_5 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_6 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_7 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_8 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_9 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_10 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_11 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_12 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_13 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_14 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_15 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_16 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_17 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_18 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_19 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_20 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_21 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_22 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_23 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_24 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3d_25 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_1 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_2 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_3 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_4 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_5 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_6 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_7 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_8 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_9 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_10 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_11 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_12 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_13 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_14 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_15 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_16 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_17 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_18 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_19 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_20 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_21 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_22 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_23 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_24 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3e_25 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_1 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_2 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_3 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_4 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_5 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_6 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_7 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_8 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_9 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_10 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_11 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_12 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_13 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_14 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_15 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_16 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_17 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_18 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_19 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_20 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_21 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_22 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_23 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_24 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN3f_25 V1 g VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25

* gate bias: IX from VIN through MP7 into g, MN4 from g to t
XMN4a_1 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_2 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_3 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_4 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_5 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_6 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_7 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_8 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_9 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_10 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_11 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_12 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_13 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_14 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_15 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4a_16 g g h1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_1 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_2 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_3 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_4 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_5 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_6 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_7 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_8 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_9 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_10 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_11 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_12 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_13 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_14 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_15 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMN4b_16 h1 g t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.25
XMP7a g a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8.4 l=20

* start-up: while s is high MS1 pulls the mirror gate down and MS2 holds VREF at VSS; VEB(Q1) turns MN6 on
XMP6a s V1 u1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMP6b u1 V1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMN6 s x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMS1 a s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMS2 VREF s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends
