* bias_ref operating point: VREF, V1, supply and mixer bias current
.param vdd=1.8
vin vin 0 {vdd}
vbias ibias 0 0.6
xref vin vref v1 ibias 0 bias_ref
* a start near the operating point: from zero, gmin stepping can drive the divider's resistor
* model out of range; start-up from 0 V is proved by the transient benches
.nodeset v(xref.e2)=0.69 v(xref.t)=0.096 v(xref.g)=0.38 v(vref)=0.2

.control
op
let iq_ua = -i(vin) * 1e6
let ibias_ua = i(vbias) * 1e6
let veb_q2 = v(xref.e2)
let vref = v(vref)
let v1 = v(v1)
echo "vref = $&vref"
echo "v1 = $&v1"
echo "veb_q2 = $&veb_q2"
echo "iq_ua = $&iq_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
