* cml2cmos: phase 4 against phase 0 to the full-rate CMOS clock
.subckt cml2cmos_input inp inn out vdd vss
N1 tail vdd vss vss nmos_lvt l=20n nfin=3 asej=3.564e-15 adej=3.564e-15 psej=2.5e-07 pdej=2.5e-07    $ tail in triode, needs no bias line
N2 m inp tail vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ pair, same gate load as a sampler side
N3 out inn tail vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ pair, equal to N2
N4 m m vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ mirror diode
N5 out m vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ mirror output, 1:1
Cw_tail tail vss {0.15f*wire*cscale}
Cw_m m vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends cml2cmos_input

.subckt cml2cmos inp inn out vdd vss
X1 inp inn amp vdd vss cml2cmos_input

* squaring inverters
N1 sq amp vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ light load on the mirror output
N2 sq amp vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07    $ equal to N1
N3 out sq vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ drives the two retimer flops
N4 out sq vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07    $ equal to N3
Cw_sq sq vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends cml2cmos
