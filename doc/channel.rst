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
     - AC-coupled input, amplifier with output offset storage, PMOS-input StrongARM latch, NOR
       SR latch, sleep state
   * - por
     - rst_n settle settleb ctrl_rst_n settled, and the bias and filter nodes it watches
     - power-on and ready block: ends the start-up bypass, holds the controller in reset until
       the channel is ready, and tells the controller whether the preamplifier output is settled
   * - cal_ctrl
     - clk rst_n cmp settled ; code[4:0] inj cmp_rst cmp_clk done fail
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
     - shaped pulse, positive-going, baseline near vcm; the node of the 1 pF output pole itself,
       so a load lengthens the peaking (at slow 29.4 ns with 100 fF and 31.8 ns with 0.5 pF,
       against 28.9 ns unloaded)
   * - clk
     - input
     - 10 MHz calibration clock
   * - rst_n
     - input
     - asynchronous reset of the calibration; may be tied high or rise with the supply on the
       1 us and 10 us ramps run in CI, because the power-on block then holds the controller
       until the channel is ready; on a 20 us ramp at tt and fast the controller was released
       during the ramp and the calibration ended with fail, so after a ramp longer than 10 us
       rst_n is released once vdd is at least 1.08 V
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
from a replica stack in the bias leaf: a 20/0.13 um copy of the input device at the input's
current density under a wide copy of the input cascode, which also sets the cascode's gate. The
stack is four times wider than the first 5 um copy so that it charges the input cascode's filter
within the supply ramp. The stack
tracks the input within 12 mV over the corners. The drain-source voltage of Mf is then 112 mV
at the slow corner, 155 mV at typical and 216 mV at fast, and the Mz current exceeds eight times
Mf's by less than 0.4 % at every code and corner (baseline_shift bench).

The folding source is 44 units of 7.5/0.5 um, at an overdrive near 0.17 V, so the output can rise
150 mV above its baseline at 1.08 V before the folding source or the PMOS cascode leave
saturation.

The If sinks are strong-inversion NMOS devices (0.2/20 um) behind an rppd and cap_cmim gate
filter. The folding, sink and cascode gates have filters of their own; without them the bias-line
noise, multiplied by the mirror ratios, dominated the output noise. The folding and sink mirror
filters (about 4.3 MOhm and 2.4 pF) and the two cascode filters of the folding branch (about
11 MOhm and 1.35 pF on the input cascode) settle far too slowly for the first calibration trial,
so transmission gates short their resistors during power-up. The power-on block opens them once
the supply is up and the bias is running (see Power-on and ready). The folding gate sits near mid-supply, where both devices of a transmission gate
are close to threshold at the slow corner. Its switches are therefore 4 um wide, and its PMOS
switch has a well of its own on the driven side, which removes the body effect.

The same bypass holds the input at vgs through a 1/0.13 um transmission gate, so the input is
charged with the supply ramp, and the charge that the output's rise puts onto Cf is taken by the
gate instead of the If sink. Without it the input was charged only through Mf once the output had
swung to the supply. With ss devices at 1.32 V and -20 C the output reached 1.24 V, Mf's larger
drive carried the input 36 mV past its level (9 mV at 1.08 V), and the amplifier pulled the output
to ground to take that charge back. The output then climbed back at If/Cf, about 0.6 V/us at code
31, and the bias took 2.37 us to settle. While the gate is closed the output at code 31 sits up to
37 mV above its level, because vgs lies 1.5 mV below the input's own level, and it returns
into its 2 mV band as the gate opens.

The preamplifier's loop gain (``loop`` bench, broken at the input device's gate leads) falls
from about 90 dB with one dominant pole and crosses unity between 26 MHz (5 pF) and 390 MHz
(0 pF). Its phase shows two leads. The first, between 0.3 and 5 MHz, is the feedback network
itself: Mf's conductance in parallel with Cf puts a zero at the feedback corner 1/(2 pi tau_f)
and a pole a factor (Cf + Ct)/Cf below it. It moves with the code (a 55 degree lead at code 0,
almost none at code 31) and its slow time constant is tau_f, the decay that the pole-zero
copies cancel, so it adds no tail of its own. The second, near 100 MHz, comes from the eight Cz
on out: above the crossover of the shaper's first amplifier (about 70 MHz) pz stops being a
virtual ground, and the 1.2 pF of Cz unloads the output. With pz held by 100 pF in a scratch run
the lead disappears and the crossover at 1 pF falls from 99 to 72 MHz. Its time constant is
near 2 ns, far below the shaping time. The channel bench's return (the largest deviation from
300 ns to 1 us after a 10 fC pulse) bounds any slow tail at the shaper output.

.. figure:: loop_tt.png

   Loop gain of the preamplifier at tt and code 7, extracted core, detector 0 to 5 pF.

Shaper
------

The pole-zero current from pz, which is N = 8 times the input current, is integrated on C1 in the
first stage. Its leak R1 C1 is slow (about 100 ns), so R1 adds little parallel noise. A follower
buffers that node, and a capacitive differentiator with gain C3/C4 = 4 cancels the slow pole with
Rpz C3, adds the two shaping poles and inverts the pulse. An output pole of about 2.5 ns (1 pF)
band-limits the last amplifier's noise. The shaping constants R2 C3 and R4 C4 are 5.8 and 6.2 ns at
typical. The rise of the first stage (about 4 ns to half height) and the closed loop of the third
amplifier, at a noise gain of 5, make up the rest of the 23 ns peaking. The third amplifier's loop
crosses over at 19 MHz at typical, 16 MHz at slow and 11 MHz at fast, so its delay offsets part of
the RC's spread. The peaking moves by a factor of 1.41 from the fast to the slow corner, against
1.46 for the RC alone and 1.5 for the 20 to 30 ns window. A faster third amplifier would shorten
the peaking but widen that factor.

The first stage holds its virtual ground, and so pz, at vgs from the preamplifier, through an
rppd and cap_cmim filter. The first two amplifiers have NMOS input pairs, because a PMOS pair
with its tail has no room at that level with a 1.08 V supply. A 100 nA sink on the input lifts
out1 about 90 mV above the virtual ground, which keeps the first stage's pair in saturation over
the 0.2 V swing of a 10 fC pulse at the fast corner. The third amplifier is PMOS-input and works
at vcm. Its pair runs about 8 % apart at the fast corner, so the noise of its tail current reaches
the output, and its tail gate has an rppd and cap_cmim filter of about 0.4 us. Its virtual ground
lags by 40 to 60 mV during a 10 fC pulse and its tail follows, so it takes vcm through a filter
of its own (about 200 kOhm and 1.2 pF). The swing then stays off the vcm line that the comparator
and the threshold tap share. All amplifiers are five-transistor stages biased from the 10 uA on
ibias.

The first stage's swing sets the linear range. At tt and 2 pF the peak stays within 1 % of the
line through the small charges up to 7 fC and is 3 % low at 10 fC; above about 15 fC the first
stage's pair leaves saturation and the peak flattens near 180 mV (``make curves``, charge sweep).
After 50 fC the output is back within 1 % of the 10 fC peak in 415 ns.

Bias
----

A constant-gm core with a start-up circuit sets the currents. vref is the Vgs of a replica of the
input device at the same current density, shifted by an IR drop and buffered, which keeps 0.11 to
0.21 V across Mf. The vref follower runs a 24 uA tail, because If leaves vref through Mr and the
follower's gm sets how far the baseline moves with the code. vcm is a divider at 0.66 of vref,
buffered, and vth is a resistor tap 15 mV above vcm, so the comparator's threshold is made on chip
and moves with vcm. The DAC sources If = I_lsb (code + 1) from binary groups of one PMOS unit,
steered so that every unit stays on.

Injection
---------

The 20 fF cap_cmim Cinj joins the channel input to a plate that an inverter on vcal drives. With
inj low the plate sits on vcal, and a rising inj drops it to vss, which puts Cinj times vcal
(20 fC at 1.00 V) on the input in the polarity of the detector's electrons. The plate stays on vss
after calibration, where a change of vcal reaches the input only through the off PMOS, so the vcal
pin needs no filtering.

Comparator
----------

The comparator decides whether out has risen by more than vth - vcm (15 mV) since cmp_rst fell.
out and a reference plate reach the gates of a PMOS differential amplifier through two equal
195 fF capacitors. While cmp_rst is high both gates and the plate sit on vcm. About 1 ns after
cmp_rst falls the plate moves to vth, so the reference gate rises by the 15 mV step with the same
attenuation that the signal on out sees. The amplifier has rppd loads and a gain of about 12, and
drives the latch through 100 fF capacitors whose latch side is held on the amplifier's bias
voltage while cmp_rst is high. The amplifier's own offset is thereby stored, and the latch
offset is divided by the gain. The latch pair rests near weak inversion on that bias voltage.

When cmp_rst and cmp_clk are both high, which the controller uses only after calibration, the
comparator sleeps. The amplifier's bias is off, both input gates are grounded and the latch gates
sit at vdd, so a pulse on out meets a capacitor to ground and reaches neither vcm nor vth.

.. list-table:: Comparator bench, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - threshold on in, nominal (mV)
     - 15.4
     - 16.1
     - 15.2
   * - decision time, 5 mV overdrive (ns)
     - 3.5
     - 5.3
     - 2.6
   * - supply current during calibration (uA)
     - 8.1
     - 5.6
     - 11.1
   * - supply current asleep (nA)
     - 3.2
     - 1.5
     - 45

Over mismatch samples the threshold spreads by 0.43 mV (one sigma, 30 samples) at tt, 0.49 mV
at slow and 0.61 mV at fast (10 samples each), against the 0.7 mV that keeps the 3 sigma
threshold within 15 +/- 2.1 mV.

Power-on and ready
------------------

The power-on block ``por`` decides start-up from conditions on the circuit, never from a time
constant on the supply. It is built from sg13_lv devices
biased by copies of the bias core's current, and has four outputs.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Signal
     - Condition
   * - up
     - The bias core runs (a copy of its current beats a 50 um long sink) and a tap at 0.4 of
       vdd, filtered over about 0.3 us, is above the core's nmos diode voltage. The supply is
       then called up at about 0.86 V (fast) to 1.0 V (slow). A core at rest reads as no supply.
   * - settle
     - High, with the start-up bypass closed, until up. The switches are released over about
       100 ns by edges starved to 0.2 uA.
   * - ctrl_rst_n
     - rst_n AND ready. ready is a latch, set once up holds, the supply has stopped rising and
       the folding, sink and input-cascode filters are within about 70 mV of their sources, and
       cleared only when the supply or the bias goes.
   * - settled
     - The preamplifier output lies within about 40 mV of vref, and the supply has not risen
       by more than about 40 to 70 mV since the controller's release.

The supply slope is read as the current of a 1 pF cap_cmim from vdd into a diode, against
about 50 nA, which was sized to hold ready low while the supply rises faster than about
50 mV/us. It held ready low to the end of the 1 us and 10 us ramps at every corner and of a 15 us
ramp at tt, but on a 20 us ramp (60 mV/us at tt, 66 mV/us at fast) the controller was released
during the ramp, at 0.94 V at tt and 0.88 V at fast (early_reset with only its ramp changed, one
run each). The diode clears
within about 0.7 us of the end of a ramp. The filter check is a gross one: a filter left near
ground by a bypass that ended too early fails it, while the few tens of mV that the end of a ramp
leaves on the input cascode's filter, which move the baseline by a fraction of a mV, pass.

The calibrated code depends on the supply at which the calibration runs. The channel bench with
only its supply changed (``signoff sim signoff/channel.toml channel --samples 0 --at
vdd=0.95,1.0,1.05``, schematic blocks with the extracted core) gives the following codes.

.. list-table:: Calibrated code against a static supply
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - 0.95 V
     - 1.00 V
     - 1.05 V
     - corner supply
   * - tt (27 C)
     - 13
     - 12
     - 11
     - 9 (1.20 V)
   * - fast (85 C)
     - 11
     - 9
     - 8
     - 6 (1.32 V)

The code moves by about one for each 50 mV, so a calibration is valid for the supply that it
ran at. The power-on block therefore holds 0.3 of vdd on a 0.6 pF cap_cmim from the moment the
controller is released, and compares a live copy with it in a pmos-input comparator, whose
width ratio of 1.5 balances the pair 11 to 16 mV apart. A rise on the tap clears settled, but the
comparator's output rises gradually, and in the 100 us record at tt the check switched at about
21 mV on the tap (about 70 mV of supply). An nmos switch tracks the tap while the controller is in reset, so each
release of rst_n takes a fresh sample.

The controller samples settled on the clock edge that raises inj in each decided trial, when the
output has recovered from the previous charge, and a single low sample raises fail at done. The
comparator sees only the change of its input since its reset, so an output parked at a rail would
otherwise pass every trial and give a valid-looking code. The check costs no clock cycle.

The calibration starts at the first rising clock edge after both rst_n and ready are high. On
the 1 us and 10 us ramps run in CI, start-up needs nothing from the user: rst_n may be tied high
or driven from the supply. On the 20 us ramps above the first calibration ended with fail at tt
and fast. On slower ramps the level detector alone releases the controller, below the supply
range (0.86 to 1.0 V), and a calibration during which the supply
rises by more than about 40 to 70 mV ends with fail (see the 100 us record below). On a ramp so slow
that the supply moves less than that during the 6.3 us of a calibration, the code is valid for
the supply at the release only, so after a ramp longer than 10 us rst_n is pulsed low once the
supply is at its level. The start-up benches give the
following figures, each from one ``signoff sim`` run of its bench at that corner on this design
(schematic blocks with the extracted preamplifier core).

.. list-table:: Start-up on a 10 us supply ramp
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - controller released after the end of the ramp, both fronts (us, startup_ramp)
     - 0.27
     - 0.62
     - 0.05
   * - supply at the release (V, startup_ramp)
     - 1.197
     - 1.078
     - 1.315
   * - bias and output within their bands after the end of the ramp (us, startup_ramp)
     - 0.27
     - 0.62
     - 0.06
   * - first and second code, rst_n released 2 us after the ramp (ramp_calibration)
     - 9, 9
     - 17, 17
     - 6, 6
   * - first and second code, rst_n driven from the supply (early_reset)
     - 9, 9
     - 17, 17
     - 6, 6
   * - controller released, rst_n driven from the supply (us from the start of the ramp, early_reset)
     - 10.27
     - 10.63
     - 10.06

Every calibration in these runs took 63 cycles with fail low.

.. list-table:: Start-up on a 100 us supply ramp, ``make ramp-record`` (outside CI)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - first and second code, rst_n released 2 us after the ramp (before the supply-held check)
     - 9, 9
     - 17, 17
     - 6, 6
   * - first and second code, rst_n driven from the supply
     - 13 with fail low, 9 (missed)
     - fail, 17
     - 15 with fail low and tau_f 36 ns (missed)
   * - supply at the controller's release, rst_n driven from the supply (V)
     - 0.914
     - 1.007
     - 0.859

The rows with rst_n driven from the supply come from ``signoff sim bench/ramp_record.toml
slow_ramp_early_reset`` on the design as committed; the row with rst_n released after the ramp
comes from the record made before the supply-held check was added, which leaves a calibration
on a steady supply unchanged. At slow the first calibration ran while the supply rose from
1.007 V and ended with fail, as intended. At tt and fast the supply rose by about 75 and 80 mV
during the first calibration, about the 70 mV at which the check switched, and the calibration still
ended with fail low at codes 13 and 15, where the settled channel calibrates to 9 and 6. At
fast the record's measurement stopped at the invalid first calibration, so the fast code was
read from its waveform. A rerun of the tt deck with the block's nodes saved showed why the
check did not trip: its comparator's output rises gradually with the difference, so the check
decided at about 21 mV on the tap (about 70 mV of supply), after the last trial. This is the
fault that the early_reset row is meant to exclude, and it stands in the pending list.

Calibration sequence
--------------------

The controller searches for the smallest code whose output has fallen below the comparator's
threshold one clock period after a 20 fC charge. Every trial follows the same history: the
previous charge, the opposite charge of the returning plate, three cycles at full scale (Mf is
off for the opposite polarity, so only If restores the output) and five cycles at the trial code.
A charge without a decision precedes the first trial for this reason, and it decays at the first
trial's code (16), which the code holds during reset.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Clock edge after reset release
     - Action
   * - 1
     - inj rises, a first 20 fC without a decision
   * - 3 + 10k
     - inj falls and the plate returns to vcal, code 31 applied (trial k = 0 to 5 starts)
   * - 6 + 10k
     - trial code applied
   * - 10.5 + 10k (falling)
     - cmp_rst released, the comparator holds the baseline of out
   * - 11 + 10k
     - inj rises, the plate drops by vcal and 20 fC reach the input
   * - 12 + 10k
     - cmp_clk rises, the comparator decides
   * - 13 + 10k
     - cmp sampled, cmp_clk falls, next trial
   * - 13.5 + 10k (falling)
     - cmp_rst asserted

The first trial tests code 16. A search trial whose output is still above the threshold fails,
and the search keeps that bit, so after five trials it holds the largest failing code, and the
result is that code plus one (31 if every trial failed). The sixth trial tests result + 1, one
code of margin. If it passes, result is kept. If it fails, the threshold lies within a code of
the result, and result + 2 is kept (at most 31). fail rises when every search trial failed, when
none failed (a missing test charge or a dead comparator), or when the sixth trial fails at code 31.

done rises on edge 63, the code is applied, inj stays high so the plate stays on vss, cmp_clk
stays high and cmp_rst rises half a cycle later, which puts the comparator to sleep. The charge
of the last trial decays at the calibrated code long before the channel bench's first test charge
at 9.8 us.

.. list-table:: Calibration with the extracted core, channel bench in ``signoff run``, 10 mismatch samples a corner
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Nominal code, tau_f
     - Sample codes
     - Sample tau_f (ns)
   * - tt
     - 9, 85.4 ns
     - 8 to 11
     - 74 to 86
   * - slow
     - 17, 91.1 ns
     - 12 to 22
     - 68 to 101
   * - fast
     - 6, 74.6 ns
     - 5 to 7
     - 64 to 82

.. list-table:: Controller parameters
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Value
     - Meaning
   * - RECOVERY
     - 3
     - cycles at full scale after the plate returns
   * - SETTLE
     - 5
     - cycles at the trial code before the charge

A trial lasts RECOVERY + SETTLE + 2 cycles. The doubled-wait run (``make doubled-wait``, outside
CI) builds the controller with RECOVERY doubled (6 and 5), SETTLE doubled (3 and 10) and both
doubled (6 and 10), and compares each code with the code as built. The doubled controllers take
more than the 64 cycles of the row calibration_cycles, which the run does not check. Its record on
the schematic is below. Fail stays low in every run, and done rises on clock edge 81, 93 and 111
in the three doubled runs at every corner. Doubling RECOVERY leaves the code where it is, and
doubling SETTLE, alone or with RECOVERY, lowers it by one at every corner.

.. list-table:: Calibrated code, doubled-wait run, schematic
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - as built (3, 5)
     - RECOVERY doubled (6, 5)
     - SETTLE doubled (3, 10)
     - both doubled (6, 10)
   * - tt
     - 9
     - 9
     - 8
     - 8
   * - slow
     - 16
     - 16
     - 15
     - 15
   * - fast
     - 6
     - 6
     - 5
     - 5

Layout of the preamplifier core
-------------------------------

The core (``preamp_core``) is drawn by ``layout/preamp_core.py``, a gdstk script that writes
``build/layout/preamp_core.gds`` (``make layout``). Every device is drawn from the kit's layers in
the script itself. The device sizes are constants at the top of the script and must follow
``spice/preamp_core.spice``, which LVS enforces. The cell measures 137 by 101 um.

.. figure:: preamp_core.png

   The core: transistor rows at the left, Metal3 trunks in the middle, capacitors at the right.

The transistors form one column of rows. A channel of vertical Metal3 trunks, one for each net,
runs beside the column, and the capacitor array sits beyond it. Each row brings its terminals out
at its right end on straight Metal2 lines to the trunks, and the capacitor plates reach the trunks
on Metal4. The fourteen ports are labelled on their trunks at the top of the channel.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Row, from the bottom
     - Devices
     - Drawn as
   * - If sinks
     - xsin, xsr, xsz1 to xsz8
     - ten upright 0.2/20 um channels at 1.2 um pitch, four pole-zero sinks on each side of the
       input and replica sinks, substrate ties along both sides over the full height
   * - feedback
     - xmf, xmz1 to xmz8, xmr
     - 8/2 um devices in one orientation: a dummy, four Mz, Mf, four Mz and a dummy in the well
       on out, then a dummy, Mr and a dummy in a well of their own on vref
   * - cascode sink
     - xmsink
     - two rows of 24 fingers, 5/1 um
   * - NMOS cascode
     - xmnc
     - 4 fingers, 5/0.3 um
   * - PMOS cascode
     - xmpc
     - 16 fingers, 5/0.3 um
   * - folding source
     - xmfold
     - 44 fingers, 7.5/0.5 um
   * - input cascode
     - xmic
     - 40 fingers, 5/0.13 um
   * - input device
     - xmin
     - 90 fingers, 5/0.13 um

A multi-finger row takes its sources down to a Metal1 bus and its drains onto a Metal2 bus across
the middle of the fingers. The gate bar above the fingers carries a Metal1 strap with a contact
above every finger, which keeps the gate resistance of the input device far below its noise
resistance. A substrate tie (an N-well tie under a PMOS row) runs under every row, so no part of
the input device lies more than about 7 um from a tie.

Cf and the eight Cz are equal 9.95 um cap_cmim units in the middle of a 5 by 5 array at 12.5 um
pitch. Cf is the centre unit and the Cz units surround it, so both share one centroid. The sixteen
units of the outer ring are dummies. All top plates are joined on TopMetal1 (out), the Cz bottom
plates form a ring on Metal5 around the bottom plate of Cf, and in and pz leave on Metal4 under
the plates. The dummy capacitors and the four dummy transistors have every terminal on one net
(out or vref), so extraction finds them shorted and LVS drops them. The schematic therefore holds
no dummies.

The trunk of in runs between the trunks of vss and vdd, away from out and pz. Extraction finds
3.4 fF of wiring between in and out, which adds about 2 % to Cf, and 16 fF between in and pz.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Check
     - Result
     - Time
   * - DRC, the kit's KLayout deck (density and antenna rules not run)
     - no violation
     - 7 s
   * - LVS, Magic and netgen
     - 35 devices and 14 ports match
     - 1 s
   * - extraction, capacitance only
     - 511 fF of wiring
     - 1 s
   * - ``layout/rules.py``
     - lu_b_violations 0, wide_spacing_violations 0
     - 1 s

``layout/rules.py`` measures two of the kit's rules on the GDS. For LU.b, N+ is active area
without pSD outside any NWell (gates included), and a tie is active area under pSD outside NWell
that holds a contact covered by Metal1. Every part of the N+ area must lie within 20 um of a tie.
The kit's deck is weaker here, since it flags an N+ area only when the whole of it lies beyond
20 um. For wide-metal spacing, the wide parts of each layer are found by shrinking and regrowing
it by half the width bound, and each edge of a wide part is searched outward for other metal
closer than the bound over a parallel run longer than the run bound.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Layers
     - Width above
     - Run above
     - Least space
   * - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TopMetal2
     - 5 um
     - 50 um
     - 5 um

The planted layout fault draws the substrate ties beside the If sinks as a short strip at the foot
of the group. The drain ends of the 20 um channels then lie more than 20 um from any tie. The
rule script reports seven violations, while the kit's DRC deck passes the layout.

Noise model
-----------

``model/enc_model.py`` gives the ENC as a sum of squared terms, each a noise density carried
through the channel's weighting function W(f), the output for a unit input current over the output
peak for a unit input charge. The form factors are the model's own integrals of W,

.. math::

   F_i = \frac{1}{t_p}\int |W|^2 df, \quad F_v = t_p \int (2\pi f)^2 |W|^2 df, \quad
   F_f = \int (2\pi f)^2 \frac{|W|^2}{f} df

so that a white series density e\ :sup:`2` on the total input capacitance C\ :sub:`T` adds
e\ :sup:`2` C\ :sub:`T`:sup:`2` F\ :sub:`v` / t\ :sub:`p`, a white parallel density i\ :sup:`2`
adds i\ :sup:`2` F\ :sub:`i` t\ :sub:`p`, and a series flicker density K/f adds
K C\ :sub:`T`:sup:`2` F\ :sub:`f`. For an ideal CR-RC\ :sup:`2` shaper the same routine gives
0.853 and 0.640, and for gm = 1.4 mA/V, an excess noise factor of 1.4, 320 ns and 300 K a thermal
slope of 0.0066 fC/pF (41 e-/pF); ``tests/test_enc_model.py`` holds both.

The input device follows "Calculation of the ENC for Charge Sensitive Amplifiers (CSA) built with
CMOS devices", sections I.A to I.D: the channel thermal term with gamma from equation (6), the
gate-induced term, its correlation with the channel noise (equation (9)) and the flicker term. The
kit's transistor model carries the induced gate noise as a generator of its own that reaches the
drain, so its density is taken from the device bench and enters like the channel noise. Mf, the If
sinks and the pole-zero copies are parallel sources (section I.E), the copies divided by the
square of the copy ratio. The terms that the reference leaves out are the folding source, the
output sink and the three cascodes (each a noise voltage on its own gate port of the core), the
noise on every bias port of the core and on the shaper's vgs, vcm and bias pins, and the shaper's
own noise referred to its input.

The model bench (``bench/model.py``) takes every parameter from block benches at the corner, at
the code that its own calibration run finds:

- the front end's operating point: terminal voltages, C\ :sub:`f` and the injection capacitor,
  the threshold vth - vcm, and the noise density of each bias line;
- each core device alone at its terminal voltages: gm, gmb, gate capacitances, C\ :sub:`OX` and
  its drain noise, fitted to a white level and a 1/f coefficient from 1 kHz to 30 MHz;
- the drawn core alone with its bias ports on sources and pz on the shaper's input level: the
  current into pz for a charge at the input and for a volt on each port, and its charge response;
- the shaper alone on the eight pole-zero capacitors: its transimpedance, its charge response,
  its output noise and the transfers of its pins.

W is the core's current gain times the shaper's transimpedance, and its peak is the core's charge
response convolved with the shaper's. The transistor figure is the enc bench's .noise at the same
code, and enc_error_pct is the magnitude of the difference over the transistor figure.

.. list-table:: Model terms, model bench in ``signoff run signoff/channel.toml`` (extracted core, other blocks schematic; ENC is a .noise estimate)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term (e- rms)
     - tt
     - slow
     - fast
   * - input device: thermal, gate-induced, correlation, flicker
     - 84, 52, 17, 40
     - 79, 50, 16, 36
     - 87, 52, 18, 46
   * - Mf, input sink, copies with their sinks
     - 125, 57, 49
     - 125, 58, 48
     - 144, 64, 56
   * - folding source, output sink
     - 117, 47
     - 111, 44
     - 118, 48
   * - input, PMOS and NMOS cascodes
     - 17, 13, 3
     - 15, 13, 2
     - 20, 12, 3
   * - gate line, ifsink, bpfilt, sinkgate
     - 122, 13, 31, 11
     - 98, 13, 27, 10
     - 128, 15, 35, 14
   * - cascode gate lines (vbcfilt, vbpcfilt, vbncfilt)
     - 10, 16, 12
     - 8, 15, 11
     - 13, 19, 15
   * - shaper, and its vgs, vcm and bias pins
     - 104; 9, 65, 36
     - 99; 6, 61, 37
     - 160; 10, 45, 104
   * - F\ :sub:`v`, F\ :sub:`i`, t\ :sub:`p` (ns)
     - 1.123, 0.490, 23.1
     - 1.122, 0.484, 28.6
     - 1.148, 0.540, 21.4
   * - model ENC
     - 287.0
     - 268.4
     - 338.7
   * - transistor ENC
     - 297.0
     - 275.5
     - 360.0
   * - enc_error_pct
     - 3.4
     - 2.6
     - 5.9

The model is low at every corner. The transistor run has no correlation between the kit model's
noise generators, while the model adds the correlation term; the bias lines are summed in
quadrature although the master bias current's noise reaches several of them at once.

The calibration part of the model predicts the code from the decay law of Mf. Mf discharges C\
:sub:`f` against its rest current with the EKV current of section I.A, its source and well riding
on the output, and the code is the smallest whose If = I\ :sub:`lsb` (code + 1) brings the
output from Q\ :sub:`cal`/C\ :sub:`f` below the threshold one clock period later. I\
:sub:`lsb`, Mf's specific current and slope factor, and the threshold come from the benches
above. tau_f is C\ :sub:`f` over Mf's small-signal gm.

.. list-table:: Calibration model against the calibration run, same run
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - calibrated code, transistors
     - 9
     - 17
     - 6
   * - model code, and with a comparator offset of -2.1 / +2.1 mV (3 sigma at 0.7 mV)
     - 8; 9 / 7
     - 14; 16 / 13
     - 5; 6 / 4
   * - tau_f at the transistors' code: measured, model (ns)
     - 85.4, 86.0
     - 91.1, 97.1
     - 74.6, 72.3

The model's codes are one to three codes below the calibration's. The model takes the threshold
from the resistor tap (16.4 mV at tt) where the comparator bench finds 15.4 mV, starts the decay
at the full step with the output settled, and ignores the recovery from the previous trial, and
each of these lowers the current it asks for. The curves of ENC against detector capacitance and
of code against comparator offset come from ``make model-curves`` (``bench/model_curves.py``),
outside CI, and are drawn in the datasheet.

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
       to peak of sh_out, 10 fC), gain_mv_fc, return_pct (the largest deviation of sh_out from
       its pre-pulse baseline from 300 ns to 1 us after the 10 fC charge, over the magnitude of
       the peak), cal_cycles (clock edges from reset release to done), cal_code, tau_f_ns (60 %
       to 20 % of the 1 fC pulse at the preamplifier output), power_mw (supply power in the
       400 ns before the first test charge), cal_step_ratio (the preamplifier's step per fC of
       the first calibration charge, counted as the injection capacitor of the corner times the
       plate's fall, over its step per fC of the 1 fC charge), trial_baseline_mv (the largest
       deviation of the preamplifier output at a trial's comparator reset release from the
       settled baseline before the first test charge) and vcm_excursion_mv (vcm's largest
       excursion during the 10 fC pulse). It prints nothing and fails unless done is high, fail
       is low, the code is 4 to 27 and tau_f is 50 to 250 ns.
   * - enc
     - ``bench/enc.py``: runs the channel deck, then holds the front end at the calibrated code
       and runs .noise at sh_out. The ENC is the integrated output noise over the peak output of
       one electron, from a 1 fC step through the same test capacitor. It is a .noise estimate.
       One term is printed for each device group: input device, folding source, feedback (Mf,
       Mr, Mz, the If sinks and mirror, and the replica servo), shaper and other (bias block,
       cascodes and bias lines). Two AC runs at the same controls, from the test source and from
       vcal, give vcal_e_per_mv, the input charge for each mV on vcal with the plate parked on vss.
   * - loop
     - ``bench/loop.py``: loop gain of the preamplifier by double injection at the gate lead of
       the input device, on a copy of the netlist, with the shaper, comparator and injection
       loads, at codes 4 and 27 (the ends of the valid code range) and the row's detector
       capacitance. pm_deg is the smaller phase margin of the two codes. ``--code N`` runs one
       code, which ``make curves`` uses to draw the Bode plot at the code calibrated at tt.
   * - shaper_loop
     - ``bench/shaper_loop.py``: the same for each shaper amplifier at its inverting input.
   * - startup
     - ``bench/startup.spice``: two bias blocks from a 0 V supply ramp, each loaded by its own
       preamplifier, shaper, injection and comparator with a 2 pF detector, one at code 0 and one
       at code 31. settle_us is the time until ipre, ish, ifb at both codes, vref and vcm stay within
       1 % of their final values and the preamplifier output at code 31 within 2 mV. The output
       at code 0 slews at a few nA and is printed, not timed.
   * - startup_ramp
     - ``bench/startup_ramp.spice``: the two fronts of the startup bench on a 10 us ramp, each
       with its own power-on block and controller reset. It prints when each front's ctrl_rst_n
       rises and the supply then, and settle_after_ramp_us, the time from the end of the ramp
       until the bias currents, vref and the output at code 31 are within the startup bench's
       bands.
   * - ramp_calibration
     - ``bench/ramp_calibration.spice``: the channel on a 10 us ramp with rst_n released 2 us
       after it, a calibration, a 1 fC charge, then a reset pulse and a second calibration on the
       settled channel. ``bench/ramp_measure.py`` prints both codes, cycle counts and tau_f and
       code_difference, and fails unless both calibrations are valid (done, fail low, code 4 to
       27, tau_f 50 to 250 ns, at most 64 cycles).
   * - early_reset
     - ``bench/early_reset.spice``: as ramp_calibration, with rst_n driven from the ramping
       supply itself. early_reset_error is 0 when the first calibration raises fail, and
       otherwise its code difference from the second, which must be valid. ctrl_release_us and
       release_supply_v give when the power-on block released the controller.
   * - range
     - ``bench/range.spice``: the channel bench's start-up and calibration, then 2, 10, 20 and
       50 fC 1.2 us apart through a 100 fF cap_cmim, each charge counted with that capacitor's
       value at the corner. ``bench/range_measure.py`` prints the gain at each charge,
       linearity_pct (the gain at 20 fC against the gain at 2 fC), overload_pct (the largest
       deviation of sh_out from 500 ns to 1.5 us after the 50 fC charge, over the 10 fC peak) and
       overload_recovery_ns, and prints nothing unless the calibration is valid.
   * - comparator
     - ``bench/comparator.spice``: five trials timed as in the calibration (steps of -20, +20,
       +10, +20 and +10 mV on in, with vth - vcm = 15 mV), then asleep. It prints the wrong
       decisions, the decision time (clock to q at 5 mV overdrive), the supply current between
       trials and asleep, and the threshold from a bisection of eight single trials, each a fresh
       run of the same mismatch sample.
   * - baseline_shift
     - ``bench/baseline_shift.py``: the front end held at every code from 4 to 31 with a 2 pF
       detector. baseline_shift_mv is the largest change of the preamplifier's output baseline
       between two codes. The drain voltages of Mf and the Mz copies, Mr's drain error and the
       current excess of Mr and the copies over Mf are printed at codes 4 and 31.
   * - replica
     - ``bench/followers.py replica``: loop gain by double injection of the replica servo loop
       (broken at the servo's input on Mr's drain, codes 0 and 31).
   * - followers
     - ``bench/followers.py followers``: loop gain by double injection of the vref and vcm
       followers (broken at the gate of the follower's feedback device, code 31). Both benches
       take their operating point from a 10 us supply ramp over 40 us with a 5 ns step.
   * - logic
     - ``bench/logic.py``: the controller's self-checking testbench and its reset test in Icarus.
       The testbench checks the protocol timing against threshold models of the comparator, and
       prints random_misses, the calibrations against a model that decides at random within one
       code of its threshold (ten seeds, six thresholds) that end with fail or more than two codes
       from the threshold.
   * - model
     - ``bench/model.py``: the noise model against the transistors (see Noise model). It prints
       every term, model_enc_e, transistor_enc_e with the enc bench's groups, enc_error_pct,
       the form factors, and the calibration model's code and tau_f with and without a 3 sigma
       comparator offset.
   * - flow
     - ``bench/flow.py``: the controller through the kit's stock OpenROAD flow (``flow/``,
       described in doc/flow.rst). It prints setup_slack_ns and hold_slack_ns, the worst over
       the slow and fast corners, and violations.
   * - model_curves
     - ``bench/model_curves.py`` in ``bench/model_curves.toml``, outside CI: the model at
       detector capacitances of 0.1 to 5 pF at the code calibrated with 2 pF, and the code
       against comparator offsets of -2.1 to +2.1 mV.
   * - slow_ramp_calibration, slow_ramp_early_reset
     - ``bench/ramp_record.py`` in ``bench/ramp_record.toml``, outside CI (``make ramp-record``):
       the two ramp benches with a 100 us ramp, at tt, slow and fast.
   * - doubled_wait
     - ``bench/doubled_wait.py`` in ``bench/doubled_wait.toml``, outside CI: four channel runs
       without test charges, with the controller's waits as built, with RECOVERY or SETTLE
       doubled alone and with both doubled, printing each code, fail flag and cycle count and
       each code's difference from the code as built.

The benches are run by ``signoff``, which supplies the models of each corner and the mismatch
samples. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise figures are .noise estimates at a static code.
