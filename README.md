# tilecount

tilecount is the hit-counting channel of one pixel of an ion-beam monitor chip on IHP SG13G2,
built from sg13_lv devices for 1.08 V to 1.32 V and -20 C to 70 C. A charge-sensitive amplifier
with a Krummenacher feedback, a two-stage comparator and a 4-bit trim DAC on the comparator's
baseline give one pulse per hit of 3500 e- or more to the pixel's counter, which lies outside
this IP. A SystemVerilog search engine sets each pixel's trim code by binary search on test-charge
injection, so that every threshold lands on 1500 e-. A Verilog-A model of the channel, fitted at
each corner to block runs of the transistors, stands in for the pixels in the search runs.

The datasheet, doc/datasheet.rst, describes the design, its ports, how to bias and trim it, and
its results at every corner, each figure with the run that made it.

## Status

The CI run of commit 77cc7eb (`.ci/run` in a fresh clone, 23 minutes on 8 cores) ends in
`SIGNOFF PASS` for the channel (signoff/tilecount.toml, 26 of 26 rows at the four corners) and for
each of the four drawn cells. Every binding row of the specification is met: the channel counts
each 3500 e- hit once at every corner on its extracted core, ENC is 172 e- to 202 e- rms, the
model agrees with the transistors within 1.2% to 5.3% at codes 0 and 15, the searched pixels
spread by 29 e- to 47 e- rms after trim (175 e- to 200 e- untrimmed), and the search logic
passes its Icarus bench and reset test and routes with 0.131 ns of hold slack. The stretch rows of
ENC (150 e-) and dispersion (35 e-, met at ff only) are missed and listed in signoff/pending with
the other open items. The datasheet has every figure by corner.

## Getting started

The project needs the machine's xschem, ngspice 45 with the kit's OSDI models, Magic, KLayout,
OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts (FLOW_HOME, default
/opt/orfs/flow), the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy,
scipy and pytest, and the `signoff` command, which is the project's sign-off tool. `signoff run`
ends in one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
bash .ci/run      # installs what is missing, builds netlists, layouts and the model, passes the tests (make test)
make count        # the channel's main job: ten injected 3500 e- hits at typical, pulses printed
```

The test command is `make test`. It runs the measurement tests with pytest and then
`signoff run` on every configuration in signoff/: the channel (tilecount.toml) and each drawn
cell (csa.toml, krummenacher.toml, comparator.toml, trim_dac.toml). Other targets:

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
| `make crossed` | levels (codes 0 and 15), hits, recovery (codes 8 and 15) and trim (20 samples) at every crossing, outside CI |
| `make deadtime` | dead time after 27800 e-, 55600 e- and 83400 e-, outside CI |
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
| tilecount/ | measurement scripts and command benches (pulses, noise groups, trim search, model, pixels, logic, flow) |
| tests/ | pytest tests, the Icarus benches of the search logic (logic/), test inputs (cases/) and planted faults (faults/) |
| doc/ | the datasheet, its plot script and plots, the design notes and the design review |

## Layout

The four cells of the analog core are drawn by the Magic scripts in layout/, one a cell, which place
the kit's devices with Magic's sg13g2 generators and wire them by hand (layout/draw.tcl holds the
few drawing helpers that the csa and comparator scripts share). `make gds` writes
build/gds/CELL.gds. The scripts of comparator and trim_dac then add the EXTBlock and implant layers
that Magic does not write for rhigh and rppd, with layout/resistor_marks.py in KLayout. The pictures
in layout/ are made by `make layout/CELL.png` (layout/picture.py) and committed with the scripts.
bias_bank and inject_switch are not drawn.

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
| model | command (tilecount/model.py): block runs of the amplifier, comparator, DAC and injection switch, the model's fit to them, and the injected thresholds of model and transistors at codes 0 and 15 |
| pixels | command (tilecount/pixels.py): one mismatch sample as a model pixel, searched by trim_search.sv through d_cosim and swept over every code, thresholds in detector charge |
| logic | command (tilecount/logic.py): the Icarus search bench and reset test in tests/logic |
| flow | command (tilecount/flow.py): the OpenROAD flow of the search logic, setup and hold slack at the slow and fast corners with a 5% derate, and the router's violations |
| levels | saturation margin of the stacked devices of csa, krummenacher and comparator (benches/crossed.toml, schematic) |
| deadtime | dead time after a large hit, by bisection (benches/crossed.toml) |
| supplystep | smallest vdd step that counts, by bisection (benches/crossed.toml) |

Each drawn cell has a block bench of its own in benches/blocks, run by its configuration in
signoff/: csa_gain.sp, krummenacher_return.sp, comparator_delay.sp and trim_dac_lsb.sp. They take
the baseline from benches/blocks/baseline.inc, a copy of the input device at its current with the
baseline 0.12 V below it, so that it follows the corner as in the channel. The other decks in
benches/blocks are hand-run (`make block`) and still use a fixed vdd - 0.6 V.

Thresholds are quoted in electrons of nominal Cinj (2.992 fF) times vinj, except the pixels'
thresholds, which are in detector charge. ngspice has no periodic noise analysis and its devices
are silent in transient, so the ENC is an estimate from .noise, and the noisy bench uses a bench
noise source in series with the detector.

## Open items

Everything of the specification that is not met is listed in signoff/pending, which
`signoff run` prints. The design failures met so far are in doc/design_notes.rst, and the plan's
review in doc/design_review.rst.
