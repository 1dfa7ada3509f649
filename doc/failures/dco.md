# DCO failures

## Tail in triode with a fixed cascode gate
The first ring, with the cascode gate held at 0.45 V, put the tail drain at 83 mV, so the tail ran in triode and the cell current fell short of its mirror ratio. It showed in a scratch sizing deck at tt, which was not kept. The cascode gate now comes from a diode stacked on a triode device in band_dac, which holds the tail replica at its saturation voltage plus a margin.

## Tail margin negative at band 16
With a 4-fin triode device under the cascode-gate diode, the ring tail sat at 76 mV against a saturation voltage of 127 mV (-51 mV) at band 16, fine 64, trim 8, tt (operating point of the dco level from a scratch probe deck, not kept). The triode device went to 2 fins, the tail to 12 x 24 fins, the pair to 12 x 12 fins and the loads to 12 x 45 fins, which lifted the pair's common source from 0.23 V to 0.27 V and gave +18 mV on the tail and +46 mV on the cascode.

## Ring too fast and fine range too wide
The first full dco level ran at 5.85 GHz at band 16, fine 64, trim 8, tt, and its fine range was 20 % of the frequency (3.75 to 4.60 GHz at band 16), against about 4 GHz and 8 %. The larger pair and loads above brought band 16 to 4.20 GHz. The fine DAC's copy of the band current went from 6/36 to 3/36 of the band diode, and its PMOS diode to 1.25 fins a unit, which gave 3.92 to 4.27 GHz (8.3 %). These came from a scratch frequency script at band 16, trim 8, fine 0 and fine 127, which was not kept. `python3 bench/dco.py` measures the same points.

## Operating point fails at ff with an initial condition on a ring node
A `.ic` on one ring node, used to start the ring from its balanced DC point, made the operating point fail at ff (gmin and source stepping both failed in the reference's amplifier, at band 0, fine 0, trim 8, in a deck of the DCO bench's form). Without the `.ic` the point converges, so the bench now starts the ring with a 100 uA, 30 ps current pulse into that node at t = 0.

## Tail margin slightly negative at tt, band 31
With the pair at 12 x 12 fins and the tail at 12 x 24, the tt bench (`NAIPHASE_CORNER=tt python3 bench/dco.py`) chose trim 9 and gave a tail margin of -0.8 mV at band 31, fine 127, and the ff operating point at trim 6 gave -10.1 mV. The pair went to 12 x 18 fins, the tail to 12 x 32 and the cascode to 288 fins, with units of 1.25 uA to keep the speed. The next tt run gave +33.2 mV on the tail and +18.5 mV on the cascode.

## Drift over temperature above 1.5 % at every corner
At fixed codes near 4 GHz the bench gave 2.82 % at tt (3.970 to 4.083 GHz), 1.91 % at ss and 3.21 % at ff, the frequency rising with temperature (`NAIPHASE_CORNER=<corner> python3 bench/dco.py`). With a fixed current in place of ctat_ref the tt ring rises by about 1860 ppm/K, and holding its frequency takes -2690 ppm/K of current, where the reference gives -2380 ppm/K. A 24-fin CTAT diode with the string scaled by 0.946 brought the drift to 0.42 % at tt, 0.64 % at ss and 0.56 % at ff on copies of the cells. It is not in spice/ yet.

## CTAT diode at 32 fins overshoots the slope
Doubling N28 to 32 fins (with N29 and N32 at the same density) took the reference to -3091 ppm/K at tt, trim 6, against the -2690 ppm/K needed, and cut the current by 10 % at the same code (a scratch reference script on a copy of the cells, not kept). The slope moves by about 700 ppm/K for each doubling of the fins, so 24 fins was taken.

## Cascode margin at ss not helped by the triode device
A third fin on the triode device of the cascode-gate generator gave the cascode 40.4 mV at ss but put the tail 9.9 mV into triode, and 3 fins at 40 nm gave only 7.8 mV on the cascode (a scratch margin script on a copy of the cells, not kept). The two margins share about 30 mV at ss, so the finer knob, the diode's fins, is used instead (28 fins gives 15.1 mV on the tail and 15.3 mV on the cascode, 32 fins 14.3 and 16.2 mV).

## Operating point fails at ss, -20 C with both changes
The whole bench on the copy with the 24-fin CTAT diode and the 32-fin cascode-gate diode stopped at its ss drift run at -20 C (band 12, fine 69, trim 11). The DC point failed in the reference's amplifier at node rm, also with 100 gmin and source steps, and at band 11, fine 60 (runs on the copy of the cells, not kept). Each change alone and trim 12 converged there, and the reference change with a 28-fin diode passed the whole ss bench. The convergence margin itself is not fixed.

## Drift back over the limit after the DAC cascodes
With the cascoded DACs and the 24-fin CTAT diode the tt bench chose trim 7 and gave a drift of 3.57 % at band 11, fine 65 (4.0439, 4.0099 and 3.9006 GHz at -20, 25 and 110 C, `signoff sim signoff/naiphase.toml dco --corner tt`), now falling as the die heats. The 24-fin diode had been sized on DACs whose sources ran at a larger drain-source voltage than their diode, whose Vsg falls as the die heats, and we take it that their mirror ratio rose with temperature and hid part of the reference's slope. The cascodes match the drops, so the CTAT diode went back to 16 fins with N29 and N32 at 4 and 8 fins and the string at 17.86k, 6.62k, 3.31k, 1.656k and 0.828k, which gave 0.44 % on the same codes at tt (4.0094, 4.0127 and 3.9952 GHz, the bench's frequency function at the three temperatures in a scratch script).

## The bench at slow and cold

The crossings run the DCO bench at ss, 0.665 V and -20 C (`signoff sim signoff/naiphase.toml dco --corner ss --at
temp=-20`). On ab55603 it stopped twice before giving a figure.

- At trim 0 the ring ran at 2.33 GHz at band 0, fine 0. Its 2.6 ns frequency deck then held only four rising crossings
  after the 0.5 ns settling time, and the frequency needs five. A deck that leaves two to four crossings now runs again
  for seven of its periods after the settling time (36cdcf5), which gave 2.3315 GHz. Decks with five or more crossings
  run once, as before.
- The operating point at band 31, fine 127, trim 0 failed in the reference's amplifier (node xdco.xref.xamp.rm). The
  decks skip gmin stepping to save time, and source stepping alone failed there, while the same deck with gmin stepping
  first (which fails) then found the point by source stepping. A deck whose log says that source stepping failed now
  runs again with gmin stepping on (62b2522), and gave 4.0115 GHz.

The whole bench then ran at slow and cold (trim 10, 3.123 to 5.278 GHz), and it misses one row there, the tail
cascode's margin at band 31, fine 127 (-53.9 mV), which the datasheet's crossings and signoff/pending list.

## A fine DAC slip that stopped the bench

The first slip tried as the DCO's planted fault swapped the gates of the fine DAC's two bit-6 steering devices, so
its 64 units went to the latch tail when the bit was set. Every band then ran faster at fine 0 than at fine 127, which
the fine_rises row counts. On the patched copy the ss bench (`signoff sim signoff/naiphase.toml dco --corner ss` on
282ae8f) gave no figure at all: with every band falling, the drift run found no band whose fine line meets 4 GHz and
stopped with "no band holds 4.00 GHz inside its fine range", and the band overlap refuses falling bands as well. A
bench that stops is no catch for sign-off, and both refusals are right for a DCO that tunes the wrong way, so the
bench was left as it is and the fault was moved to the cascode gate's diode (doc/dco.md, Planted fault).
