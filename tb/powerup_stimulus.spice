.include $ROOT/spice/weaktherm.spice

* CASE PARAMETERS
* ramp is the supply ramp time. EN rises at en_at, or follows VDD through 1 kOhm with en_tied = 1.
* en_pulse = 1 drops EN for 2 us at pulse_at, dip = 1 takes VDD to dip_to for 5 us at dip_at,
* sweep = 1 steps VDD to 1.32 V and to 1.08 V for 15 us each from sweep_at and then back,
* and offset adds a threshold shift to one OTA input device. The sampler is held at 0 V until t_track, tracks
* for 10 us, is cleared to 0 V, and tracks again from t_track + 15 us for 10 us, each time only while DONE is high.
.param ramp=1u en_at=2u en_tied=0 en_pulse=0 pulse_at=10u dip=0 dip_at=40u dip_to=0.6 sweep=0 sweep_at=40u offset=0 t_track=30u
.csparam offset_v={offset}
.csparam t_track_s={t_track}
.csparam sweep_at_s={sweep_at}
.csparam t_valid_s={max(ramp, en_at*(1-en_tied))}

* SUPPLY, ENABLE AND CLOCK
* The dip's time points are kept after the ramp, because ngspice bends a PWL whose times go backwards.
.param dip_start={max(dip_at, ramp + 1u)}
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start+1u} {vdd-dip*(vdd-dip_to)} {dip_start+6u} {vdd-dip*(vdd-dip_to)} {dip_start+7u} {vdd})
vsweep vdd_source vdd_swept pwl(0 0 {sweep_at} 0 {sweep_at+5u} {sweep*(vdd-1.32)} {sweep_at+15u} {sweep*(vdd-1.32)}
+ {sweep_at+25u} {sweep*(vdd-1.08)} {sweep_at+35u} {sweep*(vdd-1.08)} {sweep_at+40u} 0)
rsupply vdd_swept VDD 2
ven en_source 0 pwl(0 0 {en_at} 0 {en_at+5n} {vdd} {pulse_at} {vdd} {pulse_at+5n} {vdd*(1-en_pulse)} {pulse_at+2u} {vdd*(1-en_pulse)} {pulse_at+2.005u} {vdd})
ren en_source EN {en_tied > 0.5 ? 1e12 : 1k}
rtie VDD EN {en_tied > 0.5 ? 1k : 1e12}
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source CLK 1k
xdut VDD 0 EN CLK OUT DONE weaktherm
xload_done DONE_LOAD DONE VDD 0 sg13g2_inv_1

* ADC SAMPLER
vtrack track 0 pwl(0 0 {t_track} 0 {t_track+2n} {vdd} {t_track+10u} {vdd} {t_track+10.002u} 0
+ {t_track+15u} 0 {t_track+15.002u} {vdd} {t_track+25u} {vdd} {t_track+25.002u} 0)
* The idle sampler is held cleared, so that OUT sees the same switch leakage at DONE as while it is read for its
* final value. At fast and 105 C that leakage changes by about 1.4 nA with the held voltage, 0.34 mV on OUT.
vclear clear 0 pwl(0 {vdd} {t_track-10n} {vdd} {t_track-8n} 0 {t_track+11u} 0 {t_track+11.002u} {vdd} {t_track+14u} {vdd}
+ {t_track+14.002u} 0)
* An ADC tracks only after DONE, so DONE gates the track control as the ADC's own logic would. The DONE edge then
* switches nothing on OUT, and the track switch, while off, leaks from OUT from power-up on, as an ADC input does.
btrack_done track_done 0 v=v(track)*min(max(v(DONE)/max(v(VDD), 0.1), 0), 1)
btrackb_done trackb_done 0 v={vdd}-v(track_done)
xsample_n SAMPLE track_done OUT 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_p SAMPLE trackb_done OUT VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear SAMPLE clear 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold SAMPLE 0 cap_cmim w=36.5u l=36.5u

* TEMPERATURE PROBE
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

