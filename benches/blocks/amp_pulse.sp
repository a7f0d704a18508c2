amplifier pulse response
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/csa.spice
.include ../../build/netlist/krummenacher.spice
.temp 27
.param vsup=1.2 qe=1.602e-19

* supply and bias
Vdd vdd 0 {vsup}
Vss vss 0 0
Iibn vdd ibn 1u
Xpkrum pkrum pkrum vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
Ikrum pkrum vss 16n
Vref vref_src vss {vsup-0.6}
Rref vref_src vref 1k
Cref vref vss 10p

* amplifier
Xcsa vdd vss in in amp_out ibn csa
Xkrum vdd vss in amp_out vref pkrum krummenacher

* detector, injection capacitor and comparator input
Cdet in vss 250f
Cinj in vss 3f
Cout amp_out vss 15f

* detector hits, 10 ns of charge each
Ihit1 in vss PULSE(0 {1500*qe/10n} 2u 1n 1n 9n 100u)
Ihit2 in vss PULSE(0 {3500*qe/10n} 7u 1n 1n 9n 100u)
Ihit3 in vss PULSE(0 {27800*qe/10n} 12u 1n 1n 9n 100u)
Ihit4 in vss PULSE(0 {3500*qe/10n} 13u 1n 1n 9n 100u)

.control
set num_threads=1
save amp_out vref in vdd xkrum.tail xkrum.mirror vdd#branch
tran 0.5n 16u

* baseline and supply
meas tran base find v(amp_out) at=1.95u
meas tran vref_dc find v(vref) at=1.95u
meas tran idd avg vdd#branch from=1u to=1.95u
let baseline_mv = (base - vref_dc)*1e3
let supply_ua = -idd*1e6
print baseline_mv supply_ua

* headroom of the Krummenacher source device and its tail
meas tran vdd_dc find v(vdd) at=1.95u
meas tran vin_dc find v(in) at=1.95u
meas tran vtail_dc find v(xkrum.tail) at=1.95u
let vsg_input_mv = (vdd_dc - vin_dc)*1e3
let vsd_krum_ref_mv = (vtail_dc - vin_dc)*1e3
let vsd_krum_tail_mv = (vdd_dc - vtail_dc)*1e3
print vsg_input_mv vsd_krum_ref_mv vsd_krum_tail_mv

* small hits
meas tran peak1 max v(amp_out) from=2u to=3u
meas tran peak2 max v(amp_out) from=7u to=8u
let gain_1500_uv_per_e = (peak1 - base)/1500*1e6
let gain_3500_uv_per_e = (peak2 - base)/3500*1e6
let swing_3500_mv = (peak2 - base)*1e3
print gain_1500_uv_per_e gain_3500_uv_per_e swing_3500_mv
let level10 = base + 0.1*(peak2 - base)
let level90 = base + 0.9*(peak2 - base)
meas tran t10 when v(amp_out)=$&level10 rise=1 from=7u
meas tran t90 when v(amp_out)=$&level90 rise=1 from=7u
let rise_10_90_ns = (t90 - t10)*1e9
print rise_10_90_ns

* big hit and the hit 1 us after it
meas tran peak3 max v(amp_out) from=12u to=12.5u
let level_top = base + 0.98*(peak3 - base)
meas tran tpeak3 when v(amp_out)=$&level_top rise=1 from=12u
let level_back = base + 2m
meas tran tback when v(amp_out)=$&level_back fall=1 from=$&tpeak3
let big_swing_mv = (peak3 - base)*1e3
let return_ns = (tback - tpeak3)*1e9
meas tran before4 find v(amp_out) at=13u
let undershoot_1us_mv = (base - before4)*1e3
meas tran peak4 max v(amp_out) from=13u to=13.5u
let next_peak_mv = (peak4 - base)*1e3
print big_swing_mv return_ns undershoot_1us_mv next_peak_mv

* sag of the Krummenacher mirror gate while C_F holds it
meas tran mirror_dc find v(xkrum.mirror) at=11.95u
meas tran mirror_low min v(xkrum.mirror) from=12u to=13u
let mirror_drop_mv = (mirror_dc - mirror_low)*1e3
print mirror_drop_mv
.endc
.end
