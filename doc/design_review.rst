Design review
=============

The plan of tilecount was reviewed before any design work by readers who had only the
specification and the plan. Nothing was simulated in the review. Each finding below names the
case that fails, how much it matters, the change made to the plan, and the bench or part that
covers it now. Findings R1 to R9 come from the first review, and R10 and R11 from a second
reading of the plan. Findings L1 to L5 come from runs of the first landing at its corners and at
crossings of the specification's ranges, and RV1 to RV5 from a reading of the plan's first
revision, which makes the baseline from a replica of the input device. Findings S1 to S9 come from
runs of the second landing under the conditions of its use (streams of hits, leakage, setting
changes, passives crossings, injection-level steps), and RW1 to RW5 from a reading of the plan's
second revision, which adds the high-rate setting. Findings T1 to T4 come from runs and a reading
of the third landing (rate, leakage, switching and injection-level benches), and V1, V5 and V9
from a reading of the plan's third revision; the other findings of those two reviews belong to the
faster amplifier and the high-rate mode, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed vth offset and a DAC current from an ideal bench source move the mean target code
       from about 6 (ss, 70 C) to about 10.7 (ff, -20 C), because the rppd and cap_cmim corners
       add. With 2.5 mV of offset, mean plus 3 sigma reaches codes 16 to 18 at ff.
     - blocks trim_range
     - The bench makes iref as 0.4 V over a kit rppd, so I_LSB x R_BL does not follow the
       resistor corner. Thresholds are injected through the channel's own Cinj, so Cinj/Cf
       cancels the capacitor corner. Offsets sized for 1.7 mV rms, LSB 1.0 mV.
     - trim bench, 20 samples at each of the four corners (row trim_range, CI run of 77cc7eb)
   * - R2
     - A Krummenacher return of 75 ns against a 12 ns rise cuts the peak to about 0.7 of Q/Cf,
       so the LSB in electrons grows and LSB/sqrt(12) nears the 60 e- dispersion limit at ss.
     - costs margin
     - Peak gain budgeted with the ballistic deficit, V_lin of 80 mV or more from a long narrow
       pair (tau_f of 100 ns or more), tau_r of 12 ns or less.
     - noise bench prints the peak charge gain at every corner (gain_uv_per_e); the model bench
       fits G, tau_r, the return rate and V_lin to amplifier block runs at the four corners (CI
       run of 77cc7eb)
   * - R3
     - A static comparator in the model misses the overdrive-time need of a continuous-time
       comparator, so at code 0 the model's threshold sits 16% to 64% low.
     - blocks model_threshold_code0
     - The model gets one integrating comparator state fitted from the delay at two overdrives.
       Runs of the model showed a second cause, the input pair pushing amp_out onto bl, which
       the model now carries as a coupling term (doc/design_notes.rst).
     - model bench, rows model_threshold_code0 and model_threshold_code15 at the four corners
       (CI run of 77cc7eb)
   * - R4
     - After a supply ramp, `in` charges at 16 nA or less and the empty filter capacitor holds
       amp_out low for tens of us, so early hits give no pulse.
     - blocks hits_once unless the bench waits
     - The hits bench ramps the supply, settles for 50 us and fails when amp_out is not within
       1 mV of vref at the first hit.
     - hits bench at the four corners (rows hits_once, hits_empty), its settle check (CI run of
       77cc7eb)
   * - R5
     - All PMOS stacks hang from vdd with vref at vdd - 0.6 V, so the Krummenacher source
       device and the comparator tail run short of headroom at hot, fast and cold, slow corners.
     - costs margin
     - Long narrow Krummenacher pair, comparator pair in weak inversion, a level table per
       extreme corner.
     - levels bench (saturation margin of every stacked device) at every crossing, codes 0 and
       15, with the stretch row headroom (50 mV) of benches/crossed.toml (`make crossed` at commit 765e51d); least
       margin 15.7 mV to 65.2 mV, so the stretch row is missed and listed
   * - R6
     - Keeping the last code that fires leaves a pixel half an LSB low on average.
     - cosmetic
     - The search injects 1500 e- plus half an LSB.
     - logic bench case of a pixel with 1420 e- at code 7 and 1510 e- at code 8, which must end
       on code 8 (tests/logic/trim_search_tb.sv); pixels bench, row search_against_sweep at the
       four corners (CI run of 77cc7eb)
   * - R7
     - The ENC budget left out the Krummenacher noise, which is 70 e- to 90 e- whatever
       ikrum is.
     - costs margin
     - ENC budget of 150 e- typical and 180 e- worst.
     - noise bench at the four corners, with the csa, Krummenacher, string, bias and comparator
       groups printed (CI run of 77cc7eb)
   * - R8
     - A 2 fF Cinj is below the smallest cap_cmim.
     - cosmetic
     - Cinj of 3 fF.
     - inject_switch schematic (Cinj of 3 fF; not drawn, so no DRC yet); the pixels bench
       takes each sample's injection ratio, Cinj mismatch included, from its own channel (CI run
       of 77cc7eb)
   * - R9
     - The locked rows fit 30 minutes of CI only if each trim transient stays under 2 s and no
       fault lands on a 20-sample row.
     - costs CI time
     - Per-run limits, and the model fault aims at the model bench.
     - CI time recorded in the datasheet with each run; the per-run budget is missed by the
       trim, noisy and pixels benches and listed in signoff/pending (bench_time)
   * - R10
     - The comparator has no hysteresis. Amplifier noise of about 1.65 mV rms on the slow
       return through the threshold (0.16 mV/ns) can fire it again just after out falls, so one
       hit counts twice. Devices are silent in transient, so no counting row shows it.
     - can break one count per hit
     - An AC-coupled kick (4.1 fF from outb to inn) raises the threshold by about 8 mV for about
       100 ns after out falls. A static hysteresis was tried first and dropped, because its
       release point fell below the baseline at code 0.
     - noisy bench (rows noisy_hits_once and noisy_empty of signoff/tilecount.toml): hits with a
       seeded noise source scaled to the .noise result, at the four corners (CI run of 77cc7eb)
   * - R11
     - The crossing of fast process and 70 C is not among the locked corners. There the
       Krummenacher source device is left with about 0.10 V of VSD, and a larger shift puts it
       in triode, which moves the baseline by several trim steps.
     - costs margin
     - vref and vth now come from a replica of the input device (L1), so the source device keeps
       its VSD at every corner. The levels bench finds it 16 mV to 24 mV above VDSAT at ff and
       70 C, and amp_out rests within 0.5 mV of vref there.
     - rows hits_once_fast_hot, hits_empty_fast_hot, recovery_big_fast_hot,
       recovery_next_fast_hot and trim_range_fast_hot of signoff/tilecount.toml (ff, 70 C, both
       supplies, CI run of 77cc7eb); `make crossed` at commit 765e51d
   * - L1
     - At ff and 70 C, at both supplies, the input device needs only about 0.30 V of VSG, so
       with vref fixed at vdd - 0.6 V the Krummenacher source device runs into triode, amp_out
       rests 38 mV above vref and the channel counts nothing.
     - blocks every counting row at that crossing
     - bias_bank makes vref and vth from a replica string: a PMOS diode at the input device's
       length and current density, two rppd resistors and an NMOS sink, so vdd - vref tracks the
       input device's VSG plus about 0.12 V and vth - vref is a corner-free I R of 5 mV.
     - the five fast-and-hot rows of signoff/tilecount.toml (CI run of 77cc7eb); `make crossed` at
       commit 765e51d
   * - L2
     - The hits bench stopped with "timestep too small" on vdd during the supply ramp (ss, 70 C,
       1.32 V) and at a hit (ss, -20 C, 1.08 V). A bench that cannot run is a failed check.
     - blocks the crossing runs
     - Each stop was reproduced from its own deck, and every one tried ran through with the kit
       flip-flop taken off out. The flip-flop stays as the load of out with D tied high and hangs
       from the channel's supply source. The bench rail has 0.1 Ohm, and the counting benches
       hold the step to 20 ns. The cause of the stops that remained was found later (S7): a NaN
       left by Newton's iterates on light nodes, mended by trtol=1 and a reset tied high.
     - every counting bench at the four corners (CI run of 77cc7eb), and hits, recovery and trim
       at every crossing (`make crossed` at commit 765e51d)
   * - L3
     - After 83400 e- (three times 27800 e-) a 3500 e- hit 1 us later gave no pulse, and the
       Krummenacher filter capacitor left about 18 mV of undershoot.
     - costs count rate; no locked row
     - The Krummenacher mirror stacks were lengthened to 0.5u/40u, near strong inversion, and
       C_F cut to 0.5 pF. The undershoot 1 us after 27800 e- fell from about 6 mV to 0.4 mV
       to 1.8 mV.
     - `make deadtime` (dead time after 27800 e-, 55600 e- and 83400 e- at the locked corners and
       at ff, 70 C, at commit 765e51d), table in the datasheet
   * - L4
     - A vdd step of 1 mV with a 1 ns edge moves amp_out by about 20 mV and gives a count,
       because `in` is held by the detector while the input device's source follows vdd.
     - condition of use; no locked row
     - No circuit change. The smallest step that counts is measured at every locked corner and
       stated in the datasheet as a limit on the analog supply.
     - `make supplystep` at commit 765e51d, table in the datasheet
   * - L5
     - With passives crossed against the transistors, the comparator tail kept 2.5 mV to 3.0 mV
       at ss, -20 C with res and cap bcs, and the Krummenacher source device was 111 mV into
       triode at ff, 70 C with res and cap wcs.
     - blocks the crossing runs
     - The comparator tail is a wide 60u/1u device on a diode of its own (pcmp) with a low
       VDSAT, and the input pair is 28u/1u. The replica baseline mends the source device.
     - levels, hits, recovery and trim at ss_m20C_bcs and ff_70C_wcs (`make crossed` at commit
       765e51d)
   * - RV1
     - With the DAC units dumping to vss, the string below vth carries up to 375 nA less at
       code 15, so vref falls by about 60 mV and the Krummenacher and comparator tails lose their
       margin at high codes.
     - blocks recovery_next for pixels trimmed high
     - Every unit steers its current into bl or into vth, never to vss.
     - levels at codes 0 and 15 and recovery at code 15 at every crossing (`make crossed` at
       commit 765e51d); the
       Krummenacher margins are the same at both codes
   * - RV2
     - vref moved with the code, so every trial code of the search changed the Krummenacher
       operating point and left a slow baseline error.
     - costs search accuracy
     - Removed with RV1.
     - trim bench thresholds at codes 0 and 15; pixels bench, row search_against_sweep (CI run
       of 77cc7eb)
   * - RV3
     - The headroom table left out bl, up to 29 mV above vref at code 15, and the tracking
       error of the pair's VSG, so the comparator and Krummenacher tails kept less than 0.1 V.
     - costs margin
     - vdd - vref is VSG_in plus about 0.12 V, the comparator tail is a low-VDSAT device on its
       own diode and the comparator pair was doubled to lower its VSG. The sum of the
       Krummenacher tail and source VSD equals VSG_in, about 0.31 V at ff and 70 C, so both
       cannot keep 50 mV above VDSAT there.
     - levels at codes 0 and 15 at every crossing; the stretch row headroom of
       benches/crossed.toml (`make crossed` at commit 765e51d)
   * - RV4
     - With the baseline at VSG_in + 0.12 V below vdd, the amplifier's upward swing at ff and
       70 C is about 0.25 V, so a 27800 e- hit clips and must leave triode before the next hit.
     - costs margin on recovery_next
     - No change needed: the swing of a 27800 e- hit is 251 mV to 255 mV at ff and 70 C and
       the 3500 e- hit 1 us later gives its own pulse.
     - rows recovery_big_fast_hot and recovery_next_fast_hot (CI run of 77cc7eb)
   * - RV5
     - amp_out follows vref up to the Krummenacher corner, so unfiltered string noise adds to
       the ENC.
     - cosmetic; stretch row
     - vref passes through 200 kOhm of rppd into a 10u/10u PMOS capacitor to vdd, and vth has
       one of its own. The string is its own group of the noise bench, 162 uV of 1982 uV rms at
       amp_out at typical (noise bench, extracted core), under 1% of the noise power.
     - noise bench, group string, at the four corners (CI run of 77cc7eb)
   * - S1
     - Seeded Poisson streams of 60 MeV-like hits at 1 MHz are counted 0.52 of the time at
       typical, and 0.75 with ikrum at 48 nA or 64 nA on the same circuit.
     - limits the use at clinical rates
     - ikrum became a deck parameter and 64 nA the first high-rate setting, with rows of its own.
       A rate bench counts a seeded stream of 100 hits at 1 MHz and prints the count ratio, the
       ideal 0.1 us counter's ratio and the median baseline before each hit. The channel counts
       0.768 at 64 nA, below 0.8, so the row stays open until the amplifier is made faster.
     - rows rate_count_ratio_high_rate (open), rate_count_ratio_high_rate_worst and
       rate_count_ratio_standard of signoff/tilecount.toml (CI run of 765e51d); `make rate` at
       commit f477767 (300 hits at 0.25 MHz to 2 MHz, both settings, tt and ss 70 C)
   * - S2
     - The amplifier's loop crosses over at 3.3 MHz to 3.7 MHz against the plan's 15 MHz, so a
       hit peaks at about 0.66 of Q/Cf and every figure in electrons is 1.5 times larger.
     - costs margin; blocks the ENC stretch
     - open: a faster amplifier (loop crossover of at least 8 MHz, peak gain of at least
       11 uV/e- at every corner) is the next design change
     - stability bench (crossover_hz and phase_margin_deg) and noise bench (gain_uv_per_e) at
       both settings, rows csa_phase_margin, csa_phase_margin_high_rate, enc and enc_high_rate
       (CI run of 765e51d)
   * - S3
     - After 83400 e- the channel is busy for 1.86 us and then rests 10 mV to 13 mV below vref for
       over a microsecond.
     - costs count rate
     - The high-rate setting divides the return time by four. Dead times are measured at both
       settings.
     - `make deadtime` at both settings at commit 765e51d, table and plot in the datasheet
   * - S4
     - The comparator and Krummenacher input pairs are drawn side by side, not in a
       common-centroid order, so a linear gradient gives a systematic offset.
     - costs matching
     - open: both pairs are to be interdigitated in a common-centroid order with end dummies when
       they are redrawn for the faster amplifier
     - layout PNGs; LVS and the channel rows on the extracted core
   * - S5
     - The README no longer opened with the block diagram and results, CI did not print the open
       items, and the datasheet's crossing, dead-time and supply-step tables came from an older
       commit than the signed-off one.
     - documentation
     - The README opens with the IP, its block diagram and a results table that names its run.
       `.ci/run` prints signoff/pending at its end, pass or fail. The recorded targets were rerun
       on the commit that the datasheet cites.
     - README; CI log; datasheet tables
   * - S6
     - The comparator's trip and release put notches of about 5 mV on amp_out through its input
       pair's gate-drain capacitance.
     - cosmetic unless it doubles a count
     - No change. It is kept in view for the resized comparator input pair.
     - noisy bench, rows noisy_hits_once and noisy_empty at the four corners (CI run of 765e51d)
   * - S7
     - At ss, 70 C with res and cap bcs the hits bench stopped with "timestep too small" (fourth
       hit at 1.08 V, inside the counter flip-flop at 1.32 V), and a 1 us supply ramp at typical
       stopped inside the flip-flop.
     - a bench that cannot run is a failed check
     - The cause was a NaN. Long steps into comparator edges sent Newton's iterates on the light
       nodes of the comparator's output stage and the flip-flop's clock tens to millions of
       volts out of the rails (the kit's PSP model has no voltage limiting), an overflow made the
       solution NaN, and ngspice restarted every shorter step from it (doc/design_notes.rst). The
       fixture sets trtol=1, which shortens the step ahead of an edge, and the flip-flop's reset,
       whose release made its latch blow up the same way, is tied high. The two missing passives
       crossings and a 1 us supply ramp are now part of `make crossed`. The stops are rare now
       but not gone: one run of 16 of `make rate` and one of 8 of `make leakage` still stopped,
       and both stay open in signoff/pending.
     - `make crossed` at all 16 crossings at commit 765e51d, every run through; every bench of the
       CI run of 765e51d
   * - S8
     - A DC detector leakage moves the rest level up by about 4.7 mV per nA, so at 4 nA the
       channel counts nothing at ss, 70 C and counts noise at ff, -20 C.
     - an irradiated sensor stops the pixel or makes it count noise
     - The leakage bench finds by bisection the largest leakage at which 3500 e- hits still
       count once with empty windows empty, at codes 8 and 0 and both settings. The targets of
       4 nA and 12 nA at code 8 are stretch rows and are missed today.
     - rows leakage_stretch, leakage_high_rate_stretch, leakage_code0 and
       leakage_code0_high_rate (tt and ss 70 C, CI run of 765e51d); `make leakage` at every
       corner at commit 765e51d
   * - S9
     - With inj low the far plate of Cinj sits on vinj, so a 0.35 V downward step of vinj raises
       amp_out by about 70 mV and gives a pulse at every corner.
     - a false count at each downward step of vinj
     - The rule is stated in the datasheet's port table and trim procedure: change vinj only
       while inj is high. The plate then sits on vss and the vinj switch is open, and amp_out
       moves by less than 1 mV.
     - vinj bench: row vinj_step_strobed at the four corners, and row vinj_step_unstrobed, which
       reports the forbidden case at typical (CI run of 765e51d)
   * - RW1
     - A count ratio of 0.8 at 1 MHz needs a mean busy time of 223 ns or less, so k_r must be at
       least 4, and a 50-hit figure scatters by about 0.06.
     - blocks the count-ratio row at k_r of 3 or less
     - k_r = 4 (64 nA). The rate bench uses 100 hits in CI and `make rate` 300 hits.
     - rate bench; `make rate`
   * - RW2
     - The Krummenacher zero costs phase margin, more at the high-rate setting, where it rises
       with the pair's gm.
     - blocks a 60 deg margin at the high-rate setting
     - open: the margin at 64 nA is 28 deg to 47 deg, and the row stays open until the faster
       amplifier and a pair whose gm rises slower than its tail current are in place
     - row csa_phase_margin_high_rate (open)
   * - RW3
     - Stepping ikrum down leaves the filter capacitor holding the larger current, which gives a
       pulse with no hit; stepping up leaves amp_out below vref, so a search started at once loses
       its MSB.
     - a false count per switch; a wrong trim
     - The setting is changed only while counting is gated, and counting or the search waits for
       the settling time that the switching bench measures in each direction.
     - switching bench, rows switch_up_settle, switch_up_pulses, switch_down_settle (open at tt
       and ss 70 C) and switch_down_pulses at the four corners (CI run of 765e51d)
   * - RW4
     - At an 8 MHz crossover the peak reaches about 0.78 of Q/Cf, so 12.5 uV/e- at the slow
       corners would need 25 MHz to 30 MHz.
     - the gain budget fails at ss
     - Peak gain of at least 11 uV/e- at every corner is the budget of the faster amplifier.
     - noise bench prints gain_uv_per_e at both settings
   * - RW5
     - The plan's formula for the baseline shift between hits left out the net current at `in`.
     - wrong remedy in the plan
     - The rate bench prints the median of amp_out - vref before each hit at the high-rate
       setting; no filter hold was built.
     - row rate_baseline_high_rate (CI run of 765e51d)
   * - T1
     - The CI run of 765e51d took 42 minutes on 8 cores, about 289 core-minutes, 79% of them trim
       and pixels samples, and 151 minutes pinned to two cores, past the 120 minutes that CI
       gives a run.
     - blocks every landing on a two-core machine
     - Thresholds come from one circuit loaded into ngspice as a library, with each code's
       operating point held as a nodeset and strobes that stop at the first edge of out; the
       model's block runs and fit, the noisy bench and the leakage bisection were made shorter.
       `.ci/run` prints its wall time, the core-minutes of each configuration and the five
       longest benches.
     - `.ci/run` pinned to two cores, CI run of dc594ee: 68 minutes, 131 core-minutes; the trim and
       other-bench lines of the budget are over and listed in signoff/pending
   * - T2
     - The trim, model and pixels commands included the fixture after signoff's header, so the
       fixture's ikrum of 16 nA overrode a row's 64 nA.
     - a row that measures the wrong setting
     - Every command deck repeats the header's parameters after its body, prints the value each
       took and fails when one differs from the row. A test composes a deck with the fixture last,
       which must fail, and checks that every key of every row's at is a parameter its bench uses.
     - tests/test_settings.py; row trim_range_high_rate at the four corners (CI run of dc594ee,
       1.4 to 10.8)
   * - T3
     - `make rate` stopped in one of 16 runs and the leakage bisection at ss, -20 C with "timestep
       too small", from NaNs of Newton's iterates on nodes of the comparator's output stage and
       the counter's flip-flop.
     - a recorded figure that cannot be made
     - ngspice let each charge err by reltol times the larger of the charge and chgtol, 10 fC by
       default, so the few femtocoulombs of those nodes never shortened a step. The fixture sets
       chgtol=1e-15 and gives the kit flip-flop the wiring of the kit's layout of the cell.
     - `make rate` (16 runs) and `make leakage` (8 runs) at commit dc594ee, every run to its end
   * - T4
     - tests/cases held about 1 MB of generated wave text.
     - housekeeping
     - The tests write the pulse, switching and leakage waves into a temporary folder at run time
       from the same generators.
     - pytest (tests/conftest.py, tests/test_leakage.py)
   * - V1
     - With every sample at the old 30 s limit, the trim and pixels samples alone would take 140
       core-minutes and the whole run about 199.
     - blocks every landing on a two-core machine
     - The plan's CI budget gives out 150 core-minutes by rows: a trim sample at most 20 s for
       both settings, a pixels sample 25 s, 40 core-minutes for the other channel benches.
     - CI run of dc594ee pinned to two cores (131 core-minutes; the lines over budget are listed
       in signoff/pending)
   * - V5
     - A fixture default for a second setting key would override a row's at, as ikrum's did.
     - a row that measures the wrong setting
     - The check of T2 compares every parameter of the header, whatever its name, with what the
       deck ran.
     - tests/test_settings.py
   * - V9
     - One bench per sample cannot print both trim.target_code and pixels.*, so each sample keeps
       two benches, about 60 core-minutes against 47 in the first budget.
     - costs the budget's margin
     - The trim and pixels benches have their own lines (20 s and 25 s a sample); the trim bench
       runs each setting as its own row.
     - CI run of dc594ee: trim 12.3 s and 13.2 s a run at the two settings (over the 20 s of a
       sample, listed), pixels 24.1 s a sample
