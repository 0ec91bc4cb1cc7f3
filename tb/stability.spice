weaktherm loop gain and phase margin
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/sensor_loop.spice

vsupply VDD 0 dc {vdd} pwl(0 0 100n {vdd})
ven EN 0 dc {vdd} pwl(0 0 100n {vdd})
xloop VDD 0 EN OUT VG VOTA VOTA_LOAD sensor_loop
.csparam vdd_c={vdd}

* LOOP PROBE
* A voltage and a current injection at the OTA output give the loop gain by the Middlebrook and Tian method. The loop
* stays closed at DC.
vprobe VOTA VOTA_LOAD dc 0 ac 0
iprobe 0 VOTA_LOAD dc 0 ac 0

* ADC SAMPLER, SWITCH OPEN
vtrack track 0 0
vtrackb trackb 0 {vdd}
xsample_n SAMPLE track OUT 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_p SAMPLE trackb OUT VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold SAMPLE 0 cap_cmim w=36.5u l=36.5u
rhold SAMPLE 0 1g

.control
save v(VOTA) v(VOTA_LOAD) i(vprobe)
.endc
.include $ROOT/tb/run_state.spice

.control
* LOOP GAIN
alter vprobe acmag=1
ac dec 20 0.1 1g
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1g
let current_gain = -i(vprobe) / (1 + i(vprobe))
let voltage_gain = -{$voltage_run}.v(VOTA) / {$voltage_run}.v(VOTA_LOAD)
let loop_gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_hz when loop_gain_db=0 fall=1
meas ac phase_at_unity find loop_phase_deg at=unity_hz
let dc_gain_db = loop_gain_db[0]
let dc_phase_deg = loop_phase_deg[0]
* The sweep starts well below the dominant pole (6 to 20 Hz), where negative feedback has a phase near zero.
if abs(dc_phase_deg) lt 45
else
  echo the loop gain at low frequency has the phase of positive feedback
  quit 1
end
let phase_margin_deg = 180 + phase_at_unity
let crossover_mhz = unity_hz / 1e6
print dc_gain_db dc_phase_deg crossover_mhz phase_margin_deg
.endc
.end
