* load_bias: replica of one side of the load at the cell's whole current
.subckt load_bias vbn vbc vfp vfn vbp vdd vss

* replica load, an eighth of one side
N1 vbp vbp vdd vdd pmos_lvt l=40n nfin=67 asej=7.96e-14 adej=7.96e-14 psej=3.71e-06 pdej=3.71e-06   $ an eighth of the diode half
N2 vbp vbp vdd vdd pmos_lvt l=40n nfin=67 asej=7.96e-14 adej=7.96e-14 psej=3.71e-06 pdej=3.71e-06   $ an eighth of the biased half

* an eighth of the cell current
N3 vbp vbc y vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ cascode, an eighth of the ring cascode
N4 y vbn vss vss nmos_lvt l=40n nfin=48 asej=5.7e-14 adej=5.7e-14 psej=2.68e-06 pdej=2.68e-06   $ an eighth of the ring tail
N5 vbp vfp vss vss nmos_lvt l=40n nfin=6 asej=7.13e-15 adej=7.13e-15 psej=4.12e-07 pdej=4.12e-07   $ an eighth of the fine source
N6 vbp vfn vss vss nmos_lvt l=20n nfin=3 asej=3.56e-15 adej=3.56e-15 psej=2.5e-07 pdej=2.5e-07   $ an eighth of the latch tail

* bypass to vdd
Cbp vbp vdd {1p*cscale}

Cw_vbp vbp vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
.ends load_bias
