# tilecount

tilecount is the hit-counting channel of one pixel of an ion-beam monitor chip on IHP SG13G2,
built from sg13_lv devices for 1.08 V to 1.32 V and -20 C to 70 C. A charge-sensitive amplifier
integrates the detector charge on a 10 fF cap_cmim and returns to its baseline at a constant
current through a Krummenacher feedback. A two-stage comparator compares the amplifier output
with a per-pixel baseline and gives one pulse per hit to the pixel's counter, which lies outside
this IP. After each pulse it raises its own threshold for about 100 ns, so a noisy return through
the threshold does not count twice. A 4-bit binary-weighted current DAC lifts that baseline through an
rppd resistor, so each pixel's threshold can be trimmed. Test charge is injected through a 3 fF
cap_cmim.

The design is ratiometric. The reference current is a voltage over an rppd resistor and the DAC
drives an rppd resistor, so the trim step in volts does not follow the resistor corner, and the
injection and feedback capacitors are both cap_cmim, so an injected charge gives the same step
at every capacitor corner.

## Block diagram

```
                 Cf 10 fF (cap_cmim)
            +-----------||-----------+
            |                        |
 in --+-----+---[ csa ]--------------+---- amp_out ---[+ comparator ]--- out (counter)
      |     |                        |                |              |
 Cdet |     +--[ krummenacher ]------+        bl -----[-             ]
 250f |          vref, pkrum                   |
      |                                  [ trim_dac ] code0..3, vth, R_BL 56 kOhm
 Cinj +--[ inject_switch ] inj, vinj
 3 fF
        [ bias_bank ] iref 1 uA, ikrum 16 nA -> pbias, pkrum, ibn_csa
```

| Cell | Function |
|---|---|
| bias_bank | PMOS diodes for iref and ikrum with RC-filtered gate lines, 1 uA mirror output for the csa |
| csa | PMOS input device, PMOS cascode, self-cascode NMOS load, Cf |
| krummenacher | PMOS pair on a 16 nA tail, NMOS mirror with a 1 pF filter capacitor |
| comparator | resistor-loaded PMOS preamplifier, second pair with NMOS mirror, gain stage, output buffer, AC-coupled kick on inn after each pulse |
| trim_dac | fifteen 25 nA PMOS units steered to bl or dumped, R_BL of 56 kOhm rppd (LSB 1.4 mV) |
| inject_switch | Cinj driven between vinj and vss by NMOS switches with break-before-make |

The leaf cells are xschem schematics in cells/. The channel is the SPICE netlist
spice/tilecount.spice, which also holds the estimated wire loads (kit cparasitic) of each
inter-block net, grouped by block.

## Channel ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| iref | input | 1 uA sunk by the bench, made as 0.4 V over a kit rppd resistor |
| ikrum | input | 16 nA Krummenacher tail current sunk by the bench |
| vref | input | amplifier baseline, vdd - 0.6 V |
| vth | input | global threshold, 8 mV above vref at every corner |
| in | inout | detector node (250 fF and the detector current) |
| inj, vinj | input | injection strobe (logic) and level (0 V to 0.35 V) |
| code0 to code3 | input | trim code, logic levels |
| out | output | one pulse per hit, clock of the counter's first flip-flop |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit d7d3c24, which
took 9 minutes on 8 cores and ended in `SIGNOFF OPEN`. All blocks are simulated as schematics
with estimated wire loads; no layout exists yet. Mismatch rows take 20 fixed-seed samples at each
corner.

| Row | Limit | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V | Status |
|---|---|---|---|---|---|---|
| injected 3500 e- hits counted once (inject) | 10 of 10 | 10 | | | | met, schematic |
| pulses in empty windows after injected hits | 0 | 0 | | | | met, schematic |
| detector hits counted once (hits) | 10 of 10 | 10 | 10 | 10 | 10 | met, schematic |
| pulses in empty windows (hits) | 0 | 0 | 0 | 0 | 0 | met, schematic |
| pulses from a 27800 e- hit (recovery) | 1 | 1 | 1 | 1 | 1 | met, schematic |
| own pulse of a 3500 e- hit 1 us later | 1 | 1 | 1 | 1 | 1 | met, schematic |
| ENC, estimate from .noise (e- rms) | at most 250 | 179 | 195 | 171 | 164 | met, schematic |
| ENC, stretch (e- rms) | at most 150 | 179 | 195 | 171 | 164 | missed, schematic |
| phase margin of the amplifier loop (deg) | at least 60 | 75.5 | 80.3 | 76.5 | 68.8 | met, schematic |
| target code, mean - 3 sigma to mean + 3 sigma | 0 to 15 | 2.7 to 13.2 | 2.6 to 13.6 | 2.1 to 12.4 | 2.8 to 12.7 | met, schematic |
| supply power (uW) | at most 40 | 16.8 | | | | met, schematic |
| model against transistors, codes 0 and 15 | at most 10% | | | | | not built |
| dispersion after trim, stretch and untrimmed | 60 e- (35 e-) | | | | | not built |
| search against brute-force sweep | at most 1 LSB | | | | | not built |
| logic bench, reset test, flow slack and routing | | | | | | not built |

Project rows of signoff/tilecount.toml, from the same run:

| Row | Limit | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V | Status |
|---|---|---|---|---|---|---|
| hits counted once with transient noise matched to .noise | 10 of 10 | 10 | 10 | 10 | 10 | met, schematic |
| pulses in empty windows with that noise | 0 | 0 | 0 | 0 | 0 | met, schematic |
| least saturation margin of the stacked devices (mV) | at least 50 | 33.8 | 24.7 | 18.1 | 15.9 | missed (stretch) |

Other figures of the same run:

| Figure | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V |
|---|---|---|---|---|
| peak charge gain of a 3500 e- hit (uV/e-, noise bench) | 11.7 | 10.7 | 10.6 | 12.8 |
| mean target code (trim bench) | 7.9 | 8.1 | 7.3 | 7.7 |
| untrimmed threshold spread at code 0 (e- rms, trim bench) | 202 | 208 | 203 | 199 |

Run times in that CI run, with every core busy: a trim sample took 37 s on average and 52 s at
most (25 s to 30 s when it runs alone), hits up to 87 s, noisy up to 86 s, and every other bench
40 s or less. The plan's budget of 30 s for a trim sample and 60 s for any other bench is therefore
missed under full load, and noisy misses it even alone (about 62 s at typical). This is listed in
signoff/pending.

At the crossing of ff, 1.32 V and 70 C, which is not a locked corner, the channel does not work
yet: the Krummenacher source device runs into triode and amp_out rests 38 mV above vref
(`make crossed`). This is listed in signoff/pending.

## Getting started

The project needs the machine's xschem, ngspice 45 with the kit's OSDI models, the IHP SG13G2
kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy, scipy and pytest, and the
`signoff` command, which is the project's sign-off tool. `signoff run` ends in one verdict line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
bash .ci/run      # installs what is missing, builds the netlists, passes the tests (make test)
make count        # the channel's main job: ten injected 3500 e- hits at typical, pulses printed
```

The test command is `make test`. It runs the measurement tests with pytest and then
`signoff run` on every configuration in signoff/. Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf cell from cells/ into build/netlist |
| `make sim BENCH=hits CORNER=ss_70C_1v08` | one channel bench at one corner |
| `make block BENCH=amp_pulse` | one block bench from benches/blocks at typical |
| `make signoff` | the whole sign-off of signoff/tilecount.toml |
| `make crossed` | levels, hits, recovery and trim at ff, 1.32 V, 70 C (outside CI) |

## Benches

The channel benches are plain ngspice decks in benches/, and benches/fixture.inc holds the
sources that they share. Every bias and signal reaches the channel through a real source
impedance, hits are trapezoids of 1 ns edges and 10 ns length, and out drives a kit
sg13g2_dfrbp_1 as the counter's first flip-flop. Pulses are counted by tilecount/pulses.py as
rising edges of out through vdd/2.

| Bench | What it does |
|---|---|
| inject | ten injected 3500 e- test charges 2 us apart, then ten empty windows, code 8 |
| hits | supply ramp, 50 us of settling (the run fails unless amp_out is within 1 mV of vref at the first hit), ten 3500 e- detector hits and ten empty windows, supply power |
| recovery | 27800 e- detector hit, then 3500 e- 1 us later |
| noise | .noise at amp_out from 100 Hz to 10 GHz over the peak gain of a 3500 e- hit, with the main contributions |
| stability | loop gain broken at the csa input gate by Middlebrook's double injection |
| trim | one mismatch sample: injected thresholds at codes 0 and 15 by bisection (a command, tilecount/trim_search.py), code that reaches 1500 e- |
| levels | saturation margin of the stacked devices of csa, krummenacher and comparator |
| noisy | ten 3500 e- hits with a seeded transient noise source scaled to the .noise result |

Thresholds are quoted in electrons of nominal Cinj (2.992 fF) times vinj. ngspice has no
periodic noise analysis and its devices are silent in transient, so the ENC is an estimate from
.noise, and the noisy bench uses a bench noise source in series with the detector.

## Open items

Everything of the specification that is not met or not built yet is listed in signoff/pending,
which `signoff run` prints. The design failures met so far are in doc/design_notes.rst, and the
plan's review in doc/design_review.rst.
