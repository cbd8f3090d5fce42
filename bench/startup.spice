bias start-up from a supply ramp, loaded by the front end at codes 0 and 31
.include spice/channel.spice

* supply ramp, 0 to vdd in 1 us
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vground vss 0 0

.include bench/startup_fronts.spice

.option method=gear reltol=1e-4
.tran 5n 8u

.control
run

* final values from the last microsecond
meas tran ipre_end avg i(vipre0) from=7u to=8u
meas tran ish_end avg i(vish0) from=7u to=8u
meas tran ifb0_end avg i(vifb0) from=7u to=8u
meas tran ifb31_end avg i(vifb31) from=7u to=8u
meas tran vref_end avg v(vref0) from=7u to=8u
meas tran vcm_end avg v(vcm0) from=7u to=8u
meas tran vth_end avg v(vth0) from=7u to=8u
meas tran out0_end avg v(out0) from=7u to=8u
meas tran out31_end avg v(out31) from=7u to=8u
meas tran ifbnode_end avg v(ifb31) from=7u to=8u
meas tran vdd_end avg v(vdd) from=7u to=8u

* currents and references within 1 %, the preamplifier output within 2 mV at code 31, the code
* that the controller holds in reset. at code 0 the 2 pF input slews at a few na, so out0 is
* printed (baseline_code_mv) but does not enter the settling time
let ipre_dev = abs(i(vipre0) - ipre_end) / abs(ipre_end)
let ish_dev = abs(i(vish0) - ish_end) / abs(ish_end)
let ifb0_dev = abs(i(vifb0) - ifb0_end) / abs(ifb0_end)
let ifb31_dev = abs(i(vifb31) - ifb31_end) / abs(ifb31_end)
let vref_dev = abs(v(vref0) - vref_end) / abs(vref_end)
let vcm_dev = abs(v(vcm0) - vcm_end) / abs(vcm_end)
let out0_dev = abs(v(out0) - out0_end) / 0.2
let out31_dev = abs(v(out31) - out31_end) / 0.2

* last time outside the band, per signal
let ipre_last = vecmax((ipre_dev gt 0.01) * time)
let ish_last = vecmax((ish_dev gt 0.01) * time)
let ifb0_last = vecmax((ifb0_dev gt 0.01) * time)
let ifb31_last = vecmax((ifb31_dev gt 0.01) * time)
let vref_last = vecmax((vref_dev gt 0.01) * time)
let vcm_last = vecmax((vcm_dev gt 0.01) * time)
let out31_last = vecmax((out31_dev gt 0.01) * time)
let last = ipre_last
if ish_last gt last
  let last = ish_last
end
if ifb0_last gt last
  let last = ifb0_last
end
if ifb31_last gt last
  let last = ifb31_last
end
if vref_last gt last
  let last = vref_last
end
if vcm_last gt last
  let last = vcm_last
end
if out31_last gt last
  let last = out31_last
end

* a drift in the final window, or a dead reference, means no settling inside the run
let window = time ge 6u
let drift = vecmax(ipre_dev * window)
if vecmax(ish_dev * window) gt drift
  let drift = vecmax(ish_dev * window)
end
if vecmax(ifb0_dev * window) gt drift
  let drift = vecmax(ifb0_dev * window)
end
if vecmax(ifb31_dev * window) gt drift
  let drift = vecmax(ifb31_dev * window)
end
if vecmax(vref_dev * window) gt drift
  let drift = vecmax(vref_dev * window)
end
if vecmax(vcm_dev * window) gt drift
  let drift = vecmax(vcm_dev * window)
end
if vecmax(out31_dev * window) gt drift
  let drift = vecmax(out31_dev * window)
end
let alive = (ipre_end gt 1u) and (ish_end gt 1u) and (ifb0_end gt 1n) and (ifb31_end gt 20 * ifb0_end) and (vref_end gt 0.3) and (vcm_end gt 0.2)

let vref_v = vref_end
let vcm_v = vcm_end
let vth_mv = (vth_end - vcm_end) * 1000
let ipre_ua = ipre_end * 1e6
let ish_ua = ish_end * 1e6
let ifb0_na = ifb0_end * 1e9
let ifb31_na = ifb31_end * 1e9
let ifb_node_headroom_mv = (vdd_end - ifbnode_end) * 1000
let baseline_code_mv = (out31_end - out0_end) * 1000
print vref_v vcm_v vth_mv ipre_ua ish_ua ifb0_na ifb31_na ifb_node_headroom_mv baseline_code_mv
let ipre_last_us = ipre_last * 1e6
let ish_last_us = ish_last * 1e6
let ifb0_last_us = ifb0_last * 1e6
let ifb31_last_us = ifb31_last * 1e6
let vref_last_us = vref_last * 1e6
let vcm_last_us = vcm_last * 1e6
let out31_last_us = out31_last * 1e6
print ipre_last_us ish_last_us ifb0_last_us ifb31_last_us vref_last_us vcm_last_us out31_last_us

if (last lt 6u) and (drift lt 0.005) and alive
  let settle_us = last * 1e6
  print settle_us
else
  echo "error: bias outputs did not settle inside the run"
  print last drift alive
end
.endc
.end
