# Mismatch failures

## Seeds far off 4 GHz at the nominal codes

The first runs kept every seed at the nominal codes nearest 4 GHz. With the offsets the seeds ran at 2.29 to 8.76 GHz there at tt (`signoff sim signoff/naiphase.toml mismatch --corner tt`, log of the seeds' first run), so the spacing was measured far from the row's 4 GHz. The bias chain sets this: with offsets in one block only (seed 2, tt, band 12, fine 77, scratch decks of the bench's seed deck) the reference alone took the DCO to 5.11 GHz and the band DAC alone to 6.40 GHz. For seed 5 the band DAC alone gave 5.55 GHz, and the reference, the fine DAC and load_bias alone 3.95, 4.04 and 3.79 GHz. The chain's mirrors are single devices (N21 to N26 of ctat_ref, N1, N2 and N3 of band_dac), so each carries the whole 10 mV.

The bench now steers every seed onto 4 GHz at the corner's trim (doc/mismatch.md). Many seeds can't get there, because a shift of 40 to 120% lies beyond what band, fine and the trim's 0.75 to 1.35 can take back. This is a fault of the circuit, not of the bench, and it is open (dco_bias_mismatch in the pending list).

## Operating point failed with offsets

With offsets on every device the operating point failed for some seeds, in gmin stepping, source stepping and the transient operating point (seed 5 at tt, a NaN in vdd's branch). A .nodeset from the nominal operating point did not help. Holding the ring's 20 nodes at their nominal values with .ic cured most seeds, and where it does not, the bench first solves the seed at half its offsets and starts from there (seed 5 at tt converged so). More gmin steps, srcsteps = 50 with itl1 = 1000, and rshunt = 1e9 all failed on seed 5.

## Spacing error of the ring and buffers

Seeds that reach 4 GHz still miss 3 ps by far: seed 3 gave 8.1 ps and seed 11 5.7 ps at tt. With offsets on one group of devices only (seed 4, tt, band 19, fine 75, where the DCO then ran at 4.4 to 4.6 GHz, scratch decks) the worst spacing error was

| Offsets on | Worst spacing error |
|---|---|
| Every device of the ring cells | 1.98 ps |
| Every device of the phase buffers | 2.17 ps |
| Loads of ring and buffers (NDA, NBA, NDB, NBB) | 2.23 ps |
| Tails of ring and buffers (NT) | 1.27 ps |
| Pairs of ring and buffers (NPA, NPB) | 1.03 ps |
| Latches and latch tails | 0.06 ps |
| Single cascodes and fine sources (NC, NF) | 0.20 ps |
| The tdc level's inputs on the phase lines | 0.004 ps |

The plan's estimate of 12 instances counted the pair alone. A load half moves a crossing about as much as a pair side, there are twice as many load halves, the tails change each stage's current, and the buffers add a second stage of the same errors. The seeds that have to run at low bands to reach 4 GHz (seed 3 at band 0) carry less current and show the largest errors.

The error falls with the square root of the instances of a group. Bringing 8 ps under 3 ps with margin takes about nine times the instances of the loads, tails and pairs, which would raise a seed's deck from 1179 to about 7000 devices and the bench's CPU about six-fold. No such change is in the cells. The bias chain must be fixed first in any case, since it decides at which band and current a die has to run.

## More instances of the loads and tails, not kept

In a scratch copy of d229fa4 spice/make_dco_cells.py wrote each load half as 36 instances (15 fins in the ring, 30 in the buffers) and each tail as 24 (16 and 32 fins), at the same total fins as 12 instances. Three of the tt seeds that reached 4 GHz were rerun (`NAIPHASE_CORNER=tt python3 bench/mismatch.py --seeds 3 11 19` outside signoff):

| Seed | 12 instances | Loads 36, tails 24 |
|---|---|---|
| 11 | 5.72 ps at 4.034 GHz | 4.07 ps at 4.038 GHz |
| 19 | 6.56 ps at 3.987 GHz | 3.27 ps at 3.984 GHz |
| 3 | 8.12 ps at 4.029 GHz | 4.24 ps at 3.867 GHz, off target |

The error fell by 0.5 to 0.7, close to the square root of the instance counts, but stayed above 3 ps. The extra instances also add junction perimeter at the outputs (psej and pdej grow with the instance count), and the nominal DCO came out about 3% slower, one trim code (the search chose trim 7 where it had chosen 6). The seeds' CPU rose from about 80 to about 107 s a seed. The change was not kept, because it neither meets the row nor leaves the DCO's other figures as they are, and the bias chain has to be fixed before the spacing can be judged at 4 GHz on most seeds.
