* bias_ref device operating points: mirror headroom and start-up currents (schematic only)
.param vdd=1.8
vin vin 0 {vdd}
vbias ibias 0 0.6
xref vin vref v1 ibias 0 bias_ref
.nodeset v(xref.e2)=0.69 v(xref.t)=0.096 v(xref.g)=0.38 v(vref)=0.2

.control
save all @m.xref.xmp2a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xref.xmp3a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xref.xmp4a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xref.xmp5a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xref.xmp4a_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xmp3a_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xref.xmp6a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xms2.msky130_fd_pr__nfet_01v8_lvt[id]
op
let mp4_margin_mv = (v(vin) - v(v1) - @m.xref.xmp4a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let mp4_vsd_mv = (v(vin) - v(v1)) * 1e3
let mp4_vdsat_mv = @m.xref.xmp4a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] * 1e3
let mp3_margin_mv = (v(vin) - v(xref.e2) - @m.xref.xmp3a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let mp2_margin_mv = (v(vin) - v(xref.x) - @m.xref.xmp2a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let mp5_margin_mv = (v(vin) - v(ibias) - @m.xref.xmp5a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let q3_share = @m.xref.xmp4a_1.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xref.xmp3a_1.msky130_fd_pr__pfet_01v8_lvt[id]
let pullup_na = @m.xref.xmp6a.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
let hold_pa = @m.xref.xms2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e12
let s_mv = v(xref.s) * 1e3
echo "mp4_vsd_mv = $&mp4_vsd_mv"
echo "mp4_vdsat_mv = $&mp4_vdsat_mv"
echo "mp4_margin_mv = $&mp4_margin_mv"
echo "mp3_margin_mv = $&mp3_margin_mv"
echo "mp2_margin_mv = $&mp2_margin_mv"
echo "mp5_margin_mv = $&mp5_margin_mv"
echo "q3_share = $&q3_share"
echo "pullup_na = $&pullup_na"
echo "hold_pa = $&hold_pa"
echo "s_mv = $&s_mv"
.endc
.end
