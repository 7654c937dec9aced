* bias_ldo ringing after a small step in series with the feedback path, at a steady load
.param vdd=1.8 iload=3m vtap_load=0 vstep=1m tstep=0.2n span=1u
.csparam tstep={tstep}
.csparam span={span}
vin vin 0 {vdd}
xldo vin vout sense vtap ibias 0 bias_ldo
iload vout 0 {iload}
cvtap vtap 0 {max(vtap_load*2p, 1e-18)}
ivtap vtap 0 {vtap_load*50n}
vbias ibias 0 0.6
* SENSE is lifted vstep above VOUT in 1 ns at 100 ns, so VOUT follows -T/(1+T) down by vstep.
* A load step would settle back to within microvolts and carry the zeros of the output impedance.
vz sense vout pwl(0 0 100n 0 101n {vstep})

.control
save vout
let t_end = 100n + span
tran $&tstep $&t_end 0 $&tstep
meas tran before find v(vout) at = 99n
meas tran after find v(vout) at = $&t_end
meas tran low min v(vout) from = 100n to = $&t_end
let settled_mv = (before - after) * 1e3
let overshoot_pct = (after - low) / (before - after) * 100
echo "settled_mv = $&settled_mv"
echo "overshoot_pct = $&overshoot_pct"

* half a period between the first two crossings of the settled value; 0 where there is no overshoot to ring
let ring_hz = 0
if overshoot_pct > 0.1
  meas tran t_down when v(vout) = $&after fall = 1 from = 100n
  meas tran t_up when v(vout) = $&after rise = 1 from = 100n
  let ring_hz = 0.5 / (t_up - t_down)
end
echo "ring_hz = $&ring_hz"
.endc
.end
