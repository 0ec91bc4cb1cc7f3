weaktherm temperature error after calibration and one-point correction
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/powerup_stimulus.spice
.csparam vdd_c={vdd}

* Each power-up calibrates afresh at its own temperature, as the firmware's one-point correction assumes.
.control
save v(OUT) v(DONE) v(temperature)
tran 50n 56u
meas tran t_done_hot when v(DONE)=0.6 rise=1
meas tran vout_t find v(OUT) at=54.9u
meas tran temp_c find v(temperature) at=50u
meas tran done_hot_v find v(DONE) at=54.9u
if done_hot_v lt vdd_c / 2
  echo DONE is low at the end of the power-up at the row's temperature
  quit 1
end
set vout_hot = "$&vout_t"
set temp_hot = "$&temp_c"
option temp=27
tran 50n 56u
meas tran t_done_room when v(DONE)=0.6 rise=1
meas tran vout_27 find v(OUT) at=54.9u
meas tran done_room_v find v(DONE) at=54.9u
if done_room_v lt vdd_c / 2
  echo DONE is low at the end of the power-up at 27 C
  quit 1
end
let vout_t_v = $vout_hot
let temp_t_c = $temp_hot
let reading_c = 300.15 * vout_t_v / vout_27 - 273.15
let error_c = reading_c - temp_t_c
print vout_t_v temp_t_c vout_27 reading_c error_c
.endc
.end
