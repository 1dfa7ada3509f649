* dco_cell: differential delay stage with symmetric load, cascoded tail and fine latch
.subckt dco_cell inp inn outp outn vbn vbc vbp vfp vfn vdd vss

* Devices that set the crossings are 12 parallel instances each. At 10 mV a device this cuts a
* pair's offset from 14 mV to 4 mV (about 0.55 ps of crossing at 4 GHz) and the sigma of an
* adjacent phase spacing from about 3.7 ps to 1.1 ps.

* input pair
NPA_1 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair, 12x18 fins, wide so its low Vgs leaves tail headroom
NPA_2 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_3 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_4 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_5 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_6 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_7 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_8 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_9 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_10 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_11 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPA_12 outn inp cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_1 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair, matches NPA
NPB_2 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_3 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_4 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_5 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_6 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_7 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_8 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_9 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_10 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_11 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair
NPB_12 outp inn cs vss nmos_lvt l=20n nfin=18 asej=2.14e-14 adej=2.14e-14 psej=1.06e-06 pdej=1.06e-06   $ pair

* symmetric loads
NDA_1 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load, sets the swing with NBA, 2x length for flicker
NDA_2 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_3 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_4 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_5 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_6 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_7 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_8 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_9 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_10 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_11 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NDA_12 outp outp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ diode half of the load
NBA_1 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load, equal to NDA
NBA_2 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_3 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_4 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_5 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_6 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_7 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_8 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_9 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_10 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_11 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NBA_12 outp vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ biased half of the load
NDB_1 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load, matches NDA
NDB_2 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_3 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_4 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_5 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_6 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_7 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_8 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_9 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_10 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_11 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NDB_12 outn outn vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_1 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load, matches NBA
NBB_2 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_3 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_4 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_5 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_6 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_7 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_8 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_9 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_10 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_11 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load
NBB_12 outn vbp vdd vdd pmos_lvt l=40n nfin=45 asej=5.35e-14 adej=5.35e-14 psej=2.52e-06 pdej=2.52e-06   $ load

* fine latch
NLA_1 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch, small so it only trims the delay
NLA_2 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_3 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_4 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_5 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_6 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_7 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_8 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_9 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_10 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_11 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLA_12 outp outn ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_1 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch, matches NLA
NLB_2 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_3 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_4 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_5 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_6 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_7 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_8 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_9 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_10 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_11 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLB_12 outn outp ls vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch
NLT_1 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail, 8x the fine DAC diode
NLT_2 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_3 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_4 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_5 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_6 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_7 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_8 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_9 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_10 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_11 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail
NLT_12 ls vfn vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ latch tail

* cascoded tail and fine source
NT_1 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail, 8x the band DAC diode, 2x length for flicker
NT_2 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_3 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_4 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_5 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_6 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_7 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_8 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_9 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_10 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_11 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NT_12 ct vbn vss vss nmos_lvt l=40n nfin=32 asej=3.8e-14 adej=3.8e-14 psej=1.82e-06 pdej=1.82e-06   $ tail
NC cs vbc ct vss nmos_lvt l=20n nfin=288 asej=3.42e-13 adej=3.42e-13 psej=1.56e-05 pdej=1.56e-05   $ cascode, same density as the band DAC's cascode
NF cs vfp vss vss nmos_lvt l=40n nfin=48 asej=5.7e-14 adej=5.7e-14 psej=2.68e-06 pdej=2.68e-06   $ fine source, 8x the fine DAC diode

Cw_outp outp vss {0.15f*wire*cscale}
Cw_outn outn vss {0.15f*wire*cscale}
Cw_cs cs vss {0.15f*wire*cscale}
Cw_ct ct vss {0.15f*wire*cscale}
Cw_ls ls vss {0.15f*wire*cscale}
.ends dco_cell
