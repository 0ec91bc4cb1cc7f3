.subckt trim_dac VDD VSS IREF D0 D1 D2 D3 D4 D5 CAL RDY TP TN

* REFERENCE
xpd IREF IREF VDD VDD sg13_lv_pmos w=21.5u l=10u ng=43 as=4.18p ad=4.18p ps=39.5u pd=39.5u $ 0.5 uA diode at 0.23 uA/sq; 43 fingers here, two in xpm and 47 in xpu centre the step
xpm NY IREF VDD VDD sg13_lv_pmos w=1u l=10u ng=2 as=0.34p ad=0.19p ps=2.68u pd=1.76u $ 23 nA at the density of xpd, 10 um2 for about 1.2% current sigma
xnc1 NY NY NX VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode diode, weak inversion
xnd1 NX NX VSS VSS sg13_lv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.7 uA/sq, gm/ID 20, 30 um2 for 1.4% sigma
* The NMOS output conductance is about 20% per volt even at this length, so both sides are cascoded to hold equal drain voltages.
* Every finger in the chain has the width of its reference finger. A single 2 um finger against the 1 um diode sits at
* another threshold, which in weak inversion made the 1:2 ratio 2.0 to 2.4 over corners and temperatures.
xnd2 NZ NX VSS VSS sg13_lv_nmos w=2u l=30u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two fingers of xnd1's width, 47 nA into the unit diode
xnc2 PU NY NZ VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ cascode, two fingers of xnc1's width
xpu PU PU VDD VDD sg13_lv_pmos w=23.5u l=17u ng=47 as=4.43p ad=4.23p ps=42.5u pd=41.9u $ 47 unit fingers at 1 nA: PU carries 111 unit gates, and 47 nA brings its estimated time constant from 2.4 us to 1.6 us

* PRE-CHARGE
* PU starts at VDD, and 47 nA alone would take about 10 us to pull 111 unit gates down to it, so while RDY is low a
* short copy of the NMOS diode pulls PU below its level, and the unit diode's own exponential current brings it back
* once RDY rises. The logic waits four cycles after RDY.
xpb NP NX VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.2p ad=1.02p ps=5.36u pd=4.68u $ three times a 2 um copy that sank only about 0.1 uA at slow, -20 C; short, so NX keeps its small load
xps PU RDYB NP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on while RDY is low
xipr RDYB RDY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinr RDYB RDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* UNIT CELLS
xu0_1 B0 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 nA at 35 nA/sq, moderate inversion keeps VSG above 4 UT at fast 105 C so the diode stays saturated; 8.5 um2, gm/ID 25, sigma(I) 1.9%
xu1_1 B1 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1_2 B1 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_1 B2 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_2 B2 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_3 B2 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_4 B2 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_1 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_2 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_3 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_4 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_5 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_6 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_7 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_8 B3 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_1 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_2 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_3 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_4 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_5 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_6 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_7 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_8 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_9 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_10 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_11 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_12 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_13 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_14 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_15 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_16 B4 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_1 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_2 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_3 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_4 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_5 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_6 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_7 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_8 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_9 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_10 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_11 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_12 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_13 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_14 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_15 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_16 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_17 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_18 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_19 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_20 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_21 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_22 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_23 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_24 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_25 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_26 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_27 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_28 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_29 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_30 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_31 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_32 B5 PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuh BH PU VDD VDD sg13_lv_pmos w=0.5u l=17u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half step, one unit against the two-unit step

* STEERING
* The bit node is the drain side, drawn as the shared diffusion of a unit row.
xtp0 B0 D0B TP VDD sg13_lv_pmos w=0.2u l=0.5u ng=1 as=0.068p ad=0.038p ps=1.08u pd=0.58u $ one finger a unit, so the 105 C junction leakage on each bit node scales with its weight
xtn0 B0 D0 TN VDD sg13_lv_pmos w=0.2u l=0.5u ng=1 as=0.068p ad=0.038p ps=1.08u pd=0.58u
xtp1 B1 D1B TP VDD sg13_lv_pmos w=0.4u l=0.5u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u
xtn1 B1 D1 TN VDD sg13_lv_pmos w=0.4u l=0.5u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u
xtp2 B2 D2B TP VDD sg13_lv_pmos w=0.8u l=0.5u ng=4 as=0.212p ad=0.152p ps=3.32u pd=2.32u
xtn2 B2 D2 TN VDD sg13_lv_pmos w=0.8u l=0.5u ng=4 as=0.212p ad=0.152p ps=3.32u pd=2.32u
xtp3 B3 D3B TP VDD sg13_lv_pmos w=1.6u l=0.5u ng=8 as=0.364p ad=0.304p ps=5.64u pd=4.64u
xtn3 B3 D3 TN VDD sg13_lv_pmos w=1.6u l=0.5u ng=8 as=0.364p ad=0.304p ps=5.64u pd=4.64u
xtp4 B4 D4B TP VDD sg13_lv_pmos w=3.2u l=0.5u ng=16 as=0.668p ad=0.608p ps=10.28u pd=9.28u
xtn4 B4 D4 TN VDD sg13_lv_pmos w=3.2u l=0.5u ng=16 as=0.668p ad=0.608p ps=10.28u pd=9.28u
xtp5 B5 D5B TP VDD sg13_lv_pmos w=6.4u l=0.5u ng=32 as=1.276p ad=1.216p ps=19.56u pd=18.56u
xtn5 B5 D5 TN VDD sg13_lv_pmos w=6.4u l=0.5u ng=32 as=1.276p ad=1.216p ps=19.56u pd=18.56u
xth BH CALB TN VDD sg13_lv_pmos w=0.2u l=0.5u ng=1 as=0.068p ad=0.038p ps=1.08u pd=0.58u $ towards a lower code while CAL is high
xtd BH CAL VSS VDD sg13_lv_pmos w=0.2u l=0.5u ng=1 as=0.068p ad=0.038p ps=1.08u pd=0.58u $ dumped in run so the trim keeps its value

* INVERTERS
xip0 D0B D0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin0 D0B D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip1 D1B D1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin1 D1B D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip2 D2B D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin2 D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip3 D3B D3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin3 D3B D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip4 D4B D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin4 D4B D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip5 D5B D5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin5 D5B D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xipc CALB CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinc CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
