.subckt core VDD VSS VG VCASP NA NB N8 OUT

* MIRROR AND CASCODES
* Mirror devices run at gm/ID = 14.7 /V (IC about 2.8) at 2 uA, which sets sigma(v_m) near 0.32 mV for 100 um2 each.
* Cascodes at gm/ID = 23.5 /V add little offset and keep VSD of the mirror above its saturation voltage.
* The output leg has 15 of the 16 fingers of legs A and B. The DTMOS difference is about 7 % above (kT/q) ln 8 at
* typical, and the 15:16 ratio brings OUT back to 10 (kT/q) ln 8 with ten segments left equal to the loop one.
xma pa VG VDD VDD sg13_lv_pmos w=20u l=5u ng=16 as=3.83p ad=3.4p ps=8.62u pd=5.44u $ 16 fingers of 1.25 um, 100 um2 for sigma(v_m)
xca NA VCASP pa VDD sg13_lv_pmos w=20u l=1u ng=16 as=3.83p ad=3.4p ps=8.62u pd=5.44u
xmb pb VG VDD VDD sg13_lv_pmos w=20u l=5u ng=16 as=3.83p ad=3.4p ps=8.62u pd=5.44u
xcb NB VCASP pb VDD sg13_lv_pmos w=20u l=1u ng=16 as=3.83p ad=3.4p ps=8.62u pd=5.44u
xmout pout VG VDD VDD sg13_lv_pmos w=18.75u l=5u ng=15 as=3.4p ad=3.4p ps=6.69u pd=5.44u $ 15 fingers of 1.25 um
xcout OUT VCASP pout VDD sg13_lv_pmos w=18.75u l=1u ng=15 as=3.4p ad=3.4p ps=6.69u pd=5.44u

* DTMOS UNIT D1 AND ITS TWIN
* Each twin has gate, source and n-well on its unit's node and its drain on VSS, in an n-well of its own. Its
* off-current cancels the unit's reverse channel current, so the pair follows 2 I0 sinh(V/UT) and the drain term
* falls to exp(-2V/UT). The twin is at minimum length because its off-current then grows from ss to ff faster than
* the unit's, which leaves the slow corner's hot end less overcompensated.
xd1 VSS VSS NA VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u $ IC about 0.15 at 2 uA, 2.5 um fingers, 65 um2
xt1 VSS NA NA NA sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u $ 2 fingers of 4.18 um, balances the hot end of the three corners

* DTMOS ARRAY D8 AND ITS TWINS
xd8a VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8b VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8c VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8d VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8e VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8f VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8g VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xd8h VSS VSS N8 VSS sg13_lv_pmos w=65u l=1u ng=26 as=12.35p ad=13.1p ps=9.88u pd=15.48u
xt8a VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8b VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8c VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8d VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8e VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8f VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8g VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u
xt8h VSS N8 N8 N8 sg13_lv_pmos w=8.36u l=0.13u ng=2 as=1.588p ad=2.842p ps=0.76u pd=9.72u

.ends core
