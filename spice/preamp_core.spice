* charge-sensitive preamplifier core: the part that is drawn

.subckt preamp_core in out pz gate rdrain vref bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink vdd vss

* input device: 0.9 ma, gm 18 ms, ic 0.5 (W, L and ID from model/input_sizing.py)
xmin d1 in vss vss sg13_lv_nmos w=450u l=0.13u ng=90
* input cascode keeps the miller gain on cgd near one
xmic fold vbcfilt d1 vss sg13_lv_nmos w=200u l=0.13u ng=40

* folding source: 1.1 ma, overdrive about 0.17 v, so the output can rise 0.15 v above the
* baseline at 1.08 v; gm about 0.6 of the input (pmos table, l 0.5 um: 3.7 ua/um, gm/id 8.5)
xmfold fold bpfilt vdd vdd sg13_lv_pmos w=7.5u l=0.5u m=44

* cascode branch: 120 ua
xmpc out vbpcfilt fold vdd sg13_lv_pmos w=80u l=0.3u ng=16
xmnc out vbncfilt nsink vss sg13_lv_nmos w=20u l=0.3u ng=4
xmsink nsink sinkgate vss vss sg13_lv_nmos w=20u l=1u ng=4 m=12

* feedback capacitor and transistor
* mf, mr and the mz copies: w/l 4 keeps mf in weak inversion (ic about 0.5 at 100 na), so a large
* step decays quickly; 16 um2 gives a 3 sigma mz/mf error of about 5 %. their gates and wells
* couple the gate line to out, so the area is kept small (pmos table, l 2 um: 6 na/um, gm/id 30)
xcf out in cap_cmim w=9.95u l=9.95u
xmf in gate out out sg13_lv_pmos w=8u l=2u

* replica on vref, its drain held at vgs by the servo outside the core
xmr rdrain gate vref vref sg13_lv_pmos w=8u l=2u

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

.ends preamp_core
