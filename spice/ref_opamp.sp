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

* level shifters
* The inputs sit near 0.2 V, too low for an NMOS pair, so PMOS followers lift them by one Vsg.
N20 sp pb vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ follower source, 8 uA
N21 vss inp sp vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ follower, weak inversion at 8 uA
N22 sn pb vdd vdd pmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ matches N20
N23 vss inn sn vdd pmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ matches N21

* input stage
N30 tail nb vss vss nmos_lvt l=40n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ tail 8 uA, same as the bias diode
N31 o1 sp tail vss nmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ pair, weak inversion for gm/I
N32 o2 sn tail vss nmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ pair, matches N31
N33 o2 o2 vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ mirror load, 4 uA
N34 o1 o2 vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ matches N33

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
