* counter: divide-by-2 output buffer and four-bit synchronous counter above it

* Static master-slave flop. The counter must hold through any pause of the divider, and its
* complement output qb is the slave node, which is always driven.
.subckt counter_flop d ck ckb q qb vdd vss
N1 d ckb m vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master pass gate, minimum
N2 d ck m vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master pass gate, minimum
N3 mb m vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N4 mb m vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N5 m mb fn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master keeper, minimum
N6 fn ck vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is high
N7 m mb fp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master keeper, minimum
N8 fp ckb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is high
N9 mb ck qb vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave pass gate, minimum
N10 mb ckb qb vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave pass gate, minimum
N11 q qb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives the output wire
N12 q qb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N11
N13 qb q gn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave keeper, minimum
N14 gn ckb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is low
N15 qb q gp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave keeper, minimum
N16 gp ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is low
Cw_m m vss {0.15f*wire*cscale}
Cw_mb mb vss {0.15f*wire*cscale}
Cw_fn fn vss {0.15f*wire*cscale}
Cw_fp fp vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
Cw_gn gn vss {0.15f*wire*cscale}
Cw_gp gp vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
.ends counter_flop

.subckt counter dp dn b0 b1 b2 b3 b4 vdd vss

* divider output to CMOS
N1 u dp vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ same load on dp as N5 puts on dn
N2 u dp vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ equal to N1
N3 b0 u vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives one register flop
N4 b0 u vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N3
N5 ckb dn vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ drives 16 clock gate fins and N7
N6 ckb dn vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ equal to N5
N7 ck ckb vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ drives 16 clock gate fins
N8 ck ckb vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ equal to N7

* The counter steps when b0 falls, so its clock is the complement of the divider output.
X1 q1b ck ckb b1 q1b vdd vss counter_flop
X2 d2 ck ckb b2 q2b vdd vss counter_flop
X3 d3 ck ckb b3 q3b vdd vss counter_flop
X4 d4 ck ckb b4 q4b vdd vss counter_flop

* bit 2 toggles when bit 1 is set
N9 d2 b1 q2b vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ pass q2b while b1 is set, minimum
N10 d2 q1b q2b vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N11 d2 q1b b2 vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ pass b2 while b1 is clear, minimum
N12 d2 b1 b2 vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum

* bit 3 toggles when bits 1 and 2 are set
N13 n3 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ nand, minimum
N14 n3 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ nand, minimum
N15 n3 b1 m3 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two
N16 m3 b2 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two
N17 t3 n3 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N18 t3 n3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N19 d3 t3 q3b vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N20 d3 n3 q3b vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N21 d3 n3 b3 vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N22 d3 t3 b3 vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum

* bit 4 toggles when bits 1 to 3 are set
N23 n4 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ nand, minimum
N24 n4 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ nand, minimum
N25 n4 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ nand, minimum
N26 n4 b1 m4 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of three, 2 fins
N27 m4 b2 k4 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of three
N28 k4 b3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of three
N29 t4 n4 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N30 t4 n4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N31 d4 t4 q4b vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N32 d4 n4 q4b vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N33 d4 n4 b4 vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N34 d4 t4 b4 vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum

* wire loads
Cw_u u vss {0.15f*wire*cscale}
Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_b0 b0 vss {0.15f*wire*cscale}
Cw_ck ck vss {0.15f*wire*cscale}
Cw_d2 d2 vss {0.15f*wire*cscale}
Cw_n3 n3 vss {0.15f*wire*cscale}
Cw_m3 m3 vss {0.15f*wire*cscale}
Cw_t3 t3 vss {0.15f*wire*cscale}
Cw_d3 d3 vss {0.15f*wire*cscale}
Cw_n4 n4 vss {0.15f*wire*cscale}
Cw_m4 m4 vss {0.15f*wire*cscale}
Cw_k4 k4 vss {0.15f*wire*cscale}
Cw_t4 t4 vss {0.15f*wire*cscale}
Cw_d4 d4 vss {0.15f*wire*cscale}
.ends counter
