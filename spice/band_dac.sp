* band_dac: 5-bit binary current DAC plus a 39-unit offset into the cascoded tail diode
.subckt band_dac b0 b1 b2 b3 b4 iref vbn vbc vdd vss

* Every PMOS source is cascoded on vpc, which is made against vdd and bypassed to vdd, and
* every NMOS copy of iref is cascoded on vnc, made against vss. The unit drains then stay put
* against vdd and the copy of iref no longer sees pd, which follows vdd.

* reference input, low-passed into the copies
N1 iref iref vss vss nmos_lvt l=40n nfin=192 asej=2.28e-13 adej=2.28e-13 psej=1.05e-05 pdej=1.05e-05   $ input diode near the CTAT diode voltage, so the output cascode of ctat_ref works like its diode branch
* The input diode's own 1/gm with Cf is the low-pass on the copies' gates, about 200 MHz.
* A series resistor there put its thermal noise straight onto the band current.
Cf iref vss {1p*cscale}   $ charged by iref alone at power-up, so small
N2 q iref vss vss nmos_lvt l=40n nfin=192 asej=2.28e-13 adej=2.28e-13 psej=1.05e-05 pdej=1.05e-05   $ 1:1 copy of the input, low-passed
NK2 pd vnc q vss nmos_lvt l=40n nfin=192 asej=2.28e-13 adej=2.28e-13 psej=1.05e-05 pdej=1.05e-05   $ cascode, holds q at the input diode voltage

* PMOS input, cascoded like the units so its drain drop matches theirs
N3 a3 pd vdd vdd pmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ one fin carries a unit of 1.25 uA
NCA pd vpc a3 vdd pmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ cascode, same density as the unit cascodes

* NMOS cascode gate: two diodes at the densities of N1 and NK2
NV av pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ 2 units
NCV vnc vpc av vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode
* Rst is the start-up. Without it the stack can rest at zero with NK2 off and pd high.
* At 10 Mohm vnc took about 1 us to rise, so the bias was still off 400 ns after power-up.
Rst vdd vnc {500k*rscale} tc1=200e-6   $ about 1 uA, vnc up within 10 ns
NKD vnc vnc kd vss nmos_lvt l=40n nfin=12 asej=1.43e-14 adej=1.43e-14 psej=7.36e-07 pdej=7.36e-07   $ a quarter of NK2 at a quarter of its current
NBD kd kd vss vss nmos_lvt l=40n nfin=12 asej=1.43e-14 adej=1.43e-14 psej=7.36e-07 pdej=7.36e-07   $ a quarter of N1 at a quarter of its current

* PMOS cascode gate: diode on a triode device
NS sk iref vss vss nmos_lvt l=40n nfin=24 asej=2.85e-14 adej=2.85e-14 psej=1.38e-06 pdej=1.38e-06   $ half a copy of iref
NKS vpc vnc sk vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ cascode, narrow so sk sits low enough to keep it saturated
NPK vpc vpc wt vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ twice the density of the cascodes, which adds to the unit drop
NPT wt vpc vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ triode, its drop sets most of the unit drain drop

* offset, always on
N4 a4 pd vdd vdd pmos_lvt l=40n nfin=39 asej=4.63e-14 adej=4.63e-14 psej=2.19e-06 pdej=2.19e-06   $ 39 units
NCO vbn vpc a4 vdd pmos_lvt l=40n nfin=78 asej=9.27e-14 adej=9.27e-14 psej=4.3e-06 pdej=4.3e-06   $ cascode

* bit 0
NI0n bb0 b0 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI0p bb0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU0 u0 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ 1 unit
NW0 s0 bb0 u0 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ switch, on the high side where its gate drive is full
NC0 vbn vpc s0 vdd pmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ cascode

* bit 1
NI1n bb1 b1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI1p bb1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU1 u1 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ 2 units
NW1 s1 bb1 u1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ switch, on the high side where its gate drive is full
NC1 vbn vpc s1 vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode

* bit 2
NI2n bb2 b2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI2p bb2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU2 u2 pd vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ 4 units
NW2 s2 bb2 u2 vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ switch, on the high side where its gate drive is full
NC2 vbn vpc s2 vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ cascode

* bit 3
NI3n bb3 b3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI3p bb3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU3 u3 pd vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ 8 units
NW3 s3 bb3 u3 vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ switch, on the high side where its gate drive is full
NC3 vbn vpc s3 vdd pmos_lvt l=40n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ cascode

* bit 4
NI4n bb4 b4 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI4p bb4 b4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU4 u4 pd vdd vdd pmos_lvt l=40n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ 16 units
NW4 s4 bb4 u4 vdd pmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ switch, on the high side where its gate drive is full
NC4 vbn vpc s4 vdd pmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ cascode

* cascoded diode, an eighth of a ring tail
N5 vbn vbc y vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ cascode, an eighth of the ring cascode
N6 y vbn vss vss nmos_lvt l=40n nfin=48 asej=5.7e-14 adej=5.7e-14 psej=2.68e-06 pdej=2.68e-06   $ tail replica, an eighth of a ring tail

* cascode gate from a fixed copy of iref
N7 a7 pd vdd vdd pmos_lvt l=40n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=1.17e-06 pdej=1.17e-06   $ 20 units, fixed whatever the band
NCF vbc vpc a7 vdd pmos_lvt l=40n nfin=40 asej=4.75e-14 adej=4.75e-14 psej=2.25e-06 pdej=2.25e-06   $ cascode
N8 vbc vbc z vss nmos_lvt l=20n nfin=28 asej=3.33e-14 adej=3.33e-14 psej=1.6e-06 pdej=1.6e-06   $ wide, so vbc sits low enough to leave the cascode 15 mV at ss
N9 z vbc vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ triode, its drop holds the tail above vdsat

* bypass
Cbn vbn vss {4p*cscale}
Cbc vbc vss {1p*cscale}   $ the fixed copy charges it, and the ring hardly sees vbc
Cpc vpc vdd {0.1p*cscale}   $ larger slows the start of every unit
Cpd pd vdd {0.05p*cscale}
Cnc vnc vss {20f*cscale}   $ small, Rst must lift it at power-up

Cw_pd pd vss {0.15f*wire*cscale}
Cw_vbn vbn vss {0.15f*wire*cscale}
Cw_vbc vbc vss {0.15f*wire*cscale}
Cw_vpc vpc vss {0.15f*wire*cscale}
Cw_vnc vnc vss {0.15f*wire*cscale}
Cw_q q vss {0.15f*wire*cscale}
Cw_a3 a3 vss {0.15f*wire*cscale}
Cw_av av vss {0.15f*wire*cscale}
Cw_kd kd vss {0.15f*wire*cscale}
Cw_sk sk vss {0.15f*wire*cscale}
Cw_wt wt vss {0.15f*wire*cscale}
Cw_a4 a4 vss {0.15f*wire*cscale}
Cw_a7 a7 vss {0.15f*wire*cscale}
Cw_y y vss {0.15f*wire*cscale}
Cw_z z vss {0.15f*wire*cscale}
Cw_u0 u0 vss {0.15f*wire*cscale}
Cw_u1 u1 vss {0.15f*wire*cscale}
Cw_u2 u2 vss {0.15f*wire*cscale}
Cw_u3 u3 vss {0.15f*wire*cscale}
Cw_u4 u4 vss {0.15f*wire*cscale}
Cw_s0 s0 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_s4 s4 vss {0.15f*wire*cscale}
Cw_bb0 bb0 vss {0.15f*wire*cscale}
Cw_bb1 bb1 vss {0.15f*wire*cscale}
Cw_bb2 bb2 vss {0.15f*wire*cscale}
Cw_bb3 bb3 vss {0.15f*wire*cscale}
Cw_bb4 bb4 vss {0.15f*wire*cscale}
.ends band_dac
