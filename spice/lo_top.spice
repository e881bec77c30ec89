* Whole LO generator: bias, oscillator, extraction buffer, driver, detector and comparator
.subckt lo_top iref en clk gain0 gain1 gain2 dec b0 b1 b2 b3 vtune lop lon bp bn vcc vss

* BIAS
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc vss bias

* OSCILLATOR
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vcc vcc vss osc

* EXTRACTION BUFFER AND DRIVER
* The buffer secondary's center tap is the driver's base bias.
Xbuf cp cn dp dn vbb nbuf vcas vcc vss buffer
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc vss driver

* GAIN BIT DRIVERS
Xgb0 g0 gain0 vcc vss sg13g2_buf_1
Xgb1 g1 gain1 vcc vss sg13g2_buf_1
Xgb2 g2 gain2 vcc vss sg13g2_buf_1

* AMPLITUDE DETECTION
Xdet lop lon vdb vref ndet detp detn vcc vss detector
Xcmp detp detn clk dec vcc vss comparator
.ends lo_top
