* saff: StrongARM sampler with NOR SR latch
.subckt saff clk inp inn q qb vdd vss

* tail and input pair
N1 tail clk vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ tail, pulls the pair hard at the edge
* Two parallel instances a side halve the pair's threshold variance. At 10 mV a device one instance would
* give about 14 mV of offset, near 2 ps at 4 GHz before the latch adds its share.
N2 x1 inp tail vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ pair, instance a of 2
N3 x1 inp tail vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ pair, instance b of 2
N4 x2 inn tail vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ pair, instance a of 2
N5 x2 inn tail vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ pair, instance b of 2

* regenerative latch
N6 o1 o2 x1 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ half the pair fins, sets regeneration speed
N7 o2 o1 x2 vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ matches N6
N8 o1 o2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ restores the high side to vdd
N9 o2 o1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ matches N8

* precharge
N10 o1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, 2 ns to precharge
N11 o2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N12 x1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, clears the pair's memory
N13 x2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum

* Inverters isolate the latch nodes from the SR latch. A NAND latch on o1 and o2 loads them by its
* own state and gave about 8 mV of hysteresis (1 ps at 4 GHz).
N14 p1 o1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum, light load on the latch node
N15 p1 o1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N16 p2 o2 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ matches N14
N17 p2 o2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ matches N15

* SR latch, holds through precharge
N18 r1 p1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ nor stack of two, 2 fins
N19 qb q r1 vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ nor stack of two
N20 qb p1 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ reset side, minimum
N21 qb q vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ minimum
N22 r2 p2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ mirror of N18
N23 q qb r2 vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ mirror of N19
N24 q p2 vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ mirror of N20
N25 q qb vss vss nmos_lvt l=20n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=1.42e-07 pdej=1.42e-07    $ mirror of N21

* wire loads
Cw_tail tail vss {0.15f*wire*cscale}
Cw_x1 x1 vss {0.15f*wire*cscale}
Cw_x2 x2 vss {0.15f*wire*cscale}
Cw_o1 o1 vss {0.15f*wire*cscale}
Cw_o2 o2 vss {0.15f*wire*cscale}
Cw_p1 p1 vss {0.15f*wire*cscale}
Cw_p2 p2 vss {0.15f*wire*cscale}
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_qb qb vss {0.15f*wire*cscale}
.ends saff
