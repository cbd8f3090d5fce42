Crossing runs
=============

The sign-off corners pair slow devices with the low supply, the cold end and wcs passives, and
fast devices with the high supply, the hot end and bcs passives. The specification's ranges also
allow the crossings below. ``make crossings`` (``bench/crossings.toml``, which adds these corners
to the channel configuration) runs the channel bench at all eleven, and each block's shortest
bench at the first four. The preamplifier core is simulated as extracted from its layout and the
other blocks from their schematics, with no mismatch samples. The figures are from one run of
each part of that target on the design with the shaper's own bias reference and the PMOS gate as
its output pole. These runs are outside CI; CI runs the fast corner at -20 C in the row
peaking_time_fast_cold of the channel configuration.

.. list-table:: Corners
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Name
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold_high
     - ss
     - 1.32
     - -20
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - fast_cold_low
     - ff
     - 1.08
     - -20
     - bcs
   * - slow_hot_low
     - ss
     - 1.08
     - 85
     - wcs
   * - slow_hot_high
     - ss
     - 1.32
     - 85
     - wcs
   * - typical_cold_low, typical_cold_high
     - tt
     - 1.08, 1.32
     - -20
     - typical
   * - typical_hot_low, typical_hot_high
     - tt
     - 1.08, 1.32
     - 85
     - typical

.. list-table:: Channel bench (limits: code 4 to 27, tau_f 50 to 250 ns, peaking 20 to 30 ns, gain 5 to 40 mV/fC, return at most 1 %, step ratio at least 0.95, trial baseline at most 2 mV, vcm excursion at most 1 mV)
   :header-rows: 1
   :widths: 19 7 9 9 9 9 9 9 10 10
   * - Crossing
     - code
     - tau_f (ns)
     - peaking (ns)
     - gain (mV/fC)
     - return (%)
     - power (mW)
     - step ratio
     - trial baseline (mV)
     - vcm excursion (mV)
   * - slow_cold_high
     - 13
     - 98.1
     - 27.3
     - 10.7
     - 0.21
     - 1.61
     - **0.90**
     - **4.96**
     - 0.07
   * - fast_hot_low
     - 8
     - 68.3
     - 21.7
     - 8.4
     - 0.39
     - 2.35
     - **0.87**
     - **4.23**
     - 0.05
   * - ss_bcs
     - 10
     - 103.1
     - 22.0
     - 10.1
     - 0.01
     - 1.34
     - **0.86**
     - **2.70**
     - 0.09
   * - ff_wcs
     - 10
     - 69.9
     - 27.1
     - 9.3
     - 0.33
     - 2.66
     - **0.94**
     - 1.14
     - 0.04
   * - fast_cold_low
     - 6
     - 79.9
     - 22.5
     - 9.8
     - 0.08
     - 1.59
     - **0.85**
     - **2.27**
     - 0.09
   * - slow_hot_low
     - 19
     - 70.4
     - 27.7
     - 8.8
     - 0.25
     - 1.63
     - **0.90**
     - 1.00
     - 0.04
   * - slow_hot_high
     - 14
     - 82.0
     - 26.8
     - 9.8
     - 0.16
     - 2.38
     - **0.93**
     - **4.88**
     - 0.04
   * - typical_cold_low
     - 9
     - 94.1
     - 25.6
     - 9.9
     - 0.01
     - 1.30
     - **0.86**
     - 1.81
     - 0.08
   * - typical_cold_high
     - 8
     - 92.5
     - 24.6
     - 10.6
     - 0.04
     - 1.93
     - **0.87**
     - **5.99**
     - 0.08
   * - typical_hot_low
     - 12
     - 72.7
     - 24.9
     - 8.7
     - 0.36
     - 1.95
     - **0.88**
     - **2.24**
     - 0.04
   * - typical_hot_high
     - 9
     - 78.5
     - 23.7
     - 9.7
     - 0.27
     - 2.82
     - **0.92**
     - 1.24
     - 0.05

.. list-table:: Block benches
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - preamplifier phase margin, worst of 0 to 5 pF (at least 55 deg)
     - 90.0
     - 97.0
     - 101.8
     - 85.4
   * - shaper amplifiers, worst phase margin (at least 55 deg)
     - 110.8
     - 111.2
     - 112.0
     - 110.6
   * - replica loop phase margin (at least 55 deg)
     - 74.7
     - 65.1
     - 73.7
     - 68.0
   * - vref and vcm followers, worst phase margin (at least 55 deg)
     - 71.8
     - 73.8
     - 71.1
     - 74.2
   * - bias start-up (at most 2 us)
     - 1.95
     - 1.40
     - 1.89
     - 1.57
   * - baseline shift over the codes (at most 2 mV)
     - 0.27
     - 0.80
     - 0.25
     - 0.26
   * - comparator threshold (13 to 17 mV)
     - 15.2
     - 15.3
     - 15.7
     - 15.2
   * - comparator decision time (at most 10 ns)
     - 4.0
     - 2.9
     - 4.7
     - 2.9

Each block bench meets its limit at the four crossings where it ran, and the channel calibrates
in 63 cycles at all eleven. The
peaking lies within 21.7 and 27.7 ns. The power row bounds only the typical corner, so the figures
above 2 mW at the hot crossings are recorded, not judged. Two rows miss at some crossings and stand
in ``signoff/pending``: the trial baselines miss at seven crossings for the cause given under the
row trial_baseline, and the calibration step ratio misses at all eleven for the cause given under
calibration_step_ratio, as it does at the sign-off corners. At typical_cold_high, the crossing
with the largest trial baseline, the design before the shaper's own reference read the same
5.99 mV (channel bench, one run).

The row peaking_time_fast_cold, which is set at -20 C, makes the target repeat each hot crossing
at -20 C. The one pairing among those repeats that the table lacks, ff devices with wcs passives
at 1.32 V and -20 C, reads code 7, 27.6 ns, 10.3 mV/fC, a return of 0.06 %, a step ratio of 0.89
and a trial baseline of 4.79 mV. The repeats of the other hot crossings were stopped once the
table's runs had ended, since each of them is a cold crossing above or the slow corner.
