# tilecount

tilecount is the hit-counting channel of one pixel of an ion-beam monitor chip on IHP SG13G2,
built from sg13_lv devices for 1.08 V to 1.32 V and -20 C to 70 C. A charge-sensitive amplifier
integrates the detector charge on a 10 fF cap_cmim and returns to its baseline at a constant
current through a Krummenacher feedback. A two-stage comparator compares the amplifier output
with a per-pixel baseline and gives one pulse per hit to the pixel's counter, which lies outside
this IP. After each pulse it raises its own threshold for about 100 ns, so a noisy return through
the threshold does not count twice. A 4-bit binary-weighted current DAC lifts that baseline through
an rppd resistor, so each pixel's threshold can be trimmed. Test charge is injected through a 3 fF
cap_cmim.

The amplifier's baseline (vref) and the global threshold (vth) are made inside the channel from a
replica of the amplifier's input device. A PMOS diode at the input device's length and current
density feeds two rppd resistors and an NMOS sink, so vdd - vref follows the input device's VSG
plus about 0.12 V at every corner, and every stacked device of the amplifier, the Krummenacher
feedback and the comparator keeps its headroom from slow and cold to fast and hot.

The design is ratiometric. The reference current is a voltage over an rppd resistor, the DAC and
the replica string drive rppd resistors, so the trim step and vth - vref in volts do not follow
the resistor corner, and the injection and feedback capacitors are both cap_cmim, so an injected
charge gives the same step at every capacitor corner.

## Block diagram

```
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
                      replica string -> vref, vth (vth 5 mV above vref)
```

| Cell | Function | Drawn |
|---|---|---|
| bias_bank | PMOS diodes for iref and ikrum with RC-filtered gate lines, 1 uA mirror output for the csa, a wide diode for the comparator tail (pcmp), and the replica string that makes vref (through a 200 kOhm filter) and vth | no |
| csa | PMOS input device, PMOS cascode, self-cascode NMOS load, Cf | yes |
| krummenacher | PMOS pair on a 16 nA tail, NMOS mirror of 0.5u/40u stacks near strong inversion, 0.5 pF filter capacitor | yes |
| comparator | resistor-loaded PMOS preamplifier (28u/1u pair on a 60u/1u tail), second pair with NMOS mirror, gain stage, output buffer, AC-coupled kick on inn after each pulse | yes |
| trim_dac | fifteen 25 nA PMOS units steered to bl or into vth, never to vss, R_BL of 56 kOhm rppd (LSB 1.4 mV) | yes |
| inject_switch | Cinj driven between vinj and vss by NMOS switches with break-before-make | no |

The leaf cells are xschem schematics in cells/. The channel is the SPICE netlist
spice/tilecount.spice. The four cells of the analog core are drawn by the Magic scripts in layout/,
and every channel bench simulates their extracted netlists (capacitance only). bias_bank and
inject_switch are still schematics, and the channel netlist carries estimated wire loads (kit
cparasitic) on their nets.

## Channel ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| iref | input | 1 uA sunk by the bench, made as 0.4 V over a kit rppd resistor |
| ikrum | input | 16 nA Krummenacher tail current sunk by the bench |
| vref | output, probe | amplifier baseline, made inside; for probing only |
| vth | output, probe | global threshold, 5.2 mV above vref; for probing only |
| in | inout | detector node (250 fF and the detector current) |
| inj, vinj | input | injection strobe (logic) and level (0 V to 0.35 V) |
| code0 to code3 | input | trim code, logic levels |
| out | output | one pulse per hit, clock of the counter's first flip-flop |

## Results

Every figure in the tables below comes from one run of `.ci/run` in a fresh clone of commit
9066d82, which took 7 minutes on 8 cores and ended in `SIGNOFF OPEN` for the channel and
`SIGNOFF PASS` for each of the four drawn cells. The analog core (csa, krummenacher, comparator,
trim_dac) is simulated from its extracted layout, capacitance only. bias_bank, inject_switch and
the counter's flip-flop are simulated from their netlists, which is why signoff marks every
channel row "on the schematic". Mismatch rows take 20 fixed-seed samples at each corner.

| Row | Limit | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V | Status |
|---|---|---|---|---|---|---|
| injected 3500 e- hits counted once (inject) | 10 of 10 | 10 | | | | met, extracted core |
| pulses in empty windows after injected hits | 0 | 0 | | | | met, extracted core |
| detector hits counted once (hits) | 10 of 10 | 10 | 10 | 10 | 10 | met, extracted core |
| pulses in empty windows (hits) | 0 | 0 | 0 | 0 | 0 | met, extracted core |
| pulses from a 27800 e- hit (recovery) | 1 | 1 | 1 | 1 | 1 | met, extracted core |
| own pulse of a 3500 e- hit 1 us later | 1 | 1 | 1 | 1 | 1 | met, extracted core |
| ENC, estimate from .noise (e- rms) | at most 250 | 187 | 202 | 180 | 172 | met, extracted core |
| ENC, stretch (e- rms) | at most 150 | 187 | 202 | 180 | 172 | missed, extracted core |
| phase margin of the amplifier loop (deg) | at least 60 | 69.4 | 74.8 | 70.3 | 62.3 | met, extracted core |
| target code, mean - 3 sigma to mean + 3 sigma | 0 to 15 | 3.6 to 11.5 | 3.8 to 12.3 | 3.5 to 10.5 | 3.3 to 10.6 | met, extracted core |
| supply power (uW) | at most 40 | 21.1 | | | | met, extracted core |
| model against transistors, codes 0 and 15 | at most 10% | | | | | not built |
| dispersion after trim, stretch and untrimmed | 60 e- (35 e-) | | | | | not built |
| search against brute-force sweep | at most 1 LSB | | | | | not built |
| logic bench, reset test, flow slack and routing | | | | | | not built |

Project rows of signoff/tilecount.toml, from the same run. The fast and hot crossing is not a
locked corner, and it leaves the least headroom, so CI holds it at both supplies.

| Row | Limit | ff 70 C 1.08 V | ff 70 C 1.32 V | Status |
|---|---|---|---|---|
| detector hits counted once | 10 of 10 | 10 | 10 | met, extracted core |
| pulses in empty windows | 0 | 0 | 0 | met, extracted core |
| pulses from a 27800 e- hit | 1 | 1 | 1 | met, extracted core |
| own pulse of a 3500 e- hit 1 us later | 1 | 1 | 1 | met, extracted core |
| target code, mean - 3 sigma to mean + 3 sigma | 0 to 15 | 3.1 to 12.4 | 3.4 to 12.5 | met, extracted core |

| Row | Limit | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V | Status |
|---|---|---|---|---|---|---|
| hits counted once with transient noise matched to .noise | 10 of 10 | 10 | 10 | 10 | 10 | met, extracted core |
| pulses in empty windows with that noise | 0 | 0 | 0 | 0 | 0 | met, extracted core |

Other figures of the same run:

| Figure | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V |
|---|---|---|---|---|
| peak charge gain of a 3500 e- hit (uV/e-, noise bench) | 10.6 | 9.88 | 9.54 | 11.5 |
| noise at amp_out, csa / krummenacher / replica string (uV rms) | 1212 / 1449 / 162 | 1234 / 1438 / 170 | 1036 / 1258 / 159 | 1182 / 1461 / 152 |
| loop crossover (MHz, stability bench) | 3.45 | 3.27 | 3.61 | 3.69 |
| mean target code and its sigma (trim bench) | 7.54, 1.31 | 8.05, 1.42 | 7.03, 1.17 | 6.93, 1.21 |
| untrimmed threshold at code 0, mean and sigma (e-) | 487, 180 | 462, 187 | 529, 165 | 515, 175 |
| trim step at the 1500 e- target (e- per code) | 134 | 129 | 138 | 142 |

The drawn cells, each signed off by its own configuration in the same run (zero DRC errors and an
LVS match for all four, rows on the extracted netlist):

| Cell | Area (um2) | Row | Limit | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V |
|---|---|---|---|---|---|---|---|
| csa | 848 | open-loop DC gain (dB) | at least 50 | 59.6 | 57.2 | 58.3 | 61.5 |
| krummenacher | 1084 | return current 500 ns into a hit (nA) | 6.4 to 9.6 | 6.97 | 6.57 | 7.30 | 7.34 |
| comparator | 1095 | delay at 10 mV of overdrive (ns) | at most 20 | 12.1 | 14.0 | 13.6 | 10.2 |
| trim_dac | 2368 | LSB of bl - vth (mV) | 1.26 to 1.54 | 1.37 | 1.34 | 1.36 | 1.43 |

The drawn comparator is about 3 ns slower than its schematic at every corner, because of the
wiring on its preamplifier outputs. Three planted faults are checked in the same run: two netlist
slips in the channel (comparator inputs swapped, Krummenacher inputs swapped), caught by the
injected hits at typical, and an open via in the csa drawing, caught by LVS.

In that CI run a trim sample took 22 s on average and 50 s at most, against the plan's 30 s, and
a noisy run 60 s to 70 s against 60 s, as read from the file times of each run folder. These are
listed in signoff/pending.

## Crossed corners

The locked corners are four. Every other crossing of the specification's ranges runs outside CI with
`make crossed`, from benches/crossed.toml, which includes signoff/tilecount.toml and adds the
passives crossed against the transistors. The table comes from one `make crossed` at commit
4850a24 (about 22 minutes on 8 cores). The core is extracted in every run except levels, which
reads devices by name and so runs on the schematic. Its operating point does not depend on the
extracted capacitance.

| Crossing | hits counted once | pulses in empty windows | 27800 e- pulses, next hit, code 8 | same at code 15 | least margin code 0 (mV) | least margin code 15 (mV) | target code, mean - 3 sigma to mean + 3 sigma |
|---|---|---|---|---|---|---|---|
| ff, res/cap wcs, 70 C, 1.08 V | 10 | 0 | 1, 1 | 1, 1 | 21.0 | 21.0 | 3.6 to 11.7 |
| ff, res/cap wcs, 70 C, 1.32 V | 10 | 0 | 1, 1 | 1, 1 | 15.7 | 15.7 | 3.7 to 11.8 |
| ff, -20 C, 1.08 V | 10 | 0 | 1, 1 | 1, 1 | 58.4 | 54.2 | 3.2 to 10.5 |
| ff, -20 C, 1.32 V | 10 | 0 | 1, 1 | 1, 1 | 65.2 | 60.9 | 3.3 to 10.6 |
| ff, 70 C, 1.08 V | 10 | 0 | 1, 1 | 1, 1 | 23.7 | 23.7 | 3.1 to 12.4 |
| ff, 70 C, 1.32 V | 10 | 0 | 1, 1 | 1, 1 | 18.6 | 18.6 | 3.4 to 12.5 |
| ss, -20 C, 1.08 V | 10 | 0 | 1, 1 | 1, 1 | 38.4 | 38.4 | 3.5 to 10.5 |
| ss, -20 C, 1.32 V | 10 | 0 | 1, 1 | 1, 1 | 42.0 | 42.0 | 3.6 to 10.6 |
| ss, 70 C, 1.08 V | 10 | 0 | 1, 1 | 1, 1 | 21.5 | 21.5 | 3.8 to 12.3 |
| ss, 70 C, 1.32 V | 10 | 0 | 1, 1 | 1, 1 | 27.9 | 27.9 | 3.9 to 12.4 |
| ss, res/cap bcs, -20 C, 1.08 V | 10 | 0 | 1, 1 | stopped | 50.1 | 50.1 | 3.4 to 11.1 |
| ss, res/cap bcs, -20 C, 1.32 V | 10 | 0 | 1, 1 | 1, 1 | 54.1 | 54.1 | 3.6 to 11.2 |

One run of the 60 counting runs stopped: recovery at ss, -20 C, res and cap bcs, 1.08 V and code 15
stopped with "timestep too small" at 1.65 us, on the falling edge of out after the 27800 e- hit. The
same run passes with the counter's flip-flop taken off out, and the same crossing passes at code 8
and at 1.32 V. It is listed in signoff/pending. The least saturation margin is the model's VDS minus
VDSAT of every stacked device, and it is smallest at ff and 70 C, where the Krummenacher tail and
source device share the input device's VSG of about 0.31 V.

## Large hits and supply steps

The dead time is the least spacing after a large detector hit at which a 3500 e- hit gives its own
pulse, found by bisection to 46 ns (`make deadtime` at commit 4850a24, extracted core, code 8).

| Large hit | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V | ff 70 C 1.08 V | ff 70 C 1.32 V |
|---|---|---|---|---|---|---|
| 27800 e- | 699 ns | 745 ns | 699 ns | 653 ns | 699 ns | 699 ns |
| 55600 e- | 1252 ns | 1298 ns | 1252 ns | 1252 ns | 1298 ns | 1298 ns |
| 83400 e- | 1806 ns | 1852 ns | 1806 ns | 1759 ns | 1806 ns | 1806 ns |

The detector node is held by the 250 fF detector while the input device's source follows vdd, so a
fast step of vdd acts as a charge. The smallest step with a 1 ns edge that gives a pulse, by
bisection to 0.08 mV (`make supplystep` at commit 4850a24, extracted core, code 8), is:

| Step | tt 27 C 1.20 V | ss 70 C 1.08 V | ss -20 C 1.08 V | ff -20 C 1.32 V |
|---|---|---|---|---|
| upward | 0.94 mV | 1.02 mV | 1.09 mV | 0.94 mV |
| downward | 18.0 mV | 16.5 mV | 18.0 mV | 17.1 mV |

You must therefore keep fast upward steps and noise on the channel's analog supply well below
0.9 mV, which needs the supply decoupled close to the pixels. A slow drift is followed by the
Krummenacher feedback, as the supply ramp of the hits bench shows. The benches feed vdd through
0.1 Ohm with 10 pF. Through the 10 Ohm of an earlier bench, each comparator edge pulled vdd down by
about 0.6 mV (a hand run of the inject deck at typical), so the comparator's own edges come close
to that limit on a weak supply.

## Layout

The four cells of the analog core are drawn by the Magic scripts in layout/, one a cell, which place
the kit's devices with Magic's sg13g2 generators and wire them by hand (layout/draw.tcl holds the
few drawing helpers that the csa and comparator scripts share). `make gds` writes
build/gds/CELL.gds. The scripts of comparator and trim_dac then add the EXTBlock and implant layers
that Magic does not write for rhigh and rppd, with layout/resistor_marks.py in KLayout. The pictures below are made
by `make layout/CELL.png` (layout/picture.py) and committed with the scripts.

| Cell | Area | Matching |
|---|---|---|
| csa | 848 um2 | load and its diode side by side in one orientation |
| krummenacher | 1084 um2 | pair side by side with a dummy at each end, mirror stacks interdigitated row by row, C_F over the stacks |
| comparator | 1095 um2 | pair in one diffusion row, mirrored about the centre, with a dummy at each end; loads side by side |
| trim_dac | 2368 um2 | 15 units in a common-centroid column with a dummy at each end |

![csa](layout/csa.png)
![krummenacher](layout/krummenacher.png)
![comparator](layout/comparator.png)
![trim_dac](layout/trim_dac.png)

## Getting started

The project needs the machine's xschem, ngspice 45 with the kit's OSDI models, Magic and KLayout,
the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy, scipy and pytest, and
the `signoff` command, which is the project's sign-off tool. `signoff run` ends in one verdict
line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the list of open items, signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
bash .ci/run      # installs what is missing, builds netlists and layouts, passes the tests (make test)
make count        # the channel's main job: ten injected 3500 e- hits at typical, pulses printed
```

The test command is `make test`. It runs the measurement tests with pytest and then
`signoff run` on every configuration in signoff/: the channel (tilecount.toml) and each drawn
cell (csa.toml, krummenacher.toml, comparator.toml, trim_dac.toml). Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf cell from cells/ into build/netlist |
| `make gds` | draws every cell of layout/ into build/gds |
| `make layout/CELL.png` | the picture of one drawn cell |
| `make sim BENCH=hits CORNER=ss_70C_1v08` | one channel bench at one corner |
| `make block BENCH=amp_pulse` | one hand-run block bench from benches/blocks at typical |
| `make signoff` | the whole sign-off of signoff/tilecount.toml |
| `make crossed` | levels (codes 0 and 15), hits, recovery (codes 8 and 15) and trim (20 samples) at every crossing, outside CI |
| `make deadtime` | dead time after 27800 e-, 55600 e- and 83400 e-, outside CI |
| `make supplystep` | smallest vdd step that counts, outside CI |

## Benches

The channel benches are plain ngspice decks in benches/, and benches/fixture.inc holds the
sources that they share. Every bias and signal reaches the channel through a real source
impedance, hits are trapezoids of 1 ns edges and 10 ns length, and out drives a kit
sg13g2_dfrbpq_1 as the counter's first flip-flop. Its D is tied high, so its clock pin loads out
as in a counter while its latches stay still, because the kit cell stopped ngspice at some edges
while it toggled. Pulses are counted by tilecount/pulses.py as rising edges of out through vdd/2.

| Bench | What it does |
|---|---|
| inject | ten injected 3500 e- test charges 2 us apart, then ten empty windows, code 8 |
| hits | supply ramp, 50 us of settling (the run fails unless amp_out is within 1 mV of vref at the first hit), ten 3500 e- detector hits and ten empty windows, supply power |
| recovery | 27800 e- detector hit, then 3500 e- 1 us later |
| noise | .noise at amp_out from 100 Hz to 10 GHz over the peak gain of a 3500 e- hit, with the noise of the csa, krummenacher, replica string, bias and comparator groups |
| stability | loop gain broken at the csa input gate by Middlebrook's double injection |
| trim | one mismatch sample: injected thresholds at codes 0 and 15 by bisection (a command, tilecount/trim_search.py), code that reaches 1500 e- |
| noisy | ten 3500 e- hits with a seeded transient noise source scaled to the .noise result |
| levels | saturation margin of the stacked devices of csa, krummenacher and comparator (benches/crossed.toml, schematic) |
| deadtime | dead time after a large hit, by bisection (benches/crossed.toml) |
| supplystep | smallest vdd step that counts, by bisection (benches/crossed.toml) |

Each drawn cell has a block bench of its own in benches/blocks, run by its configuration in
signoff/: csa_gain.sp, krummenacher_return.sp, comparator_delay.sp and trim_dac_lsb.sp. They take
the baseline from benches/blocks/baseline.inc, a copy of the input device at its current with the
baseline 0.12 V below it, so that it follows the corner as in the channel. The other decks in
benches/blocks are hand-run (`make block`) and still use a fixed vdd - 0.6 V.

Thresholds are quoted in electrons of nominal Cinj (2.992 fF) times vinj. ngspice has no
periodic noise analysis and its devices are silent in transient, so the ENC is an estimate from
.noise, and the noisy bench uses a bench noise source in series with the detector.

## Open items

Everything of the specification that is not met or not built yet is listed in signoff/pending,
which `signoff run` prints. The design failures met so far are in doc/design_notes.rst, and the
plan's review in doc/design_review.rst.
