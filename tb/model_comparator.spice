Error model: decision threshold of the comparator path at the first trial
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/ota.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/handover.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/latch.spice
.include $ROOT/spice/latch_coupling.spice

.param vdd=1.2
.csparam vdd_c={vdd}
.param comparator_temp=27
.csparam comparator_temp_c={comparator_temp}

* CALIBRATION STATE AT CODE 32
* The comparator bench's sequence without the core and the bias block: the previous trial's reset and strobe, then
* OTA_RST from 4 to 4.5 us, STROBE from 5.5 to 6 us and Q read at 6.2 us. The logic levels pass through kit buffers
* as on the chip. The code stays at 32, the first trial of every search.
vdd VDD 0 {vdd}
vcal cal_l 0 {vdd}
vcalb caln_l 0 0
vdiv div_l 0 {vdd}
vrdy RDY 0 {vdd}
vrst rst_l 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 4u 0 4.0005u {vdd} 4.5u {vdd} 4.5005u 0)
vstrobe strobe_l 0 pwl(0 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5.5u 0 5.5005u {vdd} 6u {vdd} 6.0005u 0)
vd5 t5_l 0 {vdd}
vd4 t4_l 0 0
vd3 t3_l 0 0
vd2 t2_l 0 0
vd1 t1_l 0 0
vd0 t0_l 0 0
xbuf_cal CAL cal_l VDD 0 sg13g2_buf_1
xbuf_calb CALB caln_l VDD 0 sg13g2_buf_1
xbuf_rst RST rst_l VDD 0 sg13g2_buf_1
xbuf_strobe STROBE strobe_l VDD 0 sg13g2_buf_1
xbuf_div DIV_EN div_l VDD 0 sg13g2_buf_1
xbuf_d5 D5 t5_l VDD 0 sg13g2_buf_1
xbuf_d4 D4 t4_l VDD 0 sg13g2_buf_1
xbuf_d3 D3 t3_l VDD 0 sg13g2_buf_1
xbuf_d2 D2 t2_l VDD 0 sg13g2_buf_1
xbuf_d1 D1 t1_l VDD 0 sg13g2_buf_1
xbuf_d0 D0 t0_l VDD 0 sg13g2_buf_1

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

* COMPARATOR PATH
* NB follows NA, which the OTA's input select leaves open during CAL. VG is held on VBP by the handover.
enb NB 0 NA 0 1
vbp VBP 0 {vdd-0.45}
xota VDD 0 NA NB VOTA CAL CALB RST IBIAS TP TN ota
xdac VDD 0 IREF D0 D1 D2 D3 D4 D5 CAL RDY TP TN trim_dac
xho VDD 0 VBP VOTA VG CAL CALB handover
xcg VG 0 cparasitic c=3p
xdivider VDD 0 DIV_EN VMID divider
xcoupling VDD 0 VOTA VMID RST LI latch_coupling
xlatch VDD 0 LI VMID STROBE CMP latch

.control
* BISECTION
* The threshold shift of the NA input device at which the decision turns, from +-60 uV in six halvings.
set comparator_temp = "$&comparator_temp_c"
option temp=$comparator_temp
save v(CMP)
let half = vdd_c / 2
set half = "$&half"
set low = -60e-6
set high = 60e-6
alter @n.xota.xpa.nsg13_lv_pmos[delvto] = $low
tran 20n 6.4u
meas tran q find v(CMP) at=6.2u
let side = q gt $half
set low_clears = "$&side"
echo "clears_at_low = $low_clears"
alter @n.xota.xpa.nsg13_lv_pmos[delvto] = $high
tran 20n 6.4u
meas tran q find v(CMP) at=6.2u
let side = q gt $half
set high_clears = "$&side"
echo "clears_at_high = $high_clears"
set step = 0
while $step lt 6
  let middle_v = ($low + $high) / 2
  set middle = "$&middle_v"
  alter @n.xota.xpa.nsg13_lv_pmos[delvto] = $middle
  tran 20n 6.4u
  meas tran q find v(CMP) at=6.2u
  let side = q gt $half
  if side eq $low_clears
    set low = $middle
  else
    set high = $middle
  end
  let next_v = $step + 1
  set step = "$&next_v"
end
let turn_v = ($low + $high) / 2
echo "decision_shift_v = $&turn_v"
.endc
.end
