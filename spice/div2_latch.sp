* div2_latch: saturated-type latch of the first divide-by-2
* The CML clock is AC coupled onto gates biased near threshold, because at its own common mode
* (about vdd - 0.15 V) a grounded clock pair never turns off and the divider rings on its own.
* Clock input of one latch: bias, coupling and the two clock switches. The tdc level puts two of
* these, drains grounded, on every phase pair that carries no divider.
.subckt div2_clock_input ck ckb t1 t2 vdd vss
N1 vb vss vdd vdd pmos_lvt l=100n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ long pull-up, a few uA into the diode
N2 vb vb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ diode, sets the clock gates just above threshold at every corner
R1 vb g1 {500k*rscale} tc1=200e-6
R2 vb g2 {500k*rscale} tc1=200e-6
C1 ck g1 {3f*cscale}
C2 ckb g2 {3f*cscale}

N3 t1 g1 vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ track switch, sized for 5.4 GHz at ss
N4 t2 g2 vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ hold switch, equal to N3
Cw_vb vb vss {0.15f*wire*cscale}
Cw_g1 g1 vss {0.15f*wire*cscale}
Cw_g2 g2 vss {0.15f*wire*cscale}
.ends div2_clock_input

.subckt div2_latch ck ckb d db q qb vdd vss

* clock input
Xclock ck ckb t1 t2 vdd vss div2_clock_input

* track and hold pairs
N5 qb d t1 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ track pair
N6 q db t1 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N5
N7 qb q t2 vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ hold pair at twice the track fins, stops self-oscillation on slow clock edges
N8 q qb t2 vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ equal to N7

* loads
N9 q vss vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ weak against the stack, low level near 0.15 V
N10 qb vss vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ equal to N9

* wire loads
Cw_t1 t1 vss {0.15f*wire*cscale}
Cw_t2 t2 vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends div2_latch
