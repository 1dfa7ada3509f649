* fine_dac: 7-bit current steering between the fine source and the latch tail
.subckt fine_dac f0 f1 f2 f3 f4 f5 f6 vbn vbc vfp vfn vdd vss

* Every PMOS source is cascoded on vpf, which is made against vdd and bypassed to vdd.

* N2, N3 and N6 are arrays of parallel instances, one line each, for matching. Junction areas
* and perimeters are the single device's shared out.

* copy of the band current
N1 pf vbc x vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode, same density as the band DAC
N2 x vbn vss vss nmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ 4/48 of the band DAC diode, sets the fine share; 4 x 1 fin for matching
N2_2 x vbn vss vss nmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ copy of vbn
N2_3 x vbn vss vss nmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ copy of vbn
N2_4 x vbn vss vss nmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ copy of vbn
N3 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ 1.25 fins a unit, 127 steered plus 8 offset; 13 x 13 fins for matching
N3_2 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_3 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_4 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_5 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_6 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_7 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_8 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_9 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_10 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_11 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_12 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.546e-14 adej=1.546e-14 psej=7.085e-07 pdej=7.085e-07   $ PMOS diode
N3_13 pf pf vdd vdd pmos_lvt l=40n nfin=13 asej=1.548e-14 adej=1.548e-14 psej=7.08e-07 pdej=7.08e-07   $ PMOS diode

* PMOS cascode gate: diode on a triode device
NS sk vbn vss vss nmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ a quarter of N2
NKS vpf vbc sk vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ cascode, same density as N1
NPK vpf vpf wt vdd pmos_lvt l=20n nfin=42 asej=4.99e-14 adej=4.99e-14 psej=2.36e-06 pdej=2.36e-06   $ unit density at a quarter of the N3 current
NPT wt vpf vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ triode, its drop is the unit drain drop

* offsets keep both diodes alive
N4 op pf vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ 4 units always to the pair side
NCP vfp vpf op vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode
N5 on pf vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ 4 units always to the latch side
NCN vfn vpf on vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode

* bit 0
NI0n fb0 f0 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI0p fb0 f0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ0n fd0 fb0 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ0p fd0 fb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU0 a0 pf vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ 1 unit
NC0 u0 vpf a0 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ cascode, unit density
NP0 vfp fb0 u0 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ steers to the pair side, as wide as its unit
NN0 vfn fd0 u0 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ steers to the latch side

* bit 1
NI1n fb1 f1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI1p fb1 f1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ1n fd1 fb1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ1p fd1 fb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU1 a1 pf vdd vdd pmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ 2 units
NC1 u1 vpf a1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ cascode, unit density
NP1 vfp fb1 u1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ steers to the pair side, as wide as its unit
NN1 vfn fd1 u1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ steers to the latch side

* bit 2
NI2n fb2 f2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI2p fb2 f2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ2n fd2 fb2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ2p fd2 fb2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU2 a2 pf vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ 4 units
NC2 u2 vpf a2 vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode, unit density
NP2 vfp fb2 u2 vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ steers to the pair side, as wide as its unit
NN2 vfn fd2 u2 vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ steers to the latch side

* bit 3
NI3n fb3 f3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI3p fb3 f3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ3n fd3 fb3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ3p fd3 fb3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU3 a3 pf vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ 8 units
NC3 u3 vpf a3 vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ cascode, unit density
NP3 vfp fb3 u3 vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ steers to the pair side, as wide as its unit
NN3 vfn fd3 u3 vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ steers to the latch side

* bit 4
NI4n fb4 f4 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI4p fb4 f4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ4n fd4 fb4 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ4p fd4 fb4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU4 a4 pf vdd vdd pmos_lvt l=40n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ 16 units
NC4 u4 vpf a4 vdd pmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ cascode, unit density
NP4 vfp fb4 u4 vdd pmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ steers to the pair side, as wide as its unit
NN4 vfn fd4 u4 vdd pmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ steers to the latch side

* bit 5
NI5n fb5 f5 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI5p fb5 f5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ5n fd5 fb5 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ5p fd5 fb5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU5 a5 pf vdd vdd pmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ 32 units
NC5 u5 vpf a5 vdd pmos_lvt l=20n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ cascode, unit density
NP5 vfp fb5 u5 vdd pmos_lvt l=20n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ steers to the pair side, as wide as its unit
NN5 vfn fd5 u5 vdd pmos_lvt l=20n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ steers to the latch side

* bit 6
NI6n fb6 f6 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI6p fb6 f6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ6n fd6 fb6 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NJ6p fd6 fb6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU6 a6 pf vdd vdd pmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ 64 units
NC6 u6 vpf a6 vdd pmos_lvt l=20n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ cascode, unit density
NP6 vfp fb6 u6 vdd pmos_lvt l=20n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ steers to the pair side, as wide as its unit
NN6 vfn fd6 u6 vdd pmos_lvt l=20n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ steers to the latch side

* output diodes, an eighth of the ring devices
N6 vfp vfp vss vss nmos_lvt l=40n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=6.867e-08 pdej=6.867e-08   $ an eighth of the fine source; 6 x 1 fin for matching
N6_2 vfp vfp vss vss nmos_lvt l=40n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=6.867e-08 pdej=6.867e-08   $ fine diode
N6_3 vfp vfp vss vss nmos_lvt l=40n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=6.867e-08 pdej=6.867e-08   $ fine diode
N6_4 vfp vfp vss vss nmos_lvt l=40n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=6.867e-08 pdej=6.867e-08   $ fine diode
N6_5 vfp vfp vss vss nmos_lvt l=40n nfin=1 asej=1.188e-15 adej=1.188e-15 psej=6.867e-08 pdej=6.867e-08   $ fine diode
N6_6 vfp vfp vss vss nmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=6.865e-08 pdej=6.865e-08   $ fine diode
N7 vfn vfn vss vss nmos_lvt l=20n nfin=3 asej=3.56e-15 adej=3.56e-15 psej=2.5e-07 pdej=2.5e-07   $ an eighth of the latch tail

* bypass
Cfp vfp vss {200f*cscale}
Cfn vfn vss {200f*cscale}
Cpf vpf vdd {0.5p*cscale}
Cpg pf vdd {0.2p*cscale}

Cw_pf pf vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_vpf vpf vss {0.15f*wire*cscale}
Cw_sk sk vss {0.15f*wire*cscale}
Cw_wt wt vss {0.15f*wire*cscale}
Cw_op op vss {0.15f*wire*cscale}
Cw_on on vss {0.15f*wire*cscale}
Cw_vfp vfp vss {0.15f*wire*cscale}
Cw_vfn vfn vss {0.15f*wire*cscale}
Cw_a0 a0 vss {0.15f*wire*cscale}
Cw_a1 a1 vss {0.15f*wire*cscale}
Cw_a2 a2 vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_a4 a4 vss {0.15f*wire*cscale}
Cw_a5 a5 vss {0.15f*wire*cscale}
Cw_a6 a6 vss {0.15f*wire*cscale}
Cw_u0 u0 vss {0.15f*wire*cscale}
Cw_u1 u1 vss {0.15f*wire*cscale}
Cw_u2 u2 vss {0.15f*wire*cscale}
Cw_u3 u3 vss {0.15f*wire*cscale}
Cw_u4 u4 vss {0.15f*wire*cscale}
Cw_u5 u5 vss {0.15f*wire*cscale}
Cw_u6 u6 vss {0.15f*wire*cscale}
Cw_fb0 fb0 vss {0.15f*wire*cscale}
Cw_fb1 fb1 vss {0.15f*wire*cscale}
Cw_fb2 fb2 vss {0.15f*wire*cscale}
Cw_fb3 fb3 vss {0.15f*wire*cscale}
Cw_fb4 fb4 vss {0.15f*wire*cscale}
Cw_fb5 fb5 vss {0.15f*wire*cscale}
Cw_fb6 fb6 vss {0.15f*wire*cscale}
Cw_fd0 fd0 vss {0.15f*wire*cscale}
Cw_fd1 fd1 vss {0.15f*wire*cscale}
Cw_fd2 fd2 vss {0.15f*wire*cscale}
Cw_fd3 fd3 vss {0.15f*wire*cscale}
Cw_fd4 fd4 vss {0.15f*wire*cscale}
Cw_fd5 fd5 vss {0.15f*wire*cscale}
Cw_fd6 fd6 vss {0.15f*wire*cscale}
.ends fine_dac
