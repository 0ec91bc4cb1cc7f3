weaktherm power-up cases: EN tied to VDD, EN pulsed, supply dip, planted offset
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/powerup_stimulus.spice
.csparam t_stop_s={t_track+26u}
.csparam vdd_c={vdd}

* With a planted offset the case runs twice, unplanted first, so that the code found can be compared.
* The kit's MOS subcircuit fixes delvto of its inner device, so the offset is altered on that device itself.
.control
* The loop counters and the results kept across runs are shell variables: ngspice loses a vector of the const plot
* named in a while condition once a tran has run inside the loop.
save v(DONE) v(OUT) v(xdut.xanalog.NA) v(xdut.xanalog.NB) v(xdut.D0) v(xdut.D1) v(xdut.D2) v(xdut.D3) v(xdut.D4) v(xdut.D5)
let runs_v = 1 + (offset_v ne 0)
set runs = "$&runs_v"
let window_v = t_track_s + 20u
set t_from = "$&window_v"
let window_v = t_track_s + 25u
set t_to = "$&window_v"
* OUT is read for its final value while the sampler holds, between its first track and its second.
let window_v = t_track_s + 13u
set t_quiet = "$&window_v"
let window_v = t_track_s + 14.9u
set t_clear = "$&window_v"
let half_v = vdd_c / 2
set half = "$&half_v"
set planted = "$&offset_v"
set t_stop = "$&t_stop_s"
set run = 0
while $run < $runs
  if $run = 1
    alter @n.xdut.xanalog.xota.xpa.nsg13_lv_pmos[delvto] = $planted
  end
  tran 50n $t_stop
  let residual_trace = v(xdut.xanalog.NB) - v(xdut.xanalog.NA)
  meas tran residual_v avg residual_trace from=$t_from to=$t_to
  meas tran done_v find v(DONE) at=$t_to
  meas tran d5 find v(xdut.D5) at=$t_to
  meas tran d4 find v(xdut.D4) at=$t_to
  meas tran d3 find v(xdut.D3) at=$t_to
  meas tran d2 find v(xdut.D2) at=$t_to
  meas tran d1 find v(xdut.D1) at=$t_to
  meas tran d0 find v(xdut.D0) at=$t_to
  meas tran t_done when v(DONE)=$half rise=last
  meas tran vout_done find v(OUT) at=$&t_done
  meas tran vout_final avg v(OUT) from=$t_quiet to=$t_clear
  let done_error_v = abs(vout_done - vout_final) * 1e6
  set done_error = "$&done_error_v"
  let code_v = 32*(d5 gt $half) + 16*(d4 gt $half) + 8*(d3 gt $half) + 4*(d2 gt $half) + 2*(d1 gt $half) + (d0 gt $half)
  let residual_uv_v = residual_v * 1e6
  set code = "$&code_v"
  set residual = "$&residual_uv_v"
  set done_end = "$&done_v"
  if done_v lt $half
    echo DONE is low when the residual is measured, so no calibration finished
    quit 1
  end
  if $run = 0
    set code_unplanted = "$&code_v"
  end
  let next_v = $run + 1
  set run = "$&next_v"
end
let trim_code = $code
let residual_uv = $residual
let done_end_v = $done_end
let done_error_uv = $done_error
print trim_code residual_uv done_end_v done_error_uv
if $runs > 1
  let code_shift = $code - $code_unplanted
  print code_shift
end
.endc
.end
