tilecount recovery: a 27800 e- detector hit, then 3500 e- one gap later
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
.param big={27800*electron/10n} small={3500*electron/10n}
.param gap=1u

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

* detector hits as trapezoids of 1 ns edges and 10 ns length
* The small hit stays at 2 us and the large one moves with the gap, so the counting windows are fixed.
idet in 0 pwl(0 0 {2u-gap} 0 {2.001u-gap} {big} {2.01u-gap} {big} {2.011u-gap} 0
+ 2u 0 2.001u {small} 2.01u {small} 2.011u 0)

.save v(out) v(xdut.xcore.amp_out) v(vref)
* Steps are held to 20 ns at most. After a long quiet stretch ngspice takes steps of up to a
* fiftieth of the run, and the first step into a comparator edge then failed to converge with the
* kit flip-flop on out ("timestep too small").
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3.5u 0 20n
wrdata pulses.txt v(out)

* amplifier swing and its baseline just before the second hit
meas tran baseline avg v(xdut.xcore.amp_out) from=0.5u to=0.99u
meas tran big_top max v(xdut.xcore.amp_out) from=1u to=1.99u
meas tran before_next find v(xdut.xcore.amp_out) at=1.99u
let big_swing_mv = (big_top - baseline)*1e3
let undershoot_mv = (baseline - before_next)*1e3
print big_swing_mv undershoot_mv
.endc
.end
