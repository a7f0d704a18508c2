Design review
=============

The plan of tilecount was reviewed before any design work by readers who had only the
specification and the plan. Nothing was simulated in the review. Each finding below names the
case that fails, how much it matters, the change made to the plan, and the bench or part that
covers it now. Findings R1 to R9 come from the first review, and R10 and R11 from a second
reading of the plan.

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
     - trim bench, 20 samples at each of the four corners (row trim_range)
   * - R2
     - A Krummenacher return of 75 ns against a 12 ns rise cuts the peak to about 0.7 of Q/Cf,
       so the LSB in electrons grows and LSB/sqrt(12) nears the 60 e- dispersion limit at ss.
     - costs margin
     - Peak gain budgeted with the ballistic deficit, V_lin of 80 mV or more from a long narrow
       pair (tau_f of 100 ns or more), tau_r of 12 ns or less.
     - noise bench prints the peak charge gain at every corner (gain_uv_per_e); the model's
       extraction of G, tau_r and V_lin is not built yet
   * - R3
     - A static comparator in the model misses the overdrive-time need of a continuous-time
       comparator, so at code 0 the model's threshold sits 16% to 64% low.
     - blocks model_threshold_code0
     - The model gets one integrating comparator state fitted from the delay at two overdrives.
     - not covered yet: the model is not built (signoff/pending)
   * - R4
     - After a supply ramp, `in` charges at 16 nA or less and the empty filter capacitor holds
       amp_out low for tens of us, so early hits give no pulse.
     - blocks hits_once unless the bench waits
     - The hits bench ramps the supply, settles for 50 us and fails when amp_out is not within
       1 mV of vref at the first hit.
     - hits bench at the four corners (rows hits_once, hits_empty), its settle check
   * - R5
     - All PMOS stacks hang from vdd with vref at vdd - 0.6 V, so the Krummenacher source
       device and the comparator tail run short of headroom at hot, fast and cold, slow corners.
     - costs margin
     - Long narrow Krummenacher pair, comparator pair in weak inversion, a level table per
       extreme corner.
     - levels bench (saturation margin of every stacked device) at the four corners, stretch row
       headroom (50 mV) of signoff/tilecount.toml; least margin 16 mV to 34 mV, so the row is
       missed and listed
   * - R6
     - Keeping the last code that fires leaves a pixel half an LSB low on average.
     - cosmetic
     - The search injects 1500 e- plus half an LSB.
     - not covered yet: the search logic is not built (signoff/pending)
   * - R7
     - The ENC budget left out the Krummenacher noise, which is 70 e- to 90 e- whatever
       ikrum is.
     - costs margin
     - ENC budget of 150 e- typical and 180 e- worst.
     - noise bench at the four corners, with the input device, load and Krummenacher groups
       printed
   * - R8
     - A 2 fF Cinj is below the smallest cap_cmim.
     - cosmetic
     - Cinj of 3 fF.
     - inject_switch schematic (Cinj of 3 fF); DRC once drawn
   * - R9
     - The locked rows fit 30 minutes of CI only if each trim transient stays under 2 s and no
       fault lands on a 20-sample row.
     - costs CI time
     - Per-run limits, and the model fault aims at the model bench.
     - CI time recorded in the README with each run
   * - R10
     - The comparator has no hysteresis. Amplifier noise of about 1.65 mV rms on the slow
       return through the threshold (0.16 mV/ns) can fire it again just after out falls, so one
       hit counts twice. Devices are silent in transient, so no counting row shows it.
     - can break one count per hit
     - An AC-coupled kick (4.1 fF from outb to inn) raises the threshold by about 8 mV for about
       100 ns after out falls. A static hysteresis was tried first and dropped, because its
       release point fell below the baseline at code 0.
     - noisy bench (rows noisy_hits_once and noisy_empty of signoff/tilecount.toml): hits with a
       seeded noise source scaled to the .noise result, at the four corners
   * - R11
     - The crossing of fast process and 70 C is not among the locked corners. There the
       Krummenacher source device is left with about 0.10 V of VSD, and a larger shift puts it
       in triode, which moves the baseline by several trim steps.
     - costs margin
     - Not fixed yet. The levels bench at ff, 1.32 V, 70 C finds that device 106 mV into triode
       (VSD below VDSAT), so the case holds for the present circuit.
     - `make crossed` (levels, hits, recovery and trim at ff, 1.32 V, 70 C, outside CI); listed in
       signoff/pending
