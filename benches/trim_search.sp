* tilecount threshold circuit
* tilecount/channel.py puts this after the corner's models and the cells, loads it into ngspice
* and runs its analyses one by one.
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

* detector pulse at 20 ns, of the charge in electrons that vdetector holds (0 V here)
* The pulse is a shape times a level, so that the level can be altered without rebuilding.
vdetector detector_charge 0 0
vshape detector_shape 0 pulse(0 1 20n 1n 1n 9n 1)
bdetector in 0 i=v(detector_charge)*v(detector_shape)*{electron/10n}

* supply and one strobe at 20 ns, right after the operating point
vsup vsup 0 {vdd}
vinj inj_s 0 pulse(0 {vdd} 20n 1n 1n 1u 2u 1)
