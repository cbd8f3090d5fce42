* cr-rc2 shaper

.subckt shaper_ota inp inn out pbias vdd vss wpair=72u npair=8 lpair=0.5u wload=3u lload=1u ntail=7
* pmos pair in moderate inversion (pmos table, l 0.5 um: 0.6 ua/um, gm/id 17)
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={ntail}
xinp mir inp tail vdd sg13_lv_pmos w={wpair} l={lpair} ng={npair}
xinn out inn tail vdd sg13_lv_pmos w={wpair} l={lpair} ng={npair}

* nmos mirror
xdiode mir mir vss vss sg13_lv_nmos w={wload} l={lload} ng=1
xsink out mir vss vss sg13_lv_nmos w={wload} l={lload} ng=1
.ends shaper_ota

.subckt shaper_ota_n inp inn out nbias vdd vss wpair=80u npair=8 lpair=0.4u wload=15u lload=1u ntail=14
* nmos pair for inputs near the preamplifier input's dc level, where a pmos tail has no room at 1.08 v
xtail tail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 m={ntail}
xinp mir inp tail vss sg13_lv_nmos w={wpair} l={lpair} ng={npair}
xinn out inn tail vss sg13_lv_nmos w={wpair} l={lpair} ng={npair}

* pmos mirror
xdiode mir mir vdd vdd sg13_lv_pmos w={wload} l={lload} ng=1
xsink out mir vdd vdd sg13_lv_pmos w={wload} l={lload} ng=1
.ends shaper_ota_n

.subckt shaper in out ibias vcm vgs vdd vss

* bias, 10 ua units
xbiasdiode ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xbiasmirror pbias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* reference of the first two stages
* pz, and so the drains of the mz copies, must sit at the input's dc level, so the first stage
* holds its virtual ground at vgs. the filter keeps the reference's noise out of the band
xrvgs vgs vgsfilt vss rppd w=0.5u l=400u b=0
xcvgs vgsfilt vss cap_cmim w=30u l=30u

* charge integrator
* the sink draws about 100 na through r1, which lifts out1 about 90 mv above its virtual
* ground. the 10 fc pulse swings out1 down by about 0.2 v, and without the lift the nmos pair
* of amp1 runs out of drain voltage at the fast corner
xlift in ibias vss vss sg13_lv_nmos w=0.4u l=20u
* the leak is slow (r1 c1 about 100 ns) so that r1 adds little parallel noise, and the
* differentiator below cancels its pole. c1 230 ff puts 10 fc at about 0.22 v below vcm.
xlead1 in sum1 vss rppd w=4u l=0.5u b=0
xamp1 vgsfilt sum1 out1 ibias vdd vss shaper_ota_n wpair=80u npair=8 lpair=0.4u wload=15u lload=1u ntail=14
xr1 out1 in vss rppd w=0.5u l=853u b=0
xc1 out1 in cap_cmim w=12.4u l=12.4u
xwire1 out1 vss cparasitic c=20f

* follower, keeps the differentiator off out1
xamp2 out1 sum2 out2 ibias vdd vss shaper_ota_n wpair=30u npair=4 lpair=0.5u wload=8u lload=1u ntail=5
xfb2 out2 sum2 vss rppd w=0.5u l=5u b=0

* tail filter of the third amplifier
* its pair runs about 8 % apart, so the bias line's noise on its tail reaches the output. the
* filter is one straight length (about 0.3 megohm and 0.4 us), because the kit's rppd adds a whole
* l for each bend: with b=3 it took 2.6 us to settle, and at ff with wcs passives the output
* still drifted 1.7 mv/us at the first pulse
xrpbias pbias pbiasfilt vss rppd w=0.5u l=600u b=0
xcpbias vdd pbiasfilt cap_cmim w=30u l=30u

* reference of the third amplifier
* the pair's gate on vcm carried the tail's swing during a pulse into the shared vcm line, so amp3
* takes vcm through its own filter of about 0.25 us. the resistor is high so that the filter's
* charging current at start-up does not hold vcm off its final value
xrvcm vcm vcmfilt vss rppd w=0.5u l=400u b=0
xcvcm vcmfilt vss cap_cmim w=28.3u l=28.3u

* differentiator with pole-zero cancellation and two poles
* gain c3/c4 = 4 at the output of a noiseless capacitive divider ahead of r4 and amp3.
* rpz c3 is trimmed 50 % above r1 c1 for the finite gain of amp1, which centres the return
* over the corners.
xr2 out2 p2 vss rppd w=1u l=14.8u b=0
xc3 p2 sum3 cap_cmim w=31.6u l=31.6u
xrpz p2 sum3 vss rppd w=0.5u l=198u b=0
xr4 sum3 o3 vss rppd w=0.5u l=32u b=0
xc4 sum3 o3 cap_cmim w=15.8u l=15.8u
xamp3 vcmfilt sum3 o3 pbiasfilt vdd vss shaper_ota wpair=60u npair=6 lpair=0.5u wload=2u lload=2u ntail=7

* output pole
* about 2.5 ns, band-limits the wideband noise of amp3 with 1 pf of kt/c. 2 pf would load amp3
* through r6 and lengthen the peaking, most at the slow corner
xr6 o3 out vss rppd w=1u l=9.2u b=0
xc6 out vss cap_cmim w=25.8u l=25.8u
xwire3 out vss cparasitic c=30f
.ends shaper
