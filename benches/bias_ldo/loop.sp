* bias_ldo loop gain by Middlebrook's double injection between VOUT and SENSE
.param vdd=1.8 iload=0 vtap_load=0
.csparam iload_target={iload}
vin vin 0 {vdd}
xldo vin vout sense vtap ibias 0 bias_ldo
iload vout 0 {iload}
* the mixer's bias port: at most 2 pF and 50 nA DC on VTAP
cvtap vtap 0 {max(vtap_load*2p, 1e-18)}
ivtap vtap 0 {vtap_load*50n}
vbias ibias 0 0.6
* the regulated output as the start of the operating point: with the load source on VOUT the
* solver can also land on a point with the pass device off and VOUT driven far below VSS
.nodeset v(vout)=1.0
* source stepping from the first iteration, which follows the supply up as a start-up would;
* a direct solve found VOUT at VIN on a regulator that starts up to 1.0 V
.options noopiter gminsteps=0
* the probe: vz carries every path from VOUT back into the loop, iz injects at VOUT
vz sense vout dc 0 ac 0
iz 0 vout dc 0 ac 0

.control
* the load is swept up from no load, so the operating point stays on the regulating branch; a
* direct solve at 3 mA can land on a second point with VOUT near VIN, which start-up never reaches
let load_step = iload_target / 30 + 1e-12 * (iload_target eq 0)
dc iload 0 $&iload_target $&load_step
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec 40 1 10g
let tv = -v(vout) / v(sense)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1 10g
let ti = (1 + i(vz)) / (-i(vz))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_cross when t_db = 0 fall = 1
meas ac phase_cross find t_deg when t_db = 0 fall = 1
let pm_deg = 180 + phase_cross - 360 * floor((phase_cross + 180) / 360)
* a phase that climbs past 90 deg below the crossing means a right-half-plane pole of the broken loop,
* where a margin read at the crossing says nothing, so no margin is printed then
let below = real(frequency) lt f_cross
let phase_rise_deg = vecmax(t_deg * below - 1000 * (1 - below))
* the gain margin at the highest loop gain above the crossing where the phase is at or below -180 deg;
* without such a point below 10 GHz it is read at 10 GHz, a lower bound while the gain keeps falling
let last = length(t_db) - 1
let hz = real(frequency)
let past = ((t_deg le -180) * (hz gt f_cross)) + (hz ge hz[last])
let masked = t_db * (past gt 0) - 1000 * (past eq 0)
let gm_db = -vecmax(masked)
let dc_gain_db = t_db[0]
if phase_rise_deg le 90
  echo "pm_deg = $&pm_deg"
else
  echo "loop: the phase rises to $&phase_rise_deg deg below the crossing, so the margin is undecided"
end
echo "phase_rise_deg = $&phase_rise_deg"
echo "gm_db = $&gm_db"
echo "f_cross_hz = $&f_cross"
echo "loop_dc_db = $&dc_gain_db"
.endc
.end
