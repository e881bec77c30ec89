* SOURCES OF THE WHOLE-CIRCUIT BENCH
.include $ROOT/spice/osc.spice
.include $ROOT/spice/lo_top.spice
.include $ROOT/benches/loads/mixer_quad.spice
.include $ROOT/benches/loads/divider_input.spice

* SUPPLY AND BENCH FEEDS
Vcc vcc_src 0 {vdd}
Rcc vcc_src vcc 0.1
Iref 0 iref dc 100u
Rref iref 0 100k
Vrst rst_src 0 pwl(0 {vdd} 0.02n {vdd} 0.07n 0 0.3n 0 0.35n {vdd})
Rrst rst_src rst_n 50
* en, clock and record length come from the bench, which reads the logic's timing
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
Ren en_src en 50
Vclk clk_src 0 pulse(0 {vdd} {t_clock} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 50

* BAND SETTING
Vb0 b0 0 {vdd*(bank-2*floor(bank/2))}
Vb1 b1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb2 b2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb3 b3 0 {vdd*floor(bank/8)}
Vt vtune_src 0 {vtune}
Rt vtune_src vtune 1k

* CALIBRATION LOGIC
* Bridge delays are set: the XSPICE default of 1 ns would eat half a clock.
aadc [clk rst_n en dec] [dclk drst den ddec] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acal [dclk drst den ddec] [dgain2 dgain1 dgain0 ddone] cal_sar
* d_cosim delays its outputs by 1 ns unless told; 50 ps is a flop's clock-to-output.
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"] delay=50p
adac [dgain2 dgain1 dgain0 ddone] [gain2 gain1 gain0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* THE IP AND ITS LOADS
Xlo iref en clk gain0 gain1 gain2 dec b0 b1 b2 b3 vtune lop lon bp bn vcc 0 lo_top
Xquad lop lon 0 mixer_quad
Xdiv bp bn vcc 0 divider_input

* KICK
* +-16 uA for 10 ps into the collectors at enable, as in the startup bench
Ikp 0 xlo.cp pulse(0 16u {t_en} 1p 1p 10p 1)
Ikn xlo.cn 0 pulse(0 16u {t_en} 1p 1p 10p 1)

.control
set num_threads=1
* XSPICE devices cut trtol to 1 for the whole circuit, which made the run take over
* 30 minutes. The analog default of 7 is restored; the step is held at 0.4 ps anyway.
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(lop) v(lon) v(xdiv.ca) v(xdiv.cb) v(done) v(gain0) v(gain1) v(gain2) v(xlo.ndrv) v(clk)
tran 0.4p $TSTOP 0 0.4p
rusage all
let lo = v(lop) - v(lon)
let tap = v(xdiv.ca) - v(xdiv.cb)
let done = v(done)
let g0 = v(gain0)
let g1 = v(gain1)
let g2 = v(gain2)
let ndrv = v(xlo.ndrv)
wrdata system.txt lo tap done g0 g1 g2 ndrv clk
.endc
.end
