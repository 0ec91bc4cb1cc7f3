weaktherm core mirror legs
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* LEGS
* NA, NB, N8 and OUT are held at 0 V, so the DTMOS units carry no current and each leg's current is read alone.
* The mirror gates sit at a level that gives about 2 uA.
vsup VDD 0 {vdd}
vcas VCASP 0 {vdd-0.55}
vgate VG 0 {vdd-0.45}
vna na_sense 0 0
vnb nb_sense 0 0
vout out_sense 0 0
vn8 N8 0 0
vma NA na_sense 0
vmb NB nb_sense 0
vmo OUT out_sense 0
xcore VDD 0 VG VCASP NA NB N8 OUT core

.control
op
let leg_a_ua = 1e6 * i(vma)
let b_over_a = i(vmb) / i(vma)
let out_over_a = i(vmo) / i(vma)
print leg_a_ua b_over_a out_over_a
.endc
.end
