weaktherm sensor loop start-up from zero current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/sensor_loop.spice

* SUPPLY AND ENABLE
* The bias starts from the ramp, because its own DC solution at the slow corner is the starved one.
vsupply VDD 0 pwl(0 0 1u {vdd})
ven EN 0 pwl(0 0 1u {vdd})
xloop VDD 0 EN OUT VG VOTA VOTA sensor_loop

* ZERO-CURRENT STATE
* The mirror gates are held at VDD until t_release, while the bias settles, and are then let go.
.param t_release=10u
.csparam t_release_s={t_release}
shold VG VDD hold 0 hold_switch
vhold hold 0 pwl(0 1 {t_release} 1 {t_release+10n} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
save v(OUT) @n.xloop.xanalog.xstart.xis.nsg13_lv_pmos[ids]
* The final value is the mean over the last 2 us. A start-up that has not entered the 1 % band 2 us before that
* window stops the bench, because its final value would then be taken while OUT still moves.
tran 10n 80u
let t_from = t_release_s
meas tran vout_held find v(OUT) at=$&t_from
meas tran vout_final avg v(OUT) from=78u to=80u
if vout_final lt 0.25
  echo the loop stayed in its zero-current state
  quit 1
end
let error_band = abs(v(OUT) - vout_final) - 0.01 * vout_final
meas tran t_settle when error_band=0 cross=last
if t_settle gt 76u
  echo the output had not settled 2 us before the window that gives its final value
  quit 1
end
let t_settle_us = (t_settle - t_release_s) * 1e6
meas tran kick_off_a avg @n.xloop.xanalog.xstart.xis.nsg13_lv_pmos[ids] from=78u to=80u
let kick_off_na = kick_off_a * 1e9
print vout_held vout_final t_settle_us kick_off_na
.endc
.end
