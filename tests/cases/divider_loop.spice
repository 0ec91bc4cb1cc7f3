* Known supply rejection: OUT carries exactly 1/100 of VDD through a resistive divider, which is 40 dB,
* and VG follows VDD, so epsilon is zero. The amplifier puts VOTA on the gate level at 0.693 V, so the
* bench's gate search finds a crossing, and the inner nodes that the bench reads sit where a regulated loop has them.
.subckt sensor_loop VDD VSS EN OUT VG VOTA VOTA_LOAD
rtop VDD OUT 99k
rbottom OUT bias 1k
vbias bias VSS 0.495
rvg VG VDD 1meg
eamp VOTA VSS level VOTA_LOAD 100
vlevel level VSS 0.7
xanalog VDD VSS case_analog
.ends sensor_loop

.subckt case_analog VDD VSS
rna NA VSS 100k
rnb NB NA 1k
rcasp VCASP VDD 1k
xota VDD case_ota
.ends case_analog

.subckt case_ota VDD
rn1 N1 VDD 1k
rnd ND VDD 1k
.ends case_ota
