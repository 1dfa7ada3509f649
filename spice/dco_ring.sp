* dco_ring: four delay stages with one crossed connection
.subckt dco_ring r0p r0n r1p r1n r2p r2n r3p r3n vbn vbc vbp vfp vfn en vdd vss

* stages, crossed at stage 0
X0 r3n r3p r0p r0n vbn vbc vbp vfp vfn vdd vss dco_cell
X1 r0p r0n r1p r1n vbn vbc vbp vfp vfn vdd vss dco_cell
X2 r1p r1n r2p r2n vbn vbc vbp vfp vfn vdd vss dco_cell
X3 r2p r2n r3p r3n vbn vbc vbp vfp vfn vdd vss dco_cell

* enable driver
N1n enb en vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ drives eight pull-down gates
N1p enb en vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ drives eight pull-down gates

* bias pull-downs, off the stack
N2 vbn enb vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ sinks the band current with vbn near ground
N3 vbc enb vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ sinks the cascode bias branch
N4 vfp enb vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ sinks the fine current
N5 vfn enb vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ sinks the fine current

* stop device and dummies
NS0 r0p vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node
NS1 r0n enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ holds r0n low when disabled, so the ring restarts from a known side
NS2 r1p vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node
NS3 r1n vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node
NS4 r2p vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node
NS5 r2n vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node
NS6 r3p vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node
NS7 r3n vss vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ dummy, equal load on every node

Cw_enb enb vss {0.15f*wire*cscale}
.ends dco_ring
