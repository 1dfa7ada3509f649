* Behavioural TDC and counter for loop bring-up (bench code, never a cell)

* Same pins and interface timing as the tdc level, built from XSPICE digital primitives. The SAFF
* clock is brought out as the analog node sclk for the waveform probe, as in the tdc level. Delays
* are kept off multiples of the 5 ps step to avoid break points one rounding apart. tflop times the
* counter's toggles, tret the two retimer flops and treg the count register.
.subckt tdc_behav fref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr vdd vss
+ params: tbuf=24.3e-12 tsaff=41.7e-12 tclk=35.9e-12 tconv=29.1e-12 tflop=20.3e-12
+ tret=20.3e-12 treg=20.3e-12

* reference buffer
Aref [fref] [fref_d] bridge_in
Abuf fref_d fck_d buffer_saff
Aclk fref_d clk_d buffer_clk
Amatch fck_d fret_d buffer_conv

* phase comparators; cmp4 is the dco_clk of cml2cmos
Acmp0 [%vd(ph0 ph4)] [cmp0] comparator
Acmp1 [%vd(ph1 ph5)] [cmp1] comparator
Acmp2 [%vd(ph2 ph6)] [cmp2] comparator
Acmp3 [%vd(ph3 ph7)] [cmp3] comparator
Acmp4 [%vd(ph4 ph0)] [cmp4_raw] comparator
Aconv cmp4_raw cmp4 buffer_conv

* sense-amplifier flops
Asaff0 cmp0 fck_d NULL NULL sd0 nsd0 saff
Asaff1 cmp1 fck_d NULL NULL sd1 nsd1 saff
Asaff2 cmp2 fck_d NULL NULL sd2 nsd2 saff
Asaff3 cmp3 fck_d NULL NULL sd3 nsd3 saff
Ahigh one pullup
.model pullup d_pullup(load=0)

* divide-by-2 and 4-bit ripple counter of phase-0 rising edges
Adiv one cmp0 NULL NULL cd0 ncd0 toggle
Acnt1 one ncd0 NULL NULL cd1 ncd1 toggle
Acnt2 one ncd1 NULL NULL cd2 ncd2 toggle
Acnt3 one ncd2 NULL NULL cd3 ncd3 toggle
Acnt4 one ncd3 NULL NULL cd4 ncd4 toggle

* retimer on dco_clk and count register on ckr
Aret1 fret_d cmp4 NULL NULL rt1 nrt1 retimer
Aret2 rt1 cmp4 NULL NULL ckr_d nckr_d retimer
Areg0 cd0 ckr_d NULL NULL cq0 ncq0 register
Areg1 cd1 ckr_d NULL NULL cq1 ncq1 register
Areg2 cd2 ckr_d NULL NULL cq2 ncq2 register
Areg3 cd3 ckr_d NULL NULL cq3 ncq3 register
Areg4 cd4 ckr_d NULL NULL cq4 ncq4 register

* CMOS outputs
Aout [sd0 sd1 sd2 sd3 cq0 cq1 cq2 cq3 cq4 clk_d ckr_d] [s0 s1 s2 s3 c0 c1 c2 c3 c4 clk ckr] bridge_out

* The probe copy of the SAFF clock gets a 1 ps edge, so its mid-point is the sampling instant.
Aprobe [fck_d] [sclk] bridge_probe

.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.07e-12 fall_delay=1.07e-12)
.model comparator adc_bridge(in_low=0 in_high=0 rise_delay=1.07e-12 fall_delay=1.07e-12)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15.3e-12 t_fall=15.3e-12)
.model bridge_probe dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1.07e-12 t_fall=1.07e-12)
.model buffer_saff d_buffer(rise_delay={tbuf} fall_delay={tbuf})
.model buffer_clk d_buffer(rise_delay={tclk} fall_delay={tclk})
.model buffer_conv d_buffer(rise_delay={tconv} fall_delay={tconv})
.model saff d_dff(clk_delay={tsaff} set_delay=1.07e-12 reset_delay=1.07e-12 rise_delay=1.07e-12 fall_delay=1.07e-12 ic=0)
.model toggle d_tff(clk_delay={tflop} set_delay=1.07e-12 reset_delay=1.07e-12 rise_delay=1.07e-12 fall_delay=1.07e-12 ic=0)
.model retimer d_dff(clk_delay={tret} set_delay=1.07e-12 reset_delay=1.07e-12 rise_delay=1.07e-12 fall_delay=1.07e-12 ic=0)
.model register d_dff(clk_delay={treg} set_delay=1.07e-12 reset_delay=1.07e-12 rise_delay=1.07e-12 fall_delay=1.07e-12 ic=0)
.ends tdc_behav
