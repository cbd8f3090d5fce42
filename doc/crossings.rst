Crossing runs
=============

The sign-off corners pair slow devices with the low supply, the cold end and wcs passives, and
fast devices with the high supply, the hot end and bcs passives. The specification's ranges also
allow the crossings below, and each block's shortest bench was run once at each of them with
``make crossings`` (``bench/crossings.toml``, which adds these corners to the channel
configuration). The preamplifier core is simulated as extracted from its layout and the other
blocks from their schematics. The figures are from one run of that target on the design with the
input precharge and the shortened shaper tail filter, with no mismatch samples. These runs are
outside CI. The target now also runs the channel bench at the seven other crossings of the supply
and temperature ranges (``SUPPLY_CROSSINGS`` in the Makefile); those runs have not been made on
this design, apart from typical_cold_high (tt, 1.32 V, -20 C), where the peaking reads 22.8 ns
and the trial baseline 5.99 mV. The row peaking_time_fast_cold in the channel configuration runs
the fast corner at -20 C in CI, where the peaking reads 18.8 ns and stands in ``signoff/pending``.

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

.. list-table:: Channel bench
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - calibrated code (4 to 27)
     - 13
     - 8
     - 10
     - 10
   * - tau_f (50 to 250 ns)
     - 97.8
     - 68.2
     - 103.6
     - 69.8
   * - peaking (20 to 30 ns)
     - 26.3
     - 22.2
     - 21.1
     - 26.8
   * - gain (5 to 40 mV/fC)
     - 12.3
     - 6.9
     - 11.2
     - 8.5
   * - return (at most 1 %)
     - 0.15
     - 0.46
     - 0.05
     - 0.39
   * - calibration cycles (at most 64)
     - 63
     - 63
     - 63
     - 63
   * - power (mW)
     - 1.55
     - 2.25
     - 1.28
     - 2.58
   * - calibration step ratio (at least 0.95)
     - **0.90**
     - **0.87**
     - **0.86**
     - **0.94**
   * - trial baseline (at most 2 mV)
     - **5.0**
     - **4.2**
     - **2.8**
     - 1.2
   * - vcm excursion (at most 1 mV)
     - 0.15
     - 0.38
     - 0.19
     - 0.27

.. list-table:: Block benches
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - preamplifier phase margin, worst of 0 to 5 pF (at least 55 deg)
     - 88.5
     - 96.4
     - 98.7
     - 85.8
   * - shaper amplifiers, worst phase margin (at least 55 deg)
     - 107.5
     - 106.2
     - 106.3
     - 104.1
   * - replica loop phase margin (at least 55 deg)
     - 74.7
     - 65.0
     - 73.7
     - 68.0
   * - vref and vcm followers, worst phase margin (at least 55 deg)
     - 71.0
     - 71.9
     - 70.2
     - 72.6
   * - bias start-up (at most 2 us)
     - 1.72
     - 1.32
     - 1.69
     - 1.61
   * - baseline shift over the codes (at most 2 mV)
     - 0.28
     - 0.93
     - 0.28
     - 0.36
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

Every block works at every crossing, and the channel calibrates at each. The power row bounds
only the typical corner, so the 2.25 and 2.58 mW at the fast-device crossings are recorded, not
judged. Two rows miss at some crossings and stand in ``signoff/pending``: the trial baselines miss at three crossings for the
cause given under the row trial_baseline, and the calibration step ratio misses at all four for
the cause given under calibration_step_ratio, as it does at the sign-off corners.

The return at ff_wcs first read 1.54 %, because the tail filter of the third shaper amplifier
still settled at the 10 fC pulse and moved the shaper's baseline by 1.7 mV/us. The filter is now
about 0.4 us. Before the input precharge, the bias start-up at slow_cold_high took 2.37 us, set by
the preamplifier output at code 31, and the output at code 0 was still slewing up from 0.13 V at a
few nA at the end of the 8 us run; the calibration step ratio read 1.17 there.
