* bias_ldo DC: output, tap, quiescent current and mixer bias current
.param vdd=1.8 iload=0 vtap_load=0
.csparam iload_target={iload}
vin vin 0 {vdd}
xldo vin vout vout vtap ibias 0 bias_ldo
iload vout 0 {iload}
* the mixer's bias port: at most 50 nA DC on VTAP
ivtap vtap 0 {vtap_load*50n}
* the mixer's sink reference, stood in by 0.6 V as in the reference bench
vbias ibias 0 0.6
* the regulated output as the start of the operating point: with the load source on VOUT the
* solver can also land on a point with the pass device off and VOUT driven far below VSS
.nodeset v(vout)=1.0
* source stepping from the first iteration, which follows the supply up as a start-up would;
* a direct solve found VOUT at VIN on a regulator that starts up to 1.0 V
.options noopiter gminsteps=0

.control
* the load is swept up from no load, so the operating point stays on the regulating branch; a
* direct solve at 3 mA can land on a second point with VOUT near VIN, which start-up never reaches
let load_step = iload_target / 30 + 1e-12 * (iload_target eq 0)
dc iload 0 $&iload_target $&load_step
let vout = v(vout)
let vtap = v(vtap)
let iq_ua = -i(vin) * 1e6
let ibias_ua = i(vbias) * 1e6
* at no load the sweep has one point, and ngspice will not index a scalar
let points = length(vout)
if length(vout) > 1
  let last = length(vout) - 1
  let vout = vout[last]
  let vtap = vtap[last]
  let iq_ua = iq_ua[last]
  let ibias_ua = ibias_ua[last]
end
* a sweep that stopped short of the load would report another load, so it prints no figures
if (points eq 1) | (points eq 31)
  echo "vout = $&vout"
  echo "vtap = $&vtap"
  echo "iq_ua = $&iq_ua"
  echo "ibias_ua = $&ibias_ua"
else
  echo "dc: the load sweep ended after $&points points"
end
.endc
.end
