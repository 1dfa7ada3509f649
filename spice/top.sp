* naiphase analog top level: the dco and tdc levels

.subckt naiphase_analog b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 en fref
+ s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss dco
xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr vdd vss tdc
.ends naiphase_analog
