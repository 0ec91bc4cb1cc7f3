weaktherm comparator decision after a trim code step
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/spice/weaktherm.spice

* CALIBRATION STATE
* The code steps from 30 or 34, 2 LSB on the far side, to mid-scale at 4 us, with RST high for the first 0.5 us. An
* earlier reset from 0 to 1 us stands in for the previous trial, which leaves the comparator sink's gate charged.
* The previous decision's STROBE falls at 4 us, and the next is high from 5.5 to 6 us with Q read at 6.2 us, as the
* logic does, with 0.5 ns edges like its bridges. The overdrive is a threshold shift of the OTA's NA input device on
* top of the shift that balances the comparator at mid-scale.
vsupply VDD 0 {vdd}
ven EN 0 {vdd}
xanalog VDD 0 EN OUT VG VOTA VOTA CAL CALB RST STROBE DIV_EN D0 D1 D2 D3 D4 D5 RDY CMP weaktherm_analog
xload_cmp CMP_LOAD CMP VDD 0 sg13g2_inv_1
vcal cal_l 0 {vdd}
vcalb caln_l 0 0
vdiv div_l 0 {vdd}
vrst rst_l 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 4u 0 4.0005u {vdd} 4.5u {vdd} 4.5005u 0)
vstrobe strobe_l 0 pwl(0 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5.5u 0 5.5005u {vdd} 6u {vdd} 6.0005u 0)
vd5 t5_l 0 pwl(0 {vdd} 4u {vdd} 4.0005u {vdd})
vd4 t4_l 0 pwl(0 0 4u 0 4.0005u 0)
vd3 t3_l 0 pwl(0 0 4u 0 4.0005u 0)
vd2 t2_l 0 pwl(0 0 4u 0 4.0005u 0)
vd1 t1_l 0 pwl(0 0 4u 0 4.0005u 0)
vd0 t0_l 0 0
xbuf_cal CAL cal_l VDD 0 sg13g2_buf_1
xbuf_calb CALB caln_l VDD 0 sg13g2_buf_1
xbuf_div DIV_EN div_l VDD 0 sg13g2_buf_1
xbuf_rst RST rst_l VDD 0 sg13g2_buf_1
xbuf_strobe STROBE strobe_l VDD 0 sg13g2_buf_1
xbuf_d5 D5 t5_l VDD 0 sg13g2_buf_1
xbuf_d4 D4 t4_l VDD 0 sg13g2_buf_1
xbuf_d3 D3 t3_l VDD 0 sg13g2_buf_1
xbuf_d2 D2 t2_l VDD 0 sg13g2_buf_1
xbuf_d1 D1 t1_l VDD 0 sg13g2_buf_1
xbuf_d0 D0 t0_l VDD 0 sg13g2_buf_1
.csparam vdd_c={vdd}

* OPERATING POINT
* The beta multiplier has a zero-current state, so the search starts from levels read off a power-up at the slow
* corner, without the plain Newton step that falls into that state.
.nodeset v(VG)={vdd-0.5} v(xanalog.NA)=0.3 v(xanalog.NB)=0.3 v(xanalog.N8)=0.25
.nodeset v(xanalog.VBP)={vdd-0.5} v(xanalog.VCASP)={vdd-0.6} v(xanalog.xbias.VN)=0.24
.nodeset v(xanalog.xbias.VNC)=0.58 v(xanalog.xbias.pa)={vdd-0.14} v(xanalog.xbias.sr)=0.04
.nodeset v(xanalog.xota.N1)={vdd-0.45} v(xanalog.xota.ND)={vdd-0.45} v(xanalog.xota.G2)={vdd-0.45} v(xanalog.xota.TC)={vdd-0.2}
.nodeset v(xanalog.xota.PCAS)={vdd-0.6} v(xanalog.xota.TAIL)=0.6 v(xanalog.TP)=0.12 v(xanalog.TN)=0.12 v(xanalog.xota.VCASN)=0.33
.nodeset v(xanalog.xota.VX)=0.12 v(xanalog.xota.VBO)=0.32 v(xanalog.xota.VBF)=0.32 v(xanalog.xota.VCO)=0.65 v(xanalog.xota.VBN)=0.17
.option noopiter


.control
* Loop counters and results kept across analyses are shell variables: ngspice loses a const-plot vector named in a
* while condition once an analysis has run inside the loop.
save v(VOTA) v(xanalog.VMID) v(CMP) v(xanalog.xota.N1) v(xanalog.xota.ND)
set vsup = "$&vdd_c"
let vhalf = vdd_c / 2
set half = "$&vhalf"

* BALANCE POINT
* Bisection on the threshold shift of one input device, with the trim at its middle code and OTA_RST held high. The
* reset ties N1 to ND and balances the output stage by its own feedback, so the first stage is balanced where the
* current through the reset switch, and with it N1 - ND, changes sign. A released OTA has no DC balance, because its
* comparator sink holds its gate on a capacitor.
alter @vrst[pwl] = [ 0 $vsup 1 $vsup ]
set low = -0.01
set high = 0.01
alter @n.xanalog.xota.xpa.nsg13_lv_pmos[delvto] = -0.01
op
let side = v(xanalog.xota.N1) - v(xanalog.xota.ND)
set low_side = "$&side"
alter @n.xanalog.xota.xpa.nsg13_lv_pmos[delvto] = 0.01
op
let other_v = ((v(xanalog.xota.N1) - v(xanalog.xota.ND)) * $low_side) gt 0
if other_v
  echo the first stage has the same side at both ends of the shift range, so the balance is not bracketed
  quit 1
end
set step = 0
while $step < 16
  let mid_v = ($low + $high) / 2
  set middle = "$&mid_v"
  alter @n.xanalog.xota.xpa.nsg13_lv_pmos[delvto] = $middle
  op
  let same_v = ((v(xanalog.xota.N1) - v(xanalog.xota.ND)) * $low_side) gt 0
  if same_v
    set low = $middle
  else
    set high = $middle
  end
  let next_v = $step + 1
  set step = "$&next_v"
end
let balance_v = ($low + $high) / 2
set balance = "$&balance_v"
* N1 above ND means the first stage pushes N1 up, which turns the output stage down.
let rising_v = ($low_side gt 0) - ($low_side lt 0)
set rising = "$&rising_v"
echo balance shift $balance V, output rises with a shift of sign $rising
alter @vrst[pwl] = [ 0 $vsup 1u $vsup 1.0005u 0 4u 0 4.0005u $vsup 4.5u $vsup 4.5005u 0 ]

* OVERDRIVE AFTER A CODE STEP
* Each overdrive is tried in both signs, stepping from two codes on the far side, and the smallest one that is
* decided correctly in both, with every larger one also right, is kept. The trials stop at the first wrong decision.
set overdrives = ( 100e-6 50e-6 20e-6 10e-6 )
set smallest = 1
set failed = 0
foreach overdrive $overdrives
  if $failed = 1
    break
  end
  foreach sign 1 -1
    let shift_v = $balance + $rising * $sign * $overdrive
    set shift = "$&shift_v"
    alter @n.xanalog.xota.xpa.nsg13_lv_pmos[delvto] = $shift
    if $sign > 0
      alter @vd5[pwl] = [ 0 0 4u 0 4.0005u $vsup ]
      alter @vd4[pwl] = [ 0 $vsup 4u $vsup 4.0005u 0 ]
      alter @vd3[pwl] = [ 0 $vsup 4u $vsup 4.0005u 0 ]
      alter @vd2[pwl] = [ 0 $vsup 4u $vsup 4.0005u 0 ]
    else
      alter @vd5[pwl] = [ 0 $vsup 4u $vsup 4.0005u $vsup ]
      alter @vd4[pwl] = [ 0 0 4u 0 4.0005u 0 ]
      alter @vd3[pwl] = [ 0 0 4u 0 4.0005u 0 ]
      alter @vd2[pwl] = [ 0 0 4u 0 4.0005u 0 ]
    end
    alter @vd1[pwl] = [ 0 $vsup 4u $vsup 4.0005u 0 ]
    tran 20n 6.4u
    meas tran q find v(CMP) at=6.2u
    let right_v = (q gt $half) eq ($sign gt 0)
    if right_v = 0
      set failed = 1
    end
  end
  if $failed = 0
    set smallest = $overdrive
  end
end
let comparator_min_overdrive_uv = $smallest * 1e6
let balance_shift_mv = $balance * 1e3
print balance_shift_mv comparator_min_overdrive_uv
.endc
.end
