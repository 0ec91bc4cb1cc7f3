* Known output for the track-time measurement: 500 kOhm and 1 pF on OUT with ideal parts, so that with the 2 pF
* sampler the output recovers with a 1.5 us time constant after the charge is shared.
.subckt resistors NB N8 OUT VSS
rout OUT VSS 500k
cout OUT VSS 1p
.ends resistors
