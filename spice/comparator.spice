.subckt comparator in vth vcm rst clk q vdd vss

* input sampling
* in is stored on cin while rst is high, and vth on cref through a matching switch
* the tail's rise kicks about 15 fC into each latch gate; inp reaches ground only through cin
* in series with the load on in, so cref (267 fF) is set to give both gates the same kick with
* the preamplifier's output as that load. 33 fF more cref moved the calibrated code from 10 to
* 12 at tt, so the comparator belongs with the preamplifier it was balanced for
xcin in inp cap_cmim w=16.3u l=16.3u
xcref vss inn cap_cmim w=13.3u l=13.3u
xsin inp rst vcm vss sg13_lv_nmos w=0.3u l=0.13u
xsref inn rst vth vss sg13_lv_nmos w=0.3u l=0.13u

* clock inverter, the tail and reset switches run on clkb
xclkp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* strongarm latch with a pmos input pair for the low common mode
* input pair 8 um2 each, 1.1 mV sigma for the pair alone
* a weak tail keeps the input pair near weak inversion, for more gain ahead of the latch
xtail tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xinp dp inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=4
xinn dn inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=4
xlpp outp outn dp vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlpn outn outp dn vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlnp outp outn vss vss sg13_lv_nmos w=2u l=0.2u
xlnn outn outp vss vss sg13_lv_nmos w=2u l=0.2u
xrdp dp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdn dn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xron outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* sr latch of nor gates
* outn rises when inp is above inn, setting q
xs1p s1 outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p qb q s1 vdd sg13_lv_pmos w=1u l=0.13u
xs1n qb outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1p r1 outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2p q qb r1 vdd sg13_lv_pmos w=1u l=0.13u
xr1n q outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
