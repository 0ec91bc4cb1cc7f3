* RUN-STATE POINT FROM A POWER-UP
* The closed loop, the beta multiplier and ready each have a zero-current or latched state, so Newton, gmin and
* source stepping find no run-state point. The point is taken from a power-up instead, and each later analysis (op,
* ac) repeats that power-up through optran, whose transient starts at zero with the sources at their values. An
* ordinary transient of a power-up runs first, and the point is refused unless its last 10 us are settled and
* regulated and the op agrees with its end, because a loop that oscillates ends a transient anywhere.
* The ordinary transient ramps VDD and EN in 100 ns from a solved zero state, because a step with uic stops at the
* initial time point. optran evaluates the sources' waveforms at time zero, so both are then made flat at VDD.
.control
save v(OUT) v(VDD) v(xloop.RDY) v(xloop.xanalog.NA) v(xloop.xanalog.NB) @n.xloop.xanalog.xstart.xis.nsg13_lv_pmos[ids]
set supply_level = "$&vdd_c"

* POWER-UP
tran 20n 60u
let input_v = v(xloop.xanalog.NB) - v(xloop.xanalog.NA)
let out_low = -1
let out_high = 1
let input_low = -1
let input_high = 1
let kick_a = 1
let rdy_end = 0
let vdd_end = 10
let out_end = 0
let na_end = 0
let nb_end = 0
meas tran out_low min v(OUT) from=50u to=60u
meas tran out_high max v(OUT) from=50u to=60u
meas tran input_low min input_v from=50u to=60u
meas tran input_high max input_v from=50u to=60u
meas tran kick_a avg @n.xloop.xanalog.xstart.xis.nsg13_lv_pmos[ids] from=50u to=60u
meas tran rdy_end find v(xloop.RDY) at=60u
meas tran vdd_end find v(VDD) at=60u
meas tran out_end find v(OUT) at=60u
meas tran na_end find v(xloop.xanalog.NA) at=60u
meas tran nb_end find v(xloop.xanalog.NB) at=60u
set out_end = "$&out_end"
set na_end = "$&na_end"
set nb_end = "$&nb_end"
let out_ripple_uv = (out_high - out_low) * 1e6
let input_low_uv = input_low * 1e6
let input_high_uv = input_high * 1e6
let kick_off_na = kick_a * 1e9
print out_end out_ripple_uv input_low_uv input_high_uv kick_off_na rdy_end

* SETTLED RUN STATE
* Each condition is written as the one that holds, so that an expression that cannot be evaluated also refuses the
* point. The start-up switch's leakage row allows 0.7 nA, and CAL is tied low by the harness.
if out_end gt 0.25
else
  echo the loop stayed in its zero-current state, so no run-state point is taken
  quit 1
end
if out_ripple_uv lt 100
else
  echo OUT moves by more than 0.1 mV over the last 10 us of the power-up, so no run-state point is taken
  quit 1
end
if (input_low_uv gt -200) and (input_high_uv lt 200)
else
  echo NB - NA leaves 0.2 mV over the last 10 us of the power-up, so the loop is not in regulation
  quit 1
end
if kick_off_na lt 0.7
else
  echo the start-up kick is still on at the end of the power-up
  quit 1
end
if rdy_end gt 0.9 * vdd_end
else
  echo RDY is not high at the end of the power-up
  quit 1
end

* OPERATING POINT
alter @vsupply[pwl] = [ 0 $supply_level 1 $supply_level ]
alter @ven[pwl] = [ 0 $supply_level 1 $supply_level ]
optran 0 0 0 20n 60u 0
op
let out_op_error_uv = (v(OUT) - $out_end) * 1e6
let na_op_error_uv = (v(xloop.xanalog.NA) - $na_end) * 1e6
let nb_op_error_uv = (v(xloop.xanalog.NB) - $nb_end) * 1e6
print out_op_error_uv na_op_error_uv nb_op_error_uv
if (abs(out_op_error_uv) lt 200) and (abs(na_op_error_uv) lt 200) and (abs(nb_op_error_uv) lt 200)
else
  echo the operating point does not agree with the end of the power-up
  quit 1
end
.endc
