* retimer: fref, delayed to match cml2cmos, brought onto the full-rate clock

* True single-phase flop, clocked at the DCO rate
.subckt retimer_flop d ck q qb vdd vss
N1 a d vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 1, first decision on an asynchronous input
N2 x ck a vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N3 x d vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N4 y ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 2 precharge
N5 y x b vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two, 2 fins to match the precharge
N6 b ck vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two
N7 qb y vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 3
N8 qb ck c vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two
N9 c y vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two
N10 q qb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ output inverter, minimum
N11 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ output inverter, minimum
Cw_a a vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_b b vss {0.15f*wire*cscale}
Cw_c c vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends retimer_flop

.subckt retimer ck d q vdd vss
* The second flop gives the first one a whole DCO period to settle.
X1 d ck r1 r1b vdd vss retimer_flop
X2 r1 ck q r2b vdd vss retimer_flop
.ends retimer
