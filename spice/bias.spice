* bias references and feedback-current dac

.subckt bias_steer code dac ifb vdd vss
xinvp coden code vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xinvn coden code vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xon ifb coden dac vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff vss code dac vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends bias_steer

.subckt bias code4 code3 code2 code1 code0 ipre ish ifb vref vcm vth nb vdd vss

* constant-gm core, 4 ua a branch
xmn1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xmn2 pg nb rs vss sg13_lv_nmos w=8u l=2u ng=4
xrs rs vss vss rppd w=0.5u l=10.6u b=3
xmp1 nb pg vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmp2 pg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xwirepg pg vss cparasitic c=20f

* start-up, pulls pg down until nb rises
xsup st vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xsdown st nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xskick pg st vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* output mirrors, 10 ua each
xmpre ipre pg vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xmsh ish pg vdd vdd sg13_lv_pmos w=10u l=2u ng=5

* input replica, 2u/0.13u at 4 ua, scaled 1/225 from 450u/0.13u at 0.9 ma
xmrepsrc vrefraw pg vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xrshift vrefraw repd vss rppd w=0.5u l=18u b=3
xmrep repd repd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vref follower, nmos pair, 24 ua tail, sources the 1 ua divider, the 0.5 ua tap and if
* the pair's gm sets how far if, which leaves vref through mr, moves the baseline with the code
xvrtail vrtail nb vss vss sg13_lv_nmos w=12u l=2u ng=2
xvrinp vrmir vrefraw vrtail vss sg13_lv_nmos w=16u l=1u ng=2
xvrinn vref vref vrtail vss sg13_lv_nmos w=16u l=1u ng=2
xvrmir vrmir vrmir vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xvrout vref vrmir vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xvrcap vref vss cap_cmim w=18u l=18u

* vcm at 0.66 of vref from a 1 ua divider
xrdivtop vref vcmraw vss rppd w=0.5u l=84.6u b=3
xrdivbottom vcmraw vss vss rppd w=0.5u l=164u b=3

* vcm follower, pmos pair, 3 ua tail, sinks the 0.5 ua tap
xvctail vctail pg vdd vdd sg13_lv_pmos w=3u l=2u ng=1
xvcinp vcmir vcmraw vctail vdd sg13_lv_pmos w=8u l=1u ng=1
xvcinn vcm vcm vctail vdd sg13_lv_pmos w=8u l=1u ng=1
xvcmir vcmir vcmir vss vss sg13_lv_nmos w=1u l=1u ng=1
xvcout vcm vcmir vss vss sg13_lv_nmos w=1u l=1u ng=1
xvccap vcm vss cap_cmim w=18u l=18u

* threshold tap between the buffered vref and vcm, 1/12 of the gap
xrtop vref vth vss rppd w=0.5u l=153u b=3
xrbottom vth vcm vss rppd w=0.5u l=14.3u b=3
xvthcap vth vss cap_cmim w=20u l=20u

* dac reference, 0.6 ua into a diode of 100 units
xmdacref dacg nb vss vss sg13_lv_nmos w=0.26u l=2u ng=1
xmdacdiode dacg dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=100

* always-on unit and binary units, 6 na each
xunit ifb dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
xbit0 dac0 dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
xbit1 dac1 dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=2
xbit2 dac2 dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=4
xbit3 dac3 dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=8
xbit4 dac4 dacg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=16

* steering keeps every unit on, so a code change moves no gate
xsteer0 code0 dac0 ifb vdd vss bias_steer
xsteer1 code1 dac1 ifb vdd vss bias_steer
xsteer2 code2 dac2 ifb vdd vss bias_steer
xsteer3 code3 dac3 ifb vdd vss bias_steer
xsteer4 code4 dac4 ifb vdd vss bias_steer
.ends bias
