weaktherm supply rejection of the closed loop
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/sensor_loop.spice

vsupply VDD 0 dc {vdd} ac 1 pwl(0 0 100n {vdd})
ven EN 0 dc {vdd} pwl(0 0 100n {vdd})
xloop VDD 0 EN OUT VG VOTA VOTA_LOAD sensor_loop
.csparam vdd_c={vdd}

* LOOP PROBE
* Zero and off in the rejection runs, it gives abs(1 + T) beside the figures with the switch open. The supply error
* epsilon = abs(1 - v/vdd) is printed for VG and for the nodes it comes from (N1, ND and VCASP).
vprobe VOTA VOTA_LOAD dc 0 ac 0
iprobe 0 VOTA_LOAD dc 0 ac 0

* ADC SAMPLER
* The load switch is open first and closed in the second run, which adds 2 pF to OUT.
vtrack track 0 0
vtrackb trackb 0 {vdd}
xsample_n SAMPLE track OUT 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_p SAMPLE trackb OUT VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold SAMPLE 0 cap_cmim w=36.5u l=36.5u
rhold SAMPLE 0 1g

.control
save v(VG) v(VOTA) v(VOTA_LOAD) i(vprobe) v(xloop.xanalog.xota.N1) v(xloop.xanalog.xota.ND) v(xloop.xanalog.VCASP)
.endc
.include $ROOT/tb/run_state.spice

.control
* SWITCH OPEN
* The sweep from 1 kHz to 100 MHz also goes into the run folder for the datasheet plot, where it judges nothing.
ac dec 10 1k 100meg
let rejection_open_db = -db(v(OUT))
let epsilon = abs(1 - v(VG))
let epsilon_n1 = abs(1 - v(xloop.xanalog.xota.N1))
let epsilon_nd = abs(1 - v(xloop.xanalog.xota.ND))
let epsilon_vcasp = abs(1 - v(xloop.xanalog.VCASP))
meas ac psrr_1meg_db find rejection_open_db at=1meg
meas ac psrr_10meg_db find rejection_open_db at=10meg
meas ac epsilon_1meg find epsilon at=1meg
meas ac epsilon_10meg find epsilon at=10meg
meas ac epsilon_n1_1meg find epsilon_n1 at=1meg
meas ac epsilon_nd_1meg find epsilon_nd at=1meg
meas ac epsilon_vcasp_1meg find epsilon_vcasp at=1meg
wrdata psrr_open.txt rejection_open_db

* LOOP GAIN AT 1 AND 10 MHZ
alter vsupply acmag=0
alter vprobe acmag=1
ac dec 10 1meg 10meg
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1meg 10meg
alter iprobe acmag=0
alter vsupply acmag=1
let current_gain = -i(vprobe) / (1 + i(vprobe))
let voltage_gain = -{$voltage_run}.v(VOTA) / {$voltage_run}.v(VOTA_LOAD)
let one_plus_t = abs(1 + (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
let one_plus_t_1meg = one_plus_t[0]
let one_plus_t_10meg = one_plus_t[10]
print one_plus_t_1meg one_plus_t_10meg

* SWITCH CLOSED
alter vtrack dc = $supply_level
alter vtrackb dc = 0
ac dec 10 1k 100meg
let rejection_closed_db = -db(v(OUT))
let epsilon = abs(1 - v(VG))
meas ac psrr_1meg_db find rejection_closed_db at=1meg
meas ac psrr_10meg_db find rejection_closed_db at=10meg
meas ac epsilon_1meg find epsilon at=1meg
wrdata psrr_closed.txt rejection_closed_db
.endc
.end
