.include ldo_ota_draft.spice
.include ../ldo_output.spice

* the amplifier inputs are swapped against A1: FB above VREF lowers VG
.subckt bias_ldo VIN VOUT SENSE VTAP IBIAS VSS
xref VIN vref v1 IBIAS VSS bias_ref
xota VIN vref fb vg v1 pb nb VSS ldo_ota_draft
xout VIN VOUT SENSE VTAP fb vg pb VSS ldo_output
XCC vg VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* keeps the pair's tail from lifting VREF at start-up
XCREF vref VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends
