comparator decisions, decision time and threshold

.include spice/comparator.spice

vsup vdd 0 pwl(0 0 100n {vdd})

* references through the bias block's source impedance
vvcm vcm_src 0 0.4
rvcm vcm_src vcm 5k
vvth vth_src 0 0.415
rvth vth_src vth 5k

* in: preamp baseline plus steps of -20, +20, +10, +20 and +10 mV, then a 10 mV/us ramp
vbase base 0 0.6
vstep in_src base pwl(0 0 310n 0 311n -20m 405n -20m 406n 0 510n 0 511n 20m 605n 20m 606n 0
+ 710n 0 711n 10m 805n 10m 806n 0 910n 0 911n 20m 1005n 20m 1006n 0 1110n 0 1111n 10m
+ 1205n 10m 1206n 0 1310n 0 4310n 30m)
rin in_src in 200
cin in 0 1.2p

* rst falls 10 ns before each step, clk rises 40 ns after it
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 500n {vdd} 501n 0
+ 600n 0 601n {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 900n {vdd} 901n 0 1000n 0
+ 1001n {vdd} 1100n {vdd} 1101n 0 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0)
rrst rst_src rst 50
vtrial trial_clk 0 pwl(0 0 350n 0 351n {vdd} 390n {vdd} 391n 0 550n 0 551n {vdd}
+ 590n {vdd} 591n 0 750n 0 751n {vdd} 790n {vdd} 791n 0 950n 0 951n {vdd} 990n {vdd}
+ 991n 0 1150n 0 1151n {vdd} 1190n {vdd} 1191n 0)
vramp ramp_clk 0 pulse(0 {vdd} 1330n 1n 1n 7n 20n)
bclk clk_src 0 v = max(v(trial_clk), v(ramp_clk))
rclk clk_src clk 50

xdut in vth vcm rst clk q vdd 0 comparator
cq q 0 10f

.option method=gear reltol=1e-4
.control
tran 0.1n 4.32u 0 0.5n

meas tran q_minus20 find v(q) at=395n
meas tran q_plus20 find v(q) at=595n
meas tran q_plus10 find v(q) at=795n
meas tran q_plus20_again find v(q) at=995n
meas tran q_plus10_again find v(q) at=1195n
meas tran supply find v(vdd) at=395n
let decision_minus20 = floor(q_minus20 / supply + 0.5)
let decision_plus20 = floor(q_plus20 / supply + 0.5)
let decision_plus10 = floor(q_plus10 / supply + 0.5)
let decision_plus20_again = floor(q_plus20_again / supply + 0.5)
let decision_plus10_again = floor(q_plus10_again / supply + 0.5)
print decision_minus20 decision_plus20 decision_plus10 decision_plus20_again decision_plus10_again

* decision time from the clock's mid-swing to q's
meas tran clk1 when v(clk)={vdd/2} rise=2
meas tran set1 when v(q)={vdd/2} rise=1 from=550n
meas tran clk2 when v(clk)={vdd/2} rise=3
meas tran reset2 when v(q)={vdd/2} fall=1 from=750n
meas tran clk3 when v(clk)={vdd/2} rise=4
meas tran set3 when v(q)={vdd/2} rise=1 from=950n
meas tran clk4 when v(clk)={vdd/2} rise=5
meas tran reset4 when v(q)={vdd/2} fall=1 from=1150n
let slowest = set1 - clk1
if reset2 - clk2 > slowest
  let slowest = reset2 - clk2
end
if set3 - clk3 > slowest
  let slowest = set3 - clk3
end
if reset4 - clk4 > slowest
  let slowest = reset4 - clk4
end
let decision_ns = slowest * 1e9
print decision_ns

* threshold: change of in at the first set on the ramp
meas tran ramp_set when v(q)={vdd/2} rise=1 from=1310n
let threshold_mv = (ramp_set - 1310n) * 1e7 - decision_ns * 1e-5
print threshold_mv

* idle supply current, clk low
meas tran idle_a avg i(vsup) from=1210n to=1290n
let idle_na = -idle_a * 1e9
print idle_na
.endc
.end
