# Phase spacing under mismatch

The mismatch bench (bench/mismatch.py) runs the dco level on transistors with a threshold offset on every device and measures how far the eight phases sit from an even spacing of T/8 at 4 GHz. It covers the row phase_spacing (at most 3.0 ps at every corner). On ASAP7 no row has samples, so the bench loops over its own 20 fixed seeds (1 to 20, listed in the bench).

## Offsets

Every BSIM-CMG instance gets its own delvtrand, drawn from a normal distribution of 10 mV sigma. The kit's OSDI model takes delvtrand as an instance parameter and it moves the device: a 4-fin nmos_lvt at 0.35 V gate and 0.7 V drain went from a threshold of 287.1 mV and 26.5 uA to 277.1 mV and 29.9 uA with delvtrand = 0.01 (a scratch deck at tt).

ngspice gives a subcircuit one set of instance lines, so every instance of a subcircuit would share its offsets. The bench therefore writes a copy of each subcircuit for each instance path (dco_cell__xdco_xring_x1 and so on), with the instance names unchanged, so node names such as xdco.r0p stay as they are. Parallel instances stay devices of their own and the netlist is never merged for the seeds. Each offset comes from Python's generator seeded with the seed and the device's path (for example `4/xdco.xring.x1.npa_3`), so adding or removing a device leaves every other device's offset unchanged. A seed's deck holds 1503 devices.

## Loads

Each phase line carries its 24 fF lane load and the inputs that the tdc level puts on it. The bench reads these from the tdc subcircuit itself (spice/tdc.sp): every instance with a phase net among its pins, which must be a sampler, a divider latch or its clock-input dummy, or a converter or its input-stage dummy. Their other nets are kept local, vss goes to ground and the sampler clock is held low. A change of the phase-line loading in the tdc level therefore reaches this bench. Note that bench/dco.py phase_loads() puts one divider latch on every pair, while the tdc level has two divider clock inputs on every pair.

## Operating point and frequency

The row is at 4 GHz, and the offsets still move a seed's frequency at the nominal codes by up to 24%, far more than a band step, so every seed is steered onto 4 GHz at the corner's trim, as the calibration would do on a die.

1. The nominal search runs with parallel instances merged, which is exact without offsets. The trim is found by bisection on the balance of the two range margins (band 0 fine 0 against band 31 fine 127), and gives the same code as the DCO bench's search as long as the balance falls with trim. The band nearest 4 GHz at fine 64 is then found by bisection, and fine by a straight line between two measured fine codes. Bands 0, 8, 16, 24 and 31 at fine 64 complete a nominal curve.
2. The nominal operating point at the codes of a run gives the start of the seed's own operating point there, and each set of codes is solved once for all seeds. The ring's 20 nodes are held there by .ic (with offsets Newton lost the ring's unstable balanced point even from a full .nodeset), and every other node gets a .nodeset. Where a seed's operating point still fails, its operating point at half its offsets is found first and used as the start.
3. A short run at the nominal codes (6 settling cycles, 4 measured) gives the seed's frequency. The nominal curve, scaled by the ratio of the seed's frequency to the nominal one at those codes, gives the codes for 4 GHz.
4. A full run follows there, and up to two more until the seed is within 1% of 4 GHz. A seed that can't get there at the trim ends at the codes that bring it nearest, is marked OFF TARGET in the log and is counted in seeds_off_target. Its spacing is still measured and still enters the worst figure.

Every run starts with a 30 ps current kick into r0p, uses trap integration and a maximum step of 0.95 T/50 for the period expected at its codes, so a run has at least 50 steps a cycle.

## Spacing

The four differential pairs v(ph k) - v(ph k+4) are written from the full run. Phase k rises where pair k crosses zero upward and phase k+4 where it crosses downward, with the time between samples interpolated linearly. After 6 settling cycles, over the 6 measured cycles, the spacing of each adjacent pair (ph0 to ph1, ..., ph7 to ph0) is the mean time from an edge of one phase to the next edge of the following phase. T is the seed's own mean period, and

spacing_error_ps = max over seeds and the eight pairs of |spacing - T/8|

The log gives each seed's codes and frequencies, its worst pair and all eight spacings. The measurement fails (and so does the bench) where a pair gives too few edges, where a phase's period differs from phase 0's by more than 1%, or where a spacing falls outside 0 to T/4, which is what swapped or garbled phases give. A seed whose runs fail or whose DCO does not oscillate is printed as FAILED, and then the bench prints no spacing figure, so the row is not met.

| Figure | Meaning |
|---|---|
| spacing_error_ps | Worst over the seeds of the worst adjacent spacing error (the row) |
| worst_seed | The seed that sets it |
| seeds_off_target | Seeds that end more than 1% off 4 GHz at the trim |
| seeds_failed | Seeds that gave no spacing |
| trim_code, band_code, fine_code | The corner's trim and the nominal codes nearest 4 GHz |
| cpu_s, seeds_cpu_s | CPU of the whole bench and of the seeds alone |

NAIPHASE_WORKERS sets how many seeds run at once, one ngspice thread each (3 by default). Outside signoff, `--seeds` runs some of the bench's seeds and `--cycles` sets the measured cycles.

## Results

The row is not met at any corner. From `make mismatch CORNER=<corner>` on this machine with three seeds at a time, tt and ss on 15beb33 and ff on ddc21b6, whose only change is the start of a seed's steered runs:

| | tt | ss | ff |
|---|---|---|---|
| Trim, nominal band and fine for 4 GHz | 6, 12, 77 | 10, 12, 72 | 1, 11, 65 |
| Seeds' frequency at those codes | 3.27 to 4.83 GHz | 3.43 to 4.63 GHz | 3.13 to 4.97 GHz |
| Seeds within 1% of 4 GHz | 17 | 18 | 17 |
| Seeds off target (frequency at the end) | 13 (4.110 GHz), 15 (4.093 GHz), 19 (3.898 GHz) | 3 (3.876 GHz), 18 (4.072 GHz) | 3 (3.841 GHz), 4 (3.765 GHz), 15 (4.111 GHz) |
| Seeds failed | none | none | none |
| spacing_error_ps (worst_seed) | 8.755 (10) | 8.006 (10) | 10.803 (19) |
| cpu_s (search, seeds) | 1721 (132, 1589) | 1351 (117, 1235) | 2098 (143, 1954) |

The bias chain's arrays (doc/failures/mismatch.md) keep every seed's frequency at the nominal codes between 3.13 and 4.97 GHz, 0.78 to 1.24 times the nominal, which band and fine can take back at the corner's trim (they span 3.10 to 5.22 GHz at tt). Before them the seeds ran at 2.29 to 8.76 GHz at tt and most could not reach 4 GHz. The seeds that end off target could reach 4 GHz, but the bench's three steered runs hop between bands whose steps differ from the nominal curve's. Their spacing is still measured and enters the figure.

The loads, tails and pairs of the ring and the buffers set the spacing error. The worst seed at tt and ss is 10, whose spacing from ph1 to ph2 is 22.47 ps at tt against a T/8 of 31.23 ps. Nine times the instances of the pairs and loads and eight times the tails, with their junctions shared out so that the merged netlist stays as it is, brought the six worst seeds at tt to 0.5 to 2.0 ps, but the bench would then take 10000 to 14000 s of CPU a corner, and it has not been run over all 20 seeds (doc/failures/mismatch.md).

The bench's CPU is 1350 to 2098 s a corner, against an aim of about 600. Most seeds take a short run and one or two full runs to be steered, and a full run of 1503 devices over 12 cycles takes about 30 s at tt (the seeds' 1589 s over 35 full and 20 short runs).

No circuit fault is aimed at this bench yet, since a fault must turn a passing row into a failing one.

### Length of the measurement

Seed 4 at tt, at its steered codes (band 21, fine 60, trim 6, 4.035 GHz), gave 3.737 ps over the bench's 6 measured cycles and 3.721 ps over 12, both after 6 settling cycles at 50 steps a cycle (a scratch script that runs the bench's seed deck, bench/mismatch.py on d229fa4). Doubling the run moves the figure by 0.016 ps, within the 0.1 ps asked of it. The 6-cycle value matches the signoff run's 3.738 ps for that seed.

### Phase-line slips

Without offsets the nominal DCO at tt (band 12, fine 77, trim 6, 6 settling and 6 measured cycles, merged netlist) has a worst spacing error of 0.013 ps. With one input left off the phase lines of pair 2 it gave 0.029 ps without the converter dummy Xconv2, 0.047 ps without the divider dummy Xdiv2m and 0.028 ps without the sampler Xs2. The 24 fF lane and the phase buffer's drive swamp a few fF of gate, so no such slip shows in the spacing, and none is a fault of this bench.
