Error model: output noise of the core loop and the resistor noise check
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/core.spice
.include $ROOT/spice/resistors.spice

.param vdd=1.2
* Closed-loop levels of the core at 27 C, which the model bench sets from its nominal curve.
.param loop_vg=0.768 loop_na=0.259 loop_n8=0.2015 loop_out=0.541

* CORE LOOP
* An ideal amplifier of 80 dB stands in for the OTA, with the secant solution of the nominal curve as its offset
* level. The node sets keep the operating point off the zero-current state.
vsupc vddc 0 {vdd}
vcasc vcaspc 0 {vdd-0.55}
vgref vgrefc 0 {loop_vg} ac 1
egate vgc vgrefc nac nbc -1e4
xcorec vddc 0 vgc vcaspc nac nbc n8c outc core
xresc nbc n8c outc 0 resistors
.nodeset v(vgc)={loop_vg} v(nac)={loop_na} v(nbc)={loop_na} v(n8c)={loop_n8} v(outc)={loop_out}

* RESISTOR NOISE CHECK
* One loop segment on 1 uA. Its thermal noise density must be close to 4kTR, or the estimate above misses the
* resistors.
itest 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=2u l=207.9u b=0

.control
option temp=27
op
let loop_error = abs(v(nac) - v(nbc))
echo "core_loop_error = $&loop_error"
let r_ohm = v(rtest)/1e-6
set r_ohm = "$&r_ohm"

* NOISE
* The first analysis leaves its integrated plot current, the second, at a single frequency, its spectrum.
noise v(outc) vgref dec 10 10 1e7
let core_noise_uv = 1e6*onoise_total
echo "core_noise_uv = $&core_noise_uv"
noise v(rtest) itest lin 1 1e5 1e5
let expected = sqrt(4*1.380649e-23*300.15*$r_ohm)
let rppd_noise_ratio = onoise_spectrum/expected
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
