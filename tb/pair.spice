DTMOS pair difference voltage and one-point error
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/core.spice
.include $ROOT/spice/resistors.spice

.param vdd=1.2

* The pair difference is read to a few microvolts, so the voltage tolerances are much tighter than the defaults.
.option reltol=1e-5 vntol=1e-9 abstol=1e-12

* SUPPLIES
* The mirror is held off with VG on VDD, so the bench currents alone reach D1 and D8.
vsup vdd 0 {vdd}
vcas vcasp 0 {vdd-0.55}
xcore vdd 0 vdd vcasp na nb n8 out core
xres nb n8 out 0 resistors
btemp tk 0 v=temper+273.15

* FEEDS
* Two equal feeds into NA and NB. The control block sets them to the current that the loop forces, (V(NA) - V(N8))/R,
* so the leg current follows the loop resistor's corner and temperature coefficient as it does in the sensor.
ifa vdd na dc 2u
ifb vdd nb dc 2u

.control
* corner temperature (pass 1) with a 2 % step on D1 for its slope, then 27 C (pass 0)
set ileg = 2e-6
foreach tc 1 0
  if $tc eq 0
    option temp=27
  end
  alter ifa dc = $ileg
  alter ifb dc = $ileg
  op
  repeat 6
    let inew = $ileg*(v(na)-v(n8))/(v(nb)-v(n8))
    set ileg = "$&inew"
    alter ifa dc = $ileg
    alter ifb dc = $ileg
    op
  end
  let dv = v(na)-v(n8)
  set dv_$tc = "$&dv"
  let v1 = v(na)
  set v1_$tc = "$&v1"
  let tk = v(tk)
  set tk_$tc = "$&tk"
  set ileg_$tc = $ileg
  if $tc eq 1
    let istep = 1.02*$ileg
    set istep = "$&istep"
    alter ifa dc = $istep
    op
    let v1 = v(na)
    set v1step = "$&v1"
  end
end

let ut = 8.617333e-5*$tk_1
let pair_gain_error = $dv_1/(ut*ln(8)) - 1
let pair_error_c = 300.15*$dv_1/$dv_0 - $tk_1
let v1_v = $v1_1
let leg_ua = 1e6*$ileg_1
* slope of V1 against ln I is (kT/q)(1 + IC) for the unit
let ic1 = ($v1step - $v1_1)/(ut*ln(1.02)) - 1
print pair_gain_error pair_error_c v1_v ic1 leg_ua
.endc
.end
