trim_dac code sweep
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias_bank.spice
.include ../../build/netlist/trim_dac.spice

.param supply=1.2
.param window=500n
.temp 27

vsupply vdd 0 {supply}

* pbias from the bias bank, iref as 0.4 V over rppd
vbandgap bandgap 0 0.4
xrref bandgap sense 0 rppd w=0.5e-6 l=78.06e-6 m=1 b=9
vsense sense 0 0
firef iref 0 vsense 1
iikrum ikrum 0 16n
xcsadiode ibn ibn 0 0 sg13_lv_nmos w=0.7u l=10u ng=1 m=1
xbias vdd 0 iref ikrum pbias pkrum ibn vref_bias vth_bias pcmp bias_bank

* vth through 1k with 10 pF
vthsource vthsource 0 {supply-0.6+0.009}
rvth vthsource vth 1k
cvth vth 0 10p

* binary count 0..15 then back to 0, one code per window
vcode0 code0source 0 pulse(0 {supply} {window} 1n 1n {window-1n} {2*window})
vcode1 code1source 0 pulse(0 {supply} {2*window} 1n 1n {2*window-1n} {4*window})
vcode2 code2source 0 pulse(0 {supply} {4*window} 1n 1n {4*window-1n} {8*window})
vcode3 code3source 0 pulse(0 {supply} {8*window} 1n 1n {8*window-1n} {16*window})
rcode0 code0source code0 1k
rcode1 code1source code1 1k
rcode2 code2source code2 1k
rcode3 code3source code3 1k

vdacsense vdd vdd_dac 0
xdac vdd_dac 0 vth bl code0 code1 code2 code3 pbias trim_dac

* comparator input and wire
cbl bl 0 20f

.control
set num_threads=1
save vdd bl vth vdacsense#branch v(xdac.tap0) v(xdac.tap1) v(xdac.tap2) v(xdac.tap3)
tran 1n 8.5u
let window = 500n
let dv = v(bl)-v(vth)

* level at the end of every window
let level = vector(17)
let k = 0
while k < 17
  let tend = (k+1)*window-5n
  meas tran vend find dv at=$&tend
  let level[k] = vend
  let k = k+1
end

let lsb = (level[15]-level[0])/15
let lsb_mv = lsb*1e3
let k = 0
while k < 16
  let mv = level[k]*1e3
  echo "bl_minus_vth_code$&k = $&mv"
  let k = k+1
end

* endpoint DNL and INL
let dnl = vector(16)*0
let inl = vector(16)*0
let k = 1
while k < 16
  let dnl[k] = (level[k]-level[k-1])/lsb-1
  let inl[k] = (level[k]-level[0])/lsb-k
  let k = k+1
end
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))

* settling to 0.1 LSB after every code change
let settling = vector(16)*0
let k = 1
while k < 17
  let tstart = k*window
  let tstop = (k+1)*window-5n
  let final = level[k]
  let err = abs(dv-final)
  let limit = 0.1*lsb
  let tlast = tstart
  meas tran tlast when err=$&limit cross=last from=$&tstart to=$&tstop
  let settling[k-1] = tlast-tstart
  let k = k+1
end
let settling_max_ns = vecmax(settling)*1e9

* supply current and unit headroom at code 15
let idac = i(vdacsense)
let t14 = 15*window
let t15 = 16*window-5n
meas tran idac_avg avg idac from=$&t14 to=$&t15
let supply_ua = idac_avg*1e6
let vsd = v(vdd)-v(xdac.tap3)
meas tran vsd_msb find vsd at=$&t15
let unit_vsd_code15_mv = vsd_msb*1e3

print lsb_mv dnl_max_lsb inl_max_lsb settling_max_ns supply_ua unit_vsd_code15_mv
.endc
.end
