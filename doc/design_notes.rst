Design notes
============

Each entry is a design failure met while building tilecount, with its cause and the fix. The
figures are from the block benches in benches/blocks or from `signoff sim` on the channel
benches, at the corner named.

Amplifier
---------

Cascode bias too low
   Two 0.5u/10u PMOS diodes in series at 0.5 uA gave 0.98 V of VSG and left the cascode gate
   at 0.22 V. One 1u/10u diode replaced them.

Krummenacher loop open at DC
   The mirror output gate sat on a floating net, so amp_out rested 125 mV above vref. The net
   was connected.

Systematic baseline offset of 11.5 mV
   A single 1.6u/10u NMOS mirror in weak inversion went from 8.0 nA to 10.8 nA as its drain
   moved from 0.13 V to 0.75 V. Wide self-cascode top devices and a three-device series stack
   on both sides bring the offset to 0.66 mV (amp_pulse, typical).

Load current 8.1 uA instead of 6 uA
   The 1u diode and the 6u load differed in narrow-width behaviour. Both now use fingers of the
   same width at the same current density.

Open-loop gain of 37 dB
   The 4 um NMOS load had about 0.7 MOhm of output resistance. A self-cascode load with a long
   bottom device gives 59.7 dB.

Crossover of 2.7 MHz
   amp_out carried about 110 fF. The Krummenacher pair gates added 59 fF, and the load's
   gate-drain capacitance was multiplied through the ibn mirror, whose gate is not an AC ground
   above about 6 MHz. A 10u/10u MOS capacitor on ibn and a 1u/6u pair raised the crossover to
   7.2 MHz in the block bench (5.2 MHz in the channel's stability bench, with the comparator
   load). The 15 MHz of the plan is not reached. The phase margin is 81.6 degrees.

ENC of 190 e-
   A MOS capacitor on the cascode gate, the load in strong inversion and less cascode-bias current
   brought it to 178 e- in the block bench and 156 e- in the channel (noise bench, typical). The
   plan's 150 e- is not reached, because the Krummenacher devices give about 109 e- (70 e- to
   90 e- budgeted).

Undershoot of 7 mV after a 27800 e- hit
   The filter capacitor of the Krummenacher mirror is discharged through a mirror in weak
   inversion. The plan's 3 mV needs about 3 pF or a mirror with lower gm/I. Not fixed: the
   3500 e- hit that follows still reaches 35 mV to 45 mV, and recovery_next is met.

Comparator
----------

Mirror pole with 20 um2 loads
   Loads of 2u/10u (about 130 fF each) gave 73 ns of delay. Narrow long loads (0.3u/10u) keep
   the load share of the offset at about 0.6 mV with a sixth of the gate area.

Tail of 1 uA too slow
   The delay was 36 ns to 43 ns. The tail was doubled to 2 uA.

Hysteresis switched from the second stage
   Gating the hysteresis switch from node c started the feedback before out switched, which
   moved the rising trip point by 2 mV to 3 mV. The switch is now gated from outb.

Slow out edge stopped the simulator
   out rose in 87 ns on a slow input, and the kit flip-flop on it made ngspice stop with
   "timestep too small" on the sixth injection of the inject bench. A clock driver inverter
   (M13, M14) now gives out a sharp edge.

Comparator stuck high at code 0
   With vth 9 mV above vref, the falling trip point (rising trip point minus 5 mV of hysteresis,
   with a systematic offset of -5.35 mV) lay below the amplifier baseline at code 0. The
   comparator then had two stable states at the operating point, which failed to converge in the
   trim bench. vth was raised to 19 mV above vref.

Bias, DAC and injection
-----------------------

DAC unit current 10% high
   A 1u/40u unit mirrored from the 2u/2u diode gave 27.5 nA, because the long device carries
   more current per square. The unit is 1u/44u (24.9 nA at typical).

Thin dead time in the injection switch
   The first non-overlap generator gave 80 ps. The first inverter after each NOR gate has
   l = 0.5u, which gives 139 ps at typical and 90 ps at ff, -20 C.

Slow bias start-up
   pbias settles in about 4 us and pkrum in about 6 us, held back by the gate capacitance of the
   DAC units and by 16 nA charging the pkrum filter. The pkrum filter capacitor was cut to 100 fF.
   Both settle well inside the 50 us that the hits bench allows.

Benches
-------

Noise listing
   ngspice gives per-device noise totals only when the noise analysis has a points-per-summary
   argument, and `.save` before `.noise` leaves it with no data. The noise deck gives the
   argument and saves nothing.
