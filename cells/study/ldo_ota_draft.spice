* study draft: PMOS-input folded cascode error amplifier, biased from V1
.subckt ldo_ota_draft VIN INP INN OUT V1 PB NB VSS
* bias master: (V1 - VGS)/R into the pfet diode PB
XMB0 PB V1 rb VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XRB0 rb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=80
XMBP_1 PB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* nfet bias diode NB
XMBN1_1 NB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMBN2_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
* cascode gates
XMBC1_1 vcn PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMBC2_1 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
XMBC3_1 vcp vcp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4
XMBC4_1 vcp NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
* tail and pair; INP raises OUT
XMT_1 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_2 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_3 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMT_4 tail PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM1_1 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_2 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_3 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_4 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_5 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_6 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_7 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_8 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_9 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM1_10 f1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_1 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_2 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_3 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_4 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_5 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_6 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_7 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_8 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_9 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
XM2_10 f2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=8
* folding sinks and nfet cascodes
XMS1_1 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_2 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS1_3 f1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_1 f2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_2 f2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMS2_3 f2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMC1_1 x1 vcn f1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMC2_1 OUT vcn f2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
* pfet cascode mirror
XMP1_1 y1 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMP2_1 y2 x1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMPC1_1 x1 vcp y1 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMPC2_1 OUT vcp y2 VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends

