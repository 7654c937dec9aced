* bias_ref start-up from a 10 us input ramp
.param vdd=1.8
vin vin 0 pwl(0 0 10u {vdd})
* a resistive load, since a stiff source would feed the pass devices' wells while VIN is low
rbias ibias 0 120k
* the error amplifier's input capacitance on VREF, half the pair's Cgs
cref vref 0 5p
xref vin vref v1 ibias 0 bias_ref

.control
tran 0.1u 310u 0 0.2u
meas tran vref_max max v(vref) from=0 to=110u
meas tran vref_early find v(vref) at=110u
meas tran vref_end find v(vref) at=300u
meas tran iin_early find i(vin) at=110u
meas tran s_early find v(xref.s) at=110u
let settle_mv = abs(vref_early - vref_end) * 1e3
let iq_ua = -iin_early * 1e6
let s_mv = s_early * 1e3
echo "vref = $&vref_early"
echo "vref_peak = $&vref_max"
echo "settle_mv = $&settle_mv"
echo "iq_ua = $&iq_ua"
echo "s_mv = $&s_mv"
.endc
.end
