Error model: OTA offset under mismatch at the middle code
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/ota.spice
.include $ROOT/spice/trim_dac.spice

.param vdd=1.2

* SUPPLY AND CONTROLS
* Calibration state of the DAC at code 32, OTA input select in run, as in the DAC bench.
vdd VDD 0 {vdd}
vcal CALS 0 {vdd}
rcal CALS CAL 1k
rrun RUN 0 1k
vrunb RUNBS 0 {vdd}
rrunb RUNBS RUNB 1k
rrst RST 0 1k
rd0 D0 0 1k
rd1 D1 0 1k
rd2 D2 0 1k
rd3 D3 0 1k
rd4 D4 0 1k
vd5 D5S 0 {vdd}
rd5 D5S D5 1k

* BIAS MIRROR
* A PTAT voltage over the bias block's rhigh resistor stands in for the beta multiplier, so the bias current follows
* the resistor corner and temperature as it does on the chip.
bptat NP 0 v=47.4m*(temper+273.15)/300.15
vptat NP NPR 0
xrptat NPR 0 0 rhigh w=1u l=64u b=0
bref 0 NREF i=i(vptat)
rref NREF 0 100meg
xnr1 NRC NRC 0 0 sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc1 NREF NREF NRC 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr2 NIC NRC 0 0 sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc2 IBIAS NREF NIC 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr3 NDC NRC 0 0 sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc3 IREF NREF NDC 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT NODE
* Unit DTMOS diode at 2 uA PTAT, so the common mode follows the corner.
bcore 0 NA i=2u*(temper+273.15)/300.15
xdt 0 0 NA 0 sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=23.64u pd=3.04u

* DEVICE UNDER TEST
* The DAC sees CAL high, while the OTA input select is held in run so that the servo reaches NB.
xota VDD 0 NA NB VOUT RUN RUNB RST IBIAS TP TN ota
xdac VDD 0 IREF D0 D1 D2 D3 D4 D5 CAL RUNB TP TN trim_dac
xcl VOUT 0 cparasitic c=10f

* UNITY-GAIN FEEDBACK
* NB follows NA - (VOUT - VDD/2), so VOUT settles within a few mV of the latch threshold and
* the error left in NA - NB is that difference over the open-loop gain, well under 0.1 uV.
bmid MID 0 v={vdd}/2

* OPERATING POINT
* Starting levels for the OTA's inner nodes. Without them the first point at slow and 27 C did not converge.
.nodeset v(xota.N1)={vdd-0.45} v(xota.ND)={vdd-0.45} v(xota.G2)={vdd-0.45} v(xota.TAIL)=0.6 v(TP)=0.12 v(TN)=0.12
.nodeset v(xota.VCASN)=0.35 v(xota.VX)=0.12 v(xota.VBO)=0.33 v(xota.VBF)=0.33 v(xota.VCO)=0.65 v(VOUT)={vdd/2} v(xota.VO2)={vdd/2}
efb NBS NA MID VOUT 1
rnb NBS NB 10k

.control
* SEEDS
* Each pass draws the mismatch again from a fixed seed and re-reads the deck with mc_source.
set seed = 1
let last = 12
set last = "$&last"
while $seed le $last
  setseed $seed
  mc_source
  option temp=27 reltol=1e-6 noopiter itl1=400
  op
  let offset = v(NA) - v(NB)
  echo "ota_offset_$seed = $&offset"
  destroy all
  let next_seed = $seed + 1
  set seed = "$&next_seed"
end
.endc
.end
