* ctat_ref: threshold-referenced CTAT current with resistor trim
.subckt ctat_ref t0 t1 t2 t3 en iref vdd vss

* enable drivers
N1 enb en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N2 enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N3 ent enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N4 ent enb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level

* trim drivers
N5 t0b t0 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N6 t0b t0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N7 s0 t0b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N8 s0 t0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N9 t1b t1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N10 t1b t1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N11 s1 t1b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N12 s1 t1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N13 t2b t2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N14 t2b t2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N15 s2 t2b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N16 s2 t2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N17 t3b t3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N18 t3b t3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N19 s3 t3b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level
N20 s3 t3b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ minimum, static level

* amplifier forces v(x) = v(nd)
Xamp x nd pg ent enb pb vdd vss ref_opamp

* The mirror, its cascodes and the CTAT diode are arrays of parallel instances, one line each,
* because the ratio of the branches sets iref and an offset is averaged over an array. Junction
* areas and perimeters are the single device's shared out.

* mirror, every branch cascoded on vbc
* The core runs at about 40 uA, four times the band DAC's unit need, because the relative
* noise of every mirror stage down to the ring's tails falls with the current it carries.
* The output branch keeps the others' ratio over the supply only while iref sits near v(nd),
* because the cascodes' output conductance depends on their drain. The band DAC's input diode is
* sized for that.
N21 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ 2x length for output resistance and matching; 16 x 1 fin
N21_2 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_3 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_4 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_5 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_6 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_7 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_8 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_9 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_10 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_11 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_12 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_13 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_14 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_15 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N21_16 c1 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N22 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode, holds c1 at the same drop as c3; 16 x 1 fin like N21
N22_2 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_3 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_4 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_5 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_6 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_7 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_8 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_9 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_10 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_11 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_12 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_13 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_14 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_15 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N22_16 x vbc c1 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N23 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ matches N21
N23_2 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_3 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_4 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_5 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_6 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_7 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_8 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_9 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_10 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_11 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_12 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_13 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_14 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_15 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N23_16 c2 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ mirror
N24 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ matches N22
N24_2 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_3 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_4 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_5 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_6 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_7 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_8 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_9 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_10 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_11 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_12 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_13 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_14 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_15 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N24_16 nd vbc c2 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ cascode
N25 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy, matches N21
N25_2 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_3 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_4 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_5 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_6 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_7 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_8 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_9 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_10 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_11 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_12 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_13 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_14 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_15 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N25_16 c3 pg vdd vdd pmos_lvt l=40n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output copy
N26 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode, raises output resistance; matches N22
N26_2 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_3 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_4 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_5 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_6 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_7 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_8 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_9 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_10 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_11 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_12 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_13 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_14 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_15 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N26_16 iref vbc c3 vdd pmos_lvt l=20n nfin=1 asej=1.1875e-15 adej=1.1875e-15 psej=5.95e-08 pdej=5.95e-08   $ output cascode
N27 pg ent vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ disable pull-up on the mirror gates

* CTAT diode
N28 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ wide, so weak inversion and a Vgs slope that cancels the ring's own temperature slope; 16 x 4 fins for matching
N28_2 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_3 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_4 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_5 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_6 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_7 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_8 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_9 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_10 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_11 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_12 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_13 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_14 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_15 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode
N28_16 nd nd vss vss nmos_lvt l=20n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=2.2125e-07 pdej=2.2125e-07   $ CTAT diode

* cascode bias
N29 vbc nd vss vss nmos_lvt l=20n nfin=16 asej=1.9e-14 adej=1.9e-14 psej=9.52e-07 pdej=9.52e-07   $ quarter copy of the diode current
N30 cb cb vdd vdd pmos_lvt l=40n nfin=4 asej=4.75e-15 adej=4.75e-15 psej=3.04e-07 pdej=3.04e-07   $ same density as N21 at a quarter current
* Rc is 39k because the operating point at ss, -20 C failed to converge with 40k.
Rc cb vbc {9.75k*rscale} tc1=200e-6

* start-up
N31 st pb vdd vdd pmos_lvt l=40n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ an eighth of the amplifier bias, 1 uA pull-up
N32 st nd vss vss nmos_lvt l=20n nfin=8 asej=9.5e-15 adej=9.5e-15 psej=5.2e-07 pdej=5.2e-07   $ overpowers N31 once the diode carries about 2 uA
N33 pg st vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ kick on the mirror gates
N39 vbc st vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ opens the cascodes, whose bias needs current to exist
N34 st enb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07   $ no kick when disabled

* trim resistor
* Segment k is shorted when bit k is 1. Each switch is sized to about 3 % of its segment, which
* keeps the weights binary and the supply and temperature drift of Ron out of the current.
R0 x r3 {4.465k*rscale} tc1=200e-6
R3 r3 r2 {1.655k*rscale} tc1=200e-6
N35 r3 s3 r2 vss nmos_lvt l=20n nfin=96 asej=1.14e-13 adej=1.14e-13 psej=5.27e-06 pdej=5.27e-06   $ Ron near 3 % of R3
R2 r2 r1 {0.8275k*rscale} tc1=200e-6
N36 r2 s2 r1 vss nmos_lvt l=20n nfin=192 asej=2.28e-13 adej=2.28e-13 psej=1.05e-05 pdej=1.05e-05   $ Ron near 3 % of R2
R1 r1 r0 {0.414k*rscale} tc1=200e-6
N37 r1 s1 r0 vss nmos_lvt l=20n nfin=384 asej=4.56e-13 adej=4.56e-13 psej=2.08e-05 pdej=2.08e-05   $ Ron near 3 % of R1
R4 r0 vss {0.207k*rscale} tc1=200e-6
N38 r0 s0 vss vss nmos_lvt l=20n nfin=768 asej=9.12e-13 adej=9.12e-13 psej=4.16e-05 pdej=4.16e-05   $ Ron near 3 % of R4

* wire load
Cw_enb enb vss {0.15f*wire*cscale}
Cw_ent ent vss {0.15f*wire*cscale}
Cw_t0b t0b vss {0.15f*wire*cscale}
Cw_t1b t1b vss {0.15f*wire*cscale}
Cw_t2b t2b vss {0.15f*wire*cscale}
Cw_t3b t3b vss {0.15f*wire*cscale}
Cw_s0 s0 vss {0.15f*wire*cscale}
Cw_s1 s1 vss {0.15f*wire*cscale}
Cw_s2 s2 vss {0.15f*wire*cscale}
Cw_s3 s3 vss {0.15f*wire*cscale}
Cw_x x vss {0.15f*wire*cscale}
Cw_nd nd vss {0.15f*wire*cscale}
Cw_c1 c1 vss {0.15f*wire*cscale}
Cw_c2 c2 vss {0.15f*wire*cscale}
Cw_c3 c3 vss {0.15f*wire*cscale}
Cw_iref iref vss {0.15f*wire*cscale}
Cw_vbc vbc vss {0.15f*wire*cscale}
Cw_cb cb vss {0.15f*wire*cscale}
Cw_st st vss {0.15f*wire*cscale}
Cw_r3 r3 vss {0.15f*wire*cscale}
Cw_r2 r2 vss {0.15f*wire*cscale}
Cw_r1 r1 vss {0.15f*wire*cscale}
Cw_r0 r0 vss {0.15f*wire*cscale}
.ends ctat_ref
