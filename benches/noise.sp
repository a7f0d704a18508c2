tilecount noise: ENC estimate from .noise at amp_out over the peak charge gain of a 3500 e- detector hit
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param small={3500*electron/10n}

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

* detector: 3500 e- trapezoid for the gain, unit AC current for the noise
idet in 0 dc 0 ac 1 pulse(0 {small} 1u 1n 1n 9n 10u)

* no .save here, because it leaves .noise with no data
.control
set num_threads=1

* peak charge gain of a 3500 e- hit
tran 0.2n 2u
meas tran baseline avg v(xdut.xcore.amp_out) from=0.5u to=0.99u
meas tran top max v(xdut.xcore.amp_out) from=1u to=1.9u
let gain_uv_per_e = (top - baseline)/3500*1e6
print gain_uv_per_e
set gain = "$&gain_uv_per_e"

* output noise from 100 Hz to 10 GHz
* The last argument asks for the per-device totals in noise2 without printing a summary at each point.
noise v(xdut.xcore.amp_out) idet dec 20 100 10g 100000
setplot noise2
let noise_uv = onoise_total*1e6
let enc_e = noise_uv/$gain
print noise_uv enc_e
print all > noise_parts.txt
.endc
.end
