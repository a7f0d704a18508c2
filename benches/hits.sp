tilecount hits: supply ramp, settling, ten 3500 e- detector hits 2 us apart, ten empty windows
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
.param ramp=10u

* supply ramp over 10 us, then 50 us of settling before the first hit at 60 us
vsup vsup 0 pwl(0 0 {ramp} {vdd})
vinj inj_s 0 0
idet in 0 pulse(0 {small} 60u 1n 1n 9n 2u 10)

.save v(out) v(xdut.xcore.amp_out) v(vref) i(vsup) v(vsup)
* Steps are held to 20 ns at most. After a long quiet stretch ngspice takes steps of up to a
* fiftieth of the run, and the first step into a comparator edge then failed to converge with the
* kit flip-flop on out ("timestep too small").
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 100u 0 20n uic
let amp_out = v(xdut.xcore.amp_out)
wrdata pulses.txt v(out) amp_out v(vref)

* supply power over the counting run
meas tran supply_current avg i(vsup) from=59.9u to=99.9u
meas tran supply_volts avg v(vsup) from=59.9u to=99.9u
let power_uw = -supply_current*supply_volts*1e6
print power_uw
.endc
.end
