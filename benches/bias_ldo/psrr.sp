* bias_ldo supply rejection from VIN to VOUT
.param vdd=1.8 iload=0 vtap_load=0
.csparam iload_target={iload}
vin vin 0 dc {vdd} ac 1
xldo vin vout vout vtap ibias 0 bias_ldo
iload vout 0 {iload}
ivtap vtap 0 {vtap_load*50n}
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
ac dec 20 1k 3g
let rejection_db = -db(v(vout))
meas ac at_10k find rejection_db at = 10k
meas ac hf_min min rejection_db from = 1meg to = 3g
echo "psrr_10k_db = $&at_10k"
echo "psrr_hf_min_db = $&hf_min"
.endc
.end
