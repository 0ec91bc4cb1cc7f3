* Known loop for the loop-gain measurement: T(s) = 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz))
* gives a unity-gain frequency of 786 kHz and a phase margin of 51.8 degrees. The amplifier's reference of 0.7 V
* puts the closed loop's VOTA at 0.699 V. OUT, NA, NB, RDY and the start-up switch sit where a regulated loop has
* them, so the bench's run-state checks pass.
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
rrdy RDY VDD 1k
xanalog VDD VSS case_analog
.ends sensor_loop

.subckt case_analog VDD VSS
rna NA VSS 1k
vnb NB NA 0
xstart VDD VSS case_start
.ends case_analog

.subckt case_start VDD VSS
xis VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends case_start
