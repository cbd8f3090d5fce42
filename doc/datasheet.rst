SG13G2 charge-sensitive readout channel
=======================================

The channel reads one strip of a silicon tracker on IHP SG13G2. Electrons from the detector are
integrated by a folded-cascode preamplifier, and a CR-RC2 shaper turns each charge into a pulse
that peaks near 25 ns. A PMOS feedback transistor returns the preamplifier to its baseline with a
current If from a 5-bit DAC. At start-up a SystemVerilog controller injects 20 fC, lets a comparator
judge the preamplifier output one 10 MHz period later, and keeps the smallest If whose output has
fallen below the threshold, since that current carries the least parallel noise. Eight copies of
the feedback transistor feed a pole-zero current into the shaper, so the cancellation follows the
calibrated code. The preamplifier core is drawn; the reference manual (doc/channel.rst) describes
every block.

Block diagram
-------------

::

    detector      +----------------+ out  +------------+
    in o---+----->| preamp         |----->| comparator |---> cmp --------+
           |      | Mf Mr, 8 Mz    | pz   +------------+                |
     +-----+----+ +----------------+--+   ^ cmp_rst cmp_clk vth vcm     |
     |  inject  |   ^ ifb ipre vref   |   |                             |
     +----------+   |                 +-->| CR-RC2 shaper |--> sh_out   |
          ^ inj   +-+------------------+  ^ ish vcm                     |
          |       | bias + 5-bit DAC   |                                |
          |       +--------------------+                                |
          |           ^ code[4:0]                                       |
          +-----------+------------------- cal_ctrl <-------------------+
                                           (clk 10 MHz, rst_n, done, fail)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Use
   * - in
     - input
     - detector, 2 pF nominal, electrons
   * - sh_out
     - output
     - shaped pulse, positive-going, baseline near vcm (about 0.4 V); the characteristics are
       for sh_out unloaded, and a load lengthens the peaking: at the slow corner 100 fF gave
       29.4 ns and 0.5 pF 31.8 ns, above the 30 ns limit
   * - clk
     - input
     - 10 MHz calibration clock
   * - rst_n
     - input
     - asynchronous reset of the calibration; on the 1 us and 10 us supply ramps run in CI it may
       be tied high or driven from the supply, while on a 20 us ramp at tt and fast the
       controller was released during the ramp and the calibration ended with fail, so after a
       ramp longer than 10 us it is pulsed low once the supply is at its level; a calibration
       that ends with fail is repeated by pulsing it low
   * - vcal
     - input
     - 1.00 V; the calibration charge is 20 fF times vcal
   * - done, fail
     - output
     - calibration finished; calibration result not valid
   * - code4..code0
     - output
     - calibrated feedback-current code
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - detector capacitance
     - 0 pF
     - 2 pF
     - 5 pF
   * - calibration clock
     -
     - 10 MHz
     -
   * - vcal
     -
     - 1.00 V
     -

The corners of every run are tt (1.20 V, 27 C, typical passives), slow (ss devices, 1.08 V,
-20 C, worst-case passives) and fast (ff devices, 1.32 V, 85 C, best-case passives). The crossings
of these ranges are recorded in doc/crossings.rst.

Start-up
--------

An on-chip power-on block holds the controller in reset until the supply is up, the bias runs,
the supply no longer rises fast and the bias filters have reached their sources. The calibration
starts at the first clock edge after both this ready condition and rst_n are high. On the 1 us
and 10 us ramps run in CI at every corner, ready follows the end of the ramp (by at most about
0.7 us), so rst_n may be tied high or driven from the supply; a 15 us ramp at tt was held the same
way. On a 20 us ramp (60 mV/us at tt, 66 mV/us at fast), with rst_n driven from the supply, the
controller was released during the ramp, at 0.94 V at tt and 0.88 V at fast, and the first
calibration ended with fail at both corners (the early_reset bench with only its ramp changed,
one run each). After a ramp longer than 10 us, rst_n is pulsed low once the supply is at its
level.

On such slower ramps ready comes before the end of the ramp, once the supply is above 0.86 to
1.0 V (fast to slow). The calibrated code depends on the supply at which the calibration runs, by about
one code for 50 mV, so the power-on block holds the supply level from the controller's release
and raises fail at done when the supply has risen by more than about 40 to 70 mV during the
calibration. On the 100 us ramps of the record this raised fail at slow, but not at tt and fast,
where the first calibration kept a wrong code with fail low. A calibration is valid for the
supply that it ran at: after a ramp longer than 10 us, or when the supply is moved, rst_n is
pulsed low once the supply is at its level. Ramps of 1 us and 10 us are
run at every corner in CI, and of 100 us in a record outside it (``make ramp-record``); the
figures are in the reference manual.

During each trial the controller also samples whether the preamplifier output lies within about
40 mV of its reference level and whether the supply has held, and a trial that finds either
false raises fail. A channel that did not come up therefore reports fail, never a valid-looking
code.

Calibration
-----------

After reset release the controller runs a charge without a decision and then six trials of ten clock
periods. A trial applies full scale for three periods, the trial code for five, releases the
comparator's reset half a period before the 20 fC charge, and clocks the comparator one period
after the charge. Five trials search the code from its top bit down; the sixth tests the result
plus one and keeps the result or moves it up by two codes. done rises on the 63rd clock edge after
the release (6.3 us at 10 MHz), the code is applied, the injection plate stays on vss and the
comparator sleeps. fail rises when every search trial failed, when none failed, when the sixth
trial fails at code 31, or when the output was not settled at a trial. The sequence is given edge
by edge in the reference manual.

The shaper's baseline is still recovering from the last trial when done rises. The
characteristics below are for a charge 2.35 us after done, which at the slow corner returns
within 0.14 %. At the slow corner a 10 fC charge 0.3 us after done was still 5.8 % of its peak
off its starting level between 300 ns and 1 us after the charge, as the baseline was moving by
about 15 mV/us, so it did not return within 1 % (the channel bench with only the time of its
charge changed, one run).

Characteristics
---------------

Figures are from ``signoff run signoff/channel.toml`` (the CI run of this design) unless the row
names another run. In that run the preamplifier core is simulated as extracted from its layout,
with capacitance only, and every other block from its schematic with estimated wire loads
("extracted core" below). ENC is a .noise estimate at the calibrated code. Mismatch figures are
the spread over 10 fixed-seed samples at each corner unless stated. The figures are for sh_out
unloaded and a charge 2.35 us after done. A capacitance on sh_out lengthens the peaking: at the
slow corner 100 fF gave 29.4 ns (28.9 ns unloaded) and 0.5 pF 31.8 ns, above the 30 ns limit
(the channel bench with the load added at sh_out, one run each); at the fast corner 100 fF gave
21.9 ns.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 24 13 11 11 11 16 14

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Mismatch
     - Source
   * - peaking time at 2 pF (ns)
     - 20 to 30
     - 23.0
     - 28.9
     - 20.9
     -
     - extracted core
   * - ENC at 2 pF, .noise estimate (e-)
     - at most 500 (stretch 350)
     - 297
     - 275
     - 360
     -
     - extracted core
   * - baseline return 300 ns after 10 fC (%)
     - at most 1
     - 0.13
     - 0.13
     - 0.39
     - 0.05 to 0.46
     - extracted core
   * - calibration cycles
     - at most 64
     - 63
     - 63
     - 63
     - 63
     - extracted core
   * - preamplifier loop phase margin, 0 to 5 pF (deg)
     - at least 55
     - 92.5
     - 93.8
     - 90.7
     -
     - extracted core
   * - supply power after calibration (mW)
     - at most 2 at tt
     - 1.87
     - 1.00
     - 3.28
     -
     - extracted core
   * - charge gain at 10 fC (mV/fC)
     - 5 to 40
     - 11.5
     - 10.7
     - 7.5
     -
     - extracted core
   * - shaper amplifiers' phase margin (deg)
     - at least 55
     - 106.9
     - 111.0
     - 103.4
     -
     - schematic
   * - bias start-up from a 0 V ramp (us)
     - at most 2
     - 1.57
     - 1.95
     - 1.38
     -
     - extracted core
   * - noise model against the transistors on ENC (%)
     - at most 10 (goal 5)
     - 3.4
     - 2.6
     - 5.9
     -
     - model against extracted core
   * - controller testbench failures, reset unknowns
     - 0
     - 0, 0
     -
     -
     -
     - RTL in Icarus
   * - controller setup / hold slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 8.44 / 0.10
     -
     -
     -
     - routed block
   * - controller routing and DRC violations
     - 0
     - 0
     -
     -
     -
     - routed block

The slow power (1.00 mW) and fast power (3.25 mW) are from the channel runs behind the curves
below; the specification bounds power at tt only. The ENC at fast misses the 350 e- stretch goal,
which gates nothing, since the shaper's tail filter was shortened to settle the baseline.

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 30 14 11 11 11 23

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Mismatch
   * - calibrated code
     - 4 to 27
     - 9
     - 17
     - 6
     - 8 to 11, 12 to 22, 5 to 7
   * - feedback time constant (ns)
     - 50 to 250
     - 85.5
     - 91.1
     - 74.8
     - 79 to 91, 70 to 106, 69 to 82
   * - calibration step ratio
     - at least 0.95
     - 0.894
     - 0.899
     - 0.905
     -
   * - trial baseline (mV)
     - at most 2
     - 1.46
     - 1.49
     - 2.55
     -
   * - vcm excursion during 10 fC (mV)
     - at most 1
     - 0.12
     - 0.11
     - 0.40
     -
   * - baseline shift over codes 4 to 31 (mV)
     - at most 2
     - 0.49
     - 0.21
     - 0.29
     -
   * - replica servo phase margin (deg)
     - at least 55
     - 69.3
     - 77.8
     - 61.6
     -
   * - vref and vcm follower phase margin (deg)
     - at least 55
     - 72.8
     - 72.6
     - 72.8
     -
   * - comparator threshold (mV)
     - 13 to 17
     - 15.4
     - 16.1
     - 15.2
     -
   * - comparator offset, one sigma (mV)
     - at most 0.7
     - 0.43 (30 samples)
     - 0.49
     - 0.61
     -
   * - comparator decision time, 5 mV overdrive (ns)
     - at most 10
     - 3.5
     - 5.3
     - 2.6
     -
   * - comparator current asleep (nA)
     - at most 200
     - 3.2
     - 1.5
     - 44.9
     -
   * - vcal coupling after calibration (e-/mV)
     - at most 1
     - 0.0002
     - 0.0001
     - 0.0002
     -

The comparator's figures are from its own bench on its schematic, the other rows of this table
from the channel, the baseline and the follower benches with the extracted core. The drawn core
has zero DRC errors, matches its schematic in LVS and passes the project's latch-up and
wide-metal checks (``signoff run signoff/preamp_core.toml``).

Curves
------

Every curve is drawn by ``doc/plots.py`` (``make plots``) from the runs of ``make curves`` and
``make model-curves``, which lie outside CI. The channel runs use the extracted core.

.. figure:: pulse_corners.png

   The shaped 10 fC pulse at 2 pF after calibration at tt, slow and fast: peaking 23.0, 28.9 and
   20.8 ns, peaks of 114.9, 107.3 and 75.1 mV.

.. figure:: enc_detector.png

   ENC against detector capacitance from the noise model at the code calibrated with 2 pF (lines),
   and the transistors' .noise estimate at 2 pF (circles, 297, 275 and 360 e-). The model gives
   287, 268 and 339 e- at 2 pF at tt, slow and fast, and 431, 397 and 474 e- at 5 pF.

.. figure:: detector_sweep.png

   Peaking time and charge gain against detector capacitance, calibrated at each capacitance. At
   the slow corner the peaking time passes 30 ns from 3 pF on (30.1, 31.4 and 32.5 ns at 3, 4 and
   5 pF); the specification bounds it at 2 pF.

.. figure:: charge_sweep.png

   Peak of the shaped pulse against input charge from 1 to 50 fC at 2 pF, tt. The output stays
   within 1 % of the line through the small charges up to 7 fC, and is 3 % low at 10 fC. Above about
   15 fC the shaper's first stage leaves its swing and the peak flattens near 180 mV. After 50 fC
   the output is back within 1 % of the 10 fC peak 415 ns after the charge.

.. figure:: channel_tt.png

   The calibration at tt: the preamplifier output and the trial codes, ending at code 9; below,
   the shaped 10 fC pulse.

.. figure:: code_offset.png

   The calibrated code from the noise model against an offset added to the comparator's
   threshold, over +/- 3 sigma at the 0.7 mV bound of the comparator's offset. The model's code
   is one to three codes below the transistors' (9, 17 and 6), as the reference manual explains.

.. figure:: loop_tt.png

   The preamplifier's loop gain at tt, code 7, with 0 to 5 pF on the input: phase margin of 92,
   115, 109 and 103 degrees at 0, 1, 2 and 5 pF.

.. figure:: power.png

   Supply power after calibration at each corner.

.. figure:: preamp_core.png

   Layout of the preamplifier core, 137 x 101 um.

Controller
----------

The controller is routed by the kit's stock OpenROAD flow (doc/flow.rst): 250 cells on a die of
119.8 x 119.8 um, with a worst setup slack of 8.43 ns and a worst hold slack of 0.09 ns over the
slow and fast Liberty corners with a 5 % derate, and no routing, antenna or DRC violation. The
kit's density rules, which judge a whole chip's fill, are not applied to the block.

Open items
----------

The following stand in ``signoff/pending``, and CI prints them. Each has its recorded attempts in
doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - calibration step ratio
     - 0.894, 0.899 and 0.905 against at least 0.95; Mf's weak-inversion current grows during the
       rise of a large step
   * - trial baseline
     - 2.55 mV at fast against at most 2 mV; the replica servo is slow at low codes
   * - peaking time with ff devices and bcs passives at 1.32 V and -20 C
     - 18.8 ns against at least 20 ns (row peaking_time_fast_cold); the shaper amplifiers are at
       their fastest there while the RC constants are at their shortest
   * - the same two rows at the crossings
     - step ratio 0.86 to 0.94, trial baselines 2.8 to 5.0 mV at three crossings
   * - gain at 20 fC against 2 fC, and the tail after 50 fC
     - 27.3, 40.9 and 18.4 % against at most 2 %, and 1.15 % at fast against at most 1 %; the
       shaper's first stage runs out of swing above about 7 fC (see the charge curve)
   * - 100 us supply ramps, outside CI
     - with rst_n driven from the supply, the first calibration kept a wrong code with fail low at
       tt and fast
   * - the planted fault of the replica loop's capacitor
     - in CI the faulted replica bench gives no value instead of a fail, so the fault is not
       caught
