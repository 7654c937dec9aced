* bias_ldo start-up from an input ramp of 10 us (ramp=1m for the slow one)
.param vdd=1.8 ramp=10u iload=0 vtap_load=0
.csparam ramp={ramp}
vin vin 0 pwl(0 0 {ramp} {vdd})
xldo vin vout vout vtap ibias 0 bias_ldo
iload vout 0 {iload}
cvtap vtap 0 {max(vtap_load*2p, 1e-18)}
ivtap vtap 0 {vtap_load*50n}
* a resistive load, since a stiff source would feed the reference's output devices while VIN is low
rbias ibias 0 120k

.control
save vout
let t_end = ramp + 200u
tran 0.5u $&t_end 0 0.5u
meas tran settled find v(vout) at = $&t_end
meas tran highest max v(vout) from = 0 to = $&t_end
echo "vout = $&settled"
echo "vout_peak = $&highest"
.endc
.end
