* trim_dac block run for the channel model
* bias_bank makes pbias and vth, and the DAC dumps into vth as in the channel.

.include bias.inc

* the csa input diode on ibn_csa
xcsadiode ibn_csa ibn_csa 0 0 sg13_lv_nmos w=0.7u l=10u ng=1 m=1

* code bits: none while vselect is 0, and bit k alone while it is k + 1
vselect select 0 0
bc0 code0 0 v=(abs(v(select) - 1) < 0.5) ? v(vdd) : 0
bc1 code1 0 v=(abs(v(select) - 2) < 0.5) ? v(vdd) : 0
bc2 code2 0 v=(abs(v(select) - 3) < 0.5) ? v(vdd) : 0
bc3 code3 0 v=(abs(v(select) - 4) < 0.5) ? v(vdd) : 0
xdac vdd 0 vth bl code0 code1 code2 code3 pbias trim_dac

.option gmin=1e-11 itl1=500 noinit noopiter
.control
set num_threads=1
save bl vth

* bl above vth at code 0 and at each single bit, in one sweep
dc vselect 0 4 1
let level = (v(bl) - v(vth))*1e3
let level_0_mv = level[0]
print level_0_mv
foreach bit 0 1 2 3
  let step_{$bit}_mv = level[$bit + 1] - level_0_mv
  print step_{$bit}_mv
end
.endc
