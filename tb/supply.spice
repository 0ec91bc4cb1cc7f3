weaktherm output shift across the supply range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/powerup_stimulus.spice
* The trim code found at the corner's supply is kept while VDD steps to 1.32 V and 1.08 V, and the sampler stays open.
.param sweep=1 sweep_at=40u t_track=200u

.control
save v(OUT) v(DONE) v(VDD) v(temperature)
tran 50n 85u
meas tran t_done when v(DONE)=0.6 rise=1
meas tran vout_nominal find v(OUT) at=39.9u
meas tran vout_high find v(OUT) at=54.9u
meas tran vdd_high find v(VDD) at=54.9u
meas tran vout_low find v(OUT) at=74.9u
meas tran vdd_low find v(VDD) at=74.9u
meas tran done_low find v(DONE) at=74.9u
meas tran temp_c find v(temperature) at=30u
meas tran done_nominal find v(DONE) at=39.9u
if done_nominal lt vdd_low / 2 or done_low lt vdd_low / 2
  echo DONE is low during the supply sweep
  quit 1
end
if abs(vdd_high - 1.32) gt 0.02 or abs(vdd_low - 1.08) gt 0.02
  echo the supply did not reach 1.32 V and 1.08 V
  quit 1
end
let slope_v_per_c = vout_nominal / (temp_c + 273.15)
let shift_c = abs(vout_high - vout_low) / slope_v_per_c
print t_done vdd_high vdd_low done_low vout_nominal vout_high vout_low shift_c
.endc
.end
