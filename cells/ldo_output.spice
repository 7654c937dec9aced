* output stage of bias_ldo: pass device, local loop at the pass device, native follower, level shift, bleed, divider, COUT
.subckt ldo_output VIN VOUT SENSE VTAP FB VG PB VSS
* pass device
XMPASS_1 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_2 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_3 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_4 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_5 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_6 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_7 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_8 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_9 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_10 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_11 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_12 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_13 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_14 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_15 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5
XMPASS_16 VOUT pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5

* control device, common gate from SENSE
* When the pass device leaks (fs, 85 C) the amplifier drives VG down and these devices
* sink the leakage from SENSE, which takes the place of a leakage-following bleed.
XMC_1 nc VG SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XMC_2 nc VG SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XMC_3 nc VG SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XMC_4 nc VG SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5

* first fold, nfet mirror
XMND_1 nc nc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMNS_1 np nc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* second fold, pfet mirror into the drive node
XMPD_1 np np VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPS_1 dn np VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPS_2 dn np VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPS_3 dn np VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPS_4 dn np VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XRX dn VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=12.25

* native follower, level shift, pull-up
* XCSH is kept near the pass gate capacitance, so the inner loop gain drops above a few MHz
* and its 3 mA crossing stays below the poles of the drive node and the pfet mirror.
XMF_1 VIN dn fs VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XMF_2 VIN dn fs VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
XRSH pg fs VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
XCSH pg fs sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMPU_1 pg PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* holds the pass gate at VIN while PB is still unbiased at start-up
XRPU VIN pg VSS sky130_fd_pr__res_xhigh_po_0p35 l=350

* follower sinks
XMFB_1 nf PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMFB_2 nf PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMFD_1 nf nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMFS_1 fs nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMFS_2 fs nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMRP_1 nr pg VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2.24 l=0.5
XMRD_1 nr nr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMRS_1 fs nr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* fixed bleed on VOUT
XMBL_1 VOUT nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMBL_2 VOUT nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMBL_3 VOUT nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMBL_4 VOUT nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* divider, VTAP ten units above VSS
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
