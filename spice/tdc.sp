* tdc: samplers, divider, counter and retimer on the eight phases
.subckt tdc fref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr vdd vss
Xref fref sclk rclk clk vdd vss fref_buf

* divider clock dummies on pairs 1 to 3
* Placed ahead of the divider: in the other order ngspice's operating point failed at tt (gmin and
* source stepping), a matrix-order effect that the bench showed.
Xdiv1m ph5 ph1 vss vss vdd vss div2_clock_input
Xdiv1s ph1 ph5 vss vss vdd vss div2_clock_input
Xdiv2m ph6 ph2 vss vss vdd vss div2_clock_input
Xdiv2s ph2 ph6 vss vss vdd vss div2_clock_input
Xdiv3m ph7 ph3 vss vss vdd vss div2_clock_input
Xdiv3s ph3 ph7 vss vss vdd vss div2_clock_input

* samplers
Xs0 sclk ph0 ph4 s0 s0b vdd vss saff
Xs1 sclk ph1 ph5 s1 s1b vdd vss saff
Xs2 sclk ph2 ph6 s2 s2b vdd vss saff
Xs3 sclk ph3 ph7 s3 s3b vdd vss saff

* full-rate clock, with input-stage dummies on pairs 1 to 3
Xconv ph4 ph0 dco_clk vdd vss cml2cmos
Xconv1 ph5 ph1 dummy1 vdd vss cml2cmos_input
Xconv2 ph6 ph2 dummy2 vdd vss cml2cmos_input
Xconv3 ph7 ph3 dummy3 vdd vss cml2cmos_input

* divide-by-2 on phase 0
Xmaster ph4 ph0 div_n div_p mq mqb vdd vss div2_latch
Xslave ph0 ph4 mq mqb div_p div_n vdd vss div2_latch

* count and retiming
Xcount div_p div_n b0 b1 b2 b3 b4 vdd vss counter
Xretime dco_clk rclk ckr vdd vss retimer
Xreg ckr b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 vdd vss count_reg
.ends tdc
