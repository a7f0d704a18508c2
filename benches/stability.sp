tilecount stability: loop gain of the amplifier, broken at the csa input gate by double injection
* The channel is wired here by hand, as in spice/tilecount.spice, except that the csa's gate pin sits on
* its own node (gate) behind the probe, so the loop can be opened without moving the operating point.
.include fixture.inc
xbias vdd 0 iref ikrum pbias pkrum ibn_csa bias_bank
xcsa vdd 0 gate in amp_out ibn_csa csa
xkrum vdd 0 in amp_out vref pkrum krummenacher
xdac vdd 0 vth bl code0 code1 code2 code3 pbias trim_dac
xcmp vdd 0 amp_out bl out pbias comparator
xinj vdd 0 inj vinj in inject_switch
cdet in 0 250f
xw_in in 0 cparasitic c=6f
xw_amp amp_out 0 cparasitic c=5f
xw_ibn ibn_csa 0 cparasitic c=3f
xw_bl bl 0 cparasitic c=4f
xw_out out 0 cparasitic c=3f
xw_pbias pbias 0 cparasitic c=12f
xw_pkrum pkrum 0 cparasitic c=8f
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
vsup vsup 0 {vdd}
vinj inj_s 0 0

* probe: v(gate) - v(in) is the injected voltage, iprobe injects current into in
vprobe gate in dc 0 ac 1
iprobe 0 in dc 0 ac 0

.control
set num_threads=1

* voltage injection, then current injection
ac dec 20 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 10g

* Middlebrook: tv = -v(in)/v(gate), ti = i(in side)/i(gate side), both currents leaving the junction
let tv = -ac1.v(in)/ac1.v(gate)
let into_gate = -ac2.i(vprobe)
let ti = (1 - into_gate)/into_gate
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*ph(loop)
settype decibel loop_db

* crossover and phase margin
meas ac crossover_hz when loop_db=0 cross=last
meas ac phase_at find loop_phase at=crossover_hz
meas ac loop_gain_1mhz_db find loop_db at=1meg
let phase_margin_deg = 180 - abs(phase_at)
print phase_margin_deg
.endc
.end
