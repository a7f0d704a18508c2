tilecount switching: Krummenacher current stepped to the high-rate setting and back, no hit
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
.param ikrum_high=64n
.param up_step=2u down_step=52u edge=100n stop=102u
.csparam stop_time={stop}

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

* setting step, in parallel with the fixture's sink
* The step source adds the difference to the high-rate setting, so the fixture's own ikrum stays
* the standard setting. Each phase lasts 50 us, so that a settling time of up to 40 us, twice the
* limit, is measured with its whole empty window of 10 us.
* The parentheses around the braces are needed: ngspice puts each parameter of a B source in
* parentheses of its own and drops the grouping of the braces, so {a-b}*x became a-(b*x).
vstep step 0 pwl(0 0 {up_step} 0 {up_step+edge} 1 {down_step} 1 {down_step+edge} 0)
bstep ikrum 0 i=({ikrum_high-ikrum})*v(step)*min(1, max(v(vsup), 0)/0.9)

.save v(out) v(xdut.xcore.amp_out) v(vref)
* Steps are held to 20 ns at most. After a long quiet stretch ngspice takes steps of up to a
* fiftieth of the run, and the first step into a comparator edge then failed to converge with the
* kit flip-flop on out ("timestep too small").
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop_time 0 20n
let amp_out = v(xdut.xcore.amp_out)
wrdata switching.txt v(out) amp_out v(vref)
.endc
.end
