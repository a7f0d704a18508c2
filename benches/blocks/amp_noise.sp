amplifier noise and charge gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/csa.spice
.include ../../build/netlist/krummenacher.spice
.temp 27
.param vsup=1.2 qe=1.602e-19

* KLU gives wrong .noise results, so the sparse solver is set here.
.option sparse

* supply and bias
Vdd vdd 0 {vsup}
Vss vss 0 0
Iibn vdd ibn 1u
Xpkrum pkrum pkrum vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
Ikrum pkrum vss 16n
Vref vref_src vss {vsup-0.6}
Rref vref_src vref 1k
Cref vref vss 10p

* amplifier and loads
Xcsa vdd vss in in amp_out ibn csa
Xkrum vdd vss in amp_out vref pkrum krummenacher
Cdet in vss 250f
Cinj in vss 3f
Cout amp_out vss 15f

* detector, one 3500 e- hit
Idet in vss DC 0 AC 1 PULSE(0 {3500*qe/10n} 2u 1n 1n 9n 100u)

.control
set num_threads=1

* integrated output noise
noise v(amp_out) Idet dec 20 100 10g 1
setplot noise2
let noise_v_rms = onoise_total

* ngspice does not accept the per-device totals in a let expression, so each
* group is summed from its channel, flicker and induced gate terms.
let input_flicker_v = onoise_total_n.xcsa.xmin.nsg13_lv_pmos_flicker
let input_v = 0
let input_v = input_v + onoise_total_n.xcsa.xmin.nsg13_lv_pmos_idid^2
let input_v = input_v + onoise_total_n.xcsa.xmin.nsg13_lv_pmos_flicker^2
let input_v = input_v + onoise_total_n.xcsa.xmin.nsg13_lv_pmos_igig^2
let input_v = sqrt(input_v)
let load_v = 0
let load_v = load_v + onoise_total_n.xcsa.xmload.nsg13_lv_nmos_idid^2
let load_v = load_v + onoise_total_n.xcsa.xmload.nsg13_lv_nmos_flicker^2
let load_v = load_v + onoise_total_n.xcsa.xmload.nsg13_lv_nmos_igig^2
let load_v = load_v + onoise_total_n.xcsa.xmloadt.nsg13_lv_nmos_idid^2
let load_v = load_v + onoise_total_n.xcsa.xmloadt.nsg13_lv_nmos_flicker^2
let load_v = load_v + onoise_total_n.xcsa.xmloadt.nsg13_lv_nmos_igig^2
let load_v = sqrt(load_v)
let cascode_v = 0
let cascode_v = cascode_v + onoise_total_n.xcsa.xmcas.nsg13_lv_pmos_idid^2
let cascode_v = cascode_v + onoise_total_n.xcsa.xmcas.nsg13_lv_pmos_flicker^2
let cascode_v = cascode_v + onoise_total_n.xcsa.xmcas.nsg13_lv_pmos_igig^2
let cascode_v = sqrt(cascode_v)
let csa_bias_v = 0
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmdiode.nsg13_lv_nmos_idid^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmdiode.nsg13_lv_nmos_flicker^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmdiode.nsg13_lv_nmos_igig^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmdiodet.nsg13_lv_nmos_idid^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmdiodet.nsg13_lv_nmos_flicker^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmdiodet.nsg13_lv_nmos_igig^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmcasn.nsg13_lv_nmos_idid^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmcasn.nsg13_lv_nmos_flicker^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmcasn.nsg13_lv_nmos_igig^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmcasp.nsg13_lv_pmos_idid^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmcasp.nsg13_lv_pmos_flicker^2
let csa_bias_v = csa_bias_v + onoise_total_n.xcsa.xmcasp.nsg13_lv_pmos_igig^2
let csa_bias_v = sqrt(csa_bias_v)
let krum_pair_v = 0
let krum_pair_v = krum_pair_v + onoise_total_n.xkrum.xmref.nsg13_lv_pmos_idid^2
let krum_pair_v = krum_pair_v + onoise_total_n.xkrum.xmref.nsg13_lv_pmos_flicker^2
let krum_pair_v = krum_pair_v + onoise_total_n.xkrum.xmref.nsg13_lv_pmos_igig^2
let krum_pair_v = krum_pair_v + onoise_total_n.xkrum.xmout.nsg13_lv_pmos_idid^2
let krum_pair_v = krum_pair_v + onoise_total_n.xkrum.xmout.nsg13_lv_pmos_flicker^2
let krum_pair_v = krum_pair_v + onoise_total_n.xkrum.xmout.nsg13_lv_pmos_igig^2
let krum_pair_v = sqrt(krum_pair_v)
let krum_tail_v = 0
let krum_tail_v = krum_tail_v + onoise_total_n.xkrum.xmtail.nsg13_lv_pmos_idid^2
let krum_tail_v = krum_tail_v + onoise_total_n.xkrum.xmtail.nsg13_lv_pmos_flicker^2
let krum_tail_v = krum_tail_v + onoise_total_n.xkrum.xmtail.nsg13_lv_pmos_igig^2
let krum_tail_v = sqrt(krum_tail_v)
let krum_mirror_v = 0
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmirt.nsg13_lv_nmos_idid^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmirt.nsg13_lv_nmos_flicker^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmirt.nsg13_lv_nmos_igig^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir1.nsg13_lv_nmos_idid^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir1.nsg13_lv_nmos_flicker^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir1.nsg13_lv_nmos_igig^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir2.nsg13_lv_nmos_idid^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir2.nsg13_lv_nmos_flicker^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir2.nsg13_lv_nmos_igig^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir3.nsg13_lv_nmos_idid^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir3.nsg13_lv_nmos_flicker^2
let krum_mirror_v = krum_mirror_v + onoise_total_n.xkrum.xmmir3.nsg13_lv_nmos_igig^2
let krum_mirror_v = sqrt(krum_mirror_v)
let krum_diode_v = 0
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiodet.nsg13_lv_nmos_idid^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiodet.nsg13_lv_nmos_flicker^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiodet.nsg13_lv_nmos_igig^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode1.nsg13_lv_nmos_idid^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode1.nsg13_lv_nmos_flicker^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode1.nsg13_lv_nmos_igig^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode2.nsg13_lv_nmos_idid^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode2.nsg13_lv_nmos_flicker^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode2.nsg13_lv_nmos_igig^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode3.nsg13_lv_nmos_idid^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode3.nsg13_lv_nmos_flicker^2
let krum_diode_v = krum_diode_v + onoise_total_n.xkrum.xmdiode3.nsg13_lv_nmos_igig^2
let krum_diode_v = sqrt(krum_diode_v)
let pkrum_diode_v = 0
let pkrum_diode_v = pkrum_diode_v + onoise_total_n.xpkrum.nsg13_lv_pmos_idid^2
let pkrum_diode_v = pkrum_diode_v + onoise_total_n.xpkrum.nsg13_lv_pmos_flicker^2
let pkrum_diode_v = pkrum_diode_v + onoise_total_n.xpkrum.nsg13_lv_pmos_igig^2
let pkrum_diode_v = sqrt(pkrum_diode_v)

* peak charge gain of the same deck
save amp_out
tran 0.5n 4u
meas tran base find v(amp_out) at=1.95u
meas tran peak max v(amp_out) from=2u to=3u
let gain_uv_per_e = (peak - base)/3500*1e6

* noise in electrons
let gain = (peak - base)/3500
let enc_e = noise2.noise_v_rms/gain
let enc_input_e = noise2.input_v/gain
let enc_input_flicker_e = noise2.input_flicker_v/gain
let enc_load_e = noise2.load_v/gain
let enc_cascode_e = noise2.cascode_v/gain
let enc_csa_bias_e = noise2.csa_bias_v/gain
let enc_krum_pair_e = noise2.krum_pair_v/gain
let enc_krum_tail_e = noise2.krum_tail_v/gain
let enc_krum_mirror_e = noise2.krum_mirror_v/gain
let enc_krum_diode_e = noise2.krum_diode_v/gain
let enc_pkrum_diode_e = noise2.pkrum_diode_v/gain
print noise2.noise_v_rms noise2.input_v noise2.load_v noise2.cascode_v noise2.csa_bias_v
print noise2.krum_pair_v noise2.krum_tail_v noise2.krum_mirror_v noise2.krum_diode_v noise2.pkrum_diode_v
print gain_uv_per_e enc_e
print enc_input_e enc_input_flicker_e enc_load_e enc_cascode_e enc_csa_bias_e
print enc_krum_pair_e enc_krum_tail_e enc_krum_mirror_e enc_krum_diode_e enc_pkrum_diode_e
.endc
.end
