channel: start-up calibration, then 1 fC and 10 fC at 2 pF
.include spice/channel.spice
.include spice/cal_ctrl.spice

* supply ramp from 0 V
Vsupply vsupply 0 pwl(0 0 1u {vdd})
Rsupply vsupply vdd 0.5

* clock and reset
Vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 3.02u 0 3.021u {vdd})
Rreset reset_source rst_n 50

* calibration charge reference, 20 fC on the 20 fF injection capacitor
Vcal vcal_source 0 1.0
Rcal vcal_source vcal 100

* detector, 1.9 pF, and the 0.1 pF bench capacitor of the test charge
* the detector is outside the IP, so it is a plain capacitor
Cdet in 0 1.9p
Vtest test_source 0 pwl(0 0 9.8u 0 9.801u -10m 10.7u -10m 10.701u 0 11.6u 0 11.601u -100m)
Rtest test_source test 50
Ctest test in 100f

Xch in sh_out clk rst_n vcal done fail code4 code3 code2 code1 code0 vdd 0 channel

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsupply) v(clk) v(rst_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xch.out) v(sh_out) v(test_source) v(xch.inj) v(xch.cmp_rst) v(xch.xfront.vcm) v(xch.xfront.xinj.plate)
tran 0.5n 12.65u
wrdata channel.dat v(vdd) i(vsupply) v(clk) v(rst_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xch.out) v(sh_out) v(test_source) v(xch.inj) v(xch.cmp_rst) v(xch.xfront.vcm) v(xch.xfront.xinj.plate)

* the calibration charge is counted with the injection capacitor of this corner
let injection_capacitance = @c.xch.xfront.xinj.xcinj.c1[capacitance]
print injection_capacitance > injection.txt
.endc
.end
