* trim_dac block run for the channel model
* bias_bank makes pbias and vth, and the DAC dumps into vth as in the channel.
.param c0=0 c1=0 c2=0 c3=0

.include bias.inc

* the csa input diode on ibn_csa
xcsadiode ibn_csa ibn_csa 0 0 sg13_lv_nmos w=0.7u l=10u ng=1 m=1

* code bits
bc0 code0 0 v={c0}*v(vdd)
bc1 code1 0 v={c1}*v(vdd)
bc2 code2 0 v={c2}*v(vdd)
bc3 code3 0 v={c3}*v(vdd)
xdac vdd 0 vth bl code0 code1 code2 code3 pbias trim_dac

.option gmin=1e-11 itl1=500 noinit
.control
set num_threads=1

* bl above vth at code 0 and at each single bit
op
let level_0_mv = (v(bl) - v(vth))*1e3
print level_0_mv
set level = $&level_0_mv
foreach bit 0 1 2 3
  alterparam c{$bit}=1
  reset
  op
  let step_{$bit}_mv = (v(bl) - v(vth))*1e3 - $level
  print step_{$bit}_mv
  alterparam c{$bit}=0
end
.endc
