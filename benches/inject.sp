tilecount inject: ten injected 3500 e- test charges 2 us apart, then ten empty windows, code 8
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
.param vinj_level={3500*electron/cinj_nominal}

* supply, then injections at 1 us, 3 us ... 19 us, each strobe 1 us long
vsup vsup 0 {vdd}
vinj inj_s 0 pulse(0 {vdd} 1u 1n 1n 1u 2u 10)

.save v(out) v(vsup) i(vsup)
* Steps are held to 20 ns at most. After a long quiet stretch ngspice takes steps of up to a
* fiftieth of the run, and the first step into a comparator edge then failed to converge with the
* kit flip-flop on out ("timestep too small").
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* count over the hits and the empty windows
tran 10n 41u 0 20n
wrdata pulses.txt v(out)
meas tran supply_current avg i(vsup) from=0.9u to=40.9u
let power_uw = -supply_current*v(vsup)[0]*1e6
print power_uw
.endc
.end
