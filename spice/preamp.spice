* charge-sensitive preamplifier, folded cascode with active feedback

.subckt preamp in out pz ibias ifb vref vdd vss

* bias from ibias
xmb ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=4
xmbf bpf ibias vss vss sg13_lv_nmos w=20u l=1u ng=4 m=2
xmbp bpf bpf vdd vdd sg13_lv_pmos w=3u l=0.5u
xmbpc vbpc ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xmdpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.4u l=0.85u
xmbc vbc bpf vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xmdc vbc vbc vss vss sg13_lv_nmos w=0.5u l=4u
xmbnc vbnc bpf vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xmdnc vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=2u

* input device: 0.9 ma, gm 18 ms, ic 0.5 (W, L and ID from model/input_sizing.py)
xmin d1 in vss vss sg13_lv_nmos w=450u l=0.13u ng=90
* input cascode keeps the miller gain on cgd near one
xmic fold vbcfilt d1 vss sg13_lv_nmos w=200u l=0.13u ng=40

* folding source: 1.02 ma, overdrive 0.28 v, gm about 0.4 of the input
xmfold fold bpfilt vdd vdd sg13_lv_pmos w=3u l=0.5u m=44

* gate filters on the 44x and 12x mirrors, about 200 kohm and 2.4 pf; without them the mirror
* noise, multiplied by the ratio, reads about 10 times the input device at the output
xrfold bpf bpfilt vss rppd w=0.5u l=400u
xcfold vdd bpfilt cap_cmim w=40u l=40u
xrsink ibias sinkgate vss rppd w=0.5u l=400u
xcsink sinkgate vss cap_cmim w=40u l=40u

* cascode gate filters; the input cascode gate reaches in through cgd of the input device
* the pmos cascode gate gets 2.4 pf because cgd of xmpc couples out onto it, and with 0.6 pf the
* cascode lost a third of its output resistance at a few mhz (charge collection fell by 2 %)
xrbc vbc vbcfilt vss rppd w=0.5u l=200u
xcbc vbcfilt vss cap_cmim w=30u l=30u
xrbpc vbpc vbpcfilt vss rppd w=0.5u l=200u
xcbpc vdd vbpcfilt cap_cmim w=40u l=40u
xrbnc vbnc vbncfilt vss rppd w=0.5u l=200u
xcbnc vbncfilt vss cap_cmim w=20u l=20u

* cascode branch: 120 ua
xmpc out vbpcfilt fold vdd sg13_lv_pmos w=80u l=0.3u ng=16
xmnc out vbncfilt nsink vss sg13_lv_nmos w=20u l=0.3u ng=4
xmsink nsink sinkgate vss vss sg13_lv_nmos w=20u l=1u ng=4 m=12

* feedback capacitor and transistor
* mf, mr and the mz copies: w/l 4 keeps mf in weak inversion (ic about 0.5 at 100 na), so a large
* step decays quickly; 16 um2 gives a 3 sigma mz/mf error of about 5 %. their gates and wells
* couple the gate line to out, so the area is kept small
xcf out in cap_cmim w=9.95u l=9.95u
xmf in gate out out sg13_lv_pmos w=8u l=2u

* replica on vref
* the diode loop closes through a pmos and an nmos follower whose gate-source drops nearly cancel,
* so mr stays saturated and the baseline stays on vref at every code. the nmos follower runs at
* 10 ua, because it must hold the gate line against the step that out couples onto it
xmr rdrain gate vref vref sg13_lv_pmos w=8u l=2u
xmsr shift rdrain vss shift sg13_lv_pmos w=20u l=0.5u
xmbsr shift bpfilt vdd vdd sg13_lv_pmos w=0.75u l=1u
xmfr vdd shift gate vss sg13_lv_nmos w=6u l=0.5u
xmbfr gate ibias vss vss sg13_lv_nmos w=20u l=1u

* dominant pole of the replica loop, sized for the highest code
xcr rdrain vss cap_cmim w=3u l=3u

* pole-zero copies
xmz1 pz gate out out sg13_lv_pmos w=8u l=2u
xmz2 pz gate out out sg13_lv_pmos w=8u l=2u
xmz3 pz gate out out sg13_lv_pmos w=8u l=2u
xmz4 pz gate out out sg13_lv_pmos w=8u l=2u
xmz5 pz gate out out sg13_lv_pmos w=8u l=2u
xmz6 pz gate out out sg13_lv_pmos w=8u l=2u
xmz7 pz gate out out sg13_lv_pmos w=8u l=2u
xmz8 pz gate out out sg13_lv_pmos w=8u l=2u
xcz1 out pz cap_cmim w=9.95u l=9.95u
xcz2 out pz cap_cmim w=9.95u l=9.95u
xcz3 out pz cap_cmim w=9.95u l=9.95u
xcz4 out pz cap_cmim w=9.95u l=9.95u
xcz5 out pz cap_cmim w=9.95u l=9.95u
xcz6 out pz cap_cmim w=9.95u l=9.95u
xcz7 out pz cap_cmim w=9.95u l=9.95u
xcz8 out pz cap_cmim w=9.95u l=9.95u

* if mirror, followed diode
xmifb ifb ifgate vss vss sg13_lv_nmos w=0.2u l=20u
xmfi vdd ifb ifgate vss sg13_lv_nmos w=10u l=1u
xmbfi ifgate ibias vss vss sg13_lv_nmos w=6u l=1u

* gate filter on the sinks, 50 kohm into about 0.5 pf
xrfilt ifgate ifsink vss rppd w=0.5u l=48u

* if sinks: input, replica, pole-zero
xsin in ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsr rdrain ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz1 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz2 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz3 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz4 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz5 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz6 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz7 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xsz8 pz ifsink vss vss sg13_lv_nmos w=0.2u l=20u

* wire loads
xwin in vss cparasitic c=50f
xwout out vss cparasitic c=40f
xwpz pz vss cparasitic c=40f
xwfold fold vss cparasitic c=20f

.ends preamp
