* count_reg: static register of the count, clocked by ckr

* Master-slave flop with clocked keepers, since ckr runs at the reference rate and a dynamic node
* would leak away within the 4 ns period at 110 C. The slave is a clocked inverter on the output,
* so a count bit changes one gate after ckr.
.subckt count_reg_flop d ck cki ckb q vdd vss
N1 d ckb m vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master pass gate, minimum
N2 d cki m vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master pass gate, minimum
N3 mb m vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives the slave stack
N4 mb m vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N3
N5 m mb fn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master keeper, minimum
N6 fn cki vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is high
N7 m mb fp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ master keeper, minimum
N8 fp ckb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ keeper enabled while ck is high

* slave: clocked inverter straight onto the output
N9 q ck sn vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ on the register clock itself, no buffer in the falling path
N10 sn mb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two
N11 q ckb sp vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ opens one gate after the clock
N12 sp mb vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stack of two

* output keeper, enabled while ck is low
N13 qk q vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N14 qk q vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N15 q ckb gn vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N16 gn qk vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N17 q ck gp vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ off with the slave's NMOS, so the keeper never fights a falling output
N18 gp qk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
Cw_m m vss {0.15f*wire*cscale}
Cw_mb mb vss {0.15f*wire*cscale}
Cw_fn fn vss {0.15f*wire*cscale}
Cw_fp fp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_sp sp vss {0.15f*wire*cscale}
Cw_qk qk vss {0.15f*wire*cscale}
Cw_gn gn vss {0.15f*wire*cscale}
Cw_gp gp vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
.ends count_reg_flop

.subckt count_reg ck d0 d1 d2 d3 d4 q0 q1 q2 q3 q4 vdd vss

* clock buffer
N1 ckb ck vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ drives 25 gate fins and N3, N4
N2 ckb ck vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ equal to N1
N3 cki ckb vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ drives 10 gate fins, closes the master soon after ck rises
N4 cki ckb vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ equal to N3

X0 d0 ck cki ckb q0 vdd vss count_reg_flop
X1 d1 ck cki ckb q1 vdd vss count_reg_flop
X2 d2 ck cki ckb q2 vdd vss count_reg_flop
X3 d3 ck cki ckb q3 vdd vss count_reg_flop
X4 d4 ck cki ckb q4 vdd vss count_reg_flop

Cw_ckb ckb vss {0.15f*wire*cscale}
Cw_cki cki vss {0.15f*wire*cscale}
.ends count_reg
