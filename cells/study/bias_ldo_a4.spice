.include ldo_ota_a4.spice
.include ldo_output_a4.spice

.subckt bias_ldo VIN VOUT SENSE VTAP IBIAS VSS
xref VIN vref v1 IBIAS VSS bias_ref
xota VIN fb vref out fold v1 pb nb VSS ldo_ota_a4
xout VIN VOUT SENSE VTAP fb out pb VSS ldo_output_a4

* compensation: Miller into the amplifier output through 25 kOhm, and into the folding node
XCM SENSE cmz sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZ cmz out VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.4
XCMF SENSE fold sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
