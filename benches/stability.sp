tilecount stability: loop gain of the amplifier, broken at the csa input gate by double injection
.include ../spice/tilecount.spice
.include fixture.inc

* channel with the csa gate on its own node behind the probe, and detector
xdut vdd 0 iref ikrum vref vth in gate inj vinj code0 code1 code2 code3 out tilecount_core
cdet in 0 250f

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
