Core offsets under mismatch, DTMOS pair and cascoded mirror
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/core.spice
.include $ROOT/spice/resistors.spice

.param vdd=1.2

* The offsets are microvolts on node voltages of 0.2 to 0.5 V, so the voltage tolerances are much tighter than the
* defaults. A current tolerance below 1 pA stops the operating point from converging with the mirror off.
.option reltol=1e-5 vntol=1e-9 abstol=1e-12

* SUPPLIES
* VG is a plain source. The control block steps it until NA = NB, which is what the OTA does in the sensor, so only
* the core and its resistors set OUT. For the pair alone VG goes to VDD and the feeds drive NA and NB.
vsup vdd 0 {vdd}
vcas vcasp 0 {vdd-0.55}
vgate vg 0 {vdd-0.43}
xcore vdd 0 vg vcasp na nb n8 out core
vleg nb nbr 0
xres nbr n8 out 0 resistors
ifa vdd na dc 0
ifb vdd nb dc 0

.control
foreach tc 27 105
  option temp=$tc

  * closed loop by secant steps on VG, from two points 0.40 and 0.45 V below VDD
  op
  let vsupply = v(vdd)
  set vsupply = "$&vsupply"
  let vg0 = v(vdd) - 0.40
  set vga = "$&vg0"
  let vg0 = v(vdd) - 0.45
  set vgb = "$&vg0"
  alter vgate dc = $vga
  op
  let f = v(na)-v(nb)
  set fa = "$&f"
  alter vgate dc = $vgb
  op
  let f = v(na)-v(nb)
  set fb = "$&f"
  repeat 12
    let df = $fb - $fa
    if abs(df) gt 1e-12
      let vgn = $vgb - $fb*($vgb - $vga)/df
      set vga = $vgb
      set fa = $fb
      set vgb = "$&vgn"
      alter vgate dc = $vgb
      op
      let f = v(na)-v(nb)
      set fb = "$&f"
    end
  end
  let vout = v(out)
  set out_$tc = "$&vout"
  let ileg = i(vleg)
  set ileg = "$&ileg"
  let dv = v(na)-v(n8)
  set dvloop_$tc = "$&dv"
  let residual = abs(v(na)-v(nb))
  set residual_$tc = "$&residual"

  * the pair alone at the loop's leg current
  alter vgate dc = $vsupply
  alter ifa dc = $ileg
  alter ifb dc = $ileg
  op
  let dv = v(na)-v(n8)
  set dv_$tc = "$&dv"
  alter ifa dc = 0
  alter ifb dc = 0
end

* ONE-POINT ERROR AND OFFSETS
* A constant offset v in the pair difference gives an error of -78 v/(dv27 + v) at 105 C after correction at 27 C.
let core_error_c = 300.15*$out_105/$out_27 - 378.15
let pair_error_c = 300.15*$dv_105/$dv_27 - 378.15
let core_offset_uv = -1e6*core_error_c*$dvloop_27/(78 + core_error_c)
let pair_offset_uv = -1e6*pair_error_c*$dv_27/(78 + pair_error_c)
let mirror_offset_uv = core_offset_uv - pair_offset_uv
let loop_residual_uv = 1e6*max($residual_27, $residual_105)
* A secant search that has not closed the loop would pass its NA - NB into the mirror term, so the run stops above
* 5 uV, 1.4 % of the mirror row's 350 uV. The 20 samples at tt close it to 0.09 to 0.39 uV.
if loop_residual_uv gt 5
  echo the secant search left NA and NB apart, so no offsets are given
  quit 1
end
print core_error_c pair_error_c core_offset_uv pair_offset_uv mirror_offset_uv loop_residual_uv
.endc
.end
