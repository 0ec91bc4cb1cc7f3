weaktherm residual across a planted input offset swept over one trim step
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/powerup_stimulus.spice

* SWEEP
* Each run powers up once for every planted offset from window_from in steps of window_step. The sampler stays
* cleared to the end, so OUT carries only the idle switch while the residual is read.
.param t_track=50u
.param window_from=-90e-6 window_step=10e-6 window_points=6
.csparam from_v={window_from}
.csparam step_v={window_step}
.csparam points_v={window_points}
.csparam vdd_c={vdd}

* The kit's MOS subcircuit fixes delvto of its inner device, so the offset is altered on that device itself. Loop
* counters and results are shell variables, because ngspice loses a const-plot vector once a tran has run.
.control
save v(DONE) v(xdut.xanalog.NA) v(xdut.xanalog.NB) v(xdut.D0) v(xdut.D1) v(xdut.D2) v(xdut.D3) v(xdut.D4) v(xdut.D5)
let half_v = vdd_c / 2
set half = "$&half_v"
set points = "$&points_v"
set point = 0
set high = -1
set low = 1
while $point < $points
  let planted_v = from_v + $point * step_v
  set planted = "$&planted_v"
  alter @n.xdut.xanalog.xota.xpa.nsg13_lv_pmos[delvto] = $planted
  tran 50n 46u
  let residual_trace = v(xdut.xanalog.NB) - v(xdut.xanalog.NA)
  meas tran residual_v avg residual_trace from=40u to=45u
  meas tran done_v find v(DONE) at=45u
  meas tran d5 find v(xdut.D5) at=45u
  meas tran d4 find v(xdut.D4) at=45u
  meas tran d3 find v(xdut.D3) at=45u
  meas tran d2 find v(xdut.D2) at=45u
  meas tran d1 find v(xdut.D1) at=45u
  meas tran d0 find v(xdut.D0) at=45u
  if done_v lt $half
    echo DONE is low when the residual is measured, so no calibration finished
    quit 1
  end
  let code_v = 32*(d5 gt $half) + 16*(d4 gt $half) + 8*(d3 gt $half) + 4*(d2 gt $half) + 2*(d1 gt $half) + (d0 gt $half)
  let planted_uv = planted_v * 1e6
  let residual_uv_v = residual_v * 1e6
  echo planted $&planted_uv uV: code $&code_v, residual $&residual_uv_v uV
  if residual_v gt $high
    set high = "$&residual_v"
  end
  if residual_v lt $low
    set low = "$&residual_v"
  end
  let next_v = $point + 1
  set point = "$&next_v"
end
let residual_high_uv = $high * 1e6
let residual_low_uv = $low * 1e6
print residual_high_uv residual_low_uv
.endc
.end
