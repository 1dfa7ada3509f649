* retimer: fref, delayed to match cml2cmos, brought onto the full-rate clock

* True single-phase flop, clocked at the DCO rate
* y is precharged high while ck is low, so on every rising ck the stage-3 stack conducts until
* stage 2 has pulled y down. With a stage-2 stack no wider than stage 3's, qb drooped to 0.17 V
* and q rose to 0.39 V on every DCO rise at ss, a runt on ckr and on the second flop's input.
.subckt retimer_flop d ck q qb vdd vss
N1 a d vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 1, first decision on an asynchronous input
N2 x ck a vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N3 x d vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N4 y ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 2 precharge
N5 y x b vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ stack of two, 4 fins so that y falls before stage 3 can pull qb down
N6 b ck vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ stack of two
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

* The same flop with a wider third stage and output, to drive count_reg's clock
.subckt retimer_drive_flop d ck q qb vdd vss
N1 a d vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 1
N2 x ck a vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N3 x d vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N4 y ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, stage 2 precharge
N5 y x b vss nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=4.12e-07 pdej=4.12e-07    $ stack of two, 6 fins so that y falls before the wide stage 3 pulls qb down
N6 b ck vss vss nmos_lvt l=20n nfin=6 asej=7.128e-15 adej=7.128e-15 psej=4.12e-07 pdej=4.12e-07    $ stack of two
N7 qb y vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ stage 3, drives the wide output inverter
N8 qb ck c vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ stack of two, sets the rise of ckr
N9 c y vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ stack of two
N10 q qb vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ ckr falls untimed
N11 q qb vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ ckr rise into 23 clock fins of count_reg
Cw_a a vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_b b vss {0.15f*wire*cscale}
Cw_c c vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends retimer_drive_flop

.subckt retimer ck d q vdd vss

* The first flop decides on a copy of the clock four gates late. Against dco_clk alone rclk came
* 25 to 35 ps after the wrap at ss, so the first flop decided early and ckr came that much later.
N1 ck1 ck vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N2 ck1 ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N3 ck2 ck1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N4 ck2 ck1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N5 ck3 ck2 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, delay stage
N6 ck3 ck2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N7 ckd ck3 vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ drives the first flop's 6 clock fins
N8 ckd ck3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N7
Cw_ck1 ck1 vss {0.15f*wire*cscale}
Cw_ck2 ck2 vss {0.15f*wire*cscale}
Cw_ck3 ck3 vss {0.15f*wire*cscale}
Cw_ckd ckd vss {0.15f*wire*cscale}

* The second flop gives the first one most of a DCO period to settle.
X1 d ckd r1 r1b vdd vss retimer_flop
X2 r1 ck q r2b vdd vss retimer_drive_flop
.ends retimer
