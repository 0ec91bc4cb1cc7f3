.subckt loop_start VDD VSS VG NA IB

* The kick goes into NA and not onto VG. The Miller capacitor holds VG as an integrator node, so the second stage
* cancels any current on VG and only an input difference makes the OTA slew.

* SENSE
xsp J VG VDD VDD sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/40 of a mirror leg at its density, 50 nA at 2 uA, 2.5 um2 on VG

* REFERENCE
xrp R IB VDD VDD sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 nA at the IB density
xrn R R VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjn J R VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ J falls below a tenth of the run current at 27 C. The bias current rises about twice as fast with temperature as the loop current, so the trip is near a quarter at 105 C

* KICK
xip P IB VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 16 nA, about 0.15 V on D1 with the mirror off
xis NA J P VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ off with J near VDD, long to keep its leakage into NA low

.ends loop_start
