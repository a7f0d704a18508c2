tilecount vinj: a 0.35 V downward step of the injection level, with the strobe low or high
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
.param vinj_level=0.35
.param vinj_edge=1n
.param strobe_high=1
.csparam vinj_edge={vinj_edge}

* supply, and a strobe from 1 us to 6 us when strobe_high is 1
* The strobe's rising edge injects 0.35 V through Cinj, a test charge that gives its own pulse at 1 us.
vsup vsup 0 {vdd}
vinj inj_s 0 pwl(0 0 1u 0 1.001u {strobe_high*vdd} 6u {strobe_high*vdd} 6.001u 0)

.save v(out) v(xdut.xcore.amp_out) v(vref) v(vinj)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step vinj from 0.35 V to 0 at 3 us over vinj_edge
let step_end = 3u + vinj_edge
alter @vvinj[pwl] = [ 0 0.35 3u 0.35 $&step_end 0 ]
tran 1n 15u 0 20n
wrdata pulses.txt v(out) v(vinj)

* amplifier rise from the step
meas tran baseline avg v(xdut.xcore.amp_out) from=2.5u to=2.99u
meas tran top max v(xdut.xcore.amp_out) from=3u to=15u
let rise_mv = (top - baseline)*1e3
print rise_mv
.endc
.end
