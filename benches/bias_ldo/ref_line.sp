* bias_ref line change: V1 and VREF between VIN 1.7 and 1.9 V
.param vdd=1.8
vin vin 0 {vdd}
vbias ibias 0 0.6
xref vin vref v1 ibias 0 bias_ref
* a start near the operating point, as in ref.sp
.nodeset v(xref.e2)=0.69 v(xref.t)=0.096 v(xref.g)=0.38 v(vref)=0.2

.control
* the default reltol lets V1 settle anywhere within 1.6 mV, the size of the change measured
option reltol=1e-6 vntol=1e-9
dc vin 1.7 1.9 0.1
meas dc v1_low find v(v1) at=1.7
meas dc v1_high find v(v1) at=1.9
meas dc vref_low find v(vref) at=1.7
meas dc vref_high find v(vref) at=1.9
let v1_line_mv = (v1_high - v1_low) * 1e3
let vref_line_mv = (vref_high - vref_low) * 1e3
echo "v1_line_mv = $&v1_line_mv"
echo "vref_line_mv = $&vref_line_mv"
.endc
.end
