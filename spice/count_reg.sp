* count_reg: static register of the count, clocked by ckr

* Master-slave flop with clocked-inverter keepers, since ckr runs at the reference rate and a
* dynamic node would leak away within the 4 ns period at 110 C.
.subckt count_reg_flop d ck ckb q vdd vss
N1 d ckb m vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master pass gate, minimum
N2 d ck m vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master pass gate, minimum
N3 mb m vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N4 mb m vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N5 m mb fn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master keeper, minimum
N6 fn ck vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is high
N7 m mb fp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master keeper, minimum
N8 fp ckb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is high
N9 mb ck s vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave pass gate, minimum
N10 mb ckb s vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave pass gate, minimum
N11 q s vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives the output wire
N12 q s vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N11
N13 s q gn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave keeper, minimum
N14 gn ckb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is low
N15 s q gp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ slave keeper, minimum
N16 gp ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is low
Cw_m m vss {0.15f*wire*cscale}
Cw_mb mb vss {0.15f*wire*cscale}
Cw_fn fn vss {0.15f*wire*cscale}
Cw_fp fp vss {0.15f*wire*cscale}
Cw_s s vss {0.15f*wire*cscale}
Cw_gn gn vss {0.15f*wire*cscale}
Cw_gp gp vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
.ends count_reg_flop

.subckt count_reg ck d0 d1 d2 d3 d4 q0 q1 q2 q3 q4 vdd vss

* clock buffer
N1 ckb ck vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives 15 gate fins
N2 ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N1
N3 cki ckb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives 15 gate fins
N4 cki ckb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N3

X0 d0 cki ckb q0 vdd vss count_reg_flop
X1 d1 cki ckb q1 vdd vss count_reg_flop
X2 d2 cki ckb q2 vdd vss count_reg_flop
X3 d3 cki ckb q3 vdd vss count_reg_flop
X4 d4 cki ckb q4 vdd vss count_reg_flop

Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_cki cki vss {0.15f*wire*cscale}
.ends count_reg
