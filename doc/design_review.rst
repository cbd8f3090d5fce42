Design review
=============

The plan of the channel was reviewed twice before design work, by reading and hand calculation.
Each finding below was worked through a concrete case; the table gives the case, its severity,
the fix or the reason for none, and the test or run that now covers it. Where the part is not
built yet, the run is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A pole-zero zero fixed at 45 ns does not follow the exponential Mf. A 133 mV calibration
       step falls to 15 mV in about one tau_f, so the search ends at 75 to 114 ns and a 10 fC
       pulse leaves 1.0 to 2.5 % of its peak at 300 ns.
     - blocks baseline_return
     - Eight copies Mz of Mf on its gate, with eight Cf, feed the current of the output into the
       shaper's virtual ground, so the zero follows the code, the corner and the large-signal
       law of Mf.
     - channel bench: return_pct, cal_code, tau_f_ns at three corners and ten mismatch samples
       at each (rows baseline_return, baseline_return_mismatch, calibration_code,
       feedback_time_constant)
   * - R2
     - The result "largest failing code plus one" wraps 31 + 1 to 0. At slow with a -3 sigma
       comparator offset the code becomes 0, tau_f grows 30 times and done still rises.
     - blocks baseline_return and function at slow
     - The result saturates at 31, and fail rises when the search saturates or the confirming
       trial fails. I_lsb is 6 nA for a calibrated code of 4 to 27.
     - logic bench cases with the comparator stuck at 1 (31 and fail) and at 0 (fail); channel
       bench cal_code at each corner
   * - R3
     - The RC spread of the kit (x1.20 slow, x0.82 fast) fills the 20 to 30 ns window alone; with
       a 12.3 ns tau the slow corner peaks at 31 to 32 ns.
     - blocks peaking_time at slow
     - Shorter shaping constants with the RC-independent delay counted. If either margin falls
       under 0.5 ns on transistors, a clock-referenced time constant is the next step.
     - channel bench peaking_ns at slow and fast; the crossing runs (pending)
   * - R4
     - The noise budget left out the folding source, the If sink and the DAC mirror, which add
       80 to 90 e- and lift the feedback term to about 255 e-.
     - costs margin
     - vref tracks a replica of the input device's Vgs plus 0.15 V; strong-inversion sinks with a
       gate filter; every device group is a line of the noise table.
     - enc bench prints one term for each device group (input, folding, feedback, shaper, other);
       model bench prints every term of the noise model beside them at each corner (row
       model_agreement: 3.4, 2.6 and 5.9 % at tt, slow and fast)
   * - R5
     - A passive CR on the preamplifier output adds 136 e- of kT/C noise at 1 pF, and 5 pF to cure
       it costs charge collection.
     - costs margin or gain
     - No passive network on the preamplifier output; the pole-zero current flows into the
       shaper's first stage.
     - enc bench shaper term; loop bench with the real shaper load
   * - R6
     - After a full-scale hold the If mirror settles with about 80 ns at low codes; a 2-cycle wait
       leaves 30 % excess current at fast and tau_f lands 60 to 70 ns long.
     - costs margin
     - 5 cycles at the trial code and full-scale recovery after each trial. On transistors 2
       cycles of recovery left the slow corner's baseline 33 mV low, so the recovery is 3 cycles,
       the lead-in 1 cycle, and done rises after 61 cycles.
     - channel bench cal_code and cal_cycles at each corner; the run with doubled waits is
       pending
   * - R7
     - The folding pole was said to sit 2.5 times above the crossover; with real capacitances it
       is 0.9 to 1.8 times.
     - minor
     - The claim is dropped; the loop bench with the real loads decides.
     - loop bench at cdet 0, 1, 2 and 5 pF

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The threshold was an outside pin compared with an on-chip vcm that moves by tens of mV.
       With vcm 60 mV high every trial fails (code 31); 60 mV low, even code 1 passes.
     - blocks calibration
     - The bias block makes vth as a resistor tap 15 mV above vcm, and the vth pin is removed.
       The comparator decides on the change of its input since reset against vth - vcm.
     - startup bench prints vth_mv at each corner; channel bench cal_code
   * - S2
     - No row failed on a wrong calibration: peaking, gain, return, ENC and power all pass with the
       comparator stuck, at any corner.
     - blocks the product's function
     - The channel bench prints no figure unless done is high, fail is low, the code is 4 to 27
       and tau_f lies in 50 to 250 ns; rows calibration_code and feedback_time_constant hold the
       last two at every corner.
     - tests of the channel measurement with fail high, codes 1 and 31, tau_f out of its window
       and done missing
   * - S3
     - A missing test pulse, an open injection path or a comparator stuck at 0 passes every trial,
       ends at code 1 with fail low, and leaves tau_f near 325 ns.
     - blocks the product's function
     - fail also rises when none of the five search trials failed; valid codes start at 4.
     - logic bench case with the comparator stuck at 0
   * - S4
     - Signed figures pass a one-sided limit at any negative size: an undershoot of -2 % passes the
       1 % return row, and a model 25 % low passes the 10 % agreement row.
     - blocks baseline_return and model_agreement
     - return_pct is the magnitude of the deviation from the pre-pulse baseline over the
       magnitude of the peak. The model's enc_error_pct must be an absolute value.
     - tests of return_pct with a tail of each sign; tests of the model bench's enc_error_pct
       with the model above and below the transistors

Review of the first circuit
---------------------------

The first circuit was reviewed from its schematic runs at tt, slow and fast and at five crossings,
and by reading every netlist. Each finding below is fixed at its cause or stands in
``signoff/pending`` with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Mf and its Mz copies saw different drain voltages. At slow and code 31, Mf had 74 mV across
       it and each Mz 183 mV, each Mz carried 3.8 % more than Mf, and the output baseline moved
       11 mV between codes 8 and 31 against a 15 mV threshold.
     - blocks calibration at slow
     - Mf, Mr, every Mz and their sinks have their drains at vgs, the input's DC level from a
       replica of the input device. The shaper's first stage holds pz at vgs and a servo
       amplifier holds Mr's drain there.
     - baseline_shift bench, row baseline_shift (at most 2 mV at every corner)
   * - C2
     - The 20 fC calibration step had no room at 1.08 V: the folding source's 0.28 V overdrive
       left the output about 0.1 V above its baseline.
     - blocks calibration at 1.08 V
     - The folding source is 44 units of 7.5/0.5 um at about 0.17 V overdrive, so the output can
       rise 150 mV above its baseline at 1.08 V.
     - channel bench cal_step_ratio (row calibration_step_ratio). It reads 0.88 at slow and 0.89
       at slow with a 1.32 V supply, so headroom no longer limits the step; the rest of the loss
       is Mf's fast large-signal decay during the rise, and the row stands in
       ``signoff/pending``.
   * - C3
     - The confirming trial re-tested the smallest passing code, which passes by less than a
       code, and the first trial had another history than the rest. Slow and ff devices at
       1.32 V with wcs passives ended with fail high.
     - blocks calibration
     - A charge without a decision precedes the first trial, so every trial has the same
       history. The sixth trial tests result + 1 and keeps result, or result + 2 if it fails.
     - channel bench trial_baseline_mv (row trial_baseline); logic bench random_misses over ten
       seeds and six thresholds (row logic_random_decisions); doubled-wait run (``make
       doubled-wait``)
   * - C4
     - The comparator's offset (2.16 mV sigma) was 43 % of the 15 mV threshold at 3 sigma, and 4
       of 10 fast samples failed.
     - blocks baseline_return_mismatch
     - A PMOS amplifier with output offset storage ahead of the latch, and a reference plate
       switched from vcm to vth behind a capacitor equal to the input's.
     - comparator bench, rows comparator_offset (30 samples at tt), comparator_offset_corners,
       comparator_threshold, comparator_decisions, comparator_decision_time
   * - C5
     - Peaking was 28.5 ns at tt, 31.8 at slow and 25.4 at fast, and 22.8 to 33.4 ns at the
       crossings; the kit's RC spread alone is x1.34 to x1.42 against the window's x1.5.
     - blocks peaking_time at slow
     - The output pole drives 1 pF instead of 2 pF through twice the resistance, which speeds the
       third amplifier's closed loop, and R2 and R4 are shorter. Peaking is about 23 ns at tt.
     - channel bench peaking_ns at three corners (row peaking_time); the crossing runs (``make
       crossings``, ``doc/crossings.rst``)
   * - C6
     - Bias-line noise was the largest group (249 e- at tt, 323 e- at fast), and the input's If
       sink added 74 e- of flicker noise.
     - costs ENC margin
     - Mirror gate filters of about 4.3 MOhm, the input cascode's filter at about 11 MOhm, a
       filtered tail on the third shaper amplifier, all behind a start-up bypass.
     - enc bench at three corners, on the extracted core
   * - C7
     - After calibration the comparator's input capacitor joined out to vcm, and a 50 fC pulse
       lifted vcm by about 50 mV.
     - costs return margin
     - The comparator sleeps after calibration with its input gates grounded. The rest of the
       excursion came from the third shaper amplifier's vcm input, which now has a filter of its
       own inside the shaper.
     - channel bench vcm_excursion_mv (row vcm_excursion)
   * - C8
     - After calibration the injection plate stayed on vcal, so each mV on the pin put 125 e-
       on the input.
     - reliability
     - inj stays high after done, so the plate is parked on vss.
     - enc bench vcal_e_per_mv (row vcal_coupling, at most 1 e-/mV)
   * - C9
     - return_pct was read at one instant, so a tail crossing zero near 300 ns passed.
     - measurement
     - return_pct is the largest deviation from the baseline from 300 ns to 1 us after the
       pulse.
     - test of the channel measurement with a tail that crosses zero at 300 ns
   * - C10
     - The startup bench loaded the bias with stand-in diodes, so the If chain's headroom and
       its settling at a few nA were not seen.
     - bench rule
     - The startup bench loads two bias blocks with complete front ends at codes 0 and 31. It
       showed 2.29 us at slow, which a wider replica stack, a stronger folding bypass and an
       earlier bypass timer brought under 2 us.
     - startup bench at three corners (row bias_startup)
   * - C11
     - The preamplifier's loop gain has phase-lead doublets near 5 and 100 MHz, whose sources
       were not named.
     - minor
     - The low lead is the feedback network (Mf's conductance beside Cf), which moves with the
       code and whose slow time constant is tau_f itself. The high lead is the Cz load on out,
       which pz releases above the first shaper amplifier's crossover. Both are named in the
       reference manual with the Bode plot.
     - loop bench; scratch runs at codes 0 and 31 and with pz held by 100 pF
   * - C12
     - The bias block's vref and vcm followers and the replica loop had no stability bench.
     - specification check
     - Loop gain by double injection on each, with its real loads.
     - replica and followers benches, rows replica_loop_stability and follower_stability (at
       least 55 deg at every corner)
   * - C13
     - Only sg13_lv_nmos had a gm/ID table, and no delay table existed.
     - specification check
     - A gm/ID table of sg13_lv_pmos and a delay table of the injection plate's driver at three
       corners, each with its generator (``make tables``).
     - tests of the table generators
   * - C14
     - Peaking 18.8 ns at ff, bcs, 1.32 V, -20 C; no corner paired fast devices with cold.
     - blocks peaking_time
     - Not fixed: a MOS-gate output pole met it, but ngspice stopped at latch edges.
     - row peaking_time_fast_cold, in signoff/pending

Review of the revised design
----------------------------

The revised preamplifier (one drain voltage for Mf, Mr and the Mz copies, a replica servo, the
start-up bypass), the new comparator and the new calibration sequence were reviewed from the
specification, the locked rows and the reference manual only, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - The follower after the first shaper stage has NMOS inputs, and the 10 fC swing of out1 may
       take its tail out of saturation at the fast corner, where the lift of out1 is only about
       90 mV.
     - costs margin
     - None needed so far. At fast the channel bench holds gain, peaking and return (0.40 %), and
       the ff_wcs crossing returns within 0.39 % since the third amplifier's tail filter was
       shortened (its 1.54 % there came from that filter, not from the follower).
     - channel bench at fast; the crossing runs
   * - D2
     - Each trial pushes eight times 20 fC through Cz into pz, and the extracted core has 16 fF
       from in to pz, so pz's swing reaches the input inside the decision window. Schematic
       calibration figures do not show it.
     - costs margin
     - Every channel run now uses the extracted core, whose calibrated codes (9, 17 and 6) are
       within two codes of the schematic's.
     - channel bench on the extracted core, three corners and 30 mismatch samples
   * - D3
     - The manual gave the folding source as 3/0.5 um fingers while the netlist had 7.5/0.5 um;
       with 3 um fingers the 133 mV step would not fit. The wider source adds noise that the
       model must carry.
     - blocks a row if the drawn cell differs
     - The layout draws 7.5/0.5 um fingers and LVS matches; the manual is corrected. The model
       reads the folding source's size from the extracted netlist and carries its noise as a
       term of its own (117, 111 and 118 e- at tt, slow and fast).
     - signoff/preamp_core.toml (lvs); enc bench on the extracted core; model bench
   * - D4
     - The vcm buffer's offset may enter the threshold vth - vcm directly, and the comparator's
       fast sigma of 0.61 mV rests on 10 samples.
     - costs margin
     - No fix: vth is tapped between the buffered vref and the buffered vcm, so the buffer's
       offset enters vth - vcm only through the tap's ratio of about 1/12. The channel's mismatch
       samples include the bias block.
     - comparator bench rows; channel bench, 30 mismatch samples
   * - D5
     - The doubled-wait run doubles both waits, so a slow term whose share of a trial stays the
       same is not seen.
     - costs margin
     - Run with each wait doubled alone: RECOVERY doubled leaves the code at 9, 16 and 6 (tt, slow,
       fast), SETTLE doubled lowers it by one code at each corner, both doubled likewise; fail
       stays low. The slow term is in the settling at the trial code, which the trial-baseline
       row also shows.
     - ``make doubled-wait`` (bench/doubled_wait.toml, outside CI), recorded in the reference
       manual
   * - D6
     - The margin trial at result 31 would test code 32, which wraps to 0 in 5 bits.
     - minor
     - No fault: the controller saturates both the margin code and the raised result at 31, and
       the testbench's case with the threshold above full scale ends at 31 with fail.
     - logic bench
   * - D7
     - The replica servo's crossover follows gm of Mr, about 100:1 over the codes and corners, and
       at low codes the gate line settles slowly after the step from full scale.
     - costs margin
     - None that fits: a faster servo breaks its phase margin at code 31 and fast, and a loop
       capacitor switched with the code met the row but raised the ENC at fast or stepped the
       output at done (five attempts in the failure notes). The worst trial starts 2.51 mV off its
       baseline at fast; the row trial_baseline stands in ``signoff/pending``.
     - replica and followers benches (rows replica_loop_stability, follower_stability); channel bench
       trial_baseline_mv

Review of the start-up and range plans
--------------------------------------

The plans for start-up from any supply ramp with the shaper's linear range, and for drawing every
block, were read against the landed channel, its netlists, benches and sign-off report. Runs of
the channel bench with a 10 us supply ramp gave the first two cases below. The findings of the
drawing plan (F2, F4) are entered when those blocks are drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - On a 10 us ramp with rst_n released 2 us after it, the supply-driven timer ended the
       start-up bypass 3 us into the ramp at 0.36 V; the input cascode's filter and the sink gate
       then charged for tens of microseconds, and the calibration ended with fail at code 1. With
       rst_n released at 1 us the channel reported done, fail low and code 5 with its output at
       the supply.
     - blocks use
     - The power-on block ``por`` on transistors ends the bypass when the supply is up and the bias
       runs, and holds the controller's reset (ANDed with rst_n) until the supply no longer rises
       fast and the filters are near their sources. No RC timed from the supply decides start-up.
     - rows ramp_calibration and early_reset (10 us ramp, three corners), ramp_bias_startup and
       ready_after_ramp (startup_ramp bench); ``make ramp-record`` with 100 us ramps, where
       early_reset still misses at tt and fast (codes 13 and 15 with fail low against 9 and 6,
       controller released at 0.914 and 0.859 V) and stands in the pending list
   * - E2
     - The shaped peak stays within 1 % of the small-charge line only to 7 fC at tt, and after
       50 fC the output is back within 1 % of the 10 fC peak only after about 415 ns at tt (1.4 %
       still at 500 ns at fast).
     - costs range
     - Not fixed yet. Four attempts on the shaper (failure notes, Shaper range), run with the
       range, channel, enc, startup, shaper_loop and model benches at three corners. The fourth
       met both rows (linearity 0.03 to 0.54 %, tail 0.02 to 0.22 %) with the ENC within 9 %,
       but took bias_startup at slow to 2.03 us and left shaper_stability without a value at
       fast, so it was not kept. The two rows stand in the pending list with the committed
       design's figures.
     - rows linearity_20fc and overload_recovery (range bench, three corners)
   * - E3
     - trial_baseline and calibration_step_ratio stood pending; a calibration that starts from a
       settled channel might move them.
     - costs margin
     - Read again at the three corners with the power-on block (channel bench, signoff sim at
       tt, slow and fast): trial_baseline 1.46, 1.49 and 2.55 mV, calibration_step_ratio 0.894,
       0.899 and 0.905, within 0.04 mV and 0.001 of the figures before. Both stay in the pending
       list with their attempts; a settled start does not move them, because their cause lies in
       the replica servo and in Mf's large-signal current, not in the start.
     - channel bench, rows trial_baseline and calibration_step_ratio
   * - E4
     - The loop bench's Bode plot was drawn at code 7 while the channel calibrates to 9 at tt.
     - minor
     - The loop bench now runs codes 4 and 27, the ends of the valid range, and its row takes the
       smaller margin; ``make curves`` draws the Bode plot at the code of its own tt calibration.
     - loop bench (row phase_margin); ``make curves``
   * - F1
     - done rises on the 63rd of 64 cycles, so a readiness check before the search would cost
       cycles, and the comparator, which sees only the change since its reset, reads an output
       parked at a rail as settled.
     - blocks use
     - A window comparator in the power-on block checks the preamplifier output against vref on
       transistors. The controller samples it on the edge that raises inj in each decided trial
       and latches a low sample into fail at done; no cycle is added.
     - ramp_calibration (cycles printed, at most 64), early_reset; the logic bench's unsettled
       cases
   * - F3
     - The controller's bridges judge levels against half the nominal supply and the RTL runs at
       any supply, so during a ramp trials read as passes whatever the comparator does.
     - blocks use
     - The power-on block holds ctrl_rst_n low until the channel is ready, whatever rst_n does.
     - early_reset, rst_n driven from the ramping supply, three corners
   * - F5
     - A 10 us ramp failed loudly (fail high), and the silent wrong code appears only at slower
       ramps, so a longer timer would pass a 10 us row and keep the fault.
     - blocks use
     - Start-up is a condition, not a time. Each ramp row compares two calibrations in one deck,
       the 100 us ramps are recorded outside CI, and a planted fault (the slope detector's
       capacitor drawn to ground instead of vdd) is aimed at the startup_ramp bench, where it
       moves the release 2.0, 0.2 and 3.1 us ahead of the end of the ramp at tt, slow and fast.
       The finding is not closed yet: on a 20 us ramp (about 60 mV/us) the controller was
       released during the ramp at tt and fast, and on the 100 us record the level detector alone
       releases it, below the supply range. The calibrated code moves by about one for 50 mV of
       supply (channel bench at 0.95 to 1.05 V), so no fixed level can serve, and the power-on
       block now raises fail when the supply rises during a calibration; in the record it did so
       at slow but not at tt and fast.
     - the fault slope_capacitor_on_ground in signoff/channel.toml; ``make ramp-record``
