# Model bench failures

## ISF fit took in the ring's start-up
The first fit of the kick steps used every edge of the transient from t = 0, where the ring is still growing from its balanced point. The polynomial could not follow the start-up, so the fit left 50 to 60 ps rms and gave steps of about 100 ps for 0.1 fC kicks, all along one ramp. The fit now starts six cycles before the first kick, and the same run gave steps of 0.02 to 0.13 ps with about 1 fs rms left. The run was an 8-kick copy of the ISF deck at band 12, fine 64, trim 6, tt.

## Kicks too small against the numerical noise
With 0.1 fC kicks the rising and falling edge fits disagreed by 3 fs rms on steps of 10 to 130 fs, a few percent of the ISF. The kicks were raised to 0.3 fC. The largest step is then still under 0.2 % of the period, and the bench checks that the positive and negative kicks give the same ISF.

## .noise needs an input source with an AC value
The first noise deck named the supply Vdd as its input, and ngspice stopped with "ac input not found". The deck now has its own input source with an AC value of 1, tied to nothing else, because the output noise does not depend on it.

## Linearity check that measured the fit, not the ring
The first linearity check fitted a series of three harmonics to the 20 positive and to the 20 negative kicks separately and compared the two. At tt it gave 16 %, and the series to the fourth harmonic missed the points by 13 % rms, while kicks of either sign at nearly the same phase agreed within a few percent (for example -1.5955 and -1.5960 ps/fC at phases 0.965 and 0.970). The ISF has narrow peaks at the node's crossings, which the short series and the sparse half-sets could not follow. The bench now fits the ISF to the sixth harmonic (5 % rms left on the same run) and takes the linearity from one joint fit of a shared series plus a sign-dependent series of two harmonics, which gives 3.5 % on the same data. The limit went from 20 % to 10 % with it.
