* band_dac: 5-bit binary current DAC plus a 39-unit offset into the cascoded tail diode
.subckt band_dac b0 b1 b2 b3 b4 iref vbn vbc vdd vss

* Every PMOS source is cascoded on vpc, which is made against vdd and bypassed to vdd, and
* every NMOS copy of iref is cascoded on vnc, made against vss. The unit drains then stay put
* against vdd and the copy of iref no longer sees pd, which follows vdd.

* The devices that set the band current (N1, N2, N3, N4, N6 and the units) are arrays of
* parallel instances, one line each, so a threshold offset is averaged over the array. Their
* junction areas and perimeters are the single device's shared out, as on common diffusion.

* reference input, low-passed into the copies
N1 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode near the CTAT diode voltage, so the output cascode of ctat_ref works like its diode branch; 16 x 12 fins for matching
N1_2 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_3 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_4 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_5 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_6 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_7 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_8 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_9 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_10 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_11 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_12 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_13 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_14 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_15 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
N1_16 iref iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ input diode
* The input diode's own 1/gm with Cf is the low-pass on the copies' gates, about 200 MHz.
* A series resistor there put its thermal noise straight onto the band current.
Cf iref vss {1p*cscale}   $ charged by iref alone at power-up, so small
N2 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ 1:1 copy of the input, low-passed; 16 x 12 fins like N1
N2_2 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_3 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_4 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_5 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_6 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_7 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_8 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_9 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_10 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_11 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_12 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_13 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_14 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_15 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
N2_16 q iref vss vss nmos_lvt l=40n nfin=12 asej=1.425e-14 adej=1.425e-14 psej=6.5625e-07 pdej=6.5625e-07   $ copy of the input
NK2 pd vnc q vss nmos_lvt l=40n nfin=192 asej=2.28e-13 adej=2.28e-13 psej=1.05e-05 pdej=1.05e-05   $ cascode, holds q at the input diode voltage

* PMOS input, cascoded like the units so its drain drop matches theirs
N3 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ one fin carries a unit of 1.25 uA; 16 x 2 fins for matching
N3_2 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_3 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_4 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_5 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_6 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_7 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_8 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_9 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_10 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_11 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_12 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_13 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_14 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_15 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
N3_16 a3 pd vdd vdd pmos_lvt l=40n nfin=2 asej=2.375e-15 adej=2.375e-15 psej=1.1375e-07 pdej=1.1375e-07   $ PMOS input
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
N4 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ 39 units as 13 x 3 fins
N4_2 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_3 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_4 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_5 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_6 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_7 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_8 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_9 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_10 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_11 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_12 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.562e-15 adej=3.562e-15 psej=1.685e-07 pdej=1.685e-07   $ offset units
N4_13 a4 pd vdd vdd pmos_lvt l=40n nfin=3 asej=3.556e-15 adej=3.556e-15 psej=1.68e-07 pdej=1.68e-07   $ offset units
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
NU1 u1 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=9.8e-08 pdej=9.8e-08   $ 2 units, one fin each
NU1_2 u1 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=9.8e-08 pdej=9.8e-08   $ unit
NW1 s1 bb1 u1 vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ switch, on the high side where its gate drive is full
NC1 vbn vpc s1 vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ cascode

* bit 2
NI2n bb2 b2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI2p bb2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU2 u2 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ 4 units, one fin each
NU2_2 u2 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ unit
NU2_3 u2 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ unit
NU2_4 u2 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ unit
NW2 s2 bb2 u2 vdd pmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ switch, on the high side where its gate drive is full
NC2 vbn vpc s2 vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ cascode

* bit 3
NI3n bb3 b3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI3p bb3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU3 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ 8 units, one fin each
NU3_2 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NU3_3 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NU3_4 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NU3_5 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NU3_6 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NU3_7 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NU3_8 u3 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ unit
NW3 s3 bb3 u3 vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ switch, on the high side where its gate drive is full
NC3 vbn vpc s3 vdd pmos_lvt l=40n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ cascode

* bit 4
NI4n bb4 b4 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NI4p bb4 b4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
NU4 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ 16 units, one fin each
NU4_2 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_3 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_4 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_5 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_6 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_7 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_8 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_9 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_10 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_11 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_12 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_13 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_14 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_15 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NU4_16 u4 pd vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ unit
NW4 s4 bb4 u4 vdd pmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ switch, on the high side where its gate drive is full
NC4 vbn vpc s4 vdd pmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ cascode

* cascoded diode, an eighth of a ring tail
N5 vbn vbc y vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ cascode, an eighth of the ring cascode
N6 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica, an eighth of a ring tail; 16 x 3 fins for matching
N6_2 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_3 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_4 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_5 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_6 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_7 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_8 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_9 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_10 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_11 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_12 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_13 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_14 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_15 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica
N6_16 y vbn vss vss nmos_lvt l=40n nfin=3 asej=3.5625e-15 adej=3.5625e-15 psej=1.675e-07 pdej=1.675e-07   $ tail replica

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
