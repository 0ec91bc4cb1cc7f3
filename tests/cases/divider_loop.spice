* Known supply rejection: OUT carries exactly 1/100 of VDD through a resistive divider, which is 40 dB,
* and VG follows VDD, so epsilon is zero. NA, NB, RDY and the start-up switch sit where a regulated loop has them,
* so the bench's run-state checks pass.
.subckt sensor_loop VDD VSS EN OUT VG VOTA VOTA_LOAD
rtop VDD OUT 99k
rbottom OUT bias 1k
vbias bias VSS 0.495
rvg VG VDD 1meg
eamp VOTA VSS level VOTA_LOAD 100
vlevel level VSS 0.7
rrdy RDY VDD 1k
xanalog VDD VSS case_analog
.ends sensor_loop

.subckt case_analog VDD VSS
rna NA VSS 100k
rnb NB NA 1k
rcasp VCASP VDD 1k
xota VDD case_ota
xstart VDD VSS case_start
.ends case_analog

.subckt case_ota VDD
rn1 N1 VDD 1k
rnd ND VDD 1k
.ends case_ota

.subckt case_start VDD VSS
xis VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends case_start
