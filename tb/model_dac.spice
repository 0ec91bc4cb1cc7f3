Error model: trim step and systematic offset of the calibration state

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/ota.spice
.include $ROOT/spice/trim_dac.spice

.param vdd=1.2

* SUPPLY AND CONTROLS
vdd VDD 0 {vdd}
vcal CALS 0 {vdd}
rcal CALS CAL 1k
vrun RUNS 0 0
rrun RUNS RUN 1k
vrunb RUNBS 0 {vdd}
rrunb RUNBS RUNB 1k
vrst RSTS 0 0
rrst RSTS RST 1k
vd0 D0S 0 0
vd1 D1S 0 0
vd2 D2S 0 0
vd3 D3S 0 0
vd4 D4S 0 0
vd5 D5S 0 0
rd0 D0S D0 1k
rd1 D1S D1 1k
rd2 D2S D2 1k
rd3 D3S D3 1k
rd4 D4S D4 1k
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
* In run SG and AZ sit at VSS, NZ and NC at N1 and NS near 0.15 V. The DAC bench needs these levels since xn2s is
* 1 um wide, and this deck, which solves the same run state, takes the same levels.
.nodeset v(xota.N1)={vdd-0.45} v(xota.ND)={vdd-0.45} v(xota.G2)={vdd-0.45} v(xota.TAIL)=0.6 v(TP)=0.12 v(TN)=0.12
.nodeset v(xota.VCASN)=0.35 v(xota.VX)=0.12 v(xota.VBO)=0.33 v(xota.VBF)=0.33 v(xota.VCO)=0.65 v(VOUT)={vdd/2} v(xota.VO2)={vdd/2}
.nodeset v(xota.SG)=0 v(xota.AZ)=0 v(xota.NZ)={vdd-0.45} v(xota.NC)={vdd-0.45} v(xota.NS)=0.15
efb NBS NA MID VOUT 1
rnb NBS NB 10k

.control
set noaskquit

* SOLVER SETTINGS
* As in the DAC bench: every code is solved at reltol 1e-6 by gmin stepping with enough iterations a step.
option reltol=1e-6 noopiter itl1=400
op
set vsup = $&vdd
destroy

* CODES 0, 31, 32 AND 63
* The end codes give the mean step over the range, and the two middle codes the offset at mid-scale.
foreach tc -20 27 105
  option temp=$tc
  foreach code 0 31 32 63
    let bits = $code
    let k = 0
    while k lt 6
      let b = bits - 2*floor(bits/2)
      let bits = floor(bits/2)
      let bv = b*$vsup
      if k = 0
        alter vd0 dc = $&bv
      end
      if k = 1
        alter vd1 dc = $&bv
      end
      if k = 2
        alter vd2 dc = $&bv
      end
      if k = 3
        alter vd3 dc = $&bv
      end
      if k = 4
        alter vd4 dc = $&bv
      end
      if k = 5
        alter vd5 dc = $&bv
      end
      let k = k + 1
    end
    op
    let offset = v(NA) - v(NB)
    echo "offset_{$tc}_$code = $&offset"
    destroy
  end
end

* INPUT DEVICE SHIFT
* Code 32 at each temperature again with 100 uV on the threshold of the NA input device, which converts the
* comparator's decision threshold, found as such a shift, to this bench's offset.
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $vsup
alter @n.xota.xpa.nsg13_lv_pmos[delvto] = 100e-6
foreach tc -20 27 105
  option temp=$tc
  op
  let offset = v(NA) - v(NB)
  echo "offset_{$tc}_32_shifted = $&offset"
  destroy
end
.endc
.end
