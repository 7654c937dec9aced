.subckt ldo_ota_a4d VIN INP INN OUT FOLD V1 PB NB VSS
* bias master
XMB0 PB V1 rb VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XRB0 rb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=80
XMBP_1 PB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2

* nfet bias diode
XMBN1_1 NB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMBN2_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* cascode gates
XMBC1_1 vcn PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMBC2_1 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XMBC3_1 vcp vcp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4
XMBC4_1 vcp NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* tail and pair
* the pair bodies sit on V1, a quiet low-impedance node, so that VREF, whose own
* drive is only nA, is not bootstrapped by the tail through the 2,000 um2 gates
XMT_1 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_2 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_3 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_4 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_5 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_6 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_7 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_8 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_9 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_10 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_11 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_12 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM1_1 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_2 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_3 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_4 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_5 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_6 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_7 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_8 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_9 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_10 f1 INP tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_1 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_2 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_3 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_4 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_5 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_6 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_7 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_8 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_9 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_10 FOLD INN tail V1 sky130_fd_pr__pfet_01v8_lvt w=25 l=8

* folding sinks and nfet cascodes
XMS1_1 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_2 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_3 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_4 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_5 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_6 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_7 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_8 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_9 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_1 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_2 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_3 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_4 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_5 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_6 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_7 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_8 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_9 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMC1_1 x1 vcn f1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMC2_1 OUT vcn FOLD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* pfet cascode mirror
XMP1_1 y1 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMP1_2 y1 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMP1_3 y1 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMP2_1 y2 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMP2_2 y2 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMP2_3 y2 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMPC1_1 x1 vcp y1 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPC1_2 x1 vcp y1 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPC1_3 x1 vcp y1 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPC2_1 OUT vcp y2 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPC2_2 OUT vcp y2 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPC2_3 OUT vcp y2 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends
