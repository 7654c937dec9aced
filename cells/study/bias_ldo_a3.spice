.include ldo_ota_draft.spice

.subckt ldo_output_a3 VIN VOUT SENSE VTAP FB OUT PB VSS
* pass device
XMPASS_1 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_2 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_3 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_4 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_5 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_6 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_7 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_8 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_9 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_10 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_11 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_12 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_13 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_14 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_15 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_16 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_17 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_18 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_19 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_20 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_21 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_22 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_23 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_24 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_25 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMPASS_26 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5

* pull-up from VIN, native pull-down into its source resistor
XRU pg VIN VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XMN_1 pg OUT ns VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
XRS ns VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=7
* the native still conducts at the amplifier's lowest output, so these PB units hold the
* pass gate at VIN until the native's current exceeds theirs
XMPI_1 pg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMPI_2 pg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMPI_3 pg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMPI_4 pg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2

* Miller capacitor around the pass device
XCPG SENSE pg sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* fixed bleed: with the divider it keeps 14 uA in the pass device at no load, which holds
* the output pole above the no-load crossing
XRBL VOUT VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.5

* bleed that follows the pass leakage
XMLP_1 nl VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMLP_2 nl VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
XMLD_1 nl nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_1 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_2 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_3 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_4 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_5 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_6 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_7 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_8 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_9 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_10 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_11 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_12 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_13 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_14 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_15 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_16 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_17 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_18 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_19 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_20 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* divider: R1 16 units from SENSE to FB, R2 4 units to VSS, VTAP 10 units above VSS
XRD1 SENSE d1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD3 d2 d3 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD4 d3 d4 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD5 d4 d5 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD6 d5 d6 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD7 d6 d7 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD8 d7 d8 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD9 d8 d9 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD10 d9 VTAP VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD11 VTAP d11 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD12 d11 d12 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD13 d12 d13 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD14 d13 d14 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD15 d14 d15 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD16 d15 FB VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD17 FB e1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD18 e1 e2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD19 e2 e3 VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6
XRD20 e3 VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=35.6

* feed-forward across R1, COUT
XCFF SENSE FB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends

.subckt bias_ldo VIN VOUT SENSE VTAP IBIAS VSS
* a rising OUT lowers the pass gate, so VREF goes to the amplifier's INP
xref VIN vref v1 IBIAS VSS bias_ref
xota VIN vref fb out v1 pb nb VSS ldo_ota_draft
xout VIN VOUT SENSE VTAP fb out pb VSS ldo_output_a3

* zero on the amplifier output
XCC occ VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XRC out occ VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
.ends
