Error model: nominal core curve and supply gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/core.spice
.include $ROOT/spice/resistors.spice

.param vdd=1.2
.csparam vdd_c={vdd}
* The supply gain is taken at the corner's temperature, which the model bench sets.
.param supply_temp=27
.csparam supply_temp_c={supply_temp}

* The offsets are microvolts on node voltages of 0.2 to 0.5 V, so the voltage tolerances are much tighter than the
* defaults, as in the core mismatch bench.
.option reltol=1e-5 vntol=1e-9 abstol=1e-12

* SUPPLIES
* VG is a plain source that the control block steps until NA = NB, as the OTA does in the sensor.
vsup vdd 0 {vdd}
vcas vcasp 0 {vdd-0.55}
vgate vg 0 {vdd-0.43}
xcore vdd 0 vg vcasp na nb n8 outc core
vleg nb nbr 0
vout_leg outc out 0
xres nbr n8 out 0 resistors

.control
op
set supply_temp = "$&supply_temp_c"
let vsupply_v = v(vdd)
set vsupply = "$&vsupply_v"
let vstart = v(vdd) - 0.43
set vgb = "$&vstart"

* CLOSED LOOP OVER TEMPERATURE
* Secant steps on VG from the last temperature's solution, stopped below 0.1 uV of NA - NB, at the solver's
* resolution, or after 12 steps. A shell variable keeps only six digits, 10 uV of VG, which leaves several
* microvolts of NA - NB at fast, so VG is carried as microvolts from a fixed base and altered from a vector.
foreach tc -20 0 27 60 85 105
  option temp=$tc
  set vbase = $vgb
  set ra = -2000
  set rb = 0
  let vg_now = $vbase + $ra*1e-6
  alter vgate dc = vg_now
  op
  let f = v(na)-v(nb)
  set fa = "$&f"
  let vg_now = $vbase + $rb*1e-6
  alter vgate dc = vg_now
  op
  let f = v(na)-v(nb)
  set fb = "$&f"
  set steps = 0
  while $steps lt 12
    let df = $fb - $fa
    let done_v = (abs($fb) lt 1e-7) or (abs(df) lt 1e-12)
    if done_v
      break
    end
    let rn = $rb - $fb*($rb - $ra)/df
    set ra = $rb
    set fa = $fb
    set rb = "$&rn"
    let vg_now = $vbase + $rb*1e-6
    alter vgate dc = vg_now
    op
    let f = v(na)-v(nb)
    set fb = "$&f"
    let next_v = $steps + 1
    set steps = "$&next_v"
  end
  let vg_now = $vbase + $rb*1e-6
  set vgb = "$&vg_now"
  let residual = abs(v(na)-v(nb))
  let vout = v(out)
  let dv = v(na)-v(n8)
  let ileg = i(vleg)
  let iout = i(vout_leg)
  let vna = v(na)
  echo "loop_residual_$tc = $&residual"
  echo "vout_$tc = $&vout"
  echo "dv_$tc = $&dv"
  echo "vg_base_$tc = $vbase"
  echo "vg_offset_uv_$tc = $rb"
  echo "ileg_$tc = $&ileg"
  echo "iout_$tc = $&iout"
  echo "vna_$tc = $&vna"
  if $tc eq $supply_temp
    set vg_supply = $vgb
  end
end

* SUPPLY GAIN
* The loop is closed again at the corner's temperature with VDD at both ends of its range.
option temp=$supply_temp
set side = low
foreach supply 1.08 1.32
  set vgb = $vg_supply
  alter vsup dc = $supply
  let vcas_v = $supply - 0.55
  alter vcas dc = $&vcas_v
  let vnext = $vgb + $supply - $vsupply
  set vgb = "$&vnext"
  set vbase = $vgb
  set ra = -2000
  set rb = 0
  let vg_now = $vbase + $ra*1e-6
  alter vgate dc = vg_now
  op
  let f = v(na)-v(nb)
  set fa = "$&f"
  let vg_now = $vbase + $rb*1e-6
  alter vgate dc = vg_now
  op
  let f = v(na)-v(nb)
  set fb = "$&f"
  set steps = 0
  while $steps lt 12
    let df = $fb - $fa
    let done_v = (abs($fb) lt 1e-7) or (abs(df) lt 1e-12)
    if done_v
      break
    end
    let rn = $rb - $fb*($rb - $ra)/df
    set ra = $rb
    set fa = $fb
    set rb = "$&rn"
    let vg_now = $vbase + $rb*1e-6
    alter vgate dc = vg_now
    op
    let f = v(na)-v(nb)
    set fb = "$&f"
    let next_v = $steps + 1
    set steps = "$&next_v"
  end
  let vg_now = $vbase + $rb*1e-6
  set vgb = "$&vg_now"
  let residual = abs(v(na)-v(nb))
  let vout = v(out)
  echo "supply_residual_$side = $&residual"
  echo "vout_vdd_$side = $&vout"
  echo "vdd_$side = $supply"
  set side = high
end
.endc
.end
