* bias_ref supply rejection from VIN to VREF
.param vdd=1.8
vin vin 0 dc {vdd} ac 1
vbias ibias 0 0.6
* the error amplifier's input capacitance on VREF, half the pair's Cgs
cref vref 0 5p
xref vin vref v1 ibias 0 bias_ref
.nodeset v(xref.e2)=0.69 v(xref.t)=0.096 v(xref.g)=0.38 v(vref)=0.2

.control
ac dec 20 1 10meg
let rejection_db = -db(v(vref))
meas ac at_dc find rejection_db at = 10
meas ac at_10k find rejection_db at = 10k
echo "vref_psrr_dc_db = $&at_dc"
echo "vref_psrr_10k_db = $&at_10k"
.endc
.end
