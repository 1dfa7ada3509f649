# Supply pushing failures

## Static frequency read before the period settled
The first static runs measured the ring from 1 ns to 3.2 ns after the start kick and gave 1821 MHz/V at tt. The period was still falling by 0.1 to 0.5 ps per cycle there (/work/runs/pushing/tt_first, static_low.dat and static_high.dat), with a time constant near 1.3 ns, because the bias nets move once the ring swings. The static runs now last 8 ns and are measured from 5 ns, which gave 1882 MHz/V on the same codes.

## DCO pushing twice the allowance
With 5 mV at 100 MHz on the whole dco level, the output carries 8.2 ps peak-to-peak of supply-induced phase at tt, against a 4 ps limit, and the pushing is 2.1 GHz/V at 100 MHz and 1.9 GHz/V static (`NAIPHASE_CORNER=tt NAIPHASE_RUN=/work/runs/pushing/tt python3 bench/pushing.py`, transistors, noiseless transient). The ring, buffers and load replica alone push by less than 0.1 GHz/V. The rest comes from the reference and the DACs, whose PMOS current sources sit on vdd and raise vbn and vbc with it. Not fixed here. The bias side needs its own filtered or regulated supply, or cascoded PMOS sources in the DACs.
