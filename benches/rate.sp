tilecount rate: a seeded Poisson stream of 60 MeV-like detector hits, pulses counted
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

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

* detector hits from 5 us, written by tests/cases/make_rate_stream.py
* The stream sets first_hit and last_hit. The run ends 2 us after the last hit, which leaves the
* post script its 1 us counting tail.
.include $ROOT/tests/cases/rate_1mhz.inc
.param tail=2u
.csparam stop={last_hit+tail}

.save v(out) v(xdut.xcore.amp_out) v(vref)
* Steps are held to 20 ns at most. After a long quiet stretch ngspice takes steps of up to a
* fiftieth of the run, and the first step into a comparator edge then failed to converge with the
* kit flip-flop on out ("timestep too small").
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop 0 20n
let amp_out = v(xdut.xcore.amp_out)
wrdata rate.txt v(out) amp_out v(vref)
.endc
.end
