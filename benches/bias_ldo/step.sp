* bias_ldo load step: 0.1 to 3 mA in 100 ns at 2 us, back to 0.1 mA in 100 ns at 12 us
.param vdd=1.8 vtap_load=0 tmax=2n
.csparam tmax={tmax}
vin vin 0 {vdd}
xldo vin vout vout vtap ibias 0 bias_ldo
iload vout 0 pwl(0 0.1m 2u 0.1m 2.1u 3m 12u 3m 12.1u 0.1m)
cvtap vtap 0 {max(vtap_load*2p, 1e-18)}
ivtap vtap 0 {vtap_load*50n}
vbias ibias 0 0.6

.control
save vout
tran $&tmax 22u 0 $&tmax
meas tran before_up find v(vout) at = 1.99u
meas tran low min v(vout) from = 2u to = 12u
meas tran before_down find v(vout) at = 11.99u
meas tran high max v(vout) from = 12u to = 22u
let undershoot_mv = (before_up - low) * 1e3
let overshoot_mv = (high - before_down) * 1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
