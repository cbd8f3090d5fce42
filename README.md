# SG13G2 charge-sensitive readout channel

A self-calibrating charge-sensitive readout channel for a silicon-tracker front end on IHP
SG13G2. Detector charge goes in, and a CR-RC2 pulse peaking near 25 ns comes out. A folded-cascode
preamplifier with an NMOS input device sized for least ENC at 2 pF integrates the charge, a PMOS
feedback transistor returns it to baseline, and eight copies of that transistor feed a pole-zero
current into the shaper. The feedback transistor, its replica and the copies all work with their
drains at the input's own DC level. At start-up a SystemVerilog controller injects 20 fC, lets a
comparator with offset storage judge the preamplifier output one 10 MHz period later, and searches
the 5-bit feedback-current DAC for the smallest current that passes, since that current carries
the least parallel noise. A power-on block on transistors holds the controller until the supply
and the bias are up, so the channel calibrates after the 1 us and 10 us supply ramps run in CI
with rst_n tied to the supply, and a channel whose preamplifier has not settled reports fail. The preamplifier's core is drawn.

```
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
```

The datasheet is `doc/datasheet.rst`, and the design is described in the reference manual,
`doc/channel.rst`, with the controller's layout flow in `doc/flow.rst`. The review of the plan is
in `doc/design_review.rst`, and each design failure met so far, with its cause and fix, in
`doc/failures.md`.

## Results

The figures below come from one run of `signoff run signoff/channel.toml`, the run that CI makes,
on the design as committed. The preamplifier core (`preamp_core`) is simulated as extracted from
its layout, with capacitance only, and every other block from its schematic with estimated wire
loads. signoff's own table calls these mixed netlists "schematic"; its notes list the blocks
simulated from SPICE, and the core is not among them. ENC is a .noise estimate at the calibrated
code. Rows not met, and the parts not built yet, are listed in `signoff/pending` with their
figures and reasons.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| peaking_time | 20 to 30 ns | 23.0 | 28.9 | 20.9 | channel |
| enc (.noise estimate) | at most 500 e- | 297 | 275 | 360 | enc |
| enc_stretch (.noise estimate, gates nothing) | at most 350 e- | 297 | 275 | 360 (missed) | enc |
| baseline_return | at most 1 % | 0.13 | 0.13 | 0.40 | channel |
| baseline_return_mismatch, 10 samples a corner | at most 1 % | 0.12 to 0.20 | 0.05 to 0.15 | 0.36 to 0.46 | channel |
| calibration_cycles | at most 64 | 63 | 63 | 63 | channel |
| phase_margin, 0 to 5 pF | at least 55 deg | 92.5 | 93.8 | 90.7 | loop |
| power | at most 2 mW at tt | 1.87 | | | channel |
| function, function_typical | 5 to 40 mV/fC | 11.5 | 10.7 | 7.5 | channel |
| shaper_stability | at least 55 deg | 106.9 | 111.0 | 103.4 | shaper_loop |
| bias_startup | at most 2 us | 1.57 | 1.95 | 1.38 | startup |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic |
| model_agreement | at most 10 % | 3.4 | 2.6 | 5.9 | model |
| flow_setup_slack, flow_hold_slack (slow and fast, 5 % derate) | at least 0 ns | 8.44, 0.10 | | | flow |
| flow_routing | 0 | 0 | | | flow |

The project's own rows, from the same run:

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| calibration_code | 4 to 27 | 9 | 17 | 6 | channel |
| feedback_time_constant | 50 to 250 ns | 85.5 | 91.1 | 74.8 | channel |
| calibration_step_ratio | at least 0.95 | 0.894 | 0.899 | 0.905 | channel (not met) |
| trial_baseline | at most 2 mV | 1.46 | 1.49 | 2.55 | channel (not met) |
| vcm_excursion | at most 1 mV | 0.12 | 0.11 | 0.40 | channel |
| baseline_shift | at most 2 mV | 0.49 | 0.21 | 0.29 | baseline_shift |
| replica_loop_stability | at least 55 deg | 69.3 | 77.8 | 61.6 | replica |
| follower_stability | at least 55 deg | 72.8 | 72.6 | 72.8 | followers |
| comparator_offset, sigma | at most 0.7 mV | 0.43 (30 samples) | 0.49 (10) | 0.61 (10) | comparator |
| comparator_threshold | 13 to 17 mV | 15.4 | 16.1 | 15.2 | comparator |
| comparator_decision_time | at most 10 ns | 3.5 | 5.3 | 2.6 | comparator |
| comparator_sleep_current | at most 200 nA | 3.2 | 1.5 | 44.9 | comparator |
| vcal_coupling | at most 1 e-/mV | 0.0002 | 0.0001 | 0.0002 | enc |
| logic_random_decisions | 0 | 0 | | | logic |
| ramp_bias_startup, 10 us ramp | at most 2 us | 0.27 | 0.62 | 0.06 | startup_ramp |
| ready_after_ramp, 10 us ramp | 0 to 2 us | 0.27 | 0.62 | 0.06 | startup_ramp |
| ramp_calibration, 10 us ramp | at most 1 code | 0 | 0 | 0 | ramp_calibration |
| early_reset, 10 us ramp | at most 1 code | 0 | 0 | 0 | early_reset |
| linearity_20fc | at most 2 % | 27.3 | 40.9 | 18.4 | range (not met) |
| overload_recovery | at most 1 % | 0.43 | 0.19 | 1.15 | range (not met) |
| peaking_time_fast_cold (ff devices, bcs passives, 1.32 V, -20 C) | 20 to 30 ns | | | 18.8 | channel (not met) |

With 100 us supply ramps (`make ramp-record`, outside CI) and rst_n driven from the supply, the
power-on block's supply-held check raised fail at slow as intended, but at tt and fast the first
calibration kept a wrong code with fail low; the calibrated code moves by about one for 50 mV of
supply, so after a ramp longer than 10 us rst_n must be pulsed low once the supply is at its
level; on a 20 us ramp at tt and fast the first calibration already ended with fail. The shaper's linear range is still that of the committed design, about 7 fC at tt; a
redesign that met both range rows lost bias_startup at slow and shaper_stability at fast, and is
not kept. All 30 mismatch samples calibrate. `signoff run signoff/preamp_core.toml` signs the
drawn core off on its own: zero DRC errors in the kit's KLayout deck, an LVS match, zero violations of the
project's own check of LU.b and the wide-metal spacing rules (`layout/rules.py`), and the planted
layout fault caught. The channel's own run catches three of its four planted faults: the servo's
gain resistor drawn ten times short (baseline_shift), the controller's fail flag left out of its
reset (logic_reset) and the power-on block's slope capacitor drawn to ground (ready_after_ramp).
The fourth, the replica loop's capacitor left at its earlier size, is not caught: the faulted
replica bench gives no value instead of a fail (in the last CI run it found no loop-gain crossing
at fast), and it stands in `signoff/pending`.
The crossings of the specification's ranges are recorded in
`doc/crossings.rst`.

The noise model (`model/enc_model.py`, bench `model`) agrees with the transistors' ENC within
3.4, 2.6 and 5.9 % at tt, slow and fast; its terms are listed in the reference manual. The model
bench takes every parameter from block benches at the same corner and code.

![Calibration and shaped pulse at tt](doc/channel_tt.png)

The figure shows the calibration (preamplifier output and the trial codes) and the shaped 10 fC
pulse at 2 pF at tt, with the extracted core. It and the datasheet's other curves are drawn by
`doc/plots.py` (`make plots`, which needs the packages in `doc/requirements.txt`) from the runs of
`make curves` and `make model-curves`, which lie outside CI. The layout is in
`doc/preamp_core.png` (`make layout-plot`).

## Use

```
make          # the calibrated channel at the typical corner
make test     # what CI runs: unit tests, then signoff run on every configuration in signoff/
```

Other targets: `make bench BENCH=enc CORNER=fast` runs one bench at one corner, `make layout`
writes the core's GDS and `make extract` matches it against its schematic, `make crossings`,
`make doubled-wait` and `make ramp-record` make the records outside CI, `make curves` and `make model-curves` make the
runs behind the datasheet's curves (about an hour on three cores), `make flow` routes the
controller, `make tables` regenerates the gm/ID and delay tables, and `make sizing` prints the
input-device choice.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every transistor-level bench |
| Icarus Verilog 13 (iverilog, vvp) | the controller in its testbenches and in d_cosim |
| Yosys with read_slang | reading the controller |
| OpenROAD flow scripts in `$FLOW_HOME` (platform ihp-sg13g2), OpenROAD and KLayout | the controller's layout and its DRC |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models and standard cells |
| Python 3.11 with numpy, pytest and gdstk | measurements, the noise model, the layout and rule scripts, the sizing script and the unit tests |
| matplotlib (`doc/requirements.txt`) | the plots, outside CI |

`.ci/run` installs the Python packages into a virtual environment and checks that the other
tools are present.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (the preamplifier as a drawn core, a schematic bias leaf and the power-on block), the top cells in channel.spice, the controller's d_cosim wrapper |
| bench/ | ngspice decks and command benches, and the measurement code they share |
| rtl/ | the controller, its self-checking testbench and its reset test |
| model/ | the noise and calibration model, gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, the injection plate's delay table, their generators, and the input sizing script |
| flow/ | the controller's OpenROAD flow script, its configuration and constraints |
| layout/ | the gdstk script of the preamplifier core and the project's own rule script |
| signoff/ | the channel's configuration, the core's configuration, the locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, reference manual, flow page, design review, crossing runs, failure notes and plots |
