weaktherm supply rejection of the closed loop
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include $ROOT/tb/sensor_loop.spice

vsupply VDD 0 dc {vdd} ac 1
ven EN 0 {vdd}
xloop VDD 0 EN OUT VG VOTA VOTA_LOAD sensor_loop

.nodeset v(VG)={vdd-0.5} v(VOTA)={vdd-0.5} v(OUT)=0.5
.csparam vdd_c={vdd}

* LOOP BROKEN AT DC
* As in the stability bench, the loop is opened at DC only and the gate level is searched. The source that sets it
* is tied to ground, and the 1 GH keeps it off the mirror gates from 10 Hz up, so it adds no supply path.
cbreak VOTA VOTA_AC 1
lbreak VOTA_LOAD VFINE 1g
vfine VFINE VBASE dc 0
vbase VBASE 0 dc {vdd-0.5}

* LOOP PROBE
* Zero at DC and off in the rejection runs, it gives abs(1 + T) beside each rejection figure. The supply error
* epsilon = abs(1 - v/vdd) is printed for VG and for the nodes it comes from (N1, ND and VCASP).
vprobe VOTA_AC VOTA_LOAD dc 0 ac 0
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
save v(OUT) v(VG) v(VDD) v(VOTA) v(VOTA_AC) v(VOTA_LOAD) i(vprobe) v(xloop.xanalog.NA) v(xloop.xanalog.NB) v(xloop.xanalog.xota.N1) v(xloop.xanalog.xota.ND) v(xloop.xanalog.VCASP)

* SOLVER
* Plain Newton from the initial junction state ends in NaN even with every node set to its solution, so each
* operating point rests on gmin stepping. Source stepping and the transient fallback are off: no point that was
* measured ever reached them, and at slow, 27 C a sweep that did spent about a minute a point on fallback states
* that failed the checks below. A point that gmin stepping does not reach now ends its sweep, and the search stops.
optran 1 1 0 0 0 0

* GATE LEVEL SEARCH
* Three DC sweeps of vfine, each continued from its own first point, narrow the crossing of VOTA and VG from 2 mV
* to 50 nV. The first covers VG from VDD - 0.8 V to VDD - 0.2 V, because a start with the mirror deep in triode
* failed at the slow corner. The sweep limits are written as constants and the base is moved by alter, because a
* number passed through a shell variable keeps only six digits. Each search stops one point short of the sweep's
* end, so that a sweep with no crossing is reported as such and not as an index out of range.
setplot new
set search = $curplot
let base = vdd_c - 0.5
let found = 1
alter vbase dc = base
dc vfine -0.3 0.3 2m
set sweep = $curplot
setplot $search
let points = 0
let points = length({$sweep}.v(VOTA))
if points lt 2
  echo the gate level search found no operating point, so no rejection is measured
  quit 1
end
let start = -0.3
let step = 2m
let f = {$sweep}.v(VOTA) - {$sweep}.v(VOTA_LOAD)
let i = 0
while (i lt length(f) - 2) and (f[i + 1] * f[0] gt 0)
  let i = i + 1
end
if f[i + 1] * f[0] gt 0
  let found = 0
end
let base = base + start + i * step
alter vbase dc = base
dc vfine 0 2m 10u
set sweep = $curplot
setplot $search
let points = 0
let points = length({$sweep}.v(VOTA))
if points lt 2
  echo the gate level search found no operating point, so no rejection is measured
  quit 1
end
let step = 10u
let f = {$sweep}.v(VOTA) - {$sweep}.v(VOTA_LOAD)
let i = 0
while (i lt length(f) - 2) and (f[i + 1] * f[0] gt 0)
  let i = i + 1
end
if f[i + 1] * f[0] gt 0
  let found = 0
end
let base = base + i * step
alter vbase dc = base
dc vfine 0 10u 50n
set sweep = $curplot
setplot $search
let points = 0
let points = length({$sweep}.v(VOTA))
if points lt 2
  echo the gate level search found no operating point, so no rejection is measured
  quit 1
end
let step = 50n
let f = {$sweep}.v(VOTA) - {$sweep}.v(VOTA_LOAD)
let i = 0
while (i lt length(f) - 2) and (f[i + 1] * f[0] gt 0)
  let i = i + 1
end
if f[i + 1] * f[0] gt 0
  let found = 0
end
let base = base + (i + f[i] / (f[i] - f[i + 1])) * step
if found eq 0
  echo the OTA output does not cross the gate level, so no rejection is measured
  quit 1
end
alter vbase dc = base
alter vfine dc = 0

* OPERATING POINT CHECKS
op
let vout_op_v = v(OUT)
let input_op_mv = (v(xloop.xanalog.NB) - v(xloop.xanalog.NA)) * 1000
let break_mv = (v(VOTA) - v(VOTA_LOAD)) * 1000
let vg_op_v = v(VOTA_LOAD)
let force_error_v = v(VOTA_LOAD) - {$search}.base
print vout_op_v input_op_mv break_mv vg_op_v force_error_v
if vout_op_v lt 0.25
  echo the loop settled in its zero-current state, so no rejection is measured
  quit 1
end
* A point with the OTA saturated also gives a rejection, of the wrong circuit. In regulation NB - NA is the offset.
if abs(input_op_mv) gt 5
  echo the operating point is not the regulated run state, so no rejection is measured
  quit 1
end
* A DC solution holds VOTA_LOAD on the source through the inductor. The cut fallback does not.
if (abs(break_mv) gt 10) or (abs(force_error_v) gt 1u)
  echo the OTA output is not at the gate level, so no rejection is measured
  quit 1
end

ac dec 10 1meg 10meg
let psrr_db = -db(v(OUT))
let epsilon = abs(1 - v(VG))
let psrr_1meg_db = psrr_db[0]
let psrr_10meg_db = psrr_db[10]
let epsilon_1meg = epsilon[0]
let epsilon_10meg = epsilon[10]
let epsilon_n1 = abs(1 - v(xloop.xanalog.xota.N1))
let epsilon_nd = abs(1 - v(xloop.xanalog.xota.ND))
let epsilon_vcasp = abs(1 - v(xloop.xanalog.VCASP))
let epsilon_n1_1meg = epsilon_n1[0]
let epsilon_nd_1meg = epsilon_nd[0]
let epsilon_vcasp_1meg = epsilon_vcasp[0]
print psrr_1meg_db psrr_10meg_db epsilon_1meg epsilon_10meg epsilon_n1_1meg epsilon_nd_1meg epsilon_vcasp_1meg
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
let voltage_gain = -{$voltage_run}.v(VOTA_AC) / {$voltage_run}.v(VOTA_LOAD)
let one_plus_t = abs(1 + (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
let one_plus_t_1meg = one_plus_t[0]
let one_plus_t_10meg = one_plus_t[10]
print one_plus_t_1meg one_plus_t_10meg
alter vtrack dc = $&vdd_c
alter vtrackb dc = 0
ac dec 10 1meg 10meg
let psrr_db = -db(v(OUT))
let epsilon = abs(1 - v(VG))
let psrr_1meg_db = psrr_db[0]
let psrr_10meg_db = psrr_db[10]
let epsilon_1meg = epsilon[0]
let epsilon_10meg = epsilon[10]
let epsilon_n1 = abs(1 - v(xloop.xanalog.xota.N1))
let epsilon_nd = abs(1 - v(xloop.xanalog.xota.ND))
let epsilon_vcasp = abs(1 - v(xloop.xanalog.VCASP))
let epsilon_n1_1meg = epsilon_n1[0]
let epsilon_nd_1meg = epsilon_nd[0]
let epsilon_vcasp_1meg = epsilon_vcasp[0]
print psrr_1meg_db psrr_10meg_db epsilon_1meg epsilon_10meg epsilon_n1_1meg epsilon_nd_1meg epsilon_vcasp_1meg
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
let voltage_gain = -{$voltage_run}.v(VOTA_AC) / {$voltage_run}.v(VOTA_LOAD)
let one_plus_t = abs(1 + (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
let one_plus_t_1meg = one_plus_t[0]
let one_plus_t_10meg = one_plus_t[10]
print one_plus_t_1meg one_plus_t_10meg

* WIDE SWEEPS FOR THE DATASHEET PLOT
* Written into the run folder for model/plots.py; the sweep judges nothing.
alter vtrack dc = 0
alter vtrackb dc = $&vdd_c
ac dec 10 1k 100meg
let rejection_open_db = -db(v(OUT))
wrdata psrr_open.txt rejection_open_db
alter vtrack dc = $&vdd_c
alter vtrackb dc = 0
ac dec 10 1k 100meg
let rejection_closed_db = -db(v(OUT))
wrdata psrr_closed.txt rejection_closed_db
.endc
.end
