# Phase spacing under mismatch

The mismatch bench (bench/mismatch.py) runs the dco level on transistors with a threshold offset on every device and measures how far the eight phases sit from an even spacing of T/8 at 4 GHz. It covers the row phase_spacing (at most 3.0 ps at every corner). On ASAP7 no row has samples, so the bench loops over its own 20 fixed seeds (1 to 20, listed in the bench).

## Offsets

Every BSIM-CMG instance gets its own delvtrand, drawn from a normal distribution of 10 mV sigma. The kit's OSDI model takes delvtrand as an instance parameter and it moves the device: a 4-fin nmos_lvt at 0.35 V gate and 0.7 V drain went from a threshold of 287.1 mV and 26.5 uA to 277.1 mV and 29.9 uA with delvtrand = 0.01 (a scratch deck at tt).

ngspice gives a subcircuit one set of instance lines, so every instance of a subcircuit would share its offsets. The bench therefore writes a copy of each subcircuit for each instance path (dco_cell__xdco_xring_x1 and so on), with the instance names unchanged, so node names such as xdco.r0p stay as they are. Parallel instances stay devices of their own and the netlist is never merged for the seeds. Each offset comes from Python's generator seeded with the seed and the device's path (for example `4/xdco.xring.x1.npa_3`), so adding or removing a device leaves every other device's offset unchanged. A seed's deck holds 1179 devices.

## Loads

Each phase line carries its 24 fF lane load and the inputs that the tdc level puts on it. The bench reads these from the tdc subcircuit itself (spice/tdc.sp): every instance with a phase net among its pins, which must be a sampler, a divider latch or its clock-input dummy, or a converter or its input-stage dummy. Their other nets are kept local, vss goes to ground and the sampler clock is held low. A change of the phase-line loading in the tdc level therefore reaches this bench. Note that bench/dco.py phase_loads() puts one divider latch on every pair, while the tdc level has two divider clock inputs on every pair.

## Operating point and frequency

The row is at 4 GHz, and the offsets in the bias chain move the frequency far more than the band steps, so every seed is steered onto 4 GHz at the corner's trim, as the calibration would do on a die.

1. The nominal search runs with parallel instances merged, which is exact without offsets. The trim is found by bisection on the balance of the two range margins (band 0 fine 0 against band 31 fine 127), and gives the same code as the DCO bench's search as long as the balance falls with trim. The band nearest 4 GHz at fine 64 is then found by bisection, and fine by a straight line between two measured fine codes. Bands 0, 8, 16, 24 and 31 at fine 64 complete a nominal curve.
2. The nominal operating point at those codes gives the start of every seed's own operating point. The ring's 20 nodes are held there by .ic (with offsets Newton lost the ring's unstable balanced point even from a full .nodeset), and every other node gets a .nodeset. Where a seed's operating point still fails, its operating point at half its offsets is found first and used as the start.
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

The row is not met at any corner. From `signoff sim signoff/naiphase.toml mismatch --corner <corner>` on d229fa4, on this machine with two seeds at a time:

| | tt | ss | ff |
|---|---|---|---|
| Trim, nominal band and fine for 4 GHz | 6, 12, 77 | 10, 12, 72 | 1, 11, 65 |
| Seeds within 1% of 4 GHz | 3, 4, 11, 19 | 3, 4, 5, 11, 12, 15, 18, 19 | 15, 18, 19 |
| Worst spacing error of those (seed) | 8.12 ps (3) | 7.43 ps (15) | 8.53 ps (15) |
| Seeds off target | 15 | 10 | 11 |
| Worst over the off-target seeds (seed, frequency) | 10.81 ps (14, 8.13 GHz) | 9.14 ps (14, 5.74 GHz) | 10.74 ps (9, 3.22 GHz) |
| Seeds without a spacing | 17 | 6, 17 | 2, 3, 5, 11, 14, 17 |
| spacing_error_ps | not printed | not printed | not printed |
| cpu_s (search, seeds) | 1775 (173, 1605) | 1291 (143, 1149) | 2534 (146, 2388) |

Two things fail. The bias chain moves a seed's frequency at the nominal codes from below 2.4 GHz to 8.8 GHz at tt, so most seeds can't reach 4 GHz at the corner's trim, and seeds 17 (every corner), 6 (ss) and 3 and 14 (ff) gave too few edges where the bench ran them. At ff the operating point of seeds 2, 5 and 11 failed even from half their offsets. The seeds that do reach 4 GHz miss 3 ps by a factor of two to three, and the loads, tails and pairs of the ring and the buffers set that error (doc/failures/mismatch.md has the breakdown). With no figure printed, the row reads as not measured at every corner, and it stays on the pending list with both causes.

The bench's CPU is 1300 to 2500 s a corner, against an aim of about 600. Most seeds take a short run and two or three full runs to be steered, and a full run of 1179 devices over 12 cycles takes 25 to 40 s.

No circuit fault is aimed at this bench yet, since a fault must turn a passing row into a failing one.

### Length of the measurement

Seed 4 at tt, at its steered codes (band 21, fine 60, trim 6, 4.035 GHz), gave 3.737 ps over the bench's 6 measured cycles and 3.721 ps over 12, both after 6 settling cycles at 50 steps a cycle (a scratch script that runs the bench's seed deck, bench/mismatch.py on d229fa4). Doubling the run moves the figure by 0.016 ps, within the 0.1 ps asked of it. The 6-cycle value matches the signoff run's 3.738 ps for that seed.

### Phase-line slips

Without offsets the nominal DCO at tt (band 12, fine 77, trim 6, 6 settling and 6 measured cycles, merged netlist) has a worst spacing error of 0.013 ps. With one input left off the phase lines of pair 2 it gave 0.029 ps without the converter dummy Xconv2, 0.047 ps without the divider dummy Xdiv2m and 0.028 ps without the sampler Xs2. The 24 fF lane and the phase buffer's drive swamp a few fF of gate, so no such slip shows in the spacing, and none is a fault of this bench.
