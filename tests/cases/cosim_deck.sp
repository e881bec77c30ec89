calibration logic alone
vclk clk 0 pulse(0 1.2 1n 10p 10p 1n 2n)
aadc [clk] [dclk] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
acal [dclk] [dgain] cal_sar
* .model cal_sar d_cosim simulation="ivlng" sim_args=["old/cal_sar.vvp"]
.model cal_sar d_cosim simulation="ivlng"
+ sim_args=["$LOGIC"] delay=50p
adac [dgain] [gain] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2
.end
