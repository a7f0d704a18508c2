* tilecount leakage circuit
* tilecount/leakage.py puts this after the corner's models and the cells, and adds the trial's
* leakage, code and setting, and its control.
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

* detector leakage, in the direction of the signal
.param leakage=0
ileak in 0 dc {leakage}

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

* four 3500 e- hits at 1 us, 3 us, 5 us and 7 us, then four empty windows up to 17 us
.param small={3500*electron/10n}
idet in 0 pulse(0 {small} 1u 1n 1n 9n 2u 4)
