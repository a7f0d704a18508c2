bias_bank dc levels and start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias_bank.spice

.param supply=1.2
.temp 27

* supply ramp
vsupply vdd 0 pwl(0 0 1u {supply})

* iref as 0.4 V over rppd, copied into the pin
vbandgap bandgap 0 pwl(0 0 1u 0.4)
xrref bandgap sense 0 rppd w=0.5e-6 l=78.06e-6 m=1 b=9
vsense sense 0 0
firef iref 0 vsense 1

* ikrum sink
iikrum ikrum 0 pwl(0 0 1u 16n)

xbias vdd 0 iref ikrum pbias pkrum ibn_csa vref vth pcmp bias_bank

* csa input diode on ibn_csa
vibn ibn_csa ibn 0
xcsadiode ibn ibn 0 0 sg13_lv_nmos w=0.7u l=10u ng=1 m=1

* pcmp load: comparator tail
xtail tail pcmp vdd vdd sg13_lv_pmos w=60u l=1u ng=6 m=1
vtail tail 0 0.6

* pbias loads: DAC units
xunit1 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit2 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit3 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit4 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit5 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit6 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit7 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit8 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit9 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit10 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit11 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit12 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit13 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit14 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
xunit15 unit pbias vdd vdd sg13_lv_pmos w=1u l=44u ng=1 m=1
vunit unit 0 0.62

* pkrum load: krummenacher tail
xkrum krum pkrum vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
vkrum krum 0 0.65

* wires
cwirepbias pbias 0 20f
cwirepkrum pkrum 0 20f

.control
set num_threads=1
save vdd iref ikrum pbias pkrum vibn#branch vsense#branch vsupply#branch
tran 5n 20u

* levels after settling
let vsg_iref = v(vdd)-v(iref)
let vsg_ikrum = v(vdd)-v(ikrum)
let isupply = -i(vsupply)
meas tran vsg_iref_end find vsg_iref at=19.5u
meas tran vsg_ikrum_end find vsg_ikrum at=19.5u
meas tran iref_end find i(vsense) at=19.5u
meas tran ibn_end find i(vibn) at=19.5u
meas tran pbias_end find v(pbias) at=19.5u
meas tran pkrum_end find v(pkrum) at=19.5u
meas tran supply_end find isupply at=19.5u
let vsg_pbias_diode = vsg_iref_end
let vsg_pkrum_diode = vsg_ikrum_end
let iref_ua = iref_end*1e6
let ibn_csa_ua = ibn_end*1e6
let pbias_v = pbias_end
let pkrum_v = pkrum_end
let supply_ua = supply_end*1e6

* start-up to within 1 mV of the final VSG, counted from the end of the ramp
let vsg_pbias = v(vdd)-v(pbias)
let vsg_pkrum = v(vdd)-v(pkrum)
let target_pbias = v(vdd)[length(vsg_pbias)-1]-pbias_end-1m
let target_pkrum = v(vdd)[length(vsg_pkrum)-1]-pkrum_end-1m
meas tran settled_pbias when vsg_pbias=$&target_pbias rise=last
meas tran settled_pkrum when vsg_pkrum=$&target_pkrum rise=last
let startup_pbias_us = (settled_pbias-1u)*1e6
let startup_pkrum_us = (settled_pkrum-1u)*1e6

print vsg_pbias_diode vsg_pkrum_diode iref_ua ibn_csa_ua pbias_v pkrum_v supply_ua startup_pbias_us startup_pkrum_us
.endc
.end
