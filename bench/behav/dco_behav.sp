* Behavioural eight-phase DCO for loop bring-up (bench code, never a cell)

* Same pins as the dco level. Frequency is linear in the fine code around fine 64 and scales with
* the band current (39 + band units), and it follows the fine code through one pole of tau.
* fcenter, fstep and tau are fitted to the transistor DCO by the loop bench. The trim bits are
* read by nothing.
.subckt dco_behav b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
+ params: fcenter=4e9 fstep=2.5e6 bandc=16 tau=1e-15 drop=0.15 swing=0.25 rout=100

* codes from CMOS levels
Bband band vss V = u(V(b0,vss)-V(vdd,vss)/2) + 2*u(V(b1,vss)-V(vdd,vss)/2)
+ + 4*u(V(b2,vss)-V(vdd,vss)/2) + 8*u(V(b3,vss)-V(vdd,vss)/2) + 16*u(V(b4,vss)-V(vdd,vss)/2)
Bfine read vss V = u(V(f0,vss)-V(vdd,vss)/2) + 2*u(V(f1,vss)-V(vdd,vss)/2)
+ + 4*u(V(f2,vss)-V(vdd,vss)/2) + 8*u(V(f3,vss)-V(vdd,vss)/2) + 16*u(V(f4,vss)-V(vdd,vss)/2)
+ + 32*u(V(f5,vss)-V(vdd,vss)/2) + 64*u(V(f6,vss)-V(vdd,vss)/2)
Benable on vss V = u(V(en,vss)-V(vdd,vss)/2)

* fine DAC pole
Rpole read fine {tau*1e12}
Cpole fine vss 1p

* frequency in GHz
Bfreq freq vss V = V(on,vss) * (39 + V(band,vss)) / (39 + bandc)
+ * (fcenter + fstep * (V(fine,vss) - 64)) * 1e-9

* Phase in cycles: 1 nF charged by freq (GHz) times 1 A/V. The charge starts with the
* transient, because the operating point of an integrator with a leak would sit at I times R
* (u(0) is 0.5 in ngspice).
Cphase phase vss 1e-9
Rphase phase vss 1e15
Bphase vss phase I = V(freq,vss) * u(time - 1e-15)

* CML outputs around vdd - drop; phase k lags phase 0 by k/8 of a cycle
.param pi2 = 6.283185307179586
Bo0 o0 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 0/8)))
Bo1 o1 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 1/8)))
Bo2 o2 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 2/8)))
Bo3 o3 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 3/8)))
Bo4 o4 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 4/8)))
Bo5 o5 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 5/8)))
Bo6 o6 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 6/8)))
Bo7 o7 vss V = V(vdd,vss) - drop + swing/2 * tanh(2 * sin(pi2 * (V(phase,vss) - 7/8)))
R0 o0 ph0 {rout}
R1 o1 ph1 {rout}
R2 o2 ph2 {rout}
R3 o3 ph3 {rout}
R4 o4 ph4 {rout}
R5 o5 ph5 {rout}
R6 o6 ph6 {rout}
R7 o7 ph7 {rout}
.ends dco_behav
