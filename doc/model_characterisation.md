# Model characterisation

The real-number model of the loop takes its parameters from the transistor blocks at the same corner. bench/model.py measures them on the dco level and the tdc level, with the corner's header and cells (through `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` under signoff, else written by bench/spice.py from `NAIPHASE_CORNER`), and parallel instances merged because these runs have no mismatch. It writes the parameter file of the run into the run folder, and with `--write-params FILE` also the committed set under model/params. It then builds the model in the run folder and runs it on that file (`run_model()`), which prints the model rows. The bench never reads model/params, whose sets are for `make model` only.

Every deck of the dco level carries the phase-line loads of the DCO bench (24 fF of lane line, a sampler, a divider clock input and a converter input on each pair). `NAIPHASE_WORKERS` (2 by default) sets how many ngspice runs go at once, each on one thread. The trim step, temperature, ISF and pushing runs are queued together, since none needs another, so the long ISF and ripple runs overlap.

## What is run

| Part | Runs | Parameters |
|---|---|---|
| Trim search | The DCO bench's search, from the functions of bench/dco.py | trim |
| Band curves | f at fine 0, 64 and 127 for every band at that trim, 2.6 ns runs as in the DCO bench | f_bBB_fineF_hz |
| Codes near 4 GHz | The band whose curve (straight between the three points) meets 4 GHz nearest fine 64, and that fine | |
| Fine step | No run: the slope at that fine of the quadratic through the band's three points, as the model reads the curve | (printed as fine_step_mhz) |
| Trim step | f at that band, fine 64 and the next trim code | trim_step_frac |
| Temperature | f at the 4 GHz codes at -20 and 110 C (`.temp` in the deck) | temp_coeff_frac_per_k |
| ISF | One transient with 40 charge kicks into r0p | |
| Bias line gains | f with each bias line held 3 mV either side of its balanced level | |
| Noise | .noise at 16 bias points of the cycle, and at the balanced point for the bias lines | dco_jitter_ring_s, line_fm_white_hz2_per_hz, line_fm_corner_hz |
| Noise terms | The bias lines' noise deck once more at 1 MHz with every device's own term, the eight largest printed | |
| Pushing | bench/pushing.py's static runs (vdd plus and minus 10 mV), its 5 mV, 100 MHz ripple run, and its reference-path static runs, at this corner's trim and the 4 GHz codes | kvdd_dc_hz_per_v, kvdd_100m_hz_per_v, tdc_delay_s_per_v |

The trim search is rebuilt in `corner_trim()` from `dco.balance`, `dco.trim_score` and `dco.frequency`, because dco.py keeps its search inside its main(). That function is the one place to change once dco.py exposes the search. The pushing runs use pushing.py's functions as they are, with its module constant `TRIM` set to the corner's trim.

The sign of kvdd_100m_hz_per_v is that of the static pushing when the frequency moves within 90 degrees of the supply, which it does (11 degrees at tt).

## Impulse sensitivity function

The ring starts from its balanced point with the DCO bench's start kick. From 15 ns on, when the bias lines of the cascoded DACs have settled, 40 triangular current pulses of 2 ps and 0.3 fC go into r0p, alternately positive and negative, 2.618 periods apart, so their phases walk the cycle without repeating. The step is a two-hundredth of the period and the method is trap.

The rising and the falling crossings of r2p - r2n are each fitted by least squares to

t_n = P(n) + sum_k D_k u(t_n - t_k)

where P is a cubic in the edge count (the period and the bias nets' slow settling), u is the unit step and D_k is the time shift left by kick k. The edges within 1.2 periods after each kick carry its amplitude transient and are left out. The ISF at the kick's phase is h = D_k / q_k in s/C, with D_k the mean of the rising and falling fits. The phase of a kick is its time after the last rising crossing of r0p - r0n, over the period before it. A Fourier series to the sixth harmonic is fitted to the 40 points, because the ISF has narrow peaks where the node crosses. For linearity the same points are fitted once more with a shared series plus a series of two harmonics that changes sign with the kick, and the bench fails when that sign-dependent part exceeds 10 % of the rms ISF.

The ring's four stages are equal, so every ring node has the same ISF against the phase of its own pair, which is how the ISF of r0p is carried to the other seven nodes.

## Jitter from the ISF and the noise

ngspice's devices are silent in transient, so the jitter is an estimate from the simulated sensitivities and the devices' noise, never from a noisy run.

At each of 16 instants t_j evenly spread over the cycle before the first kick, a noise deck holds every ring node at its voltage from the transient with a DC source, through a zero-volt sense source, and holds the five bias lines as well. An H source on each sense source scales the node's noise current i_k by that node's ISF h_k(t_j), and the H sources are summed in series, so .noise gives the PSD of w_j = sum_k h_k(t_j) i_k with every correlation between nodes included. A fit of W_j + F_j / f over 1 MHz to 1 GHz gives its white level W_j (one-sided, 1/Hz). The white part of the ring's period variance per cycle is then

sigma_ring^2 = (T / 2) mean_j(W_j)

which is the two-sided density W_j / 2 integrated over one period T.

sigma_ring is written to the parameter file as dco_jitter_ring_s.

The bias lines are filtered by their bypass and act on every cell at once, so their noise is slow against a cycle and works through the static gain of each line, df/dv_l, taken from the held-line runs. A noise deck at the balanced point, with the ring nodes held, sums v_l times df/dv_l with E sources, which gives the DCO's frequency noise S_fm(f) in Hz^2/Hz from 10 kHz to 1 GHz. It is white up to a corner near the low-pass of the band DAC's input (rf with Cf, 32 MHz at tt) and falls beyond it, so it is fitted in relative error as

S_fm(f) = W / (1 + (f / fc)^2) + F / f

At tt on this revision the fit gives about W = 1.6e7 Hz^2/Hz (4 kHz/rtHz), fc = 21 MHz and F = 2e11 Hz^2. Above a few times fc the spectrum falls faster than one pole, as if a second pole sat near 100 MHz (not traced), so the fit takes the points up to the last one above a tenth of the level at 1 MHz, which keeps the corner well inside the fitted span. The fit fails when the corner lands at an end of the span, when W or F comes out negative, or when a point misses by more than 25 %. W goes into the parameter file as line_fm_white_hz2_per_hz and fc as line_fm_corner_hz. The flicker term is printed (line_fm_flicker_hz2) but left out of the model, because its corner (F / W, about 12 kHz at tt) lies far below the loop's bandwidth, where the loop removes it.

The printed jitter takes the lines' pole into account. The length of m cycles sees the mean frequency over m / f0, which filters S_fm by sinc^2(pi f m / f0), and with the pole the integral is closed:

sigma_lines^2(m) = (m^2 / f0^4) W pi / (4 a^2 fc) (2 a fc - 1 + exp(-2 a fc)),   a = pi m / f0

For a corner far above f0 this is m W / (2 f0^3), the white FM of a whole cycle, and far below it m^2 W pi fc / (2 f0^4). dco_jitter_cycle_ps is sqrt(sigma_ring^2 + sigma_lines^2(1)) and dco_jitter_16_cycles_ps the same over 16 cycles. Taking the lines as white over the whole cycle, as the bench did before, gave 10.9 ps at tt, while with the 21 MHz pole the lines give about 1.4 ps. The phase noise at df = 1 MHz is

L(df) = 10 log10((2 f0^3 sigma_ring^2 + S_fm(df)) / (2 df^2))

without F in l1m_dbc_hz and with it in l1m_with_line_flicker_dbc_hz. For example, 0.11 ps per cycle of white ring jitter at 4 GHz alone gives -92 dBc/Hz at 1 MHz. The noise analyses use the default sparse solver (`.options sparse`), since KLU breaks .noise.

The flicker noise of the ring's own devices is converted through the cycle average of each device's signed sensitivity, and .noise gives magnitudes only, so no 1/f^3 corner of the DCO is derived and none is printed.

### Operating point of the noise decks

No deck of the dco level finds its operating point by Newton or by gmin stepping. ngspice gets there by source stepping, at every corner. With the ring held at one of the instants at ff (noise_05) source stepping failed too. A deck at the balanced point (noise_op.sp, ring nodes held, lines free) now runs first, and every noise deck starts the nodes of the reference, the DACs and the load bias from its solution with `.nodeset`. The bias network does not depend on the ring's levels once the lines are held, so these are its own solution at each instant. The ff instant converged with them, and three other ff instants gave the same spectra as without them.

## Stated values

These were not measured, because each would need a long run. The parameter file marks each one as stated on the line above it.

| Parameter | Value | Basis |
|---|---|---|
| ring_start_s | 512 ns | The plan's allowance of 128 reference cycles for bias and ring start |
| dac_tau_s | 0.2 ns | The plan's DAC outputs settled within 1 ns of a launch, taken as five time constants. The DCO on transistors is far slower (5.46 ns at ss in the loop bench), and this bench does not measure it yet |
| retimer_window_s | 62.5 ps | Two TDC steps at 4 GHz, the span around the wrap that the decoder corrects |
| ref_jitter_s | 0.2 ps | The plan's reference jitter |

## Model run

After the parameter file is written, `run_model()` builds the model once in the run folder with `model_sim.build` and runs it on that file with the functions of bench/model_sim.py. It runs the lock from reset release in case run at N = 14, 16 and 19 and in the band-boundary case (`lock_case`, `boundary_offset_hz`), the transfer sweep in lock at each N (`transfer_sweep`, with the runner's 1 ps of reference modulation and the file's DCO and reference jitter) and the 5 mV, 100 MHz supply sine at N = 16 (`supply_case`). Each N's figures are printed under their own names (bandwidth_n14_mhz, peaking_n16_db, lock_time_boundary_us and so on), followed by the rows:

| Figure | Worst of |
|---|---|
| bandwidth_mhz | N = 14, 16, 19: the one furthest outside 6 to 14 MHz, or when all are inside, the one nearest an edge |
| peaking_db | N = 14, 16, 19: the largest |
| lock_time_us | N = 14, 16, 19 and the band-boundary case: the longest |
| supply_jitter_pp_ps | N = 16 only |

The bench also prints the model's CPU per simulated microsecond, the CPU of the model runs and of the build, and the total (cpu_s). Every case is run even when one fails, and a case that fails or a figure that can't be measured is named in a comment line, and the bench then exits with an error, so a row is never given a zero. A worst figure is printed only when every case behind it was measured. The runner's progress lines are printed as comments, so that none of them reads as a figure.

`python3 bench/model.py --model-only FILE` runs only this part on a copy of FILE in the run folder, for work on the model. The bench under signoff never uses it.

## Results before the DAC cascodes

Every figure is from transistors (schematic with estimated wire loads, parallel instances merged), on the revision before the cascoded band and fine DACs. The tt column was made by `NAIPHASE_WORKERS=1 signoff sim signoff/naiphase.toml model --corner tt`, and `NAIPHASE_WORKERS=1 NAIPHASE_CORNER=tt python3 bench/model.py --write-params model/params/tt.params` wrote model/params/tt.params with the same figures.

| Figure | tt |
|---|---|
| Trim code | 6 |
| Band 0, fine 0 / band 31, fine 127 (GHz) | 3.1155 / 5.2744 |
| Codes near 4 GHz (band, fine), f (GHz) | 12, 60, 4.0012 |
| Fine step (MHz per code) | 2.624 |
| Trim step (% per code) | 2.608 |
| Temperature coefficient (ppm/K) | -13.7 |
| f at -20 / 110 C (GHz) | 3.9905 / 3.9834 |
| ISF rms / peak (ps/fC) | 0.850 / 1.820 |
| ISF, sign-dependent part (% of rms) | 3.5 |
| ISF, points against the series (% of rms) | 5.1 |
| Edge fit residual (fs rms) | 1.5 |
| Period jitter per cycle, ring (ps rms) | 0.307 |
| Period jitter per cycle, bias lines (ps rms) | 3.94 |
| dco_jitter_cycle (ps rms) | 3.95 |
| The same over 16 cycles (ps rms) | 15.8 |
| L(1 MHz), white (dBc/Hz) | -60.0 |
| L(1 MHz) with the lines' flicker (dBc/Hz) | -59.2 |
| df/dv of vbn, vbc, vbp, vfp, vfn (MHz/mV) | 65.1, 0.11, -22.4, 3.95, -1.38 |
| Static pushing (MHz/V) | 1852 |
| Pushing at 100 MHz (MHz/V), lag behind vdd | 2148, 11 degrees |
| Reference path delay (ps/V) | -14.7 |
| CPU, one worker (s) | 1393 under signoff, 1531 outside it |

The bias lines dominate the DCO's noise, by a factor of 13 in rms over the ring. vbn carries 17.4 nV/rtHz at 1 MHz, from the band DAC's mirror devices and from the reference and its amplifier, none of them above a sixth of the total. At 65 MHz/mV that is about 1.1 kHz/rtHz of frequency noise, common to all four cells. This is 31 dB above the plan's -91 dBc/Hz at 1 MHz. The breakdown came from the bench's line-noise deck at tt with its output moved to v(xdco.vbn) and the noise of every device printed.

The band curves come from the DCO bench's deck, whose code pins are driven by their own sources at {vdd}, while the pushing decks tie the pins to the vdd node. At the same codes (band 12, fine 60, trim 6, tt) the two disagree by 1.6 to 2.2 %. The DCO bench's deck run for 8 ns with 1 ps steps stays at 4.005 GHz from 2 ns on, and the same deck with the pins tied to vdd gives 4.069 GHz at 2 ns, settling to 4.092 GHz, exactly as the pushing deck does. Run length and time step are therefore not the cause, and the cause has not been found. The ripple run's 4.093 GHz and the ISF run's 4.005 GHz above show the same split. Until it is explained, the band curves and the pushing figures of one parameter file come from two decks that differ by about 2 % in frequency.

The CPU was about 1.6 times the 15 minutes aimed at. In the run outside signoff the 116 frequency runs of the trim search, the band curves and the trim, temperature and fine-step points took 16 minutes, the pushing runs 5, the ISF transient 2.3, the held-line runs 1.3 and the 17 noise decks 1.1.

## This revision

`NAIPHASE_WORKERS=1 signoff sim signoff/naiphase.toml model --corner tt`, with the first ISF kick still at 4 ns, stopped after 34 minutes on the ISF linearity check, with the positive and negative kicks 35.0 % apart against the limit of 10 % (doc/failures/model.md). It wrote no parameter file, so no figure of the table above and no model row was printed. The first kick now waits until 15 ns, and the bench has not been run whole since. The run's decks show trim 7 and the 4 GHz codes at band 11, fine 60, where the DCO bench's deck gives 4.0016 GHz. model/params/tt.params is therefore still the set from before the cascodes, and ss.params and ff.params have not been written. A run at ss (`NAIPHASE_WORKERS=1 NAIPHASE_CORNER=ss python3 bench/model.py --write-params model/params/ss.params`) was stopped after 14 minutes with 43 of its decks done, because it would not have finished in the time left, and ff was not started.

The bench now costs about the same CPU as before, because the model needs every run that is left. The two fine-step runs are gone (the step comes from the band curve), the trim search already shares its end points with the band curves through the run cache, and no other run repeats. The saving is in wall time. With the default two workers the trim step, temperature, ISF and pushing runs are queued together, so the 2.3-minute ISF transient and the 5 minutes of pushing no longer wait for each other, and the device terms of the line noise (one more .noise of about 5 s) run beside the line noise deck. The model part adds a build of 70 to 120 s and 13,882 us of simulation, which took 414 s of CPU on the design set (0.030 s per us on the shared machine), so about 9 minutes in all. On the shared machine one worker took 34 minutes of wall time at tt, up to the ISF check and the pushing runs queued beside it. A failing bench now drops its queued runs.

The parts after the ISF were run once outside the bench with its functions, on the ISF deck with the 15 ns start at tt, band 11, fine 60, trim 7 (run_isf, bias_points, frequency_forced, ring_noise, line_noise and line_contributors, one worker). The line gains are 65.6, 0.11, -22.3, 3.55 and -1.14 MHz/mV for vbn, vbc, vbp, vfp and vfn, and the 16 ring noise decks fitted. The line noise deck did not: its spectrum is 6.1 kHz/rtHz at 10 kHz, 4.0 kHz/rtHz at 1 MHz and 2.3 kHz/rtHz at 10 MHz, with a roll-off above about 3 MHz that the white plus 1/f fit can't follow (it misses by 82 %), so the bench would stop there next and gives no dco_jitter_cycle_s yet. The 1 MHz level is 3.6 times the 1.1 kHz/rtHz before the cascodes. Taken as white it would be 11 ps a cycle and L(1 MHz) = -51 dBc/Hz, 40 dB above the plan's -91. The device terms at 1 MHz put 84 % of that power in one resistor, the band DAC's input low-pass resistor rf (3.65 kHz/rtHz), then the DAC's mirror devices n1, n2 and n3 (2.5 % each) and the reference's n21 and n25 (1.9 and 1.4 %). The fit must take the line's pole before the bench can give the jitter, and the circuit's figure is set by rf's thermal noise reaching vbn.

## Runs with the line fit

`NAIPHASE_WORKERS=2 signoff sim signoff/naiphase.toml model --corner ss` and the same at ff ran through the whole
characterisation. In both the model never locked in 4 us, so no model row was printed.

| Figure | ss | ff |
|---|---|---|
| Trim, band, fine near 4 GHz | 10, 12, 72 | 1, 11, 65 |
| Ring jitter a cycle (ps rms) | 0.375 | 0.301 |
| Lines' W (Hz^2/Hz), fc (MHz), F (Hz^2) | 1.59e7, 13.9, 2.9e11 | 1.55e7, 36.8, 1.4e11 |
| Fit span top (MHz), worst miss (%) | 31.6, 12.0 | 56.2, 5.7 |
| Lines' jitter a cycle / all a cycle / 16 cycles (ps rms) | 1.15 / 1.21 / 17.6 | 1.85 / 1.87 / 25.9 |
| L(1 MHz), with the lines' flicker (dBc/Hz) | -51.0, -50.9 | -51.1, -51.1 |
| rf's share of the lines' noise at 1 MHz (%) | 74.8 | 85.6 |
| Static / 100 MHz pushing (MHz/V) | 370 / 331 | 298 / 811 |
| Characterisation CPU / model CPU and build (s) | 1893 / 0.5 and 70 | 2004 / 0.6 and 69 |

The supply-induced jitter that these runs printed (1.75 and 3.37 ps) came from a window out of lock and is no
longer given (doc/failures/model.md). tt was not run with the fit.
