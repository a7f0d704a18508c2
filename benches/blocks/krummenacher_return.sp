krummenacher return current during a hit
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* supply and tail bias from a bench diode
vsup vdd 0 {vdd}
xbias pkrum pkrum vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
ikrum pkrum 0 16n

* input held at rest, one input-device VSG below vdd, and amp_out resting on vref
.include baseline.inc
erest in_source 0 rest 0 1
vin in in_source 0
vref vref baseline 0
vout amp_out baseline pulse(0 0.1 100n 1n 1n 10u 20u)

xdut vdd 0 in amp_out vref pkrum krummenacher

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vin)
tran 1n 700n

* current from the cell into in, 500 ns after the step
meas tran iret find i(vin) at=601n
let return_na = iret*1e9
print return_na
.endc
.end
