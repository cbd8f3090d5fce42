comparator decisions, decision time, threshold and sleep current

.include spice/comparator.spice

.param probe=-20m

vsup vdd 0 pwl(0 0 100n {vdd})

* references through the bias block's source impedance
vvcm vcm_src 0 0.4
rvcm vcm_src vcm 5k
vvth vth_src 0 0.415
rvth vth_src vth 5k

* trials timed as in the calibration: release, step 50 ns later, clock 100 ns after the step
* in: preamplifier baseline plus steps of probe, +20, +10, +20 and +10 mV
vbase base 0 0.6
vstep in_src base pwl(0 0 350n 0 351n {probe} 550n {probe} 551n 0 950n 0 951n 20m 1150n 20m 1151n 0
+ 1550n 0 1551n 10m 1750n 10m 1751n 0 2150n 0 2151n 20m 2350n 20m 2351n 0 2750n 0 2751n 10m
+ 2950n 10m 2951n 0)
rin in_src in 200
cin in 0 1.2p

vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0 600n 0 601n {vdd} 900n {vdd} 901n 0 1200n 0
+ 1201n {vdd} 1500n {vdd} 1501n 0 1800n 0 1801n {vdd} 2100n {vdd} 2101n 0 2400n 0 2401n {vdd}
+ 2700n {vdd} 2701n 0 3000n 0 3001n {vdd})
rrst rst_src rst 50

* clk stays high from 3.5 us, which with rst high is the sleep state after calibration
vclk clk_src 0 pwl(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0 1050n 0 1051n {vdd} 1150n {vdd}
+ 1151n 0 1650n 0 1651n {vdd} 1750n {vdd} 1751n 0 2250n 0 2251n {vdd} 2350n {vdd} 2351n 0
+ 2850n 0 2851n {vdd} 2950n {vdd} 2951n 0 3500n 0 3501n {vdd})
rclk clk_src clk 50

xdut in vth vcm rst clk q vdd 0 comparator
cq q 0 10f

.option method=gear reltol=1e-4
.control
tran 0.1n 4u 0 0.5n

* decisions
meas tran q_minus20 find v(q) at=540n
meas tran q_plus20 find v(q) at=1140n
meas tran q_plus10 find v(q) at=1740n
meas tran q_plus20_again find v(q) at=2340n
meas tran q_plus10_again find v(q) at=2940n
meas tran supply find v(vdd) at=540n
let decision_minus20 = floor(q_minus20 / supply + 0.5)
let decision_plus20 = floor(q_plus20 / supply + 0.5)
let decision_plus10 = floor(q_plus10 / supply + 0.5)
let decision_plus20_again = floor(q_plus20_again / supply + 0.5)
let decision_plus10_again = floor(q_plus10_again / supply + 0.5)
print decision_minus20 decision_plus20 decision_plus10 decision_plus20_again decision_plus10_again
let wrong_decisions = decision_minus20 + 1 - decision_plus20 + decision_plus10 + 1 - decision_plus20_again + decision_plus10_again
print wrong_decisions

* decision time from the clock's mid-swing to q's
meas tran clk2 when v(clk)={vdd/2} rise=2
meas tran set2 when v(q)={vdd/2} rise=1 from=1000n
meas tran clk3 when v(clk)={vdd/2} rise=3
meas tran reset3 when v(q)={vdd/2} fall=1 from=1600n
meas tran clk4 when v(clk)={vdd/2} rise=4
meas tran set4 when v(q)={vdd/2} rise=1 from=2200n
meas tran clk5 when v(clk)={vdd/2} rise=5
meas tran reset5 when v(q)={vdd/2} fall=1 from=2800n
let slowest = set2 - clk2
if reset3 - clk3 > slowest
  let slowest = reset3 - clk3
end
if set4 - clk4 > slowest
  let slowest = set4 - clk4
end
if reset5 - clk5 > slowest
  let slowest = reset5 - clk5
end
let decision_ns = slowest * 1e9
print decision_ns

* supply current between trials, and asleep
meas tran active_a avg i(vsup) from=3200n to=3450n
let active_ua = -active_a * 1e6
print active_ua
meas tran idle_a avg i(vsup) from=3700n to=3950n
let idle_na = -idle_a * 1e9
print idle_na

* threshold: bisection on the first trial's step, one decision a run
* a decision that ends between the logic levels voids the figure
set low = 0.005
set high = 0.025
set undecided = 0
repeat 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam probe = $middle
  reset
  tran 0.1n 560n 0 0.5n
  let last = v(q)[length(v(q)) - 1] / v(vdd)[length(v(vdd)) - 1]
  if last > 0.9
    set high = $middle
  else
    if last < 0.1
      set low = $middle
    else
      set undecided = 1
    end
  end
end
if $undecided = 0
  let threshold_mv = ($low + $high) / 2 * 1e3
  print threshold_mv
end
.endc
.end
