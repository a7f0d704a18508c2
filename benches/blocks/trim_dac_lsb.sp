trim_dac LSB: bl minus vth over codes 0 to 15, endpoint fit
.param window=250n

* feed the cell
vsupply vdd 0 {vdd}

* make pbias from a diode that carries iref, 0.4 V over rppd
vbandgap bandgap 0 0.4
xrref bandgap rsense 0 rppd w=0.5e-6 l=78.06e-6 b=9 m=1
vrsense rsense 0 0
firef pbias 0 vrsense 1
xdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* hold vth 5 mV above the channel baseline, where the dump current goes
.include baseline.inc
vthsource vthsource baseline 5m
rvth vthsource vth 100

* count from 0 to 15, one code per window, with edges through 1k
vcode0 code0source 0 pulse(0 {vdd} {window} 1n 1n {window-1n} {2*window})
vcode1 code1source 0 pulse(0 {vdd} {2*window} 1n 1n {2*window-1n} {4*window})
vcode2 code2source 0 pulse(0 {vdd} {4*window} 1n 1n {4*window-1n} {8*window})
vcode3 code3source 0 pulse(0 {vdd} {8*window} 1n 1n {8*window-1n} {16*window})
rcode0 code0source code0 1k
rcode1 code1source code1 1k
rcode2 code2source code2 1k
rcode3 code3source code3 1k

xdac vdd 0 vth bl code0 code1 code2 code3 pbias trim_dac

* load bl with the comparator input and its wire
cbl bl 0 20f

.control
set num_threads=1
save bl vth
tran 1n 4u

* measure the endpoint LSB from the ends of the code 0 and code 15 windows
let dv = v(bl)-v(vth)
meas tran level0 find dv at=245n
meas tran level15 find dv at=3.995u
let lsb_mv = (level15-level0)/15*1e3
print lsb_mv
.endc
.end
