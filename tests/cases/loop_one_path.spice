* ideal stand-in for bias_ldo with one feedback path, for the loop probe's own test
.subckt bias_ldo VIN VOUT SENSE VTAP IBIAS VSS
rtop SENSE VTAP 125k
rmiddle VTAP fb 75k
rbottom fb VSS 50k
vref ref VSS 0.2

* error amplifier into its own pole
gerror VSS a fb ref 100u
ra a VSS 10meg
ca a VSS 30p

* two unity-gain poles at 198.9 MHz, so that the phase passes -180 deg below 10 GHz
gfirst VSS b a VSS 1m
rfirst b VSS 1k
cfirst b VSS 0.8p
gsecond VSS c b VSS 1m
rsecond c VSS 1k
csecond c VSS 0.8p

* output transconductance from VIN, inverting like a pass device
gpass VOUT VIN c VSS 1m
rout VOUT VSS 10k
cout VOUT VSS 10p
.ends
