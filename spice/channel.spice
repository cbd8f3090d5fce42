* readout channel: the preamplifier from its three leaves, the five analog blocks, and the channel
* with its calibration controller

.subckt preamp in out pz ibias ifb vref vgs nb rst_n ctrl_rst_n settled vdd vss
xcore in out pz gate rdrain vref bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink vdd vss preamp_core
xbias in ibias ifb vgs gate rdrain bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink bpf vbc settle settleb
+ vdd vss preamp_bias
xpor rst_n ctrl_rst_n settled settle settleb nb ibias bpf bpfilt vbc vbcfilt sinkgate out vref vdd vss por
.ends preamp

.subckt channel_front in out sh_out vcal code4 code3 code2 code1 code0 inj cmp_rst cmp_clk cmp rst_n ctrl_rst_n
+ settled vdd vss
xbias code4 code3 code2 code1 code0 ipre ish ifb vref vcm vth nb vdd vss bias
xpre in out pz ipre ifb vref vgs nb rst_n ctrl_rst_n settled vdd vss preamp
xsh pz sh_out ish vcm vgs vdd vss shaper
xinj inj vcal in vdd vss inject
xcmp out vth vcm cmp_rst cmp_clk cmp vdd vss comparator

* routing between blocks
xwout out vss cparasitic c=30f
xwpz pz vss cparasitic c=20f
xwifb ifb vss cparasitic c=15f
xwvref vref vss cparasitic c=15f
xwvgs vgs vss cparasitic c=25f
xwvcm vcm vss cparasitic c=20f
xwvth vth vss cparasitic c=10f
xwsh sh_out vss cparasitic c=20f
.ends channel_front

.subckt channel in sh_out clk rst_n vcal done fail code4 code3 code2 code1 code0 vdd vss
xfront in out sh_out vcal code4 code3 code2 code1 code0 inj cmp_rst cmp_clk cmp rst_n ctrl_rst_n settled vdd vss
+ channel_front
xctrl clk ctrl_rst_n cmp settled code4 code3 code2 code1 code0 inj cmp_rst cmp_clk done fail vdd vss cal_ctrl
.ends channel
