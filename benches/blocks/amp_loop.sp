amplifier loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/csa.spice
.include ../../build/netlist/krummenacher.spice
.temp 27
.param vsup=1.2

* supply and bias
Vdd vdd 0 {vsup}
Vss vss 0 0
Iibn vdd ibn 1u
Xpkrum pkrum pkrum vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
Ikrum pkrum vss 16n
Vref vref_src vss {vsup-0.6}
Rref vref_src vref 1k
Cref vref vss 10p

* amplifier, loop broken between the input gate and the rest of the in net
Xcsa vdd vss gate in amp_out ibn csa
Xkrum vdd vss in amp_out vref pkrum krummenacher
Cdet in vss 250f
Cinj in vss 3f
Cout amp_out vss 15f

* probes for the double injection, both zero at DC
Vprobe gate in DC 0 AC 1
Iprobe vss in DC 0 AC 0

.control
set num_threads=1
save gate in amp_out vprobe#branch
op

* inject voltage, then current
ac dec 20 10 10g
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 20 10 10g

* combine the two runs (Middlebrook)
let tv = -ac1.v(in)/ac1.v(gate)
let ix = -ac2.vprobe#branch
let ti = (1 - ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let open_db = db(ac1.v(amp_out)/ac1.v(gate))

meas ac loop_gain_db find loop_db at=100
meas ac open_loop_gain_db find open_db at=100
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=last
let phase_margin_deg = 180 + phase_at_ugf
print phase_margin_deg
.endc
.end
