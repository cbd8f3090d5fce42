.subckt inject inj vcal top vdd vss

* 20 fF: 1.5 fF/um2 x 12.96 um2 plus 0.04 fF/um x 14.4 um
xcinj top plate cap_cmim w=3.6u l=3.6u

* plate driver on vcal
* the pmos is wide because it must still pass a low vcal at slow, barely above its threshold
* (plate delay table: 0.14 ns to 1 % at 1.0 v, 46 ns at 0.5 v); its channel charge lands on the
* plate and is restored, so it adds no charge to top
xpull plate inj vcal vdd sg13_lv_pmos w=16u l=0.13u ng=8
xpush plate inj vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends inject
