* inject_switch block run for the channel model
* in is held where the channel holds it, one input-device VSG below vdd, and the charge of the
* strobe's rising edge is integrated.
.param cinj_nominal=2.992f
.param vinj_level=0.08
.csparam cinj_farads={cinj_nominal}

vsup vdd 0 {vdd}
.include ../blocks/baseline.inc
erest in 0 rest 0 1

* vinj through 1k with 10 pF, strobe through 100 ohm rising at 5 ns
vvinj vinjsource 0 {vinj_level}
rvinj vinjsource vinj 1k
cvinj vinj 0 10p
vstrobe strobe 0 pulse(0 {vdd} 5n 1n 1n 99n 1u)
rstrobe strobe inj 100
xinject vdd 0 inj vinj in inject_switch

.option reltol=1e-5 abstol=1e-16 chgtol=1e-18 noinit
.control
set num_threads=1
save erest#branch
tran 50p 30n 0 1n

* charge of the rising edge over nominal Cinj times vinj, electrons into in
meas tran charge integ erest#branch from=2n to=30n
let injection_ratio = -charge/(@vvinj[dc]*cinj_farads)
print injection_ratio
.endc
