.subckt ota VDD VSS NA NB VOUT CAL CALB RST IBIAS TP TN

* BIAS
xpb1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ bias diode, 0.25 uA a unit, 32 um2 for the tail ratio
xpb2 IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3 VBN IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.25 uA into the sink diode
xpb4 VCASN IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.25 uA into the cascode replica
xpb5 VCO IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.25 uA into the output sink diodes
xnb1 VBN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink unit, 0.125 uA at 16 nA/sq, saturated near 4 UT
xnb2 VBN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* FOLD LEVEL
* The bias current is PTAT over rhigh, so 0.25 uA through rhigh sets VX to about 5 UT at every corner whatever the
* resistor corner. The replica's VGS matches the cascodes', so TP and TN sit at VX. That leaves the sinks 5 UT and
* the pair about 0.15 V at fast and 105 C, where V(NA) is 0.16 V and the tail 0.32 V. A level tied to the tail
* would leave the cascodes no VDS at slow and -20 C, where the tail sits near 0.9 V.
xnb3 VCASN VCASN VX VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of xnca at its density
xrx VX VSS VSS rhigh w=0.5u l=135u b=0 $ about 440 kOhm at 27 C

* OUTPUT SINK BIAS
* Both gates of the output sink are filtered, because their ripple lands on VOUT scaled by 1/gm2.
xnb4 VBO VBO VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 uA/sq, gm/ID near 10, low gm against the filter
xnb6 VCO VCO VBO VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ denser than xn2c, so the sink keeps about its VGS as VDS
xcco VCO VSS cap_cmim w=36u l=36u $ about 2 pF on 0.7 MOhm of diodes, a tenth of the ripple at 1 MHz
xrf VBO VBF VSS rhigh w=0.5u l=185u b=0 $ about 600 kOhm, with the sink gates and xcf a corner near 70 kHz
xcf VBF VSS cap_cmim w=26u l=26u
* The filter is bypassed during CAL, so VBF has settled when the run stage takes over. Behind 600 kOhm it still moved
* with a 3.4 us tail after the hand-over and left OUT 1.3 mV low at DONE at slow and -20 C.
xfb VBF CAL VBO VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAIL
xpt1 TC IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ tail unit, 0.25 uA
xpt2 TC IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpt3 TC IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpt4 TC IBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The cascode keeps the tail units' drain junctions and overlaps off TAIL, where they turned the supply ripple into a
* common-mode current that the load mirror passed on to N1 at about 10 % at 1 MHz. Its n-well is on TC for the same
* reason.
xptc TAIL PCAS TC TC sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA, weak inversion, small drain on TAIL
xpcd PCAS PCAS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion, 0.2 V above the VSG of xptc for the tail units
xnpc PCAS VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one sink unit, 0.125 uA

* WIRE LOADS
xwna NA VSS cparasitic c=6f     ; 60 um from the core's NA pin

* INPUT PAIR
xpa TP NA TAIL TAIL sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ 0.5 uA at 6 nA/sq, IC 0.06, gm/ID 31, sigma(VT) 0.25 mV
xpi TN INB TAIL TAIL sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ matched to xpa

* INPUT SELECT
xsb INB CALB NB VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NB in run, VGS above 0.5 V
xsa INB CAL NA VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NA during CAL; NMOS like xsb, since a PMOS barely conducts at 0.25 V

* FOLD SINKS
xnsa1 TP VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ six units a side, 0.75 uA, 0.25 uA left for the fold
xnsa2 TP VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsa3 TP VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsa4 TP VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsa5 TP VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsa6 TP VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb1 TN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb2 TN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb3 TN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb4 TN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb5 TN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb6 TN VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CASCODES AND LOAD
xnca ND VCASN TP VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA, weak inversion
xncb N1 VCASN TN VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpla ND ND VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA/sq, gm/ID 12, 0.45 mV input sigma a device, mirror pole near 10 MHz
xplb N1 ND VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT STAGE
* xp2 has the load's current density, so N1 sits near ND in the run state as it does during the reset. In CAL its drain
* is cut from VOUT and its gate is parked on its own drain, so the stage and its sink stay near their run currents
* and the sink does not fall into triode, and its capacitance stays off N1 while the comparator integrates.
xp2 VO2 G2 VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8 uA at the load density, gm/ID 12, gm2 about 100 uS
xn2 NS VBF VSS VSS sg13_lv_nmos w=28u l=8u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u $ 8 uA, 18 % over the ratio to the narrow xnb4; takes xp2c too
xn2c VO2 VCO NS VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ cascode, its gds would move VOUT with VDD
xg1 G2 CAL N1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate to N1 in run
xg2 G2 CALB VO2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode in CAL
xo2p VOUT CAL VO2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drain to VOUT in run
xo2n VOUT CALB VO2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMPARATOR OUTPUT STAGE
* While RST is high the first stage is balanced by N1 = ND, and xn2s is diode-connected, so its gate settles to
* whatever current xp2c carries. The gate is held on xcs through the decision, so the stage starts balanced and only
* the first stage's current moves N1. VOUT starts at the VGS of xn2s, and latch_coupling refers it to VMID.
* xn2s is sized so that VOUT rests below NZ at every corner. A level above NZ forward-biases the Miller run switch's
* well, whose leakage from NC into N1 moved the balance by 28 uV at ff, 1.08 V and 105 C.
xp2c VOUT N1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA at the load density, small gate on N1
xn2s VOUT SG VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VGS 0.37 to 0.54 V over the corners, 8 um long for the stage gain (2 um cut the swing to a third)
xcs SG VSS cap_cmim w=14u l=14u $ about 0.3 pF holds SG against leakage and switch charge
xazp AZ RSTB VOUT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xazn AZ RST VOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xazc SG CAL AZ VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CAL only, so the hand-over reset cannot reach SG
xoff SG CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ xn2s off in run
xoffa AZ CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ no floating node in run

* MILLER CAPACITOR
* During CAL the capacitor is opened at N1 and shorted, so the output swing cannot kick a bias node and the plate
* needs only N1 - VOUT at hand-over. The supply error that the first stage leaves on N1 reaches VG divided by the
* capacitor's admittance, which is why it is twice the area that stability alone needs.
xrz N1 NZ VSS rppd w=0.5u l=57u b=0 $ about 30 kOhm, zero in the left half plane
* The run switch's n-well is tied to NZ. N1 sits one VSG of xp2 below VDD, so at ss, -20 C, 1.08 V with bcs resistors
* a switch with its well on VDD has no overdrive under the body effect (344 kOhm), the Miller branch opens and the loop
* oscillates near 3.4 MHz.
xsm NZ CAL NC NZ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in while CAL is low, well of its own on NZ
xsp NC CALB VOUT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ shorts the capacitor during CAL
xsn NC CAL VOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcc NC VOUT cap_cmim w=42u l=42u $ about 2.6 pF

* RESET
xri RSTB RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xni RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xre N1 RSTB ND VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum size, charge on N1 at release
.ends
