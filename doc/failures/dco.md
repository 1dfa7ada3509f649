# DCO failures

## Tail in triode with a fixed cascode gate
The first ring, with the cascode gate held at 0.45 V, put the tail drain at 83 mV, so the tail ran in triode and the cell current fell short of its mirror ratio. It showed in the sizing deck under /work/runs/dco/x1 at tt. The cascode gate now comes from a diode stacked on a triode device in band_dac, which holds the tail replica at its saturation voltage plus a margin.

## Tail margin negative at band 16
With a 4-fin triode device under the cascode-gate diode, the ring tail sat at 76 mV against a saturation voltage of 127 mV (-51 mV) at band 16, fine 64, trim 8, tt (operating point of the dco level, probe deck in /work/runs/dco/d1). The triode device went to 2 fins, the tail to 12 x 24 fins, the pair to 12 x 12 fins and the loads to 12 x 45 fins, which lifted the pair's common source from 0.23 V to 0.27 V and gave +18 mV on the tail and +46 mV on the cascode.

## Ring too fast and fine range too wide
The first full dco level ran at 5.85 GHz at band 16, fine 64, trim 8, tt, and its fine range was 20 % of the frequency (3.75 to 4.60 GHz at band 16), against about 4 GHz and 8 %. The larger pair and loads above brought band 16 to 4.20 GHz. The fine DAC's copy of the band current went from 6/36 to 3/36 of the band diode, and its PMOS diode to 1.25 fins a unit, which gave 3.92 to 4.27 GHz (8.3 %). Runs: `python3 /work/runs/dco/try.py 16 0 8` and `16 127 8` in /work/runs/dco/d1.

## Operating point fails at ff with an initial condition on a ring node
A `.ic` on one ring node, used to start the ring from its balanced DC point, made the operating point fail at ff (gmin and source stepping both failed in the reference's amplifier; /work/runs/dco/ff1, band 0, fine 0, trim 8). Without the `.ic` the point converges, so the bench now starts the ring with a 100 uA, 30 ps current pulse into that node at t = 0.

## Tail margin slightly negative at tt, band 31
With the pair at 12 x 12 fins and the tail at 12 x 24, the tt bench (`NAIPHASE_CORNER=tt NAIPHASE_RUN=/work/runs/dco/btt python3 bench/dco.py`) chose trim 9 and gave a tail margin of -0.8 mV at band 31, fine 127, and the ff operating point at trim 6 gave -10.1 mV. The pair went to 12 x 18 fins, the tail to 12 x 32 and the cascode to 288 fins, with units of 1.25 uA to keep the speed. The next tt run gave +33.2 mV on the tail and +18.5 mV on the cascode.
