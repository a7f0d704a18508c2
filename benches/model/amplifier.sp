* amplifier block run for the channel model
* bias_bank, csa and krummenacher with the detector, the injection capacitor and the comparator as
* load

.include bias.inc

* amplifier
xcsa vdd 0 in in amp_out ibn_csa csa
xkrum vdd 0 in amp_out vref pkrum krummenacher
cdet in 0 250f
xinj vdd 0 0 0 in inject_switch

* comparator load, with inn where the threshold sits at code 0 and, from 0.4 us, at code 15
* The comparator's input pair loads amp_out less when inn lies far above it (the tail follows inp),
* so the gain depends on where inn sits. Each hit stays below its threshold and does not fire.
.param code15_level=20.5m
bblsource blsource 0 v=v(vth) + (time > 0.4u ? {code15_level} : 0)
xrbl bl blsource 0 rppd w=0.5e-6 l=27.0e-6 b=3 m=1
xcmp vdd 0 amp_out bl out pbias pcmp comparator
cout out 0 5f

* amp_out above vref, for the run's stop condition
babove above 0 v=v(amp_out) - v(vref)

* detector hits
.include hits.inc
xhits in hits

.option method=gear reltol=1e-4 gmin=1e-11 itl1=500 trtol=1 noinit noopiter
