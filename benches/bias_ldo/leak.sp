* bias_ldo pass leakage: VOUT held 50 mV above regulation, so the loop lifts the pass gate as far as it can
* study netlists only: the pass device is xout.XMPASS_1 to _{fingers}, all alike
.param vdd=1.8 fingers=16
.csparam fingers={fingers}
vin vin 0 {vdd}
xldo vin vout vout vtap ibias 0 bias_ldo
vhold vout 0 1.05
vbias ibias 0 0.6

.control
op
let headroom_mv = (v(vin) - v(xldo.xout.pg)) * 1e3
let leak_ua = @m.xldo.xout.xmpass_1.msky130_fd_pr__pfet_01v8_lvt[id] * fingers * 1e6
echo "headroom_mv = $&headroom_mv"
echo "leak_ua = $&leak_ua"
.endc
.end
