tilecount levels: saturation margin (VDS minus VDSAT) of the stacked devices at the operating point
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

.control
set num_threads=1
op

* csa stack
* The bottom devices of the self-cascode load and mirror run in triode by design, so they are
* printed but left out of the least margin.
let csa_input_mv = @n.xdut.xcore.xcsa.xmin.nsg13_lv_pmos[vsat]*1e3
let csa_cascode_mv = @n.xdut.xcore.xcsa.xmcas.nsg13_lv_pmos[vsat]*1e3
let csa_load_top_mv = @n.xdut.xcore.xcsa.xmloadt.nsg13_lv_nmos[vsat]*1e3
let csa_load_mv = @n.xdut.xcore.xcsa.xmload.nsg13_lv_nmos[vsat]*1e3

* krummenacher stack
let krum_tail_mv = @n.xdut.xcore.xkrum.xmtail.nsg13_lv_pmos[vsat]*1e3
let krum_source_mv = @n.xdut.xcore.xkrum.xmref.nsg13_lv_pmos[vsat]*1e3
let krum_pair_mv = @n.xdut.xcore.xkrum.xmout.nsg13_lv_pmos[vsat]*1e3
let krum_mirror_top_mv = @n.xdut.xcore.xkrum.xmmirt.nsg13_lv_nmos[vsat]*1e3
let krum_mirror_mv = @n.xdut.xcore.xkrum.xmmir3.nsg13_lv_nmos[vsat]*1e3

* comparator stack
let cmp_tail_mv = @n.xdut.xcore.xcmp.xmt.nsg13_lv_pmos[vsat]*1e3
let cmp_pair_mv = @n.xdut.xcore.xcmp.xm1.nsg13_lv_pmos[vsat]*1e3

print csa_input_mv csa_cascode_mv csa_load_top_mv csa_load_mv
print krum_tail_mv krum_source_mv krum_pair_mv krum_mirror_top_mv krum_mirror_mv
print cmp_tail_mv cmp_pair_mv
let margins = vector(9)
let margins[0] = csa_input_mv
let margins[1] = csa_cascode_mv
let margins[2] = csa_load_top_mv
let margins[3] = krum_tail_mv
let margins[4] = krum_source_mv
let margins[5] = krum_pair_mv
let margins[6] = krum_mirror_top_mv
let margins[7] = cmp_tail_mv
let margins[8] = cmp_pair_mv
let min_margin_mv = vecmin(margins)
print min_margin_mv
.endc
.end
