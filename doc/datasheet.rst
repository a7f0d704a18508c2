tilecount datasheet
===================

tilecount is the hit-counting channel of one pixel of an ion-beam monitor on IHP SG13G2. It counts
every proton from 3500 e- up with one rail-to-rail pulse per hit, and a 4-bit trim DAC, set by a
binary search on test-charge injection, brings every pixel's threshold to 1500 e-. The channel is
built from sg13_lv devices and runs from 1.08 V to 1.32 V and from -20 C to 70 C with one set of
bias settings.

Design
------

A charge-sensitive amplifier integrates the detector charge on a 10 fF cap_cmim (Cf). Its PMOS
input device sits at vdd with a PMOS cascode and a self-cascode NMOS load, so a hit, which takes
electrons into `in`, makes amp_out rise. A Krummenacher feedback holds amp_out at its baseline
vref at DC, takes up the detector's leakage current, and returns amp_out to vref after a hit at a
constant current of about ikrum/2. Its mirror is filtered by a 0.5 pF capacitor (C_F). A two-stage comparator compares amp_out with the
pixel's threshold node bl and drives the counter's first flip-flop. After each pulse, a 4.1 fF
kick from its output stage raises bl by about 8 mV for about 100 ns, so a slow return through the
threshold does not count twice.

bl is a global threshold vth lifted by a 4-bit binary-weighted current DAC through R_BL (56 kOhm
rppd). vth and the amplifier baseline vref come from a replica string in the bias bank: a copy of
the input device at its current density, two rppd resistors and an NMOS sink. vdd - vref therefore
follows the input device's VSG plus about 0.12 V at every corner, which keeps every stacked
device of the amplifier, the Krummenacher pair and the comparator in saturation, and vth lies a
corner-free 5.2 mV above vref. The design is ratiometric. The reference current is a voltage over
an rppd resistor and the DAC and the string drive rppd resistors, so the trim step in volts does
not follow the resistor corner. Cinj and Cf are both cap_cmim, so an injected charge gives the
same step at every capacitor corner.

.. code-block:: text

                    Cf 10 fF (cap_cmim)
               +-----------||-----------+
               |                        |
    in --+-----+---[ csa ]--------------+---- amp_out ---[+ comparator ]--- out (counter)
         |     |                        |                |              |
    Cdet |     +--[ krummenacher ]------+        bl -----[-             ]
    250f |          vref, pkrum                   |
         |                                  [ trim_dac ] code0..3, R_BL 56 kOhm into vth
    Cinj +--[ inject_switch ] inj, vinj
    3 fF
           [ bias_bank ] iref 1 uA, ikrum 16 nA -> pbias, pkrum, pcmp, ibn_csa,
                         replica string -> vref, vth (vth 5.2 mV above vref)

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
     - View
     - Area
   * - bias_bank
     - PMOS diodes for iref and ikrum, mirror outputs, comparator tail diode, replica string for
       vref and vth
     - schematic
     -
   * - csa
     - input device 20u/0.35u at 6 uA, cascode, self-cascode load, Cf
     - drawn (Magic)
     - 848 um2
   * - krummenacher
     - PMOS pair 1u/6u on a 16 nA tail, NMOS mirror of 0.5u/40u stacks, C_F 0.5 pF
     - drawn (Magic)
     - 1084 um2
   * - comparator
     - resistor-loaded 28u/1u PMOS preamplifier on a 60u/1u tail, second pair, gain stage,
       output buffer, kick capacitor
     - drawn (Magic)
     - 1095 um2
   * - trim_dac
     - fifteen 25 nA PMOS units steered to bl or into vth, R_BL 56 kOhm
     - drawn (Magic)
     - 2368 um2
   * - inject_switch
     - Cinj of 2.99 fF switched between vinj and vss with break-before-make
     - schematic
     -
   * - trim_search
     - binary search of the trim code (SystemVerilog, 26 flip-flops)
     - placed and routed (OpenROAD)
     - 2602 um2 of cells

Ports
-----

.. list-table:: Channel (spice/tilecount.spice, subcircuit tilecount)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - iref
     - input
     - 1 uA sunk by the bias, made as 0.4 V over an rppd resistor
   * - ikrum
     - input
     - Krummenacher tail current sunk by the bias: 16 nA (standard setting) or 64 nA (high-rate
       setting), changed only while counting is gated (see Krummenacher setting)
   * - vref, vth
     - output
     - amplifier baseline and global threshold, made inside, for probing only
   * - in
     - inout
     - detector node (250 fF and the detector current)
   * - inj, vinj
     - input
     - injection strobe (logic level) and injection level (0 V to 0.35 V). The charge is injected
       on the rising edge of inj. Change vinj only while inj is high (see Injection level)
   * - code0 to code3
     - input
     - trim code, logic levels, code3 the MSB
   * - out
     - output
     - one pulse per hit, clock of the counter's first flip-flop

.. list-table:: Search logic (rtl/trim_search.sv, module trim_search)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low; code goes to 8
   * - start
     - input
     - starts a search when sampled high while idle, ignored while busy
   * - out
     - input
     - the channel's out, clock of the catch flip-flop
   * - code[3:0]
     - output
     - trim code to the channel, held after the search
   * - inj
     - output
     - injection strobe to the channel
   * - busy, done
     - output
     - busy during the 100 clocks of a search, done from its end to the next start

Biasing
-------

Supply the channel from 1.08 V to 1.32 V. Sink 1 uA from iref, made as 0.4 V over a kit rppd
resistor (w = 0.5 um, l = 78.06 um, b = 9), as a bandgap over rppd would make it, and 16 nA from
ikrum. The benches feed vdd through 0.1 Ohm with 10 pF of decoupling. After the supply comes up,
allow 50 us before the first hit. The Krummenacher feedback charges `in` at ikrum/2 or less and
C_F must settle, and the hits bench fails unless amp_out is within 1 mV of vref at its first hit.

The channel draws 21.1 uW at typical (hits bench, CI run of dc594ee).

The detector node is held by the detector capacitance while the input device's source follows
vdd, so a fast upward step of vdd acts as a charge. A step of about 0.9 mV with a 1 ns edge gives a
count. You must keep fast steps and noise on the analog supply well below that, which needs the
supply decoupled close to the pixels. Slow drift is followed by the Krummenacher feedback.

.. include:: recorded/supplystep.rst

Trimming
--------

The threshold of a pixel is the charge at which amp_out crosses bl. It rises with the code by
one trim step of 1.34 mV to 1.43 mV at bl, 126 e- to 137 e- of injected charge. Untrimmed, at
code 8, thresholds spread by 158 e- to 199 e- rms over the corners (pixels bench, CI run of
dc594ee). The search sets each pixel to the code whose threshold lies nearest 1500 e-.

To trim a pixel, set vinj to 1500 e- plus half a trim step of nominal Cinj, q (1500 + 65) / Cinj
= 83.8 mV at typical (the pixels bench takes the step of the corner's model, 131 e- at typical),
and pulse start high for one clock. trim_search then runs four steps from
the MSB. Each step sets the trial code, waits 1 us (10 clocks) for bl to settle, raises inj for
500 ns (5 clocks), and keeps the trial bit when out pulsed. The pulse is caught by a flip-flop
clocked by out, which is held clear until the strobe, and reaches the clock domain through two
flip-flops. The flag is sampled 2 clocks after inj falls, and the step ends 1 us after inj fell.
A search takes 100 clocks (10 us), after which code holds the result and done is high. Raising
vinj before a search is safe with inj low, because an upward step only dips amp_out. Return vinj
to 0 V after the search only while inj is high, with the counter gated (Injection level). Because
the charge is half a step above 1500 e-, the last code that fires is the nearest code, not the one
below it.

Thresholds are measured by injection through the channel's own Cinj, and are quoted in electrons
of nominal Cinj (2.992 fF) times vinj, except the pixels' dispersion, which is in detector charge.
At the slow corners, where cap_cmim is about 9% above nominal, a trimmed pixel therefore fires at
about 1640 e- of detector charge, and at the fast corner at about 1370 e-. The dispersion about
that level is what the specification holds.

Injection level
---------------

While inj is low, the far plate of Cinj sits on vinj through its switch, so vinj is a second input
of the pixel with a gain of about Cinj/Cf. A downward step of vinj then acts as a hit. A 0.35 V step
down in 1 ns raises amp_out by 68 mV to 71 mV and gives one pulse at every corner (vinj bench
with inj low, `signoff sim` at commit 40a1f5d; row vinj_step_unstrobed reports it at typical).
Upward steps dip amp_out and give no pulse.

You must therefore change vinj only while inj is high. The plate then sits on vss and the vinj
switch is open, and the same 0.35 V step moves amp_out by 0.70 mV to 0.78 mV with no pulse at any
corner (row vinj_step_strobed). Raising inj injects the charge that vinj holds, so gate the
pixel's counter while you do it. After a search, raise inj with the counter gated, set vinj to
its next level (0 V to end), and lower inj. A slow ramp with inj low is not a safe substitute: a
ramp of 0.35 V over 3 us still raises amp_out by 3.6 mV at typical, which is most of the margin of
a pixel trimmed to code 0.

Krummenacher setting
--------------------

The return current of the feedback is about ikrum/2. At the standard setting of 16 nA a 27800 e-
hit keeps the channel busy for about 0.7 us, and the channel counts about half of a 60 MeV-like
stream at 1 MHz. At the high-rate setting of 64 nA the return is four times faster. The rows of
the specification hold at 16 nA, and the high-rate setting has rows of its own (results below),
some of which the present amplifier misses (signoff/pending).

Changing ikrum disturbs the amplifier. Stepping up, amp_out first falls 67 mV to 86 mV below vref,
so small hits are missed and a search started at once would lose its MSB. Stepping down, C_F still
holds the larger mirror current, amp_out rises by 0.43 V to 0.51 V, and the comparator gives one
or two pulses with no hit (table below). Change the setting this way:

1. Gate the pixel's counter and hold any search.
2. Change ikrum.
3. Wait until amp_out has settled (table below), then count or search.

.. list-table:: Settling after a change of ikrum (switching bench, CI run of 765e51d, extracted core, no hit)
   :header-rows: 1

   * - Step
     - tt 27 C 1.20 V
     - ss 70 C 1.08 V
     - ss -20 C 1.08 V
     - ff -20 C 1.32 V
   * - 16 nA to 64 nA: time to stay within 1 mV of vref
     - 10.8 us
     - 12.6 us
     - 10.0 us
     - 9.1 us
   * - 16 nA to 64 nA: amp_out - vref, lowest
     - -76.5 mV
     - -85.7 mV
     - -67.2 mV
     - -66.7 mV
   * - 64 nA to 16 nA: time to stay within 1 mV of vref
     - 21.9 us
     - 27.3 us
     - 18.8 us
     - 16.9 us
   * - 64 nA to 16 nA: amp_out - vref, highest
     - 436 mV
     - 437 mV
     - 506 mV
     - 428 mV
   * - 64 nA to 16 nA: pulses before settling, with no hit
     - 1
     - 2
     - 1
     - 1

No pulse falls in the empty 10 us window that follows the settling time at any corner, in either
direction. Allow 15 us after a step up and 30 us after a step down. The project's row of 20 us
after a step down is missed at tt and ss, 70 C and stays open in signoff/pending.

Benches
-------

The channel benches are plain ngspice decks in benches/, and benches/fixture.inc holds the
sources that they share. Every bias and signal reaches the channel through a real source
impedance, hits are trapezoids of 1 ns edges and 10 ns length, and out drives a kit
sg13g2_dfrbpq_1 as the counter's first flip-flop. Its D is tied high, so its clock pin loads out
as in a counter while its latches stay still. Pulses are counted by tilecount/pulses.py as rising
edges of out through vdd/2. The fixture's deck parameter ikrum (16 nA) is the Krummenacher setting,
and the rows of the high-rate setting set it to 64 nA.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - inject
     - ten injected 3500 e- test charges 2 us apart, then ten empty windows, code 8
   * - hits
     - supply ramp, 50 us of settling (the run fails unless amp_out is within 1 mV of vref at the
       first hit), ten 3500 e- detector hits and ten empty windows, supply power
   * - recovery
     - 27800 e- detector hit, then 3500 e- one gap later (1 us, or 300 ns at the high-rate setting)
   * - noise
     - .noise at amp_out from 100 Hz to 10 GHz over the peak gain of a 3500 e- hit, with the noise
       of the csa, krummenacher, replica string, bias and comparator groups
   * - stability
     - loop gain broken at the csa input gate by Middlebrook's double injection, crossover and
       phase margin
   * - trim
     - one mismatch sample at the row's setting: injected thresholds at codes 0 and 15, each
       bracketed to 10 e- by strobes from one held operating point, and the code that reaches
       1500 e- (a command, tilecount/trim_search.py on tilecount/channel.py); a pixel that fires
       with no injection at code 0 is interpolated from code 3
   * - noisy
     - ten 3500 e- hits with a seeded transient noise source scaled to the .noise result
   * - rate
     - a seeded Poisson stream of 100 60 MeV-like detector hits at 1 MHz
       (tests/cases/rate_1mhz.inc, written by tests/cases/make_rate_stream.py with seed 6021):
       count ratio, the ratio of an ideal 0.1 us non-paralyzable counter on the same stream, and
       the median of amp_out - vref over the 30 ns before each hit (tilecount/rate.py)
   * - switching
     - ikrum stepped from 16 nA to 64 nA at 2 us and back at 52 us with no hit: time until amp_out
       stays within 1 mV of vref, and pulses in an empty 10 us window from then
       (tilecount/switching.py)
   * - leakage
     - command (tilecount/leakage.py): the largest DC detector leakage at which four 3500 e- hits
       are counted once each and four empty windows stay empty, to 0.25 nA from the leakage at
       which out rests high at DC, at codes 8 and 0
   * - vinj
     - vinj steps down from 0.35 V to 0 V in 1 ns at 3 us, with inj high from 1 us to 6 us or low
   * - model
     - command (tilecount/model.py): block runs of the amplifier, comparator, DAC and injection
       switch, the model's fit to them, and the injected thresholds of model and transistors at
       codes 0 and 15
   * - pixels
     - command (tilecount/pixels.py): one mismatch sample as a model pixel, searched by
       trim_search.sv through d_cosim and swept over every code, thresholds in detector charge
   * - logic
     - command (tilecount/logic.py): the Icarus search bench and reset test in tests/logic
   * - flow
     - command (tilecount/flow.py): the OpenROAD flow of the search logic, setup and hold slack at
       the slow and fast corners with a 5% derate, and the router's violations
   * - levels
     - saturation margin of the stacked devices of csa, krummenacher and comparator
       (benches/crossed.toml, schematic)
   * - deadtime
     - dead time after a large hit, by bisection (benches/crossed.toml)
   * - supplystep
     - smallest vdd step that counts, by bisection (benches/crossed.toml)

Each drawn cell has a block bench of its own in benches/blocks, run by its configuration in
signoff/: csa_gain.sp, krummenacher_return.sp, comparator_delay.sp and trim_dac_lsb.sp. They take
the baseline from benches/blocks/baseline.inc, a copy of the input device at its current with the
baseline 0.12 V below it, so that it follows the corner as in the channel. The other decks in
benches/blocks are hand-run (`make block`) and still use a fixed vdd - 0.6 V.

ngspice has no periodic noise analysis and its devices are silent in transient, so the ENC is an
estimate from .noise, and the noisy bench uses a bench noise source in series with the detector.

Results
-------

Every figure below names its run. The rows table is written by doc/results.py from the
values of the CI run of dc594ee (`taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME,
68 minutes on two cores), in which the four drawn cells are simulated from their extracted layouts
(capacitance only) and bias_bank, inject_switch and the counter flip-flop from their netlists. "Schematic" figures come from
`make schematic` at commit 16db643, with every cell on its schematic. "Model" figures come from
the Verilog-A model (model/tilecount.va), fitted at each corner to block runs of the same
netlists. Tables that name the CI run of 77cc7eb come from the same circuits before the bench
fixture set trtol=1, and those that name the CI run of 765e51d before it set chgtol=1e-15 and
gave the counter's flip-flop its wiring (doc/design_notes.rst). Between 765e51d and dc594ee the
ENC and the phase margin did not move, the trim range moved by less than 0.04 codes, the trimmed
dispersion by up to 2.1 e- (29.5 e- to 31.7 e- at ff, -20 C) and the model's errors by up to
0.9 points, because the transistor thresholds now come from a search bracketed to 10 e- in place
of 4 e- to 15 e- (doc/design_notes.rst).

.. include:: results.rst

The counting, ENC, phase margin, trim and power rows run on the extracted analog core. The model
rows compare the fitted model with the extracted channel. The dispersion and search rows run on
model pixels, each made from one mismatch sample of the extracted channel and searched by
trim_search.sv in Icarus through ngspice's d_cosim. Their thresholds are in detector charge. In the
CI run of dc594ee the search ended on the sweep's nearest code in 79 of the 80 pixels, and one
code away in one (ff, -20 C, sample 12, whose codes 6 and 7 lie 69.8 e- and 69.7 e- from 1500 e-). The logic rows come from Icarus and the flow rows from the routed
layout of the search logic. The noisy rows are the project's own: ten hits 1 us apart with a seeded
transient noise source in series with the detector, scaled to the .noise result.

The fast and hot crossing is not a locked corner, and it leaves the least headroom, so the same
CI run holds the counting, recovery and trim rows there at both supplies (conditions temp=70 and
vdd=1.08 or 1.32 in the table). The rows with ikrum=6.4e-08 are the high-rate setting.

.. list-table:: Other figures of the CI run of 77cc7eb
   :header-rows: 1

   * - Figure
     - tt 27 C 1.20 V
     - ss 70 C 1.08 V
     - ss -20 C 1.08 V
     - ff -20 C 1.32 V
   * - peak charge gain of a 3500 e- hit (uV/e-, noise bench)
     - 10.6
     - 9.88
     - 9.54
     - 11.5
   * - noise at amp_out, total (uV rms)
     - 1982
     - 1991
     - 1717
     - 1967
   * - of which csa, krummenacher, replica string (uV rms)
     - 1212, 1449, 162
     - 1234, 1438, 170
     - 1036, 1258, 159
     - 1182, 1461, 152
   * - loop crossover (MHz, stability bench)
     - 3.45
     - 3.27
     - 3.61
     - 3.69
   * - target code, mean and sigma (trim bench)
     - 7.54, 1.31
     - 8.05, 1.42
     - 7.03, 1.17
     - 6.93, 1.21
   * - injected threshold at code 0, mean and sigma (e-, trim bench)
     - 487, 180
     - 462, 187
     - 529, 165
     - 515, 175
   * - trim step (e- per code, trim bench)
     - 134
     - 129
     - 138
     - 142
   * - trimmed threshold, mean (detector e-, pixels bench)
     - 1506
     - 1632
     - 1644
     - 1372
   * - model pixel at code 15 against its transistors (pixels bench, range of 20)
     - -3.4% to -1.2%
     - -2.8% to -0.6%
     - -4.9% to -2.2%
     - -4.2% to -2.0%

.. list-table:: Model and transistors, injected thresholds without mismatch (model bench, CI run of 77cc7eb)
   :header-rows: 1

   * - Threshold (e-)
     - tt 27 C 1.20 V
     - ss 70 C 1.08 V
     - ss -20 C 1.08 V
     - ff -20 C 1.32 V
   * - code 0, model and extracted transistors
     - 447, 465
     - 431, 436
     - 493, 509
     - 468, 494
   * - code 15, model and extracted transistors
     - 2408, 2478
     - 2328, 2373
     - 2475, 2577
     - 2527, 2628

The model sits 1% to 5% low at every corner. Its comparator is one integrating state, and the
transistors' comparator slows more after a large underdrive than one state can follow (its delay
at 2 mV of overdrive is 68.7 ns after 25 mV of underdrive and 23.7 ns after 5 mV, typical), so
the model's threshold at high codes errs low. Use the model for thresholds and trim, not for
comparator delay.

.. list-table:: Drawn cells, each signed off by its own configuration in the same run (zero DRC errors, LVS match, rows on the extracted netlist)
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Row
     - Limit
     - tt 27 C 1.20 V
     - ss 70 C 1.08 V
     - ss -20 C 1.08 V
     - ff -20 C 1.32 V
   * - csa
     - 848
     - open-loop DC gain (dB)
     - at least 50
     - 59.6
     - 57.2
     - 58.3
     - 61.5
   * - krummenacher
     - 1084
     - return current 500 ns into a hit (nA)
     - 6.4 to 9.6
     - 6.97
     - 6.57
     - 7.30
     - 7.34
   * - comparator
     - 1095
     - delay at 10 mV of overdrive (ns)
     - at most 20
     - 12.1
     - 14.0
     - 13.6
     - 10.2
   * - trim_dac
     - 2368
     - LSB of bl - vth (mV)
     - 1.26 to 1.54
     - 1.37
     - 1.34
     - 1.36
     - 1.43

The search logic synthesises to 26 flip-flops in 2602 um2 of cells, placed at 28% utilisation on
a 133 um square die by the stock OpenROAD flow of the kit. It is timed with each corner's Liberty
loaded alone (slow 1.08 V 125 C, fast 1.32 V -40 C) and the parasitics of OpenRCX, whose rules
for the platform hold one nominal RC corner, so both timing corners use the same wiring RC. The
worst hold slack is the removal check of rst_n at the fast corner.

Four planted faults are caught in that run and again in the CI run of dc594ee: two netlist slips in the channel (comparator
inputs swapped, Krummenacher inputs swapped) by the injected hits at typical, a comparator whose
inn sits on vth instead of bl by the model bench at code 15 (409.7% to 456.5% off over the
corners, because the block runs still show the DAC's steps), and a search that samples its
synchroniser two clocks early by the logic bench. An open via in the csa drawing is caught by LVS.

The CI run of dc594ee, `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME, ran
as a two-core CI machine would and took 68 minutes of wall time, against the 100 minutes that a
two-core machine allows it and the 120 minutes that CI gives a run. Its sign-off runs add up to
131 core-minutes against the plan's 150, read by tilecount/runtime.py from the file times of each
run folder, as `.ci/run` prints them at its end. The 8-core time was not measured in that run;
at the 6.9 cores that the 8-core run of 765e51d kept busy, 131 core-minutes come to about
19 minutes.

.. list-table:: Core-minutes by line of the plan's CI budget (CI run of dc594ee, two cores)
   :header-rows: 1

   * - Item
     - Runs
     - Budget
     - Used
   * - trim at the four corners, 16 nA and 64 nA (12.3 s and 13.2 s a run)
     - 160
     - 27
     - 34.0
   * - trim at ff, 70 C, both supplies (10.7 s a run)
     - 40
     - 10
     - 7.1
   * - pixels (24.1 s a sample, 33.6 s at most)
     - 80
     - 33
     - 32.1
   * - other channel benches (rate 11.0, hits 9.4, noisy 7.8, noise 5.8, leakage 5.4, the rest 7.4)
     - 59
     - 40
     - 46.8
   * - logic, flow and planted faults
     - 6
     - 7
     - 8.7
   * - the four drawn cells
     - 17
     - 
     - 2.3

The trim runs and the other channel benches are over their lines. A trim run loads the circuit
twice (about 1.6 s), finds two operating points from nothing (about 1 s) and fires about ten
strobes of 0.6 s each. The rate and hits benches grew by about half when the fixture set
chgtol=1e-15, which every long run needs to finish. Both overruns are listed in signoff/pending.
The run of 765e51d, before this work, took 42 minutes on 8 cores for 289 core-minutes, and 151
minutes when pinned to two cores.

.. list-table:: Schematic against extracted core (`make schematic` at commit 16db643 against the CI run of 77cc7eb)
   :header-rows: 1

   * - Figure
     - tt 27 C 1.20 V
     - ss 70 C 1.08 V
     - ss -20 C 1.08 V
     - ff -20 C 1.32 V
   * - detector hits counted once, empty-window pulses, recovery pulses (schematic)
     - 10, 0, 1, 1
     - 10, 0, 1, 1
     - 10, 0, 1, 1
     - 10, 0, 1, 1
   * - ENC (e- rms), schematic and extracted
     - 188, 187
     - 203, 202
     - 180, 180
     - 173, 172
   * - phase margin (deg), schematic and extracted
     - 69.3, 69.4
     - 74.9, 74.8
     - 69.8, 70.3
     - 61.9, 62.3
   * - peak charge gain (uV/e-), schematic and extracted
     - 10.9, 10.6
     - 10.1, 9.88
     - 9.83, 9.54
     - 11.8, 11.5
   * - target code, mean - 3 sigma to mean + 3 sigma, schematic
     - 3.5 to 13.1
     - 3.8 to 13.9
     - 2.9 to 12.5 (19 of 20 samples)
     - 3.1 to 12.1
   * - target code, mean - 3 sigma to mean + 3 sigma, extracted
     - 3.6 to 11.5
     - 3.8 to 12.3
     - 3.5 to 10.5
     - 3.3 to 10.6
   * - model against transistors at codes 0 and 15 (%), schematic
     - 3.6, 3.2
     - 2.3, 2.4
     - 5.1, 3.6
     - 5.8, 3.6
   * - supply power (uW), schematic
     - 21.1
     - 17.0
     - 17.3
     - 26.1

The injected hits at typical count 10 of 10 with no pulse in the empty windows on the schematic
too. The drawn comparator is about 3 ns slower than its schematic, so the extracted thresholds
lie higher and the target codes lower. The target codes also spread less on the extracted core
(sigma 1.17 to 1.42 codes against 1.50 to 1.69 on the schematic). Both runs draw mismatch with
the same seeds, but the extracted netlists hold their devices in another order, so the draws
differ, and 20 samples do not tell the two spreads apart with confidence. In the schematic run,
the operating point of one trim sample at ss, -20 C (sample 19) failed in ngspice (gmin
stepping, source stepping and the transient operating point all stopped), so that row has 19
samples. The same sample passes on the extracted core. It is listed in signoff/pending.

Plots
-----

The plots are drawn by doc/plots.py (`make plots`) from the spec folder of the CI run of 765e51d
and from `make deadtime` at commit 765e51d, which gives the dead time at both settings. The count
ratio plot below is drawn by tilecount/rate_table.py in `make rate` at commit dc594ee.

.. image:: plots/pulse_shape.png
.. image:: plots/threshold_code.png
.. image:: plots/enc_corner.png
.. image:: plots/dead_time.png

Large hits
----------

After a large hit the amplifier returns at about ikrum/2, so a 27800 e- hit keeps the channel busy
for about 0.7 us at 16 nA and about 0.33 us at 64 nA. The dead time is the least spacing after a
large detector hit at which a 3500 e- hit gives its own pulse, found by bisection to 46 ns (extracted
core, code 8).

.. include:: recorded/deadtime.rst

Count rate
----------

A hit that arrives while the channel is still busy with the one before is lost and extends the
busy time, so the channel counts like a paralyzable counter. The rate runs count seeded Poisson
streams of 60 MeV-like detector hits: log-normal charges with a mean of 27800 e- and a 95th
percentile of 83400 e-, clipped below at 3500 e-, written by tests/cases/make_rate_stream.py with
seed 6021. Hits closer than 20 ns count as one. The ideal ratio is what a non-paralyzable counter
with 0.1 us of dead time counts on the same stream, and the baseline is the median of
amp_out - vref over the 30 ns before each hit. The CI stream has 100 hits at 1 MHz, and its mean
charge (32300 e-) lies above that of the 300-hit streams (30500 e-), so it counts a little lower.

At 1 MHz the channel counts 0.50 (typical) and 0.48 (ss, 70 C) of the 300-hit stream at the
standard setting, and 0.78 and 0.73 at the high-rate setting, where the ideal counter counts 0.94
(`make rate` at commit dc594ee, where every one of its 16 runs ran to its end). At typical and
64 nA the CI stream of 100 hits at 1 MHz gives 0.768, below the project's row of 0.8 (open in
signoff/pending). The median baseline before a hit lies 0.5 mV to 9 mV below vref at 64 nA. At
16 nA and 2 MHz the channel is busy most of the time, so the median before a hit is about 450 mV
above vref, inside the return of an earlier hit, and is no baseline.

.. include:: recorded/rate.rst

.. image:: plots/count_ratio.png

Detector leakage
----------------

The Krummenacher pair carries a DC leakage current at `in` as an imbalance, so amp_out rests
above vref by about 4.7 mV per nA at 16 nA and about 1.6 mV per nA at 64 nA. The threshold is set
from vref, so leakage eats the margin of the threshold, most of all in a pixel trimmed to a low
code. The table gives the largest leakage (electrons into `in`, as a sensor's reverse current
gives) at which four 3500 e- hits still count once each and four empty windows stay empty, to
0.25 nA. The search takes the leakage at which out rests high at DC as the top of its bracket and
steps down from 1.5 mV under it.

At code 8 the channel tolerates 2.5 nA to 3.5 nA at 16 nA and 7.0 nA to 9.75 nA at 64 nA, short
of the project's stretch targets of 4 nA and 12 nA. A pixel trimmed to code 0 tolerates only
0.5 nA to 1 nA at 16 nA. Beyond its tolerance the channel either stops counting or fires
several times per hit and in empty windows. At ff, -20 C, code 0 and 64 nA it gives two pulses
per hit even with no leakage, because the amplifier rings at the high-rate setting, where its
phase margin is 28 deg. Every run of `make leakage` at commit dc594ee ran to its end.

.. include:: recorded/leakage.rst

Crossed corners
---------------

Every crossing of the specification's ranges other than the four locked corners runs outside CI
with `make crossed`, from benches/crossed.toml, which includes signoff/tilecount.toml and adds the
passives crossed against the transistors at both temperatures. The core is extracted in every run
except levels, which reads devices by name and so runs on the schematic. Its operating point does
not depend on the extracted capacitance. The least margin is VDS minus VDSAT of every stacked
device of the amplifier, the Krummenacher feedback and the comparator. Because the high-rate rows
set ikrum, every hits and recovery run of `make crossed` also runs at 64 nA.

Every run of `make crossed` at commit 765e51d ran through (49 minutes on 8 cores). At every
crossing the channel counts 10 of 10 hits with no pulse in the empty windows, also after a 1 us
supply ramp and at 64 nA, and the 3500 e- hit 1 us after 27800 e- gives its own pulse at codes 8
and 15. At 64 nA the hit 300 ns after 27800 e- gives no pulse of its own at 7 of the 8 crossings
at 70 C (all but ff, 70 C, 1.32 V), as at ss, 70 C in CI. The least margin is smallest at ff and
70 C, where the Krummenacher tail and source device share the input device's VSG of about 0.31 V.
Mean plus or minus 3 sigma of the target code stays within codes 3.1 to 13.3.

.. include:: recorded/crossings.rst

Layout
------

The four cells of the analog core are drawn by the Magic scripts in layout/ and signed off each by
its own configuration (zero DRC errors, LVS match). The comparator and Krummenacher pairs are
placed with a dummy at each end, the Krummenacher mirror stacks are interdigitated, and the DAC
units form a common-centroid column with a dummy at each end.

.. image:: ../layout/csa.png
.. image:: ../layout/krummenacher.png
.. image:: ../layout/comparator.png
.. image:: ../layout/trim_dac.png

Limitations
-----------

The following are not met, or not measured, and stay listed in signoff/pending.

- At the high-rate setting (64 nA) the present amplifier misses four of the project's rows: the
  phase margin is 28 deg to 47 deg against 60 deg, the ENC 243 e- to 262 e- against 250 e-, a
  3500 e- hit 300 ns after 27800 e- gives no pulse of its own at ss, 70 C, and the count ratio
  on 100 hits at 1 MHz is 0.768 against 0.8 at typical. The amplifier's loop crosses over at
  3.3 MHz to 3.7 MHz, and the Krummenacher zero rises with the pair's gm, so the margin falls as
  ikrum rises. At ff, -20 C, code 0 and 64 nA, the ringing gives two pulses per hit even with
  no leakage (leakage tolerance 0 nA).
- After ikrum steps from 64 nA back to 16 nA, amp_out takes 21.9 us (tt) and 27.3 us (ss, 70 C)
  to settle, against the project's row of 20 us.
- The ENC stretch of 150 e- rms is missed at every corner (172 e- to 202 e-). The Krummenacher
  feedback and the amplifier give most of the noise (noise groups above). The Krummenacher
  share, about sqrt(1.5 n k T Cf), does not fall with ikrum.
- The dispersion stretch of 35 e- rms is met only at ff, -20 C (31.7 e- to 43.2 e-, CI run of
  dc594ee). The trim step of 126 e- to 137 e- alone gives about 38 e- rms of quantisation.
- The leakage tolerance at code 8 is 2.5 nA to 3.5 nA at 16 nA and 7.0 nA to 9.75 nA at 64 nA,
  against the stretch targets of 4 nA and 12 nA. A pixel trimmed to code 0 tolerates less than
  about 1 nA at 16 nA.
- The least saturation margin over the crossings is 15.7 mV at ff, 70 C with res and cap wcs,
  against the project's own stretch of 50 mV.
- CI fits a two-core machine (68 minutes, 131 core-minutes against 150), but the trim runs use
  34 core-minutes against their line of 27 (12.3 s and 13.2 s a run at the two settings against
  20 s for both) and the other channel benches 46.8 against 40. The 8-core time of that run was
  not measured.
- bias_bank and inject_switch are not drawn, so every channel figure has them on their
  schematics, and Cinj has had no DRC.
- The flow times the search logic with one nominal wiring RC at both corners. The two clock-domain
  crossings of the search logic (the flag into the synchroniser and the clear of the catch
  flip-flop) are declared asynchronous and are not timed.
- The model's comparator follows thresholds within 1% to 5%, but not the comparator's delay after
  a large underdrive. The model has been fitted at the standard setting only.
