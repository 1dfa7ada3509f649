# Mismatch failures

## Seeds far off 4 GHz at the nominal codes

The first runs kept every seed at the nominal codes nearest 4 GHz. With the offsets the seeds ran at 2.29 to 8.76 GHz there at tt (`signoff sim signoff/naiphase.toml mismatch --corner tt`, log of the seeds' first run), so the spacing was measured far from the row's 4 GHz. The bias chain sets this: with offsets in one block only (seed 2, tt, band 12, fine 77, scratch decks of the bench's seed deck) the reference alone took the DCO to 5.11 GHz and the band DAC alone to 6.40 GHz. For seed 5 the band DAC alone gave 5.55 GHz, and the reference, the fine DAC and load_bias alone 3.95, 4.04 and 3.79 GHz. The chain's mirrors are single devices (N21 to N26 of ctat_ref, N1, N2 and N3 of band_dac), so each carries the whole 10 mV.

The bench now steers every seed onto 4 GHz at the corner's trim (doc/mismatch.md). Many seeds can't get there, because a shift of 40 to 120% lies beyond what band, fine and the trim's 0.75 to 1.35 can take back. This was a fault of the circuit, not of the bench, and the next section mends it.

## Bias chain built of parallel instances

To find the devices that move the frequency, a scratch script put +10 mV on one device of the bias chain at a time in the merged netlist at tt (band 12, fine 77, trim 6, where the DCO runs at 4.001 GHz without offsets) and measured the frequency as the bench's nominal runs do. It covered the 177 merged devices of band_dac, ctat_ref, ref_opamp, fine_dac and load_bias on 75a3c87, 7 s a run and 1377 s of CPU in all. A merged device stands for all its instances, so each figure is for the whole device moving by 10 mV.

| Device | Frequency change at +10 mV |
|---|---|
| band_dac N2, copy of iref | +29.1% |
| band_dac N1, input diode | -23.5% |
| band_dac N6, tail replica | -15.9% |
| band_dac N3, PMOS input | -12.6% |
| band_dac N4, offset units | +9.9% |
| ctat_ref N21 and N25, mirror and output copy | -8.2% and +7.4% |
| load_bias N4, replica tail | +5.9% |
| load_bias N1 with N2, replica load | -4.8% |
| ref_opamp N31 and N32, pair | -4.1% and +4.0% |
| ref_opamp N21 and N23, followers | +3.8% and -3.9% |
| ctat_ref N28, CTAT diode | -3.7% |
| ref_opamp N20 and N22, follower sources | -3.2% and +3.2% |
| ref_opamp N33 and N34, mirror load | -2.2% and +2.4% |
| band_dac NU3, 8 units (on at band 12) | +2.0% |
| ctat_ref N22 and N26, cascodes | -1.8% and +1.6% |

Every other device moved it by 1.2% or less (ctat_ref N23 and fine_dac's 64 units 1.2%, fine_dac N6, N3 and N2 0.9, 0.9 and 0.6%, band_dac's NCA 0.7% and NK2 0.3%), and no switch, inverter or trim device by more than 0.01%. The input diode carries about 40 uA on 192 fins, deep in weak inversion, so its gm/I is high and an offset between it and its copy moves the band current by nearly 30%.

Every device of the table, and ctat_ref N23 and N24, band_dac's other units and fine_dac N2, N3 and N6, is now an array of parallel instances, one line each:

| Cell | Devices | Instances |
|---|---|---|
| band_dac | N1, N2 | 16 of 12 fins |
| band_dac | N3 | 16 of 2 fins |
| band_dac | N4 | 13 of 3 fins |
| band_dac | N6 | 16 of 3 fins |
| band_dac | NU1 to NU4 | 2, 4, 8 and 16 of 1 fin |
| ctat_ref | N21 to N26 | 16 of 1 fin |
| ctat_ref | N28 | 16 of 4 fins |
| ref_opamp | N20 to N23 | 8 of 1 fin |
| ref_opamp | N31, N32 | 16 of 1 fin |
| ref_opamp | N33, N34 | 4 of 1 fin |
| fine_dac | N2, N3, N6 | 4 of 1, 13 of 13 and 6 of 1 fin |
| load_bias | N1, N2 | 12 each (seven of 6 fins, five of 5) |
| load_bias | N4 | 16 of 3 fins |

The instances share out the single device's junction areas and perimeters, the last one taking the remainder, so bench/merge.py fuses each array back into exactly the device that stood there. A first try divided the values to nine digits, and the merged sums came out a digit off in the sixth place (N4 of band_dac gave asej=4.62996e-14 for 4.63e-14), because merge_text rounds every partial sum to six digits. Shares of at most five digits, with the remainder on the last instance, keep every partial sum exact. merge_text over the cells' netlist (every cell of bench/spice.py's list and dco.sp) then gave the same 378 device lines before and after, with the same names, nodes, models and parameters (comments aside). No bench that merges the netlist (dco, loop, model, power, budget, pushing) can therefore move, and none was rerun. bench/ref.py runs ctat_ref and its amplifier unmerged, so its decks now carry 169 more devices. It is not in CI and was not rerun. A seed's deck of the mismatch bench grew from 1179 to 1503 devices.

With the arrays every seed lies within reach of 4 GHz at every corner (`make mismatch CORNER=<corner>` on 15beb33 at tt and ss and on ddc21b6 at ff, three seeds at a time). At the nominal codes the seeds now run at 3.27 to 4.83 GHz at tt, 3.43 to 4.63 GHz at ss and 3.13 to 4.97 GHz at ff, against 2.29 to 8.76 GHz at tt before. The seeds left more than 1% off 4 GHz lie inside the range but end 1.8 to 5.9% off after the bench's three attempts (mismatch_steering in the pending list).

## Operating point failed with offsets

With offsets on every device the operating point failed for some seeds, in gmin stepping, source stepping and the transient operating point (seed 5 at tt, a NaN in vdd's branch). A .nodeset from the nominal operating point did not help. Holding the ring's 20 nodes at their nominal values with .ic cured most seeds, and where it does not, the bench first solves the seed at half its offsets and starts from there (seed 5 at tt converged so). More gmin steps, srcsteps = 50 with itl1 = 1000, and rshunt = 1e9 all failed on seed 5.

Once the bias chain was built of arrays, seeds 9, 17 and 20 at ff (15beb33) ran at the nominal codes but lost their operating point at their first steered codes (bands 14, 21 and 0), even from half their offsets, with ngspice reporting trouble at xdco.xref.enb for seed 17. Every run then started from the nominal point at the nominal codes, whose ring voltages and bias sit far from those of a distant band. The bench now solves the nominal operating point at the codes of each run and starts the seed there (ddc21b6), and all 20 seeds at ff gave a spacing. On the other seeds at ff the figures moved by at most 0.04 ps (seed 19, 10.843 to 10.803 ps).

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

## Spacing error after the bias chain's arrays

With every seed near 4 GHz the row is still missed by the ring and the buffers, at 8.755 ps at tt (seed 10), 8.006 ps at ss (seed 10) and 10.803 ps at ff (seed 19). The errors of the 20 seeds spread from 2.6 to 8.8 ps at tt. Seed 10 runs at band 13, fine 68 at tt, so the worst case is not a low band any more.

## Nine times the instances of the loads and pairs, junctions shared out, not kept

The earlier attempt gave every new instance its own junction perimeter. This one keeps the junction areas and perimeters of today's 12 instances and shares them out, as the bias chain's arrays do, so the merged netlist stays exactly as it is and the nominal DCO can't move. In a scratch copy of 15beb33, spice/make_dco_cells.py wrote the pairs and the load halves of the ring and the buffers as 108 instances (2 and 5 fins in the ring, 4 and 10 in the buffers) and the tails as 96 (4 and 8 fins). merge_text gave the same 378 device lines as the cells of 15beb33, and a seed's deck grew from 1503 to 6783 devices. The six worst seeds at tt were rerun in two runs (`NAIPHASE_CORNER=tt python3 bench/mismatch.py --seeds 10 15 19` and `--seeds 8 9 14` in the copy, three seeds at a time).

| Seed | 12 instances (15beb33) | Pairs and loads 108, tails 96 |
|---|---|---|
| 10 | 8.755 ps at 4.003 GHz | 1.901 ps at 4.002 GHz |
| 15 | 7.127 ps at 4.093 GHz, off target | 0.525 ps at 4.093 GHz, off target |
| 19 | 7.770 ps at 3.898 GHz, off target | 1.747 ps at 4.033 GHz |
| 8 | 6.329 ps at 4.002 GHz | 1.992 ps at 3.985 GHz |
| 14 | 6.078 ps at 3.963 GHz | 1.447 ps at 3.968 GHz |
| 9 | 5.933 ps at 3.990 GHz | 0.768 ps at 3.992 GHz |

Each new instance draws its own offset, so the seeds' offsets are new draws, and the six seeds fell by three to fourteen times where nine times the instances gives three on average. The worst of them is 1.992 ps (seed 8). The two runs took 1631 and 2183 s of CPU (1505 and 2032 s in the seeds), about 500 to 700 s a seed against about 80 s with the cells of 15beb33, so the whole bench would take 10000 to 14000 s a corner. The change was not kept, because the row can be judged only over all 20 seeds at every corner and such runs did not fit the time left. It is the candidate for the next step. The merged netlist does not change, so the benches in CI would not move, but the mismatch bench would take six to nine times its CPU.
