.subckt ready VDD VSS EN IB RDY

* OTA BIAS REPLICA
xpd1 IB IB VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same two units as the OTA bias diode, 0.125 uA/sq, gm/ID 20
xpd2 IB IB VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpt T IB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a quarter tail unit, 0.125 uA at the tail density and L
xpi D VC T T sg13_lv_pmos w=20u l=1u ng=2 as=3.8p ad=3.4p ps=23.08u pd=20.76u $ input pair density, 6 nA/sq, IC 0.06

* COMMON-MODE STAND-IN
xpc VC IB VDD VDD sg13_lv_pmos w=2.3u l=4u as=0.782p ad=0.782p ps=5.28u pd=5.28u $ 71 nA, sets the DTMOS stand-in at the density of the unit diode
xpch1 ch IB VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.5 uA more while RDY is low, eight times the density
xpch2 ch IB VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsh VC RDY ch VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, off once RDY is high, giving the hysteresis
xdt VSS VSS VC VSS sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DTMOS stand-in, W/L 1/28 of the core unit

* REFERENCE AND SINK
xpr R IB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ full tail current, drain kept at one NMOS VGS
xnr0 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit, 12.5 nA, 0.1 uA/sq, long for a low DIBL
xnr1 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr2 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr3 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr4 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr5 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr6 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr7 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr8 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr9 R R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns0 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ seven of ten units, trip near 80 % of the full tail current once the sink's own DIBL is counted
xns1 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns2 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns3 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns4 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns5 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns6 D R VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS PRESENT
* The degenerated sink copies the beta multiplier in bias. With IB at its final value the source has twice the current
* that the sink can take at slow and -20 C (2.9 times at fast and 105 C), so Z rises once IB passes about half its final value.
xzp Z IB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 125 nA at the IB density. Half of it left no margin at slow and -20 C
xzn Z R zs VSS sg13_lv_nmos w=20u l=8u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twenty diode units
xzr zs VSS VSS rhigh w=0.5u l=500u b=0 $ 1.5 MOhm, about twice the per-unit resistance of the bias loop
xzl Z VSS VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off-state leakage only, holds Z low with no bias
xzi1s is2 IB VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xi1s
xzi1p ZB Z is2 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long devices load Z lightly
xzi1n ZB Z VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT
* D and Z stop short of VDD when high, so their inverters are starved to 31 nA to avoid a crowbar current.
xi1s is1 IB VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 31 nA at the IB density
xi1p DB D is1 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long devices load D lightly
xi1n DB D VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RB rises on 31 nA into 0.25 pF, so RDY follows about 4 us after both conditions hold and a start-up overshoot of the bias cannot pass as a pulse.
xgs gs IB VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 31 nA at the IB density
xg1p go DB gs VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NOR of DB and ZB, current set by xgs
xg2p RB ZB go VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1n RB DB VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2n RB ZB VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgc RB VSS cap_cmim w=13u l=13u $ 0.25 pF
xo1p RN RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ squares up the slow RB edge
xo1n RN RB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo2p RDY RN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the input bridge and 10 fF of wire in a few ns
xo2n RDY RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ENABLE
xep ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, drives one gate
xen ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xeoff D ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds D low with EN low

.ends ready
