.subckt ldo_output_a4 VIN VOUT SENSE VTAP FB OUT PB VSS
* pass device
XMPASS_1 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_2 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_3 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_4 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_5 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_6 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_7 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_8 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_9 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_10 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_11 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_12 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_13 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_14 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_15 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XMPASS_16 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

* native follower, level shift with its capacitor, flat pull-up
XMF_1 VIN OUT fs VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XMF_2 VIN OUT fs VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XMF_3 VIN OUT fs VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XMF_4 VIN OUT fs VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XRS pg fs VSS sky130_fd_pr__res_xhigh_po_0p35 l=26
XCS pg fs sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPU_1 pg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2

* follower sinks: fixed from PB, load-adaptive from a 1/100 pass replica
XMFB_1 nf PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMFB_2 nf PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMFD_1 nf nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMFS_1 fs nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMFS_2 fs nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMRP_1 nr pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35
XMRD_1 nr nr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMRS_1 fs nr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* bleed that follows the pass leakage: 1/10 replica held off, mirrored 1:30
XMLP_1 nl VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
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
XMLS_21 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_22 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_23 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_24 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_25 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_26 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_27 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_28 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_29 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMLS_30 VOUT nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1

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

* start-up hold: pass gate at VIN until the bias master runs
XMH_1 pg hg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XMHU_1 hg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XRH hg VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=350
.ends
