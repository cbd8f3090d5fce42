# SG13G2 charge-sensitive readout channel

A self-calibrating charge-sensitive readout channel for a silicon-tracker front end on IHP
SG13G2. Detector charge goes in, and a CR-RC2 pulse peaking near 25 ns comes out. A folded-cascode
preamplifier with an NMOS input device sized for least ENC at 2 pF integrates the charge, a PMOS
feedback transistor returns it to baseline, and copies of that transistor feed a pole-zero
current into the shaper. At start-up a SystemVerilog controller injects 20 fC, lets a StrongARM
comparator judge the preamplifier output one 10 MHz period later, and searches the 5-bit
feedback-current DAC for the smallest current that passes, since that current carries the least
parallel noise.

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

The design is described in the reference manual, `doc/channel.rst`. The review of the plan is in
`doc/design_review.rst`, and each design failure met so far, with its cause and fix, in
`doc/failures.md`.

## Results

Every figure below comes from the schematic (no block is drawn yet), at the typical corner
(tt, 1.2 V, 27 C), from the run `signoff run signoff/channel.toml`. ENC is a .noise estimate at
the calibrated code. Rows not met at every corner, and the parts not built yet, are listed in
`signoff/pending` with their figures and reasons.

| Row | Limit | Value at tt | Source | Bench |
|---|---|---|---|---|
| peaking_time | 20 to 30 ns | 28.5 ns | schematic | channel |
| enc | at most 500 e- | 364 e- (.noise estimate) | schematic | enc |
| enc_stretch | at most 350 e- | 364 e- (.noise estimate, not met) | schematic | enc |
| baseline_return | at most 1 % | 0.37 % | schematic | channel |
| baseline_return_mismatch | at most 1 % | all 10 tt samples, at most 0.46 % (open at slow and fast) | schematic | channel |
| calibration_cycles | at most 64 | 61 | schematic | channel |
| phase_margin | at least 55 deg, 0 to 5 pF | 85.2 deg (0 pF) | schematic | loop |
| power | at most 2 mW | 1.70 mW | schematic | channel |
| function_typical | 5 to 40 mV/fC | 11.4 mV/fC | schematic | channel |
| function | 5 to 40 mV/fC | 11.4 mV/fC | schematic | channel |
| shaper_stability | at least 55 deg | 84.8 deg | schematic | shaper_loop |
| bias_startup | at most 2 us | 1.14 us | schematic | startup |
| logic_bench | 0 failures | 0 | RTL in Icarus | logic |
| logic_reset | 0 unknowns | 0 | RTL in Icarus | logic |
| calibration_code | 4 to 27 | 10 | schematic | channel |
| feedback_time_constant | 50 to 250 ns | 77 ns | schematic | channel |
| model_agreement | at most 10 % | not built | | |
| flow_setup_slack, flow_hold_slack, flow_routing | | not built | | |

At the fast corner the channel calibrates (code 6, 25.4 ns, 7.63 mV/fC, 451 e-, tau_f 72 ns). At
the slow corner the calibration ends with fail high, so that corner's rows are open, and 10 of
the 30 mismatch samples do not calibrate (4 at fast, 6 at slow). The causes are in
`doc/failures.md`.

![Calibration and shaped pulse at tt](doc/channel_tt.png)

The figure shows the calibration (preamplifier output and the trial codes) and the shaped 10 fC
pulse at 2 pF, from the same run at tt, on the schematic. It is drawn by `doc/plots.py`
(`make plots`, which needs the packages in `doc/requirements.txt`).

## Use

```
make          # the calibrated channel at the typical corner
make test     # what CI runs: unit tests, then signoff run on signoff/channel.toml
```

Other targets: `make bench BENCH=enc CORNER=fast` runs one bench at one corner,
`make tables` regenerates the gm/ID table, `make sizing` prints the input-device choice.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every transistor-level bench |
| Icarus Verilog 13 (iverilog, vvp) | the controller in its testbenches and in d_cosim |
| Yosys with read_slang | reading the controller |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models and standard cells |
| Python 3.11 with numpy and pytest | measurements, the sizing script and the unit tests |

`.ci/run` installs the Python packages into a virtual environment and checks that the other
tools are present.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the top cells in channel.spice, the controller's d_cosim wrapper |
| bench/ | ngspice decks and command benches, and the measurement code they share |
| rtl/ | the controller, its self-checking testbench and its reset test |
| model/ | gm/ID table of the input device, its generator, and the input sizing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases/ |
| doc/ | reference manual, design review and failure notes |
