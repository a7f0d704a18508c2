* tilecount trim search circuit
* tilecount/trim_search.py puts this after the corner's models and the cells, and adds the
* control of benches/trim_op.ctl or benches/trim_bisect.ctl.
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

.param c3=0
.param target_e=1500
.param bisection_steps=8
.csparam steps_per_code={bisection_steps}
.csparam electrons_per_volt={cinj_nominal/electron}
.csparam target_electrons={target_e}

* supply and one strobe at 50 ns, right after the operating point
vsup vsup 0 {vdd}
vinj inj_s 0 pulse(0 {vdd} 50n 1n 1n 1u 2u 1)
