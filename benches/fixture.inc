* tilecount channel fixture
* Every bias and code source follows v(vsup), and so does the counter's flip-flop, so the decks that
* ramp the supply ramp them all.
.param c0=0 c1=0 c2=0 c3=1
.param vinj_level=0
.param cinj_nominal=2.992f
.param electron=1.602177e-19
* chgtol=1e-15: the truncation-error control allows each charge an error of reltol times the larger
* of the charge and chgtol. The charges of the comparator's output stage and of the counter's
* flip-flop lie well under the default of 1e-14 C, so their edges never shortened a step. Steps then
* ran into those edges, and Newton's iterates there left the rails, because the kit's PSP model has
* no voltage limiting. An overflow made the solution NaN, every shorter step restarted from it, and
* the run stopped with "timestep too small" on whatever node was named last. trtol=1 alone made
* such stops rarer, and trtol=7 with chgtol=1e-15 still stopped a hits run.
.option method=gear reltol=1e-4 gmin=1e-11 itl1=500 trtol=1 chgtol=1e-15 noinit

* supply with its decoupling
* The rail has 0.1 Ohm, as a decoupled on-chip grid would. Through 10 Ohm each comparator edge
* pulled vdd down by about 0.6 mV, which the amplifier turns into millivolts at amp_out, and some
* runs that stopped there with "timestep too small" ran through with 0.1 Ohm.
rsup vsup vdd 0.1
cdec vdd 0 10p

* reference current, 0.4 V over a kit rppd as a bandgap over rppd would make it
bbg bandgap 0 v=0.4*min(1, max(v(vsup), 0)/0.9)
xrref bandgap rsense 0 rppd w=0.5e-6 l=78.06e-6 b=9 m=1
vrsense rsense 0 0
firef iref 0 vrsense 1
ciref iref 0 0.2p

* Krummenacher current sunk by the bench
* 16 nA is the standard setting of every locked row, and 64 nA the high-rate setting.
.param ikrum=16n
bkrum ikrum 0 i={ikrum}*min(1, max(v(vsup), 0)/0.9)
ckrum ikrum 0 0.2p

* trim code
* Each bit takes its high level from its own source above v(vsup), 0 V here. The threshold search
* sets every parameter bit and drives the bits low with these sources at -vdd instead, so that it
* reaches any code with alter and no rebuild of the circuit.
vcode0 code0_high vsup 0
bc0 code0_s 0 v={c0}*v(code0_high)
rc0 code0_s code0 100
vcode1 code1_high vsup 0
bc1 code1_s 0 v={c1}*v(code1_high)
rc1 code1_s code1 100
vcode2 code2_high vsup 0
bc2 code2_s 0 v={c2}*v(code2_high)
rc2 code2_s code2 100
vcode3 code3_high vsup 0
bc3 code3_s 0 v={c3}*v(code3_high)
rc3 code3_s code3 100

* injection level
vvinj vinj_s 0 {vinj_level}
rvinj vinj_s vinj 1k
cvinj vinj 0 10p
rinj inj_s inj 100

* counter's first flip-flop as the load of out
* It hangs from vsup, ahead of the bench's 0.1 Ohm, as the pixel's counter would. Its D and its
* reset are tied high, so its clock pin loads out as in a counter while its latches keep their data.
* The kit cell is a netlist without wiring capacitance, and releasing its reset made its latch
* regenerate on nodes so light that Newton's iterates reached hundreds of volts and a run stopped
* with "timestep too small" (hits bench, 1 us supply ramp, ss, -20 C, res and cap bcs, 1.08 V).
vff vddff vsup 0
xcount count out vddff vddff vddff 0 sg13g2_dfrbpq_1

* wiring of the flip-flop
* The kit's netlist of the cell carries none. These are the wiring capacitances of each of its nets
* in the kit's own layout of the cell, extracted as the drawn cells are (capacitance only), with
* every coupling lumped to ground. Nets under 0.02 fF are left out.
xw_ffclk out 0 cparasitic c=0.44f
xw_ffq count 0 cparasitic c=0.58f
xw_ffclkneg xcount.clkneg 0 cparasitic c=1.9f
xw_ffclkpos xcount.clkpos 0 cparasitic c=2.2f
xw_ffdb xcount.db 0 cparasitic c=2.9f
xw_ffnet1 xcount.net1 0 cparasitic c=0.96f
xw_ffnet2 xcount.net2 0 cparasitic c=0.94f
xw_ffnet4 xcount.net4 0 cparasitic c=4.4f
xw_ffnet5 xcount.net5 0 cparasitic c=1.6f
xw_ffnet6 xcount.net6 0 cparasitic c=1.6f
xw_ffnet9 xcount.net9 0 cparasitic c=0.95f
xw_ffnet12 xcount.net12 0 cparasitic c=0.84f
