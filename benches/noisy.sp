tilecount noisy: ten 3500 e- detector hits 1 us apart and five empty windows with transient noise matched to .noise
* ngspice devices are silent in transient, so a seeded random voltage in series with the detector
* stands in for the amplifier's noise. Its level is set so that the rms of amp_out equals the
* integrated output noise of a .noise run of the same circuit (an estimate: the series source gives
* the spectrum of series noise, which dominates here).
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector with the noise source at its far plate
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in detector_return 250f
vnoise detector_return 0 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param small={3500*electron/10n}
.param noise_sigma=1m

* hold of each noise value
* Every new value is a breakpoint after which ngspice restarts with a short step, so the hold sets
* most of the run time. At 10 ns the source stays within 4% of a flat spectrum up to 10 MHz, which
* holds most of amp_out's noise.
.param noise_step=10n
.csparam noise_step={noise_step}

* supply, quiet strobe, hits from 2.5 us
* The hits come 1 us apart, not 2 us, to keep the run short. Each return through the threshold
* is over within about 300 ns, so the spacing does not change what is counted.
vsup vsup 0 {vdd}
vinj inj_s 0 0
idet in 0 dc 0 pulse(0 {small} 2.5u 1n 1n 9n 1u 10)

* Steps are held to 20 ns at most. After a long quiet stretch ngspice takes steps of up to a
* fiftieth of the run, and the first step into a comparator edge then failed to converge with the
* kit flip-flop on out ("timestep too small").
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output noise of the circuit, and the gain from the noise source to amp_out
noise v(xdut.xcore.amp_out) vnoise dec 10 100 10g
setplot noise2
let target_uv = onoise_total*1e6
set target = "$&target_uv"

* rms of amp_out for 1 mV of source noise
* vnoise is the input of .noise, so onoise over inoise is its gain to amp_out. A source that holds
* each value for noise_step has a one-sided density of 2 sigma^2 noise_step sinc^2(f noise_step).
setplot noise1
let f = real(frequency)
let x = pi*f*noise_step
let density = 2*1m^2*noise_step*(sin(x)/x)^2*(onoise_spectrum/inoise_spectrum)^2
let last = length(f) - 1
let prev = length(f) - 2
let slices = 0.5*(f[1,$&last] - f[0,$&prev])*(density[1,$&last] + density[0,$&prev])
let unit_uv = sqrt(mean(slices)*length(slices))*1e6
let sigma = 1m*$target/unit_uv
set sigma_value = "$&sigma"
print unit_uv

* count with the matched noise
alterparam noise_sigma = $sigma_value
reset
tran 5n 17.5u 0 20n
wrdata pulses.txt v(out)
meas tran noisy_rms rms v(xdut.xcore.amp_out) from=0.5u to=2.4u
meas tran noisy_mean avg v(xdut.xcore.amp_out) from=0.5u to=2.4u
let amp_noise_uv = sqrt(noisy_rms^2 - noisy_mean^2)*1e6
let target_noise_uv = $target
print target_noise_uv amp_noise_uv
.endc
.end
