* ref_opamp: two-stage amplifier of the CTAT reference
.subckt ref_opamp inp inn out en enb pb vdd vss

* bias
* Rb is split with a capacitor at its middle to keep supply ripple off nb. Through a plain Rb
* the ripple moved the output sink and reached the mirror gates.
Rb1 vdd rm {28.125k*rscale} tc1=200e-6
Rb2 rm rb {28.125k*rscale} tc1=200e-6
Cm rm vss {240f*cscale}
N10 rb en nb vss nmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ enable in the bias leg, no output path
N11 nb nb vss vss nmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ bias diode, about 8 uA from Rb
N12 nb enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ parks nb at vss when disabled
N13 pb nb vss vss nmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ 1:1 copy into the PMOS bias
N14 pb pb vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ PMOS bias diode at 8 uA
N15 pb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ parks pb at vdd when disabled

* The followers, the pair and the mirror load set the amplifier's offset, which moves iref, so
* each is an array of one-fin instances, one line each. Junction areas and perimeters are the
* single device's shared out.

* level shifters
* The inputs sit near 0.2 V, too low for an NMOS pair, so PMOS followers lift them by one Vsg.
N20 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source, 8 uA; 8 x 1 fin for matching
N20_2 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N20_3 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N20_4 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N20_5 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N20_6 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N20_7 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N20_8 sp pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N21 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower, weak inversion at 8 uA; 8 x 1 fin, its offset adds straight to the input
N21_2 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N21_3 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N21_4 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N21_5 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N21_6 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N21_7 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N21_8 vss inp sp vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N22 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ matches N20
N22_2 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N22_3 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N22_4 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N22_5 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N22_6 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N22_7 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N22_8 sn pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower source
N23 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ matches N21
N23_2 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N23_3 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N23_4 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N23_5 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N23_6 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N23_7 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower
N23_8 vss inn sn vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=6.5e-08 pdej=6.5e-08   $ follower

* input stage
N30 tail nb vss vss nmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ tail 8 uA, same as the bias diode
N31 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair, weak inversion for gm/I; 16 x 1 fin for matching
N31_2 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_3 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_4 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_5 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_6 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_7 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_8 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_9 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_10 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_11 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_12 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_13 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_14 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_15 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N31_16 o1 sp tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair, matches N31
N32_2 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_3 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_4 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_5 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_6 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_7 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_8 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_9 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_10 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_11 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_12 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_13 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_14 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_15 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N32_16 o2 sn tail vss nmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ pair
N33 o2 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load, 4 uA; 4 x 1 fin for matching
N33_2 o2 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load
N33_3 o2 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load
N33_4 o2 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load
N34 o1 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ matches N33
N34_2 o1 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load
N34_3 o1 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load
N34_4 o1 o2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=7.6e-08 pdej=7.6e-08   $ mirror load

* output stage
* The second stage runs at 16 times the current of one input device, so the flat loop gain
* above the Rz zero (gm1*Rz times the mirror's gm*R) stays well under 1 at ff.
N40 out o1 vdd vdd pmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ 16x N33 at 64 uA, so no systematic offset
N41 out nb vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ 64 uA sink, 8x bias diode
Rz out cz {750*rscale} tc1=200e-6
Cc cz o1 {140f*cscale}

* wire load
Cw_rm rm vss {0.15f*wire*cscale}
Cw_rb rb vss {0.15f*wire*cscale}
Cw_nb nb vss {0.15f*wire*cscale}
Cw_pb pb vss {0.15f*wire*cscale}
Cw_sp sp vss {0.15f*wire*cscale}
Cw_sn sn vss {0.15f*wire*cscale}
Cw_tail tail vss {0.15f*wire*cscale}
Cw_o1 o1 vss {0.15f*wire*cscale}
Cw_o2 o2 vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
Cw_cz cz vss {0.15f*wire*cscale}
.ends ref_opamp
