* two front ends with static controls, at codes 0 and 31, for the start-up benches

* static controls through source resistances: inj low, comparator held in reset
rlow low vss 1k
rhigh vdd high 1k
rreset0 vdd reset0 1k
rreset31 vdd reset31 1k
vcal vcal_source 0 1.0
rcal vcal_source vcal 100

* two front ends, one at code 0 and one at code 31, each with a 2 pF detector
* the bias outputs reach the preamplifier and the shaper through 0 V sources, so their currents
* can be read
xbias0 low low low low low ipre0 ish0 ifb0 vref0 vcm0 vth0 nb0 vdd vss bias
vipre0 ipre0 ipre_load0 0
vish0 ish0 ish_load0 0
vifb0 ifb0 ifb_load0 0
xpre0 in0 out0 pz0 ipre_load0 ifb_load0 vref0 vgs0 nb0 reset0 ready0 settled0 vdd vss preamp
xsh0 pz0 sh0 ish_load0 vcm0 vgs0 vdd vss shaper
xinj0 low vcal in0 vdd vss inject
xcmp0 out0 vth0 vcm0 high low q0 vdd vss comparator
cdet0 in0 vss 2p

xbias31 high high high high high ipre31 ish31 ifb31 vref31 vcm31 vth31 nb31 vdd vss bias
vipre31 ipre31 ipre_load31 0
vish31 ish31 ish_load31 0
vifb31 ifb31 ifb_load31 0
xpre31 in31 out31 pz31 ipre_load31 ifb_load31 vref31 vgs31 nb31 reset31 ready31 settled31 vdd vss preamp
xsh31 pz31 sh31 ish_load31 vcm31 vgs31 vdd vss shaper
xinj31 low vcal in31 vdd vss inject
xcmp31 out31 vth31 vcm31 high low q31 vdd vss comparator
cdet31 in31 vss 2p
