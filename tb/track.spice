ADC track time of the sensor output to 0.05 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/resistors.spice

.param vdd=1.2 start=0
.csparam vdd_c={vdd}
.csparam start_c={start}

* OUTPUT LEG
* The cascoded output leg is a current source of several hundred megohms, so a source stands for it. The control
* block sets it so that OUT sits at the sensor's nominal 10 (kT/q) ln 8 at the corner's resistance and temperature.
vsup vdd 0 {vdd}
ileg vdd out dc 2u
xres nb n8 out 0 resistors
vnb nb 0 0
vn8 n8 0 0
bkelvin kelvin 0 v=temper+273.15

* ADC SAMPLER
* The 2 pF sampler is preset to 0 V or to VDD, then tracks OUT through the kit switch of the power-up benches.
vpreset preset 0 {start*vdd}
vload load 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vtrack track 0 pwl(0 0 2u 0 2.002u {vdd})
btrackb trackb 0 v={vdd}-v(track)
xpreset SAMPLE load preset 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpreset_p SAMPLE loadb preset VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
bloadb loadb 0 v={vdd}-v(load)
xsample_n SAMPLE track OUT 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_p SAMPLE trackb OUT VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold SAMPLE 0 cap_cmim w=36.5u l=36.5u

.control
* leg current for the nominal output
op
let r_out = v(out) / 2e-6
let i_nominal = 10 * 8.617333e-5 * v(kelvin) * ln(8) / r_out
set i_nominal = "$&i_nominal"
alter ileg dc = $i_nominal

* track from the preset level
tran 2n 40u
meas tran vout_final avg v(SAMPLE) from=36u to=40u
let band_v = 90e-6
if start_c gt 0.5
  let edge_v = vout_final + band_v
else
  let edge_v = vout_final - band_v
end
set edge = "$&edge_v"
meas tran t_in when v(SAMPLE)=$edge cross=last from=2u to=40u
* A sampler still moving by a tenth of the band over the last 10 us has no final value to settle to.
meas tran sample_early find v(SAMPLE) at=30u
meas tran sample_late find v(SAMPLE) at=40u
if abs(sample_late - sample_early) gt band_v / 10
  echo the sampler is still moving at the end of the run, so no track time is given
  quit 1
end
let track_time_us = (t_in - 2e-6) * 1e6
print vout_final track_time_us
.endc
.end
