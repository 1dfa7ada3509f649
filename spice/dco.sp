* dco: reference, DACs, bias, ring and phase buffers
.subckt dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* bias
Xref t0 t1 t2 t3 en iref vdd vss ctat_ref
Xband b0 b1 b2 b3 b4 iref vbn vbc vdd vss band_dac
Xfine f0 f1 f2 f3 f4 f5 f6 vbn vbc vfp vfn vdd vss fine_dac
Xload vbn vbc vfp vfn vbp vdd vss load_bias

* ring
Xring r0p r0n r1p r1n r2p r2n r3p r3n vbn vbc vbp vfp vfn en vdd vss dco_ring

* phase buffers, phase k+4 is the complement of phase k
Xbuf0 r0p r0n ph0 ph4 vbn vbc vbp vdd vss phase_buf
Xbuf1 r1p r1n ph1 ph5 vbn vbc vbp vdd vss phase_buf
Xbuf2 r2p r2n ph2 ph6 vbn vbc vbp vdd vss phase_buf
Xbuf3 r3p r3n ph3 ph7 vbn vbc vbp vdd vss phase_buf
.ends dco
