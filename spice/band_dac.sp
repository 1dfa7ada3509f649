* band_dac: 5-bit binary current DAC plus a 39-unit offset into the cascoded tail diode
.subckt band_dac b0 b1 b2 b3 b4 iref vbn vbc vdd vss

* reference input
N1 iref iref vss vss nmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ input diode, near 0.35 V at 10 uA
N2 pd iref vss vss nmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ 1:1 copy of the input
N3 pd pd vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ PMOS diode, one fin carries a unit of 1.25 uA

* offset, always on
N4 vbn pd vdd vdd pmos_lvt l=40n nfin=39 asej=4.63e-14 adej=4.63e-14 psej=2.19e-06 pdej=2.19e-06   $ 39 units

* bit 0
NI0n bb0 b0 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI0p bb0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU0 u0 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ 1 unit
NW0 vbn bb0 u0 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ switch, as wide as its unit

* bit 1
NI1n bb1 b1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI1p bb1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU1 u1 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ 2 units
NW1 vbn bb1 u1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ switch, as wide as its unit

* bit 2
NI2n bb2 b2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI2p bb2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU2 u2 pd vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ 4 units
NW2 vbn bb2 u2 vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ switch, as wide as its unit

* bit 3
NI3n bb3 b3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI3p bb3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU3 u3 pd vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ 8 units
NW3 vbn bb3 u3 vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ switch, as wide as its unit

* bit 4
NI4n bb4 b4 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI4p bb4 b4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU4 u4 pd vdd vdd pmos_lvt l=40n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ 16 units
NW4 vbn bb4 u4 vdd pmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ switch, as wide as its unit

* cascoded diode, an eighth of a ring tail
N5 vbn vbc y vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ cascode, an eighth of the ring cascode
N6 y vbn vss vss nmos_lvt l=40n nfin=48 asej=5.7e-14 adej=5.7e-14 psej=2.68e-06 pdej=2.68e-06   $ tail replica, an eighth of a ring tail

* cascode gate from a fixed copy of iref
N7 vbc pd vdd vdd pmos_lvt l=40n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=1.17e-06 pdej=1.17e-06   $ 20 units, fixed whatever the band
N8 vbc vbc z vss nmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ denser than the ring cascode, sets vbc a little high
N9 z vbc vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ triode, its drop holds the tail above vdsat

* bypass
Cbn vbn vss {1p*cscale}
Cbc vbc vss {1p*cscale}

Cw_pd pd vss {0.15f*wire*cscale}
Cw_vbn vbn vss {0.15f*wire*cscale}
Cw_vbc vbc vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_z z vss {0.15f*wire*cscale}
Cw_u0 u0 vss {0.15f*wire*cscale}
Cw_u1 u1 vss {0.15f*wire*cscale}
Cw_u2 u2 vss {0.15f*wire*cscale}
Cw_u3 u3 vss {0.15f*wire*cscale}
Cw_u4 u4 vss {0.15f*wire*cscale}
Cw_bb0 bb0 vss {0.15f*wire*cscale}
Cw_bb1 bb1 vss {0.15f*wire*cscale}
Cw_bb2 bb2 vss {0.15f*wire*cscale}
Cw_bb3 bb3 vss {0.15f*wire*cscale}
Cw_bb4 bb4 vss {0.15f*wire*cscale}
.ends band_dac
