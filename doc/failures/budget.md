# Budget failures

## Latency of the linearised loop
The first trial of the budget's loop on a scratch model run (model/params/tt.params, mode 3 at N = 16, 400 us) took
the code of a reading as acting from the next reference edge, one cycle earlier than the interface timing allows. The
terms that the model carries then added up to 19.1 ps against 20.6 ps integrated from the run's own output. The
reading's code launches on the next edge and acts until the one after it, and with that latency the terms gave
20.8 ps. The bench uses the interface timing's latency and prints both figures at every corner.

## Spectrum segments shorter than the band
In the same trial the run's PSD, taken in segments of 20000 reference cycles (12.5 kHz bins), did not reach down
to 10 kHz, and the budget refused to extrapolate it. The bench takes segments of 50000 cycles (5 kHz bins) over an
800 us window.

## Bandwidth test
The first test of the loop's -3 dB frequency expected the half-power point (-3.01 dB) and missed by 0.24 %. The
budget reads the bandwidth at -3.0 dB as the model does, and the test's closed form now uses 10^-0.3.
