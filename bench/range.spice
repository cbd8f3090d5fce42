range: start-up calibration, then 2, 10, 20 and 50 fC at 2 pF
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

* detector, 1.9 pF, and the test charges through a 100 fF cap_cmim
* 1.5 fF/um2 x 65.8 um2 plus 0.04 fF/um x 32.4 um. every step goes down, so no charge of the
* opposite sign reaches the input between them, and the first comes 1.5 us after done, when the
* shaper has settled from the last calibration charge
Cdet in 0 1.9p
Vtest test_source 0 pwl(0 0 10.8u 0 10.801u -20m 12u -20m 12.001u -120m 13.2u -120m 13.201u -320m
+ 14.4u -320m 14.401u -820m)
Rtest test_source test 50
Xctest in test cap_cmim w=8.11u l=8.11u

Xch in sh_out clk rst_n vcal done fail code4 code3 code2 code1 code0 vdd 0 channel

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(rst_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xch.out) v(sh_out) v(test_source) v(xch.xfront.pz) v(xch.xfront.xsh.out1)
+ v(xch.xfront.xsh.out2) v(xch.xfront.xsh.o3)
tran 0.5n 16u
wrdata range.dat v(vdd) v(clk) v(rst_n) v(done) v(fail) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(xch.out) v(sh_out) v(test_source) v(xch.xfront.pz) v(xch.xfront.xsh.out1)
+ v(xch.xfront.xsh.out2) v(xch.xfront.xsh.o3)

* the charges are counted with the test capacitor of this corner
let test_capacitance = @c.xctest.c1[capacitance]
print test_capacitance > test_capacitor.txt
.endc
.end
