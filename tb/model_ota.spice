Error model: input noise and supply shift of the OTA
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/ota.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/handover.spice

.param vdd=1.2
.csparam vdd_c={vdd}
* Supply shift and noise are taken at the corner's temperature, which the model bench sets.
.param supply_temp=27
.csparam supply_temp_c={supply_temp}

* OTA AT THE LOOP OPERATING POINT
* The circuit of the OTA bench: run state at the middle code, mirror load, and a DC servo that the AC analysis
* sees open.
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vcas CASS 0 {vdd-0.55}
rcas CASS VCASP 10k
vcal CALS 0 0
rcal CALS CAL 1k
vcalb CALBS 0 {vdd}
rcalb CALBS CALB 1k
vrst RSTS 0 0
rrst RSTS RST 1k
vlow LOWS 0 0
rlow LOWS LOW 1k
vhigh HIGHS 0 {vdd}
rhigh HIGHS HIGH 1k

* BIAS MIRROR
* A PTAT voltage over the bias block's rhigh resistor stands in for the beta multiplier, so the bias current follows
* the resistor corner and temperature as it does on the chip.
bptat NP 0 v=47.4m*(temper+273.15)/300.15
vptat NP NPR 0
xrptat NPR 0 0 rhigh w=1u l=64u b=0
bref 0 NREF i=i(vptat)
but UT 0 v=8.617e-5*(temper+273.15)
rref NREF 0 100meg
xnr1 NRC NRC 0 0 sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc1 NREF NREF NRC 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr2 NIC NRC 0 0 sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc2 IBIAS NREF NIC 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr3 NDC NRC 0 0 sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc3 IREF NREF NDC 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbp VBP 0 {vdd-0.45}

* INPUT NODE
* Unit DTMOS diode at 2 uA PTAT, so the common mode follows the corner.
bcore 0 NA i=2u*(temper+273.15)/300.15
xdt 0 0 NA 0 sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=23.64u pd=3.04u

* DEVICE UNDER TEST
* Run state at the middle code, VOUT driving the three mirror gates through the handover switch.
xota VDD 0 NA NB VOTA CAL CALB RST IBIAS TP TN ota
xdac VDD 0 IREF LOW LOW LOW LOW LOW HIGH CAL HIGH TP TN trim_dac
xho VDD 0 VBP VOTA VG CAL CALB handover
xcw1 VG 0 cparasitic c=20f $ 200 um of VG routing

* MIRROR LOAD
xma MA VG VDDL VDDL sg13_lv_pmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmb MB VG VDDL VDDL sg13_lv_pmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo MO VG VDDL VDDL sg13_lv_pmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xca LA VCASP MA VDDL sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcb LB VCASP MB VDDL sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xco LO VCASP MO VDDL sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
vsense LA LAS 0
vleg LAS 0 0.45
vlb LB 0 0.5
vlo LO 0 0.5

* OPERATING-POINT FEEDBACK
* The leg-current error, at 10 kOhm, drives the differential input through a low-pass with a time constant of years,
* so the DC loop holds the mirror at the PTAT core current and the AC analysis sees the OTA open.
bsv SVX 0 v=1e4*(i(vsense) - 2u*(temper+273.15)/300.15)
rsv SVX SV 1e9
csv SV 0 1e6
esv NBS NA SV 0 1
vac NB NBS dc 0 ac 1


.control
set supply_temp = "$&supply_temp_c"
option temp=$supply_temp

* SUPPLY SHIFT OF THE OFFSET
set side = low
foreach supply 1.08 1.32
  alter vdd dc = $supply
  alter vddl dc = $supply
  let vcas_v = $supply - 0.55
  alter vcas dc = $&vcas_v
  alter vhigh dc = $supply
  alter vcalb dc = $supply
  op
  let offset_uv = 1e6*(v(NB) - v(NA))
  echo "ota_offset_uv_$side = $&offset_uv"
  echo "ota_vdd_$side = $supply"
  set side = high
end

* INPUT NOISE
* At the corner's supply, over the comparator's band. The noise analysis leaves its integrated plot current.
let vnom = vdd_c
alter vdd dc = $&vnom
alter vddl dc = $&vnom
let vcas_v = vnom - 0.55
alter vcas dc = $&vcas_v
alter vhigh dc = $&vnom
alter vcalb dc = $&vnom
noise v(VOTA) vac dec 10 10 1e6
let ota_noise_uv = 1e6*inoise_total
echo "ota_noise_uv = $&ota_noise_uv"
.endc
.end
