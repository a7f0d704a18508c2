* detector hits of the amplifier runs
* 350 e- at 0.1 us, 2000 e- at 1.2 us and 27800 e- at 1.5 us, each 10 ns long, into node in of
* each instance of hits
.param electron=1.602177e-19
.subckt hits in
idet in 0 pwl(0 0
+ 0.1u 0 0.101u {350*electron/10n} 0.110u {350*electron/10n} 0.111u 0
+ 1.2u 0 1.201u {2000*electron/10n} 1.210u {2000*electron/10n} 1.211u 0
+ 1.5u 0 1.501u {27800*electron/10n} 1.510u {27800*electron/10n} 1.511u 0)
.ends hits
