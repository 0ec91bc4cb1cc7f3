weaktherm power-up, calibration and sampled output
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/powerup_stimulus.spice

.control
save v(OUT) v(DONE) v(xdut.xanalog.NA) v(xdut.xanalog.NB) i(vsupply) v(temperature)
tran 50n 56u
meas tran t_done when v(DONE)=0.6 rise=1
meas tran vout_v find v(OUT) at=54.9u
let residual_trace = v(xdut.xanalog.NB) - v(xdut.xanalog.NA)
meas tran residual_v avg residual_trace from=50u to=55u
meas tran residual_span pp residual_trace from=50u to=55u
meas tran idd_a avg i(vsupply) from=40u to=55u
meas tran temp_c find v(temperature) at=50u
let t_cal_us = (t_done - t_valid_s) * 1e6
let residual_uv = residual_v * 1e6
let residual_span_uv = residual_span * 1e6
let idd_ua = -idd_a * 1e6
let raw_error_c = vout_v / (10 * 8.617333262e-5 * ln(8)) - 273.15 - temp_c
print t_cal_us residual_uv residual_span_uv vout_v idd_ua raw_error_c
.endc
.end
