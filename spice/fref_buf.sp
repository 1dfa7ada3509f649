* fref_buf: reference buffer tree for the samplers, the retimer and the logic clock
.subckt fref_buf fref sclk rclk clk vdd vss

* input stages
N1 a1 fref vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ small pin load
N2 a1 fref vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N1, pmos is as strong here
N3 a2 a1 vss vss nmos_lvt l=20n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=3.58e-07 pdej=3.58e-07    $ fan-out of about 3
N4 a2 a1 vdd vdd pmos_lvt l=20n nfin=5 asej=5.94e-15 adej=5.94e-15 psej=3.58e-07 pdej=3.58e-07    $ equal to N3

* sampler clock, four StrongARM tails and precharges
N5 a3 a2 vss vss nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=4.12e-07 pdej=4.12e-07    $ predriver
N6 a3 a2 vdd vdd pmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=4.12e-07 pdej=4.12e-07    $ equal to N5
N7 sclk a3 vss vss nmos_lvt l=20n nfin=16 asej=1.9008e-14 adej=1.9008e-14 psej=9.52e-07 pdej=9.52e-07    $ 80 gate fins of load, edge under 20 ps at ss
N8 sclk a3 vdd vdd pmos_lvt l=20n nfin=16 asej=1.9008e-14 adej=1.9008e-14 psej=9.52e-07 pdej=9.52e-07    $ equal to N7

* logic clock
N9 b1 a2 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ predriver
N10 b1 a2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N9
N11 clk b1 vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ drives the logic's clock pin
N12 clk b1 vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ equal to N11

* Retimer delay. The chain after a2 is set to the sampler clock delay plus the cml2cmos delay and the
* retimer flop's setup, so the retimer decides at the fraction wrap rather than a step after it. The
* 0.2 fF loads trim the chain without more stages.
N13 d1 a2 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N14 d1 a2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N15 d2 d1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N16 d2 d1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N17 d3 d2 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N18 d3 d2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N21 d4 d3 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N22 d4 d3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
Cd4 d4 vss {0.2f*cscale}
N23 d5 d4 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N24 d5 d4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
Cd5 d5 vss {0.2f*cscale}
N25 d6 d5 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N26 d6 d5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
Cd6 d6 vss {0.2f*cscale}
N27 d7 d6 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N28 d7 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
Cd7 d7 vss {0.2f*cscale}
N19 rclk d7 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives one flop input
N20 rclk d7 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N19

* wire loads
* The input net needs its own load. The bench drives it through 50 ohm, and with gate charge alone
* its time constant is about 10 fs, on which ngspice's trapezoidal steps ring and stall at ff.
Cw_fref fref vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_sclk sclk vss {0.15f*wire*cscale}
Cw_b1 b1 vss {0.15f*wire*cscale}
Cw_clk clk vss {0.15f*wire*cscale}
Cw_d1 d1 vss {0.15f*wire*cscale}
Cw_d2 d2 vss {0.15f*wire*cscale}
Cw_d3 d3 vss {0.15f*wire*cscale}
Cw_d4 d4 vss {0.15f*wire*cscale}
Cw_d5 d5 vss {0.15f*wire*cscale}
Cw_d6 d6 vss {0.15f*wire*cscale}
Cw_d7 d7 vss {0.15f*wire*cscale}
Cw_rclk rclk vss {0.15f*wire*cscale}
.ends fref_buf
