* preamplifier bias: mirrors, filters, replicas and the if mirror

.subckt preamp_bias in ibias ifb vgs gate rdrain bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink bpf vbc settle settleb vdd vss

* bias from ibias
xmb ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=4
xmbf bpf ibias vss vss sg13_lv_nmos w=20u l=1u ng=4 m=2
xmbp bpf bpf vdd vdd sg13_lv_pmos w=7.5u l=0.5u
xmbpc vbpc ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xmdpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=0.85u

* replica stack at the input's current density, four units wide: one unit charged the input
* cascode's filter so slowly that the amplifier woke about 0.4 us after the ramp at the slow corner
xmbc vbc bpf vdd vdd sg13_lv_pmos w=13.12u l=0.5u ng=4
xmdc vbc vbc vgs vss sg13_lv_nmos w=35.2u l=0.13u ng=8
xmdv vgs vgs vss vss sg13_lv_nmos w=20u l=0.13u ng=4

xmbnc vbnc bpf vdd vdd sg13_lv_pmos w=1.875u l=0.5u
xmdnc vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=2u

* gate filters on the 44x and 12x mirrors, about 4.3 megohm (the kit's rppd counts l once for
* each of the b + 1 strips) and 2.4 pf; without them the mirror noise, multiplied by the ratio,
* reads about 10 times the input device at the output. above the corner the density falls only
* as 1/f, so the corner is kept near 15 khz
xrfold bpf bpfilt vss rppd w=0.5u l=1200u b=6
xcfold vdd bpfilt cap_cmim w=40u l=40u
xrsink ibias sinkgate vss rppd w=0.5u l=1200u b=6
xcsink sinkgate vss cap_cmim w=40u l=40u

* start-up bypass of the two mirror filters and the two cascode filters on the folding branch
* the filters settle in microseconds at the slow corner, and the input level that follows them
* drags tens of na through mf onto the 2 pf detector, so the output would drift for microseconds.
* the switches short the resistors while settle is high, which the power-on block holds until the
* supply is up and no longer rising
* the folding gate sits near mid-supply, where both switches are near threshold at the slow
* corner. 1 um switches left bpfilt 6 mv off bpf at the opening, so these are wide and the pmos
* has its own well on bpf, which removes its body effect
xbyfoldn bpf settle bpfilt vss sg13_lv_nmos w=4u l=0.13u
xbyfoldp bpf settleb bpfilt bpf sg13_lv_pmos w=4u l=0.13u
xbysinkn ibias settle sinkgate vss sg13_lv_nmos w=0.3u l=0.13u
xbysinkp ibias settleb sinkgate vdd sg13_lv_pmos w=0.3u l=0.13u
xbycascn vbc settle vbcfilt vss sg13_lv_nmos w=1u l=0.13u
xbycascp vbc settleb vbcfilt vdd sg13_lv_pmos w=1u l=0.13u
xbypcn vbpc settle vbpcfilt vss sg13_lv_nmos w=1u l=0.13u
xbypcp vbpc settleb vbpcfilt vdd sg13_lv_pmos w=1u l=0.13u
* input precharge to the replica's level during the bypass. without it the input was charged only
* by mf once the output swung to the supply, and at 1.32 v and -20 c it overshot by 36 mv. the
* output then fell to ground and climbed back at if/cf for a microsecond
xpren in settle vgs vss sg13_lv_nmos w=1u l=0.13u
xprep in settleb vgs vdd sg13_lv_pmos w=1u l=0.13u

* cascode gate filters; the input cascode gate reaches in through cgd of the input device
* the pmos cascode gate gets 2.4 pf because cgd of xmpc couples out onto it, and with 0.6 pf the
* cascode lost a third of its output resistance at a few mhz (charge collection fell by 2 %)
xrbc vbc vbcfilt vss rppd w=0.5u l=2000u b=10
xcbc vbcfilt vss cap_cmim w=30u l=30u
xrbpc vbpc vbpcfilt vss rppd w=0.5u l=200u
xcbpc vdd vbpcfilt cap_cmim w=40u l=40u
xrbnc vbnc vbncfilt vss rppd w=0.5u l=200u
xcbnc vbncfilt vss cap_cmim w=20u l=20u

* replica servo
* a low-gain amplifier holds mr's drain at vgs, the input's own dc level, so that mr, mf and the
* mz copies and their sinks all see the same drain voltages. rservo sets the gain near 20, which
* keeps its pole above the loop's crossover and the level error over the codes under 10 mv
xsvtail svtail ibias vss vss sg13_lv_nmos w=40u l=1u ng=8
xsvp svmir rdrain svtail vss sg13_lv_nmos w=40u l=1u ng=4
xsvn shift vgs svtail vss sg13_lv_nmos w=40u l=1u ng=4
xsvmir svmir svmir vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsvout shift svmir vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrservo shift svmir vss rppd w=0.5u l=270u b=0

* gate line driver, 10 ua, because the step on out couples onto the gate line through ten gates
xmfr vdd shift gate vss sg13_lv_nmos w=6u l=0.5u
xmbfr gate ibias vss vss sg13_lv_nmos w=20u l=1u

* dominant pole of the replica loop, sized for the highest code at the fast corner
xcr rdrain vss cap_cmim w=26u l=26u

* if mirror, followed diode
xmifb ifb ifgate vss vss sg13_lv_nmos w=0.2u l=20u
xmfi vdd ifb ifgate vss sg13_lv_nmos w=2u l=1u
xmbfi ifgate ibias vss vss sg13_lv_nmos w=6u l=1u

* gate filter on the sinks, 50 kohm into about 0.5 pf
xrfilt ifgate ifsink vss rppd w=0.5u l=48u

.ends preamp_bias
