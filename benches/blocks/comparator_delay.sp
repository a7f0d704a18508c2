comparator delay at 10 mV overdrive
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 offset=0.017
.param low=-0.03 high=0.03 start=1u edge=30u stop=31u

* supply and bias diodes copied from the bias bank
vsup vdd 0 {vdd}
xbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
ibias pbias 0 1u
xcmpbias pcmp pcmp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=1
icmp pcmp 0 1u

* inn through the DAC resistor, offset above the channel baseline, inp through 1 kOhm
.include baseline.inc
vinn innsource baseline {offset}
rinn innsource inn 56k
vinp inpsource baseline pwl(0 {offset+low} {start} {offset+low} {start+edge} {offset+high} {stop} {offset+high})
rinp inpsource inp 1k

xdut vdd 0 inp inn out pbias pcmp comparator
cload out 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save out inpsource innsource vdd

* find the rising trip point on a 2 mV/us ramp
* Keep the step at 5 ns or less, or ngspice stops with timestep too small at the output edge.
tran 2n 31u 0 5n
let vhalf = v(vdd)[0]/2
meas tran tup when v(out)=vhalf rise=1
* Take the trip from the sources, because the output edge kicks inn through CH.
let difference = v(inpsource)-v(innsource)
meas tran trip find difference at=tup
let trip_mv = trip*1000
print trip_mv

* step from 10 mV below the trip to 10 mV above it, 1 ns edge at 0.5 us
let level = trip - 0.01
alterparam low = $&level
let level = trip + 0.01
alterparam high = $&level
alterparam start = 0.5u
alterparam edge = 1n
alterparam stop = 1u
reset
tran 0.1n 1u 0 5n
let vhalf = v(vdd)[0]/2
meas tran tout when v(out)=vhalf rise=1
let delay_ns = (tout - 0.5005u)*1e9
print delay_ns
.endc
.end
