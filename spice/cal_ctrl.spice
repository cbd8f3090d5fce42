.subckt cal_ctrl clk rst_n cmp settled code4 code3 code2 code1 code0 inj cmp_rst cmp_clk done fail vdd vss

* the image is built by iverilog into build/rtl, and signoff puts the project root for $ROOT
.model cal_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]

* inputs at half the supply
.model cal_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [clk rst_n cmp settled] [dclk drst_n dcmp dsettled] cal_ctrl_in

acore [dclk drst_n dcmp dsettled] [dcode4 dcode3 dcode2 dcode1 dcode0 dinj dcmp_rst dcmp_clk ddone dfail] cal_ctrl_rtl

* outputs at the supply, then kit buffers
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
aout [dcode4 dcode3 dcode2 dcode1 dcode0 dinj dcmp_rst dcmp_clk ddone dfail]
+ [acode4 acode3 acode2 acode1 acode0 ainj acmp_rst acmp_clk adone afail] cal_ctrl_out

xcode4 code4 acode4 vdd vss sg13g2_buf_1
xcode3 code3 acode3 vdd vss sg13g2_buf_1
xcode2 code2 acode2 vdd vss sg13g2_buf_1
xcode1 code1 acode1 vdd vss sg13g2_buf_1
xcode0 code0 acode0 vdd vss sg13g2_buf_1
xinj inj ainj vdd vss sg13g2_buf_1
xdone done adone vdd vss sg13g2_buf_1
xfail fail afail vdd vss sg13g2_buf_1

* the comparator's reset switches and latch tail are the heaviest loads
xcmp_rst cmp_rst acmp_rst vdd vss sg13g2_buf_2
xcmp_clk cmp_clk acmp_clk vdd vss sg13g2_buf_2

.ends cal_ctrl
