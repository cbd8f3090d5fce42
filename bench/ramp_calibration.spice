ramp_calibration: calibration after a slow supply ramp, a 1 fC charge, then a second calibration
.include spice/channel.spice
.include spice/cal_ctrl.spice

* timeline, all from the end of the ramp
.param ramp = 10u
.param release = {ramp + 2u}
.param charge_at = {release + 6.8u}
.param reset_at = {charge_at + 0.6u}
.param stop = {reset_at + 7u}
.csparam stop = {stop}

* supply ramp from 0 V
Vsupply vsupply 0 pwl(0 0 {ramp} {vdd})
Rsupply vsupply vdd 0.5

* clock from the start, reset released 2 us after the ramp, then pulsed for the second calibration
Vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd} {reset_at} {vdd} {reset_at + 1n} 0
+ {reset_at + 200n} 0 {reset_at + 201n} {vdd})
Rreset reset_source rst_n 50

* calibration charge reference, 20 fC on the 20 fF injection capacitor
Vcal vcal_source 0 1.0
Rcal vcal_source vcal 100

* detector, 1.9 pF, and the 0.1 pF bench capacitor of the 1 fC charge
* the charge is not taken back, so the second calibration starts from a settled input
Cdet in 0 1.9p
Vtest test_source 0 pwl(0 0 {charge_at} 0 {charge_at + 1n} -10m)
Rtest test_source test 50
Ctest test in 100f

Xch in sh_out clk rst_n vcal done fail code4 code3 code2 code1 code0 vdd 0 channel

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(rst_n) v(xch.ctrl_rst_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(xch.inj) v(xch.cmp_rst) v(xch.cmp_clk) v(xch.out) v(test_source)
tran 0.5n $&stop
wrdata ramp_calibration.dat v(vdd) v(clk) v(rst_n) v(xch.ctrl_rst_n) v(done) v(fail) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(xch.inj) v(xch.cmp_rst) v(xch.cmp_clk) v(xch.out)
+ v(test_source)
.endc
.end
