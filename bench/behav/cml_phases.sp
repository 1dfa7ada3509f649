* cml_phases: behavioural eight-phase CML source for benches, never a cell
* Each side is a squashed sine from vdd - top down by swing, behind rs. Phase k rises at delay + k/(8 freq).
* sharp=0.93 gives the crossing slope of linear edges a quarter period long. rise is kept for old instances and unused.
.subckt cml_phases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss freq=4e9 delay=0 swing=0.25 top=0.02 rise=0.25 rs=200 sharp=0.93
.param omega={6.283185307179586*freq}
.param eighth={0.125/freq}
.param middle={top+swing/2}
.param amplitude={swing/2/tanh(sharp)}

* No breakpoints, so the step control follows the edges instead of restarting at every corner
B0 s0 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay)))
B1 s1 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 1*eighth)))
B2 s2 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 2*eighth)))
B3 s3 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 3*eighth)))
B4 s4 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 4*eighth)))
B5 s5 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 5*eighth)))
B6 s6 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 6*eighth)))
B7 s7 vss v = v(vdd, vss) - middle + amplitude*tanh(sharp*sin(omega*(time - delay - 7*eighth)))

R0 s0 ph0 {rs}
R1 s1 ph1 {rs}
R2 s2 ph2 {rs}
R3 s3 ph3 {rs}
R4 s4 ph4 {rs}
R5 s5 ph5 {rs}
R6 s6 ph6 {rs}
R7 s7 ph7 {rs}
.ends cml_phases
