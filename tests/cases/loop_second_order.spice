* ideal stand-in for bias_ldo with an integrating amplifier and the output pole, a loop of second order
.subckt bias_ldo VIN VOUT SENSE VTAP IBIAS VSS
rtop SENSE VTAP 125k
rmiddle VTAP fb 75k
rbottom fb VSS 50k
vref ref VSS 0.2

* the resistor only gives the integrator a DC path
gerror VSS a fb ref 100u
ra a VSS 1e12
ca a VSS 1p

gpass VOUT VIN a VSS 11m
rout VOUT VSS 800
cout VOUT VSS 10p
.ends
