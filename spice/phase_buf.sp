* phase_buf: the delay stage without latch or fine source, scaled to drive a phase line
.subckt phase_buf inp inn outp outn vbn vbc vbp vdd vss

* input pair
NPA_1 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair, 12x36 fins, same density as the ring
NPA_2 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_3 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_4 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_5 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_6 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_7 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_8 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_9 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_10 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_11 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPA_12 outn inp cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_1 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair, matches NPA
NPB_2 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_3 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_4 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_5 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_6 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_7 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_8 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_9 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_10 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_11 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair
NPB_12 outp inn cs vss nmos_lvt l=20n nfin=36 asej=4.28e-14 adej=4.28e-14 psej=2.03e-06 pdej=2.03e-06   $ pair

* symmetric loads
NDA_1 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load, 2x the ring load for the phase line
NDA_2 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_3 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_4 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_5 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_6 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_7 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_8 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_9 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_10 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_11 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDA_12 outp outp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_1 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load, equal to NDA
NBA_2 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_3 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_4 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_5 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_6 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_7 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_8 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_9 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_10 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_11 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBA_12 outp vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_1 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load, matches NDA
NDB_2 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_3 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_4 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_5 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_6 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_7 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_8 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_9 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_10 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_11 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NDB_12 outn outn vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_1 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load, matches NBA
NBB_2 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_3 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_4 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_5 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_6 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_7 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_8 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_9 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_10 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_11 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load
NBB_12 outn vbp vdd vdd pmos_lvt l=40n nfin=90 asej=1.07e-13 adej=1.07e-13 psej=4.95e-06 pdej=4.95e-06   $ load

* cascoded tail
NT_1 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail, 2x the ring tail
NT_2 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_3 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_4 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_5 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_6 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_7 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_8 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_9 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_10 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_11 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NT_12 ct vbn vss vss nmos_lvt l=40n nfin=64 asej=7.6e-14 adej=7.6e-14 psej=3.54e-06 pdej=3.54e-06   $ tail
NC cs vbc ct vss nmos_lvt l=20n nfin=576 asej=6.84e-13 adej=6.84e-13 psej=3.12e-05 pdej=3.12e-05   $ cascode, same density as the ring

Cw_outp outp vss {0.15f*wire*cscale}
Cw_outn outn vss {0.15f*wire*cscale}
Cw_cs cs vss {0.15f*wire*cscale}
Cw_ct ct vss {0.15f*wire*cscale}
.ends phase_buf
