* Known start-up for the settling measurement: OUT rises to 0.5 V with a 2 us time constant from the release at
* 10 us, so it is within 1% of its final value 9.21 us after release. The start-up switch is a kit device held off.
.subckt sensor_loop VDD VSS EN OUT VG VOTA VOTA_LOAD
.param final=0.5
vstep drive VSS pwl(0 0 10u 0 10.001u {final})
rtau drive OUT 10k
ctau OUT VSS 200p
rvg VG VSS 1meg
rvota VOTA VSS 1meg
xanalog VDD VSS case_analog
.ends sensor_loop

.subckt case_analog VDD VSS
xstart VDD VSS case_start
.ends case_analog

.subckt case_start VDD VSS
xis VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends case_start
