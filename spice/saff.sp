* saff: StrongARM sampler with NAND SR latch
.subckt saff clk inp inn q qb vdd vss

* tail and input pair
N1 tail clk vss vss nmos_lvt l=20n nfin=16 asej=1.9008e-14 adej=1.9008e-14 psej=9.52e-07 pdej=9.52e-07    $ tail, wide for regeneration speed at ss
* Two parallel instances a side halve the pair's threshold variance.
N2 x1 inp tail vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ pair, instance a of 2, 3 fins keep up with the tail
N3 x1 inp tail vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ pair, instance b of 2
N4 x2 inn tail vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ pair, instance a of 2
N5 x2 inn tail vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ pair, instance b of 2

* regenerative latch
N6 o1 o2 x1 vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ cross pair, instance a of 2, sets regeneration speed
N7 o1 o2 x1 vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ cross pair, instance b of 2, halves its offset share
N8 o2 o1 x2 vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ matches N6
N9 o2 o1 x2 vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ matches N7
N10 o1 o2 vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ restores the high side to vdd
N11 o2 o1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ matches N10

* precharge
N12 o1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, 2 ns to precharge
N13 o2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N14 x1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, clears the pair's memory
N15 x2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum

* SR latch, holds through precharge
* Keep the NMOS driven by o1 or o2 at the bottom of its stack. Its channel then sits at 0 V in either held
* state, so the latch loads o1 and o2 alike and adds no hysteresis. At the top of the stack its channel
* would follow the held state.
N16 q o1 vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ sets q one gate after o1, drives the logic load
N17 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, holds q high
N18 m1 o1 vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ bottom of stack, kept off the state-dependent node
N19 q qb m1 vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ resets q, wider as it is the later edge
N20 qb o2 vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ mirror of N16
N21 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ mirror of N17
N22 m2 o2 vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ mirror of N18
N23 qb q m2 vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ mirror of N19

* wire loads
Cw_tail tail vss {0.15f*wire*cscale}
Cw_x1 x1 vss {0.15f*wire*cscale}
Cw_x2 x2 vss {0.15f*wire*cscale}
Cw_o1 o1 vss {0.15f*wire*cscale}
Cw_o2 o2 vss {0.15f*wire*cscale}
Cw_m1 m1 vss {0.15f*wire*cscale}
Cw_m2 m2 vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends saff
