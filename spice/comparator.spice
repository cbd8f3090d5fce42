.subckt comparator in vth vcm rst clk q vdd vss

* control decoding
* rst and clk high together only in the idle state after calibration, where the comparator sleeps
xwkn1 wake rst wx vss sg13_lv_nmos w=0.5u l=0.13u
xwkn2 wx clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xwkp1 wake rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xwkp2 wake clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xslp sleep wake vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsln sleep wake vss vss sg13_lv_nmos w=0.5u l=0.13u
xrbp rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrbn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xsmp1 sx rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsmp2 sample clk sx vdd sg13_lv_pmos w=1u l=0.13u
xsmn1 sample rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsmn2 sample clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference plate timing
* the plate moves from vcm to vth only after the input switches have opened, so the whole 15 mV
* step reaches the amplifier; slow inverters give about 1 ns of delay
xd1p rstd1 rst vdd vdd sg13_lv_pmos w=0.3u l=1u
xd1n rstd1 rst vss vss sg13_lv_nmos w=0.3u l=1u
xd2p rstlate rstd1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xd2n rstlate rstd1 vss vss sg13_lv_nmos w=0.3u l=1u
xd3p rstlateb rstlate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd3n rstlateb rstlate vss vss sg13_lv_nmos w=0.5u l=0.13u
xplcm plate rstlate vcm vss sg13_lv_nmos w=0.5u l=0.13u
xplth plate rstlateb vth vss sg13_lv_nmos w=0.5u l=0.13u

* input sampling
* in and the reference plate reach the amplifier through equal capacitors, so both sides see the
* same attenuation and the threshold on in is vth - vcm; asleep, both gates are grounded so that a
* pulse on in couples into no reference
xcin in gin cap_cmim w=11.4u l=11.4u
xcref plate gref cap_cmim w=11.4u l=11.4u
xsin gin sample vcm vss sg13_lv_nmos w=0.3u l=0.13u
xsref gref sample vcm vss sg13_lv_nmos w=0.3u l=0.13u
xgin gin sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
xgref gref sleep vss vss sg13_lv_nmos w=0.3u l=0.13u

* amplifier with output offset storage
* the gain of about 12 divides the latch offset, and the amplifier's own offset is stored on the
* coupling capacitors; the tail is twice the bias branch (5 ua) and the input pair runs in weak
* inversion, where 0.45 v across the 180 kohm loads gives the most gain that fits at 1.08 v
xamtail atail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xamin aoutn gin atail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xamref aoutp gref atail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xamrn aoutn vss vss rppd w=0.5u l=43u b=7
xamrp aoutp vss vss rppd w=0.5u l=43u b=7
xccn aoutn lin cap_cmim w=8.2u l=8.2u
xccp aoutp lref cap_cmim w=8.2u l=8.2u

* latch gate reset
* the latch gates rest on pbias, which keeps the latch pair near weak inversion where its offset
* is lowest, and asleep at vdd, which keeps the latch off; pbias sits near mid-supply, where a
* single switch barely conducts at the slow corner, so transmission gates are used
xlrnp lin rstb pbias vdd sg13_lv_pmos w=1u l=0.13u
xlrnn lin rst pbias vss sg13_lv_nmos w=1u l=0.13u
xlrpp lref rstb pbias vdd sg13_lv_pmos w=1u l=0.13u
xlrpn lref rst pbias vss sg13_lv_nmos w=1u l=0.13u

* amplifier bias, about 2.5 ua, off asleep
xbd pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u
xbr pbias bn vss rppd w=0.5u l=30u b=15
xben bn wake vss vss sg13_lv_nmos w=1u l=0.13u
xboff pbias wake vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* clock inverter, the tail and reset switches run on clkb
xclkp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* strongarm latch with a pmos input pair
* a rise of in pulls aoutn and lin down, so the lin side conducts more and outn rises; the pair
* is 4 um2 a device for its offset, which the amplifier's gain then divides
xtail tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xinp dp lref tail vdd sg13_lv_pmos w=8u l=0.5u ng=4
xinn dn lin tail vdd sg13_lv_pmos w=8u l=0.5u ng=4
xlpp outp outn dp vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlpn outn outp dn vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlnp outp outn vss vss sg13_lv_nmos w=2u l=0.2u
xlnn outn outp vss vss sg13_lv_nmos w=2u l=0.2u
xrdp dp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdn dn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xron outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* sr latch of nor gates, outn sets q
xs1p s1 outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p qb q s1 vdd sg13_lv_pmos w=1u l=0.13u
xs1n qb outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1p r1 outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2p q qb r1 vdd sg13_lv_pmos w=1u l=0.13u
xr1n q outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
