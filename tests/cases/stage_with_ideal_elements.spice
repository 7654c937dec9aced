* a stage with an ideal resistor, a controlled source and m= on an own subcircuit
.subckt bad_stage VIN VOUT VSS
XM1 VOUT g VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
R1 g VSS 100k
E1 g VSS VOUT VSS 10
Xunit VOUT VSS own_unit m=2
.ends
