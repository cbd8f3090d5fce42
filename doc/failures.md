# Design failures

Each entry gives the symptom, its cause and the fix. Figures are from the schematic at the
typical corner unless a corner is named.

## Preamplifier

**ENC of 907 e- on the first noise run.** The gates of the 44x folding mirror and the 12x sink
mirror carried the noise of their bias lines multiplied by the mirror ratio, and the input cascode
gate reached the input through the input device's Cgd. Each bias line was shorted in turn in a
scratch copy to find them. Fix: rppd and cap_cmim gate filters on both mirrors and on the three
cascode gates, which brought the estimate to about 263 e-.

**No headroom for the replica sink.** A plainly diode-connected Mr puts its drain, the gate line of
Mf and the Mz copies, at vref - Vsg, about 0.14 V, too low for a strong-inversion sink, and a diode
on that gate line settles in microseconds at 6 nA. Fix: Mr is closed as a diode through an NMOS
follower, and the If diode gets the same follower.

**Miller gain on the input Cgd.** The fold node sits at 1/gm of the 120 uA cascode, so the input
device's 200 fF Cgd saw a gain of about 8. Fix: an NMOS cascode on the input device.

**Calibration saturated at code 31.** With Mf, Mr and Mz at 0.5/8 um (inversion coefficient 2 to
5, gm/ID about 13) a 20 fC step had fallen only from 91 mV to 36 mV 100 ns after the charge at
code 16, so every trial failed. The decay that the search times is only fast enough near weak
inversion. Fix: the feedback devices were widened to 4/8 um, which also lowers their mismatch.

**Mr and the Mz copies drew other currents than Mf.** With pz at vcm and Mr's drain set by the
follower chain, the three kinds of device and their sinks worked at three drain voltages. At the
slow corner Mf had 74 mV across it and each Mz 183 mV, so the copies carried 3.8 % more than N
times Mf's current, and at typical, code 31, Mr's sink at 0.2 V was near triode and Mr carried
168 nA against Mf's 191 nA. The vref follower lost 24 to 37 mV to its load and moved with If by
2.7 mV over the codes. Fix: Mf, Mr, the Mz copies and their sinks at one drain voltage (vgs, the
input's DC level): the shaper's first stage holds pz at vgs, a servo amplifier holds Mr's drain
there, and the vref follower's tail went from 6 to 24 uA. The copies now carry within 0.4 % of
Mf, Mr within 1.7 %, and the baseline moves by at most 0.54 mV over codes 4 to 31.

**No room for the 20 fC step at 1.08 V.** The folding source ran at 0.28 V of overdrive and sat
at the edge of triode at the slow corner (0.235 V across it), and the output could not rise far
above 0.68 V. Fix: folding units of 7.5/0.5 um instead of 3/0.5 um (overdrive near 0.17 V). At
1.08 V the 20 fC peak over 20 times the 1 fC peak is now the same as at 1.3 V (0.91 at code 12
in a static run), where it was 0.894 against 0.905 before.

**Calibration step ratio of 0.895: Mf's Vsg during the rise.** At code 16 in a static run at tt,
the 20 fC step gives 4.86 mV/fC against 5.23 mV/fC for 1 fC (0.929). With the gate line held by
1 nF it is 0.901, and with 100 kOhm in series with the gate line, so that the line follows out
through the gates and wells of Mf and the Mz copies, it is 0.998 (0.990 with 50 kOhm). The loss
is Mf's weak-inversion current growing with its Vsg during the 8 to 11 ns rise. The channel figure
is lower (0.895) because it sets the step at code 16 against the 1 fC step at the calibrated code,
where less of the small step decays. The cascode branch's slew does not limit it: the output rises
on this step, which turns the PMOS cascode further on.

**Step ratio, attempt: 100 kOhm in the gate line.** An rppd of 100 kOhm between the gate line
driver and the gate line. Mr shares the line, so the resistor and the line's capacitance put a
pole in the replica servo loop. Its phase margin at code 31 was -12.6 deg at tt and -26.6 deg at
fast (followers bench), and at tt the gate line oscillated and moved the output by about 10 mV.
Not kept.

**Step ratio, attempt: Mr on its own gate line, Mf and the Mz copies behind 100 kOhm.** A core port
for Mr's gate driven by the follower, with Mf and the Mz copies behind 100 kOhm (layout changed,
and the core's configuration passed). The ratio read 0.987, 0.984 and 0.985 at tt, slow and fast.
The line's time constant of about 100 ns is close to tau_f, so the feedback rang: tau_f read 51 to
54 ns, the calibrated code moved to 11, 25 and 6, and the trial baselines read 2.27, 0.73 and
6.57 mV. Not kept.

**Step ratio, attempt: the same split with 20 kOhm.** About 20 ns, so that the feedback does not
ring. The replica loop kept 67 and 61 deg at tt and fast. The ratio read 0.975, 0.941 and 0.956 at
tt, slow and fast, with codes 7, 12 and 5 and tau_f 83, 130 and 75 ns, and the trial baselines
read 10.1, 8.0 and 3.4 mV: at tt the search now tries code 4, where the output is still recovering
from code 31 at the release (the cause under the trial baselines). Not kept. The row stays open at
0.895, 0.899 and 0.905; meeting it needs the trial-baseline cause fixed first.

**Input device in triode after the folding reference was widened.** The input cascode's bias
source mirrors the folding reference, whose gate voltage fell with the wider diode, and the input
device's drain dropped to 34 mV at the slow corner. Fix: the cascode bias source scaled with the
reference, and then made the replica stack that gives vgs.

**vgs from the bias block's replica missed the input by up to 30 mV.** The bias block's replica
is a diode at a fixed current, while the input device's drain sits 0.15 to 0.5 V from ground
over the corners and the short device's DIBL moves its Vgs with it. Fix: vgs comes from a copy of
the input device at its current density under a copy of the input cascode, fed from the folding
reference, in the preamplifier's bias leaf.

**Replica servo without gain.** The first servo amplifier had a 51 kOhm load resistor at
2.5 uA a side, a gain of about 2, and Mr's drain moved 150 mV over the codes. Fix: 137 kOhm at
10 uA a side, a gain near 20 (8 mV over the codes).

**Falling baseline at the first trial at the slow corner.** The wider folding source added about
1.2 pF of gate to the 2.4 pF folding filter, and the folding and sink filters settled in about
1 us at the slow corner. The input level followed them at 17 mV/us at 3 us, which drew about
30 nA through Mf onto the 2 pF detector and held the output 13 mV high, so the first trial at
code 16 passed and the confirming trial failed. Fix: transmission gates across both filter
resistors, opened by a supply-driven rppd and cap_cmim timer about 2 us after the ramp starts.

## Shaper

**NMOS first stage out of swing at the fast corner.** With its virtual ground at vgs (0.37 V at
fast), the first stage's output swung down to 0.23 V for 10 fC, 68 mV above the pair's tail, and
the gain fell to 6.2 mV/fC with a return of 1.2 %. Fix: a 100 nA sink on the stage's input lifts
its output through R1, and Rpz was lengthened from 172 to 185 um to centre the return over the
corners (gain 7.7 mV/fC and return 0.35 % at fast).

**Peaking 29.3 ns at tt and 33 ns at slow in the first cut.** The first stage sees 1.3 pF at its
virtual ground, so its feedback factor is about 0.15 and its crossover 43 to 50 MHz, which adds
about 8 ns of delay that the RC does not set. Fix: shorter time constants and more current in the
first amplifier.

**Shaper noise 343 e- against a 60 e- budget.** The later stages worked on a signal of only a few
uV per electron with small capacitors (kT/C) and wideband, DC-coupled amplifiers. Fix: the first
stage became an almost pure charge integrator (about 200 ns), followed by a follower and a
capacitive differentiator whose gain comes from a capacitor ratio, with the pole-zero cancellation
of the slow integrator pole in that stage and an output pole. The estimate is now 88 e- at tt and
102 e- at fast.

**Return of 0.8 to 3 % in the first pole-zero version.** The cancelling time constant was set
equal to the integrator's, but the finite gain of the first amplifier makes the real pole slower.
Fix: the cancelling resistor was lengthened by about 30 %.

**ENC of 502 e- at the fast corner after the first shaper stages became NMOS-input.** The
largest terms were the constant-gm core and the shaper's own bias diodes, which reach the output
through the tail of the third amplifier, whose pair runs about 8 % apart. Fix: an rppd and
cap_cmim filter on that tail gate, and a longer filter on the input cascode's gate (1 MOhm,
behind the start-up bypass). The estimate fell to 313 e- at fast. Mirror filters ten times longer
(2 MOhm) gave no further gain at typical (280 against 277 e- at 600 kOhm) and slowed the start-up,
so 600 kOhm was kept. A first tail filter of 1 MOhm held the third amplifier starved from the
supply ramp until the test pulses at the slow corner (peaking 55.8 ns, 4.3 mV/fC); the filter
is now about 0.3 us.

**Peaking of 34.6 ns at the slow corner.** With the equal-drain changes the channel calibrates
at every corner and peaks at 25.8 ns (typical), 34.6 ns (slow) and 24.0 ns (fast). The spread
from fast to slow, 10.6 ns, is wider than the 10 ns window, so no recentring alone can close it.
Doubling the third amplifier's tail (70 to 140 uA) moved every corner by about 4 ns (static runs:
30.6, 23.4 and 20.2 ns with R2 and R4 5 % longer) but left the spread at 10.4 ns, so the spread
is not that amplifier's bandwidth; the change was withdrawn. The next entry closes the row.

**Peaking of 35.1 ns at the slow corner with the extracted core.** The channel peaked at 27.6 ns
(typical), 35.1 ns (slow) and 25.9 ns (fast). The ratio of slow to fast, 1.35, fits within the
window's 1.5, so the pulse was too long rather than too widely spread. The shaping constants R2 C3
and R4 C4 were only 6.5 ns at typical (5.3 ns fast, 7.8 ns slow, a ratio of 1.46 from the kit's
rppd and cap_cmim alone). Most of the peaking came from the third amplifier, which works at a noise
gain of 5 into the 2 pF output pole behind 1.25 kOhm. Its virtual ground lagged by 50 to 67 mV
during the 10 fC pulse. Three changes were first tried on the front end held at the calibrated
codes. R2 and R4 20 % shorter took off only 2.2 to 2.5 ns and cut the gain at fast to 5.8 mV/fC.
Twice the third amplifier's tail current (140 uA, with its mirror widened) gave 24.8, 30.8 and 21.5
ns, but the slow to fast ratio rose to 1.43, because the amplifier delay it removed varies less
over the corners than the RC does. With that faster third amplifier, a first amplifier with 1.5
times its current shortened each corner by only 0.3 to 0.5 ns and left the ratio at 1.46. Fix: the
output pole keeps its 2.5 ns with a 1 pF capacitor and twice the resistor, which lightens the third
amplifier's load without more current, and R2 and R4 are 10 % and 6 % shorter. With the vcm filter
and the Rpz of the next entries, the channel bench gives 23.0 ns (typical), 29.5 ns (slow) and 20.9
ns (fast), a ratio of 1.41, with 7.6 to 11.5 mV/fC. The third amplifier's loop crosses over at 19
MHz (typical), 16 MHz (slow) and 11 MHz (fast), so its delay offsets part of the RC's spread.

**vcm moved by up to 11.5 mV during a 10 fC pulse.** The third amplifier's virtual ground lags by
about 40 to 60 mV during the pulse and its tail follows by about half of that. The gate of the
pair's vcm side carried the tail's swing into vcm, which the bias block's 3 uA follower cannot hold
at the pulse's frequencies (5.3, 4.5 and 11.5 mV at typical, slow and fast). Fix: the third
amplifier takes vcm through an rppd and cap_cmim filter inside the shaper. The pair draws no DC
current, so the filter shifts nothing. The first filter (100 kOhm and 2.4 pF) brought the excursion
to 0.17, 0.14 and 0.51 mV, but its charging current at start-up held vcm off its final value longer
(startup bench, vcm within 1 % after 1.68, 2.00 and 1.49 us against 1.19, 1.90 and 1.11 us before).
The filter is now 200 kOhm and 1.2 pF, with the same 0.25 us. vcm settles after 1.28, 1.62 and 1.28
us, and the excursion is 0.17, 0.14 and 0.48 mV. The start-up row at slow still reads 2.29 us, set
by the preamplifier output at code 31, as it did before these changes.

**Return near its limit at the fast corner.** After the two changes above, the tail 300 ns after
the 10 fC pulse stayed above the baseline at every corner (0.41, 0.23 and 0.83 %), so the
cancelling zero was still faster than the integrator's pole. Fix: Rpz 7 % longer (198 um), which
puts Rpz C3 about 50 % above R1 C1. The return is now 0.16 % (typical), 0.13 % (slow) and 0.68 %
(fast). With the three changes the ENC estimate is 292, 274 and 344 e- (317, 294 and 351 e- before
them), and the shaper's amplifiers keep at least 103 degrees of phase margin.

**Return of 1.54 % at the ff_wcs crossing: the third amplifier's tail filter still settling.** The
pulse's own return at ff_wcs is 0.38 % in a static run from the operating point at code 10, and
0.34 % for a charge put straight onto the shaper input, so neither the Mz copies against Mf nor
Rpz C3 against R1 C1 sets it. In the channel run the shaper output drifted 1.7 mV/us before the
10 fC pulse. pbiasfilt was 161 mV above pbias at 3 us and still 6 mV above it at 11.5 us, and o3
moves by about 0.7 mV per mV of it. The 600 um filter resistor with b = 3 was 1.4 MOhm at ff_wcs
and settled in about 2.6 us instead of the intended 0.3 us. Fix: b = 0 (about 0.3 MOhm and 0.4 us).
The return at ff_wcs is now 0.39 %, and 0.15, 0.46 and 0.05 % at the other crossings. The channel
figures at tt, slow and fast are unchanged apart from the return (0.13, 0.13 and 0.40 %) and the
peaking at slow (28.9 ns). The shorter filter passes more of the bias current's noise: the ENC
reads 296.9, 275.4 and 360.0 e- (347.4 e- at fast before), within the 500 e- row but above the
350 e- stretch goal at fast. A start-up bypass on the longer filter, as in the preamplifier bias,
would keep the old filtering; it has not been built.

**Linear only to 7 fC.** The charge sweep of `make curves` (tt, 2 pF) stays within 1 % of the line
through the small charges up to 7 fC, is 3 % low at 10 fC and flattens near 180 mV above about
15 fC. A 30 fC point with the shaper's inner nodes saved showed out1 falling from 0.515 V to
0.172 V, 18 mV above amp1's tail, so amp1's pair leaves saturation, pz rises by 71 mV and the
follower amp2 bottoms out as well. The first stage gives out1 about 0.2 V of swing for 10 fC, so
roughly 13 fC is its ceiling. Not fixed: no row of the specification bounds the linear range, and a
shaper change needs every noise and timing run again. A larger C1 with R1 lowered to keep R1 C1,
with the gain recovered in C3 and C4, would act on the cause at the cost of R1's parallel noise.

**Filter resistors four to eleven times their stated value.** The kit's rppd takes its length as
(b + 1) times l plus the bends, so a folded resistor with b bends is b + 1 strips of length l. The
comments and the manual had counted l once: the folding and sink mirror filters (l = 1200 um,
b = 6) are 4.3 MOhm and not 600 kOhm, the input cascode's filter (2000 um, b = 10) is 11 MOhm and
not 1 MOhm, and the third amplifier's tail filter (600 um, b = 3) was 1.2 MOhm where 0.3 MOhm was
meant. The values quoted in the older notes above are the mistaken ones. Every run used the kit's
model, so the figures stand. Fix: the comments and the manual give the kit's values, and the tail
filter is one straight length (b = 0, about 0.3 MOhm and 0.4 us), which the ff_wcs return needed.

**Peaking 18.8 ns with fast devices at -20 C and 1.32 V.** The sign-off corners pair ff devices
with 85 C only. At ff, bcs passives, 1.32 V and -20 C the channel bench gives 18.8 ns against at
least 20 ns, with 13.4 mV/fC against 7.5 at the fast corner. About 60 % of the 23 ns peaking comes
from the amplifiers' own delays (the third amplifier's loop alone acts as an 8 ns pole), and those
delays follow the devices, the temperature and the supply. Two defects hide this. The third
amplifier's 2/2 um NMOS mirror needs 0.84 V of gate at the fast corner, so its pair sits in triode
at 85 C, which slows the hot corners and halves their gain. And the constant-gm core, which also
feeds the shaper, loses about 12 % of its current from 1.32 to 1.08 V, and the shaper's own
mirrors add 18 % more to the third amplifier's tail, which lengthens the slow corner. The first
three attempts were run with a short deck that holds the front end at the corner's calibrated
code and measures the peaking of a 1 fC charge at seven crossings (about 0.5 ns below the channel
bench's figure). The ratio of the longest ss to the shortest ff peaking was 1.57 with only the
mirror mended (fast 17.7 ns), 1.55 with the third stage scaled three times in impedance, and 1.48
with an ideal current of T/R on the shaper's bias, against 1.47 for the rppd and cap_cmim
constants alone and 1.5 for the window.

The fourth attempt gave the shaper its 10 uA from a cascoded constant-gm reference of its own in
the bias leaf, cascoded its mirror to the third amplifier, widened the tails, made the third
amplifier's mirror 8/1 um with 12 tail units, put the output pole on the gate of a 15/10 um PMOS
(about 1.8 pF, whose oxide spreads by 4 % against 10 % for cap_cmim) behind 3.1 kOhm, and
shortened R2 and R4 by 11 %. The channel bench gave 24.8, 28.8 and 20.6 ns at tt, slow and fast,
21.6 ns at ff, -20 C and 1.32 V, and 21.7 to 27.7 ns at eleven crossings of supply and
temperature; the ENC estimate read 299.8, 276.7 and 323.8 e- and the power at tt 1.93 mW. Its
reference first started only by leakage at the fast corner (4.3 us), because the release device of
its start-up watched nbs, which rests near 0.25 V; it was moved to the cascode gate. In its
clean-clone CI run ngspice stopped with "timestep too small" in three runs, each at the edge of a
latch: the power-on block's ready latch in startup_ramp at slow (10.62 us, trouble with node vdd),
and the comparator's SR latch in mismatch sample 4 of the channel bench at tt (5.155 us). Both
stops repeat in a run of the saved deck, and both runs pass with the output pole back on a
cap_cmim. Estimated wire loads of 2 fF on the latch nodes let both pass but stopped startup_ramp
at tt, and chgtol = 1e-16 let them pass but slowed a channel run by a third. Not kept, since
ramp_bias_startup, ready_after_ramp and baseline_return_mismatch had no value; its sources stand
on the branch shaper-own-reference.

The fifth attempt split r6, 11.4 um to sh_out and 0.5 um from sh_out to the PMOS gate, the same 3.1
kOhm. Both saved decks finished, and so did saved decks of the channel at slow and fast and of
startup_ramp at tt and fast. In its clean-clone CI run the startup bench at tt stopped instead
("timestep too small" at 1.57 us, trouble with node vdd), where the power-on latches of the bench's
two copies switch together (read from a saved run of that deck that stopped at 1.566 us). The stops
follow the time points rather than the circuit: on that deck an NMOS gate to vss stopped without the
split and finished with it, the unsplit PMOS finished, and the unsplit PMOS with rshunt = 1e12
stopped. rshunt = 1e12 mended the three stopped decks (startup at tt, startup_ramp at slow, the
channel at tt sample 4) but stopped that one; trtol = 3 mended the two startup decks but not the
channel deck, itl4 = 50 mended none, and a 1 ns largest step mended the startup deck (four times
slower) but not the channel deck. That one always stops at 5.1554 us, where the comparator decides a
trial near its threshold with both outputs near mid-supply, and ngspice gives no node ("cause
unrecorded"). With the output pole back on cap_cmim (34.6 um, about 1.8 pF) and the shaper on its
own reference, none of its runs stopped (four channel runs at 34.6 um, and the two stopped decks
with 36 um), and the peaking read 20.6 ns at ff, -20 C and 1.32 V but 19.6 ns at fast and 29.8 ns at
slow (channel bench, one run each): without the gate oxide's smaller spread, the fast and slow
corners leave the window. The sixth attempt, the gate of a 15/10 um NMOS to vss behind the split r6,
gave 23.8, 28.3 and 20.1 ns at tt, slow and fast and 20.6 ns at ff, -20 C and 1.32 V, and finished
the three stopped decks; it was not run through CI, since a pass of three decks says little when the
stops move with the time points. Both attempts stand on the branch shaper-gate-resistor (77852c0 and
5b26ae8). Not fixed: the design keeps the shaper and output pole of 8f78c51, and the row
peaking_time_fast_cold stays in the pending list. Not tried: a shaper reference whose current falls
with the threshold, so that fast devices slow the amplifiers, or a bench that reruns a transient
which stops this way.

## Bias

**vref below 0.5 V.** The first replica of the input device (L = 0.5 um) gave Vgs + 0.15 V of
0.44 V at tt, and its Vgs spread over the corners exceeds the 0.15 V window. Fix: a replica at the
input device's length (0.13 um), whose constant-gm shift holds vref at 0.56 to 0.58 V.

**vref - vcm fell to 0.094 V at slow.** vcm was made as vref minus a core current times a
resistor, which followed the core's corner swing. Fix: vcm is a resistor divider at 0.66 of vref.

**Start-up took 3.4 us at slow.** The static loads took nearly all of the vref follower's 3 uA
tail. Fix: tails of 6 and 3 uA, and smaller output capacitors.

**DAC current 56 % high.** The 3 um reference diode and the 0.3 um unit sources differ by the
narrow-width effect. Fix: the diode is built from 100 of the same units.

**settle_us printed as 0.** ngspice's `vector(a, b, c)` builds an index vector, so `vecmax` of it
is no maximum. Fix: the deck takes the maximum with explicit comparisons.

**Follower loop gain read as -0.6 dB.** The vref follower was first broken at the gate of its
output device, which leaves the diode-connected feedback device as a second path, so no
crossing was found. Fix: the bench moves that device's drain onto its own net in the copy and
breaks the loop at its gate.

**Start-up at the slow corner takes 2.3 us with the real loads.** With the bias loaded by the
front end at codes 0 and 31, ifb at code 0 (2.8 nA) leaves its 1 % band once more when the
start-up bypass opens at 2.2 us, and the output at code 31 needs the bypass until about 2 us.
An earlier timer (1.7 us at slow) left the filters unsettled and the output settled only at
3.5 us, and smaller switches did not remove the step on ifb. The next two entries give the fix.

**Start-up at the slow corner took 2.29 us with the extracted core.** The output at code 31 was
the last signal to settle, and three causes lay behind it. The replica stack, a single 5/0.13 um
copy of the input device at about 6 uA, charged the input cascode's filter through the bypass so
slowly that vgs and the cascode gate, and with them the amplifier, came up only 0.4 us after the
ramp. The 1 um switches across the folding filter are near threshold at mid-supply at the slow
corner, so bpfilt lagged bpf by 25 mV at 1.6 us and by 6 mV when they opened, and the input level
crept on by about 2 mV over the next 6 us. The PMOS cascode filter had no bypass, and its
capacitor to vdd left the ramp 0.13 V high, which moved the folding node by 45 mV over about a
microsecond. Fix: the replica stack is four times wider at the same current density, the folding
switches are 4 um wide with the PMOS switch in a well of its own on bpf, the PMOS cascode filter
has its own bypass, and the timer opens at 1.7 us (slow) instead of 2.3 us. settle_us is now
1.48, 1.86 and 1.30 us at tt, slow and fast, and the last signal at slow is ifb at code 0, which
comes up with its own node at 1.86 us.

**The output at code 31 settled later with the strong bypass alone.** With the wide folding
switches and the PMOS cascode bypass, but the single-unit replica stack, the input reached its
level at once, yet overshot it by 50 mV when the amplifier woke at 1.3 us. The amplifier pulled
the output down to 0.25 V to take that charge off the detector, and the output then rose only at
If/Cf (0.6 V/us at code 31), so settle_us was 2.57 us at slow. The output cannot be pulled up
faster than If/Cf, so the amplifier must wake with the bias lines in place. Fix: the wider
replica stack, which brings vgs and the cascode gate up within the ramp.

**Start-up at ss devices, 1.32 V and -20 C took 2.37 us.** The input was charged only through Mf
once the PMOS cascode gate came down after the ramp and the output swung towards the supply. At
1.32 V the output reached 1.24 V, and Mf's larger drive carried the input 36 mV past its level
(9 mV at 1.08 V, where the output peaked at 1.02 V). The amplifier pulled the output to ground to
take that charge back, and the output then climbed back at If/Cf, about 0.6 V/us at code 31, so the
output at code 31 was the last signal to settle. Fix: a 1/0.13 um transmission gate holds the
input at vgs while the start-up bypass is closed, so the input is charged with the ramp and the
charge of the output's rise on Cf goes through the gate. settle_us is 1.52, 1.85 and 1.30 us at
tt, slow and fast, and 1.72, 1.36, 1.68 and 1.61 us at slow_cold_high, fast_hot_low, ss_bcs and
ff_wcs (start-up bench, extracted core). The channel bench, enc, loop, shaper_loop, followers and
baseline_shift figures at tt, slow and fast did not change. With four mismatch samples at
slow_cold_high, settle_us is 1.73 to 2.07 us (2.22 to 2.70 us before), because a replica offset
holds the input off its level until the gate opens; the row bias_startup has no mismatch samples.
A weaker 0.3/1 um gate kept the samples within 1.77 us but left 1.99 us at slow, and a 1/0.5 um
gate gave 2.05 us at slow, so neither was kept.

## Comparator and injection

**Threshold at 7.8 mV.** The tail's rise kicks about 70 mV into both latch gates, and the input
side, which reaches ground only through the coupling capacitor in series with the load on `in`,
kicked about 9 mV more than the reference side. Fix: the reference side's capacitor is sized to
that series value (300 fF). The threshold on `in` is now 18.4 mV.

**Threshold of 8 to 10 mV in the channel.** The kickback balance had been set with a plain
1.2 pF load on `in`; on the real preamplifier output the input side kicked less than the
reference side, the threshold fell well under the 15 mV of the tap, the search chose codes 12 to
16 for a tau_f of 45 to 65 ns, and 3 of 10 mismatch samples at tt ended with fail high. Fix: cref
from 300 to 267 fF, balanced on the channel. A cref of 400 fF moved the other way (codes 28 to
31). With 267 fF every tt sample calibrates (codes 7 to 14, tau_f 60 to 85 ns).

**Offset sigma 2.76 mV.** Larger latch pairs made it worse, because more capacitance on the
internal nodes means less gain before the latch. Fix: the tail was cut from 8 to 2 um, giving
2.16 mV on `in`.

**Offset sigma 2.16 mV, 43 % of the threshold at 3 sigma.** The latch decided directly on the
coupled input, so the mismatch of its input and cross-coupled pairs and the kickback imbalance
between the input and reference sides fell on the threshold. In the channel the threshold ran
8.5 to 21.5 mV at 3 sigma and 4 of 10 fast samples did not calibrate. Fix: a PMOS differential
amplifier with output offset storage ahead of the latch, which also makes the kickback
symmetric, because both latch gates now see the same coupling network. The spread is 0.45 mV
(30 samples at tt).

**Threshold of 19.8 mV with auto-zeroed single-ended stages.** The first amplifier was a pair of
NMOS common-source stages, each closed as a diode during reset. The 15 mV reference step moved
both inputs together, the gain of about 25 pulled both outputs toward ground, and the rise of
the latch tail kicked the high-impedance outputs by 400 mV, which reversed decisions near the
threshold. Fix: a differential pair with a tail current, coupled to the latch through 100 fF.

**Spread of 1.5 mV with the latch gates reset to vcm.** The latch pair ran in strong inversion at
0.4 V, and the amplifier's gain was only 8.5 with 0.3 V across its loads. Fix: 0.45 V across the
loads (gain about 12), the latch gates reset to the amplifier's bias voltage, which keeps the
latch pair near weak inversion, and a latch pair of 4 um2 each.

**Threshold of 18.8 mV at the slow corner.** The latch gates were reset through single PMOS
switches to the bias voltage, about 0.53 V at slow, where such a switch barely conducts, so the
reset did not finish. Fix: transmission gates.

**vcm lifted by about 50 mV after calibration.** cmp_rst stayed high after done, so the 401 fF
input capacitor joined out to vcm, and a 50 fC pulse moved vcm, the reference of every shaper
stage, for about 50 ns. Fix: a sleep state, with cmp_rst and cmp_clk both high after done, in
which both input gates are grounded and the amplifier's bias is off. The channel bench still
reads a vcm excursion of 5.3 mV at tt, 4.3 mV at slow and 11.9 mV at fast during the 10 fC
charge. A static run at fast gave the same excursion (+3.5 and -12 mV) with the comparator's
input disconnected from out, so that remainder does not come from the comparator. With the
shaper's vcm pin moved to a separate source in the same static run, the excursion fell below
0.1 mV, so it is the shaper's own coupling into vcm.

**The vcal pin reached the input after calibration.** The plate stayed on vcal after done, so
every mV on the pin put 0.02 fC (125 e-) on the input. Fix: inj stays high after done and the
plate stays on vss. The enc bench's transfer from vcal is now 1e-4 e-/mV at every corner, and
a static run at fast with the plate on vcal gave 113 e-/mV.

**Injection plate slow at vcal = 0.5 V.** A 4 um PMOS is barely on there (14.6 ns at slow). Fix:
16 um, which settles in 4.9 ns.

## Controller and testbenches

**Every X check fired.** Icarus returns 1 for `$isunknown` of a concatenation. Fix: the check
uses a reduction XOR compared with 1'bx.

**Protocol check failed at code 31.** The testbench timed the hold from a code change, and there
is none when the trial code equals the recovery code. Fix: the testbench checks edge numbers.

**The first plate return without full-scale code.** When the charge without a decision was added
ahead of the first trial, its plate return left the code at 16, and the testbench's check on the
falling inj fired on every calibration. Fix: that return applies code 31 like every other.

**A ramp read a threshold that no trial sees.** The comparator bench once clocked the latch every
20 ns on a slow ramp. Each decision kicked the amplifier's outputs, which had not recovered by the
next clock, whereas the calibration clocks once a trial. Fix: the threshold is bisected over single
trials timed as in the calibration.

**The baseline bench ran out of time at slow.** With the shaper's own reference (the fourth attempt
under Shaper), the operating point of one code stopped with "timestep too small" on the faster ramp:
code 24 at slow, 28 at ss_bcs and 7 at ff_wcs. The bench then ran its whole deck again on the slower
ramp, and at slow it had not finished after 30 minutes. Fix: ngspice goes on past a failed operating
point and leaves that code's files empty, so only the codes left empty run again on the slower ramp.
slow then read 0.21 mV, ss_bcs 0.25 mV and ff_wcs 0.26 mV with that shaper.

## Channel

**The channel oscillated with a period of about 225 ns.** With Mf, Mr and the Mz copies at 4/8 um
their gates and wells couple about 3 pF from out onto the gate line, held by a follower of about
90 uS. The replica loop's second pole fell below its crossover, and a positive loop through Mf,
the integrator and the gate line reached a gain of one at the top codes. Fix: 8/2 um devices (W/L
4, still in weak inversion) and a 10 uA follower.

**The baseline moved by 29 mV over the codes.** Mr was in triode behind a single NMOS follower,
its drain 40 to 60 mV below vref. Fix: a PMOS follower ahead of the NMOS one, so that the two
gate-source drops nearly cancel.

**Peaking of 32.4 ns at tt in the channel.** The shaper had been tuned with an ideal charge
source, but the real pole-zero current reaches the integrator over several ns and its virtual
ground moves by 17 mV at 10 fC. Fix: the two shaping time constants were cut to 0.75 of their
value, which gives 29.0 ns at tt and 25.8 ns at fast. A larger integrator capacitor was tried
first and made it worse (36 ns), because the slow part is the delivery of the charge and not the
amplifier's feedback factor.

**Calibration fails at the slow corner.** The opposite 20 fC that the rising plate injects turns
Mf off, so only If restores the output, and at slow the full-scale If is about 90 nA (I_lsb
2.8 nA). After 2 cycles of recovery the output was still 33 mV low and rising about 1.3 mV per
100 ns when the next trial sampled its baseline, so code 16 passed its first trial and failed the
confirming one. Attempts so far: 3 cycles of full-scale recovery (the search then ends at code 16
with fail high and tau_f 288 ns); a weak pull-up on the injection plate, so that the opposite
charge arrives slower than If can absorb it (no change at slow, withdrawn); the plate held low in
reset and returned at reset release, so that the first trial has the same history as the others
(no change at any corner, withdrawn, because it cost two more cycles). The row stays open.

A look at the slow operating point shows the deeper cause. There the input sits at 0.504 V and
vref at 0.585 V, so Mf has only about 0.08 to 0.10 V across it, at the edge of saturation in weak
inversion at -20 C. The Mz copies, with 0.18 V across them, then carry more than N times the
current of Mf, and the slow leak of the shaper's integrator turns the excess into a DC shift of
its output (pz sits 14 mV off vcm). The baseline also moves with the code, by 11 mV from code 8
to 31. vref tracks the input device's Vgs, but its IR shift falls to 0.63 of its typical value at
slow, because a constant-gm current times the same resistor goes as 1/R. A larger shift does not
fit either: with the folding source's 0.28 V overdrive the fold node sits near 0.78 V at 1.08 V,
so the output cannot rise far above 0.68 V. The input stage needs a lower Vgs or less headroom in
the folding stack before the slow corner can close. The entries under Preamplifier on the
drain voltages of the copies, the folding headroom and the first trial at the slow corner give
the fixes, with which the slow corner calibrates (code 16, tau_f 105 ns).

The calibration at slow was closed in the controller. The confirming trial re-tested the
smallest passing code, which passes by less than one code by construction, and the first trial
followed 2.5 us at full scale while every later one followed the plate's opposite charge, so a
difference of a few mV in history flipped it. Fix: every trial now follows the same history (a
charge without a decision precedes the first trial), and the sixth
trial tests one code above the result and moves the result up when it fails instead of raising
fail. The slow corner calibrates to code 15 with tau_f 100 ns. The operating point described
above still holds at slow.

**The enc bench read nonsense on a moving operating point.** While the channel oscillated, .noise
ran about a point that was no steady state, and the device terms added up to about 1000 times the
total. The bench now refuses an operating point whose vref, vcm or baseline is out of place, and
refuses terms that do not add up to the total within 5 %.

**Device noise entries of the kit's OSDI resistor are wrong in ngspice.** For one rppd into 2 pF,
.noise gives the correct total (45.3 uV, kT/C) and correct generator terms, but prints the
resistor's own entry as 316 uV. Fix: the enc bench sums each device's generators and does not use
the device entry.

**Three of ten mismatch samples at tt end with fail high.** In those samples the first trial at
code 16 sees the output 6.6 mV above its baseline at the decision and passes, and the confirming
trial at the same code sees 8.6 mV and fails. The comparator's threshold in the channel is 8 to 10
mV rather than the 15 mV of the tap, and near the calibrated code the output changes by only about
1 mV a code, so a shift of 2 mV between trials moves the decision by two or three codes. The shift
is not the opposite charge's history (the same history for every trial changed nothing); the slow
settling of the If sinks at low currents after each code change is the likely cause. The
comparator's kickback balance (under Comparator and injection) was the larger part: with it
retuned, all ten tt samples calibrate.

**The noise and loop benches ran at full-scale If whatever the code.** Their static controls went
through kit buffers, and with those in the deck ngspice's DC iterations failed and fell back to a
solution with every buffer output near half the supply, which the DAC's steering switches read
as full scale. The first ENC figures (392 e- at tt, 454 e- at fast) were therefore taken at about
190 nA. Fix: the static controls are driven through 1 kOhm source resistances, the operating
point then converges directly, and the benches refuse an operating point whose code lines are
not at the requested levels.

**Four of thirty mismatch samples do not calibrate after the equal-drain changes.** Every slow
sample now calibrates (codes 11 to 24). At the fast corner, samples 1, 5 and 8 end at codes 9 to
12 with tau_f of 38, 36 and 50 ns, under the 50 ns window: their comparator decides at 4 to 5 mV
above the baseline instead of about 14 mV, and near the result the output at the decision changes
by only about 1 mV a code. Sample 1 at fast and sample 5 at typical also end with fail high,
because the search's last trial and the confirming trial at the same code see the same output
to 0.1 mV (4.5 and 9.9 mV) and the comparator decides them differently. The cause lies in the
comparator's threshold spread against the slow change of the decision voltage with the code. With
the comparator's offset storage (under Comparator and injection) and the margin trial, every one
of the 30 samples calibrates on the extracted core: codes 7 to 12 at tt, 12 to 23 at slow and 5
to 7 at fast.

**Trial baselines 7.7 mV low at the slow corner.** The largest deviation at a comparator reset
release is not in the first trial but in the second, at code 8 (7.7 mV at slow), while the first
trial is 1.4 mV off. At tt and fast the worst trials are also at low codes (1.5 mV at code 8 and
2.5 mV at code 4). Each trial recovers at full scale and then steps to its own code, so the gate
line must rise by about 35 mV from code 31 to code 8. The replica servo's crossover follows If,
0.11 MHz at code 0 and 3.1 MHz at code 31 at slow, and the gate line still lagged by 16 mV 100 ns
after the step. The output, which follows the gate line at the tau_f of that code, dipped to 596 mV
and was still 7 mV low at the release 450 ns later. The crossover at code 31 at fast (9.6 MHz, 61
degrees) leaves no room for a faster loop at a fixed dominant capacitor. A 40 uA gate line follower
with half the servo capacitor gave 4.5 mV at slow but 46 degrees at code 31 at fast, and a third of
the capacitor gave 34 degrees. Neither was kept, and this stays open. A servo pole that is switched
with the code, or a longer settle wait at the trial code, would act on the cause.

**Trial baselines, attempt: the replica loop's capacitor switched with the code.** The replica
loop's crossover follows the gm of Mr, 0.43 MHz at code 0 and 9.6 MHz at code 31 at fast
(followers bench). The 26 um square capacitor on rdrain was split into a fixed 12.7 um square and
five parts that join rdrain above codes 4, 8, 12, 16 and 24 through 2/0.13 um NMOS switches
decoded from code4 to code2, a part switched out being held at vgs. They add up to the former
capacitor at code 31. The replica loop kept 62.2 degrees at fast and 75.6 at slow. trial_baseline
read 0.86, 1.45 and 1.32 mV at tt, slow and fast, and 3.47, 1.90, 1.82 and 0.69 mV at the four
crossings; tau_f, cal_step_ratio and the start-up did not change. But at the calibrated code the
wider loop passes more of the replica's noise onto the gate line, and the ENC at fast rose from
347.4 to 361.8 e-. Not kept.

**Trial baselines, attempt: the loop capacitor whole again once the comparator sleeps.** Every
part was switched in while cmp_rst and cmp_clk are both high, which happens only after
calibration, so the noise stays as built (347.2 e- at fast). trial_baseline read 0.71, 0.95 and
1.37 mV. But the parts held at vgs rejoin rdrain off its level at done, and the gate line's step
moved the output by 12 mV at fast and took 0.5 us to settle, while the first test charge comes
0.55 us after done. tau_f read 80.2, 116.4 and 60.5 ns and cal_step_ratio 0.869 at slow. Not kept.

**Trial baselines, attempt: the switched-out parts left floating.** A floating part keeps rdrain's
level at code 31, which every trial's recovery restores. trial_baseline read 1.69 mV at slow and
0.93 mV at fast, but the step at done reversed its sign (-12 mV at fast), tau_f read 94.6 and
82.2 ns at slow and fast, and cal_step_ratio 0.894 and 0.891. Not kept. A switched-out part held
by a buffer of rdrain would remove the step at done and keep the baselines of the second attempt;
it has not been built. The row stays open at 1.46, 1.50 and 2.51 mV.

## Start-up

**The channel did not come up from a 10 us supply ramp.** The start-up bypass was ended by an
rppd and cap_cmim timer charged from the supply, which ran out 3 us into a 10 us ramp with vdd at
0.36 V. The input cascode's filter and the sink gate then charged through their resistors for tens
of microseconds, the input branch carried no current, the output sat at the supply, and the
calibration ended with fail at code 1. With rst_n released during the ramp the controller, whose
bridges judge levels against half the nominal supply, ended with done, fail low and code 5 on a
dead channel. A longer timer would only move the failure to a slower ramp. Fix: the power-on block
`por` on transistors, which opens the bypass and releases the controller on conditions of the
supply, the bias and the filters, and the settled window latched into fail.

**A level detector on vref called the supply up too early.** The first level detector compared a
tap of vdd with vref, which is not valid below about 0.7 V and read the supply as up at 0.6 V on
a fast ramp. Fix: the tap (0.4 of vdd) is compared with a copy of the bias core's current on its
nmos diode, so a core at rest reads as no supply.

**The late bias core tripped the level detector on a fast ramp.** On a 1 us ramp the bias core
starts late, nb lags, and the unfiltered tap crossed it while the core was still coming up. Fix:
the tap is filtered (about 0.3 us).

**The slope detector held the controller too long.** The detector's diode needed more than the
bias start-up time to clear after the end of the ramp, and the ready time then exceeded the row
ramp_bias_startup. Fix: the ramp's capacitor against about 50 nA, and a diode that clears within
about 0.7 us of the ramp's end.

**A sharp bypass opening held the output off its level.** When the bypass switches were driven
by plain inverters, their opening put enough charge on the input and the filters to hold the
output off its level for a further 0.3 us at the slow corner. Fix: the opening edges are starved
to about 0.2 uA, so the switches let go over about 100 ns.

**ready glitched when the calibration began at code 0.** With the settled window inside the ready
condition, the output's step at the first trial code cleared ready, and the controller was reset
in the middle of the search. Fix: the window is no longer part of ready. It goes to the
controller as `settled`, which is sampled only on the edge that raises inj in a decided trial and
latched into fail.

**The start-up bench's two fronts disturbed each other.** Both fronts of bench/startup.spice
shared one net for their reset and control levels, and the bypass edges of one coupled into the
other. Fix: each front has its own reset and control nets.

**A fine filter check fought the bypass that it watched.** The first power-on block kept the
bypass closed until every filter was within about 20 mV of its source, and closed it again when a
source ran away. The input cascode's filter ends a ramp a few tens of mV off its source, so the
check could hold the bypass, and the bypass drive then depended on the nodes that it switches.
Fix: the bypass follows up alone, the filter check enters only the ready latch, and its window is
widened to about 70 mV, a gross check that a filter left near ground still fails.

**The operating point of the static benches did not converge at the slow corner.** With the
power-on block in the front end, ngspice's gmin and source stepping failed at the slow corner, and
so did its default transient operating point, which starts every source at its full value. Taking
out either the ready latch or the filter comparators alone still left the dc iterations failing,
and .nodeset on every node of the block did not help. Fix: every static bench (enc, loop,
shaper_loop, followers, baseline_shift and the model's operating point) takes its operating point
from a 20 us transient on a 5 us supply ramp (ngspice's optran), the way the channel comes up in
use. At tt, where the dc iterations converge, the two operating points differ by 15 uV on the
output and by less than 0.6 mV on the slow filter nodes. The followers bench's broken-loop
deck at code 31 failed that transient at tt in the CI run, where its dc iterations converge, so
the followers bench tried the dc iterations first and fell back to the ramp. That met both
follower rows at tt (69.3 and 72.8 deg), but at slow the loop gain at code 0 stayed near 1e-8:
the first operating point fell back to the ramp, and the ac analysis's own operating point then
converged by plain iteration to a state with the replica loop dead. The ramp alone with a 10 ns
step stopped with "timestep too small" at tt on the code 31 deck, while a 5 ns step on a 10 us
ramp over 40 us converged there and gave the same margin as the dc iterations (69.3 deg). Fix:
the followers bench takes its operating point from that slower ramp with the finer step at
every corner.

**The loop bench's operating point failed at slow with 5 pF.** After the supply-held check was
added to the power-on block, the CI run's loop deck at code 4 with a 5 pF detector at slow stopped
with "timestep too small" in the ramp transient, and the phase_margin row had no value there. Fix:
the loop bench reruns a deck whose ngspice run fails once with the slower ramp and finer step of
the followers bench; decks that pass keep the faster ramp, so their figures do not move.

**The planted replica fault timed out.** In the same CI run the fault small_replica_capacitor, the
replica loop's capacitor at its earlier size, was not caught: its replica bench, whose operating
point now comes from the slower ramp, had not finished after 30 minutes at tt and at one more
corner, because the unstable loop oscillates through the 40 us transient, and a bench that gives
no value does not count as a fail. In the last clean-clone CI run it read -79 and -42 deg at tt
and slow, but gave no value at fast, where the bench printed that the loop gain never crosses
unity in the swept range; with one corner without a value the row is not counted as failed, so
the fault is still not caught. Not fixed yet: the fault stands in the pending list.

**Icarus crashed on the controller's testbench.** vvp stopped on a local bit initialised in its
declaration inside an automatic function. Fix: the function assigns the bit in its body.

**The reset testbench saw settled unknown.** The test that every flag comes out of reset known
left settled floating, so the unsettled flag stayed unknown up to done. Fix: the testbench holds
settled high.

**On a 100 us ramp the controller was released at 0.91 V and calibrated a wrong code.** In the
ramp record at tt with rst_n driven from the supply, the supply rose at 12 mV/us, below the slope
detector's 50 mV/us, so ready followed the level detector alone. It released the controller at
76.2 us with the supply at 0.914 V, and the calibration, run while the supply rose on towards
1.2 V, ended with done, fail low and code 13, where the second calibration on the settled channel
gave 9. At fast the controller was released at 0.86 V and kept code 13 against 6, also with
fail low. The level detector compares 0.4 of vdd with the bias core's nmos diode voltage, so its
threshold (about 0.86 to 1.0 V over the corners) lies below the 1.08 V minimum supply, and the
window on the preamplifier output passes because vref moves with the supply. The 10 us rows and
the 100 us record with rst_n released after the ramp are not affected.

A second level check, 0.58 of vdd against vref, was tried next. It released the controller at
0.95 V at tt and again at 0.86 V at fast, where its 0.58 of vdd met vref at a supply of 1.0 V on
paper: below about 1 V, vref follows the supply, because its follower runs out of room. A
quarter-scale copy of the bias block's input replica, the reference ahead of that follower, spread
from 0.46 to 0.58 V over the corners. The channel bench with only the supply changed then showed
that no level can serve: the calibrated code moves by about one for 50 mV of supply (13, 12 and
11 at 0.95, 1.0 and 1.05 V against 9 at 1.2 V at tt, and 11, 9 and 8 against 6 at 1.32 V at
fast), so a calibration is valid only for the supply that it ran at, and on a slow ramp the final
supply is not known when ready comes. Fix: the power-on block holds a tap of vdd from the
controller's release, and settled goes low when the supply has risen by more than about 40 to
55 mV since, so a calibration run on a rising supply ends with fail. The first version held 0.7
of vdd through a pmos switch into an nmos-input comparator, and at fast the comparator's low
output, which cannot fall below its tail node, sat at the inverter's threshold. Held at half of
vdd, the pmos switch was barely on at slow, and both calibrations there ended with fail on a
steady supply. The tap now sits at 0.3 of vdd, passed by an nmos switch and read by a
pmos-input comparator. The 10 us early_reset row reads 0 codes at every corner with it. In the
100 us record it raised fail at slow (released at 1.007 V), but at tt and fast, released at 0.914
and 0.859 V, the first calibrations ended with fail low at codes 13 and 15 although the supply
rose by about 75 and 80 mV during them. A rerun of the tt deck with the block's nodes saved
showed the cause: the comparator's output rose gradually with the difference (0.09, 0.22, 0.38
and 0.51 V at 7, 13, 19 and 24 mV on the tap, at a supply near 1 V), so the inverter switched
only at about 21 mV, at 82.4 us, after the last trial had sampled settled at 82.25 us. The
decision is about 70 mV of supply there, not the 40 to 55 mV of the design. Not fixed yet: the
comparator needs more gain, or a smaller width ratio, and the record stands in the pending list.

## Shaper range

The attempts below were run with a short deck that holds the front end at the corner's calibrated
code (9, 17 and 6) and applies 2, 10, 20 and 50 fC, schematic blocks with the extracted core. Each
gives the gain error at 20 fC against 2 fC and the tail from 500 ns to 1.5 us after 50 fC over the
10 fC peak, at tt, slow and fast. The design as committed reads 27.2 % and 0.44 % at tt and 40.6 %
and 0.19 % at slow in that deck: the first stage's output, an integrator on the pole-zero current,
runs out of swing above about 7 fC.

**Twice the first stage's capacitor.** C1 doubled (17.5 um squares) with R1 halved, the same time
constant with half the swing, and a shorter output stage (R4 twice, C4 half). Linearity 0.26,
2.21 and 1.00 %, tail 0.60, 1.30 and 0.23 %, and the peaking at slow rose to 31.4 ns, above the
30 ns limit. A wider first-stage pair (attempt with 40/1 um inputs) gave 0.69, 2.48 and 0.81 % and
a tail of 1.37 % at slow. The ENC at tt rose from 296 to 305 e-. Not kept: slow misses both rows
and the peaking limit.

**Shaper amplifiers biased from a replica of their own operating point.** The first and second
amplifiers take their tails from a reference that tracks vcm instead of the constant-gm current,
and the lift current source of the first stage became an rppd. Linearity 0.26, 1.98 and 1.88 %,
tail 0.61, 1.20 and 0.26 %, peaking 24.9, 29.0 and 21.8 ns. Not kept: the tail at slow is above
1 %, and linearity at slow and fast lies within 0.12 % of its limit.

**A faster second stage.** The same with a wider second-stage load (32 um) and a larger tail. The
tail fell to 0.07, 0.08 and 0.11 %, but linearity at fast rose to 2.94 % and the peaking at fast
fell to 18.3 ns, below the 20 ns limit. Not kept.

**The second attempt rebuilt.** Its files were lost, so it was rebuilt from the notes above
without the replica reference: C1 doubled, R1 halved, the lift an rppd, and amp2 on a 24 um load
with an 80 uA tail. Linearity 5.4, 1.1 and 20.1 %, tail 0.59, 1.27 and 0.26 %, peaking 25.4, 31.4
and 23.4 ns. The inner nodes showed out1 and out2 linear within 1 % and the error in amp3. Its
2/2 um NMOS mirror needs about 0.6 V of drain at fast, so with o3 near vcm the output device sat
in triode at rest and the gain rose as the pulse lifted o3. The same mirror is why the committed
design's gain at fast is 7.5 mV/fC against 11.5 at tt, and why its third amplifier crosses over
lower at fast. The tail at slow is the first stage's leak: after 50 fC out1 decays with R1 C1
near 140 ns and the pole-zero residue is still 1.2 % at 500 ns. Fix: a 12/2 um mirror, and R1 C1
and Rpz C3 cut to 0.6 of their values, which brought the tail to 0.03, 0.16 and 0.02 %.

**Amp3 then outran the RC at fast.** With the mirror in saturation the peaking read 20.9, 25.9
and 16.8 ns, a spread of 1.54 against the 1.5 of the window. Cause: the constant-gm current that
biases the amplifiers is 6.7, 10 and 15 uA at slow, tt and fast, and amp3's pair is in weak
inversion, so its gm spreads wider than any RC constant. Fix: a reference of vcm over an rppd,
forced by a small amplifier onto a PMOS whose gate feeds all three tails; it gives 9.6, 10 and
11 uA. Peaking 20.8, 23.9 and 17.8 ns, a spread of 1.34, linearity 1.85, 0.11 and 3.32 %.

**The ENC rose 10.8 % at tt.** The enc bench read 328 e- on that design, above the 10 % allowed.
The shaper's own share grew from 110 to 158 e-: half the first-stage gain referred amp3, R2, R4
and the vcm filter's rppd twice as strongly to the input, and a gain of 8 in C3/C4 raised the
vcm filter's noise gain. Fix: C3/C4 lowered to about 4.7, which also keeps o3 below the top of
amp3's range at fast, and the 2.6 kOhm resistor in amp2's feedback lead shortened to a 32 Ohm
lead. The vcm filter's capacitor was also raised from 1.2 to 3 pF, which cut its resistor's share
from 48 to 32 e-, but the startup bench then read 2.48 and 3.15 us at tt and slow for bias_startup
(at most 2 us), because vcm charged the larger filter; it went back to 1.2 pF.

**Gain rising with the charge at slow.** Linearity read 0.29, 2.35 and 1.19 % with that design:
2 % more gain at 20 fC than at 2 fC at slow, while fast lost gain. The lift sets out1's level and
the two corners want opposite levels: an rppd lift of 650 um gave 0.60 % at slow and 2.49 % at
fast, 512 um gave 1.80 and 1.51 %. A lift that carries vgs/R at slow was too strong there (8 %).
Amp2's follower gain was about 0.85 at slow, because R2 loads its output, and it rose with the
pulse. Fix: the lift split between a 1600 um rppd and a 0.4/2.2 um sink on the constant-gm current,
which is strong at fast and weak at slow, and the differentiator scaled 1.5 times in impedance
(C3 about 1 pF). 35 or 55 fF from the preamplifier output to pz gave 0.6 % less at slow and
0.4 % more at fast, so it was not used.

**The calibration path at slow moved with the vcm filter.** With the 3 pF vcm filter the slow
corner calibrated to code 16 instead of 17 (channel bench). Its first trial, at code 16, passed,
so the search visited code 8, and that trial began 7.6 mV off the settled baseline, against 2 mV
for the row trial_baseline. That is the mechanism of the pending trial_baseline entry at fast:
the low-code trials start before the replica servo has moved the gate line. Moving amp1's tail
to ibias or giving amp1 an 80/2 um load kept code 16. With the filter back at 1.2 pF (and amp1 on
ibias) the slow corner calibrates to 17 and reads 1.41 mV.

**Start-up 80 ns later at slow.** The startup bench reads 2.03 us for bias_startup at slow, against
1.95 us with the committed shaper and a limit of 2 us (1.57 us at tt and 1.38 us at fast are
unchanged). The last line to settle is the preamplifier output at code 31. Putting back the old
100 nA lift, amp1's tail on ibias, amp1's 15 um load, or the tail reference taking vgsfilt instead
of vcm each left it at 2.03 us, so the cause lies in the first stage's new C1, R1 or output level,
not yet isolated.

**No operating point for amp1's loop at fast.** With amp1 moved back to ibias, the shaper_loop
bench's deck that breaks amp1's lead fails its operating point at fast (timestep too small at
rst_n), so shaper_stability is not measured there. The margins read 102.4 and 100.9 deg at tt and
slow, and the variant with amp1 on the tail reference read 103.7 deg at fast.

**The fourth attempt meets both rows but loses two others.** The range bench reads linearity
0.03, 0.53 and 0.54 % and overload 0.05, 0.22 and 0.02 % at tt, slow and fast, and the enc bench
reads 322.5, 300.0 and 347.6 e- (296.9, 275.4 and 360.0 with the committed shaper). Its sizes:
C1 a 17.5 um square with R1 of 256 um, Rpz scaled to match, amp2 and amp3 on the vcm
reference, amp3's mirror 12/2 um, the differentiator 1.5 times in impedance with C3/C4 about
4.7 and a resistor from sum3 to ground, the lift split between a 1600 um rppd and a 0.4/2.2 um
sink on ibias, amp1's load 40 um, amp2's load 24 um with 7 tail units, and R6 16 um. Not kept:
bias_startup at slow reads 2.03 us against 2 us, and shaper_stability has no value at fast, both
rows of the specification that the committed design meets. The rows linearity_20fc and
overload_recovery stay in the pending list with the committed design's figures.

## Preamplifier core layout

**Two NW.b errors between the stacked PMOS rows.** Each PMOS row's NWell ended 0.05 um short of
the well of the row above, which the kit's deck reads as a same-net notch under 0.62 um. Fix:
every PMOS well now runs to the top of its row and down across the gap below it, so stacked wells
overlap and merge.

**Gate bars fed from one end.** In the first floorplan the drains of each multi-finger row rose
over the gate bar on Metal1 to a bus above it, so the bar could only be contacted at its end. The
input device was three rows of 30 fingers, each with a 15 um poly bar. By estimate (the
extraction is C only and shows no resistance) the bars put some tens of ohms in series with the
gates, close to the input device's own noise resistance of about 50 ohm at 18 mS. Fix: the drains
are collected on a Metal2 bus across the middle of the fingers, the gate bar carries a Metal1 strap
with a contact above every finger, and the input device is one row of 90 fingers.

**Cnt.g, Cnt.h, M1.c and M1.c1 on the strapped bars.** The contact above the first 0.13 um finger
is wider than the finger, and the bar and its strap began at the finger's edge. Fix: both begin
0.07 um before the first contact.

**The rule bench was refused.** signoff gives a command bench in an analog configuration a cell,
and takes its figures only when the command reads the extracted netlist. Fix: the rule script
takes that netlist and refuses one that does not define the top cell it measures.

## Noise model

**The first model read 9 to 12 % low.** It referred every bias line to the input through a hand
formula: the gate line through the capacitance that the pole-zero copies leave over, the folding
and output-sink gates through their gm over the input's. On the transistors the gate line reached
the input about 1.4 times as strongly in the shaper's band, the output sink about 1.6 times, and
the master bias current reached the shaper through its bias pin, which the model did not count.
The weighting function, the shaper's response behind a single closed-loop pole, also peaked 2 ns
early, so F_v / t_p read 13 % high. The model missed the 10 % row at fast (11.9 %). Fix: a bench of
the drawn core alone, its bias ports on sources and pz held at the shaper's level, gives the
current into pz for a charge at the input and for a volt on each port. The weighting function is
the core's current gain through the shaper, its peak the two charge responses convolved, and each
bias line and each device on a gate port of its own is referred through that port. The model then
read 3.2, 2.5 and 4.9 % low at tt, slow and fast, and reads 3.4, 2.6 and 5.9 % low since the
shaper's tail filter was shortened, which raised the ENC at fast.

**The induced gate noise was counted twice.** The kit's transistor model carries the induced gate
noise as its own generator, which reaches the drain in the device bench with the gate on a source.
The first model took the whole white drain density as channel noise and added the gate-induced term
of the reference on top. Fix: the device bench writes the channel and induced-gate generators apart,
and the model uses each for its own term.

**The core bench's transient took two minutes.** With a 20 ps step over 700 ns on the extracted core
the impulse response alone took 114 s at tt. Fix: the test charge comes 20 ns into the run and the
step is 100 ps; the response is resampled to 50 ps for the convolution.

**The model curves had no power-on block.** The configuration of `make model-curves` listed the
blocks from before the power-on block was added, so ngspice found no por subcircuit and the run
failed at every corner. Fix: the list names por. The run then had not finished after 30 minutes
at any corner, since it makes six model runs a corner; the bench now sets minutes = 40.
