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
   7.2 MHz in the block bench (about 5 MHz in the channel's stability bench, with the comparator
   load). The 15 MHz of the plan is not reached. The phase margin is 68.8 to 80.3 degrees over the
   four corners (CI run of commit d7d3c24).

ENC of 190 e-
   A MOS capacitor on the cascode gate, the load in strong inversion and less cascode-bias current
   brought it to 178 e- in the block bench and 156 e- in the channel with the first comparator
   (noise bench, typical). The faster comparator loads amp_out with about 20 fF more, and the
   channel now gives 164 e- to 195 e- over the four corners (CI run of commit d7d3c24). The
   plan's 150 e- is not reached, because the Krummenacher devices give about 109 e- (70 e- to
   90 e- budgeted).

No headroom at ff and 70 C
   This crossing of the specification's ranges is not a locked corner. There the input device
   needs only about 0.30 V of VSG, so with vref fixed at vdd - 0.6 V `in` sat high and the
   Krummenacher source device was 106 mV into triode. amp_out rested 38 mV above vref, above bl at
   code 8, and the channel counted nothing. Sizing alone could not fix it, because the tail and the
   source device share the input device's VSG. vref and vth now come from a replica string in
   bias_bank (a PMOS diode at the input device's length and current density, R1 and R2 of rppd,
   and an NMOS sink of 1.5 uA), so vdd - vref is the input device's VSG plus about 0.12 V at every
   corner. The DAC now dumps into vth, so the string current does not move with the code.

Baseline offset of 1.7 mV at ff and 70 C
   With the replica baseline the channel counted at ff and 70 C, but amp_out rested 1.4 mV to
   1.7 mV above vref and the hits bench failed its 1 mV settle check. The Krummenacher mirror,
   three 0.5u/10u devices under a self-cascode top, ran in deep weak inversion (gate at 0.14 V),
   and its output gave 2.4% more than its input. Stacks of 0.5u/40u run near strong inversion and
   bring the offset to 0.2 mV to 0.4 mV at every corner and crossing tried.

Slow settling with the longer mirror
   The longer mirror raised the mirror node to 0.2 V to 0.33 V, and the 1 pF filter capacitor then
   took too long to charge after power-up: amp_out was still 3 mV below vref 50 us after the ramp
   at ss, 70 C. C_F was cut to 0.5 pF, which settles to 0.2 mV, and the lower mirror gm keeps the
   droop during a hit small.

Undershoot of 7 mV after a 27800 e- hit
   The filter capacitor of the Krummenacher mirror was discharged through a mirror in weak
   inversion. With the mirror near strong inversion the undershoot 1 us after 27800 e- is 0.4 mV
   to 1.8 mV over the four corners and ff at 70 C.

Comparator
----------

Tail in triode under the tracking baseline
   With vref at VSG_in + 0.12 V below vdd, the comparator tail (three pbias copies of 2u/2u, VDSAT
   about 0.15 V) kept only 12 mV to 19 mV of margin at ff and 70 C and was in triode at code 15.
   The tail is now one 60u/1u device on pcmp, a wide diode of its own near weak inversion in
   bias_bank, and the input pair was doubled to 28u/1u to lower its VSG. The tail keeps 32 mV to
   71 mV at every crossing at code 8.

Target code near 5 after the comparator change
   The wider pair loads the preamplifier outputs more, so an injected hit needs more overdrive,
   and the mean target code fell to about 5 with vth 8.5 mV above vref (trim bench, typical, four
   samples). R2 was cut so that vth sits 5.2 mV above vref, which puts the mean target code near
   7.6 at typical.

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
   trim bench. vth was first raised to 19 mV above vref, which left the 1500 e- target below
   code 0 (trim bench, typical, two samples).

Slow comparator gave a dynamic threshold
   The first comparator needed 159 mV ns to 247 mV ns of overdrive against a budget of 50, so an
   injected 1500 e- hit needed several mV above the static trip point, and the extra followed the
   pulse shape. A resistor-loaded PMOS preamplifier (gain about 7, 4 ns) ahead of a small second
   pair and a gain stage that conducts only while firing gives 40 mV ns at 10 ns and a delay of
   7.7 ns at 10 mV. Its systematic offset is -0.4 mV and moves less than 0.3 mV over three corners
   (comparator_step). It draws 4.9 uA idle. Its mismatch offset is 1.31 mV rms over 20 kit draws,
   above the 1.2 mV budget.

Static hysteresis left no room for the trim
   With 5 mV of static hysteresis, the release point lies 5 mV below the trip point. At code 0 it
   must stay above the amplifier baseline for every pixel, which pushes vth up, and the 1500 e-
   target then falls near code 0 (trim bench at typical: one sample of 20 stuck high at code 0
   with vth 10 mV above vref). The static hysteresis was replaced by an AC-coupled kick, a
   4.1 fF cap_cmim from outb to inn. When out falls, inn (bl) rises by about 8 mV and decays with
   the 56 kOhm and 0.56 pF on bl, so the threshold is raised for about 100 ns after each pulse.
   The release point equals the trip point at DC. vth is 8 mV above vref.

Untrimmed spread larger than budgeted
   The target code spread with 1.74 codes rms at typical (trim bench, 20 samples), about 2.4 mV
   of threshold against the 1.7 mV of the plan, so 15 steps of 1.0 mV could not cover 3 sigma.
   R_BL was raised from 40 kOhm to 56 kOhm, an LSB of 1.4 mV. The trimmed dispersion grows with
   the LSB (about 29 e- from quantisation alone at 14 uV/e-).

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

Time-step failures with the kit flip-flop
   ngspice stopped with "timestep too small" on vdd as out switched in some runs, more often in
   the trim bench, whose transients start from a fresh operating point at each step. Three
   changes made it rare: the flip-flop supply is a plain source rather than a behavioural one
   that followed vsup, the counter stage is sg13g2_dfrbpq_1 with an inverter from Q to D, and
   gmin is 1e-11. The clock driver on out was cut from 2u/1u to 0.5u/0.25u, which cleared a
   stop on the first hit of the hits bench at ss, -20 C with 20 ns steps. The trim search reruns
   a transient that still stops early with 1 ns steps, and the run fails if that rerun stops too.

Time-step failures after the replica baseline
   The stops came back in the inject bench at typical (3.02 us, later 9.02 us on the extracted
   core) and in the hits bench during the supply ramp (typical, 5.02 us; ss, -20 C, 4.48 us) and at
   hits (ff, 70 C, 66 us; ff, -20 C, 68 us and 78 us). Each stop was reproduced from the run's own
   deck, and the deck was changed one thing at a time. Every stop tried ran through with the
   counter's flip-flop taken off out, while smaller steps, the trapezoidal method, rshunt or a
   stiffer supply only moved the stop or cleared one case and not the next. Four changes together
   let every CI bench and all but one crossing run through:

   - The flip-flop keeps D tied high, so its clock pin loads out as before but its latches do not
     toggle. A later stop named a node inside the kit cell.
   - Its reset is held only while the supply ramps, in the hits bench. A reset edge at 6 ns
     stopped three crossing runs.
   - The bench rail has 0.1 Ohm instead of 10 Ohm. Three runs that stopped through 10 Ohm ran
     through with 0.1 Ohm.
   - The counting benches hold the step to 20 ns. A step of a fiftieth of the run ahead of a
     comparator edge stopped the inject bench.

   One crossing run still stopped on the falling edge of out. The cause behind all of these stops
   was found later (below), and the reset edge has since been dropped as well.

NaN behind the remaining time-step stops
   The stops kept coming back with any change to a deck (the recovery bench at typical stopped at
   1.69 us after its pulse windows were moved, with unchanged values), and each changed deck was a
   new draw. A Verilog-A probe that prints node voltages at every model evaluation (compiled with
   OpenVAF and placed on every node of the comparator, the DAC and the counter's flip-flop) showed
   the cause in that run. Stepping 3.8 ns into the falling edge of out, Newton's iterates on the
   light nodes of the comparator's output stage (outa, outb) and of the flip-flop's clock (out,
   clkneg, clkpos) left the rails, out reached -305 V, the next iterate reached thousands of volts
   and then every node was NaN. ngspice retries a failed step from the last iterate, not from the
   last accepted point, and the OSDI models evaluate at that iterate, so every shorter step started
   from NaN and the run ended with "timestep too small" on vdd, a node named by an earlier
   iteration. The kit's PSP model has no voltage limiting and Newton starts from the last accepted
   point, so the first iterate of a long step into an edge overshoots. Over 24 runs of that deck with the step
   limit varied from 17 ns to 23 ns, every run had such excursions (about 27 time points a run,
   the largest from 10 V to 6.4e6 V). With trtol=1 in place of the default 7 the truncation-error
   control shortens the step before the edge, and the same 24 runs had 1 to 2 excursions each,
   none beyond 4 V, for about 13% more run time. The fixture and the model's amplifier and
   comparator runs now set trtol=1. The recovery run at typical, the hits bench at ss, 70 C with
   res and cap bcs at both supplies, a hits run with a 1 us supply ramp at typical and the
   recovery run at ss, -20 C, bcs, 1.08 V, code 15 now run through (`signoff sim`, commit
   5d3e899).

Reset release of the counter's flip-flop
   With trtol=1 in place, `make crossed` at commit 8b87b31 stopped in one of its 96 runs: the hits bench
   with a 1 us supply ramp at ss, -20 C, res and cap bcs, 1.08 V, 64 nA, at 20.0003 us, where the
   flip-flop's reset was released. The same probe showed the excursions in the flip-flop's own
   nodes (net6, Db, net8 to net10), which carry no wiring capacitance in the kit's netlist, as its
   latch regenerated. Over 12 runs of that deck to 21 us with the step limit varied, the largest
   excursion after 19 us reached 7.6 V to 3.1e6 V with a 10 ns reset edge, 4.8 V to 390 V with
   100 ns, up to 2.4e14 V (and one stop) with 1 us, and none at all with the reset held off. The
   flip-flop only loads out, so its reset is now tied high like its D in every bench.

Stops of the long runs
   trtol=1 made the stops rare but did not remove them. At commit 765e51d every run of
   `make crossed` and every CI bench ran through, but `make rate` (commit f477767) stopped in one of
   its 16 runs (0.25 MHz, tt, 64 nA, at 743 us of a 300-hit stream) and `make leakage` in one of
   its 8 (ss, -20 C, 16 nA, code 0, at 4.04 us of its trial at 1.25 nA, after a trial in which the
   comparator fired several times per hit). Both stops came back from their own decks at commit
   f12eab0.

Charge tolerance too coarse for the light nodes
   The nodes were light but not unreal. Every device of the extracted comparator and of the kit
   flip-flop has its drain and source areas, and the comparator's nodes carry their extracted
   wiring. At typical, out holds 3.9 fF (1.2 fF in the comparator and 2.75 fF of clock pin), outa
   3.1 fF, outb 5.2 fF and the flip-flop's nets 0.7 fF to 7.4 fF. The kit's layout of the
   flip-flop adds 0.8 fF to 4.4 fF of wiring to its larger nets, which the kit's netlist leaves
   out and the fixture now carries. With that wiring the leakage deck that stopped still had 16 to
   31 time points with excursions in each of 7 runs with the step limit varied from 17 ns to 23 ns,
   the largest from 21 V to 406 V (5 to 33 without it, where one run stopped).

   The cause was the step control. ngspice allows each charge a truncation error of reltol times
   the larger of the charge and chgtol, 1e-14 C by default. The charges of these nodes, and of each
   0.13 um device on them, lie well under 10 fC, so their edges never shortened a step, and steps
   of up to 20 ns ran into them. With chgtol=1e-15 the same 7 runs had no excursion, and both
   stopped decks ran to their end, the rate run with no excursion either. chgtol=2e-15 and 3e-15
   still left up to 2 and 6 excursion points a run, and trtol=7 with chgtol=1e-15 stopped the hits
   bench at ss, -20 C, 64 nA, 5.53 us into its supply ramp. The fixture therefore sets
   chgtol=1e-15 and keeps trtol=1. This costs run time: the counting benches (inject, hits at both
   settings, recovery and rate at the four corners) took 1868 s against 1202 s, with the same
   passes and misses, and a trim sample at typical 74 s against 55 s. At commit ae3445d every one
   of the 16 runs of `make rate` and the 8 of `make leakage` ran through.

Wrong operating points in the trim search
   With source stepping in place of gmin stepping, some operating points put amp_out 25 mV below
   its baseline, and the next injection then did not fire. Gmin stepping is back, and the search
   fails when amp_out before the strobe spreads by more than 1 mV over its 16 steps.

Trim bench too slow
   Eleven bisection steps with a reset after each took 70 s to 80 s a sample. The level is now
   altered on its source (no reset), the bracket is 0 V to 0.2 V in 8 steps (15 e-), and the
   strobe comes 50 ns after the operating point, about 25 s a sample at typical.

Trim and pixels samples three to four times over their time
   In the CI run of 765e51d a trim sample took 40 s to 48 s on average and a pixels sample 89 s
   to 116 s, against 20 s and 25 s. A threshold was a bisection of 8 to 10 transients of 0.4 us,
   each in the fixture's tight tolerances and with its own operating point, in an ngspice process
   of its own per bench, and each pixels sample repeated the trim sample's bisection. The
   thresholds now come from tilecount/channel.py, which drives ngspice as a shared library
   (tilecount/spice.py) and loads the circuit once: each code's operating point is found once by
   source stepping and held as a nodeset, a strobe at 20 ns stops at the first edge of out, and
   a bisection to 10 e- starts from an estimate made from the DC margin of bl over amp_out and
   the peak gain of the first strobe. A threshold takes 3 to 9 strobes of about 0.5 s. The
   strobes use ngspice's default reltol and trtol, which give the same threshold as the
   fixture's within 0.3 e- (sample 1 at typical). With trtol=7 a strobe sometimes stops at an
   edge, as the fixture's notes below describe, and is rerun with 1 ns steps: 4 of about 3600
   strobes in the CI run of dc594ee, each of which then finished. A strobe whose reruns all stop
   fails its run.

Thresholds that followed the history of the run
   After a DC sweep that tripped the comparator, later strobes in the same circuit fired 4 e- to
   5 e- lower (sample 1 at typical, 576 e- against 581 e-). Each operating point starts from the
   last solution, and the counter's flip-flop and the stacked nodes of the injection switch's
   NOR gates have DC values that only leakage defines, so they kept the values the sweep left.
   The old bisection had the same dependence on the order of its steps. Every change of code
   now rebuilds the circuit with reset, and DC sweeps run only after the strobes of their code.

Pixels whose threshold at code 0 lies below zero
   At ff, 70 C, sample 17 of the trim bench fires with no injection at code 0 at both supplies,
   because its comparator offset exceeds the margin of bl at code 0. The old bisection counted
   that as a threshold near 7 e- and put the target code too high. Such a pixel is now measured
   at codes 3 and 15 and its target code interpolated between them (11.2 for that sample at
   1.08 V).

Rows that ran the fixture's ikrum
   The trim, model and pixels commands included the fixture after signoff's header, so its
   `.param ikrum=16n` won over a row's `at = {ikrum = 64e-9}`, and a row at the high-rate setting
   would have measured the standard one. Every command deck now repeats the header's parameters
   after its body, prints the value that each of them took, and fails when one differs from the
   row (tilecount/waves.py, circuit and check_settings; tests/test_settings.py).

Leakage bench too slow
   A bisection from 0 to half the Krummenacher current in 0.125 nA steps ran 7 trials of 17 us at
   each code, and a trial far above the tolerance, with the comparator firing many times per hit,
   took up to five times as long as one that passed. The four runs of the CI rows (typical and
   ss, 70 C, at 16 nA and 64 nA) took 1123 core-seconds on a shared machine (commit f12eab0). The
   search now sweeps the leakage at DC first, takes the level at which out rests high as the top
   of the bracket, tries first the level where amp_out lies 1.5 mV under bl, and steps in 0.25 nA.
   A trial ends as soon as it has failed, at a second pulse in a hit window or at out high in an
   empty window. The same four runs took 305 core-seconds with the figures unchanged to within
   0.125 nA (commit ae3445d, with chgtol=1e-15).

Inverted comparator counted as correct
   A planted netlist slip that swaps the comparator inputs was not caught: the comparator then
   rests high and falls during a hit, and its rising edge on the hit's return fell in the same
   window, so every hit still counted once. A window that starts with out high now counts as a
   pulse that is not its own, so such a channel counts no hit and fills every empty window
   (tests/test_pulses.py, case pulses_inverted.txt).

Noise listing
   ngspice gives per-device noise totals only when the noise analysis has a points-per-summary
   argument, and `.save` before `.noise` leaves it with no data. The noise deck gives the
   argument and saves nothing.

Model and search
----------------

The model bench (tilecount/model.py) was run at each locked corner with `signoff sim` on the
commit that changed it. Thresholds are injected, in electrons of nominal Cinj, at codes 0 and 15.

Model fit on a large hit
   The first fit took the gain, rise, return rate and linear range from the 1000 e- peak, the
   2500 e- rise and fall and the 27800 e- return. Matching the large return forced V_lin down to
   24 mV, so the model's 2500 e- peak rose to 32.3 mV against the transistors' 27.2 mV, and the
   threshold at code 15 sat 13.9% low at typical (code 0, 1.3%). The fit now matches the peaks of
   two small hits, and the large hit sets only the return rate.

Gain of the amplifier run 9% above the channel's
   With the 1000 e- and 2500 e- peaks matched, the model's thresholds still sat low at every
   corner, 14.6% and 12.7% at ss, -20 C. In the amplifier run, inn sat 40 mV above vth to keep
   the comparator quiet. Its input pair then carried the whole tail current, the tail followed
   amp_out, and the pair loaded amp_out less than in the channel, where the pair sits near
   balance. The run gave 10.8 uV/e- at ss, -20 C against 9.85 uV/e- in the channel. The amplifier
   run now holds inn at the code-0 threshold for a 350 e- hit and at the code-15 threshold for a
   2000 e- hit, each below its threshold, and gives the channel's gain within 0.3%.

Threshold node pushed by the input pair
   A fast step on inp moves inn (bl) by about 10% of the step through the pair's tail, and R_BL
   drains it in 30 ns to 60 ns. The transistor threshold therefore rises with the pulse, by more
   at code 15 than at code 0, and the comparator's delay after a 25 mV underdrive is twice that
   after 5 mV (68.7 ns against 23.7 ns at 2 mV overdrive, typical). One integrating state with a
   tanh input cannot give both. The model now adds couple x (amp - lowpass(amp)) to its
   threshold, with the share and time constant taken from a 20 mV step in the comparator run,
   and its comparator state is fitted from the delays with that term in place. The model's
   thresholds then lie within 1.2% to 5.3% of the transistors' at the four corners.

Offset fit of a pixel near zero threshold
   In one sample at ss, 70 C the transistors' threshold at code 0 was 45.6 e-. The secant fit of
   the pixel's offset started from a slope of 1/G, 2.5 times too shallow against the peak gain,
   so its first step drove the model below zero threshold, where the comparator fires without a
   hit, and the fit ended 59.7 e- off (`signoff sim` pixels, 20 samples, commit e2b3b0f). The fit
   now steps by the peak gain of the amplifier run until it brackets the target and closes the
   bracket with Brent's method (tests/test_pixels.py, a threshold with a floor).

Fault run stopped by a flat threshold
   The first planted model fault, comparator inn on vth, made the threshold the same at codes 0
   and 15, and the trim bisection then stopped on a division by zero while computing the target
   code, so the fault crashed the bench instead of failing its row. The bisection now prints
   target_code = nan for a threshold that does not move, the trim bench fails with that reason,
   and the model bench reads only the thresholds (447.8% off at code 15, typical).

Search clock doubled in d_cosim
   With the adc_bridge thresholds at 0.4 V and 0.8 V, the clock passed through an unknown level
   on each edge, which Icarus took as a second rising edge, so every wait of the search was
   halved and a search ended at 5.4 us instead of 10.4 us (a stand-in pixel of behavioural
   sources). Both thresholds are now vdd/2. Icarus also runs only once in an ngspice process, so
   the pixels bench gives each search a process of its own.

Injection ratio spoiled by a firing comparator
   The pixels bench took each sample's injection ratio from 300 e- injected and 300 e- from the
   detector at code 0. Seven of the 80 samples of the CI run of 16db643 have a code-0 threshold
   below 320 e- (45.6 e- at the lowest), so out fired during those runs and its kick moved the
   amp_out peaks that the ratio is made of. The ratio is now taken at code 15, where every
   threshold lies above 2000 e-.
