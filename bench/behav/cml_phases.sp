* cml_phases: behavioural eight-phase CML source for benches, never a cell
* Phase k crosses upward at delay + k/(8 freq) plus whole periods, from the second period on.
* Each side swings down from vdd - top by swing, with linear edges of rise/freq (0 to 100 %),
* and reaches its pin through rs.
.subckt cml_phases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss freq=4e9 delay=0 swing=0.25 top=0.02 rise=0.25 rs=200
.param period={1/freq}
.param edge={rise/freq}
.param width={0.5/freq-rise/freq}
V0 vdd s0 pulse({top+swing} {top} {delay-edge/2+1.0/freq} {edge} {edge} {width} {period})
V1 vdd s1 pulse({top+swing} {top} {delay-edge/2+1.125/freq} {edge} {edge} {width} {period})
V2 vdd s2 pulse({top+swing} {top} {delay-edge/2+1.25/freq} {edge} {edge} {width} {period})
V3 vdd s3 pulse({top+swing} {top} {delay-edge/2+1.375/freq} {edge} {edge} {width} {period})
V4 vdd s4 pulse({top+swing} {top} {delay-edge/2+1.5/freq} {edge} {edge} {width} {period})
V5 vdd s5 pulse({top+swing} {top} {delay-edge/2+1.625/freq} {edge} {edge} {width} {period})
V6 vdd s6 pulse({top+swing} {top} {delay-edge/2+1.75/freq} {edge} {edge} {width} {period})
V7 vdd s7 pulse({top+swing} {top} {delay-edge/2+1.875/freq} {edge} {edge} {width} {period})
R0 s0 ph0 {rs}
R1 s1 ph1 {rs}
R2 s2 ph2 {rs}
R3 s3 ph3 {rs}
R4 s4 ph4 {rs}
R5 s5 ph5 {rs}
R6 s6 ph6 {rs}
R7 s7 ph7 {rs}
.ends cml_phases
