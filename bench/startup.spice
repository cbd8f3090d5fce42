bias start-up from a supply ramp
.include spice/bias.spice

* supply ramp, 0 to vdd in 1 us
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vground vss 0 0

* code 7 through kit buffers, inputs tied to the ramping supply or ground
rhigh vdd codein_high 1k
rlow codein_low vss 1k
xbuf0 code0 codein_high vdd vss sg13g2_buf_1
xbuf1 code1 codein_high vdd vss sg13g2_buf_1
xbuf2 code2 codein_high vdd vss sg13g2_buf_1
xbuf3 code3 codein_low vdd vss sg13g2_buf_1
xbuf4 code4 codein_low vdd vss sg13g2_buf_1

xdut code4 code3 code2 code1 code0 ipre ish ifb vref vcm vth vdd vss bias

* stand-ins for the preamp and shaper diodes
vipre ipre ipre_load 0
xpreload ipre_load ipre_load vss vss sg13_lv_nmos w=2u l=1u ng=1
vish ish ish_load 0
xshload ish_load ish_load vss vss sg13_lv_nmos w=2u l=1u ng=1
vifb ifb ifb_load 0
xfbload ifb_load ifb_load vss vss sg13_lv_nmos w=1u l=4u ng=1

* vref feeds the replica's if, vcm and vth see gates and sampling capacitors
iref vref vss 0.2u
cref vref vss 1p
ccm vcm vss 1p
cth vth vss 0.1p

.option method=gear reltol=1e-4
.tran 5n 8u

.control
run

* final values from the last microsecond
meas tran ipre_end avg i(vipre) from=7u to=8u
meas tran ish_end avg i(vish) from=7u to=8u
meas tran ifb_end avg i(vifb) from=7u to=8u
meas tran vref_end avg v(vref) from=7u to=8u
meas tran vcm_end avg v(vcm) from=7u to=8u
meas tran vth_end avg v(vth) from=7u to=8u
meas tran supply_end avg i(vsupply) from=7u to=8u

let ipre_dev = abs(i(vipre) - ipre_end) / abs(ipre_end)
let ifb_dev = abs(i(vifb) - ifb_end) / abs(ifb_end)
let vref_dev = abs(v(vref) - vref_end) / abs(vref_end)
let vcm_dev = abs(v(vcm) - vcm_end) / abs(vcm_end)

* last time outside the 1 % band, per signal
let ipre_last = vecmax((ipre_dev gt 0.01) * time)
let ifb_last = vecmax((ifb_dev gt 0.01) * time)
let vref_last = vecmax((vref_dev gt 0.01) * time)
let vcm_last = vecmax((vcm_dev gt 0.01) * time)
let last = ipre_last
if ifb_last gt last
  let last = ifb_last
end
if vref_last gt last
  let last = vref_last
end
if vcm_last gt last
  let last = vcm_last
end

* a drift in the final window, or a dead reference, means no settling inside the run
let window = time ge 6u
let drift = vecmax(ipre_dev * window)
if vecmax(ifb_dev * window) gt drift
  let drift = vecmax(ifb_dev * window)
end
if vecmax(vref_dev * window) gt drift
  let drift = vecmax(vref_dev * window)
end
if vecmax(vcm_dev * window) gt drift
  let drift = vecmax(vcm_dev * window)
end
let alive = (ipre_end gt 1u) and (ifb_end gt 5n) and (vref_end gt 0.3) and (vcm_end gt 0.2)

let vref_v = vref_end
let vcm_v = vcm_end
let vth_mv = (vth_end - vcm_end) * 1000
let ipre_ua = ipre_end * 1e6
let ish_ua = ish_end * 1e6
let ifb_na = ifb_end * 1e9
let supply_ua = -supply_end * 1e6
print vref_v vcm_v vth_mv ipre_ua ish_ua ifb_na supply_ua
let ipre_last_us = ipre_last * 1e6
let ifb_last_us = ifb_last * 1e6
let vref_last_us = vref_last * 1e6
let vcm_last_us = vcm_last * 1e6
print ipre_last_us ifb_last_us vref_last_us vcm_last_us

if (last lt 6u) and (drift lt 0.005) and alive
  let settle_us = last * 1e6
  print settle_us
else
  echo "error: bias outputs did not settle inside the run"
  print last drift alive
end
.endc
.end
