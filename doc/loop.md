# Closed-loop bench

The loop bench runs the analog top level (spice/top.sp, the dco and tdc levels) on transistors, with naiphase_ctrl
co-simulated in ngspice through d_cosim and Verilator. The logic starts in mode 3 from preset codes, enters tracking,
and one cycle later the reference phase steps by 150 ps. The bench then checks that the loop pulls fref back onto the
rising crossing of phase 0 and holds it there with the right count.

## How the deck is built

bench/loop.py works in the corner's run folder and uses the corner header and cells netlist from bench/spice.py, so the
same script runs under signoff and by hand. It goes through these steps:

1. The band and fine codes for N times 250 MHz at trim 8 are found on the transistor DCO with `dco.codes_for()`, which
   keeps the band whose target lies nearest fine 64. The step per fine LSB comes from fine 32 and 96, and GAIN is that
   step in units of 250 MHz / 8192 (design value 82).
2. The co-simulation library is built with those presets (`cosim.build()`).
3. The deck is written: header, cells netlist with the parallel instances merged (bench/merge.py), the dco and tdc
   levels and the top level, an ideal supply at the corner's vdd, and fref as a PWL with 20.7 ps edges through
   50 ohm (scaled by rscale). Each phase line carries the 24 fF lane load.
4. The deck runs for 500 ns with method=trap and a 5 ps maximum step. The run fails on a non-zero exit or on any error
   in the log (the check of bench/spice.py), and the bench also requires the waveforms to reach the end of the run.
5. The CPU time of the 20 ns slice from 40 to 60 ns is read while the run goes, from ngspice's progress lines and the
   process's own CPU counter, and is scaled to 500 ns. The slice lies where the bias has settled and the ring runs,
   which a slice from time 0 would miss, and it costs no second simulation.
6. The figures are measured from the waveforms with bench/measure.py.

The logic sees the TDC through adc_bridge (threshold vdd/2) and drives the code pins of the dco level through
dac_bridge (0 to vdd, 19.3 ps edges). Every code bit then passes the dco level's own CMOS driver. The wrapper holds
reset for four cycles and writes DIV, GAIN, TRIM, BAND, FINE and CTRL, and tracking rises on reference edge 24
(counted from 0, about 97 ns). The reference edges from edge 25 on are 150 ps later. The bench checks that tracking
rose in the cycle it expects, because otherwise the step would land in the wrong place.

Note that d_cosim lists each vector most significant bit first, and the wrapper sends its outputs XORed with the preset
codes, so the deck inverts those bits on the d_cosim ports. The codes and dco_en are then at their presets from the
operating point on.

The deck has no operating point. It starts with every node at zero (`uic`) and ramps the supply to the corner's vdd in
1 ns, while the codes already sit at their presets. We do it this way because on the balanced ring every sampler, the
divide-by-2 loop and the converter see zero input, so the only DC solutions of the tdc level are metastable, and the
operating point failed at ff. At tt the bias settles in about 20 ns. A noiseless ring can stay in its balanced state
after power-up (at tt it did for 20 ns), so five 30 ps, 100 uA current kicks into ring node r0p at 15 to 55 ns start
it. They end 40 ns before tracking starts, and the re-alignment on entry to tracking discards any phase they leave.

Bridge delays, d_cosim's output delay and the reference corners are kept off multiples of the 5 ps maximum step. When
two break points land one rounding apart, ngspice stalls with a 6e-24 s step.

## Measurements

| Figure | Definition |
|---|---|
| settle_ns | Time from the start of tracking to the first reference edge after which the phase error stays within one TDC step (T/8, 31.25 ps at N = 16) of its final value and every reference cycle counts exactly N rising edges of phase 4 |
| wander_pp_ps | Peak-to-peak phase error from the settle time to the end |
| edges_bad_cycles | Reference cycles after settling whose phase-4 count is not N (must be 0) |
| final_error_ps | Mean phase error over the last 16 reference edges (also printed as final_fraction_ps) |
| cpu_slice_s, cpu_projected_s, cpu_run_s | CPU of the 20 ns slice, the slice scaled to 500 ns, and the CPU of the loop run |

The phase error is the time of the fref rising edge at the SAFF clock node (xtop.xtdc.sclk, crossing vdd/2) minus the
nearest rising crossing of phase 0 against phase 4. Phase 4 edges are counted because in lock fref meets a phase 0
edge, and a few ps either way would flip a phase 0 count between N - 1 and N + 1. The waveforms (time, fclk, ph0, ph4,
tracking) are left in the run folder as loop_waves.dat for bench/plot_lock.py.

## Bring-up with behavioural blocks

The loop was first closed on stand-ins and then moved to transistors one block at a time. The stand-ins live under
bench/behav and are never cells.

| Stand-in | Model |
|---|---|
| dco_behav | Codes read from the CMOS pins, frequency linear in the fine code around fine 64 and proportional to 39 + band, a phase integrator (1 nF charged by the frequency), and eight tanh(sin) CML outputs 45 degrees apart through 100 ohm |
| tdc_behav | XSPICE comparators on each phase pair, D flops clocked by the buffered reference as samplers, a ripple counter of phase 0 rising edges, a two-flop retimer on phase 4 and a five-flop count register, with delays close to the tdc level's interface timing |

`NAIPHASE_LOOP_BEHAV` selects them (`dco`, `tdc` or `dco,tdc`). With a stand-in DCO the model is fitted to the
transistor DCO from step 1, and `NAIPHASE_LOOP_FIT=design` uses the design values (82 for GAIN, lock code 64.4)
instead. `NAIPHASE_LOOP_NS` shortens a run. The bench refuses all three under signoff, so signoff always runs the
transistor deck.

## Results

Every run is `NAIPHASE_CORNER=tt NAIPHASE_RUN=<folder> python3 bench/loop.py` with the listed variables. All figures
are at tt, N = 16, and the step is 150 ps.

| Run | Blocks | settle_ns | wander_pp_ps | edges_bad_cycles | final_error_ps | cpu_run_s |
|---|---|---|---|---|---|---|
| `NAIPHASE_LOOP_BEHAV=dco,tdc NAIPHASE_LOOP_FIT=design` | Both stand-ins, design gain | 144.1 | 34.97 | 0 | 4.38 | 9 |
| `NAIPHASE_LOOP_BEHAV=dco,tdc` | Both stand-ins, fitted to the transistor DCO | 164.1 | 34.07 | 0 | 4.71 | 10 |
| `NAIPHASE_LOOP_BEHAV=tdc` | Transistor DCO, stand-in TDC | 176.1 | 32.59 | 0 | 4.85 | 500 |
| (none) | Transistors | 52.1 | 31.47 | 0 | -6.31 | 1945 |

The transistor DCO at tt gave band 8, fine 73 for 4.0 GHz at trim 8, a step of 2.557 MHz per fine LSB and so GAIN = 84.

The transistor run sliced at 96.3 s of CPU for 20 ns, which projected 2407 s, and the 500 ns run took 1945 s. The
merged deck holds 626 devices (240 in the dco level, 386 in the tdc level). In lock the error dithers between about -11
and -3 ps with the modulator's period of some eight reference cycles.

The loop sees the step together with the fraction at which it entered tracking, because the re-alignment keeps only the
whole-cycle part of the phase. In the stand-in runs the ring entered near the boundary, so the loop had to take in most
of the 150 ps. The loop pulls that in within about 12 reference cycles, then sits one TDC step below the 3/4 boundary
(about -25 ps) for some 40 to 50 cycles, where the fraction reads 3 every cycle and only the integral path moves the
code, and then walks onto the boundary. That slow tail is most of their settle time. In the transistor run the ring
entered at fraction 7 (fref 109 ps after the phase-0 crossing), so the step carried fref to about 9 ps past the next
crossing. The measured error then stayed between -40 and -3 ps, and the run exercised a small pull-in rather than the
whole 150 ps.
