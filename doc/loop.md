# Closed-loop bench

The loop bench runs the analog top level (spice/top.sp, the dco and tdc levels) on transistors, with naiphase_ctrl
co-simulated in ngspice through d_cosim and Verilator. The logic starts in mode 3 from preset codes, enters tracking,
and one cycle later the reference phase steps by 150 ps. The bench then checks that the loop pulls fref back onto the
rising crossing of phase 0 and holds it there with the right count.

## How the deck is built

bench/loop.py works in the corner's run folder and uses the corner header and cells netlist from bench/spice.py, so the
same script runs under signoff and by hand. It goes through these steps:

1. The trim code is found on the corner's transistor DCO by the DCO bench's own search (`dco.search_trim()`, which
   centres the range between 3.5 and 4.75 GHz), run inside the loop bench. The band and fine codes for N times
   250 MHz at that trim then come from `dco.codes_for()`, which keeps the band whose target lies nearest fine 64. The
   step per fine LSB comes from fine 32 and 96, and GAIN is that step in units of 250 MHz / 8192 (design value 82).
   At ff the search picks trim 0, which puts 4 GHz at band 10. At a fixed trim 8 it had sat at band 0, fine 44, and
   N = 14 was out of reach.
2. The fine code is stepped by 8 above the preset and back on the dco level alone at the preset band and trim
   (`dac_response()`, 65 ns with a 2 ps maximum step), and one pole from the code's launch is fitted to the frequency
   of every DCO cycle after each step. The mean of the two time constants is printed as dac_tau_ns and is written to
   the model's parameter file. Only the model's side needs it, so this deck runs in a thread beside the loop deck.
3. The co-simulation library is built with those presets and the trim (`cosim.build()`).
4. The preset voltages come from two operating points (`preset_voltages()`): the dco level at the preset codes, with
   the same phase-line loads as the DCO bench, and the reference buffer with fref low. Every node inside the dco
   level, its phase outputs, its code pins and vdd are kept, and every node of the reference buffer with its outputs,
   173 nodes in all.
5. The deck is written: header, cells netlist with the parallel instances merged (bench/merge.py), the dco and tdc
   levels and the top level, an ideal supply at the corner's vdd, fref as a PWL with 20.7 ps edges through
   50 ohm (scaled by rscale), and a `.ic` card for each preset voltage. Each phase line carries the 24 fF lane load.
6. The deck runs for 316 ns with method=trap, a 5 ps maximum step and a charge tolerance of 1e-16 C. ngspice's
   default tolerance (1e-14 C) let the step grow to 4 ps across the sampler firing, which stalled the run at ff, and
   1e-17 C made the ff run too slow to finish (doc/failures/loop.md). The run fails on a non-zero exit or on any error
   in the log (the check of bench/spice.py), and the bench also requires the waveforms to reach the end of the run.
   A run that stalls with "timestep too small" is run once more with the reference 1.74 ps later, and run_attempts
   says which attempt gave the figures. Any other failure, or a second stall, fails the bench.
   The CPU time of the 20 ns slice from 40 to 60 ns is read while the run goes, from ngspice's progress lines and the
   process's own CPU counter, and is scaled to the run. cpu_run_s is the CPU of that ngspice process alone, so the
   fine code step beside it is not counted.
7. The figures are measured from the waveforms with bench/measure.py.
8. The same step is run on the model (next section), and the two step responses are compared.

The logic sees the TDC through adc_bridge (threshold vdd/2) and drives the code pins of the dco level through
dac_bridge (0 to vdd, 19.3 ps edges). Every code bit then passes the dco level's own CMOS driver. The wrapper holds
reset for two cycles and then writes DIV, GAIN, TRIM, BAND, FINE and CTRL from cycle 3 on, and after the bias wait
and the three entry reads tracking rises on edge 20 of the logic's clock. That clock is clk or the wrapper's boot
input. The deck drives boot with 16 edges 50 ps apart from 0.1 ns on, before the first reference edge at 1 ns, so the
reset, the writes and the bias wait are over before the ring has run one reference cycle. The entry reads fall on
reference edges 1 to 3 and tracking rises on reference edge 4 (about 17 ns), and the run ends 299 ns later. The
reference edges from edge 5 on are 150 ps later. The bench checks that tracking rose in the cycle it expects, because
otherwise the step would land in the wrong place.

The bias wait of mode 3 lets the DACs and the bias settle after the preset codes are written. Here they start at
their operating point at those codes, so the wait has nothing to cover, and clocking it from the burst removes 16
reference cycles (64 ns) of ring time from every transistor run. Until this revision the logic counted them on
reference edges and tracking rose on edge 20 (81 ns).

The deck starts from preset codes and voltages. The tdc level has no usable operating point, because on the balanced
ring every sampler, the divide-by-2 loop and the converter see zero input and their only DC solutions are
metastable (the operating point of the whole deck failed at ff). So the deck skips the operating point (`uic`) and
sets each node of the dco level to its own operating point at the preset codes with `.ic`, while the rest of the tdc
level starts at zero with the supply already up. One 30 ps, 100 uA current kick into ring node r0p at 14 ps starts
the ring, as in the DCO bench's frequency deck. The reference buffer gets its own operating point as well, because
from zero its clock output rose for a moment as its inverters settled, and the logic counted that as a first clock
edge, so tracking came one edge early in a tt run. A copy of the deck without those cards showed the logic's clock
at 0.47 V, 5.5 ps after the start.

The ring is not quite settled when tracking begins. With tracking on edge 20 the bench printed the ring's frequency
over reference cycles 1 to 5, 5 to 10 and 10 to 17 (`signoff sim signoff/naiphase.toml loop --corner <corner>` on
20a90ed), which gave 3.99767, 3.99898 and 4.00024 GHz at tt and 4.00696, 4.00249 and 4.00395 GHz at ss. The last
window lies within 0.04% of the one before, inside the 0.05% that the earlier deck reached 200 ns after power-up, and
the entry reads moved by 0.01 (tt) and 0.14 (ss) eighths a cycle. Some slow node of the bias, which the operating
point of the ring at rest does not place where the running ring holds it, is the likely cause. It was not traced.
With the boot burst the bench prints the ring's frequency over reference cycle 0, the one before the first entry
read.

Until this revision the deck powered up from zero with a 1 ns supply ramp, and tracking waited until edge 50
(201 ns), because after power-up at ss the fine DAC's outputs took about 250 ns to settle (doc/failures/loop.md).
Those 200 ns held 38 to 39% of the run's time steps.

Bridge delays, d_cosim's output delay and the reference corners are kept off multiples of the 5 ps maximum step, so
that no two break points land one rounding apart.

## Two-run form

Every corner takes the specification's two-run form (`TWO_RUN_CORNERS` in bench/loop.py). The whole transistor run
took 5259 s of CPU at tt and 3908 s at ss from the preset start with tracking on edge 20, and 4990 s at ff on a slower
machine before it, all over the 30 minutes a corner at which the specification allows the two runs. Both runs start
from the codes and GAIN of the same transistor code search.

1. The settling run is the whole 316 ns run with the reference step, on the stand-in DCO and TDC (bench/behav) with
   the logic co-simulated as usual. The stand-in DCO is fitted to the corner's transistor DCO by this bench: the
   frequency at fine 64 and the step per fine code of the code search, and the fine path's pole from the fine code
   step (dac_tau_ns). The stand-in TDC takes the delays of the tdc level measured at the corner by a short run of
   that level against ideal phases at 4 GHz (bench/tdc_timing.py: reference buffer, samplers, clock, converter and
   flops), which the bench prints. The run gives the lock rows: settle_ns, settle_half_ns, mean_drift_ps,
   wander_pp_ps and final_error_ps, and its edges_bad_cycles as a comment.
2. The transistor run is entered in lock and takes the 150 ps step. Where the first tracking read falls against the
   ring used to follow the blocks' delays: the checks of 8174bcd entered 44.4, -45.2 and 111.7 ps from the lock point
   at tt, ss and ff, and a retimer change once moved the ff entry by more than half a DCO cycle, so that one cycle
   counted 17 edges. The bench therefore places the entry. An entry run of the same deck, from the same presets, runs
   up to the edge on which tracking rises (about 17 ns). From it the bench takes the ring's frequency over reference
   cycles 1 to 4 and the phase error at the entry edge. The fine code moves by the whole codes that bring that
   frequency nearest N fref, and the reference is delayed, in whole 5 ps steps, by what puts the entry edge on the
   rising crossing of phase 0. The new code moves the ring's phase at the entry edge by its frequency change times the
   time from the start, and the placement allows for it. With a new fine code the logic is built again with it and
   the preset voltages are solved again at it. The run then enters tracking within a few ps of the lock point
   (check_entry_error_ps, row check_entry at half a TDC step), whatever the blocks' delays.
3. The step comes on the third reference edge after the entry, and the run ends 100 ns after it (about 130 ns in
   all). A longer window would cost about as much as the whole run that the form replaces. The figures of the run:
   - check_entry_error_ps, the error at the entry edge.
   - check_step_error_ps and check_correction_ps. The error is held by the phase-4 count to the last edge before the
     step, where it lies nearest zero, so the step reads +150 ps and not the -100 ps of the nearest phase-0 rise. The
     correction is the fall of that error from the stepped edge to its lowest value over the next ten edges (row
     check_correction, at least half the step). A loop of the wrong sign makes it negative.
   - edges_bad_cycles (row lock_counts): the counts of the two cycles between the entry and the step, and of every
     cycle from the edge at which the error has come within a TDC step of a lock point. A loop that settles one DCO
     cycle over is also in lock, so that test takes the error against the nearest phase-0 rise. A run whose error
     never gets there prints no figure, and the row fails.
   - step_mismatch_pct (row model_agreement), the model comparison below over the same 100 ns.

The settling run and its two short measurements go in one thread and the entry and transistor runs in the bench's
own, so a corner takes two cores. cpu_entry_run_s and cpu_run_s give the CPU of the two transistor runs. The settling
run keeps the search's fine code, because its stand-in DCO is fitted to the code search's deck and runs at N fref
there.

## Measurements

| Figure | Definition |
|---|---|
| settle_ns | Time from the start of tracking to the first reference edge after which the phase error stays within one TDC step (T/8, 31.25 ps at N = 16) of its final value and every reference cycle counts exactly N rising edges of phase 4 |
| wander_pp_ps | Peak-to-peak phase error from the settle time to the end |
| edges_bad_cycles | Reference cycles after settling whose phase-4 count is not N (must be 0) |
| settle_half_ns | The same as settle_ns with half a TDC step (T/16, 15.6 ps at N = 16). A run that never gets there prints a comment line instead, since this is a figure to watch and not a row |
| mean_drift_ps | Mean phase error over the last 16 reference edges less the mean over the 16 before them, signed. A loop still pulling in shows it |
| final_error_ps | Mean phase error over the last 16 reference edges (also printed as final_fraction_ps) |
| cpu_slice_s, cpu_projected_s, cpu_run_s | CPU of the 20 ns slice, the slice scaled to 500 ns (whole run only), and the CPU of the transistor run |
| cpu_entry_run_s, check_fine_code | CPU of the entry run, and the fine code that the placement gave the transistor run (two-run form) |
| check_entry_error_ps, check_step_error_ps, check_correction_ps | The transistor run's error at the entry edge and at the stepped edge, and its fall within ten cycles of the step (two-run form, step 3) |
| dac_tau_ns | Time constant of one pole fitted to the DCO's frequency after a fine code step of 8 above the preset and after the step back, their mean (step 2) |
| entry_fraction | Fraction of the ALIGN read, as ideal samplers read it |
| step_iae_transistor_ps_ns, step_iae_model_ps_ns | Integrated absolute phase error after the step, held by the edge count to the last edge before it: over 100 ns in the two-run form, 200 ns in the whole run |
| step_mismatch_pct | 100 times the difference of the two over the transistor figure (row model_agreement, at most 20%) |
| model_cpu_per_us_s, transistor_cpu_per_us_s, model_speed_ratio | CPU per simulated microsecond of each, and their ratio |

The phase error is the time of the fref rising edge at the SAFF clock node (xtop.xtdc.sclk, crossing vdd/2) minus the
nearest rising crossing of phase 0 against phase 4. Phase 4 edges are counted because in lock fref meets a phase 0
edge, and a few ps either way would flip a phase 0 count between N - 1 and N + 1. The waveforms (time, fclk, ph0, ph4,
tracking) are left in the run folder as loop_waves.dat for bench/plot_lock.py.

## Step comparison with the model

The model must follow the transistors on the response to the 150 ps step. We compare the integrated absolute phase
error after the step (IAE, in ps ns) over the transistor run's window (100 ns in the two-run form, 200 ns in the whole
run), from the same presets and the same entry read:

    step_mismatch_pct = 100 |IAE(model) - IAE(transistors)| / IAE(transistors)

On the transistor side the error is taken from the run's own waveforms at every reference edge from the entry reads
on. It is unwrapped by the edge count, as the model runner does it: edge k is held against the phase-0 rise that lies
N k rises after the one of the first edge. Both sides take the whole-cycle offset that puts the last edge before the
step nearest zero, so a loop that settles one DCO cycle over reads so on both. The step moves fref by 0.6 of a DCO
cycle at N = 16, so the nearest rise of phase 0 would read it as -100 ps.
The entry fraction is the read of ALIGN, the edge before the one on which tracking rises, taken as ideal samplers
would read it: the position of the sampler clock in the DCO cycle after the last rise of phase 4, in eighths. The
bench prints the positions of the three entry reads (RESTART, DISCARD and ALIGN), and the model places its ALIGN
read at the transistor's position (`+entry_eighths`), kept a fiftieth of a step inside the fraction that the
transistor read, so that the model's own read gives the same fraction. Until this revision the model entered in the
middle of the fraction, up to half a TDC step from the transistor's entry.

The model side is bench/model_sim.py, built into the run folder and run once in mode 3 for 2 us with
`+ref_step_s=150e-12`, `+entry_fraction` and `+entry_eighths` set to the transistor read,
`+ref_step_delay_edges` so that the step comes on the same edge after the entry as in the transistor run, and
seed 1. Its parameter file is written into
the run folder from this bench's own measurements at the corner, and the bench never reads the characterised files
under model/params/:

| Names | Value |
|---|---|
| fref_hz, trim, vdd_v, temp_c | The deck's reference, the trim of the search, the corner's conditions |
| f_bBB_fine0_hz, _fine64_hz, _fine127_hz of the preset band | Measured on the transistor DCO at the trim, in the codes step. In the two-run form they are scaled by the ratio of the entry run's ring frequency to that curve at the search's fine code, so that the model's DCO runs as the loop deck's ring does |
| The same of every other band | Stated: the preset band scaled by the design's (39 + band), since mode 3 never leaves the preset band |
| dac_tau_s | Measured on the transistor DCO at the preset codes in step 2 (dac_tau_ns). With the stand-in DCO it is stated 0, because the stand-in reads its codes at once |
| dco_jitter_ring_s, line_fm_white_hz2_per_hz, ref_jitter_s | Stated 0, because ngspice's devices are silent in transient and the reference is a PWL |
| line_fm_corner_hz | Stated 10 MHz, which never enters at zero line noise |
| trim_step_frac, temp_coeff_frac_per_k, kvdd_dc_hz_per_v, kvdd_100m_hz_per_v, tdc_delay_s_per_v | Stated design values, which never enter at a fixed trim, temperature and ideal supply |
| ring_start_s, retimer_window_s | Stated 20 ns and two TDC steps at N fref |

Every stated value carries its reason in the file. The model's testbench works out its own presets from the file's
band curve, the quadratic through fine 0, 64 and 127, where this bench takes them from the transistor DCO at fine 32,
64 and 96, so the two can differ by a code or two. The bench checks that the model wrote the same band, fine code and
GAIN. When it did not, step_mismatch_pct is not printed, so that its row fails while the lock figures of the run stand, and the
model's IAE at its own presets is printed as a comment. The CPU per simulated microsecond of the model and of the
transistor run are printed as a benchmark (model_speed_ratio), not as a check.

A finished run can be compared again without running the deck. The command below reads the waveforms and printed
codes of the source run, measures the band curve again at the corner in its own run folder, and writes nothing into
the source folder:

```
NAIPHASE_CORNER=tt NAIPHASE_RUN=<new folder> python3 bench/loop.py --from <folder of the loop run> [--log <its printed figures>]
```

### Results of the comparison

On the step run at ss of CI's run of 8174bcd (trim 10, band 12, fine 72, GAIN 79, dac_tau_ns 5.459) the entry reads
were 1.90, 1.43 and 2.14 eighths, so both sides entered from fraction 2, and the IAE came to 7004.0 ps ns on
transistors and 6040.7 on the model, 13.8 %:

| Time from the step (ns) | 0 | 20 | 40 | 60 | 100 | 200 |
|---|---|---|---|---|---|---|
| Transistors (ps) | +111.9 | +94.3 | +34.8 | -7.0 | -28.6 | -5.7 |
| Model (ps) | +105.0 | +75.8 | +14.3 | -22.6 | -30.7 | +4.9 |

The model again pulls in faster over the first 60 ns and undershoots a little more, as on the earlier runs below.

The earlier runs:

The comparison now meets its 20% at ss. The runs below are all at N = 16 with trim 10, band 12, fine 72 and GAIN 79 at
ss, each made with `signoff sim signoff/naiphase.toml loop --corner ss`:

| Deck and model | Entry reads (restart, discard, align) | IAE transistors / model (ps ns) | step_mismatch_pct | settle_ns |
|---|---|---|---|---|
| Tracking on edge 24, model with a 1 ns code delay | 5.11, 2.74, 0.44 | 21159 / 2398 | 88.7 | 196.1 |
| Tracking on edge 50, model with the measured pole (dac_tau_ns 5.459) | 3.89, 3.95, 4.01 | 8286 / 9223 | 11.3 | 124.1 |

In the first run the transistor DCO was still climbing from power-up when the loop entered tracking, so the error fell
by about 72 ps a reference cycle before the step and the loop spent its first 200 ns on that climb
(doc/failures/loop.md). In the second the two responses follow each other edge by edge:

| Time from the step (ns) | 0 | 8 | 20 | 32 | 44 | 56 | 80 | 104 | 140 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors (ps) | +154.2 | +153.1 | +107.6 | +59.2 | +18.8 | -14.9 | -49.4 | -46.0 | -22.1 | -2.8 |
| Model (ps) | +165.3 | +156.2 | +100.4 | +39.4 | -6.6 | -37.1 | -59.3 | -58.4 | -31.6 | +6.9 |

The model starts 11 ps higher because it places the entry in the middle of fraction 4, where the transistor read sat
at 4.01 eighths, 0.49 of a TDC step lower. It then crosses zero about 12 ns earlier and undershoots to -60 ps where the
transistors reach -50 ps, and most of the remaining difference in IAE comes from that undershoot. The model's CPU per
simulated microsecond rose from 0.022 to 0.086 s with the pole, because every eighth now sums the code changes of the
last 25 time constants (137 ns at ss).

tt and ff were not rerun with the later entry and the pole. CI's earlier runs, with tracking on edge 24 and the 1 ns
delay, gave 16.7% at tt (12896 against 10745 ps ns) and 30.4% at ff (9937 against 6915 ps ns).

## Bring-up with behavioural blocks

The loop was first closed on stand-ins and then moved to transistors one block at a time. The stand-ins live under
bench/behav and are never cells.

| Stand-in | Model |
|---|---|
| dco_behav | Codes read from the CMOS pins, frequency linear in the fine code around fine 64 and proportional to 39 + band, one pole on the fine code (tau), a phase integrator (1 nF charged by the frequency), and eight tanh(sin) CML outputs 45 degrees apart through 100 ohm |
| tdc_behav | XSPICE comparators on each phase pair, D flops clocked by the buffered reference as samplers, a ripple counter of phase 0 rising edges, a two-flop retimer on phase 4 and a five-flop count register. In the two-run form it takes the tdc level's delays measured at the corner, in bring-up runs its file's values |

`NAIPHASE_LOOP_BEHAV` selects them (`dco`, `tdc` or `dco,tdc`). With a stand-in DCO the model is fitted to the
transistor DCO from step 1, and `NAIPHASE_LOOP_FIT=design` uses the design values (82 for GAIN, lock code 64.4)
instead. `NAIPHASE_LOOP_NS` shortens a run. The bench refuses all three under signoff, where the stand-ins enter only
as the settling run of the two-run form. `NAIPHASE_LOOP_FORM=whole` or `two-run` picks the form by hand.

## Results

The figures below come from `signoff sim signoff/naiphase.toml loop --corner <corner>` in a clone of a2a3315 with the
entry placement, the square kick and the measured stand-in TDC of this revision, one corner at a time with the other
corners and benches beside it, N = 16.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim, band, fine of the search, GAIN | 6, 12, 76, 74 | 10, 12, 72, 79 | 1, 11, 65, 74 |
| Entry run: ring over cycles 1 to 4 (GHz), error at the entry edge (ps) | 3.99902, +60.1 | 4.00882, +79.7 | 3.99062, +35.6 |
| Placement: fine code, reference delay, expected entry error | 76, 190 ps, +0.0 ps | 68, 210 ps, +1.0 ps | 69, 180 ps, +2.0 ps |
| check_entry_error_ps | -0.2 | 9.4 | -5.0 |
| check_step_error_ps / check_correction_ps | 137.7 / 129.4 | 136.2 / 15.0 | 171.9 / 109.0 |
| edges_bad_cycles (cycles counted) | 0 (18) | 7 (22) | 0 (14) |
| Entry reads (restart, discard, align) | 4.10, 4.16, 4.15 | 4.33, 3.83, 4.22 | 3.89, 3.75, 3.71 |
| Step IAE over 100 ns, transistors / model (ps ns), step_mismatch_pct | 5346.3 / 5647.5, 5.6 | 97378.8 / 6005.1, 93.8 | 6525.7 / 5243.5, 19.6 |
| Stand-in TDC: tbuf, tsaff, tclk, tconv, tret, treg (ps) | 23.5, 12.6, 15.4, 33.2, 3.3, 11.9 | 30.8, 20.8, 23.0, 40.9, 7.6, 17.4 | 18.9, 7.3, 10.4, 28.4, 0.6, 8.4 |
| settle_ns / settle_half_ns (settling run) | 136.1 / 164.1 | 136.1 / 152.1 | 144.1 / 168.1 |
| mean_drift_ps, wander_pp_ps, final_error_ps (settling run) | 1.84, 35.16, 5.83 | -1.67, 36.13, 4.91 | 2.27, 35.37, 3.32 |
| CPU: entry run, transistor run, whole bench (s) | 172, 1141, 1916 | 135, 863, 1638 | 225, 1323, 2182 |

The step error after the step, transistors against the model (ps):

| Time from the step (ns) | 0 | 20 | 40 | 60 | 100 |
|---|---|---|---|---|---|
| tt | +137.7 / +144.2 | +83.5 / +80.4 | +8.3 / +0.4 | -33.8 / -42.0 | -40.7 / -49.9 |
| ss | +136.2 / +147.0 | +229.9 / +83.3 | +714.7 / -2.8 | +1261.1 / -46.9 | +1880.9 / -55.4 |
| ff | +171.9 / +142.4 | +137.9 / +84.5 | +63.0 / +6.6 | +12.9 / -32.7 | -21.3 / -33.7 |

Placed at the lock point, every corner entered within 9.4 ps of it, and the step then read 4.4 to 5.5 TDC steps above
it, just past the fraction's wrap. At tt and ff the loop took it back the straight way, and the model follows within
20 %. At ss it did not: the error fell for two cycles, then grew by up to 110 ps a cycle and was still moving at the
end of the run, seven DCO cycles over (doc/failures/loop.md, The step at ss from a placed entry). The settling run at
ff drifts by 2.27 ps against 2 with the measured stand-in TDC, where the stated delays gave -0.87 ps on 8174bcd, so
its tail is still moving at the end of its 316 ns.

The earlier results, from CI's `.ci/run` of 8174bcd on a clean clone (`signoff sim signoff/naiphase.toml loop
--corner <corner>` runs one corner alone), N = 16, each corner with its own code search and on the two-run form.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim, band, fine, GAIN | 6, 12, 76, 74 | 10, 12, 72, 79 | 1, 11, 65, 74 |
| dac_tau_ns | 3.828 | 5.459 | 2.811 |
| settle_ns / settle_half_ns (settling run) | 136.1 / 168.1 | 132.1 / 156.1 | 148.1 / 168.1 |
| mean_drift_ps (settling run) | 0.51 | 0.82 | -0.87 |
| wander_pp_ps (settling run) | 37.62 | 34.30 | 37.39 |
| final_error_ps (settling run) | 5.41 | 5.91 | 5.31 |
| edges_bad_cycles | 0 over the ten transistor cycles, 0 in the settling run | 0, 0 | 0, 0 |
| Transistor check: error at each of the eleven edges (ps) | +44.4 +37.5 +29.4 +21.7 +14.6 +8.6 +4.6 +1.3 -2.5 -5.8 -8.8 | -45.2 -38.3 -32.0 -25.2 -18.2 -11.5 -4.6 +2.6 +8.7 +13.8 +17.9 | +111.7 +104.1 +90.7 +76.3 +59.9 +44.4 +30.7 +18.5 +7.3 -1.7 -8.6 |
| check_entry_error_ps / check_correction_ps | 44.4 / 35.6 | -45.2 / 27.3 | 111.7 / 103.1 |
| Step run: entry reads, IAE transistors / model (ps ns), step_mismatch_pct | none | 1.90, 1.43, 2.14 (fraction 2); 7004.0 / 6040.7; 13.8 | none |
| CPU of the transistor runs, one thread each | 965 s (check) | 694 s (check), 2540 s (step run) | 1166 s (check) |
| CPU of the settling run | 6 s | 5 s | 11 s |

Every check counted 16 phase-4 edges in each of its ten cycles and took its entry error toward the lock point. The
ss check overshoots the lock point by 17.8 ps at its last edge, within the dither of the settling runs (wander 34 to
38 ps), and the row check_correction still counts it as taken back (27.3 ps). The settling runs enter at other
fractions than before, because tracking now begins four reference cycles after the ring starts instead of 20, and their
drift over the last 32 edges is within 0.9 ps at every corner, where the whole transistor runs of 20a90ed drifted by
3.56 ps at tt and 2.24 ps at ss. The drift of the whole transistor runs is therefore not known on this revision.

The earlier results, on whole transistor runs at tt and ss with tracking on edge 20 (20a90ed, same command):

| Figure | tt | ss | ff |
|---|---|---|---|
| Entry reads (restart, discard, align), entry fraction | 5.74, 5.75, 5.76, 5 | 3.97, 4.11, 4.25, 4 | |
| settle_ns / settle_half_ns | 148.1 / 172.1 | 132.1 / 160.1 | 140.1 / 168.1 (settling run) |
| mean_drift_ps | 3.56 | 2.24 | 2.10 (settling run) |
| final_error_ps | -3.95 | -5.73 | 5.26 (settling run) |
| Step IAE transistors / model (ps ns), step_mismatch_pct | 10871 / 9580, 11.9 | 9332 / 9223, 1.2 | none |
| check_entry_error_ps / check_correction_ps | | | -124.5 / 121.5 |
| cpu_slice_s / cpu_run_s | 251.4 / 5259 | 206.8 / 3908 | 2098 (check), 8 (settling run) |

### Earlier revisions

All figures below come with the 150 ps step. The revision with a charge tolerance of 1e-17 C and the trim from the search has two
ff runs, `signoff sim signoff/naiphase.toml loop --corner ff` (N = 16, trim 0, band 10, fine 67, GAIN 89) and
`make loop N=14 CORNER=ff` (trim 0, band 3, fine 52, GAIN 79). Neither stalled, but after 71 min of CPU, when they were stopped, neither had
reached the end of its 500 ns, so they gave no lock figures yet. The tt and ss loop runs of this revision were not
made. The figures below are therefore those of the previous revision (trim 8, ngspice's default charge tolerance),
all at N = 16. The stand-in runs are
`NAIPHASE_CORNER=tt NAIPHASE_RUN=<folder> python3 bench/loop.py` with the listed variables, and the transistor runs
are `signoff sim signoff/naiphase.toml loop --corner <corner>` or the same script by hand at the corner.

| Run | Blocks | band, fine, GAIN | settle_ns | wander_pp_ps | edges_bad_cycles | final_error_ps | cpu_run_s |
|---|---|---|---|---|---|---|---|
| tt, `NAIPHASE_LOOP_BEHAV=dco,tdc NAIPHASE_LOOP_FIT=design` | Both stand-ins, design gain | 16, 64, 82 | 144.1 | 34.97 | 0 | 4.38 | 6 |
| tt, `NAIPHASE_LOOP_BEHAV=dco,tdc` | Both stand-ins, fitted to the transistor DCO | 8, 76, 84 | 148.1 | 32.11 | 0 | 4.95 | 6 |
| tt, `NAIPHASE_LOOP_BEHAV=tdc` | Transistor DCO, stand-in TDC | 8, 76, 84 | 152.1 | 35.23 | 0 | 4.80 | 334 |
| tt, CI's `signoff run` | Transistors | 8, 76, 84 | 36.1 | 46.16 | 0 | -4.23 | 1165 |
| ss, CI's `signoff run` | Transistors | 18, 71, 85 | 52.1 | 43.39 | 0 | -7.64 | 1079 |
| ss, `signoff sim ... --corner ss`, before the last sampler change | Transistors | 18, 71, 85 | 148.1 | 34.55 | 0 | -9.59 | 991 |
| ff, CI's `signoff run` | Transistors | 0, 44, 90 | stalled | | | | |
| ff, `signoff sim ... --corner ff`, searched trim 0 | Transistors | 10, 67, 89 | stalled | | | | |

All transistor figures come from the schematic with estimated wire loads and the parallel instances merged. The 20 ns
slice projected 1229 s at tt and 1232 s at ss in CI's run, close to the runs themselves. The merged deck holds 632 devices (240
in the dco level, 392 in the tdc level). In lock the error dithers over about 8 ps with the modulator's period of some
eight reference cycles.

The loop sees the step together with the fraction at which it entered tracking, because the re-alignment keeps only the
whole-cycle part of the phase, so the effective first error differs from run to run. In every run the loop takes in
most of its error within about 12 reference cycles and then approaches the 3/4 boundary from one to two TDC steps
below it. There the fraction reads 2 or 3 every cycle, the proportional term is small, and the code moves mostly
through the integral path, so the last 30 to 50 ps take 50 to 100 cycles. Whether that tail counts toward settle_ns
depends on where it lies against the final value. In the tt run it sat within 21 ps of the final value, so the loop
counted as settled after 36 ns while the error still moved by 25 ps, which wander_pp_ps shows. An earlier tt run with
the previous revision of the DCO (band 8, fine 73) entered at another fraction, reached 58 ps below the boundary and
settled after 224.1 ns, and the ss run before the last sampler change settled after 148.1 ns against 52.1 ns after it.
The margin to the 250 ns limit therefore depends on the entry fraction, which small changes to the blocks move.

With ngspice's default charge tolerance the ff deck stalled with "timestep too small" about 32 ps after a reference
edge, at trim 8 (57 and 81 ns) and at the searched trim 0 (177 and 29 ns), so the bench printed no lock figures there. The cause was ngspice's
step control, as doc/failures/loop.md describes. With the tighter charge tolerance the short case runs through the
window, and neither whole ff run had stalled, but it costs CPU: the short case takes about 1.7 times the time points,
and the ff loop run had used 71 min of CPU without finishing when it was stopped.
