* amplifier block run for the channel model
* bias_bank, csa and krummenacher with the detector, the injection capacitor and the comparator as
* load
.param electron=1.602177e-19

.include bias.inc

* amplifier
xcsa vdd 0 in in amp_out ibn_csa csa
xkrum vdd 0 in amp_out vref pkrum krummenacher
cdet in 0 250f
xinj vdd 0 0 0 in inject_switch

* comparator load, with inn where the threshold sits at code 0 and, from 3 us, at code 15
* The comparator's input pair loads amp_out less when inn lies far above it (the tail follows inp),
* so the gain depends on where inn sits. Each hit stays below its threshold and does not fire.
.param code15_level=20.5m
bblsource blsource 0 v=v(vth) + (time > 3u ? {code15_level} : 0)
xrbl bl blsource 0 rppd w=0.5e-6 l=27.0e-6 b=3 m=1
xcmp vdd 0 amp_out bl out pbias pcmp comparator
cout out 0 5f

* detector hits of 350 e-, 2000 e- and 27800 e-
idet in 0 pwl(0 0
+ 1u 0 1.001u {350*electron/10n} 1.010u {350*electron/10n} 1.011u 0
+ 4u 0 4.001u {2000*electron/10n} 4.010u {2000*electron/10n} 4.011u 0
+ 8u 0 8.001u {27800*electron/10n} 8.010u {27800*electron/10n} 8.011u 0)

.option method=gear reltol=1e-4 gmin=1e-11 itl1=500 trtol=1 noinit
