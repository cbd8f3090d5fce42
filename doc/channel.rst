Charge-sensitive readout channel
================================

The channel reads one strip of an n-in-p silicon tracker on IHP SG13G2. The detector delivers
electrons to the input, a folded-cascode preamplifier integrates them on Cf = 150 fF, and a
CR-RC2 shaper turns the step into a pulse that peaks near 25 ns. A PMOS feedback transistor Mf
returns the preamplifier output to its baseline. Its current If comes from a 5-bit DAC, and a
calibration at start-up chooses the smallest If whose output has fallen below a threshold one
clock period after a 20 fC test charge. The smallest such current carries the least parallel
noise.

Every circuit is hand-written SPICE on sg13_lv MOS devices, rppd resistors and cap_cmim
capacitors. The controller is synthesisable SystemVerilog and runs in Icarus through d_cosim in
the transistor-level benches, each output driving a kit buffer on the channel supply.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 34 52

   * - Block
     - Ports
     - Function
   * - preamp
     - in out pz ibias ifb vref vgs vdd vss
     - NMOS input device (450/0.13 um, 0.9 mA), input cascode, folding PMOS source, cascode
       branch of 120 uA, Cf, Mf, the replica Mr with its servo, eight copies Mz with eight Cf into
       pz, If sinks; vgs is an output at the input's DC level
   * - shaper
     - in out ibias vcm vgs vdd vss
     - charge integrator on the pole-zero current, follower, capacitive differentiator with
       pole-zero cancellation and two poles, output pole
   * - bias
     - code4..code0 ipre ish ifb vref vcm vth vdd vss
     - constant-gm reference with start-up, 10 uA to the preamplifier and the shaper, vref from
       a replica of the input device, vcm, vth, and the feedback-current DAC
   * - inject
     - inj vcal top vdd vss
     - Cinj = 20 fF cap_cmim to the input, its plate switched between vcal and vss
   * - comparator
     - in vth vcm rst clk q vdd vss
     - AC-coupled input, PMOS-input StrongARM latch, NOR SR latch
   * - cal_ctrl
     - clk rst_n cmp ; code[4:0] inj cmp_rst cmp_clk done fail
     - successive-approximation search, SystemVerilog

The top cell ``channel_front`` in ``spice/channel.spice`` joins the five analog blocks, and
``channel`` adds the controller. Benches include the top cells; the sign-off configuration lists
the five leaf blocks.

Pins of the channel
-------------------

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Use
   * - in
     - input
     - detector, 2 pF nominal
   * - sh_out
     - output
     - shaped pulse, positive-going, baseline near vcm
   * - clk
     - input
     - 10 MHz calibration clock
   * - rst_n
     - input
     - asynchronous reset, low while the supply and the bias settle (2 us)
   * - vcal
     - input
     - 1.00 V; the calibration charge is Cinj times vcal
   * - done, fail
     - output
     - calibration finished; calibration result not valid
   * - code4..code0
     - output
     - calibrated feedback-current code
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Preamplifier
------------

The input device was chosen by ``model/input_sizing.py`` from a gm/ID table of sg13_lv_nmos at
tt (``model/gmid_nmos_tt.csv``, written by ``model/gmid_table.py`` from ``bench/gmid_nmos.spice``).
The script adds the channel thermal, gate-induced, correlated and flicker terms of "Calculation of
the ENC for Charge Sensitive Amplifiers (CSA) built with CMOS devices", sections I.A to I.D, for
2 pF and 25 ns, and picks W = 447 um, L = 0.13 um and ID = 0.9 mA (gm 18 mS, IC 0.5). An NMOS
cascode holds the drain of the input device, so its Cgd sees a gain near one.

Mf, Mr and the Mz copies are 8/2 um PMOS devices with their wells on their sources. At this W/L
they are in weak inversion at the calibrated currents, where a large step decays far faster than
the small-signal tau_f, and their area gives a 3 sigma Mz/Mf current error of about 5 %.

Mf, Mr and every Mz work with their drains at one voltage, the input's DC level, and so do their
If sinks. Mf's drain is the input itself. The Mz drains sit on pz, which the shaper's first stage
holds at vgs. Mr's drain is held at vgs by a servo amplifier of gain 20 whose output drives the
gate line through a 10 uA NMOS follower, so the baseline stays on vref at every code. vgs comes
from a replica stack in the bias leaf: a 5/0.13 um copy of the input device at the input's current
density under a wide copy of the input cascode, which also sets the cascode's gate. The stack
tracks the input within 12 mV over the corners. The drain-source voltage of Mf is then 112 mV
at the slow corner, 155 mV at typical and 216 mV at fast, and the Mz current exceeds eight times
Mf's by less than 0.4 % at every code and corner (baseline_shift bench).

The folding source is 44 units of 7.5/0.5 um, at an overdrive near 0.17 V, so the output can rise
150 mV above its baseline at 1.08 V before the folding source or the PMOS cascode leave
saturation.

The If sinks are strong-inversion NMOS devices (0.2/20 um) behind an rppd and cap_cmim gate
filter. The folding, sink and cascode gates have filters of their own; without them the bias-line
noise, multiplied by the mirror ratios, dominated the output noise. The folding and sink mirror
filters (about 600 kOhm and 2.4 pF) and the input cascode's filter (about 1 MOhm and 1.35 pF)
settle far too slowly for the first calibration trial, so transmission gates short their
resistors after power-up. An rppd and cap_cmim timer on the supply opens them 1.5 us (fast) to
2.2 us (slow) after the start of the supply ramp.

Shaper
------

The pole-zero current from pz, which is N = 8 times the input current, is integrated on C1 in the
first stage. Its leak R1 C1 is slow (about 200 ns), so R1 adds little parallel noise. A follower
buffers that node, and a capacitive differentiator with gain C3/C4 = 4 cancels the slow pole with
Rpz C3, adds the two shaping poles and inverts the pulse. An output pole of about 2.5 ns
band-limits the last amplifier's noise.

The first stage holds its virtual ground, and so pz, at vgs from the preamplifier, through an
rppd and cap_cmim filter. The first two amplifiers have NMOS input pairs, because a PMOS pair
with its tail has no room at that level with a 1.08 V supply. A 100 nA sink on the input lifts
out1 about 90 mV above the virtual ground, which keeps the first stage's pair in saturation over
the 0.2 V swing of a 10 fC pulse at the fast corner. The third amplifier is PMOS-input and works
at vcm. Its pair runs about 8 % apart at the fast corner, so the noise of its tail current reaches
the output, and its tail gate has an rppd and cap_cmim filter of about 0.3 us. All amplifiers are
five-transistor stages biased from the 10 uA on ibias.

Bias
----

A constant-gm core with a start-up circuit sets the currents. vref is the Vgs of a replica of the
input device at the same current density, shifted by an IR drop and buffered, which keeps 0.11 to
0.21 V across Mf. The vref follower runs a 24 uA tail, because If leaves vref through Mr and
the follower's gm sets how far the baseline moves with the code. vcm is a divider at 0.66 of vref, buffered, and vth is a resistor tap 15 mV
above vcm, so the comparator's threshold is made on chip and moves with vcm. The DAC sources
If = I_lsb (code + 1) from binary groups of one PMOS unit, steered so that every unit stays on.

Calibration sequence
--------------------

After rst_n rises the first trial begins on the next clock edge. Each of the five search trials
and the confirming trial takes 10 cycles:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge in trial
     - Action
   * - 0
     - trial code applied
   * - 4.5 (falling)
     - cmp_rst released, the comparator's input capacitor holds the baseline
   * - 5
     - inj rises, the plate drops by vcal and 20 fC reach the input
   * - 6
     - cmp_clk rises, the comparator decides
   * - 7
     - cmp sampled, inj falls, code 31 applied
   * - 7.5 (falling)
     - cmp_rst asserted
   * - 10
     - next trial code

A trial whose output is still above the threshold fails, and the search keeps that bit. The
result is the largest failing code plus one, saturated at 31, and the sixth trial confirms it.
fail rises when the confirming trial fails, when the search saturates, or when none of the five
search trials failed (a missing test charge or a dead comparator). done rises on edge 61.

The three cycles of full-scale current after each trial return the output from the opposite
charge that the rising plate injects; Mf is off for that polarity, so only If restores it.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - What it does
   * - channel
     - ``bench/channel.spice``: supply ramp from 0 V, reset released at 3.02 us, the calibration,
       then -1 fC at 9.8 us, +1 fC at 10.7 us and -10 fC at 11.6 us through a 100 fF bench
       capacitor beside a 1.9 pF detector. ``bench/channel_measure.py`` prints peaking_ns (charge
       to peak of sh_out, 10 fC), gain_mv_fc, return_pct (magnitude of the deviation from the
       pre-pulse baseline 300 ns after the 10 fC charge, over the magnitude of the peak),
       cal_cycles (clock edges from reset release to done), cal_code, tau_f_ns (60 % to 20 % of
       the 1 fC pulse at the preamplifier output) and power_mw (supply power in the 400 ns before
       the first test charge). It prints nothing and fails unless done is high, fail is low, the
       code is 4 to 27 and tau_f is 50 to 250 ns.
   * - enc
     - ``bench/enc.py``: runs the channel deck, then holds the front end at the calibrated code
       and runs .noise at sh_out. The ENC is the integrated output noise over the peak output of
       one electron, from a 1 fC step through the same test capacitor. It is a .noise estimate.
       One term is printed for each device group: input device, folding source, feedback (Mf,
       Mr, Mz, the If sinks and mirror, and the replica servo), shaper and other (bias block,
       cascodes and bias lines).
   * - loop
     - ``bench/loop.py``: loop gain of the preamplifier by double injection at the gate lead of
       the input device, on a copy of the netlist, with the shaper, comparator and injection
       loads, at code 7 and the row's detector capacitance.
   * - shaper_loop
     - ``bench/shaper_loop.py``: the same for each shaper amplifier at its inverting input.
   * - startup
     - ``bench/startup.spice``: two bias blocks from a 0 V supply ramp, each loaded by its own
       preamplifier, shaper, injection and comparator with a 2 pF detector, one at code 0 and one
       at code 31. settle_us is the time until ipre, ifb at both codes, vref and vcm stay within
       1 % of their final values and the preamplifier output at code 31 within 2 mV. The output
       at code 0 slews at a few nA and is printed, not timed.
   * - baseline_shift
     - ``bench/baseline_shift.py``: the front end held at every code from 4 to 31 with a 2 pF
       detector. baseline_shift_mv is the largest change of the preamplifier's output baseline
       between two codes. The drain voltages of Mf and the Mz copies, Mr's drain error and the
       current excess of Mr and the copies over Mf are printed at codes 4 and 31.
   * - followers
     - ``bench/followers.py``: loop gain by double injection of the replica servo loop (broken at
       the servo's input on Mr's drain, codes 0 and 31) and of the vref and vcm followers (broken
       at the gate of the follower's feedback device, code 31).
   * - logic
     - ``bench/logic.py``: the controller's self-checking testbench and its reset test in Icarus.

The benches are run by ``signoff``, which supplies the models of each corner and the mismatch
samples. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise figures are .noise estimates at a static code.
