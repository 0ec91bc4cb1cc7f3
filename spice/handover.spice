.subckt handover VDD VSS VBP VOTA VG CAL CALB

* OTA TO MIRROR GATES
* The run path sits inside the loop, so it is sized for about 1.5 kOhm against the 3 pF of mirror gate.
xpo VG CAL VOTA VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ VSG 0.6 to 0.9 V in run, strong inversion
xno VG CALB VOTA VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ helps at high VDD, where VG is lowest against VDD

* BIAS TO MIRROR GATES
xpb VG CALB VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settling only, the VBP diode dominates
xnb VG CAL VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
xwvg VG VSS cparasitic c=6f     ; 60 um from the core's VG pin to the OTA output
.ends
