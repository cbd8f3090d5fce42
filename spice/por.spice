* power-on and ready: ends the start-up bypass, then releases the controller

.subckt por_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends por_inv

.subckt por_inv_low a y vdd vss
* threshold near 0.35 v, for a pmos comparator whose high level is its tail node
xp y a vdd vdd sg13_lv_pmos w=0.3u l=1u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends por_inv_low

.subckt por_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a mid vss sg13_lv_nmos w=1u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends por_nand2

.subckt por_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a m1 vss sg13_lv_nmos w=1.5u l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u
xnc m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends por_nand3

.subckt por_nor2 a b y vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b m1 vdd sg13_lv_pmos w=2u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends por_nor2

.subckt por_nor3 a b c y vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=3u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=3u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends por_nor3

* nmos-input comparator, high when the inp device carries more than the inn device
* the pair runs in weak inversion, so a width ratio r shifts the decision by about n ut ln r
.subckt por_cmpn inp inn y ibias vdd vss winp=2u winn=2u
xtail tail ibias vss vss sg13_lv_nmos w=1u l=1u
xinp mir inp tail vss sg13_lv_nmos w={winp} l=1u
xinn y inn tail vss sg13_lv_nmos w={winn} l=1u
xmir mir mir vdd vdd sg13_lv_pmos w=2u l=1u
xout y mir vdd vdd sg13_lv_pmos w=2u l=1u
.ends por_cmpn

* pmos-input comparator for levels near ground, high when the inn device carries more
.subckt por_cmpp inp inn y pbias vdd vss winp=2u winn=2u
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=1u
xinp mir inp tail vdd sg13_lv_pmos w={winp} l=1u
xinn y inn tail vdd sg13_lv_pmos w={winn} l=1u
xmir mir mir vss vss sg13_lv_nmos w=1u l=1u
xout y mir vss vss sg13_lv_nmos w=1u l=1u
.ends por_cmpp

.subckt por rst_n ctrl_rst_n settled settle settleb nb ibias bpf bpfilt vbc vbcfilt sinkgate out vref vdd vss

* supply level
* 0.4 of vdd against nb, the gate of the bias core's nmos diode, which holds its level down to
* about 0.7 v, so the supply is called up at about 0.86 v (fast) to 1.0 v (slow), below the
* 1.08 v minimum and above the level where the bias lines reach their final values. a copy of
* the core's current gives the reference side, so a core at rest reads as no supply. the tap
* is filtered (about 0.3 us) because the core starts late on a fast ramp, and nb still low
* would otherwise call the supply up at 0.6 v
xrtop vdd tap vss rppd w=0.5u l=462u b=2
xrbottom tap vss vss rppd w=0.5u l=462u b=1
xctap tap vss cap_cmim w=26u l=26u
xrefn mirref nb vss vss sg13_lv_nmos w=1u l=4u
xrefp mirref mirref vdd vdd sg13_lv_pmos w=1u l=1u
xlvlp low mirref vdd vdd sg13_lv_pmos w=1u l=1u
xlvln low tap vss vss sg13_lv_nmos w=1u l=4u

* bias present, the core's current against a long always-on sink
xalivep alive mirref vdd vdd sg13_lv_pmos w=1u l=1u
xaliven alive vdd vss vss sg13_lv_nmos w=0.15u l=50u

xilow low levelok vdd vss por_inv
xnup alive levelok down vdd vss por_nand2
xiup down up vdd vss por_inv

* filters within about 70 mv of their sources, on the side where each lags during a ramp
* a gross check: a filter left at ground by a bypass that ended too early fails it, while the
* few tens of mv that the end of a ramp leaves on the cascode filter, which move the baseline by
* a fraction of a mv, pass
xpbiasn pbias ibias vss vss sg13_lv_nmos w=1u l=1u
xpbiasp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u
xcsink sinkgate ibias sinkok pbias vdd vss por_cmpp winp=1u winn=8u
xcfold bpf bpfilt foldok ibias vdd vss por_cmpn winp=8u winn=1u
xccasc vbcfilt vbc cascok ibias vdd vss por_cmpn winp=8u winn=1u
xisink sinkok sinkb vdd vss por_inv_low
xifold foldok foldb vdd vss por_inv
xicasc cascok cascb vdd vss por_inv
xfilt sinkb foldb cascb filtok vdd vss por_nor3
xifilt filtok filtb vdd vss por_inv

* bypass, open while the bias is present and the supply is up
* the opening edges are starved to about 0.2 ua, so the switches let go over about 100 ns; a
* sharp opening put enough charge on the input and the filters to hold the output off its level
* for a further 0.3 us at the slow corner
xsetp settle up vdd vdd sg13_lv_pmos w=0.3u l=1u
xsetn settle up setstarve vss sg13_lv_nmos w=0.3u l=1u
xsetstarve setstarve ibias vss vss sg13_lv_nmos w=0.4u l=1u
xsetbp settleb settle setbstarve vdd sg13_lv_pmos w=0.3u l=1u
xsetbstarve setbstarve pbias vdd vdd sg13_lv_pmos w=0.8u l=1u
xsetbn settleb settle vss vss sg13_lv_nmos w=0.3u l=1u

* supply slope
* the ramp's current through cramp against about 50 na, so a supply rising faster than about
* 50 mv/us holds the controller; the diode clears within about 0.7 us of the ramp's end
xcramp vdd ramp cap_cmim w=25.8u l=25.8u
xramd ramp ramp vss vss sg13_lv_nmos w=1u l=1u
xramm calm ramp vss vss sg13_lv_nmos w=1u l=1u
xramp calm bpf vdd vdd sg13_lv_pmos w=0.15u l=4u
xical calm calmb vdd vss por_inv

* preamplifier output within about 40 mv of vref, for the controller to sample before each trial
* out sits on the diode side of both comparators, so their decisions barely kick it
xchigh out vref high ibias vdd vss por_cmpn winp=2u winn=8u
xclow out vref notlow ibias vdd vss por_cmpn winp=8u winn=2u
xihigh high highb vdd vss por_inv

* supply held since the controller's release
* the calibrated code moves by about one for 50 mv of supply, so a calibration run while a slow
* ramp goes on must end with fail. 0.3 of vdd is held on chold from the release of ctrl_rst_n,
* and a live copy above it clears settled. the width ratio of 1.5 puts the balance 11 to 16 mv
* apart, but the output rises gradually, so at tt near 1 v the inverter switched at about 21 mv
* (about 70 mv of supply). the low tap lets an nmos switch track it well at the slow corner, where
* a pmos switch at half the supply was barely on. the switch tracks while the controller is in
* reset, so each release of rst_n takes a fresh sample
xrholdtop vdd holdtap vss rppd w=0.5u l=700u b=0
xrholdbottom holdtap vss vss rppd w=0.5u l=300u b=0
xswhold holdtap rstb held vss sg13_lv_nmos w=0.3u l=0.13u
xchold held vss cap_cmim w=20u l=20u
xcmprise holdtap held risen pbias vdd vss por_cmpp winp=6u winn=4u
xirise risen steady vdd vss por_inv_low

xnwin highb notlow steady winb vdd vss por_nand3
xiwin winb settled vdd vss por_inv

* ready latch: set once the bypass is open, the supply no longer rises and the filters have
* reached their sources; cleared only when the supply or the bias goes
xset2 down calmb filtb set2 vdd vss por_nor3
xq2 down q2b q2 vdd vss por_nor2
xq2b set2 q2 q2b vdd vss por_nor2

* controller reset, held until ready
xnrst rst_n q2 rstb vdd vss por_nand2
xirst rstb ctrl_rst_n vdd vss por_inv

.ends por
