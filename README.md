# tilecount

tilecount is the hit-counting channel of one pixel of an ion-beam monitor chip on IHP SG13G2,
built from sg13_lv devices for 1.08 V to 1.32 V and -20 C to 70 C. A charge-sensitive amplifier
with a Krummenacher feedback, a two-stage comparator and a 4-bit trim DAC on the comparator's
baseline give one pulse per hit of 3500 e- or more to the pixel's counter, which lies outside
this IP. A SystemVerilog search engine sets each pixel's trim code by binary search on test-charge
injection, so that every threshold lands on 1500 e-. The Krummenacher current has two settings:
16 nA, the standard setting that every row of the specification holds, and 64 nA, a high-rate
setting whose rows are the project's own. A Verilog-A model of the channel, fitted at each corner
to block runs of the transistors, stands in for the pixels in the search runs.

The block diagram shows the six leaf cells of the channel and the search logic.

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
           [ bias_bank ] iref 1 uA, ikrum 16 nA or 64 nA -> pbias, pkrum, pcmp, ibn_csa,
                         replica string -> vref, vth (vth 5.2 mV above vref)

    [ trim_search ] clk, start -> code0..3, inj; out -> catch flip-flop
```

## Results

The figures below come from the CI run of commit dc594ee (`taskset -c 0,1 bash .ci/run` in a fresh
clone with an empty HOME, 68 minutes on two cores and 131 core-minutes), over the four locked corners (tt 27 C 1.20 V, ss 70 C 1.08 V, ss -20 C 1.08 V,
ff -20 C 1.32 V), with the analog core simulated from its extracted layout. That run ends in
`SIGNOFF PASS` for each drawn cell and in `SIGNOFF OPEN` for the channel: every row of the
specification is met, and the rows that stay open are the project's own rows of the high-rate
setting, listed in signoff/pending.

| Row | Limit | Result |
|---|---|---|
| 3500 e- hits counted once, empty-window pulses (16 nA) | 10 of 10, 0 | 10, 0 at every corner, and at ff 70 C |
| own pulse of a 3500 e- hit 1 us after 27800 e- (16 nA) | 1 | 1 at every corner |
| ENC, estimate from .noise (16 nA) | at most 250 e- (stretch 150 e-) | 172 e- to 202 e- |
| phase margin of the amplifier loop (16 nA) | at least 60 deg | 62.4 deg to 74.8 deg |
| trim range, mean +/- 3 sigma of the target code, 20 samples (16 nA) | 0 to 15 | 3.3 to 12.3 (3.1 to 12.5 at ff 70 C) |
| power at typical | at most 40 uW | 21.1 uW |
| model against transistors, codes 0 and 15 | at most 10% | 1.9% to 4.6% |
| threshold dispersion after trim, 20 model pixels | at most 60 e- (stretch 35 e-) | 31.7 e- to 43.2 e- (untrimmed 158 e- to 199 e-) |
| search against the 16-code sweep | at most 1 LSB | 0 LSB in 79 pixels, 1 LSB in one (a tie within 0.1 e-) |
| search logic: bench failures, reset unknowns, setup and hold slack, route violations | 0, 0, >= 0, >= 0, 0 | 0, 0, 78.3 ns, 0.131 ns, 0 |
| trim range, 20 samples (64 nA) | 0 to 15 | 1.4 to 10.8 |
| 3500 e- hits counted once, empty-window pulses (64 nA) | 10 of 10, 0 | 10, 0 at every corner |
| own pulse of a 3500 e- hit 300 ns after 27800 e- (64 nA) | 1 | 1, missed at ss 70 C (open) |
| ENC (64 nA) | at most 250 e- | 243 e- to 262 e- (open) |
| phase margin (64 nA) | at least 60 deg | 28.3 deg to 46.7 deg (open) |
| count ratio, 100 60 MeV-like hits at 1 MHz, typical (64 nA) | at least 0.8 | 0.768 (open); 0.444 at 16 nA, ideal counter 0.960 |
| settling after ikrum steps up, down | at most 20 us, no pulse | 9.1 us to 12.6 us; 16.9 us to 27.3 us (open at tt and ss 70 C); no pulse |
| leakage tolerance at code 8, tt and ss 70 C (stretch) | 4 nA (16 nA), 12 nA (64 nA) | 2.5 nA to 3.0 nA, 7.0 nA to 7.5 nA |
| pulses from a 0.35 V downward vinj step while inj is high | 0 | 0 at every corner |
| CI on two cores: wall time, core-minutes | at most 100 min, 150 | 68 min, 131 |


The datasheet, doc/datasheet.rst, gives every row at every corner, the ports, how to bias, trim
and switch the channel, and the runs outside CI, each figure with the run that made it.

## Getting started

The project needs the machine's xschem, ngspice 45 with the kit's OSDI models and ngspice's shared
library (libngspice.so.0, which the threshold searches drive), Magic, KLayout, OpenVAF, Icarus
Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts (FLOW_HOME, default /opt/orfs/flow), the IHP
SG13G2 kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy, scipy and pytest, and the
`signoff` command, which is the project's sign-off tool. `signoff run` ends in one verdict line, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list
of open items, signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
bash .ci/run      # installs what is missing, builds netlists, layouts and the model, passes the tests (make test)
make count        # the channel's main job: ten injected 3500 e- hits at typical, pulses printed
```

The test command is `make test`. It runs the measurement tests with pytest and then
`signoff run` on every configuration in signoff/: the channel (tilecount.toml) and each drawn
cell (csa.toml, krummenacher.toml, comparator.toml, trim_dac.toml). `.ci/run` prints the open
items of signoff/pending at its end. Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf cell from cells/ into build/netlist |
| `make gds` | draws every cell of layout/ into build/gds |
| `make model` | compiles the channel model with OpenVAF and the search logic for d_cosim with Icarus |
| `make layout/CELL.png` | the picture of one drawn cell |
| `make sim BENCH=hits CORNER=ss_70C_1v08` | one channel bench at one corner |
| `make block BENCH=amp_pulse` | one hand-run block bench from benches/blocks at typical |
| `make flow` | the OpenROAD flow of the search logic and its routed timing, in build/flow |
| `make signoff` | the whole sign-off of signoff/tilecount.toml |
| `make crossed` | levels (codes 0 and 15), hits (also after a 1 us supply ramp), recovery (codes 8 and 15) and trim (20 samples) at the 16 crossings of process, temperature, supply and passives, outside CI |
| `make deadtime` | dead time after 27800 e-, 55600 e- and 83400 e- at both settings, outside CI |
| `make leakage` | leakage tolerance at codes 8 and 0, both settings, every corner, outside CI |
| `make rate` | count ratio on 300-hit streams at 0.25 MHz to 2 MHz, both settings, tt and ss 70 C, outside CI |
| `make supplystep` | smallest vdd step that counts, outside CI |
| `make schematic` | the channel benches with every cell on its schematic at the four corners, outside CI |
| `make plots SPEC=...` | the datasheet's plots from the spec folder of a sign-off run and the dead-time runs |

## Sources

| Folder | What it holds |
|---|---|
| cells/ | xschem schematics of the leaf cells |
| spice/ | the channel netlist, tilecount.spice |
| layout/ | Magic scripts of the drawn cells and their pictures |
| model/ | the Verilog-A channel model, tilecount.va |
| rtl/ | the search logic, trim_search.sv |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and timing script of the search logic |
| benches/ | channel benches, block benches (blocks/), model block runs (model/), pixel and d_cosim decks (pixels/) |
| tilecount/ | measurement scripts and command benches (pulses, noise groups, trim search, model, pixels, logic, flow, rate, switching, leakage), the injected-threshold search on ngspice's shared library (channel.py, spice.py) and the CI time report (runtime.py) |
| tests/ | pytest tests, the Icarus benches of the search logic (logic/), test inputs (cases/, with the seeded hit stream and its generator) and planted faults (faults/) |
| doc/ | the datasheet, its plot and table scripts and plots, the design notes and the design review |

The four cells of the analog core (csa, krummenacher, comparator, trim_dac) are drawn by short
Magic scripts in layout/ and simulated from their extracted layouts in every channel bench.
bias_bank and inject_switch are not drawn yet.

## Open items

Everything that is not met or not built is listed in signoff/pending, which `signoff run` and
`.ci/run` print. The design failures met so far are in doc/design_notes.rst, and the plan's review
in doc/design_review.rst.
