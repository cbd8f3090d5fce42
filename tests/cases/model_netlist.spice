* written for tests/test_model_bench.py: a core as extraction leaves it, a comparator and a parent
.subckt preamp_core in out pz gate rdrain vref bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink vdd vss
X0 d1 in vss vss sg13_lv_nmos w=5u l=0.13u
X1 vss in d1 vss sg13_lv_nmos w=5u l=0.13u
X2 fold bpfilt vdd vdd sg13_lv_pmos w=7.5u l=0.5u m=2
X3 nsink sinkgate vss vss sg13_lv_nmos w=20u l=1u ng=4
X4 in gate out out sg13_lv_pmos w=8u l=2u
X5 pz gate out out sg13_lv_pmos w=8u l=2u
X6 out gate pz out sg13_lv_pmos w=8u l=2u
X7 in ifsink vss vss sg13_lv_nmos w=0.2u l=20u
X8 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
X9 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
X10 out in cap_cmim l=9.95u w=9.95u
X11 out pz cap_cmim l=9.95u w=9.95u
X12 pz out cap_cmim l=9.95u w=9.95u
X13 out out cap_cmim l=9.95u w=9.95u
X14 fold vbcfilt d1 vss sg13_lv_nmos w=200u l=0.13u ng=40
X15 out vbpcfilt fold vdd sg13_lv_pmos w=80u l=0.3u ng=16
X16 out vbncfilt nsink vss sg13_lv_nmos w=20u l=0.3u ng=4
Cw0 gate in 6.5f
Cw1 in gate 0.5f
Cw2 gate pz 4e-15
Cw3 in out 3f
Cw4 in vss 10f
.ends preamp_core

.subckt comparator in vth vcm rst clk q vdd vss
xcin in gin cap_cmim w=11.4u l=11.4u
xcref plate gref cap_cmim w=11.4u l=11.4u
.ends comparator

.subckt channel_front in out sh_out vdd vss
xwout out vss cparasitic c=30f
xwpz pz vss cparasitic c=20f
xwmore vss out cparasitic c=5f
.ends channel_front
