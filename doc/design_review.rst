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
     - enc bench prints one term for each device group (input, folding, feedback, shaper, other)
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
     - tests of return_pct with a tail of each sign; the model is not built yet (pending)
