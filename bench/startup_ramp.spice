bias start-up and controller release from a 10 us supply ramp, front ends at codes 0 and 31
.include spice/channel.spice

* supply ramp, 0 to vdd in 10 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 0

.include bench/startup_fronts.spice

.option method=gear reltol=1e-4
.tran 5n 16u

.control
run

* release of each controller reset, and where the supply stood then
meas tran ready0_at when v(ready0)=0.6 rise=1
meas tran ready31_at when v(ready31)=0.6 rise=1
meas tran vdd_ready0 find v(vdd) when v(ready0)=0.6 rise=1
meas tran vdd_ready31 find v(vdd) when v(ready31)=0.6 rise=1

* final values from the last microsecond
meas tran ipre_end avg i(vipre0) from=15u to=16u
meas tran ifb0_end avg i(vifb0) from=15u to=16u
meas tran ifb31_end avg i(vifb31) from=15u to=16u
meas tran vref_end avg v(vref0) from=15u to=16u
meas tran out31_end avg v(out31) from=15u to=16u

* the same bands as the 1 us bench: currents and vref within 1 %, the output at code 31 within 2 mV
let outside = (abs(i(vipre0) - ipre_end) gt 0.01 * abs(ipre_end))
let outside = outside or (abs(i(vifb0) - ifb0_end) gt 0.01 * abs(ifb0_end))
let outside = outside or (abs(i(vifb31) - ifb31_end) gt 0.01 * abs(ifb31_end))
let outside = outside or (abs(v(vref0) - vref_end) gt 0.01 * abs(vref_end))
let outside = outside or (abs(v(out31) - out31_end) gt 2m)
let last = vecmax(outside * time)
let alive = (ipre_end gt 1u) and (ifb31_end gt 20 * ifb0_end) and (vref_end gt 0.3)

* both controllers must be released after the ramp has ended, and within 2 us of it
let ramp_end = 10u
let ready_first = ready0_at
if ready31_at lt ready_first
  let ready_first = ready31_at
end
let ready_last = ready0_at
if ready31_at gt ready_last
  let ready_last = ready31_at
end
let ready_delay_us = (ready_first - ramp_end) * 1e6
let ready_spread_us = (ready_last - ready_first) * 1e6
print vdd_ready0 vdd_ready31 ready_spread_us

if (last lt 14u) and alive
  let settle_after_ramp_us = (last - ramp_end) * 1e6
  print settle_after_ramp_us ready_delay_us
else
  echo "error: bias outputs did not settle inside the run"
  print last alive
end
.endc
.end
