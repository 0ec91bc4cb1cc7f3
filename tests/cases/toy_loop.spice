* Known loop for the loop-gain measurement: T(s) = 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz))
* gives a unity-gain frequency of 786 kHz and a phase margin of 51.8 degrees. The amplifier's reference of 0.7 V puts
* the DC crossing of VOTA and the gate level at 0.699 V, inside the bench's gate search.
.subckt sensor_loop VDD VSS EN OUT VG VOTA VOTA_LOAD
.param sign=-1
eamp first VSS level VOTA_LOAD {-sign*1000}
vlevel level VSS 0.7
rpole1 first second 1k
cpole1 second VSS 159.155n
ebuffer third VSS second VSS 1
rpole2 third VOTA 1k
cpole2 VOTA VSS 159.155p
rload VOTA_LOAD VSS 1meg
rvg VG VSS 1meg
vout OUT VSS 0.5
xanalog VSS case_analog
.ends sensor_loop

.subckt case_analog VSS
rna NA VSS 1k
rnb NB VSS 1k
.ends case_analog
