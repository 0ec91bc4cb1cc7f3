.subckt latch VDD VSS INP INN STROBE Q

* INPUT CAPACITORS
* Equal 100 fF on both inputs swamp the unequal source capacitances, so the tail's kick-back stays nearly common mode.
* They return to VDD because INP stays coupled to the OTA output after calibration, where a capacitor to VSS would
* pull the mirror gates away from VDD at 1 MHz.
xcip INP VDD cap_cmim w=8.2u l=8.2u
xcin INN VDD cap_cmim w=8.2u l=8.2u

* TAIL AND INPUT PAIR
* Input pair at 1 um2 a device, sigma(offset) near 5.5 mV, small Cgs for a small kick-back.
xtail tail STROBE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=0.76u
xinp sidep INP tail VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xinn siden INN tail VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u

* REGENERATIVE PAIRS
xnp latchp latchn sidep VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xnn latchn latchp siden VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xpp latchp latchn VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xpn latchn latchp VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u

* PRECHARGE
* The side nodes are reset too, so no charge from the last decision is left under the regenerative pair.
xrlp latchp STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xrln latchn STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xrsp sidep STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xrsn siden STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* OUTPUT BUFFERS
* Both inverters sit in the same state during precharge, so the latch nodes see a load that does not depend on the last decision.
xbpp setp latchp VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=1.8u pd=1.8u
xbpn setp latchp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u
xbnp setn latchn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=1.8u pd=1.8u
xbnn setn latchn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u

* SR LATCH
xsp1 snode setp VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=2.92u pd=2.92u
xsp2 qbar qlatch snode VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=2.92u pd=2.92u
xsn1 qbar setp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u
xsn2 qbar qlatch VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u
xrp1 rnode setn VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=2.92u pd=2.92u
xrp2 qlatch qbar rnode VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=2.92u pd=2.92u
xrn1 qlatch setn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u
xrn2 qlatch qbar VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u

* OUTPUT INVERTERS
xop1 qint qlatch VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=1.8u pd=1.8u
xon1 qint qlatch VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=1.42u pd=1.42u
xop2 Q qint VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.43p ps=3.6u pd=0.76u
xon2 Q qint VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5p ad=0.28p ps=2.84u pd=0.76u

.ends latch
