.subckt latch_coupling VDD VSS VOTA VMID RST LI

* OUTPUT LEVEL STORE
* LI is the latch's INP. It is tied to VMID while OTA_RST is high and then holds the OTA output's level through xcl,
* so each decision reads the output's movement since the reset. The output stage's reset level follows a VGS over
* corners and temperature while VMID follows VDD, and at ff, 1.08 V and 105 C the 0.3 V between them cost 123 uV of
* threshold.
xcl VOTA LI cap_cmim w=8.2u l=8.2u $ 100 fF, equal to the latch's input capacitor, so LI takes half the output swing

* RESET SWITCH
* A transmission gate, because VGS = VSB = VDD/2 leaves a lone NMOS at 2.7 MOhm at ss, -20 C and 0.9 V.
xsn LI RST VMID VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp LI RSTB VMID VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xip RSTB RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends latch_coupling
